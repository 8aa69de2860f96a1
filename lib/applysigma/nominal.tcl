namespace eval applysigma::nominal {
    namespace export *

    variable passes 3
    # probe window past the ramp
    variable probe_ps 20000.0
    # pin-capacitance window past the ramp
    variable pincap_after_ps 2020.0
    # Outputs whose runs load another output of the cell, in the state runs
    # as in the tables: FAx1's SN carries CON at the smaller of the point's
    # own load and one CI input of the same cell, CON's load in a
    # ripple-carry chain (case V1).
    variable carried {FAx1 {SN {CON CI}}}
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
            lappend arcs {*}[arcs::groups $arc]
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

proc applysigma::nominal::arc_name {cell arc outEdge} {
    arcs::edge_name $cell [dict get $arc related] [dict get $arc output] [dict get $arc sense] \
        [dict get $arc when] $outEdge
}

# state runs of every arc edge
proc applysigma::nominal::state_edges {infos caps} {
    set result [dict create]
    foreach info $infos {
        set carry [Carried [dict get $info cell] $caps]
        foreach arc [dict get $info arcs] {
            set index 0
            set output [dict get $arc output]
            foreach state [dict get $arc states] {
                set run [Bench [dict get $arc related] $output [dict get $state side] $carry]
                foreach outEdge {rise fall} {
                    set name [arc_name [dict get $info cell] $arc $outEdge]-s$index
                    dict set result $name [list $info $run \
                        [list $outEdge [input_edge [dict get $state sense] $outEdge]]]
                }
                incr index
            }
        }
    }
    return $result
}

proc applysigma::nominal::input_edge {sense outEdge} {
    if {$sense eq "positive_unate"} {
        return $outEdge
    }
    return [expr {$outEdge eq "rise" ? "fall" : "rise"}]
}

# states by group edge
proc applysigma::nominal::state_index {records} {
    set result [dict create]
    foreach record $records {
        lassign $record key cell related output group edge sense delay transition when
        dict set result $key [dict create cell $cell related $related output $output group $group \
            edge $edge sense $sense delay $delay transition $transition when $when]
    }
    return $result
}

# functions by cell and output
proc applysigma::nominal::functions {infos} {
    set result [dict create]
    foreach info $infos {
        dict for {pin data} [dict get $info pins] {
            if {[dict exists $data function]} {
                dict set result [dict get $info cell] $pin [dict get $data function]
            }
        }
    }
    return $result
}

# table runs by group edge
proc applysigma::nominal::arc_edges {infos states {caps {}}} {
    set result [dict create]
    foreach info $infos {
        set cell [dict get $info cell]
        set carry [Carried $cell $caps]
        foreach arc [dict get $info arcs] {
            foreach outEdge {rise fall} {
                set name [arc_name $cell $arc $outEdge]
                if {![dict exists $states $name]} {
                    fail nominal-3 "arc edge $name has no chosen state"
                }
            }
        }
        dict for {key state} $states {
            if {[dict get $state cell] ne $cell} continue
            set outEdge [dict get $state edge]
            set edge [list $outEdge [input_edge [dict get $state sense] $outEdge]]
            set runs {}
            set output [dict get $state output]
            foreach quantity {delay transition} {
                lappend runs [Bench [dict get $state related] $output [dict get $state $quantity] $carry]
            }
            lassign $runs delay transition
            if {[dict get $state transition] eq [dict get $state delay]} {
                set transition {}
            }
            dict set result $key [list $info $delay $edge $transition]
        }
    }
    return $result
}

# one bench run, its output's carry from Carried
proc applysigma::nominal::Bench {related output side carry} {
    set run [dict create related $related output $output side $side]
    if {[dict exists $carry $output]} {
        dict set run carry [dict get $carry $output]
    }
    return $run
}

# {OUTPUT {OTHER CEILING}} of a cell, the ceiling that input's capacitance
proc applysigma::nominal::Carried {cell caps} {
    variable carried
    set function [lindex [split $cell _] 0]
    if {![dict exists $carried $function]} {
        return {}
    }
    set result [dict create]
    dict for {output rule} [dict get $carried $function] {
        lassign $rule other input
        set edges {}
        foreach edge {rise fall} {
            if {![dict exists $caps $cell-$input-$edge]} {
                fail nominal-31 "$cell: $output carries $other at one $input input, and $input has no $edge capacitance"
            }
            lappend edges [lindex [dict get $caps $cell-$input-$edge] 0]
        }
        dict set result $output [dict create $other [format %.4g [grid::greatest $edges]]]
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
    set results [run_pool $context $stage $jobs]
    dict for {name values} $results {
        dict set results $name [lmap pair $values {
            list [lindex $pair 0] [expr {[lindex $pair 1] / $derate}]
        }]
    }
    return $results
}

proc applysigma::nominal::window {context slew probe} {
    lassign $probe delay transition
    return [expr {[deck::ramp_end_ps [dict get $context waveform rise] $slew]
        + 2.0 * (max($delay, 0.0) + $transition) + 20.0}]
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
        set window [expr {[deck::ramp_end_ps [dict get $context waveform rise] $slew] + $probe_ps}]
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
proc applysigma::nominal::grid {context infos caps} {
    set smallest [grid::least [lmap value [dict values $caps] {lindex $value 0}]]
    set loads [dict create]
    foreach info $infos {
        dict for {pin data} [dict get $info pins] {
            if {[dict exists $data loads]} {
                dict set loads [dict get $info cell] $pin [grid::reach [dict get $data loads] $smallest]
            }
        }
    }

    # every state, as the slowest is chosen on this grid
    set slews [kit_slews $infos]
    set edges [state_edges $infos $caps]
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
    return [dict create slews $slews loads $loads largest $largest \
        least $least capacitance $smallest]
}

# four grid corners of every state, last slew and last load last
proc applysigma::nominal::sides {context infos grid caps} {
    variable probe_ps
    set slews [dict get $grid slews]
    set work {}
    dict for {name item} [state_edges $infos $caps] {
        lassign $item info arc edge
        set loads [dict get $grid loads [dict get $info cell] [dict get $arc output]]
        set points {}
        foreach slew [list [lindex $slews 0] [lindex $slews end]] {
            set window [expr {[deck::ramp_end_ps [dict get $context waveform rise] $slew] + $probe_ps}]
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                lappend points [list $slew $load $window]
            }
        }
        dict set work $name [list $info $arc $edge $points]
    }
    return [simulate $context sides $work]
}

# slowest and fastest states
# A state group holds both edges, because OpenSTA drops the default
# group for both edges once a condition holds.
proc applysigma::nominal::choose {infos sides bound} {
    set records {}
    set probes [dict create]
    set gaps [dict create]
    set leads [dict create]
    foreach info $infos {
        set cell [dict get $info cell]
        foreach arc [dict get $info arcs] {
            set states [dict get $arc states]
            set runs [dict create]
            foreach outEdge {rise fall} {
                set name [arc_name $cell $arc $outEdge]
                for {set index 0} {$index < [llength $states]} {incr index} {
                    if {![dict exists $sides $name-s$index]} {
                        fail nominal-18 "state $index of arc edge $name has no corner runs"
                    }
                    set corners [dict get $sides $name-s$index]
                    if {[llength $corners] != 4} {
                        fail nominal-19 "state $index of arc edge $name has [llength $corners] corner runs, not 4"
                    }
                    dict lappend runs $outEdge $corners
                }
            }
            set delays [dict map {outEdge rows} $runs {lmap row $rows {lmap pair $row {lindex $pair 0}}}]
            set transitions [dict map {outEdge rows} $runs {lmap row $rows {lmap pair $row {lindex $pair 1}}}]

            # default group
            set slow [dict create]
            foreach outEdge {rise fall} {
                dict set slow $outEdge [list [lindex [arcs::slowest $bound [dict get $delays $outEdge]] 0] \
                    [lindex [arcs::slowest $bound [dict get $transitions $outEdge]] 0]]
            }

            # fastest state
            set fast {}
            foreach outEdge {rise fall} {
                set rows [dict get $delays $outEdge]
                set index [lindex [arcs::fastest $bound $rows] 0]
                set slowest [lindex $rows [lindex [dict get $slow $outEdge] 0]]
                if {[arcs::faster $bound $slowest [lindex $rows $index]] > 1.0} {
                    if {$index ni $fast} {
                        lappend fast $index
                    }
                    dict set leads [arcs::edge_name $cell [dict get $arc related] [dict get $arc output] \
                        [dict get $arc sense] [dict get $arc when] $outEdge $index] \
                        [Lead $bound $slowest [lindex $rows $index]]
                }
            }
            foreach outEdge {rise fall} {
                set rows [dict get $transitions $outEdge]
                set written [lmap index [list [lindex [dict get $slow $outEdge] 1] {*}$fast] {lindex $rows $index}]
                if {[arcs::envelope $bound $rows $written least] > 1.0} {
                    set index [lindex [arcs::fastest $bound $rows] 0]
                    if {$index ni $fast} {
                        lappend fast $index
                    }
                }
            }

            # other states ahead of the default group
            for {set index 0} {$index < [llength $states]} {incr index} {
                if {$index in $fast} continue
                foreach outEdge {rise fall} {
                    lassign [dict get $slow $outEdge] delay transition
                    set delayRows [dict get $delays $outEdge]
                    set transitionRows [dict get $transitions $outEdge]
                    if {[arcs::faster $bound [lindex $delayRows $delay] [lindex $delayRows $index]] > 1.0
                            || [arcs::faster $bound [lindex $transitionRows $transition] [lindex $transitionRows $index]] > 1.0} {
                        if {$index ni $fast} {
                            lappend fast $index
                        }
                    }
                }
            }

            # gaps of the groups
            foreach outEdge {rise fall} {
                lassign [dict get $slow $outEdge] delay transition
                set key [arc_name $cell $arc $outEdge]
                set gap {}
                foreach quantity {delays transitions} own [list $delay $transition] {
                    set rows [dict get [set $quantity] $outEdge]
                    set written [lmap index [list $own {*}$fast] {lindex $rows $index}]
                    foreach extreme {greatest least} {
                        lappend gap [arcs::envelope $bound $rows $written $extreme]
                    }
                }
                dict set gaps $key $gap

                set state [lindex $states $delay]
                lappend records [list $key $cell [dict get $arc related] [dict get $arc output] \
                    slowest $outEdge [dict get $state sense] [dict get $state side] \
                    [dict get [lindex $states $transition] side] [dict get $arc when]]
                dict set probes $key [lindex [dict get $runs $outEdge] $delay 3]
                if {$transition != $delay} {
                    dict set probes $key-t [lindex [dict get $runs $outEdge] $transition 3]
                }
            }
            foreach index $fast {
                set state [lindex $states $index]
                set when [arcs::condition [list $state]]
                foreach outEdge {rise fall} {
                    set key [arcs::edge_name $cell [dict get $arc related] [dict get $arc output] \
                        [dict get $arc sense] [dict get $arc when] $outEdge $index]
                    lappend records [list $key $cell [dict get $arc related] [dict get $arc output] \
                        fastest $outEdge [dict get $state sense] [dict get $state side] \
                        [dict get $state side] $when]
                    dict set probes $key [lindex [dict get $runs $outEdge] $index 3]
                }
            }
        }
    }
    return [dict create records $records probes $probes gaps $gaps leads $leads]
}

# largest lead and its corner
proc applysigma::nominal::Lead {bound slow fast} {
    set best {0.0 0 0 0}
    set corner 0
    foreach a $slow b $fast {
        set lead [arcs::faster $bound [list $a] [list $b]]
        if {$lead > [lindex $best 0]} {
            set best [list $lead $corner $a $b]
        }
        incr corner
    }
    return $best
}

# nominal tables, refined
proc applysigma::nominal::tables {context edges grid probes bound} {
    variable passes
    set slews [dict get $grid slews]
    set open [dict create]
    dict for {name item} $edges {
        lassign $item info arc edge other
        set loads [dict get $grid loads [dict get $info cell] [dict get $arc output]]
        set runs [list $name [list $info $arc $edge]]
        if {$other ne ""} {
            lappend runs $name-t [list $info $other $edge]
        }
        foreach {run -} $runs {
            if {![dict exists $probes $run]} {
                fail nominal-27 "run $run has no probe"
            }
        }
        dict set open $name [dict create runs $runs slews $slews loads $loads cache {}]
    }

    set done [dict create]
    for {set pass 1} {$pass <= $passes && [dict size $open]} {incr pass} {
        set work {}
        dict for {name state} $open {
            set cache [dict get $state cache]
            set points {}
            set gridPoints {}
            foreach slew [dict get $state slews] {
                foreach load [dict get $state loads] {
                    lappend gridPoints [list $slew $load]
                }
            }
            foreach point [concat $gridPoints [grid::check_points [dict get $state slews] [dict get $state loads]]] {
                if {![dict exists $cache $point]} {
                    lappend points $point
                }
            }
            dict set open $name points $points
            foreach {run item} [dict get $state runs] {
                set probe [dict get $probes $run]
                dict set work $run [list {*}$item [lmap point $points {
                    list {*}$point [window $context [lindex $point 0] $probe]
                }]]
            }
        }

        set results [simulate $context pass-$pass $work]
        foreach name [dict keys $open] {
            set state [dict get $open $name]
            set cache [dict get $state cache]
            set runs [dict keys [dict get $state runs]]
            foreach point [dict get $state points] delay [dict get $results [lindex $runs 0]] \
                    transition [dict get $results [lindex $runs end]] {
                dict set cache $point [list [lindex $delay 0] [lindex $transition 1]]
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
# Each pin is taken at the first state of its first arc, because the grid
# needs the capacitances before the slowest states are known.
proc applysigma::nominal::pincaps {context infos} {
    variable pincap_after_ps
    set vdd [dict get $context corner vdd]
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
            set side [dict get [lindex [dict get $arc states] 0] side]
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
                set text [deck::pincap $context $info $pin $side $edge $loads $pincap_after_ps]
                lappend jobs [dict create name $name dir $dir deck [deck::write $dir pincap.sp $text] \
                    points 1 reader [list ::applysigma::deck::pincap_reader $vdd $levels]]
            }
        }
    }
    return [run_pool $context pincap $jobs]
}

proc applysigma::nominal::run_pool {context stage jobs} {
    pool::run "[dict get $context corner name] $stage" $jobs \
        -jobs [dict get $context jobs] -cache [dict get $context cache]
}

# one corner
proc applysigma::nominal::characterise {options} {
    set run [prepare $options]
    pool::reset
    set caps [stage_capacitances $run]
    set grid [stage_grid $run $caps]
    set choice [stage_states $run $grid $caps]
    set tables [stage_tables $run $grid $choice $caps]
    set report [write_cells $run $grid $choice $tables $caps]

    set build [dict get $run build]
    write_atomic [file join $build refinement.txt] [join $report \n]\n
    budget::write_stats [file join $build stats.tcl] [pool::counts]
    puts [join $report \n]
    return [dict create report $report stats [pool::stats]]
}

# checks before the first job
proc applysigma::nominal::prepare {options} {
    set options [dict merge {jobs 1 cache {} grid {} states {} cells {}} $options]
    foreach key {corner limits spec out build} {
        if {![dict exists $options $key] || [dict get $options $key] eq ""} {
            fail nominal-24 "characterise needs the option $key"
        }
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $options jobs]]} {
        fail nominal-25 "jobs is '[dict get $options jobs]', not a positive integer"
    }

    set corner [kit::corner [dict get $options limits] [dict get $options corner]]
    set limits [kit::limits [dict get $options limits]]
    set name [dict get $corner name]
    set all [kit::spec_cells [dict get $options spec]]
    set cells [dict get $options cells]
    if {![llength $cells]} {
        set cells $all
    }
    foreach cell $cells {
        if {$cell ni $all} {
            fail nominal-17 "$cell is not named in [dict get $options spec]"
        }
    }

    # decks include the netlists by path
    set build [file join [file normalize [dict get $options build]] $name]
    set out [file join [dict get $options out] $name]
    set cache [dict get $options cache]
    foreach dir [concat [list $build $out] [expr {$cache eq "" ? {} : [list $cache]}]] {
        writable $dir
    }
    set run [dict create name $name build $build out $out cells $cells \
        bound [dict create pct [dict get $limits arc_error_pct] ps [dict get $limits arc_error_ps]] \
        committed [dict get $options grid] committed_states [dict get $options states]]
    if {[dict get $run committed] ne ""} {
        set grid [records::read_grid [dict get $run committed]]
        foreach cell $cells {
            if {![dict exists $grid loads $cell]} {
                fail nominal-23 "$cell has no load index in [dict get $run committed]"
            }
        }
        dict set run grid $grid
    }

    set fields [kit::header $all [dict get $corner process]]
    dict set run fields $fields
    dict set run context [dict create corner $corner fields $fields build $build \
        jobs [dict get $options jobs] cache $cache \
        thresholds [deck::thresholds $fields] \
        waveform [dict create rise [deck::waveform $fields rise] fall [deck::waveform $fields fall]]]

    # prepared netlists in one place for every run, so that decks of make
    # lib and make sample are the same text and share the cache
    set infos {}
    set chosen {}
    foreach cell $all {
        set info [cell_info $cell $corner [file join $::applysigma::root build]]
        lappend infos $info
        if {$cell in $cells} {
            lappend chosen $info
        }
    }
    dict set run infos $infos
    dict set run chosen $chosen
    if {[dict get $run committed_states] ne ""} {
        dict set run states [arcs::read_states [dict get $run committed_states] [functions $infos]]
    }
    return $run
}

# writable folder
proc applysigma::nominal::writable {dir} {
    set probe [file join $dir .applysigma.probe]
    if {[catch {write_atomic $probe ""} message]} {
        fail nominal-26 "cannot write in the folder $dir: [regsub {^.*: } $message {}]"
    }
    file delete -- $probe
}

# input capacitances
proc applysigma::nominal::stage_capacitances {run} {
    set infos [dict get $run [expr {[dict exists $run grid] ? "chosen" : "infos"}]]
    set path [file join [dict get $run build] capacitance.tcl]
    records::write_capacitances $path [pincaps [dict get $run context] $infos]
    return [records::read_capacitances $path]
}

# index grid
proc applysigma::nominal::stage_grid {run caps} {
    set path [file join [dict get $run build] grid.tcl]
    if {[dict exists $run grid]} {
        records::write_grid $path [dict get $run grid]
    } else {
        records::write_grid $path [grid [dict get $run context] [dict get $run infos] $caps]
    }
    set grid [records::read_grid $path]
    puts "[dict get $run name]: slew index [lmap slew [dict get $grid slews] {format %.6g $slew}] ps,\
        output transitions [format %.4g [dict get $grid least]] to [format %.4g [dict get $grid largest]] ps,\
        least input capacitance [format %.4g [dict get $grid capacitance]] fF"
    return $grid
}

# slowest and fastest states
proc applysigma::nominal::stage_states {run grid caps} {
    set build [dict get $run build]
    set sidesFile [file join $build sides.tcl]
    records::write_sides $sidesFile [sides [dict get $run context] [dict get $run chosen] $grid $caps]
    set choice [choose [dict get $run chosen] [records::read_sides $sidesFile] [dict get $run bound]]
    set statesFile [file join $build states.tcl]
    arcs::write_states $statesFile [dict get $choice records]
    set records [arcs::read_states $statesFile [functions [dict get $run chosen]]]
    if {[dict exists $run states]} {
        same_states $records [dict get $run states] [dict get $run committed_states]
    }
    dict set choice records $records
    dict set choice states [state_index $records]
    return $choice
}

# states against the committed ones
proc applysigma::nominal::same_states {records committed path} {
    set cells [lsort -unique [lmap record $records {lindex $record 1}]]
    set theirs [dict create]
    foreach record $committed {
        if {[lindex $record 1] in $cells} {
            dict set theirs [lindex $record 0] $record
        }
    }
    foreach record $records {
        set key [lindex $record 0]
        if {![dict exists $theirs $key]} {
            fail nominal-28 "$key is chosen here and is not in $path"
        }
        if {[dict get $theirs $key] ne $record} {
            fail nominal-29 "$key: chosen {[lrange $record 4 end]}, $path has {[lrange [dict get $theirs $key] 4 end]}"
        }
        dict unset theirs $key
    }
    if {[dict size $theirs]} {
        fail nominal-30 "$path has [join [dict keys $theirs] {, }], which are not chosen here"
    }
}

proc applysigma::nominal::stage_tables {run grid choice caps} {
    set path [file join [dict get $run build] nominal.tcl]
    records::write_tables $path [tables [dict get $run context] \
        [arc_edges [dict get $run chosen] [dict get $choice states] $caps] \
        $grid [dict get $choice probes] [dict get $run bound]]
    return [records::read_tables $path]
}

# written files
proc applysigma::nominal::write_cells {run grid choice tables caps} {
    set limit $::applysigma::edit::file_limit
    set name [dict get $run name]
    set out [dict get $run out]
    set report {}
    set kept {}
    set written {}
    foreach info [dict get $run chosen] {
        set cell [dict get $info cell]
        lassign [arc_report $cell $tables $choice] lines reasons
        lappend report {*}$lines
        set node [cell::cell $info [dict get $choice states] $tables $caps [dict get $grid slews]]
        set files [cell::files $node $limit [cell::generated $name]]
        set sizes [dict map {tail text} $files {string length $text}]
        lappend report [format "%-40s %s" $cell [join [dict values [dict map {tail size} $sizes {
            string cat "$tail $size bytes"}]] {, }]]
        dict for {tail size} $sizes {
            if {$size >= $limit} {
                lappend reasons "$tail is $size bytes, the limit is $limit"
            }
        }
        if {[llength $reasons]} {
            puts "$name: $cell left out: [join $reasons {; }]"
            continue
        }
        lappend kept $cell
        set written [dict merge $written $files]
    }

    # Every cell file of the folder shapes the header's templates, in file
    # name order, because a template takes the indices of its first table.
    set rebuilt [lmap info [dict get $run chosen] {dict get $info cell}]
    set tails [dict keys $written]
    foreach path [glob -nocomplain -directory $out *.lib] {
        set tail [file tail $path]
        if {$tail ne "header.lib" && $tail ni $tails && [lindex [split $tail .] 0] ni $rebuilt} {
            lappend tails $tail
        }
    }
    set cells {}
    foreach tail [lsort $tails] {
        set path [file join $out $tail]
        if {[dict exists $written $tail]} {
            set tree [liberty::parse_text [dict get $written $tail] $path]
        } else {
            set tree [liberty::parse_file $path]
        }
        foreach node $tree {
            if {[liberty::kind $node] eq "group"} {
                lappend cells [list $path $node]
            }
        }
    }
    set known [cell::known [dict get $run fields]]
    set recorded [lmap template [dict get $grid templates] {lindex $template 0}]
    dict lappend grid templates {*}[cell::shapes [lmap pair $cells {lindex $pair 1}] [concat $known $recorded]]
    set header [list [cell::generated $name] [cell::header [dict get $run context corner] \
        [dict get $run fields] [dict get $grid slews] [dict get $grid templates]]]

    set templates [edit::templates $header]
    foreach pair $cells {
        lassign $pair path node
        edit::check_cell $node $templates $path
    }
    foreach cell $rebuilt {
        foreach path [cell_files $out $cell] {
            file delete -- $path
        }
    }
    dict for {tail text} $written {
        write_atomic [file join $out $tail] $text iso8859-1
    }
    liberty::write_file $header [file join $out header.lib]
    write_states $run $kept [dict get $choice records]
    if {![dict exists $run grid]} {
        records::write_grid [file join $out grid.tcl] $grid \
            "generated by bin/applysigma characterise -corner $name; index grid of the corner, loads a cell output, table templates"
    }
    return $report
}

# files of one cell
proc applysigma::nominal::cell_files {dir cell} {
    lmap path [glob -nocomplain -directory $dir *.lib] {
        set tail [file tail $path]
        if {$tail ne "$cell.lib" && ![string match $cell.*.lib $tail]} continue
        set path
    }
}

# states file of the folder
proc applysigma::nominal::write_states {run kept records} {
    set path [file join [dict get $run out] states.tcl]
    set rebuilt [lmap info [dict get $run chosen] {dict get $info cell}]
    set others {}
    if {[file exists $path]} {
        foreach record [arcs::read_states $path [functions [dict get $run infos]]] {
            if {[lindex $record 1] ni $rebuilt} {
                lappend others $record
            }
        }
    }
    set all [concat $others [lmap record $records {
        if {[lindex $record 1] ni $kept} continue
        set record
    }]]
    set order [lmap info [dict get $run infos] {dict get $info cell}]
    set sorted [lsort -command [list ::applysigma::nominal::ByCell $order] $all]
    if {![llength $sorted]} {
        file delete -- $path
        return
    }
    arcs::write_states $path $sorted "generated by bin/applysigma characterise -corner [dict get $run name];\
        the chosen state of the delay and of the transition of every group edge"
}

proc applysigma::nominal::ByCell {order a b} {
    expr {[lsearch -exact $order [lindex $a 1]] - [lsearch -exact $order [lindex $b 1]]}
}

# refinement report
proc applysigma::nominal::arc_report {cell tables choice} {
    set lines {}
    set reasons {}
    foreach key [lsort [dict keys $tables $cell-*]] {
        set data [dict get $tables $key]
        set state [dict get $choice states $key]
        lassign [dict get $data worst] ratio errorPs errorPct table slew load
        set notes ""
        if {[dict exists $choice gaps $key]} {
            set gaps [dict get $choice gaps $key]
            lassign $gaps maxDelay minDelay maxTransition minTransition
            append notes [format ", gaps of the groups: delay %.2f slow and %.2f fast, transition %.2f slow and %.2f fast" \
                $maxDelay $minDelay $maxTransition $minTransition]
            foreach gap $gaps what {{delay slow} {delay fast} {transition slow} {transition fast}} {
                if {$gap > 1.0} {
                    lappend reasons "$key: another state runs past the groups' [lindex $what 0] on the\
                        [lindex $what 1] side by [format %.2f $gap] of the bound"
                }
            }
        }
        if {[dict get $state transition] ne [dict get $state delay]} {
            append notes ", transition at its own state"
        }
        if {[dict exists $choice leads $key]} {
            lassign [dict get $choice leads $key] ahead corner slow fast
            append notes [format ", fastest %.4g ps against slowest %.4g ps at the %s (%.2f of the bound)" \
                $fast $slow [lindex {{first slew and load} {first slew and last load}
                    {last slew and first load} {last slew and load}} $corner] $ahead]
        }
        lappend lines [format "%-48s %3dx%-3d worst between points %.3g ps (%.3g%%, %.2f of the bound) %s at %.4g ps, %.4g fF%s%s" \
            $key [llength [dict get $data slews]] [llength [dict get $data loads]] \
            $errorPs $errorPct $ratio $table $slew $load $notes \
            [expr {[dict get $data missed] ? " MISSED" : ""}]]
        if {[dict get $data missed]} {
            lappend reasons "$key missed between points"
        }
    }
    return [list $lines $reasons]
}
