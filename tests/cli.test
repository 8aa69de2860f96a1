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

test jobs-1 {-jobs 0 is refused} -body {
    cli characterise -jobs 0 -corner nosuchcorner
} -match glob -result {1 {applysigma: cli-3: -jobs is '0', not a positive integer*}}

test jobs-2 {-jobs x is refused by the typed options} -body {
    cli characterise -jobs x -corner nosuchcorner
} -match glob -result {1 {applysigma: cli-1: characterise: cannot read the options '-jobs x -corner nosuchcorner'*-jobs integer*}}

test jobs-3 {-jobs 1 gets past the options to the corner} -body {
    cli characterise -jobs 1 -corner nosuchcorner
} -match glob -result {1 {applysigma: kit-20: no corner nosuchcorner in *}}

test corner-1 {characterise without -corner is refused} -body {
    cli characterise -jobs 1
} -match glob -result {1 {applysigma: cli-4: characterise needs -corner*}}

test options-1 {a stray argument is refused} -body {
    cli characterise -corner nosuchcorner extra
} -match glob -result {1 {applysigma: cli-2: characterise: unexpected argument 'extra'*}}

test error-1 {a failed subcommand prints its errorInfo after the message} -body {
    lindex [cli characterise -corner nosuchcorner] 1
} -match glob -result "applysigma: kit-20: *\nkit-20: *\n    while executing\n*kit::corner*"

test join-1 {join without -out or without -dir is a usage error} -body {
    list [cli join -dir [makeDirectory cli-join]] [cli join -out [file join [temporaryDirectory] cli.lib]]
} -match glob -result {{1 {applysigma: cli-5: join needs -dir and -out*usage:*}} {1 {applysigma: cli-5: *}}}

test usage-1 {the usage names -build} -body {
    cli
} -match glob -result "1 {applysigma: cli-6: '' is not a subcommand\nusage:\n*?-build DIR?*"

test build-1 {every -out has its own run folders} -body {
    lmap out [list [file join $::root liberty] [file join $::root build liberty] /tmp/applysigma/lib] {
        runs_folder $out
    }
} -result [list [file join $::root build runs liberty] [file join $::root build runs build_liberty] \
    [file join $::root build runs _tmp_applysigma_lib]]

test usage-2 {the usage names every subcommand} -body {
    lmap command {characterise join subset merge scale split roundtrip report} {
        string match "*\napplysigma $command *" "\n[lindex [cli] 1]"
    }
} -result {1 1 1 1 1 1 1 1}

# edit commands

set cases [file join $::testdir cases]
set bad [file join $cases edit_unbalanced.lib]

# files left in DIR
proc leftovers {dir} {
    lsort [glob -nocomplain -tails -directory $dir -types f * .*]
}

test edit-1 {every edit command on an unbalanced file fails and writes nothing} -body {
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

test edit-2 {a failed edit check writes no output} -body {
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

test edit-3 {missing options and too few files are usage errors} -body {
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

test edit-4 {subset, merge, scale and split write libraries that parse} -body {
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
            a.lib {dict create file $path bytes 1200 groups 9 seconds 0.01 identical 1}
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

test roundtrip-1 {roundtrip prints a line a file} -setup stub_roundtrip -body {
    main [list roundtrip -dir /tmp/applysigma-copies /x/a.lib /y/a.lib]
} -cleanup restore_roundtrip -output "a.lib 1200 bytes 9 groups 0.01 s identical\na.lib 1200 bytes 9 groups 0.01 s identical\n"

test roundtrip-2 {a file that differs or fails makes roundtrip fail after every file} -setup stub_roundtrip -body {
    main [list roundtrip -dir /tmp/applysigma-copies /x/b.lib /x/c.lib /x/a.lib]
} -cleanup restore_roundtrip -returnCodes error \
    -result {cli-11: roundtrip: 2 of 3 files differ or failed} \
    -output "b.lib 300 bytes 2 groups 0.50 s DIFFERS\nc.lib failed: stub: cannot read /x/c.lib\na.lib 1200 bytes 9 groups 0.01 s identical\n"

test roundtrip-3 {a copy over its own file is refused before any file is read} -setup stub_roundtrip -body {
    main [list roundtrip -dir /x /y/a.lib /x/b.lib]
} -cleanup restore_roundtrip -returnCodes error -output {} \
    -result {cli-10: roundtrip: the copy of /x/b.lib would overwrite it; give another -dir}

cleanupTests
