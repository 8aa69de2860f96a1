namespace eval applysigma::nominal {
    namespace export *

    variable passes 3
    # probe window past the ramp
    variable probe_ps 20000.0
    # pin-capacitance window, 2 ns past the ramp
    variable pincap_settle {500.0 500.0}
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
                fail nominal-1 "$cell [dict get $arc related] to $name has\
                    [llength [dict get $arc states]] side states; the slowest-state search is not built yet"
            }
            lappend arcs $arc
        }
    }
    set ports [kit::ports $cell]
    foreach name [dict keys $pins] {
        if {$name ni $ports} {
            fail nominal-2 "pin $name of $cell is not a port of its netlist ($ports)"
        }
    }
    return [dict create cell $cell pins $pins arcs $arcs ports $ports \
        netlist [kit::prepare_netlist $cell [file join $build kit]] area [kit::area $cell]]
}

proc applysigma::nominal::arc_name {cell related output outEdge} {
    return $cell-$related-$output-$outEdge
}

# records for states.tcl
proc applysigma::nominal::state_records {infos} {
    set records {}
    foreach info $infos {
        foreach arc [dict get $info arcs] {
            set state [lindex [dict get $arc states] 0]
            foreach outEdge {rise fall} {
                lappend records [list [dict get $info cell] [dict get $arc related] \
                    [dict get $arc output] $outEdge [dict get $state sense] [dict get $state side]]
            }
        }
    }
    return $records
}

# states by arc edge
proc applysigma::nominal::state_index {records} {
    set result [dict create]
    foreach record $records {
        lassign $record cell related output outEdge sense side
        dict set result [arc_name $cell $related $output $outEdge] [dict create sense $sense side $side]
    }
    return $result
}

# arc edges with their states
proc applysigma::nominal::arc_edges {infos states} {
    set result [dict create]
    foreach info $infos {
        foreach arc [dict get $info arcs] {
            foreach outEdge {rise fall} {
                set name [arc_name [dict get $info cell] [dict get $arc related] [dict get $arc output] $outEdge]
                if {![dict exists $states $name]} {
                    fail nominal-3 "arc edge $name has no chosen state"
                }
                set state [dict get $states $name]
                set inEdge [expr {[dict get $state sense] eq "positive_unate" ? $outEdge
                    : ($outEdge eq "rise" ? "fall" : "rise")}]
                dict set result $name [list $info \
                    [dict create related [dict get $arc related] output [dict get $arc output] \
                        side [dict get $state side]] \
                    [list $outEdge $inEdge]]
            }
        }
    }
    return $result
}

# one pool stage of arc benches
proc applysigma::nominal::simulate {context stage work} {
    set jobs {}
    set derate [dict get $context thresholds slew_derate_from_library]
    foreach {name item} $work {
        lassign $item info arc edge points
        set dir [file join [dict get $context build] runs $stage $name]
        set deck [deck::write $dir arc.sp [deck::arc $context $info $arc $edge $points]]
        lappend jobs [dict create name $name dir $dir deck $deck points [llength $points] \
            reader [list ::applysigma::deck::arc_reader [llength $points]]]
    }
    set results [pool::run "[dict get $context corner name] $stage" $jobs]
    dict for {name values} $results {
        dict set results $name [lmap pair $values {
            list [lindex $pair 0] [expr {[lindex $pair 1] / $derate}]
        }]
    }
    return $results
}

proc applysigma::nominal::window {context slew probe} {
    lassign $probe delay transition
    set ramp [deck::ramp_ps [dict get $context waveform rise] $slew]
    return [expr {$::applysigma::deck::start_ps + $ramp + 2.0 * (max($delay, 0.0) + $transition) + 20.0}]
}

proc applysigma::nominal::kit_slews {infos} {
    set slews {}
    foreach info $infos {
        dict for {pin data} [dict get $info pins] {
            if {![dict exists $data slews]} continue
            if {$slews ne "" && [dict get $data slews] ne $slews} {
                fail nominal-4 "[dict get $info cell] $pin has slew index\
                    [dict get $data slews], not $slews as the other cells"
            }
            set slews [dict get $data slews]
        }
    }
    return $slews
}

