namespace eval applysigma::nominal {
    namespace export *

    # refinement bound, as the specification's arc limits
    variable bound_pct 5.0
    variable bound_ps 2.0
    variable passes 3

    # input edge starts here in every transient
    variable start_ps 10.0
    # probe window past the input ramp, and the grid-extension limit
    variable probe_ps 20000.0
    variable doublings 6
    # pin capacitance: input slew, and a delay and transition whose window
    # (2 ns past the ramp) lets the output settle at its first load
    variable pincap_slew_ps 40.0
    variable pincap_settle {500.0 500.0}
}

# thresholds and the normalized input edge from the header fields

proc applysigma::nominal::thresholds {fields} {
    set result [dict create]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        set node [lindex [dict get $fields $name] 0]
        set value [lindex $node 2]
        if {![string is double -strict $value]} {
            error "nominal-1: header field $name is '$value'"
        }
        dict set result $name $value
    }
    foreach {name unit} {time_unit 1ps} {
        set value [lindex [dict get $fields $name] 0 2]
        if {$value ne $unit} {
            error "nominal-2: $name is $value; the tables are written in $unit"
        }
    }
    set load [lindex [dict get $fields capacitive_load_unit] 0 2]
    if {[string tolower [join $load ,]] ne "1,ff"} {
        error "nominal-2: capacitive_load_unit is ($load); the tables are written in fF"
    }
    return $result
}

# the driver waveform of one edge as times per ps of slew and shares of the swing
proc applysigma::nominal::waveform {fields edge} {
    set chosen {}
    foreach node [dict get $fields normalized_driver_waveform] {
        set name ""
        foreach child [liberty::children $node] {
            if {[liberty::type $child] eq "driver_waveform_name"} {
                set name [lindex $child 2]
            }
        }
        if {[string match "*:$edge" $name] || ($name eq "" && $chosen eq "")} {
            set chosen $node
        }
    }
    if {$chosen eq ""} {
        error "nominal-3: no normalized_driver_waveform for $edge"
    }
    set table [liberty::table $chosen]
    set slews [dict get $table index_1]
    set rows [dict get $table values]
    set shape [lmap time [lindex $rows 0] {expr {$time / [lindex $slews 0]}}]

    # rows must scale with slew, or extending the index by doubling is wrong
    foreach slew $slews row $rows {
        foreach time $row unit $shape {
            if {abs($time - $unit * $slew) > 1e-6 * $slew} {
                error "nominal-4: driver waveform row $slew is not the first row scaled"
            }
        }
    }
    return [dict create times $shape levels [dict get $table index_2] name \
        [liberty::attr_or $chosen driver_waveform_name ""]]
}

proc applysigma::nominal::pwl {waveform slew vdd rising} {
    variable start_ps
    set points [list 0 [expr {$rising ? 0 : $vdd}]]
    foreach time [dict get $waveform times] level [dict get $waveform levels] {
        set volts [expr {$rising ? $level * $vdd : (1.0 - $level) * $vdd}]
        lappend points [format %.6gp [expr {$start_ps + $time * $slew}]] [format %.6g $volts]
    }
    return $points
}

proc applysigma::nominal::ramp_ps {waveform slew} {
    return [expr {[lindex [dict get $waveform times] end] * $slew}]
}

