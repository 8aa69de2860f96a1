# tclsh tests/roundtrip_all.tcl ?-jobs N? ?-report FILE?

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require applysigma

# child mode
if {[lindex $argv 0] eq "-child"} {
    lassign $argv - path copy
    puts [applysigma::liberty::roundtrip $path $copy]
    exit 0
}

set options [dict create -jobs 2 -report [file join $root reports roundtrip-all.md]]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "roundtrip_all: unknown option '$name'"
        exit 2
    }
    dict set options $name $value
}
set jobs [dict get $options -jobs]
if {![regexp {^[1-9][0-9]*$} $jobs]} {
    puts stderr "roundtrip_all: -jobs is '$jobs', not a positive integer"
    exit 2
}

set kit [file join [applysigma::kit::platform] lib]
set paths [lsort [split [exec find $kit ( -type f -o -type l ) \
    ( -name *.lib -o -name *.lib.gz )] \n]]
if {![llength $paths]} {
    puts stderr "roundtrip_all: no Liberty file below $kit"
    exit 1
}
set copies [file join $root build roundtrip]
file delete -force $copies
file mkdir $copies

# worker pool
proc start {path} {
    global copies running root
    set copy [file join $copies [file tail $path]]
    set channel [open |[list [info nameofexecutable] [file join $root tests roundtrip_all.tcl] \
        -child $path $copy 2>@1] r]
    fconfigure $channel -blocking 0
    set ::output($channel) ""
    fileevent $channel readable [list finish $channel $path]
    incr running
}

proc finish {channel path} {
    global running results failures
    append ::output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set text [string trim $::output($channel)]
    unset ::output($channel)
    if {[catch {close $channel} message] || [catch {dict get $text identical}]} {
        lappend failures "[file tail $path]: [lindex [split "$text\n$message" \n] 0]"
    } else {
        dict set results $path $text
    }
    incr running -1
}

set running 0
set results {}
set failures {}
set start [clock seconds]
set queue $paths
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}
set wall [expr {[clock seconds] - $start}]

# families by file name
proc family {name} {
    foreach pattern {INVBUF SIMPLE AO OA SEQ} {
        if {[string match "asap7sc7p5t_${pattern}_*" $name]} {
            return $pattern
        }
    }
    if {[string match *_FAKE.lib* $name]} {return "DFF (FAKE)"}
    if {[string match fakeregfile* $name]} {return fakeregfile}
    if {[string match fakeram* $name]} {return fakeram}
    return other
}

proc add {tableVar key field amount} {
    upvar 1 $tableVar table
    dict set table $key $field [expr {[dict get $table $key $field] + $amount}]
}

set order {INVBUF SIMPLE AO OA SEQ "DFF (FAKE)" fakeram fakeregfile other}
set table {}
set identical 0
set differing {}
foreach path $paths {
    set name [file tail $path]
    set key [family $name]
    foreach field {names identical bytes groups seconds} {
        if {![dict exists $table $key $field]} {
            dict set table $key $field 0
        }
    }
    add table $key names 1
    if {![dict exists $results $path]} continue
    set result [dict get $results $path]
    if {[dict get $result identical]} {
        add table $key identical 1
        incr identical
    } else {
        lappend differing $name
    }
    foreach field {bytes groups seconds} {
        add table $key $field [dict get $result $field]
    }
}
set links [lmap path $paths {
    if {[file type $path] ne "link"} continue
    format "%s (a link to %s)" [file tail $path] [file readlink $path]
}]

# report
set commit [exec git -C $root rev-parse --short HEAD]
set dirty [expr {[exec git -C $root status --porcelain -- lib tests] ne "" ? " with uncommitted changes in lib/ or tests/" : ""}]
set lines {}
lappend lines "# Round trip of the shipped ASAP7 Liberty files" ""
lappend lines "Every Liberty file below `\$FLOW_HOME/platforms/asap7/lib` was parsed, its tables\
    checked, written to build/roundtrip/ and parsed again, and the two trees were compared node by node.\
    Each file ran in a tclsh of its own, [dict get $options -jobs] at once."
lappend lines "This file is written by tests/roundtrip_all.tcl (`make roundtrip-all`)." ""
lappend lines "Run: `make roundtrip-all JOBS=$jobs` at commit $commit$dirty,\
    [clock format $start -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on [exec nproc] cores,\
    $wall s of wall time." ""
lappend lines "| Family | Files | Identical | MB read | Groups | Seconds (sum) |"
lappend lines "|---|---:|---:|---:|---:|---:|"
set total {names 0 identical 0 bytes 0 groups 0 seconds 0}
foreach key $order {
    if {![dict exists $table $key]} continue
    set row [dict get $table $key]
    lappend lines [format "| %s | %d | %d | %.1f | %d | %.1f |" $key [dict get $row names] \
        [dict get $row identical] [expr {[dict get $row bytes] / 1e6}] [dict get $row groups] \
        [dict get $row seconds]]
    dict for {field value} $row {
        dict set total $field [expr {[dict get $total $field] + $value}]
    }
}
lappend lines [format "| all | %d | %d | %.1f | %d | %.1f |" [dict get $total names] \
    [dict get $total identical] [expr {[dict get $total bytes] / 1e6}] [dict get $total groups] \
    [dict get $total seconds]] ""
lappend lines "Seconds are the wall time of each file's parse, table check, write (gzip where the name ends in .gz) and second parse, added up."
if {[llength $links]} {
    lappend lines "One name is a symbolic link, read through to its target: [join $links {, }]."
}
if {[llength $differing]} {
    lappend lines "" "Files whose trees differ: [join $differing {, }]."
}
if {[llength $failures]} {
    lappend lines "" "Files that failed:" ""
    foreach failure $failures {
        lappend lines "- $failure"
    }
}
applysigma::write_atomic [dict get $options -report] [join $lines \n]\n

puts "roundtrip: $identical of [llength $paths] files identical, [llength $failures] failed, $wall s"
puts "roundtrip: report in [dict get $options -report]"
exit [expr {$identical == [llength $paths] ? 0 : 1}]
