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

cleanupTests