# bilinear lookup; outside the grid the last interval is extended
proc applysigma::nominal::interval {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $index [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

proc applysigma::nominal::bilinear {index1 index2 rows x y} {
    if {[llength $index1] < 2 || [llength $index2] < 2} {
        error "nominal-5: a table needs two points an axis"
    }
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j]
    set f01 [lindex $rows $i [expr {$j + 1}]]
    set f10 [lindex $rows [expr {$i + 1}] $j]
    set f11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
        + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

proc applysigma::nominal::misses {simulated interpolated} {
    variable bound_pct
    variable bound_ps
    set error [expr {abs($simulated - $interpolated)}]
    set limit [expr {max($bound_pct / 100.0 * abs($simulated), $bound_ps)}]
    return [expr {$error > $limit}]
}

proc applysigma::nominal::midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# the points that the check of one grid simulates: interval centres along
# each axis at the grid's points, and the centres of the cells
proc applysigma::nominal::check_points {slews loads} {
    set points {}
    foreach slew [midpoints $slews] {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    foreach slew $slews {
        foreach load [midpoints $loads] {
            lappend points [list $slew $load]
        }
    }
    foreach slew [midpoints $slews] {
        foreach load [midpoints $loads] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# RESULTS maps "slew load" to {delay transition}; returns the refined axes
# and the worst miss as {error_ps error_pct table slew load}
proc applysigma::nominal::refine {slews loads results} {
    set rows(delay) {}
    set rows(transition) {}
    foreach slew $slews {
        set delays {}
        set transitions {}
        foreach load $loads {
            lassign [dict get $results [list $slew $load]] delay transition
            lappend delays $delay
            lappend transitions $transition
        }
        lappend rows(delay) $delays
        lappend rows(transition) $transitions
    }

    set addSlews {}
    set addLoads {}
    set worst {0 0 {} {} {}}
    set slewMids [midpoints $slews]
    set loadMids [midpoints $loads]
    foreach point [check_points $slews $loads] {
        lassign $point slew load
        foreach table {delay transition} simulated [dict get $results $point] {
            set interpolated [bilinear $slews $loads $rows($table) $slew $load]
            set error [expr {abs($simulated - $interpolated)}]
            set pct [expr {$simulated == 0 ? 0 : 100.0 * $error / abs($simulated)}]
            if {$error > [lindex $worst 0]} {
                set worst [list $error $pct $table $slew $load]
            }
            if {![misses $simulated $interpolated]} continue
            if {$slew in $slewMids && $slew ni $addSlews} {
                lappend addSlews $slew
            }
            if {$load in $loadMids && $load ni $addLoads} {
                lappend addLoads $load
            }
        }
    }
    return [dict create slews [lsort -real [concat $slews $addSlews]] \
        loads [lsort -real [concat $loads $addLoads]] \
        refined [expr {[llength $addSlews] + [llength $addLoads] > 0}] \
        worst $worst rows [array get rows]]
}

# extend the slew index by doubling until it covers TRANSITION
proc applysigma::nominal::extend {slews transition} {
    variable doublings
    set count 0
    while {$transition > [lindex $slews end]} {
        if {[incr count] > $doublings} {
            error "nominal-6: output transition $transition ps is past [lindex $slews end] ps\
                after $doublings doublings of the slew index"
        }
        lappend slews [expr {2 * [lindex $slews end]}]
    }
    return $slews
}

proc applysigma::nominal::greatest {values} {
    if {![llength $values]} {
        error "nominal-7: no values to take the greatest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# cells: pins, functions, kit grids and arcs

proc applysigma::nominal::cell_info {cell corner build} {
    set shipped [kit::shipped_cell $cell [dict get $corner process]]
    set pins [dict create]
    set arcs {}
    foreach pin [liberty::groups $shipped pin] {
        set name [liberty::unquote [lindex [liberty::args $pin] 0]]
        set direction [liberty::attr $pin direction]
        dict set pins $name direction $direction
        if {$direction ne "output"} continue

        set function [liberty::unquote [liberty::attr $pin function]]
        dict set pins $name function $function
        set timing [lindex [liberty::groups $pin timing] 0]
        set table [liberty::table [lindex [liberty::groups $timing cell_rise] 0]]
        dict set pins $name slews [dict get $table index_1]
        dict set pins $name loads [dict get $table index_2]
        foreach arc [arcs::enumerate $name $function] {
            if {[llength [dict get $arc states]] != 1} {
                error "nominal-8: $cell [dict get $arc related] to $name has\
                    [llength [dict get $arc states]] side states; the slowest-state search is not built yet"
            }
            lappend arcs $arc
        }
    }
    set ports [kit::ports $cell]
    foreach name [dict keys $pins] {
        if {$name ni $ports} {
            error "nominal-9: pin $name of $cell is not a port of its netlist ($ports)"
        }
    }
    return [dict create cell $cell pins $pins arcs $arcs ports $ports \
        netlist [kit::prepare_netlist $cell [file join $build kit]] area [kit::area $cell]]
}

# the two edges of an arc in its state: output edge, input edge
proc applysigma::nominal::edges {arc} {
    set sense [dict get [lindex [dict get $arc states] 0] sense]
    if {$sense eq "positive_unate"} {
        return {{rise rise} {fall fall}}
    }
    return {{rise fall} {fall rise}}
}

# one deck for an arc edge at POINTS (slew load window); measurements are
# named d<k> and t<k> in point order
proc applysigma::nominal::arc_deck {context info arc edge points} {
    lassign $edge outEdge inEdge
    set corner [dict get $context corner]
    set limits [dict get $context thresholds]
    set vdd [dict get $corner vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set side [dict get [lindex [dict get $arc states] 0] side]
    set waveform [dict get $context waveform $inEdge]

    set sources {}
    foreach {pin data} [dict get $info pins] {
        if {[dict get $data direction] ne "input"} continue
        if {$pin eq $related} {
            lappend sources "vin_$pin $pin 0 pwl(0 0 1n 0)"
        } else {
            lappend sources "vin_$pin $pin 0 [expr {[dict get $side $pin] ? $vdd : 0}]"
        }
    }

    set inLevel [expr {[dict get $limits input_threshold_pct_$inEdge] / 100.0 * $vdd}]
    set outLevel [expr {[dict get $limits output_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set low [expr {[dict get $limits slew_lower_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set high [expr {[dict get $limits slew_upper_threshold_pct_$outEdge] / 100.0 * $vdd}]
    lassign [expr {$outEdge eq "rise" ? [list $low $high] : [list $high $low]}] first second

    set runs {}
    set k 0
    foreach point $points {
        lassign $point slew load window
        lappend runs "alter cload [format %.6g $load]f" \
            "alter @vin_$related\[pwl\] = \[ [pwl $waveform $slew $vdd [expr {$inEdge eq "rise"}]] \]" \
            [format "tran 0.1p %.6gp 0 %.6gp" $window [expr {$window / 20.0}]] \
            "meas tran d$k trig v($related) val=$inLevel $inEdge=1 targ v($output) val=$outLevel $outEdge=1" \
            "meas tran t$k trig v($output) val=$first $outEdge=1 targ v($output) val=$second $outEdge=1" \
            "destroy all"
        incr k
    }

    return [deck::fill [deck::template arc.sp] [dict create \
        CELL [dict get $info cell] RELATED $related OUTPUT $output EDGE $outEdge \
        OPTIONS [file join $::applysigma::root decks options.sp] \
        MODELS [kit::models [dict get $corner process]] NETLIST [dict get $info netlist] \
        TEMP [dict get $corner temp] VDD $vdd SOURCES [join $sources \n] \
        PORTS [dict get $info ports] OSDI [kit::osdi] RUNS [join $runs \n]]]
}

proc applysigma::nominal::arc_reader {count dir} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names d$k t$k
    }
    set values [deck::results $dir $names]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [list [expr {[dict get $values d$k] * 1e12}] [expr {[dict get $values t$k] * 1e12}]]
    }
    return $result
}

proc applysigma::nominal::arc_name {info arc edge} {
    return [dict get $info cell]-[dict get $arc related]-[dict get $arc output]-[lindex $edge 0]
}

# run every arc edge's POINTS in one pool stage; returns name -> list of {delay transition}
proc applysigma::nominal::simulate {context stage work} {
    set jobs {}
    set derate [dict get $context thresholds slew_derate_from_library]
    foreach {name item} $work {
        lassign $item info arc edge points
        set dir [file join [dict get $context build] runs $stage $name]
        set deck [deck::write $dir arc.sp [arc_deck $context $info $arc $edge $points]]
        lappend jobs [dict create name $name dir $dir deck $deck points [llength $points] \
            reader [list [namespace current]::arc_reader [llength $points]]]
    }
    set results [pool::run $stage $jobs]
    dict for {name values} $results {
        dict set results $name [lmap pair $values {
            list [lindex $pair 0] [expr {[lindex $pair 1] / $derate}]
        }]
    }
    return $results
}

proc applysigma::nominal::window {context slew probe} {
    variable start_ps
    lassign $probe delay transition
    set ramp [ramp_ps [dict get $context waveform rise] $slew]
    return [expr {$start_ps + $ramp + 2.0 * (max($delay, 0.0) + $transition) + 20.0}]
}

# every arc edge of the cells given, as name -> {info arc edge}
proc applysigma::nominal::arc_edges {infos} {
    set result [dict create]
    foreach info $infos {
        foreach arc [dict get $info arcs] {
            foreach edge [edges $arc] {
                dict set result [arc_name $info $arc $edge] [list $info $arc $edge]
            }
        }
    }
    return $result
}

proc applysigma::nominal::kit_slews {infos} {
    set slews {}
    foreach info $infos {
        dict for {pin data} [dict get $info pins] {
            if {![dict exists $data slews]} continue
            if {$slews ne "" && [dict get $data slews] ne $slews} {
                error "nominal-10: [dict get $info cell] $pin has slew index\
                    [dict get $data slews], not $slews as the other cells"
            }
            set slews [dict get $data slews]
        }
    }
    return $slews
}

# probe the slowest point of every arc edge and extend the slew index of the
# corner until it covers the largest output transition; returns the index
# and each arc edge's probe {delay transition}
proc applysigma::nominal::grid {context infos} {
    variable probe_ps
    variable start_ps
    variable doublings
    set slews [kit_slews $infos]
    set edges [arc_edges $infos]
    for {set round 0} {$round <= $doublings} {incr round} {
        set last [lindex $slews end]
        set work {}
        dict for {name item} $edges {
            lassign $item info arc edge
            set load [lindex [dict get $info pins [dict get $arc output] loads] end]
            set window [expr {$start_ps + [ramp_ps [dict get $context waveform rise] $last] + $probe_ps}]
            dict set work $name [list $info $arc $edge [list [list $last $load $window]]]
        }
        set probes [simulate $context probe-$round $work]
        set largest [greatest [lmap {name values} $probes {lindex $values 0 1}]]
        set extended [extend $slews $largest]
        if {$extended eq $slews} {
            dict for {name values} $probes {
                dict set probes $name [lindex $values 0]
            }
            return [dict create slews $slews probes $probes largest $largest]
        }
        set slews $extended
    }
    error "nominal-6: slew index did not settle after $doublings rounds"
}

# nominal tables of every arc edge: simulate the grid and its check points,
# refine, at most PASSES times
proc applysigma::nominal::tables {context infos grid} {
    variable passes
    set slews [dict get $grid slews]
    set open [dict create]
    dict for {name item} [arc_edges $infos] {
        lassign $item info arc edge
        set loads [dict get $info pins [dict get $arc output] loads]
        dict set open $name [dict create item $item slews $slews loads $loads cache {}]
    }

    set done [dict create]
    for {set pass 1} {$pass <= $passes && [dict size $open]} {incr pass} {
        set work {}
        dict for {name state} $open {
            set cache [dict get $state cache]
            set probe [dict get $grid probes $name]
            set points {}
            set grid_points {}
            foreach slew [dict get $state slews] {
                foreach load [dict get $state loads] {
                    lappend grid_points [list $slew $load]
                }
            }
            foreach point [concat $grid_points [check_points [dict get $state slews] [dict get $state loads]]] {
                if {![dict exists $cache $point]} {
                    lappend points [list {*}$point [window $context [lindex $point 0] $probe]]
                }
            }
            dict set open $name points $points
            dict set work $name [list {*}[dict get $state item] $points]
        }

        set results [simulate $context pass-$pass $work]
        foreach name [dict keys $open] {
            set state [dict get $open $name]
            set cache [dict get $state cache]
            foreach point [dict get $state points] values [dict get $results $name] {
                dict set cache [lrange $point 0 1] $values
            }
            set outcome [refine [dict get $state slews] [dict get $state loads] $cache]
            if {![dict get $outcome refined] || $pass == $passes} {
                dict set done $name [dict merge $outcome [dict create item [dict get $state item] \
                    slews [dict get $state slews] loads [dict get $state loads] \
                    missed [dict get $outcome refined]]]
                dict unset open $name
                continue
            }
            dict set open $name slews [dict get $outcome slews]
            dict set open $name loads [dict get $outcome loads]
            dict set open $name cache $cache
        }
    }
    return $done
}

# input capacitance as charge over swing, each edge, side inputs in the
# state of the pin's first arc and every output at its first load
proc applysigma::nominal::pincaps {context infos} {
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set jobs {}
    foreach info $infos {
        foreach {pin data} [dict get $info pins] {
            if {[dict get $data direction] ne "input"} continue
            set arc {}
            foreach candidate [dict get $info arcs] {
                if {[dict get $candidate related] eq $pin} {
                    set arc $candidate
                    break
                }
            }
            if {$arc eq ""} {
                error "nominal-11: input $pin of [dict get $info cell] reaches no output"
            }
            set side [dict get [lindex [dict get $arc states] 0] side]
            foreach edge {rise fall} {
                set name [dict get $info cell]-$pin-$edge
                set dir [file join [dict get $context build] runs pincap $name]
                set text [pincap_deck $context $info $pin $side $edge]
                lappend jobs [dict create name $name dir $dir deck [deck::write $dir pincap.sp $text] \
                    points 1 reader [list [namespace current]::pincap_reader $vdd]]
            }
        }
    }
    return [pool::run pincap $jobs]
}

proc applysigma::nominal::pincap_deck {context info pin side edge} {
    variable pincap_slew_ps
    variable pincap_settle
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set sources {}
    set loads {}
    foreach {name data} [dict get $info pins] {
        if {[dict get $data direction] eq "output"} {
            lappend loads "cload_$name $name 0 [format %.6g [lindex [dict get $data loads] 0]]f"
        } elseif {$name eq $pin} {
            set points [pwl [dict get $context waveform $edge] $pincap_slew_ps $vdd [expr {$edge eq "rise"}]]
            lappend sources "vin_$name $name 0 pwl($points)"
        } else {
            lappend sources "vin_$name $name 0 [expr {[dict get $side $name] ? $vdd : 0}]"
        }
    }
    set stop [window $context $pincap_slew_ps $pincap_settle]
    return [deck::fill [deck::template pincap.sp] [dict create \
        CELL [dict get $info cell] PIN $pin EDGE $edge \
        OPTIONS [file join $::applysigma::root decks options.sp] \
        MODELS [kit::models [dict get $corner process]] NETLIST [dict get $info netlist] \
        TEMP [dict get $corner temp] VDD $vdd SOURCES [join $sources \n] LOADS [join $loads \n] \
        PORTS [dict get $info ports] OSDI [kit::osdi] \
        STEP 0.1p STOP [format %.6gp $stop] MAXSTEP [format %.6gp [expr {$stop / 20.0}]]]]
}

proc applysigma::nominal::pincap_reader {vdd dir} {
    set values [deck::results $dir {charge settled}]
    return [expr {abs([dict get $values charge]) / $vdd * 1e15}]
}

# Liberty

proc applysigma::nominal::table_node {type template slews loads rows} {
    set values [lmap row $rows {join [lmap value $row {format %.4g $value}] ", "}]
    return [list group $type [list $template] [list \
        [list complex index_1 [list [join [lmap value $slews {format %.6g $value}] ", "]] 1] \
        [list complex index_2 [list [join [lmap value $loads {format %.6g $value}] ", "]] 1] \
        [list complex values $values [lrepeat [llength $values] 1]]]]
}

proc applysigma::nominal::cell_group {info grid outcomes caps} {
    set cell [dict get $info cell]
    set last_slew [format %.6g [lindex [dict get $grid slews] end]]
    set children [list [list simple area [format %.6g [dict get $info area]] 0]]
    foreach {name kind} {VDD primary_power VSS primary_ground} {
        lappend children [list group pg_pin [list $name] [list \
            [list simple voltage_name $name 0] [list simple pg_type $kind 0]]]
    }

    foreach {pin data} [dict get $info pins] {
        set body [list [list simple direction [dict get $data direction] 0] \
            [list simple related_power_pin VDD 0] [list simple related_ground_pin VSS 0]]
        if {[dict get $data direction] eq "input"} {
            set rise [dict get $caps $cell-$pin-rise]
            set fall [dict get $caps $cell-$pin-fall]
            lappend body [list simple capacitance [format %.4g [greatest [list $rise $fall]]] 0] \
                [list simple rise_capacitance [format %.4g $rise] 0] \
                [list simple fall_capacitance [format %.4g $fall] 0] \
                [list simple max_transition $last_slew 0]
        } else {
            set loads [dict get $data loads]
            lappend body [list simple function [dict get $data function] 1] \
                [list simple max_capacitance [format %.6g [lindex $loads end]] 0] \
                [list simple max_transition $last_slew 0]
            foreach arc [dict get $info arcs] {
                if {[dict get $arc output] ne $pin} continue
                lappend body [timing_group $info $arc $outcomes]
            }
        }
        lappend children [list group pin [list $pin] $body]
    }
    return [list group cell [list $cell] $children]
}

proc applysigma::nominal::timing_group {info arc outcomes} {
    set body [list [list simple related_pin [dict get $arc related] 1] \
        [list simple timing_sense [dict get $arc sense] 0] \
        [list simple timing_type combinational 0]]
    foreach edge [edges $arc] {
        set outEdge [lindex $edge 0]
        set outcome [dict get $outcomes [arc_name $info $arc $edge]]
        set rows [dict get $outcome rows]
        set template delay_template_[llength [dict get $outcome slews]]x[llength [dict get $outcome loads]]
        lappend body [table_node cell_$outEdge $template [dict get $outcome slews] \
                [dict get $outcome loads] [dict get $rows delay]] \
            [table_node ${outEdge}_transition $template [dict get $outcome slews] \
                [dict get $outcome loads] [dict get $rows transition]]
    }
    return [list group timing {} $body]
}

# the corner's header: the kit's named fields, the corner's own operating
# point, and the driver waveform carried to the extended slew index
proc applysigma::nominal::header_group {corner fields slews} {
    set name [dict get $corner name]
    set vdd [format %.6g [dict get $corner vdd]]
    set temp [format %.6g [dict get $corner temp]]
    set process [dict get {tt 1 ss 1 ff 1} [dict get $corner process]]
    set last [format %.6g [lindex $slews end]]
    set children [list [list simple delay_model [lindex [dict get $fields delay_model] 0 2] 0]]
    foreach field {capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit
            time_unit voltage_unit} {
        lappend children {*}[dict get $fields $field]
    }
    lappend children [list complex voltage_map [list VDD $vdd] {0 0}] \
        [list complex voltage_map {VSS 0} {0 0}] \
        [list simple default_max_transition $last 0] \
        [list simple nom_process $process 0] \
        [list simple nom_temperature $temp 0] \
        [list simple nom_voltage $vdd 0]
    foreach field {input_threshold_pct_fall input_threshold_pct_rise
            output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
            slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
            slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} {
        lappend children {*}[dict get $fields $field]
    }
    lappend children [list group operating_conditions [list $name] [list \
            [list simple process $process 0] [list simple temperature $temp 0] \
            [list simple voltage $vdd 0] [list simple tree_type balanced_tree 0]]] \
        [list simple default_operating_conditions $name 0]
    lappend children {*}[dict get $fields lu_table_template] {*}[dict get $fields power_lut_template]
    foreach node [dict get $fields normalized_driver_waveform] {
        lappend children [extend_waveform $node $slews]
    }
    return [list group library [list applysigma_asap7_$name] $children]
}

proc applysigma::nominal::extend_waveform {node slews} {
    set table [liberty::table $node]
    set first [lindex [dict get $table index_1] 0]
    set shape [lindex [dict get $table values] 0]
    set rows [lmap slew $slews {
        join [lmap time $shape {format %.6g [expr {$time * $slew / $first}]}] ", "
    }]
    set children {}
    foreach child [liberty::children $node] {
        switch -- [liberty::type $child] {
            index_1 {
                lappend children [list complex index_1 \
                    [list [join [lmap slew $slews {format %.6g $slew}] ", "]] 1]
            }
            values {
                lappend children [list complex values $rows [lrepeat [llength $rows] 1]]
            }
            default {
                lappend children $child
            }
        }
    }
    return [liberty::with_children $node $children]
}

proc applysigma::nominal::generated {corner} {
    return [list comment "/* generated by bin/applysigma characterise -corner $corner from ngspice runs; not to be edited */"]
}

# one corner: grid, tables, pin capacitance, then the cell files and header
proc applysigma::nominal::characterise {options} {
    set corner [kit::corner [dict get $options limits] [dict get $options corner]]
    set name [dict get $corner name]
    set all [kit::spec_cells [dict get $options spec]]
    set cells [dict get $options cells]
    foreach cell $cells {
        if {$cell ni $all} {
            error "nominal-12: $cell is not named in [dict get $options spec]"
        }
    }
    set build [file join [dict get $options build] $name]
    set fields [kit::header $all [dict get $corner process]]
    set context [dict create corner $corner fields $fields build $build \
        thresholds [thresholds $fields] \
        waveform [dict create rise [waveform $fields rise] fall [waveform $fields fall]]]

    set infos {}
    set chosen {}
    foreach cell $all {
        set info [cell_info $cell $corner [dict get $options build]]
        lappend infos $info
        if {$cell in $cells} {
            lappend chosen $info
        }
    }

    set grid [grid $context $infos]
    puts "$name: slew index [lmap slew [dict get $grid slews] {format %.6g $slew}] ps, largest output transition\
        [format %.4g [dict get $grid largest]] ps"

    set records {}
    foreach info $chosen {
        foreach arc [dict get $info arcs] {
            foreach edge [edges $arc] {
                lappend records [list [dict get $info cell] [dict get $arc related] \
                    [dict get $arc output] [lindex $edge 0] \
                    [dict get [lindex [dict get $arc states] 0] sense] \
                    [dict get [lindex [dict get $arc states] 0] side]]
            }
        }
    }
    arcs::write_states [file join $build states.tcl] $records

    set outcomes [tables $context $chosen $grid]
    set caps [pincaps $context $chosen]

    # a cell with a missed arc is left out and listed with its error
    set out [file join [dict get $options out] $name]
    file mkdir $out
    set report {}
    foreach info $chosen {
        set cell [dict get $info cell]
        set missed {}
        foreach arcName [lsort [dict keys $outcomes $cell-*]] {
            set outcome [dict get $outcomes $arcName]
            lassign [dict get $outcome worst] errorPs errorPct table slew load
            lappend report [format "%-40s %3dx%-3d worst between points %.3g ps (%.3g%%) %s at %.4g ps, %.4g fF%s" \
                $arcName [llength [dict get $outcome slews]] [llength [dict get $outcome loads]] \
                $errorPs $errorPct $table $slew $load [expr {[dict get $outcome missed] ? " MISSED" : ""}]]
            if {[dict get $outcome missed]} {
                lappend missed $arcName
            }
        }
        if {[llength $missed]} {
            puts "$name: $cell left out, missed arcs: [join $missed {, }]"
            file delete [file join $out $cell.lib]
            continue
        }
        liberty::write_file [list [generated $name] [cell_group $info $grid $outcomes $caps]] \
            [file join $out $cell.lib]
    }
    liberty::write_file [list [generated $name] [header_group $corner $fields [dict get $grid slews]]] \
        [file join $out header.lib]

    set channel [open [file join $build refinement.txt] w]
    puts $channel [join $report \n]
    close $channel
    puts [join $report \n]
    return $report
}
