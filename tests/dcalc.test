source [file join [file dirname [file normalize [info script]]] common.tcl]

set simple asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
set invbuf asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
set kit [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]

# the driver's exit code and its output
# exec adds its own line after the output of a child that exits non-zero, so
# that line is taken off again.
proc run {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root sta dcalc_run.tcl] {*}$args 2>@1} output]
    if {$code} {
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $code $output
}

# round-tripped copies of both files in a folder of their own
proc copies {name} {
    set dir [makeDirectory $name]
    foreach file [list $::simple $::invbuf] {
        applysigma::liberty::write_file \
            [applysigma::liberty::parse_file [file join $::kit $file]] [file join $dir $file]
    }
    return $dir
}

proc read_gz {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    zlib gunzip $data
}

proc write_gz {path text} {
    set channel [open $path wb]
    puts -nonewline $channel [zlib gzip $text]
    close $channel
}

# a bin folder whose sta runs the real one with sta::write_liberty replaced
# by the given Tcl, ahead of the driver's script (the last argument)
proc patched_sta {name tcl} {
    set bin [makeDirectory $name]
    set wrapper [file join $bin wrap.tcl]
    set channel [open $wrapper w]
    puts $channel $tcl
    puts $channel {source $::env(DCALC_SCRIPT)}
    close $channel
    set channel [open [file join $bin sta] w]
    puts $channel "#!/bin/sh"
    puts $channel {for last; do :; done}
    puts $channel "DCALC_SCRIPT=\$last exec [lindex [auto_execok sta] 0] -no_init -no_splash -exit $wrapper"
    close $channel
    file attributes [file join $bin sta] -permissions 0755
    return $bin
}

test dcalc-1 "report_dcalc gives the same text on the shipped files and on their copies" -body {
    lassign [run -build [makeDirectory dcalc-1]] code output
    set arcs 0
    regexp {(\d+) instances, (\d+) arcs .*report_dcalc texts identical} $output -> instances arcs
    list $code [expr {$arcs > 0}] \
        [regexp {write_liberty texts identical for 2 libraries \([1-9]\d* cells, [1-9]\d* bytes\)} $output]
} -result {0 1 1}

