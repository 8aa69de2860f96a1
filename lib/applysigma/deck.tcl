namespace eval applysigma::deck {
    namespace export fill write results template thresholds waveform pwl ramp_ps ramp_end_ps \
        arc arc_reader pincap pincap_reader crossing_ps

    # start of every input edge
    variable start_ps 10.0
    # pin-capacitance bench
    variable pincap_slew_ps 40.0
    variable settle_pct 1.0
}

proc applysigma::deck::template {name} {
    read_text [file join $::applysigma::root decks $name]
}

# fill @NAME@ placeholders; one left over is an error
proc applysigma::deck::fill {text values} {
    set map {}
    dict for {name value} $values {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        fail deck-1 "placeholder $missing left unfilled"
    }
    return $text
}

proc applysigma::deck::write {dir name text} {
    write_atomic [file join $dir $name] $text
    return $name
}

# every "name = value" that ngspice printed; each expected name must be there
# and be a number, because a failed measurement prints nothing under its name
proc applysigma::deck::results {dir expected} {
    set path [file join $dir ngspice.log]
    if {![file readable $path]} {
        fail deck-13 "no ngspice log at $path"
    }
    set text [read_text $path]
    foreach pattern {{^Error[: ].*$} {^\s*meas\s.*failed.*$} {^.*simulation\(s\) aborted.*$} {^.*doAnalyses:.*$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            fail deck-2 "ngspice: [string trim $line]"
        }
    }
    set values [dict create]
    # ngspice prints measurement names in lower case
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $text] {
        dict set values [string tolower $name] $value
    }
    set result [dict create]
    foreach name $expected {
        if {![dict exists $values [string tolower $name]]} {
            fail deck-3 "measurement $name missing from $path"
        }
        set value [dict get $values [string tolower $name]]
        # ngspice prints nan and inf, which Tcl takes as doubles
        if {![liberty::decimal $value]} {
            fail deck-4 "measurement $name is '$value' in $path"
        }
        dict set result $name [scan $value %g]
    }
    return $result
}

# benches

# thresholds and units
proc applysigma::deck::thresholds {fields} {
    set result [dict create]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        if {![dict exists $fields $name]} {
            fail deck-5 "header field $name is missing"
        }
        set value [lindex [dict get $fields $name] 0 2]
        if {![liberty::decimal $value] || !([scan $value %g] > 0) || [scan $value %g] > 100} {
            fail deck-6 "header field $name is '$value', not a share between 0 and 100"
        }
        dict set result $name $value
    }
    set time [lindex [dict get $fields time_unit] 0 2]
    if {$time ne "1ps"} {
        fail deck-7 "time_unit is $time; the tables are written in 1ps"
    }
    set load [lindex [dict get $fields capacitive_load_unit] 0 2]
    if {[string tolower [join $load ,]] ne "1,ff"} {
        fail deck-8 "capacitive_load_unit is ($load); the tables are written in fF"
    }
    return $result
}

# driver waveform of one edge
proc applysigma::deck::waveform {fields edge} {
    set chosen {}
    foreach node [dict get $fields normalized_driver_waveform] {
        set name [liberty::attr_or $node driver_waveform_name ""]
        if {[string match "*:$edge" $name] || ($name eq "" && $chosen eq "")} {
            set chosen $node
        }
    }
    if {$chosen eq ""} {
        fail deck-9 "no normalized_driver_waveform for $edge"
    }
    set table [liberty::table $chosen]
    set slews [dict get $table index_1]
    set rows [dict get $table values]
    set shape [lmap time [lindex $rows 0] {expr {$time / [lindex $slews 0]}}]

    # rows must scale with slew, or changing the index by doubling is wrong
    foreach slew $slews row $rows {
        foreach time $row unit $shape {
            if {abs($time - $unit * $slew) > 1e-6 * $slew} {
                fail deck-10 "driver waveform row $slew is not the first row scaled"
            }
        }
    }
    return [dict create times $shape levels [dict get $table index_2] \
        name [liberty::attr_or $chosen driver_waveform_name ""]]
}

