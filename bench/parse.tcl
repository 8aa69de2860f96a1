set root [file dirname [file dirname [file normalize [info script]]]]

proc peak_kilobytes {} {
    set channel [open /proc/self/status]
    set status [read $channel]
    close $channel
    if {![regexp -line {^VmHWM:\s*(\d+) kB} $status -> kilobytes]} {
        return -1
    }
    return $kilobytes
}

# child process of the applysigma reader
if {[lindex $argv 0] eq "-applysigma"} {
    set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
    package require applysigma
    foreach path [lrange $argv 1 end] {
        set start [clock microseconds]
        set tree [applysigma::liberty::parse_file $path]
        set seconds [expr {([clock microseconds] - $start) / 1e6}]
        set library [applysigma::liberty::library $tree]
        set cells [llength [applysigma::liberty::groups $library cell]]
        unset tree library
        puts "bench: time $path [format %.6f $seconds] $cells"
        flush stdout
    }
    puts "bench: peak [peak_kilobytes]"
    exit 0
}

proc stop {message} {
    puts stderr "bench-parse: $message"
    exit 1
}

if {[llength $argv]} {
    stop "takes no arguments: tclsh bench/parse.tcl"
}

proc load_average {} {
    set channel [open /proc/loadavg]
    set text [read $channel]
    close $channel
    join [lrange $text 0 2] " "
}

# one reader, one process
proc run_reader {label command paths} {
    set start [clock microseconds]
    if {[catch {exec {*}$command 2>@1} output]} {
        stop "$label failed: [string range $output end-2000 end]"
    }
    set wall [expr {([clock microseconds] - $start) / 1e6}]

    set times {}
    foreach {- path seconds cells} [regexp -all -inline -line \
            {^bench: time (\S+) ([0-9.]+) (\d+)$} $output] {
        dict set times $path [list $seconds $cells]
    }
    foreach path $paths {
        if {![dict exists $times $path]} {
            stop "$label printed no time for $path:\n[string range $output end-2000 end]"
        }
        if {[lindex [dict get $times $path] 1] == 0} {
            stop "$label found no cell in $path"
        }
    }
    if {![regexp -line {^bench: peak (\d+)$} $output -> peak] || $peak <= 0} {
        stop "$label printed no peak memory:\n[string range $output end-2000 end]"
    }
    dict create times $times peak $peak wall $wall
}

proc sta_script {paths} {
    set script {
        proc peak_kilobytes {} {PEAK}
        foreach path {PATHS} {
            set before 0
            catch {set before [llength [get_lib_cells -quiet */*]]}
            set start [clock microseconds]
            read_liberty $path
            set seconds [expr {([clock microseconds] - $start) / 1e6}]
            set cells [expr {[llength [get_lib_cells */*]] - $before}]
            puts "bench: time $path [format %.6f $seconds] $cells"
        }
        puts "bench: peak [peak_kilobytes]"
    }
    string map [list PEAK [info body peak_kilobytes] PATHS $paths] $script
}

proc git_text {args} {
    if {[catch {exec git -C $::root {*}$args} text]} {
        return ""
    }
    return $text
}

# inputs

if {![info exists env(FLOW_HOME)]} {
    stop "FLOW_HOME is not set, so the ASAP7 libraries cannot be found"
}
set folder [file join $env(FLOW_HOME) platforms asap7 lib NLDM]
set names {
    asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
}
set paths [lmap name $names {file join $folder $name}]
foreach path $paths {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}
set python [file join $root build peer bin python]
if {![file executable $python]} {
    stop "no liberty-parser venv at $python, run make peer to create it"
}
if {[auto_execok sta] eq ""} {
    stop "OpenSTA (sta) is not on PATH"
}

# sizes as shipped and as text
set sizes {}
foreach path $paths {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set packed [string length $data]
    if {[string match *.gz $path]} {
        set data [zlib gunzip $data]
    }
    dict set sizes $path [list $packed [string length $data]]
    unset data
}

# runs, one reader after the other
set load_before [load_average]
set started [clock seconds]
set results {}
dict set results applysigma [run_reader applysigma \
    [list [info nameofexecutable] [file join $root bench parse.tcl] -applysigma {*}$paths] $paths]
dict set results peer [run_reader liberty-parser \
    [list $python [file join $root bench parse_peer.py] {*}$paths] $paths]
set script_channel [file tempfile script_path bench_sta.tcl]
puts $script_channel [sta_script $paths]
close $script_channel
try {
    dict set results sta [run_reader OpenSTA [list sta -no_init -exit $script_path] $paths]
} finally {
    file delete $script_path
}
set load_after [load_average]

# cell counts agree
foreach path $paths {
    set counts [lmap reader {applysigma peer sta} {
        lindex [dict get $results $reader times $path] 1
    }]
    if {[llength [lsort -unique $counts]] != 1} {
        stop "the readers disagree on the cells of $path: applysigma, peer, OpenSTA $counts"
    }
}

