namespace eval applysigma::cell {
    namespace export table cell timings timing files header shapes template generated

    # where each range sits from the charge to 50% (0) to the whole swing's (1), by the input's edge
    variable range_weight {rise 0.5 fall 0.4}
}

proc applysigma::cell::Row {values format} {
    join [lmap value $values {format $format $value}] ", "
}

# indices at six digits, values at four
proc applysigma::cell::table {type template slews loads rows} {
    set values [lmap row $rows {Row $row %.4g}]
    liberty::group $type [list $template] [list \
        [liberty::complex index_1 [list [Row $slews %.6g]]] \
        [liberty::complex index_2 [list [Row $loads %.6g]]] \
        [liberty::complex values $values]]
}

proc applysigma::cell::template_name {slews loads} {
    return delay_template_[llength $slews]x[llength $loads]
}

# cell group
proc applysigma::cell::cell {info states tables caps slews} {
    set name [dict get $info cell]
    set last [format %.6g [lindex $slews end]]
    set children [list [liberty::simple area [format %.6g [dict get $info area]] 0]]
    foreach {supply kind} {VDD primary_power VSS primary_ground} {
        lappend children [liberty::group pg_pin [list $supply] [list \
            [liberty::simple voltage_name $supply 0] [liberty::simple pg_type $kind 0]]]
    }

    foreach {pin data} [dict get $info pins] {
        set body [list [liberty::simple direction [dict get $data direction] 0] \
            [liberty::simple related_power_pin VDD 0] [liberty::simple related_ground_pin VSS 0]]
        if {[dict get $data direction] eq "input"} {
            foreach edge {rise fall} {
                if {![dict exists $caps $name-$pin-$edge]} {
                    fail cell-1 "no $edge capacitance of $name $pin"
                }
            }
            lassign [dict get $caps $name-$pin-rise] rise riseHalf
            lassign [dict get $caps $name-$pin-fall] fall fallHalf
            set ranges [list [Range rise $name $pin $riseHalf $rise] [Range fall $name $pin $fallHalf $fall]]
            lappend body [liberty::simple capacitance [format %.4g [grid::greatest [list $rise $fall]]] 0] \
                [liberty::simple rise_capacitance [format %.4g $rise] 0] \
                [liberty::simple fall_capacitance [format %.4g $fall] 0] \
                {*}$ranges [liberty::simple max_transition $last 0]
        } else {
            lappend body [liberty::simple function [dict get $data function] 1] \
                [liberty::simple max_capacitance [format %.6g [lindex [dict get $data loads] end]] 0] \
                [liberty::simple max_transition $last 0]
            foreach arc [Ordered [dict get $info arcs] $pin] {
                lappend body {*}[timings $name $arc $states $tables]
            }
        }
        lappend children [liberty::group pin [list $pin] $body]
    }
    return [liberty::group cell [list $name] $children]
}

# range between the charge to 50% and the whole swing's, at the edge's weight
proc applysigma::cell::Range {edge cell pin half whole} {
    variable range_weight
    set attribute ${edge}_capacitance_range
    if {![liberty::decimal $half] || ![liberty::decimal $whole]} {
        fail cell-8 "$attribute of $cell $pin is ($half, $whole), not two numbers"
    }
    set weight [dict get $range_weight $edge]
    set value [format %.4g [expr {(1.0 - $weight) * $half + $weight * $whole}]]
    liberty::complex $attribute [list $value $value] {0 0}
}

# arcs in join order
proc applysigma::cell::Ordered {arcs output} {
    set keyed {}
    foreach arc $arcs {
        if {[dict get $arc output] eq $output} {
            lappend keyed [list [dict get $arc related] [dict get $arc sense] $arc]
        }
    }
    lmap item [lsort -index 0 [lsort -index 1 $keyed]] {lindex $item 2}
}