proc applysigma::deck::pwl {waveform slew vdd rising} {
    variable start_ps
    set points [list 0 [expr {$rising ? 0 : $vdd}]]
    foreach time [dict get $waveform times] level [dict get $waveform levels] {
        set volts [expr {$rising ? $level * $vdd : (1.0 - $level) * $vdd}]
        lappend points [format %.6gp [expr {$start_ps + $time * $slew}]] [format %.6g $volts]
    }
    return $points
}

proc applysigma::deck::ramp_ps {waveform slew} {
    return [expr {[lindex [dict get $waveform times] end] * $slew}]
}

# input ramp end
proc applysigma::deck::ramp_end_ps {waveform slew} {
    variable start_ps
    return [expr {$start_ps + [ramp_ps $waveform $slew]}]
}

# input sources
proc applysigma::deck::sources {info related source side vdd} {
    set lines {}
    foreach {pin data} [dict get $info pins] {
        if {[dict get $data direction] ne "input"} continue
        if {$pin eq $related} {
            if {$source ne ""} {
                lappend lines "vin_$pin $pin 0 $source"
            }
        } elseif {![dict exists $side $pin]} {
            fail deck-11 "side input $pin of [dict get $info cell] has no level"
        } else {
            lappend lines "vin_$pin $pin 0 [expr {[dict get $side $pin] ? $vdd : 0}]"
        }
    }
    return [join $lines \n]
}

# nodesets of the outputs
proc applysigma::deck::nodesets {info state vdd} {
    set lines {}
    foreach {pin data} [dict get $info pins] {
        if {[dict get $data direction] ne "output"} continue
        if {![dict exists $data function]} {
            fail deck-15 "output $pin of [dict get $info cell] has no function"
        }
        set level [arcs::evaluate [dict get $data function] $state]
        lappend lines [format ".nodeset v(%s)=%s" $pin [expr {$level ? $vdd : 0}]]
    }
    return [join $lines \n]
}

# arc bench, d<k> and t<k> a point
# The output is measured at its last crossing of each threshold, because
# at a fast input edge the coupling from the input lifts XOR2xp5's output
# past 10% of the supply before its own edge (0.049 V of 0.50 V at 1.7 ps),
# and the first crossing then gave a 51.6 ps transition where the edge takes
# 29.3 ps.
proc applysigma::deck::arc {context info arc edge points} {
    lassign $edge outEdge inEdge
    set corner [dict get $context corner]
    set limits [dict get $context thresholds]
    set vdd [dict get $corner vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set waveform [dict get $context waveform $inEdge]
    set rising [expr {$inEdge eq "rise"}]

    set inLevel [expr {[dict get $limits input_threshold_pct_$inEdge] / 100.0 * $vdd}]
    set outLevel [expr {[dict get $limits output_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set low [expr {[dict get $limits slew_lower_threshold_pct_$outEdge] / 100.0 * $vdd}]
    set high [expr {[dict get $limits slew_upper_threshold_pct_$outEdge] / 100.0 * $vdd}]
    lassign [expr {$outEdge eq "rise" ? [list $low $high] : [list $high $low]}] first second

    # another output loaded at the smaller of the point's load and a ceiling
    set carry [expr {[dict exists $arc carry] ? [dict get $arc carry] : {}}]
    set sides [sources $info $related {} [dict get $arc side] $vdd]
    dict for {pin ceiling} $carry {
        append sides "\ncload_$pin $pin 0 1f"
    }

    set runs {}
    set k 0
    foreach point $points {
        lassign $point slew load window
        lappend runs "alter cload [format %.6g $load]f"
        dict for {pin ceiling} $carry {
            lappend runs "alter cload_$pin [format %.6g [expr {min($load, $ceiling)}]]f"
        }
        lappend runs \
            "alter @vin_$related\[pwl\] = \[ [pwl $waveform $slew $vdd $rising] \]" \
            [format "tran 0.1p %.6gp 0 %.6gp" $window [expr {$window / 20.0}]] \
            "meas tran d$k trig v($related) val=$inLevel $inEdge=1 targ v($output) val=$outLevel $outEdge=LAST" \
            "meas tran t$k trig v($output) val=$first $outEdge=LAST targ v($output) val=$second $outEdge=LAST" \
            "destroy all"
        incr k
    }

    set start [expr {$rising ? 0 : $vdd}]
    return [fill [template arc.sp] [dict create \
        CELL [dict get $info cell] RELATED $related OUTPUT $output EDGE $outEdge \
        OPTIONS [file join $::applysigma::root decks options.sp] \
        MODELS [kit::models [dict get $corner process]] NETLIST [dict get $info netlist] \
        TEMP [dict get $corner temp] VDD $vdd \
        INPUT "pwl(0 $start 1n $start)" \
        SIDES $sides \
        NODESETS [nodesets $info [dict merge [dict get $arc side] [list $related [expr {!$rising}]]] $vdd] \
        PORTS [dict get $info ports] OSDI [kit::osdi] POINTS [join $runs \n]]]
}

proc applysigma::deck::arc_reader {count dir} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names d$k t$k
    }
    set values [results $dir $names]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [list [expr {[dict get $values d$k] * 1e12}] [expr {[dict get $values t$k] * 1e12}]]
    }
    return $result
}

# time of a share of the swing in a driver waveform
proc applysigma::deck::crossing_ps {waveform slew share} {
    variable start_ps
    set times [dict get $waveform times]
    set levels [dict get $waveform levels]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set a [lindex $levels $k-1]
        set b [lindex $levels $k]
        if {$a <= $share && $share <= $b && $b > $a} {
            set t [expr {[lindex $times $k-1] + ($share - $a) / ($b - $a) * ([lindex $times $k] - [lindex $times $k-1])}]
            return [expr {$start_ps + $t * $slew}]
        }
    }
    fail deck-14 "the driver waveform [dict get $waveform name] does not cross $share of the swing"
}

