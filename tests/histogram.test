source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::report::*

set signoff [file join $::testdir fixtures histogram_signoff]
set flavours [file join $::testdir cases histogram_flavours.csv]

proc percents {values} {
    lmap value $values {format %.4f $value}
}

proc figures {values} {
    percents [dict values [statistics $values]]
}

# a reference file of the given lines under the expected header
proc reference {name lines {header cell,arc,timing_type,table,index,own_ps,kit_ps}} {
    set path [file join [makeDirectory histogram-csv] $name.csv]
    set channel [open $path w]
    puts -nonewline $channel [join [concat [list $header] $lines] \n]\n
    close $channel
    return $path
}

# a signoff folder of the fixture's report.json and the given reference file
proc signoff_dir {name reference} {
    set dir [makeDirectory histogram-$name]
    file mkdir [file join $dir models]
    file copy -force [file join $::signoff report.json] [file join $dir report.json]
    file copy -force $reference [file join $dir models reference.tt_0p70v_25c.csv]
    return $dir
}

set row INVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,1\ 1

test histogram-kit-1 {29 fixture entries, the first (27.68 - 26.2343) / 26.2343 = 5.5107%} -body {
    set entries [kit_errors [file join $signoff models reference.tt_0p70v_25c.csv]]
    list [llength $entries] [lsort -unique [lmap entry $entries {dict get $entry flavour}]] \
        [percents [dict get [lindex $entries 0] error_pct]]
} -result {29 R 5.5107}

test histogram-kit-2 {flavours R, L and SL with errors of 1, -3, 2 / 1, -3, 2, 4 / -0.5%} -body {
    lmap flavour {R L SL} {
        percents [lmap entry [kit_errors $flavours] {
            if {[dict get $entry flavour] ne $flavour} continue
            dict get $entry error_pct
        }]
    }
} -result {{1.0000 -3.0000 2.0000} {1.0000 -3.0000 2.0000 4.0000} -0.5000}

test histogram-kit-missing {a missing reference file fails} -body {
    kit_errors [file join $::testdir cases no_such_reference.csv]
} -returnCodes error -match glob -result {report-13:*}

test histogram-kit-header {a header of other columns fails at line 1} -body {
    kit_errors [reference header [list $row,101,100] cell,arc,timing_type,table,index,kit_ps,own_ps]
} -returnCodes error -match glob -result {report-14:*:1: header*}

test histogram-kit-fields {a row of six fields fails with its line} -body {
    kit_errors [reference fields [list $row,101,100 INVx1_ASAP7_75t_R,A-Y,cell_fall,1\ 1,101,100]]
} -returnCodes error -match glob -result {report-15:*:3: 6 fields*}

test histogram-kit-number {a value that is not a number fails with its line} -body {
    kit_errors [reference number [list $row,101,100 $row,101,1OO]]
} -returnCodes error -match glob -result {report-16:*:3: '1OO'*}

test histogram-kit-zero {a kit_ps of zero fails with its line} -body {
    kit_errors [reference zero [list $row,101,0.0]]
} -returnCodes error -match glob -result {report-17:*:2: kit_ps is zero}

test histogram-kit-header-only {a header with no rows fails} -body {
    kit_errors [reference only {}]
} -returnCodes error -match glob -result {report-20:*}

test histogram-kit-empty {an empty file fails} -body {
    kit_errors [makeFile {} histogram_empty.csv]
} -returnCodes error -match glob -result {report-18:*}

test histogram-kit-flavour {a cell with no flavour suffix fails with its line} -body {
    kit_errors [reference flavour [list INVx1_nokit,A-Y,combinational,cell_fall,1\ 1,101,100]]
} -returnCodes error -match glob -result {report-19:*:2*}

test histogram-ngspice-1 {signed errors 2/98, -1/51 and -0.5/10.5} -body {
    percents [lmap entry [ngspice_errors [file join $::testdir cases report_three.json]] {dict get $entry error_pct}]
} -result {2.0408 -1.9608 -4.7619}