# timing groups of one arc
proc applysigma::cell::timings {name arc states tables} {
    set sense [dict get $arc sense]
    set groups {}
    set numbers {{}}
    for {set index 0} {$index < [llength [dict get $arc states]]} {incr index} {
        lappend numbers $index
    }

    # OpenSTA keeps a sense group live beside a state group and takes the
    # slower in max analysis, so a sense whose every state has a group gets none.
    if {[dict get $arc when] ne "" && [Covered $name $arc $states]} {
        set numbers [lrange $numbers 1 end]
    }
    foreach fast $numbers {
        set edges {}
        set side {}
        foreach outEdge {rise fall} {
            set key [arcs::edge_name $name [dict get $arc related] [dict get $arc output] $sense \
                [dict get $arc when] $outEdge $fast]
            if {![dict exists $states $key]} {
                if {$fast eq ""} {
                    fail cell-2 "arc edge $key has no chosen state"
                }
                continue
            }
            if {![dict exists $tables $key]} {
                fail cell-6 "arc edge $key has no table"
            }
            set state [dict get $states $key]
            if {[dict get $state sense] ne $sense} {
                fail cell-3 "$key is $sense by its function and [dict get $state sense] in its chosen state"
            }
            lappend edges $outEdge $key
            set when [dict get $state when]
            if {$fast ne ""} {
                set side [dict get $state delay]
            }
        }
        if {$fast ne "" && [llength $edges] == 2} {
            fail cell-7 "the fastest-state group $fast of [lindex $edges 1] has one edge; it needs both"
        }
        if {[llength $edges]} {
            lappend groups [timing $arc $sense $when $edges $side $tables]
        }
    }
    return $groups
}

# sense fully grouped
proc applysigma::cell::Covered {name arc states} {
    set index 0
    foreach state [dict get $arc states] {
        if {[dict get $state sense] eq [dict get $arc sense]} {
            set key [arcs::edge_name $name [dict get $arc related] [dict get $arc output] \
                [dict get $arc sense] [dict get $arc when] rise $index]
            if {![dict exists $states $key]} {
                return 0
            }
        }
        incr index
    }
    return 1
}

# one timing group
proc applysigma::cell::timing {arc sense when edges side tables} {
    set body [list [liberty::simple related_pin [dict get $arc related] 1] \
        [liberty::simple timing_sense $sense 0] \
        [liberty::simple timing_type combinational 0]]
    if {$when ne ""} {
        set states [expr {$side eq "" ? [lmap state [dict get $arc states] {
            if {[dict get $state sense] ne $sense} continue
            set state
        }] : [list [dict create side $side]]}]
        lappend body [liberty::simple when $when 1] \
            [liberty::simple sdf_cond [arcs::sdf_condition $states] 1]
    }
    foreach {outEdge key} $edges {
        set data [dict get $tables $key]
        set slews [dict get $data slews]
        set loads [dict get $data loads]
        set template [template_name $slews $loads]
        lappend body [table cell_$outEdge $template $slews $loads [dict get $data delay]] \
            [table ${outEdge}_transition $template $slews $loads [dict get $data transition]]
    }
    return [liberty::group timing {} $body]
}

# cell files under LIMIT bytes
proc applysigma::cell::files {cell limit comment} {
    set name [liberty::unquote [lindex [liberty::args $cell] 0]]
    set whole [liberty::write [list $comment $cell]]
    if {[string length $whole] < $limit} {
        return [dict create $name.lib $whole]
    }

    set children {}
    set timings {}
    foreach child [liberty::children $cell] {
        if {[liberty::kind $child] ne "group" || [liberty::type $child] ne "pin"} {
            lappend children $child
            continue
        }
        set pin [liberty::unquote [lindex [liberty::args $child] 0]]
        set body {}
        foreach node [liberty::children $child] {
            if {[liberty::kind $node] eq "group" && [liberty::type $node] eq "timing"} {
                lappend timings [list [liberty::unquote [liberty::attr $node related_pin]] $pin \
                    [lindex [split [liberty::attr $node timing_sense] _] 0] $node]
            } else {
                lappend body $node
            }
        }
        lappend children [liberty::with_children $child $body]
    }
    set result [dict create $name.lib [liberty::write [list $comment [liberty::with_children $cell $children]]]]
    foreach related [lsort -unique [lmap item $timings {lindex $item 0}]] {
        set result [dict merge $result [Part $cell $name $comment $limit \
            [lsearch -all -inline -exact -index 0 $timings $related] [list $related] 1]]
    }
    return $result
}

# one part or its splits
proc applysigma::cell::Part {cell name comment limit timings path level} {
    set pins {}
    foreach item $timings {
        dict lappend pins [lindex $item 1] [lindex $item 3]
    }
    set text [liberty::write [list $comment [liberty::with_children $cell [lmap {pin nodes} $pins {
        liberty::group pin [list $pin] $nodes
    }]]]]
    if {[string length $text] < $limit || $level > 2} {
        return [dict create $name.[join $path .].lib $text]
    }
    set result [dict create]
    foreach value [lsort -unique [lmap item $timings {lindex $item $level}]] {
        set result [dict merge $result [Part $cell $name $comment $limit \
            [lsearch -all -inline -exact -index $level $timings $value] [list {*}$path $value] \
            [expr {$level + 1}]]]
    }
    return $result
}

