source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::report::*

set three [file join $::testdir cases report_three.json]

test errors-1 {errors of three items against 2/98, 1/51 and 0.5/10.5} -body {
    lmap item [arc_errors $three] {format %.4f [dict get $item error_pct]}
} -result {2.0408 1.9608 4.7619}

test errors-2 {the between flag and the corner are read from the name} -body {
    lmap item [arc_errors $three] {list [dict get $item corner] [dict get $item between]}
} -result {{tt_0p70v_25c 0} {tt_0p70v_25c 1} {tt_0p70v_25c 0}}

test median-1 {median of the three errors, 2.0408% from 100/98, 50/51 and 10/10.5} -body {
    format %.4f [median [lmap item [arc_errors $three] {dict get $item error_pct}]]
} -result 2.0408

test median-2 {median of an even count is the mean of the middle two} -body {
    median {4 1 3 2}
} -result 2.5

test worst-1 {the worst of unequal errors, in both orders} -body {
    set items [arc_errors $three]
    list [dict get [worst $items] error_pct] [dict get [worst [lreverse $items]] error_pct]
} -match glob -result {4.76* 4.76*}

test summary-1 {worst on grid and between points for each corner} -body {
    lmap line [summary $three] {lrange [regexp -inline {^(\S+)\s+(on grid|between points)\s+worst (\S+)} $line] 1 end}
} -result {{tt_0p70v_25c {on grid} 4.76%} {tt_0p70v_25c {between points} 1.96%}}

test missing-1 {a missing report fails} -body {
    arc_errors [file join $::testdir cases no_such_report.json]
} -returnCodes error -match glob -result {report-1:*}

test garbled-1 {a cut-off report fails} -body {
    arc_errors [file join $::testdir cases report_garbled.json]
} -returnCodes error -match glob -result {report-2:*}

test garbled-2 {an arcs item whose name cannot be read fails} -body {
    arc_errors [file join $::testdir cases report_badname.json]
} -returnCodes error -match glob -result {report-4:*}

test empty-1 {no values to take a median of fails} -body {
    median {}
} -returnCodes error -match glob -result {report-8:*}

cleanupTests
