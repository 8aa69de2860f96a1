source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval review {
    namespace path ::applysigma
}

# list-table rows
proc review::rows {path} {
    set rows {}
    set state outside
    set number 0
    foreach line [split [applysigma::read_text $path] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} continue
        regexp {^ *} $line lead
        set depth [string length $lead]
        if {$state ne "outside" && $depth <= $base} {
            lappend rows {*}[CloseTable $path $table]
            set state outside
        }

        if {$state eq "outside"} {
            if {[regexp {^( *)\.\. list-table::} $line -> indent]} {
                set base [string length $indent]
                set table [dict create rows {} row {} width 0 line $number]
                set state options
            }
            continue
        }
        if {$state eq "options"} {
            if {[regexp {^ +:[a-z-]+:} $line]} continue
            set state body
        }

        if {[regexp {^( *)\* -(?: (.*))?$} $line -> indent text]} {
            set table [CloseRow $path $table]
            dict set table row [list $number [list $text]]
            dict set table cell [expr {[string length $indent] + 2}]
        } elseif {[dict get $table row] eq ""} {
            fail review-3 "$path:$number: '[string trim $line]' stands in a list-table before its first row"
        } elseif {$depth == [dict get $table cell] && [regexp {^ *-(?: (.*))?$} $line -> text]} {
            dict set table row [list [lindex [dict get $table row] 0] \
                [linsert [lindex [dict get $table row] 1] end $text]]
        } elseif {$depth >= [dict get $table cell] + 2} {
            lassign [dict get $table row] start cells
            lset cells end "[lindex $cells end] [string trim $line]"
            dict set table row [list $start $cells]
        } else {
            fail review-3 "$path:$number: '[string trim $line]' is neither a row, a cell nor a continuation"
        }
    }
    if {$state ne "outside"} {
        lappend rows {*}[CloseTable $path $table]
    }
    if {![llength $rows]} {
        fail review-1 "$path holds no list-table with rows"
    }
    return $rows
}

# row shape
proc review::CloseRow {path table} {
    set row [dict get $table row]
    if {$row eq ""} {
        return $table
    }
    lassign $row number cells
    if {[dict get $table width] == 0} {
        dict set table width [llength $cells]
    } elseif {[llength $cells] != [dict get $table width]} {
        fail review-2 "$path:$number: the row has [llength $cells] cells, the table's first row [dict get $table width]"
    }
    foreach text $cells {
        if {[regexp -all {``} $text] % 2} {
            fail review-4 "$path:$number: a ``literal`` is not closed"
        }
    }
    dict lappend table rows $row
    dict set table row {}
    return $table
}

proc review::CloseTable {path table} {
    set table [CloseRow $path $table]
    if {![llength [dict get $table rows]]} {
        fail review-5 "$path:[dict get $table line]: the list-table has no rows"
    }
    return [dict get $table rows]
}

# keys of signoff/pending
proc review::pending {path} {
    set keys {}
    set number 0
    foreach line [split [applysigma::read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        regexp {^\S+} $text key
        if {![regexp {^[^:]+(:[^:]+)+$} $key]} {
            fail review-6 "$path:$number: '$key' is not a key of the form NAME:CHECK"
        }
        lappend keys $key
    }
    return $keys
}

# defined test ids
proc review::test_ids {dir} {
    set files [lsort [glob -nocomplain -directory $dir *.test]]
    if {![llength $files]} {
        fail review-7 "$dir holds no .test file"
    }
    set ids {}
    foreach path $files {
        set patterns {}
        foreach line [split [applysigma::read_text $path] \n] {
            if {[regexp {^\s*(?:tcltest::)?test\s+(\S+)} $line -> raw]} {
                lappend patterns [Pattern $raw]
            }
        }
        dict set ids [file rootname [file tail $path]] $patterns
    }
    return $ids
}

proc review::Pattern {raw} {
    if {[regexp {^\{(.*)\}$} $raw -> inner]} {
        return [Escape $inner]
    }
    regexp {^"(.*)"$} $raw -> raw
    set pattern ""
    set variable {\$\{[^\}]*\}|\$[A-Za-z0-9_:]+(?:\([^)]*\))?|\[[^\]]*\]}
    foreach piece [regexp -all -inline -indices "$variable|\[^\$\[\]+|." $raw] {
        set text [string range $raw {*}$piece]
        if {[regexp "^(?:$variable)\$" $text]} {
            append pattern .+
        } else {
            append pattern [Escape $text]
        }
    }
    return $pattern
}

