source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::report::*

set three [file join $::testdir cases report_three.json]

test report-errors-1 {errors of three items against 2/98, 1/51 and 0.5/10.5} -body {
    lmap item [arc_errors $three] {format %.4f [dict get $item error_pct]}
} -result {2.0408 1.9608 4.7619}

test report-errors-2 {the between flag and the corner are read from the name} -body {
    lmap item [arc_errors $three] {list [dict get $item corner] [dict get $item between]}
} -result {{tt_0p70v_25c 0} {tt_0p70v_25c 1} {tt_0p70v_25c 0}}

test report-worst-1 {the worst of unequal errors, in both orders} -body {
    set items [arc_errors $three]
    list [dict get [worst $items] error_pct] [dict get [worst [lreverse $items]] error_pct]
} -match glob -result {4.76* 4.76*}

test report-summary-1 {worst on grid and between points for each corner and flavour} -body {
    lmap line [summary $three] {lrange [regexp -inline {^(\S+)\s+(\S+)\s+(on grid|between points)\s+worst (\S+)} $line] 1 end}
} -result {{tt_0p70v_25c R {on grid} 4.76%} {tt_0p70v_25c R {between points} 1.96%}}

test report-summary-2 {a flavour with no between-points item fails} -body {
    set path [file join [makeDirectory report-flavour] flavour.json]
    set channel [open $path w]
    puts $channel {{"checks": {"arcs": {"items": [
        {"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "table_ps": 100.0, "ngspice_ps": [98.0]},
        {"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall/between", "table_ps": 100.0, "ngspice_ps": [98.0]},
        {"name": "INVx8_ASAP7_75t_SL/tt_0p70v_25c/delay/A-Y/fall", "table_ps": 100.0, "ngspice_ps": [98.0]}]}}}}
    close $channel
    summary $path
} -returnCodes error -match glob -result {report-12: no between points items for tt_0p70v_25c SL *}

test report-missing-1 {a missing report fails} -body {
    arc_errors [file join $::testdir cases no_such_report.json]
} -returnCodes error -match glob -result {report-1:*}

test report-garbled-1 {a cut-off report fails} -body {
    arc_errors [file join $::testdir cases report_garbled.json]
} -returnCodes error -match glob -result {report-2:*}

test report-garbled-2 {an arcs item whose name cannot be read fails} -body {
    arc_errors [file join $::testdir cases report_badname.json]
} -returnCodes error -match glob -result {report-4:*}

proc two_values {kind values} {
    set path [file join [makeDirectory report-two] two.json]
    set channel [open $path w]
    puts $channel "{\"checks\": {\"arcs\": {\"items\": \[{\"name\": \"INVx8_ASAP7_75t_R/tt_0p70v_25c/$kind/A-Y/fall\", \"table_ps\": 100.0, \"ngspice_ps\": \[$values\]}\]}}}"
    close $channel
    return $path
}

test report-span-1 {a delay or slew is taken against the nearer end of the span, in either order} -body {
    lmap kind {delay delay slew} values {{98.0, 102.5} {102.5, 98.0} {103.0, 99.5}} {
        dict get [lindex [arc_errors [two_values $kind $values]] 0] ngspice_ps
    }
} -result {98.0 98.0 99.5}

test report-empty-1 {an item with no ngspice value fails} -body {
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

test report-missing-2 {a delay item without a table value fails, failed or passed} -body {
    lmap status {fail pass} {
        catch {arc_errors [one_item "{\"name\": \"INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall\", \"status\": \"$status\", \"text\": \"no run\"}"]} message
        string match "report-7:*($status) has no table_ps*" $message
    }
} -result {1 1}

test report-missing-3 {an item without a name fails} -body {
    arc_errors [one_item {{"status": "pass"}}]
} -returnCodes error -match glob -result {report-5:*}

test report-garbled-3 {a hex table value fails} -body {
    arc_errors [one_item {{"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "table_ps": "0x10", "ngspice_ps": [16.0]}}]
} -returnCodes error -match glob -result {report-8:*}

test report-skipped-1 {a capacitance item is not read as a timing item} -body {
    llength [arc_errors $three]
} -result 3

test report-summary-3 {the summary counts items that did not pass and items with a span} -body {
    set path [one_item {{"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall", "status": "fail", "table_ps": 100.0, "ngspice_ps": [90.0]},
        {"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/rise/between", "status": "pass", "table_ps": 100.0, "ngspice_ps": [99.0]},
        {"name": "INVx8_ASAP7_75t_R/tt_0p70v_25c/delay/A-Y/fall/between", "status": "pass", "table_ps": 100.0, "ngspice_ps": [80.0, 99.5]}}]
    lmap line [summary $path] {list [regexp -inline {worst \S+} $line] [regexp -inline {\d+ items, \d+ with a span of ngspice values, \d+ not passed} $line]}
} -result {{{{worst 11.11%}} {{1 items, 0 with a span of ngspice values, 1 not passed}}} {{{worst 1.01%}} {{2 items, 1 with a span of ngspice values, 0 not passed}}}}

test report-flavour-1 {a cell ending in _R outside the kit's pattern is refused, naming the report} -body {
    lmap cell {INVx8_R nokit_inv_R} {
        set path [one_item "{\"name\": \"$cell/tt_0p70v_25c/delay/A-Y/fall\", \"table_ps\": 100.0, \"ngspice_ps\": \[98.0\]}"]
        list [catch {summary $path} message] [string match "report-19: *one.json: '$cell' is not an asap7*" $message] \
            [catch {ngspice_errors $path} message] [string match "report-19: *'$cell'*" $message]
    }
} -result {{1 1 1 1} {1 1 1 1}}

test report-flavour-2 {the kit's three suffixes are taken, in both orders} -body {
    set items {}
    foreach flavour {SL L R} {
        lappend items "{\"name\": \"INVx8_ASAP7_75t_$flavour/tt_0p70v_25c/delay/A-Y/fall\", \"table_ps\": 100.0, \"ngspice_ps\": \[98.0\]}"
    }
    list [lmap entry [ngspice_errors [one_item [join $items ,]]] {dict get $entry flavour}] \
        [lmap entry [ngspice_errors [one_item [join [lreverse $items] ,]]] {dict get $entry flavour}]
} -result {{SL L R} {R L SL}}

test report-missing-4 {a folder given as the report fails as a missing report} -body {
    arc_errors [makeDirectory report-folder]
} -returnCodes error -match glob -result {report-1: no signoff report at *report-folder}

cleanupTests