# pin-capacitance bench: charge over the whole swing, and up to the input's 50% point
proc applysigma::deck::pincap {context info pin side edge loads after} {
    variable pincap_slew_ps
    set stop [expr {[ramp_end_ps [dict get $context waveform rise] $pincap_slew_ps] + $after}]
    set half [crossing_ps [dict get $context waveform $edge] $pincap_slew_ps 0.5]
    set corner [dict get $context corner]
    set vdd [dict get $corner vdd]
    set rising [expr {$edge eq "rise"}]
    set source "pwl([pwl [dict get $context waveform $edge] $pincap_slew_ps $vdd $rising])"
    set lines {}
    set measures {}
    foreach {name data} [dict get $info pins] {
        if {[dict get $data direction] ne "output"} continue
        lappend lines "cload_$name $name 0 [format %.6g [dict get $loads $name]]f"
        lappend measures "meas tran settled_$name find v($name) at=[format %.6gp $stop]"
    }
    return [fill [template pincap.sp] [dict create \
        CELL [dict get $info cell] PIN $pin EDGE $edge \
        OPTIONS [file join $::applysigma::root decks options.sp] \
        MODELS [kit::models [dict get $corner process]] NETLIST [dict get $info netlist] \
        TEMP [dict get $corner temp] VDD $vdd \
        SOURCES [sources $info $pin $source $side $vdd] LOADS [join $lines \n] \
        NODESETS [nodesets $info [dict merge $side [list $pin [expr {!$rising}]]] $vdd] \
        PORTS [dict get $info ports] OSDI [kit::osdi] \
        STOP [format %.6gp $stop] MAXSTEP [format %.6gp [expr {$stop / 20.0}]] \
        HALF [format %.6gp $half] SETTLED [join $measures \n]]]
}

# {whole half}: charge over the whole swing over VDD, and charge up to the
# 50% point over half of VDD, in fF
# An output away from the rail that its function gives means the charge
# was taken before the cell settled, so the job fails.
proc applysigma::deck::pincap_reader {vdd levels dir} {
    variable settle_pct
    set names [list charge charge_half {*}[lmap name [dict keys $levels] {string cat settled_ $name}]]
    set values [results $dir $names]
    dict for {name level} $levels {
        set volts [dict get $values settled_$name]
        set expected [expr {$level ? $vdd : 0.0}]
        if {abs($volts - $expected) > $settle_pct / 100.0 * $vdd} {
            fail deck-12 "output $name is at $volts V at the end of the window, not within\
                $settle_pct% of $expected V, in $dir"
        }
    }
    return [list [expr {abs([dict get $values charge]) / $vdd * 1e15}] \
        [expr {abs([dict get $values charge_half]) / (0.5 * $vdd) * 1e15}]]
}
