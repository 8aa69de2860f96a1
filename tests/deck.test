source [file join [file dirname [file normalize [info script]]] common.tcl]

proc log_dir {text} {
    set dir [makeDirectory deck-[incr ::logs]]
    set channel [open [file join $dir ngspice.log] w]
    puts $channel $text
    close $channel
    return $dir
}
set logs 0

test deck-results-1 {every expected measurement is read} -body {
    applysigma::deck::results [log_dir "d0                  =  1.233995e-09 targ= 1 trig= 0\nt0 = 2.5e-11"] {d0 t0}
} -result {d0 1.233995e-9 t0 2.5e-11}

test deck-results-8 {a value with a leading zero is read as decimal, not octal} -body {
    applysigma::deck::results [log_dir "d0 = 010"] {d0}
} -result {d0 10.0}

test deck-results-2 {a missing measurement fails} -body {
    applysigma::deck::results [log_dir "d0 = 1e-9"] {d0 t0}
} -returnCodes error -match glob -result {deck-3: measurement t0 missing*}

test deck-results-3 {a garbled value fails} -body {
    applysigma::deck::results [log_dir "d0 = nan\nt0 = 1e-9"] {d0 t0}
} -returnCodes error -match glob -result {deck-4: measurement d0 is 'nan'*}

test deck-results-4 {a failed measure line fails the job even if a value follows} -body {
    applysigma::deck::results [log_dir " meas tran d0 trig v(a) val=0.25 rise=1 targ v(y) val=0.9 fall=1 failed!\nd0 = 1e-9"] {d0}
} -returnCodes error -match glob -result {deck-2:*failed*}

test deck-results-5 {an ngspice error fails the job} -body {
    applysigma::deck::results [log_dir "Error: measure  d3  trig(TARG) : out of interval\nd3 = 1"] {d3}
} -returnCodes error -match glob -result {deck-2: ngspice: Error: measure*}

test deck-results-6 {a missing log fails} -body {
    applysigma::deck::results [makeDirectory deck-empty] {d0}
} -returnCodes error -match glob -result {*ngspice.log*}

test deck-results-7 {a value past the double range fails} -body {
    applysigma::deck::results [log_dir "d0 = 1e400"] {d0}
} -returnCodes error -match glob -result {deck-4: measurement d0 is '1e400'*}

# pin capacitance at 0.5 V, output Y expected low: 1% of VDD is 5 mV
test deck-pincap-1 {an output 4.9 mV from its rail passes and gives charge over swing and to 50%} -body {
    lmap value [applysigma::deck::pincap_reader 0.5 {Y 0} \
        [log_dir "charge = -1.5e-16\ncharge_half = -5e-17\nsettled_Y = 0.0049"]] {format %.6g $value}
} -result {0.3 0.2}

test deck-pincap-2 {an output 5.1 mV from its rail fails, high or low} -body {
    list [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16\ncharge_half = 5e-17\nsettled_Y = 0.0051"]} a] \
        [catch {applysigma::deck::pincap_reader 0.5 {Y 1} [log_dir "charge = 1.5e-16\ncharge_half = 5e-17\nsettled_Y = 0.4949"]} b] \
        [string match deck-12:* $a] [string match deck-12:* $b]
} -result {1 1 1 1}

test deck-pincap-3 {a missing or garbled settled value fails} -body {
    list [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16\ncharge_half = 5e-17"]} a] \
        [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16\ncharge_half = 5e-17\nsettled_Y = 0x10"]} b] \
        [string match deck-3:* $a] [string match deck-4:* $b]
} -result {1 1 1 1}

test deck-pincap-4 {each output of a two-output cell is checked} -body {
    applysigma::deck::pincap_reader 0.5 {CON 1 SN 0} \
        [log_dir "charge = 1.5e-16\ncharge_half = 5e-17\nsettled_CON = 0.5\nsettled_SN = 0.25"]
} -returnCodes error -match glob -result {deck-12: output SN*}

# driver waveform share
test deck-crossing-1 {a two-point waveform crosses a share in proportion, from the start of the edge} -body {
    set ramp {times {0 1} levels {0 1} name ramp:rise}
    lmap share {0.5 1.0 0.0} {applysigma::deck::crossing_ps $ramp 40.0 $share}
} -result {30.0 50.0 10.0}