test histogram-ngspice-2 {table 100 ps against a span of 98 to 102.5 ps is +2.041% from its nearer end, in either order} -body {
    set path [file join [makeDirectory histogram-two] two.json]
    lmap values {{98.0, 102.5} {102.5, 98.0}} {
        set channel [open $path w]
        puts $channel "{\"checks\": {\"arcs\": {\"items\": \[{\"name\": \"INVx8_ASAP7_75t_SL/tt_0p70v_25c/delay/A-Y/fall\", \"table_ps\": 100.0, \"ngspice_ps\": \[$values\]}\]}}}"
        close $channel
        set entry [lindex [ngspice_errors $path] 0]
        list [dict get $entry flavour] [percents [dict get $entry error_pct]]
    }
} -result {{SL 2.0408} {SL 2.0408}}

test histogram-median-1 {1, -3 and 2%: signed median 1, median |error| 2 (of 1, 2, 3)} -body {
    lrange [figures {1 -3 2}] 0 2
} -result {3.0000 1.0000 2.0000}

test histogram-median-2 {1, -3, 2 and 4%: signed (1 + 2) / 2 = 1.5, |error| (2 + 3) / 2 = 2.5} -body {
    lrange [figures {1 -3 2 4}] 0 2
} -result {4.0000 1.5000 2.5000}

test histogram-largest-1 {the largest |error| of -3 and 2% is 3%, in both orders} -body {
    list [dict get [statistics {-3 2}] largest_abs] [dict get [statistics {2 -3}] largest_abs]
} -result {3 3}

test histogram-percentile-1 {the 90th percentile is the 9th of 10 entries and the 10th of 11} -body {
    list [dict get [statistics {10 9 8 7 6 5 4 3 2 1}] p90_abs] \
        [dict get [statistics {1 2 3 4 5 6 7 8 9 10 11}] p90_abs]
} -result {9 10}

test histogram-statistics-empty {statistics and bins of no entries fail} -body {
    list [catch {statistics {}} message] [string range $message 0 8] \
        [catch {bins {}} message] [string range $message 0 8]
} -result {1 report-21 1 report-22}

test histogram-bins-1 {0.5% bins hold their low edge, and an empty bin between is kept} -body {
    bins {0.5 0.4999 -0.1 1.6}
} -result {{-0.5 0.0 1} {0.0 0.5 1} {0.5 1.0 1} {1.0 1.5 0} {1.5 2.0 1}}

test histogram-histograms-1 {the fixtures give group CSVs, bins and PNGs, and list the empty groups} -body {
    set out [makeDirectory histogram-out]
    set summary [histograms $signoff $out]
    set png [file join $out kit_tt_0p70v_25c.png]
    set channel [open $png rb]
    set magic [read $channel 4]
    close $channel
    list [llength [split [string trim [viewFile kit_tt_0p70v_25c_R.csv $out]] \n]] \
        [lindex [split [viewFile kit_tt_0p70v_25c_R.bins.csv $out] \n] 0] \
        [expr {[file size $png] > 0}] [string range $magic 1 3] \
        [file exists [file join $out kit_tt_0p70v_25c_L.csv]] \
        [file exists [file join $out ngspice_tt_0p50v_25c.png]] \
        [regexp {\| kit \| tt_0p70v_25c \| R \| 29 \|} $summary] \
        [regexp {no entries, so no files: [^\n]*kit tt_0p70v_25c L} $summary] \
        [regexp {no reference file[^\n]*tt_0p50v_25c} $summary]
} -result {30 low_pct,high_pct,count 1 PNG 0 1 1 1 1}

