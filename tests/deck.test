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
test deck-pincap-1 {an output 4.9 mV from its rail passes and gives charge over swing} -body {
    applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = -1.5e-16\nsettled_Y = 0.0049"]
} -result 0.3

test deck-pincap-2 {an output 5.1 mV from its rail fails, high or low} -body {
    list [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16\nsettled_Y = 0.0051"]} a] \
        [catch {applysigma::deck::pincap_reader 0.5 {Y 1} [log_dir "charge = 1.5e-16\nsettled_Y = 0.4949"]} b] \
        [string match deck-12:* $a] [string match deck-12:* $b]
} -result {1 1 1 1}

test deck-pincap-3 {a missing or garbled settled value fails} -body {
    list [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16"]} a] \
        [catch {applysigma::deck::pincap_reader 0.5 {Y 0} [log_dir "charge = 1.5e-16\nsettled_Y = 0x10"]} b] \
        [string match deck-3:* $a] [string match deck-4:* $b]
} -result {1 1 1 1}

test deck-pincap-4 {each output of a two-output cell is checked} -body {
    applysigma::deck::pincap_reader 0.5 {CON 1 SN 0} \
        [log_dir "charge = 1.5e-16\nsettled_CON = 0.5\nsettled_SN = 0.25"]
} -returnCodes error -match glob -result {deck-12: output SN*}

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
        foreach needed {pre_osdi {set num_threads=1} @OPTIONS@ @MODELS@ @NETLIST@ xdut} {
            if {[string first $needed $text] < 0} {
                lappend wrong "[file tail $path]: no $needed"
            }
        }
    }
    set wrong
} -result {}

cleanupTests
