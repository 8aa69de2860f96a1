source [file join [file dirname [file normalize [info script]]] common.tcl]

proc log_dir {text} {
    set dir [makeDirectory deck-[incr ::logs]]
    set channel [open [file join $dir ngspice.log] w]
    puts $channel $text
    close $channel
    return $dir
}
set logs 0

test results-1 {every expected measurement is read} -body {
    applysigma::deck::results [log_dir "d0                  =  1.233995e-09 targ= 1 trig= 0\nt0 = 2.5e-11"] {d0 t0}
} -result {d0 1.233995e-09 t0 2.5e-11}

test results-2 {a missing measurement fails} -body {
    applysigma::deck::results [log_dir "d0 = 1e-9"] {d0 t0}
} -returnCodes error -match glob -result {deck-3: measurement t0 missing*}

test results-3 {a garbled value fails} -body {
    applysigma::deck::results [log_dir "d0 = nan\nt0 = 1e-9"] {d0 t0}
} -returnCodes error -match glob -result {deck-4: measurement d0 is 'nan'*}

test results-4 {a failed measure line fails the job even if a value follows} -body {
    applysigma::deck::results [log_dir " meas tran d0 trig v(a) val=0.25 rise=1 targ v(y) val=0.9 fall=1 failed!\nd0 = 1e-9"] {d0}
} -returnCodes error -match glob -result {deck-2:*failed*}

test results-5 {an ngspice error fails the job} -body {
    applysigma::deck::results [log_dir "Error: measure  d3  trig(TARG) : out of interval\nd3 = 1"] {d3}
} -returnCodes error -match glob -result {deck-2: ngspice: Error: measure*}

test results-6 {a missing log fails} -body {
    applysigma::deck::results [makeDirectory deck-empty] {d0}
} -returnCodes error -match glob -result {*ngspice.log*}

test fill-1 {placeholders are filled} -body {
    applysigma::deck::fill "title @CELL@\nv1 a 0 @VDD@" {CELL INVx8 VDD 0.5}
} -result "title INVx8\nv1 a 0 0.5"

test fill-2 {a placeholder left unfilled fails} -body {
    applysigma::deck::fill "title @CELL@ @PIN@" {CELL INVx8}
} -returnCodes error -result {deck-1: placeholder @PIN@ left unfilled}

test templates-1 {every deck template starts with a title line and sets one thread} -body {
    set wrong {}
    foreach path [glob -directory [file join $::root decks] *.sp] {
        set text [applysigma::deck::template [file tail $path]]
        if {[file tail $path] eq "options.sp"} continue
        if {[string index $text 0] in {* . " " ""}} {
            lappend wrong "[file tail $path]: no title line"
        }
        foreach needed {pre_osdi {set num_threads=1} @OPTIONS@} {
            if {[string first $needed $text] < 0} {
                lappend wrong "[file tail $path]: no $needed"
            }
        }
    }
    set wrong
} -result {}

cleanupTests