proc review::Escape {text} {
    regsub -all {[][\\.*+?(){}^$|]} $text {\\&}
}

# cited id lookup
proc review::defined {cited patterns} {
    set citedPattern [join [lmap part [split $cited *] {Escape $part}] .*]
    foreach pattern $patterns {
        set sample [string map {.+ \x01} $pattern]
        regsub -all {\\(.)} $sample {\1} sample
        if {[regexp "^$pattern\$" [string map {* \x02} $cited]] || [regexp "^$citedPattern\$" $sample]} {
            return 1
        }
    }
    return 0
}

# citation problems
# Every literal shaped like a test id is taken as one, so an id left without
# its module's prefix is reported rather than passed over.
proc review::check {rst pendingPath testsDir} {
    set keys [pending $pendingPath]
    set ids [test_ids $testsDir]
    set problems {}
    foreach row [rows $rst] {
        lassign $row number cells
        set label "line $number"
        regexp {^([A-Z]+[0-9]+)} [lindex $cells 0] -> label
        foreach text $cells {
            foreach {whole inner} [regexp -all -inline -indices {``([^`]+)``} $text] {
                set literal [string range $text {*}$inner]
                if {[string match applysigma:* $literal]} {
                    if {$literal ni $keys} {
                        lappend problems "$label: $literal is not a row of $pendingPath"
                    }
                    continue
                }
                if {![regexp {^([a-z][a-z0-9_]*)(?:-[A-Za-z0-9_.*]+)+$} $literal -> module]} {
                    continue
                }
                if {![dict exists $ids $module] || ![defined $literal [dict get $ids $module]]} {
                    lappend problems "$label: test id $literal is defined by no .test file of $testsDir"
                } elseif {[string first tests/$module.test [string range $text 0 [lindex $whole 0]]] < 0} {
                    lappend problems "$label: test id $literal is cited without tests/$module.test before it"
                }
            }
        }
    }
    return $problems
}

set cases [file join $::testdir cases]
set fakeTests [makeDirectory review-tests]
makeFile "source common.tcl\ntest fake-known-1 {a} -body {}\nforeach corner {a b} {\n    test fake-size-\$corner {b} -body {}\n}\n  tcltest::test \"fake-step-\${cell}\" {c} -body {}\n" fake.test $fakeTests
set fakePending [makeFile "# rows\napplysigma:known     not built yet\n\nasap7:liberty:X/*/present   a cell\n" review-pending]

proc rst {name rows} {
    makeFile "Review\n======\n\n.. list-table::\n   :header-rows: 1\n\n   * - Case\n     - Covered by\n$rows\nAfter the table.\n" $name
}

test review-doc-1 {every pending row and test id that the review table cites exists} -body {
    review::check [file join $::root doc design_review.rst] [file join $::root signoff pending] $::testdir
} -result {}

test review-doc-2 {the review table keeps every case id} -body {
    set labels [lmap row [review::rows [file join $::root doc design_review.rst]] {lindex $row 1 0}]
    set missing {}
    foreach {prefix last} {R 20 S 4 L 8 G 8 T 13 V 5} {
        for {set number 1} {$number <= $last} {incr number} {
            if {![llength [lsearch -all -regexp $labels "^(?:\[A-Z\]+\[0-9\]+(?:, | and ))*$prefix$number\\M"]]} {
                lappend missing $prefix$number
            }
        }
    }
    set missing
} -result {}

test review-unknown-1 {an unknown pending row and an unknown test id are both named} -body {
    review::check [file join $cases review_unknown.rst] $fakePending $fakeTests
} -result [list \
    "X2: test id fake-missing-9 is defined by no .test file of $fakeTests" \
    "X2: applysigma:missing is not a row of $fakePending"]

test review-loop-1 {an id defined in a loop matches with its variable part as a wildcard} -body {
    set path [rst review-loop.rst [join {
        "   * - X1. concrete and glob"
        "     - tests/fake.test ``fake-size-tt_0p50v_25c``, ``fake-size-*``, ``fake-step-INVx8``, ``fake-*``"
        "   * - X2. a fixed part that differs"
        "     - tests/fake.test ``fake-width-tt``, ``fake-known-2``"
    } \n]]
    review::check $path $fakePending $fakeTests
} -result [list \
    "X2: test id fake-width-tt is defined by no .test file of $fakeTests" \
    "X2: test id fake-known-2 is defined by no .test file of $fakeTests"]

test review-prefix-1 {an id without its module's prefix is reported} -body {
    set path [rst review-prefix.rst [join {
        "   * - X1. old id"
        "     - tests/fake.test ``known-1``, ``gmin=1e-11``, ``abc -liberty``, ``-min``"
    } \n]]
    review::check $path $fakePending $fakeTests
} -result [list "X1: test id known-1 is defined by no .test file of $fakeTests"]

test review-file-1 {a test id cited without its test file before it is named} -body {
    set path [rst review-file.rst [join {
        "   * - X1. file after the id"
        "     - ``fake-known-1`` in tests/fake.test"
    } \n]]
    review::check $path $fakePending $fakeTests
} -result {{X1: test id fake-known-1 is cited without tests/fake.test before it}}

test review-garbled-1 {a row with a cell missing fails with its line} -body {
    set path [rst review-short.rst [join {
        "   * - X1. whole"
        "     - tests/fake.test ``fake-known-1``"
        "   * - X2. one cell"
    } \n]]
    review::check $path $fakePending $fakeTests
} -returnCodes error -match glob -result {review-2: *review-short.rst:11: the row has 1 cells, the table's first row 2}

test review-garbled-2 {a literal that is not closed fails with its line} -body {
    set path [rst review-literal.rst [join {
        "   * - X1. open"
        "     - tests/fake.test ``fake-known-1"
    } \n]]
    review::check $path $fakePending $fakeTests
} -returnCodes error -match glob -result {review-4: *review-literal.rst:9: a ``literal`` is not closed}

test review-garbled-3 {a stray line inside the table fails with its line} -body {
    set path [rst review-stray.rst [join {
        "   * - X1. row"
        "     - tests/fake.test ``fake-known-1``"
        "   stray text"
    } \n]]
    review::check $path $fakePending $fakeTests
} -returnCodes error -match glob -result {review-3: *review-stray.rst:11: 'stray text' is neither a row, a cell nor a continuation}

test review-empty-1 {a file with no list-table, an empty file and a table with no rows fail} -body {
    set plain [makeFile "Review\n======\n\nNo table.\n" review-plain.rst]
    set empty [makeFile "" review-empty.rst]
    set bare [makeFile ".. list-table::\n   :header-rows: 1\n\nAfter.\n" review-bare.rst]
    lmap path [list $plain $empty $bare] {
        catch {review::check $path $fakePending $fakeTests} message
        string map [list $path PATH] $message
    }
} -result {{review-1: PATH holds no list-table with rows} {review-1: PATH holds no list-table with rows} {review-5: PATH:1: the list-table has no rows}}

test review-missing-1 {a missing review table fails and names it} -body {
    review::check [file join $fakeTests nosuch.rst] $fakePending $fakeTests
} -returnCodes error -match glob -result {applysigma-6: cannot read *nosuch.rst: no such file or directory}

test review-missing-2 {a missing pending list fails and names it} -body {
    review::check [file join $cases review_unknown.rst] [file join $fakeTests nosuch] $fakeTests
} -returnCodes error -match glob -result {applysigma-6: cannot read *nosuch: no such file or directory}

test review-pending-1 {a pending row whose key is not NAME:CHECK fails with its line} -body {
    set path [makeFile "# rows\napplysigma:known  built\nknown   no check\n" review-pending-bad]
    review::check [file join $cases review_unknown.rst] $path $fakeTests
} -returnCodes error -match glob -result {review-6: *review-pending-bad:3: 'known' is not a key of the form NAME:CHECK}

test review-tests-1 {a folder with no .test file, or none at all, fails} -body {
    set empty [makeDirectory review-no-tests]
    lmap dir [list $empty [file join $fakePending below]] {
        catch {review::check [file join $cases review_unknown.rst] $fakePending $dir} message
        string map [list $dir DIR] $message
    }
} -result {{review-7: DIR holds no .test file} {review-7: DIR holds no .test file}}

test review-once-1 {the rshunt transient time is given once, in the review table} -body {
    lmap name {README.md decks/options.sp doc/design_review.rst} {
        regexp {92 CPU-seconds} [applysigma::read_text [file join $::root $name]]
    }
} -result {0 0 1}

cleanupTests