# probe at the first or last grid point
proc applysigma::nominal::probe {context edges slews loads end stage} {
    variable probe_ps
    set slew [lindex $slews $end]
    set work {}
    dict for {name item} $edges {
        lassign $item info arc edge
        set load [lindex [dict get $loads [dict get $info cell] [dict get $arc output]] $end]
        set window [expr {$::applysigma::deck::start_ps + [deck::ramp_ps [dict get $context waveform rise] $slew] + $probe_ps}]
        dict set work $name [list $info $arc $edge [list [list $slew $load $window]]]
    }
    set probes [simulate $context $stage $work]
    dict for {name values} $probes {
        dict set probes $name [lindex $values 0]
    }
    return $probes
}

# index grid of the corner
# Both axes reach down as well as up, because OpenSTA extrapolates outside a
# table and a mapped design drives INVx8 with 0.3 fF against the kit's 5.76 fF.
proc applysigma::nominal::grid {context infos states caps} {
    set smallest [grid::least [dict values $caps]]
    set loads [dict create]
    foreach info $infos {
        dict for {pin data} [dict get $info pins] {
            if {[dict exists $data loads]} {
                dict set loads [dict get $info cell] $pin [grid::reach [dict get $data loads] $smallest]
            }
        }
    }

    set slews [kit_slews $infos]
    set edges [arc_edges $infos $states]
    for {set round 0} {1} {incr round} {
        set high [probe $context $edges $slews $loads end probe-last-$round]
        set largest [grid::greatest [lmap {name values} $high {lindex $values 1}]]
        set extended [grid::extend $slews $largest]
        if {$extended eq $slews} break
        if {$round >= $::applysigma::grid::steps} {
            fail nominal-5 "slew index did not settle upward after $round rounds"
        }
        set slews $extended
    }

    # a first point below the kit's moves the transitions there, so it is
    # probed again until the transitions stay above it
    set base $slews
    for {set round 0} {1} {incr round} {
        set low [probe $context $edges $slews $loads 0 probe-first-$round]
        set least [grid::least [lmap {name values} $low {lindex $values 1}]]
        if {$least >= [lindex $slews 0]} break
        if {$round >= $::applysigma::grid::steps} {
            fail nominal-6 "slew index did not settle downward after $round rounds"
        }
        set slews [grid::reach $base $least]
    }
    return [dict create slews $slews loads $loads probes $high largest $largest \
        least $least capacitance $smallest]
}