# The first cell_fall value of INVx1 (slew 20 ps, load 0.72 fF) is one corner
# of the interpolation for the INVx1 instances driven by the design's inputs.
test dcalc-2 "one delay table value changed in the INVBUF copy makes the texts differ" -body {
    set dir [copies dcalc-2-copies]
    set path [file join $dir $invbuf]
    set text [read_gz $path]
    set cell [string first "cell (INVx1_ASAP7_75t_R)" $text]
    set table [string first cell_fall $text $cell]
    set at [string first {"10.1061, } $text $table]
    set next [string first "cell (" $text [expr {$cell + 1}]]
    set inside [expr {$cell >= 0 && $table > $cell && $at > $table && $at < $next}]
    write_gz $path [string replace $text [expr {$at + 1}] [expr {$at + 7}] 10.2061]

    lassign [run -build [makeDirectory dcalc-2] -copies $dir] code output
    list $inside $code [string match "*texts differ*" $output] \
        [regexp {\n-20\.000000 \| 10\.106100 .*\n\+20\.000000 \| 10\.206100 } $output]
} -result {1 1 1 1}

test dcalc-3 "a copy that is not Liberty fails" -body {
    set dir [copies dcalc-3-copies]
    write_gz [file join $dir $invbuf] "library (asap7sc7p5t_INVBUF_RVT_TT_nldm_211120) \{\n  cell (INVx1"
    lassign [run -build [makeDirectory dcalc-3] -copies $dir] code output
    list $code [string match "*sta on the copies files failed*" $output]
} -result {1 1}

test dcalc-4 "a missing copy fails" -body {
    set dir [copies dcalc-4-copies]
    file delete [file join $dir $simple]
    lassign [run -build [makeDirectory dcalc-4] -copies $dir] code output
    list $code [string match "*missing or empty copy*$simple*" $output]
} -result {1 1}

test dcalc-5 "the kit's own folder is refused as the copies" -body {
    lassign [run -build [makeDirectory dcalc-5] -copies $kit] code output
    list $code [string match "*copies folder is the kit's own*" $output]
} -result {1 1}

test dcalc-6 "sta missing from PATH fails" -setup {
    set saved $::env(PATH)
    set bin [makeDirectory dcalc-6-bin]
    foreach tool {yosys diff} {
        file delete [file join $bin $tool]
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
    set ::env(PATH) $bin
} -body {
    lassign [run -build [makeDirectory dcalc-6]] code output
    list $code $output
} -cleanup {
    set ::env(PATH) $saved
} -result {1 {dcalc: sta is not on PATH}}

test dcalc-7 "yosys missing from PATH fails" -setup {
    set saved $::env(PATH)
    set ::env(PATH) [makeDirectory dcalc-7-bin]
} -body {
    lassign [run -build [makeDirectory dcalc-7]] code output
    list $code $output
} -cleanup {
    set ::env(PATH) $saved
} -result {1 {dcalc: yosys is not on PATH}}

test dcalc-8 "an unknown option fails" -body {
    run -corner tt
} -result {1 {dcalc: unknown option '-corner', expected -build or -copies}}

# The last cell_rise value of INVx1 (slew 320 ps, load 46.08 fF) lies far
# outside the window that cmp4 interpolates in, so only write_liberty sees it.
test dcalc-9 "a delay value outside the design's window makes the write_liberty texts differ" -body {
    set dir [copies dcalc-9-copies]
    set path [file join $dir $invbuf]
    set text [read_gz $path]
    set cell [string first "cell (INVx1_ASAP7_75t_R)" $text]
    set table [string first cell_rise $text $cell]
    set end [string first rise_transition $text $table]
    set at [string first {305.864"} $text $table]
    set inside [expr {$cell >= 0 && $table > $cell && $at > $table && $at < $end}]
    write_gz $path [string replace $text $at [expr {$at + 6}] 999]
    set edited [read_gz $path]
    set landed [expr {[string first 305.864 $edited] < 0 \
        && [string range $edited $at [expr {$at + 3}]] eq {999"}}]

    lassign [run -build [makeDirectory dcalc-9] -copies $dir] code output
    list $inside $landed $code \
        [string match "*report_dcalc texts identical*" $output] \
        [string match "*write_liberty texts differ, first at line *" $output] \
        [regexp {\n-[ "0-9.,]*,305\.86401"\);\n\+[ "0-9.,]*,999\.00000"\);} $output]
} -result {1 1 1 1 1 1}

test dcalc-10 "sta without write_liberty fails" -setup {
    set saved $::env(PATH)
    set ::env(PATH) [patched_sta dcalc-10-bin {rename ::sta::write_liberty {}}]:$saved
} -body {
    lassign [run -build [makeDirectory dcalc-10]] code output
    list $code [string match "*sta on the shipped files failed*sta::write_liberty is missing*" $output]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 1}

test dcalc-11 "write_liberty that writes no file fails" -setup {
    set saved $::env(PATH)
    set ::env(PATH) [patched_sta dcalc-11-bin {proc ::sta::write_liberty {name path} {}}]:$saved
} -body {
    lassign [run -build [makeDirectory dcalc-11]] code output
    list $code [string match "*write_liberty left no text in *shipped_*.lib" $output]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 1}

test dcalc-12 "write_liberty that writes an empty file fails" -setup {
    set saved $::env(PATH)
    set ::env(PATH) [patched_sta dcalc-12-bin {
        proc ::sta::write_liberty {name path} {close [open $path w]}
    }]:$saved
} -body {
    lassign [run -build [makeDirectory dcalc-12]] code output
    list $code [string match "*write_liberty left no text in *shipped_*.lib" $output]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 1}

test dcalc-13 "write_liberty text without a cell group fails" -setup {
    set saved $::env(PATH)
    set ::env(PATH) [patched_sta dcalc-13-bin {
        proc ::sta::write_liberty {name path} {
            set channel [open $path w]
            puts $channel "library ($name) \{\n  time_unit : \"1ps\";\n\}"
            close $channel
        }
    }]:$saved
} -body {
    lassign [run -build [makeDirectory dcalc-13]] code output
    list $code [string match "*shipped_*.lib holds no cell group" $output]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 1}

cleanupTests
