namespace eval applysigma::pool {
    namespace export run stats reset

    variable jobs 2
    variable launcher {}
    variable stats
    array set stats {}
    variable state
    array set state {}
    # name -> {cpu-s wall-s} of the last run's jobs
    variable times {}

    # ngspice in its own run folder, its CPU time taken from the shell's times
    variable script {
        cd "$1" || exit 90
        ngspice -n -b "$2" >ngspice.log.tmp 2>&1
        status=$?
        times >times.tmp
        mv ngspice.log.tmp ngspice.log
        mv times.tmp times.out
        exit $status
    }
}

# run JOBS (dicts with name, dir, deck, points and reader) on the pool and
# return a dict of name -> reader result; every failed job is named in the error
proc applysigma::pool::run {stage joblist} {
    variable jobs
    variable state
    variable times
    set times {}
    array unset state
    array set state [list queue $joblist running 0 done 0 failed 0 \
        left [llength $joblist] results {} errors {} stage $stage]

    while {$state(running) < $jobs && [llength $state(queue)]} {
        launch
    }
    while {$state(running) > 0} {
        vwait [namespace current]::state(running)
    }
    progress 1

    if {[llength $state(errors)]} {
        error "pool-1: $state(failed) of [llength $joblist] $stage jobs failed\n[join $state(errors) \n]"
    }
    return $state(results)
}

proc applysigma::pool::launch {} {
    variable state
    variable script
    variable launcher
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    set dir [dict get $job dir]
    file delete -force {*}[glob -nocomplain -directory $dir ngspice.log* times.* result.tcl*]
    set command [list {*}$launcher sh -c $script run $dir [dict get $job deck]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set job started [clock milliseconds]
    fileevent $channel readable [list [namespace current]::finish $channel $job]
    incr state(running)
}

proc applysigma::pool::finish {channel job} {
    variable state
    variable stats
    variable times
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set name [dict get $job name]
    set dir [dict get $job dir]

    set cpu [cpu_seconds $dir]
    dict set times $name [list $cpu [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]
    set stage $state(stage)
    foreach {key value} [list runs 1 points [dict get $job points] cpu [expr {$cpu eq "" ? 0 : $cpu}]] {
        set stats($stage,$key) [expr {[info exists stats($stage,$key)] ? $stats($stage,$key) + $value : $value}]
    }

    if {!$status} {
        set status [catch {{*}[dict get $job reader] $dir} message]
    }
    if {$status} {
        incr state(failed)
        lappend state(errors) "  $name ($dir): [lindex [split $message \n] 0]"
    } else {
        set temporary [file join $dir result.tcl.tmp]
        set out [open $temporary w]
        puts $out [list set result $message]
        close $out
        file rename -force $temporary [file join $dir result.tcl]
        dict set state(results) $name $message
        incr state(done)
    }
    incr state(left) -1
    progress 0
    if {[llength $state(queue)]} {
        launch
    }
    incr state(running) -1
}

proc applysigma::pool::cpu_seconds {dir} {
    set path [file join $dir times.out]
    if {![file readable $path]} {
        return {}
    }
    set lines [split [string trim [read [set channel [open $path]]]] \n]
    close $channel
    set total 0
    foreach part [lindex $lines end] {
        if {[regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds]} {
            set total [expr {$total + 60 * $minutes + $seconds}]
        }
    }
    return $total
}

# one line rewritten in place on a terminal, the final count elsewhere
proc applysigma::pool::progress {last} {
    variable state
    set terminal [expr {![catch {fconfigure stderr -mode}]}]
    if {!$terminal && !$last} {
        return
    }
    puts -nonewline stderr [format "\r%s: %d done, %d failed, %d left " \
        $state(stage) $state(done) $state(failed) $state(left)]
    if {$last} {
        puts stderr ""
    }
    flush stderr
}

proc applysigma::pool::stats {} {
    variable stats
    set lines {}
    foreach key [lsort [array names stats *,runs]] {
        set stage [lindex [split $key ,] 0]
        lappend lines [format "%-12s %6d decks %7d transients %9.1f cpu-s" $stage \
            $stats($stage,runs) $stats($stage,points) $stats($stage,cpu)]
    }
    return $lines
}

proc applysigma::pool::reset {} {
    variable stats
    array unset stats
}