# added templates, each with its first table's indices
proc applysigma::cell::shapes {cells known} {
    set added {}
    foreach cell $cells {
        foreach table [tables $cell] {
            set name [liberty::unquote [lindex [liberty::args $table] 0]]
            if {$name in $known} continue
            if {![regexp {^delay_template_(\d+)x(\d+)$} $name]} {
                fail cell-4 "table template $name of [liberty::args $cell] is neither the kit's nor delay_template_NxM"
            }
            lappend known $name
            set data [liberty::table $table]
            lappend added [list $name [dict get $data index_1] [dict get $data index_2]]
        }
    }
    return $added
}

proc applysigma::cell::template {name slews loads} {
    liberty::group lu_table_template [list $name] [list \
        [liberty::simple variable_1 input_net_transition 0] \
        [liberty::simple variable_2 total_output_net_capacitance 0] \
        [liberty::complex index_1 [list [Row $slews %.6g]]] \
        [liberty::complex index_2 [list [Row $loads %.6g]]]]
}

proc applysigma::cell::tables {node} {
    set result {}
    foreach child [liberty::children $node] {
        if {[liberty::kind $child] ne "group"} continue
        if {[llength [lsearch -all -exact -index 1 [liberty::children $child] values]]} {
            lappend result $child
        }
        lappend result {*}[tables $child]
    }
    return $result
}

# corner header
proc applysigma::cell::header {corner fields slews templates} {
    set name [dict get $corner name]
    set vdd [format %.6g [dict get $corner vdd]]
    set temp [format %.6g [dict get $corner temp]]
    if {![dict exists {tt 1 ss 1 ff 1} [dict get $corner process]]} {
        fail cell-5 "process [dict get $corner process] of corner $name has no nom_process"
    }
    set process 1
    set children [list [liberty::simple delay_model [lindex [dict get $fields delay_model] 0 2] 0]]
    foreach field {capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit
            time_unit voltage_unit} {
        lappend children {*}[dict get $fields $field]
    }
    lappend children [liberty::complex voltage_map [list VDD $vdd] {0 0}] \
        [liberty::complex voltage_map {VSS 0} {0 0}] \
        [liberty::simple default_max_transition [format %.6g [lindex $slews end]] 0] \
        [liberty::simple nom_process $process 0] \
        [liberty::simple nom_temperature $temp 0] \
        [liberty::simple nom_voltage $vdd 0]
    foreach field {input_threshold_pct_fall input_threshold_pct_rise
            output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
            slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
            slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} {
        lappend children {*}[dict get $fields $field]
    }
    lappend children [liberty::group operating_conditions [list $name] [list \
            [liberty::simple process $process 0] [liberty::simple temperature $temp 0] \
            [liberty::simple voltage $vdd 0] [liberty::simple tree_type balanced_tree 0]]] \
        [liberty::simple default_operating_conditions $name 0]

    lappend children {*}[kit_templates $fields]
    foreach record $templates {
        lappend children [template {*}$record]
    }
    foreach node [dict get $fields normalized_driver_waveform] {
        lappend children [waveform $node $slews]
    }
    return [liberty::group library [list applysigma_asap7_$name] $children]
}

proc applysigma::cell::kit_templates {fields} {
    concat [dict get $fields lu_table_template] [dict get $fields power_lut_template]
}

proc applysigma::cell::known {fields} {
    lmap node [kit_templates $fields] {liberty::unquote [lindex [liberty::args $node] 0]}
}

proc applysigma::cell::waveform {node slews} {
    set table [liberty::table $node]
    set first [lindex [dict get $table index_1] 0]
    set shape [lindex [dict get $table values] 0]
    set rows [lmap slew $slews {
        Row [lmap time $shape {expr {$time * $slew / $first}}] %.6g
    }]
    set children {}
    foreach child [liberty::children $node] {
        switch -- [liberty::type $child] {
            index_1 {
                lappend children [liberty::complex index_1 [list [Row $slews %.6g]]]
            }
            values {
                lappend children [liberty::complex values $rows]
            }
            default {
                lappend children $child
            }
        }
    }
    return [liberty::with_children $node $children]
}

proc applysigma::cell::generated {corner} {
    return [list comment "/* generated by bin/applysigma characterise -corner $corner from ngspice runs; not to be edited */"]
}
