source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::report::*

set three [file join $::testdir cases report_three.json]

test errors-1 {errors of three items against 2/98, 1/51 and 0.5/10.5} -body {
    lmap item [arc_errors $three] {format %.4f [dict get $item error_pct]}
} -result {2.0408 1.9608 4.7619}

test errors-2 {the between flag and the corner are read from the name} -body {
    lmap item [arc_errors $three] {list [dict get $item corner] [dict get $item between]}
} -result {{tt_0p70v_25c 0} {tt_0p70v_25c 1} {tt_0p70v_25c 0}}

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

test farthest-1 {of two ngspice values the error is taken against the farther, in either order} -body {
    set dir [makeDirectory report-two]
    set result {}
    foreach values {{98.0, 102.5} {102.5, 98.0}} {
        set path [file join $dir two.json]
        set channel [open $path w]
        puts $channel "{\"checks\": {\"arcs\": {\"items\": \[{\"name\": \"INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall\", \"table_ps\": 100.0, \"ngspice_ps\": \[$values\]}\]}}}"
        close $channel
        lappend result [dict get [lindex [arc_errors $path] 0] ngspice_ps]
    }
    set result
} -result {102.5 102.5}

test empty-1 {an item with no ngspice value fails} -body {
    set path [file join [makeDirectory report-none] none.json]
    set channel [open $path w]
    puts $channel {{"checks": {"arcs": {"items": [{"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "table_ps": 1.0, "ngspice_ps": []}]}}}}
    close $channel
    arc_errors $path
} -returnCodes error -match glob -result {report-9:*no ngspice value*}

proc one_item {item} {
    set path [file join [makeDirectory report-one] one.json]
    set channel [open $path w]
    puts $channel "{\"checks\": {\"arcs\": {\"items\": \[$item\]}}}"
    close $channel
    return $path
}

test missing-2 {a delay item without a table value fails, failed or passed} -body {
    lmap status {fail pass} {
        catch {arc_errors [one_item "{\"name\": \"INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall\", \"status\": \"$status\", \"text\": \"no run\"}"]} message
        string match "report-7:*($status) has no table_ps*" $message
    }
} -result {1 1}

test missing-3 {an item without a name fails} -body {
    arc_errors [one_item {{"status": "pass"}}]
} -returnCodes error -match glob -result {report-5:*}

test garbled-3 {a hex table value fails} -body {
    arc_errors [one_item {{"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "table_ps": "0x10", "ngspice_ps": [16.0]}}]
} -returnCodes error -match glob -result {report-8:*}

test skipped-1 {a capacitance item is not read as a timing item} -body {
    llength [arc_errors $three]
} -result 3

test summary-2 {the summary counts items that did not pass} -body {
    set path [one_item {{"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "status": "fail", "table_ps": 100.0, "ngspice_ps": [90.0]},
        {"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/rise/between", "status": "pass", "table_ps": 100.0, "ngspice_ps": [99.0]}}]
    lmap line [summary $path] {regexp -inline {\d+ items, \d+ not passed} $line}
} -result {{{1 items, 1 not passed}} {{1 items, 0 not passed}}}

cleanupTests