test deck-crossing-2 {a waveform that never reaches the share fails} -body {
    applysigma::deck::crossing_ps {times {0 1} levels {0 0.49} name short:rise} 40.0 0.5
} -returnCodes error -match glob -result {deck-14: the driver waveform short:rise does not cross 0.5*}

# rows {time current input} of a wrdata file
test deck-nodesets-1 {an output without a function fails} -body {
    applysigma::deck::nodesets {cell X pins {A {direction input} Y {direction output}}} {A 1} 0.5
} -returnCodes error -match glob -result {deck-15: output Y of X has no function}

test deck-nodesets-2 {a state without a level for an input of the function fails} -body {
    applysigma::deck::nodesets {cell X pins {A {direction input} B {direction input} Y {direction output function "(A * B)"}}} {A 1} 0.5
} -returnCodes error -match glob -result {arcs-4: no value for pin B*}

proc wrdata_rows {path} {
    set rows {}
    foreach line [lrange [split [string trim [applysigma::read_text $path]] \n] 1 end] {
        if {[llength $line] != 3 || ![tcl::mathop::& {*}[lmap value $line {applysigma::liberty::decimal $value}]]} {
            error "unparsed line in $path: $line"
        }
        lappend rows [lmap value $line {scan $value %g}]
    }
    if {[llength $rows] < 2} {
        error "fewer than two rows in $path"
    }
    return $rows
}

# charge from the first row up to stop, trapezoid rule, current
# interpolated at stop
proc charge_to {rows stop} {
    set charge 0.0
    lassign [lindex $rows 0] before current
    foreach row [lrange $rows 1 end] {
        lassign $row time next
        if {$time > $stop} {
            set next [expr {$current + ($next - $current) * ($stop - $before) / ($time - $before)}]
            set time $stop
        }
        set charge [expr {$charge + 0.5 * ($current + $next) * ($time - $before)}]
        if {$time >= $stop} {
            return $charge
        }
        set before $time
        set current $next
    }
    error "the rows end at $before s, before $stop s"
}

# first time the input reaches a level, interpolated
proc input_at {rows level} {
    lassign [lindex $rows 0] before - low
    foreach row [lrange $rows 1 end] {
        lassign $row time - high
        if {$low < $level && $high >= $level} {
            return [expr {$before + ($level - $low) / ($high - $low) * ($time - $before)}]
        }
        set before $time
        set low $high
    }
    error "the input never reaches $level V"
}

proc near {a b pct} {
    expr {abs($a - $b) <= $pct / 100.0 * abs($b)}
}

test deck-pincap-5 {INVx8_R A rising at 0.50 V: charge integrated from a second run of the bench gives the reader's values, and the library's range their mean at both ends} -body {
    set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c]
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set build [makeDirectory deck-pincap-build]
    set context [dict create corner $corner fields $fields build $build jobs 2 cache {} \
        thresholds [applysigma::deck::thresholds $fields] \
        waveform [dict create rise [applysigma::deck::waveform $fields rise] \
            fall [applysigma::deck::waveform $fields fall]]]
    set info [applysigma::nominal::cell_info INVx8_ASAP7_75t_R $corner $build]
    set caps [applysigma::nominal::pincaps $context [list $info]]
    lassign [dict get $caps INVx8_ASAP7_75t_R-A-rise] whole half

    # the same deck, writing the source current and the input
    set dir [makeDirectory deck-pincap-second]
    set data [file join $dir current.txt]
    set text [applysigma::read_text [file join $build runs pincap INVx8_ASAP7_75t_R-A-rise pincap.sp]]
    set second [string map [list "\nquit\n" "\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata $data i(vin_A) v(A)\nquit\n"] $text]
    if {$second eq $text} {
        error "no quit line in the pincap deck"
    }
    applysigma::write_atomic [file join $dir pincap.sp] $second
    exec ngspice -n -b [file join $dir pincap.sp] >& [file join $dir ngspice.log]
    set rows [wrdata_rows $data]

    set vdd [dict get $corner vdd]
    set stop [lindex $rows end 0]
    set middle [input_at $rows [expr {0.5 * $vdd}]]
    set secondWhole [expr {abs([charge_to $rows $stop]) / $vdd * 1e15}]
    set secondHalf [expr {abs([charge_to $rows $middle]) / (0.5 * $vdd) * 1e15}]
    if {![regexp -line {^meas tran charge_half integ i\(vin_A\) from=0 to=(\S+)p$} $text -> crossing]} {
        error "no charge_half measurement in the pincap deck"
    }

    # the range written by the rebuild, at four digits
    set path [file join $::root liberty tt_0p50v_25c INVx8_ASAP7_75t_R.lib]
    set cell {}
    foreach node [applysigma::liberty::parse_file $path] {
        if {[applysigma::liberty::kind $node] eq "group"} {
            set cell $node
        }
    }
    set range [applysigma::liberty::complex_values [applysigma::liberty::find $cell pin A] rise_capacitance_range]
    lassign [applysigma::liberty::numbers [join $range ,] $path] smaller greater

    set result {}
    if {abs($middle * 1e12 - $crossing) > 0.01} {
        lappend result [format "input at 50%% at %.6g ps, the deck integrates to %.6g ps" [expr {$middle * 1e12}] $crossing]
    }
    foreach name {whole half} own [list $secondWhole $secondHalf] read [list $whole $half] {
        if {![near $own $read 0.5]} {
            lappend result [format "%s: second run %.6g fF, reader %.6g fF" $name $own $read]
        }
    }
    set mean [expr {($secondWhole + $secondHalf) / 2.0}]
    foreach written [list $smaller $greater] {
        if {![near $mean $written 0.5] || [format %.4g [expr {($whole + $half) / 2.0}]] != $written} {
            lappend result [format "range %s fF, mean of the second run %.6g fF" $written $mean]
        }
    }
    set result
} -result {}

