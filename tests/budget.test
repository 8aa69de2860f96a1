source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::budget::*

set dir [makeDirectory budget]

proc stats {name lines} {
    set path [file join $::dir $name]
    applysigma::write_atomic $path [join $lines \n]\n
    return $path
}

set one [stats one.tcl {
    {stage {tt_0p70v_25c pincap} 8 8 4.50 0}
    {stage {tt_0p70v_25c sides} 14 56 20.25 0}
    {stage {tt_0p70v_25c pass-1} 14 2000 300.00 0}
    {stage {tt_0p70v_25c pass-2} 2 120 20.00 0}
}]
set two [stats two.tcl {
    {stage {tt_0p50v_25c pincap} 8 8 5.00 2}
    {stage {tt_0p50v_25c pass-1} 14 2100 350.00 0}
}]

test budget-group-1 {stage names fall into their groups, corner prefix and all} -body {
    lmap stage {{tt_0p70v_25c pincap} {tt_0p50v_25c probe-last-2} {x probe-first-0} sides {tt_0p70v_25c pass-3}} {
        group $stage
    }
} -result {pincap grid grid sides tables}

test budget-group-2 {an unknown stage fails} -body {
    group {tt_0p70v_25c monitors}
} -returnCodes error -match glob -result {budget-1:*monitors*}

test budget-check-1 {counts add up over corners and passes; equal to the budget passes, one past fails} -body {
    lassign [check {pincap 16 sides 56 tables 4220} [list $one $two]] lines over
    lassign [check {pincap 15 sides 56 tables 4219} [list $one $two]] - over2
    list [llength $lines] $over $over2 [string match {pincap *16 transients of      16*2 cached  ok} [lindex $lines 0]]
} -result {3 {} {pincap tables} 1}

test budget-check-2 {a stage group with no budget fails} -body {
    check {pincap 16 tables 5000} [list $one]
} -returnCodes error -match glob -result {budget-8:*sides*}

test budget-check-3 {a budget naming no group, or no count, fails} -body {
    list [catch {check {pincaps 1} [list $one]} a] [lindex [split $a :] 0] \
        [catch {check {pincap x} [list $one]} b] [lindex [split $b :] 0] \
        [catch {check {pincap 1} {}} c] [lindex [split $c :] 0]
} -result {1 budget-5 1 budget-6 1 budget-7}

test budget-stats-1 {a missing, empty or garbled stats file fails} -body {
    list [catch {read_stats [file join $dir none.tcl]} a] [lindex [split $a :] 0] \
        [catch {read_stats [stats empty.tcl {{# nothing}}]} b] [lindex [split $b :] 0] \
        [catch {read_stats [stats garbled.tcl {{stage pincap 8 eight 4.5 0}}]} c] [lindex [split $c :] 0] \
        [catch {read_stats [stats short.tcl {{stage pincap 8 8 4.5}}]} d] [lindex [split $d :] 0]
} -result {1 budget-2 1 budget-4 1 budget-3 1 budget-3}

test budget-stats-2 {stats written from the pool's counts read back} -body {
    set path [file join $dir written.tcl]
    write_stats $path {{tt_0p70v_25c pincap} {runs 2 points 2 cpu 1.25} {tt_0p70v_25c sides} {runs 1 points 4 cpu 3.5 hits 1}}
    read_stats $path
} -result {{tt_0p70v_25c pincap} {runs 2 points 2 cpu 1.25 hits 0} {tt_0p70v_25c sides} {runs 1 points 4 cpu 3.50 hits 1}}

cleanupTests
