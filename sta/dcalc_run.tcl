# tclsh sta/dcalc_run.tcl ?-build DIR? ?-copies DIR?
set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root lib]]
package require applysigma

proc stop {message} {
    puts stderr "dcalc: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path rb]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# log tail
proc tail {path {count 20}} {
    if {![file exists $path]} {
        return "(no $path)"
    }
    join [lrange [split [string trimright [slurp $path]] \n] end-[expr {$count - 1}] end] \n
}

# options
set build [file join $root build dcalc]
set copies ""
if {[llength $argv] % 2} {
    stop "usage: tclsh sta/dcalc_run.tcl ?-build DIR? ?-copies DIR?"
}
foreach {option value} $argv {
    switch -exact -- $option {
        -build {set build [file normalize $value]}
        -copies {set copies [file normalize $value]}
        default {stop "unknown option '$option', expected -build or -copies"}
    }
}
set names {
    asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
}

# tools
foreach tool {yosys sta diff} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not on PATH"
    }
}

# shipped files
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    stop "FLOW_HOME is not set"
}
set kit [file normalize [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]]
set shipped [lmap name $names {file join $kit $name}]
foreach path $shipped {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}

# copies
file mkdir $build
if {$copies eq ""} {
    set copies [file join $build copy]
    foreach path $shipped {
        set target [file join $copies [file tail $path]]
        file delete $target
        if {[catch {applysigma::liberty::write_file [applysigma::liberty::parse_file $path] $target} message]} {
            stop "round trip of [file tail $path]: $message"
        }
    }
}
if {$copies eq $kit} {
    stop "the copies folder is the kit's own $kit"
}
set copied [lmap name $names {file join $copies $name}]
foreach path $copied {
    if {![file readable $path] || [file size $path] == 0} {
        stop "missing or empty copy $path"
    }
}

# mapping
# TMPDIR is set short because abc hangs where it is long.
cd $root
set netlist [file join $build cmp4.v]
set log [file join $build yosys.log]
file delete $netlist $log
set ::env(LIBERTY) $shipped
set ::env(OUT) $netlist
set ::env(TMPDIR) /tmp
if {[catch {exec yosys -q -l $log -c designs/dcalc_map.tcl >& [file join $build yosys.out]} message]} {
    stop "yosys failed: $message\n[tail $log]"
}
if {[regexp -nocase -line {^.*((^|[^_])error|assert).*$} [slurp $log] line]} {
    stop "yosys or abc reported an error: $line"
}
if {![file exists $netlist] || [file size $netlist] == 0} {
    stop "no mapped netlist $netlist"
}
if {![regexp {\m\w+_ASAP7_75t_R\M} [slurp $netlist]]} {
    stop "$netlist holds no ASAP7 cell"
}

# timing
proc dcalc {label libraries written} {
    global build netlist root
    set report [file join $build $label.txt]
    set log [file join $build $label.log]
    file delete $report $log {*}$written
    set ::env(DCALC_LIBERTY) $libraries
    set ::env(DCALC_WRITTEN) $written
    set ::env(DCALC_NETLIST) $netlist
    set ::env(DCALC_TOP) cmp4
    set ::env(DCALC_REPORT) $report
    if {[catch {exec sta -no_init -no_splash -exit [file join $root sta dcalc.tcl] >& $log} message]} {
        stop "sta on the $label files failed: $message\n[tail $log]"
    }
    set output [slurp $log]
    if {![regexp {dcalc: (\d+) instances, (\d+) arcs, (\d+) arc sets, (\d+) delays} $output \
            -> instances arcs sets delays]} {
        stop "sta on the $label files printed no summary\n[tail $log]"
    }
    if {$arcs == 0} {
        stop "no arc reported on the $label files"
    }
    if {![file exists $report] || [file size $report] == 0} {
        stop "empty report $report"
    }
    # warnings by number, since their text holds the path and line
    set warnings {}
    foreach number [regexp -all -inline -line {^Warning:? \d+} $output] {
        dict incr warnings $number
    }
    return [dict create instances $instances arcs $arcs sets $sets delays $delays \
        warnings [lsort -stride 2 $warnings] report $report]
}

set stems [lmap name $names {file rootname [file rootname $name]}]
set shippedWritten [lmap stem $stems {file join $build shipped_$stem.lib}]
set copiedWritten [lmap stem $stems {file join $build copy_$stem.lib}]
set first [dcalc shipped $shipped $shippedWritten]
set second [dcalc copies $copied $copiedWritten]
puts "dcalc: OpenSTA warnings on reading: shipped {[dict get $first warnings]},\
    copies {[dict get $second warnings]}"
if {[dict get $first warnings] ne [dict get $second warnings]} {
    stop "OpenSTA warns differently on the shipped files and on the copies"
}

# two texts, byte for byte
proc compare {what before after} {
    set old [slurp $before]
    set new [slurp $after]
    if {$old eq $new} {
        return $old
    }
    set line 1
    foreach oldLine [split $old \n] newLine [split $new \n] {
        if {$oldLine ne $newLine} break
        incr line
    }
    catch {exec diff -u --label [file tail $before] --label [file tail $after] $before $after} difference
    stop [join [list "$what texts differ, first at line $line" \
        "[file tail $before]: $oldLine" "[file tail $after]: $newLine" \
        {*}[lrange [split $difference \n] 0 39]] \n]
}

# report_dcalc
set text [compare report_dcalc [dict get $first report] [dict get $second report]]
puts "dcalc: [dict get $first instances] instances, [dict get $first arcs] arcs\
    ([dict get $first sets] arc sets, [dict get $first delays] delays),\
    report_dcalc texts identical ([string length $text] bytes)"

# write_liberty
foreach path [concat $shippedWritten $copiedWritten] {
    if {![file exists $path] || [file size $path] == 0} {
        stop "write_liberty left no text in $path"
    }
    if {![regexp -line {^\s*cell\s*\(} [slurp $path]]} {
        stop "$path holds no cell group"
    }
}
set cells 0
set bytes 0
foreach before $shippedWritten after $copiedWritten {
    set text [compare write_liberty $before $after]
    incr cells [regexp -all -line {^\s*cell\s*\(} $text]
    incr bytes [string length $text]
}
puts "dcalc: write_liberty texts identical for [llength $stems] libraries\
    ($cells cells, $bytes bytes)"