# header fields as kit::header returns them
proc fields {args} {
    set result [dict create time_unit {{simple time_unit 1ps 1}} \
        capacitive_load_unit {{complex capacitive_load_unit {1 ff} {0 0}}}]
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} {
        dict set result $name [list [list simple $name 50 0]]
    }
    foreach name {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict set result $name [list [list simple $name 90 0]]
    }
    dict set result slew_derate_from_library {{simple slew_derate_from_library 1 0}}
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset result $name
        } else {
            dict set result $name [list [list simple $name {*}$value]]
        }
    }
    return $result
}

test deck-thresholds-1 {thresholds are read as numbers} -body {
    dict get [applysigma::deck::thresholds [fields]] slew_upper_threshold_pct_fall
} -result 90

test deck-thresholds-2 {a missing, hex or out-of-range threshold fails} -body {
    lmap change {{input_threshold_pct_rise -} {input_threshold_pct_rise {0x32 0}}
            {input_threshold_pct_rise {100.1 0}} {input_threshold_pct_rise {0 0}}} {
        catch {applysigma::deck::thresholds [fields {*}$change]} message
        lindex [split $message :] 0
    }
} -result {deck-5 deck-6 deck-6 deck-6}

test deck-thresholds-3 {a time unit of 1ns or a load unit of pF fails} -body {
    set a [fields time_unit {1ns 1}]
    set b [fields]
    dict set b capacitive_load_unit {{complex capacitive_load_unit {1 pf} {0 0}}}
    list [catch {applysigma::deck::thresholds $a} m1] [lindex [split $m1 :] 0] \
        [catch {applysigma::deck::thresholds $b} m2] [lindex [split $m2 :] 0]
} -result {1 deck-7 1 deck-8}

test deck-fill-1 {placeholders are filled} -body {
    applysigma::deck::fill "title @CELL@\nv1 a 0 @VDD@" {CELL INVx8 VDD 0.5}
} -result "title INVx8\nv1 a 0 0.5"

test deck-fill-2 {a placeholder left unfilled fails} -body {
    applysigma::deck::fill "title @CELL@ @PIN@" {CELL INVx8}
} -returnCodes error -result {deck-1: placeholder @PIN@ left unfilled}

test deck-templates-1 {every deck template starts with a title line and sets one thread} -body {
    set wrong {}
    foreach path [glob -directory [file join $::root decks] *.sp] {
        set text [applysigma::deck::template [file tail $path]]
        if {[file tail $path] eq "options.sp"} continue
        if {[string index $text 0] in {* . " " ""}} {
            lappend wrong "[file tail $path]: no title line"
        }
        set cells [expr {[file tail $path] eq "path.sp" ? {@NETLISTS@ @INSTANCES@} : {@NETLIST@ xdut}}]
        foreach needed [list pre_osdi {set num_threads=1} @OPTIONS@ @MODELS@ {*}$cells] {
            if {[string first $needed $text] < 0} {
                lappend wrong "[file tail $path]: no $needed"
            }
        }
    }
    set wrong
} -result {}

cleanupTests