# figures
set rows {}
set totals {applysigma 0 peer 0 sta 0}
foreach path $paths {
    set row [list [file tail $path] {*}[dict get $sizes $path] \
        [lindex [dict get $results applysigma times $path] 1]]
    foreach reader {applysigma peer sta} {
        set seconds [lindex [dict get $results $reader times $path] 0]
        dict set totals $reader [expr {[dict get $totals $reader] + $seconds}]
        lappend row $seconds
    }
    lappend rows $row
}

proc ratio {numerator denominator} {
    if {$denominator <= 0} {
        return n/a
    }
    format %.2f [expr {double($numerator) / $denominator}]
}

proc megabytes {bytes} {
    format %.1f [expr {$bytes / 1e6}]
}

set header {file {gz MB} {text MB} cells {applysigma s} {peer s} {OpenSTA s} {applysigma/OpenSTA} {peer/applysigma}}
set table {}
foreach row $rows {
    lassign $row name packed text cells applysigma peer sta
    lappend table [list $name [megabytes $packed] [megabytes $text] $cells \
        [format %.3f $applysigma] [format %.3f $peer] [format %.3f $sta] \
        [ratio $applysigma $sta] [ratio $peer $applysigma]]
}
set packed_total 0
set text_total 0
set cells_total 0
foreach row $rows {
    incr packed_total [lindex $row 1]
    incr text_total [lindex $row 2]
    incr cells_total [lindex $row 3]
}
dict with totals {
    lappend table [list total [megabytes $packed_total] [megabytes $text_total] $cells_total \
        [format %.3f $applysigma] [format %.3f $peer] [format %.3f $sta] \
        [ratio $applysigma $sta] [ratio $peer $applysigma]]
}

set memory {}
foreach {reader label} {applysigma applysigma peer liberty-parser sta OpenSTA} {
    lappend memory [list $label [format %.0f [expr {[dict get $results $reader peak] / 1024.0}]] \
        [format %.2f [dict get $results $reader wall]]]
}

# plain output
proc print_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {
            expr {max($width, [string length $cell])}
        }]
    }
    foreach row [list $header {*}$rows] {
        puts [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
    }
}

print_table $header $table
puts ""
print_table {reader {peak MiB} {process s}} $memory
puts ""
puts "load average before $load_before, after $load_after"

# report

proc markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[join [lmap cell $header {string cat ---}] |]|"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

set commit [git_text rev-parse --short HEAD]
if {$commit eq ""} {
    set commit "unknown (git rev-parse failed)"
} elseif {[git_text status --porcelain -- lib bench] ne ""} {
    append commit " plus uncommitted changes under lib or bench"
}
set command "[file tail [info nameofexecutable]] bench/parse.tcl"
set date [exec date -u -d @$started]
set cores [exec nproc]

set report [string map [list \
    @COMMAND@ $command @DATE@ $date @COMMIT@ $commit @CORES@ $cores \
    @LOAD_BEFORE@ $load_before @LOAD_AFTER@ $load_after \
    @TIMES@ [markdown_table $header $table] \
    @MEMORY@ [markdown_table {reader {peak memory (MiB)} {process wall time (s)}} $memory]] {# Liberty parse benchmark

The benchmark times three Liberty readers on the RVT TT libraries of the ASAP7 kit, as they are shipped in `$FLOW_HOME/platforms/asap7/lib/NLDM`. The readers are applysigma's `applysigma::liberty::parse_file`, the Python liberty-parser 0.0.29 (`parse_liberty`, run by `build/peer/bin/python bench/parse_peer.py`) and OpenSTA's `read_liberty` (run by `sta -no_init -exit`). Every reader runs in its own process, one process after the other, and each process reads the whole set one file at a time.

The time of a file runs from opening the `.lib.gz` to the finished tree, so decompression is inside the timed part for every reader. Process start-up and package loading are outside it, and they are counted in the process wall time below. applysigma and liberty-parser release each tree before they read the next file. OpenSTA keeps every library it has read, as it does in a flow. The run fails if the three readers count a different number of cells in any file.

File sizes are in MB of 10^6 bytes. Peak memory is VmHWM from `/proc/self/status`, read by each process at its end. This report is generated by `bench/parse.tcl` and is overwritten on every run.

## Run

| item | value |
|---|---|
| command | `@COMMAND@` |
| date | @DATE@ |
| commit | @COMMIT@ |
| cores | @CORES@ |
| load average before | @LOAD_BEFORE@ |
| load average after | @LOAD_AFTER@ |

## Parse times

@TIMES@

The ratios divide the per-file times (applysigma by OpenSTA, liberty-parser by applysigma).

## Memory and process time

@MEMORY@
}]

set report_path [file join $root reports bench-parse.md]
set channel [open $report_path w]
puts -nonewline $channel $report
close $channel
puts "wrote $report_path"