test histogram-histograms-2 {three flavours in one plot, with their statistics} -body {
    set out [makeDirectory histogram-three-out]
    set summary [histograms [signoff_dir three $flavours] $out]
    list [file size [file join $out kit_tt_0p70v_25c.png]] \
        [regexp -all -inline {\| kit \| tt_0p70v_25c \| \S+ \| [^\n]*} $summary]
} -match glob -result {[1-9]* {{| kit | tt_0p70v_25c | R | 3 | 1.000 | 2.000 | 3.000 | 3.000 |} {| kit | tt_0p70v_25c | L | 4 | 1.500 | 2.500 | 4.000 | 4.000 |} {| kit | tt_0p70v_25c | SL | 1 | -0.500 | 0.500 | 0.500 | 0.500 |}}}

test histogram-histograms-missing {a signoff folder with no report.json fails} -body {
    histograms [makeDirectory histogram-none] [makeDirectory histogram-none-out]
} -returnCodes error -match glob -result {report-1:*}

test histogram-histograms-garbled {a cut-off report.json fails} -body {
    set dir [makeDirectory histogram-garbled]
    file copy -force [file join $::testdir cases report_garbled.json] [file join $dir report.json]
    histograms $dir [makeDirectory histogram-garbled-out]
} -returnCodes error -match glob -result {report-2:*}

test histogram-histograms-csv {a garbled reference file in the signoff folder fails} -body {
    histograms [signoff_dir garbled-csv [reference fields-again [list $row,101]]] \
        [makeDirectory histogram-garbled-csv-out]
} -returnCodes error -match glob -result {report-15:*}

test histogram-gnuplot-missing {with no gnuplot the histograms fail, saying it must be installed} -body {
    set applysigma::report::gnuplot nokit-gnuplot
    try {
        histograms $signoff [makeDirectory histogram-nognuplot]
    } finally {
        set applysigma::report::gnuplot gnuplot
    }
} -returnCodes error -match glob -result {report-23:*must be installed*}

test histogram-gnuplot-failed {a gnuplot run that fails fails the histograms with its message} -body {
    set fake [makeFile "#!/bin/sh\nif \[ \"\$1\" = -e \]; then echo png; exit 0; fi\necho 'line 9: no such terminal' >&2\nexit 1" histogram-gnuplot]
    file attributes $fake -permissions 0755
    set applysigma::report::gnuplot $fake
    try {
        histograms $signoff [makeDirectory histogram-badgnuplot]
    } finally {
        set applysigma::report::gnuplot gnuplot
    }
} -returnCodes error -match glob -result {report-26:*line 9: no such terminal}

test histogram-gnuplot-terminal {a gnuplot with neither png terminal fails} -body {
    set fake [makeFile "#!/bin/sh\necho dumb svg" histogram-gnuplot-dumb]
    file attributes $fake -permissions 0755
    set applysigma::report::gnuplot $fake
    try {
        histograms $signoff [makeDirectory histogram-dumbgnuplot]
    } finally {
        set applysigma::report::gnuplot gnuplot
    }
} -returnCodes error -match glob -result {report-25:*}

test histogram-histograms-outfile {an output path that is a file fails} -body {
    histograms $signoff [makeFile {} histogram-out-file]
} -returnCodes error -match glob -result {report-28:*}

# limits file
proc limits_file {name lines} {
    makeFile [join [concat {{[limits]}} $lines] \n] histogram-$name.toml
}

test histogram-bound-1 {the arcs bound is the limits file's, with other values shown as given} -body {
    set limits [limits_file other {{arc_error_pct = 7.5} {arc_error_ps = 1.25}}]
    set summary [histograms $signoff [makeDirectory histogram-bound-out] $limits]
    list [regexp -all {arcs bound is 7\.5% or 1\.25 ps, whichever is larger} $summary] \
        [regexp {5% or 2 ps} $summary]
} -result {1 0}