# nominal tables of every arc edge: simulate the grid and its check points,
# refine, at most PASSES times
proc applysigma::nominal::tables {context edges grid bound} {
    variable passes
    set slews [dict get $grid slews]
    set open [dict create]
    dict for {name item} $edges {
        lassign $item info arc edge
        set loads [dict get $grid loads [dict get $info cell] [dict get $arc output]]
        dict set open $name [dict create item $item slews $slews loads $loads cache {}]
    }

    set done [dict create]
    for {set pass 1} {$pass <= $passes && [dict size $open]} {incr pass} {
        set work {}
        dict for {name state} $open {
            set cache [dict get $state cache]
            set probe [dict get $grid probes $name]
            set points {}
            set gridPoints {}
            foreach slew [dict get $state slews] {
                foreach load [dict get $state loads] {
                    lappend gridPoints [list $slew $load]
                }
            }
            foreach point [concat $gridPoints [grid::check_points [dict get $state slews] [dict get $state loads]]] {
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
            set outcome [grid::refine $bound [dict get $state slews] [dict get $state loads] $cache]
            if {![dict get $outcome refined] || $pass == $passes} {
                set rows [dict get $outcome rows]
                dict set done $name [dict create slews [dict get $state slews] \
                    loads [dict get $state loads] delay [dict get $rows delay] \
                    transition [dict get $rows transition] worst [dict get $outcome worst] \
                    missed [dict get $outcome refined]]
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

# input capacitance by pin and edge
proc applysigma::nominal::pincaps {context infos states} {
    variable pincap_settle
    set vdd [dict get $context corner vdd]
    set stop [window $context $::applysigma::deck::pincap_slew_ps $pincap_settle]
    set jobs {}
    foreach info $infos {
        set cell [dict get $info cell]
        set loads [dict create]
        dict for {name data} [dict get $info pins] {
            if {[dict exists $data loads]} {
                dict set loads $name [lindex [dict get $data loads] 0]
            }
        }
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
                fail nominal-7 "input $pin of $cell reaches no output"
            }
            set key [arc_name $cell $pin [dict get $arc output] rise]
            if {![dict exists $states $key]} {
                fail nominal-8 "arc edge $key has no chosen state"
            }
            set side [dict get $states $key side]
            foreach edge {rise fall} {
                set final [dict merge $side [list $pin [expr {$edge eq "rise"}]]]
                set levels [dict create]
                dict for {name output} [dict get $info pins] {
                    if {[dict get $output direction] eq "output"} {
                        dict set levels $name [arcs::evaluate [dict get $output function] $final]
                    }
                }
                set name $cell-$pin-$edge
                set dir [file join [dict get $context build] runs pincap $name]
                set text [deck::pincap $context $info $pin $side $edge $loads $stop]
                lappend jobs [dict create name $name dir $dir deck [deck::write $dir pincap.sp $text] \
                    points 1 reader [list ::applysigma::deck::pincap_reader $vdd $levels]]
            }
        }
    }
    return [pool::run "[dict get $context corner name] pincap" $jobs]
}

# stage files, read back without eval

proc applysigma::nominal::write_records {path comment records} {
    set lines [list "# $comment"]
    foreach record $records {
        lappend lines $record
    }
    write_atomic $path [join $lines \n]\n
}

proc applysigma::nominal::read_records {path arity} {
    if {![file readable $path]} {
        fail nominal-9 "stage file $path is missing"
    }
    set records {}
    set number 0
    foreach line [split [kit::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![string is list $line] || ![dict exists $arity [lindex $line 0]]
                || [llength $line] != [dict get $arity [lindex $line 0]] + 1} {
            fail nominal-10 "$path:$number: unreadable record '[string range $line 0 80]'"
        }
        lappend records $line
    }
    return $records
}

proc applysigma::nominal::numbers {path values} {
    foreach value $values {
        if {![liberty::decimal $value]} {
            fail nominal-11 "$path: '$value' is not a number"
        }
    }
    return $values
}

proc applysigma::nominal::write_capacitances {path caps} {
    write_records $path "input capacitance in fF, CELL-PIN-EDGE" \
        [lmap {name value} $caps {list capacitance $name [format %.6g $value]}]
}

proc applysigma::nominal::read_capacitances {path} {
    set caps [dict create]
    foreach record [read_records $path {capacitance 2}] {
        lassign $record - name value
        dict set caps $name [numbers $path $value]
    }
    if {![dict size $caps]} {
        fail nominal-12 "$path holds no capacitance"
    }
    return $caps
}

proc applysigma::nominal::write_grid {path grid} {
    set records [list [list slews [dict get $grid slews]]]
    dict for {cell pins} [dict get $grid loads] {
        dict for {pin loads} $pins {
            lappend records [list loads $cell $pin $loads]
        }
    }
    dict for {name values} [dict get $grid probes] {
        lappend records [list probe $name {*}$values]
    }
    foreach key {largest least capacitance} {
        lappend records [list $key [dict get $grid $key]]
    }
    write_records $path "index grid of the corner and the probe of every arc edge at its last point" $records
}

proc applysigma::nominal::read_grid {path} {
    set grid [dict create loads {} probes {}]
    foreach record [read_records $path {slews 1 loads 3 probe 3 largest 1 least 1 capacitance 1}] {
        switch -- [lindex $record 0] {
            slews {dict set grid slews [numbers $path [lindex $record 1]]}
            loads {dict set grid loads [lindex $record 1] [lindex $record 2] [numbers $path [lindex $record 3]]}
            probe {dict set grid probes [lindex $record 1] [numbers $path [lrange $record 2 3]]}
            default {dict set grid [lindex $record 0] [numbers $path [lindex $record 1]]}
        }
    }
    foreach key {slews largest least capacitance} {
        if {![dict exists $grid $key]} {
            fail nominal-13 "$path has no $key"
        }
    }
    return $grid
}

# nominal tables for later stages
proc applysigma::nominal::write_tables {path tables} {
    set records {}
    dict for {name data} $tables {
        lappend records [list table $name [dict get $data slews] [dict get $data loads] \
            [dict get $data delay] [dict get $data transition] [dict get $data worst] \
            [dict get $data missed]]
    }
    write_records $path "arc edge, slews ps, loads fF, delay rows, transition rows,\
        worst check point {ratio ps pct table slew load}, missed" $records
}

proc applysigma::nominal::read_tables {path} {
    set tables [dict create]
    foreach record [read_records $path {table 7}] {
        lassign $record - name slews loads delay transition worst missed
        numbers $path [concat $slews $loads {*}$delay {*}$transition]
        foreach rows [list $delay $transition] {
            if {[llength $rows] != [llength $slews]
                    || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
                    || [llength [lindex $rows 0]] != [llength $loads]} {
                fail nominal-14 "$path: table $name is not [llength $slews] by [llength $loads]"
            }
        }
        if {$missed ni {0 1} || [llength $worst] != 6} {
            fail nominal-15 "$path: table $name has a garbled outcome"
        }
        dict set tables $name [dict create slews $slews loads $loads delay $delay \
            transition $transition worst $worst missed $missed]
    }
    if {![dict size $tables]} {
        fail nominal-16 "$path holds no table"
    }
    return $tables
}

# one corner
proc applysigma::nominal::characterise {options} {
    # decks include the netlists by path
    dict set options build [file normalize [dict get $options build]]
    set corner [kit::corner [dict get $options limits] [dict get $options corner]]
    set limits [kit::limits [dict get $options limits]]
    set bound [dict create pct [dict get $limits arc_error_pct] ps [dict get $limits arc_error_ps]]
    set name [dict get $corner name]
    set all [kit::spec_cells [dict get $options spec]]
    set cells [dict get $options cells]
    foreach cell $cells {
        if {$cell ni $all} {
            fail nominal-17 "$cell is not named in [dict get $options spec]"
        }
    }
    set build [file join [dict get $options build] $name]
    set fields [kit::header $all [dict get $corner process]]
    set context [dict create corner $corner fields $fields build $build \
        thresholds [deck::thresholds $fields] \
        waveform [dict create rise [deck::waveform $fields rise] fall [deck::waveform $fields fall]]]

    set infos {}
    set chosen {}
    foreach cell $all {
        set info [cell_info $cell $corner [dict get $options build]]
        lappend infos $info
        if {$cell in $cells} {
            lappend chosen $info
        }
    }

    # states, written and read back
    set statesFile [file join $build states.tcl]
    arcs::write_states $statesFile [state_records $infos]
    set states [state_index [arcs::read_states $statesFile]]

    # pin capacitance of every cell
    set capsFile [file join $build capacitance.tcl]
    write_capacitances $capsFile [pincaps $context $infos $states]
    set caps [read_capacitances $capsFile]

    set gridFile [file join $build grid.tcl]
    write_grid $gridFile [grid $context $infos $states $caps]
    set grid [read_grid $gridFile]
    puts "$name: slew index [lmap slew [dict get $grid slews] {format %.6g $slew}] ps,\
        output transitions [format %.4g [dict get $grid least]] to [format %.4g [dict get $grid largest]] ps,\
        least input capacitance [format %.4g [dict get $grid capacitance]] fF"

    set tablesFile [file join $build nominal.tcl]
    write_tables $tablesFile [tables $context [arc_edges $chosen $states] $grid $bound]
    set tables [read_tables $tablesFile]

    # a cell with a missed arc is left out and listed with its error
    set out [file join [dict get $options out] $name]
    file mkdir $out
    set report {}
    foreach info $chosen {
        set cell [dict get $info cell]
        set missed {}
        foreach arcName [lsort [dict keys $tables $cell-*]] {
            set data [dict get $tables $arcName]
            lassign [dict get $data worst] ratio errorPs errorPct table slew load
            lappend report [format "%-40s %3dx%-3d worst between points %.3g ps (%.3g%%, %.2f of the bound) %s at %.4g ps, %.4g fF%s" \
                $arcName [llength [dict get $data slews]] [llength [dict get $data loads]] \
                $errorPs $errorPct $ratio $table $slew $load [expr {[dict get $data missed] ? " MISSED" : ""}]]
            if {[dict get $data missed]} {
                lappend missed $arcName
            }
        }
        if {[llength $missed]} {
            puts "$name: $cell left out, missed arcs: [join $missed {, }]"
            file delete [file join $out $cell.lib]
            continue
        }
        liberty::write_file [list [cell::generated $name] \
            [cell::cell $info $states $tables $caps [dict get $grid slews]]] [file join $out $cell.lib]
    }

    # header with every template used
    set written {}
    foreach path [lsort [glob -nocomplain -directory $out *.lib]] {
        if {[file tail $path] eq "header.lib"} continue
        lappend written {*}[lmap node [liberty::parse_file $path] {
            if {[liberty::kind $node] ne "group"} continue
            set node
        }]
    }
    liberty::write_file [list [cell::generated $name] \
        [cell::header $corner $fields [dict get $grid slews] $written]] [file join $out header.lib]

    write_atomic [file join $build refinement.txt] [join $report \n]\n
    puts [join $report \n]
    return $report
}
