source [file join [file dirname [file normalize [info script]]] common.tcl]

# the procedures of bin/applysigma, which runs main only as a command
source [file join $::root bin applysigma]

# exit status and output of one command line
proc cli {args} {
    if {[catch {exec tclsh [file join $::root bin applysigma] {*}$args 2>@1} output options]} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# status, stdout and stderr
proc run {args} {
    set out [makeFile {} cli-stdout]
    set err [makeFile {} cli-stderr]
    set code 0
    if {[catch {exec tclsh [file join $::root bin applysigma] {*}$args > $out 2> $err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code [applysigma::read_text $out] [applysigma::read_text $err]
}

# no stack unless a test sets it
unset -nocomplain ::env(APPLYSIGMA_TRACE)

# option tables
test cli-table-1 {the parser and the help read one table} -setup {
    subcommand probe "a probe" FILE... need {
        {need N "" "needed"}
        {other N 5 "optional"}
    }
    proc command_probe {options} {return $options}
} -body {
    set help [usage probe]
    list [main {probe -need 1 a b}] [main {probe b -other 7 -need 2}] \
        [string match "usage: applysigma probe -need N ?options? FILE...\n*-need N   needed (required)\n*-other N  optional (default 5)" $help]
} -cleanup {
    dict unset commands probe
    rename command_probe {}
} -result {{need 1 other 5 arguments {a b}} {need 2 other 7 arguments b} 1}

test cli-table-2 {every subcommand has its proc, and main holds no option table} -body {
    list [lmap name [dict keys $commands] {llength [info procs command_$name]}] \
        [expr {[llength [split [info body main] \n]] < 30}] [string match *switch* [info body main]]
} -result {{1 1 1 1 1 1 1 1 1 1 1} 1 0}

# help
test cli-help-1 {a bare command, help, -help and --help print one line a subcommand on stdout} -body {
    set results [lmap arguments {{} help -help --help} {
        lassign [run {*}$arguments] code out err
        list $code [expr {$out eq "[overview]\n"}] $err
    }]
    set listed [lmap line [::split [overview] \n] {
        if {![regexp {^  (\S+)  } $line -> name]} continue
        set name
    }]
    list $results [expr {$listed eq [dict keys $commands]}]
} -result {{{0 1 {}} {0 1 {}} {0 1 {}} {0 1 {}}} 1}

test cli-help-2 {SUBCOMMAND -help and --help print its options from its table} -body {
    lmap name [dict keys $commands] {
        lassign [run $name -help] code out err
        lassign [run $name --help] code2 out2
        set named [lmap row [dict get $commands $name options] {
            regexp -line "^  -[lindex $row 0] " $out
        }]
        list $name $code $code2 [expr {$out eq $out2 && $out eq "[usage $name]\n"}] $err \
            [expr {[lsearch -exact $named 0] < 0}]
    }
} -result {{characterise 0 0 1 {} 1} {budget 0 0 1 {} 1} {join 0 0 1 {} 1} {subset 0 0 1 {} 1} {merge 0 0 1 {} 1} {scale 0 0 1 {} 1} {split 0 0 1 {} 1} {roundtrip 0 0 1 {} 1} {report 0 0 1 {} 1} {histograms 0 0 1 {} 1} {paths 0 0 1 {} 1}}

test cli-help-3 {help SUBCOMMAND is SUBCOMMAND -help, and -help wins over missing options} -body {
    set expected [list 0 "[usage subset]\n" {}]
    list [expr {[run help subset] eq $expected}] [expr {[run subset -out x.lib -help] eq $expected}] \
        [run help subset merge]
} -result {1 1 {1 {} {applysigma: cli-18: help: unexpected argument 'merge'
}}}

test cli-help-4 {an unknown subcommand is named once and points to help} -body {
    list [run nosuch -in x] [run help nosuch]
} -result {{1 {} {applysigma: cli-6: 'nosuch' is not a subcommand, see applysigma help
}} {1 {} {applysigma: cli-6: 'nosuch' is not a subcommand, see applysigma help
}}}

test cli-usage-1 {characterise's help names -build and its default} -body {
    lindex [run characterise -help] 1
} -match glob -result "usage: applysigma characterise -corner NAME ?options?\n*\n  -build DIR  *build/runs/OUT*"

test cli-usage-2 {a missing required option prints the subcommand's own usage line} -body {
    lindex [run join -dir [temporaryDirectory]] 2
} -result "applysigma: cli-7: join needs -dir and -out\nusage: applysigma join -dir DIR -out FILE ?options?\n"

# errors
test cli-error-1 {a failed command prints its message once and no stack} -body {
    run characterise -corner nosuchcorner
} -match glob -result "1 {} {applysigma: kit-20: no corner nosuchcorner in *asap7.limits.toml\n}"

test cli-error-2 {APPLYSIGMA_TRACE=1 adds the stack after the message, 0 leaves it out} -body {
    set ::env(APPLYSIGMA_TRACE) 1
    lassign [run characterise -corner nosuchcorner] code out traced
    set ::env(APPLYSIGMA_TRACE) 0
    lassign [run characterise -corner nosuchcorner] - - plain
    list $code $out [regexp -all {kit-20} $traced] [string match "applysigma: kit-20: *\n    while executing\n*kit::corner*" $traced] \
        [llength [::split [string trim $plain] \n]]
} -cleanup {
    unset -nocomplain ::env(APPLYSIGMA_TRACE)
} -result {1 {} 2 1 1}

test cli-error-3 {a garbled APPLYSIGMA_TRACE fails} -body {
    set ::env(APPLYSIGMA_TRACE) yes
    run help
} -cleanup {
    unset -nocomplain ::env(APPLYSIGMA_TRACE)
} -result {1 {} {applysigma: cli-17: APPLYSIGMA_TRACE is 'yes', not 0 or 1
}}

# options
test cli-jobs-1 {-jobs 0 is refused} -body {
    cli characterise -jobs 0 -corner nosuchcorner
} -match glob -result {1 {applysigma: cli-3: -jobs is '0', not a positive integer*}}

test cli-jobs-2 {-jobs x, -1 and 1.5 name -jobs and the value only} -body {
    lmap value {x -1 1.5} {
        lindex [run characterise -jobs $value -corner nosuchcorner] 2
    }
} -result {{applysigma: cli-3: -jobs is 'x', not a positive integer
} {applysigma: cli-3: -jobs is '-1', not a positive integer
} {applysigma: cli-3: -jobs is '1.5', not a positive integer
}}

test cli-jobs-3 {-jobs 1 gets past the options to the corner} -body {
    cli characterise -jobs 1 -corner nosuchcorner
} -match glob -result {1 {applysigma: kit-20: no corner nosuchcorner in *}}

test cli-corner-1 {characterise without -corner is refused} -body {
    cli characterise -jobs 1
} -match glob -result {1 {applysigma: cli-7: characterise needs -corner*}}

test cli-options-1 {a stray argument is refused} -body {
    cli characterise -corner nosuchcorner extra
} -match glob -result {1 {applysigma: cli-2: characterise: unexpected argument 'extra'*}}

test cli-options-2 {an option without its value is named alone} -body {
    list [run subset -cells x -out y -in] [run characterise -corner -jobs 2]
} -result {{1 {} {applysigma: cli-15: subset: -in needs a value
}} {1 {} {applysigma: cli-15: characterise: -corner needs a value
}}}

test cli-options-3 {an unknown option is named alone} -body {
    run characterise -corner nosuchcorner -job 2
} -result {1 {} {applysigma: cli-13: characterise: no option -job, see applysigma characterise -help
}}

test cli-options-4 {an option given twice is refused} -body {
    run subset -in a.lib -in b.lib -cells x -out y
} -result {1 {} {applysigma: cli-14: subset: -in is given twice
}}

test cli-options-5 {options may follow the files, and -- ends the options} -setup {
    subcommand probe "a probe" FILE... {} {{out FILE "" "out"}}
    proc command_probe {options} {return $options}
} -body {
    list [main {probe a.lib b.lib -out c.lib}] [main {probe -out c.lib -- -a.lib}]
} -cleanup {
    dict unset commands probe
    rename command_probe {}
} -result {{out c.lib arguments {a.lib b.lib}} {out c.lib arguments -a.lib}}

test cli-join-2 {join with -pending and no -corner, or -corner and no -pending, is a usage error} -body {
    set dir [makeDirectory cli-join-pending]
    set out [file join [temporaryDirectory] cli.lib]
    list [cli join -dir $dir -out $out -pending [file join $::root signoff pending]] \
        [cli join -dir $dir -out $out -corner tt_0p50v_25c]
} -match glob -result {{1 {applysigma: cli-20: join takes -pending and -corner together*}} {1 {applysigma: cli-20: *}}}

test cli-join-3 {join with -pending leaves out the cells of its corner's present rows, and only those} -body {
    set dir [makeDirectory cli-join-leave]
    set cell [applysigma::read_text [file join $::testdir cases join_cell.lib]]
    makeFile [applysigma::read_text [file join $::testdir cases join_header.lib]] header.lib $dir
    makeFile $cell INVx1_ASAP7_75t_R.lib $dir
    makeFile [string map {INVx1 INVx2} $cell] INVx2_ASAP7_75t_R.lib $dir
    set pending [makeFile "asap7:liberty:INVx2_ASAP7_75t_R/tt_0p50v_25c/present   a reason" cli-pending]
    lmap corner {tt_0p50v_25c tt_0p70v_25c} {
        set out [makeFile {} cli-leave-$corner.lib]
        cli join -dir $dir -out $out -pending $pending -corner $corner
        regexp -all -inline {cell \(INVx[12]_ASAP7_75t_R\)} [applysigma::read_text $out]
    }
} -result {{{cell (INVx1_ASAP7_75t_R)}} {{cell (INVx1_ASAP7_75t_R)} {cell (INVx2_ASAP7_75t_R)}}}

test cli-join-1 {join without -out or without -dir is a usage error} -body {
    list [cli join -dir [makeDirectory cli-join]] [cli join -out [file join [temporaryDirectory] cli.lib]]
} -match glob -result {{1 {applysigma: cli-7: join needs -dir and -out*usage:*}} {1 {applysigma: cli-7: *}}}

test cli-build-1 {every -out has its own run folders} -body {
    lmap out [list [file join $::root liberty] [file join $::root build liberty] /tmp/applysigma/lib] {
        runs_folder $out
    }
} -result [list [file join $::root build runs liberty] [file join $::root build runs build_liberty] \
    [file join $::root build runs _tmp_applysigma_lib]]

# characterise on a stub
proc stub_characterise {} {
    rename ::applysigma::nominal::characterise ::saved_characterise
    proc ::applysigma::nominal::characterise {options} {
        set ::passed $options
        dict create report {one two} stats {{pincap 1 decks} {tables 2 decks}}
    }
}

proc restore_characterise {} {
    rename ::applysigma::nominal::characterise {}
    rename ::saved_characterise ::applysigma::nominal::characterise
}

test cli-characterise-1 {-jobs and -cache none go to characterise as options, and its stats are printed} -setup {
    stub_characterise
    unset -nocomplain ::applysigma::pool::jobs ::applysigma::pool::cache
} -body {
    main {characterise -corner c -cells INVx8_ASAP7_75t_R -jobs 3 -cache none -out /tmp/cli-out}
    list [dict get $::passed jobs] [dict get $::passed cache] [dict get $::passed build] \
        [info exists ::applysigma::pool::jobs] [info exists ::applysigma::pool::cache] \
        [dict exists $::passed arguments]
} -cleanup restore_characterise \
    -output "pincap 1 decks\ntables 2 decks\n" \
    -result [list 3 {} [file join $::root build runs _tmp_cli-out] 0 0 0]

test cli-characterise-2 {a -cache folder goes to characterise as an absolute path} -setup {
    stub_characterise
} -body {
    main [list characterise -corner c -cells INVx8_ASAP7_75t_R -cache relative/cache -build [temporaryDirectory]]
    list [dict get $::passed cache] [dict get $::passed jobs] [dict get $::passed build]
} -cleanup restore_characterise -output "pincap 1 decks\ntables 2 decks\n" \
    -result [list [file join [pwd] relative cache] 2 [temporaryDirectory]]

# edit commands

set cases [file join $::testdir cases]
set bad [file join $cases edit_unbalanced.lib]

# files left in DIR
proc leftovers {dir} {
    lsort [glob -nocomplain -tails -directory $dir -types f * .*]
}

test cli-edit-1 {every edit command on an unbalanced file fails and writes nothing} -body {
    set dir [makeDirectory cli-bad]
    set out [file join $dir out.lib]
    set results [lmap arguments [list \
        [list subset -in $bad -cells INVx1_ASAP7_75t_R -out $out] \
        [list merge -out $out -name x [file join $cases edit_R.lib] $bad] \
        [list scale -in $bad -out $out -factor 2 -tables cell_rise] \
        [list split -in $bad -dir [file join $dir split]] \
    ] {
        lassign [cli {*}$arguments] code output
        list $code [string match "applysigma: liberty-19: $bad:2:1: unbalanced '\{'*" $output]
    }]
    list $results [leftovers $dir] [file exists [file join $dir split]]
} -result {{{1 1} {1 1} {1 1} {1 1}} {} 0}

test cli-edit-2 {a failed edit check writes no output} -body {
    set dir [makeDirectory cli-check]
    set out [file join $dir out.lib]
    set results [lmap arguments [list \
        [list subset -in [file join $cases edit_cells.lib] -cells NOR2xp33_ASAP7_75t_R -out $out] \
        [list merge -out $out [file join $cases edit_R.lib] [file join $cases edit_SL.lib]] \
        [list scale -in [file join $cases edit_cells.lib] -out $out -factor 2x -tables cell_rise] \
    ] {
        lassign [cli {*}$arguments] code output
        list $code [lindex [regexp -inline {edit-\d+} $output] 0]
    }]
    list $results [leftovers $dir]
} -result {{{1 edit-7} {1 edit-16} {1 edit-20}} {}}

test cli-edit-3 {missing options and too few files are usage errors} -body {
    set out [file join [temporaryDirectory] cli-usage.lib]
    set in [file join $cases edit_cells.lib]
    lmap arguments [list \
        [list subset -in $in -out $out] \
        [list merge [file join $cases edit_R.lib] [file join $cases edit_SL.lib]] \
        [list merge -out $out [file join $cases edit_R.lib]] \
        [list scale -in $in -out $out -tables cell_rise] \
        [list split -in $in] \
        [list roundtrip $in] \
        [list roundtrip -dir [temporaryDirectory]] \
    ] {
        lassign [cli {*}$arguments] code output
        list $code [lindex [::split $output \n] 0]
    }
} -result {{1 {applysigma: cli-7: subset needs -in, -cells and -out}} {1 {applysigma: cli-7: merge needs -out}} {1 {applysigma: cli-8: merge needs two or more files}} {1 {applysigma: cli-7: scale needs -in, -out, -factor and -tables}} {1 {applysigma: cli-7: split needs -in and -dir}} {1 {applysigma: cli-7: roundtrip needs -dir}} {1 {applysigma: cli-9: roundtrip needs one or more files}}} -match glob

test cli-edit-4 {subset, merge, scale and split write libraries that parse} -body {
    set dir [makeDirectory cli-good]
    set results {}
    lappend results [cli subset -in [file join $cases edit_cells.lib] -cells INVx1_ASAP7_75t_R \
        -out [file join $dir subset.lib]]
    lappend results [cli merge -out [file join $dir merge.lib] -name edit_case -set {date x} \
        [file join $cases edit_R.lib] [file join $cases edit_SL.lib]]
    lappend results [cli scale -in [file join $cases edit_cells.lib] -out [file join $dir scale.lib] \
        -factor 0.5 -tables {cell_rise cell_fall}]
    lappend results [cli split -in [file join $cases edit_cells.lib] -dir [file join $dir split]]
    foreach name {subset merge scale} {
        lappend results [llength [applysigma::liberty::groups [applysigma::liberty::library \
            [applysigma::liberty::parse_file [file join $dir $name.lib]]] cell]]
    }
    list $results [leftovers $dir] [leftovers [file join $dir split]]
} -result {{{0 {}} {0 {}} {0 {}} {0 {}} 1 2 3} {merge.lib scale.lib subset.lib} {BUFx2_ASAP7_75t_R.lib INVx1_ASAP7_75t_R.lib NAND2xp33_ASAP7_75t_R.lib header.lib}}

# roundtrip on a stub
proc stub_roundtrip {} {
    if {[info commands ::applysigma::liberty::roundtrip] ne ""} {
        rename ::applysigma::liberty::roundtrip ::saved_roundtrip
    }
    proc ::applysigma::liberty::roundtrip {path copy} {
        switch -exact -- [file tail $path] {
            a.lib - d.lib {dict create file $path bytes 1200 groups 9 seconds 0.01 identical 1}
            b.lib {dict create file $path bytes 300 groups 2 seconds 0.5 identical 0}
            default {return -code error "stub: cannot read $path"}
        }
    }
}

proc restore_roundtrip {} {
    rename ::applysigma::liberty::roundtrip {}
    if {[info commands ::saved_roundtrip] ne ""} {
        rename ::saved_roundtrip ::applysigma::liberty::roundtrip
    }
}

test cli-roundtrip-1 {roundtrip prints a line a file} -setup stub_roundtrip -body {
    main [list roundtrip -dir /tmp/applysigma-copies /x/a.lib /y/d.lib]
} -cleanup restore_roundtrip -output "a.lib 1200 bytes 9 groups 0.01 s identical\nd.lib 1200 bytes 9 groups 0.01 s identical\n"

test cli-roundtrip-2 {a file that differs or fails makes roundtrip fail after every file} -setup stub_roundtrip -body {
    main [list roundtrip -dir /tmp/applysigma-copies /x/b.lib /x/c.lib /x/a.lib]
} -cleanup restore_roundtrip -returnCodes error \
    -result {cli-11: roundtrip: 2 of 3 files differ or failed} \
    -output "b.lib 300 bytes 2 groups 0.50 s DIFFERS\nc.lib failed: stub: cannot read /x/c.lib\na.lib 1200 bytes 9 groups 0.01 s identical\n"

test cli-roundtrip-3 {a copy over its own file is refused before any file is read} -setup stub_roundtrip -body {
    main [list roundtrip -dir /x /y/a.lib /x/b.lib]
} -cleanup restore_roundtrip -returnCodes error -output {} \
    -result {cli-10: roundtrip: the copy of /x/b.lib would overwrite it; give another -dir}

test cli-roundtrip-4 {two inputs of one base name are refused before any file is read} -setup stub_roundtrip -body {
    main [list roundtrip -dir /tmp/applysigma-copies /x/a.lib /x/d.lib /y/a.lib]
} -cleanup restore_roundtrip -returnCodes error -output {} \
    -result {cli-16: roundtrip: /x/a.lib and /y/a.lib would both be copied to /tmp/applysigma-copies/a.lib}

test cli-roundtrip-5 {a/x.lib and b/x.lib fail naming both and write nothing} -body {
    set dir [makeDirectory cli-same]
    foreach folder {a b} {
        file mkdir [file join $dir $folder]
        file copy -force [file join $cases edit_R.lib] [file join $dir $folder x.lib]
    }
    set copies [file join $dir copies]
    list [run roundtrip -dir $copies [file join $dir a x.lib] [file join $dir b x.lib]] [file exists $copies]
} -result [list [list 1 {} "applysigma: cli-16: roundtrip: [file join [temporaryDirectory] cli-same a x.lib] and\
    [file join [temporaryDirectory] cli-same b x.lib] would both be copied to\
    [file join [temporaryDirectory] cli-same copies x.lib]\n"] 0]

# documents point to the help
test cli-docs-1 {the README and make help point to the help instead of copying the usage} -body {
    set readme [applysigma::read_text [file join $::root README.md]]
    set makefile [applysigma::read_text [file join $::root Makefile]]
    set copied [regexp -all -line "^(?:\\s*@echo \"?)?applysigma ([join [dict keys $commands] |]) -" "$readme\n$makefile"]
    list [string match "*`bin/applysigma help`*" $readme] [string match "*`tclsh bin/applysigma *" $readme] \
        [string match "*tclsh bin/applysigma help*" $makefile] $copied [string match "*92 CPU-seconds*" $readme]
} -result {1 1 1 0 0}

test cli-paths-1 {paths takes -jobs as a positive integer and names a missing library before any run} -body {
    lassign [run paths -jobs 0] code out err
    lassign [run paths -corners tt_0p50v_25c -lib [file join [makeDirectory cli-nolib] none] -jobs 1] code2 out2 err2
    list $code [lindex [split $err :] 1] $code2 [string match "*paths-39: tt_0p50v_25c: no file *none/tt_0p50v_25c/applysigma_asap7_tt_0p50v_25c.lib*" $err2]
} -result {1 { cli-19} 1 1}

cleanupTests