test histogram-bound-2 {by default the bound is the project's locked limits} -body {
    set limits [applysigma::kit::limits [file join $::root signoff asap7.limits.toml]]
    set summary [histograms $signoff [makeDirectory histogram-bound-default]]
    string first "arcs bound is [dict get $limits arc_error_pct]% or [dict get $limits arc_error_ps] ps," $summary
} -match regexp -result {^[1-9][0-9]*$}

test histogram-bound-3 {a limits file without either bound, garbled or missing fails before any output} -body {
    set out [file join [makeDirectory histogram-bound-fail] out]
    set results [lmap limits [list [limits_file no-ps {{arc_error_pct = 5}}] \
            [limits_file no-pct {{arc_error_ps = 2}}] \
            [file join $::testdir cases limits_garbled.toml] \
            [file join $::testdir cases no_such_limits.toml]] \
        pattern {{report-29: *no-ps.toml has no arc_error_ps in its \[limits\] table} \
            {report-29: *no-pct.toml has no arc_error_pct in its \[limits\] table} \
            {kit-18: *limits_garbled.toml:8: *} \
            {applysigma-6: cannot read *no_such_limits.toml: *}} {
        list [catch {histograms $signoff $out $limits} message] [string match $pattern $message]
    }]
    list $results [file exists $out]
} -result {{{1 1} {1 1} {1 1} {1 1}} 0}

test histogram-kit-flavour-2 {a reference row whose cell ends in _R outside the kit's pattern fails with its line} -body {
    lmap cell {INVx8_R nokit_inv_R} {
        catch {kit_errors [reference flavour-$cell [list $row,101,100 $cell,A-Y,combinational,cell_fall,1\ 1,101,100]]} message
        string match "report-19: *flavour-$cell.csv:3: '$cell' is not an asap7*" $message
    }
} -result {1 1}

test histogram-steps-1 {the CSV and bins steps write a group's files} -body {
    set dir [makeDirectory histogram-steps]
    set entries [list [dict create cell INVx1_ASAP7_75t_R item delay/A-Y/fall error_pct 0.5] \
        [dict create cell INVx1_ASAP7_75t_R item slew/A-Y/rise error_pct -0.12345]]
    applysigma::report::write_group [file join $dir group.csv] ngspice $entries
    applysigma::report::write_bins [file join $dir group.bins.csv] {0.5 -0.12345}
    list [viewFile group.csv $dir] [viewFile group.bins.csv $dir] \
        [catch {applysigma::report::write_group [file join $dir other.csv] nokit $entries} message] \
        [string range $message 0 9] [file exists [file join $dir other.csv]]
} -result {{cell,item,error_pct
INVx1_ASAP7_75t_R,delay/A-Y/fall,0.5000
INVx1_ASAP7_75t_R,slew/A-Y/rise,-0.1235} {low_pct,high_pct,count
-0.5,0,1
0,0.5,0
0.5,1,1} 1 report-30: 0}

test histogram-steps-2 {the summary step lists rows, empty groups and corners with no reference file} -body {
    set found [dict create run {name asap7 version 1.6c verdict PASS} groups {} unreferenced {tt_0p50v_25c}]
    set text [applysigma::report::summary_text $found signoff-dir {pct 5 ps 2} \
        [list [applysigma::report::statistics_row kit tt_0p70v_25c R {1 -3 2}]] {{kit tt_0p70v_25c L}}]
    list [lindex [split $text \n] 0] [regexp -inline {signoff 1.6c in signoff-dir, whose verdict was PASS} $text] \
        [lsearch -inline [split $text \n] {| kit *}] \
        [regexp -inline {no files: [^\n]*} $text] [regexp -inline {no reference file from signoff: [^\n]*} $text]
} -result {{# Error histograms of asap7} {{signoff 1.6c in signoff-dir, whose verdict was PASS}} {| kit | tt_0p70v_25c | R | 3 | 1.000 | 2.000 | 3.000 | 3.000 |} {{no files: kit tt_0p70v_25c L.}} {{no reference file from signoff: tt_0p50v_25c.}}}

cleanupTests
