namespace eval applysigma::pool {
    namespace export run stats reset

    variable jobs 2
    variable launcher {}
    # stage -> dict of runs, points and cpu
    variable stats {}
    variable state
    array set state {}
    # name -> {cpu-s wall-s} of the last run's jobs
    variable times {}

    # ngspice in its own run folder, its CPU time taken from the shell's times
    variable script {
        cd "$1" || exit 90
        ngspice -n -b "$2" >ngspice.log 2>&1
        status=$?
        times >times.out
        exit $status
    }
}

# run JOBS (dicts with name, dir, deck, points and reader) on the pool and
# return a dict of name -> reader result; every failed job is named in the error
proc applysigma::pool::run {stage joblist} {
    variable jobs
    variable state
    variable times
    if {![regexp {^[1-9][0-9]*$} $jobs]} {
        fail pool-2 "jobs is '$jobs', not a positive integer"
    }
    foreach job $joblist {
        foreach key {name dir deck points reader} {
            if {![dict exists $job $key]} {
                fail pool-3 "a $stage job has no $key: $job"
            }
        }
    }

    set times {}
    array unset state
    array set state [list queue $joblist running 0 done 0 failed 0 \
        left [llength $joblist] results {} errors {} stage $stage]

    # jobs are started here, never from the fileevent handler
    while {$state(running) > 0 || [llength $state(queue)]} {
        while {$state(running) < $jobs && [llength $state(queue)]} {
            start
        }
        if {$state(running) > 0} {
            vwait [namespace current]::state(running)
            progress 0
        }
    }
    progress 1

    if {[llength $state(errors)]} {
        set lines {}
        set traces {}
        foreach {name dir message trace} $state(errors) {
            lappend lines "  $name ($dir): [lindex [split $message \n] 0]"
            lappend traces "$name ($dir):\n$trace"
        }
        catch {fail pool-1 "$state(failed) of [llength $joblist] $stage jobs failed\n[join $lines \n]"} \
            message options
        dict set options -errorinfo [join [list $message {*}$traces] \n\n]
        return -options $options $message
    }
    return $state(results)
}

# one job started
proc applysigma::pool::start {} {
    variable state
    variable script
    variable launcher
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    try {
        set dir [dict get $job dir]
        file delete -force {*}[glob -nocomplain -directory $dir ngspice.log* times.* result.tcl*]
        set command [list {*}$launcher sh -c $script run $dir [dict get $job deck]]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set job started [clock milliseconds]
        fileevent $channel readable [list [namespace current]::finish $channel $job]
        incr state(running)
    } on error {message options} {
        if {[info exists channel]} {
            catch {close $channel}
        }
        failed $job $message [dict get $options -errorinfo]
    }
}

# fileevent handler
# every error is caught and fails the job, as one that escaped would leave
# state(running) up and vwait waiting for good
proc applysigma::pool::finish {channel job} {
    variable state
    if {![catch {read $channel; eof $channel} ended] && !$ended} {
        return
    }
    if {[catch {collect $channel $job} value options]} {
        catch {fconfigure $channel -blocking 1}
        catch {close $channel}
        failed $job $value [dict get $options -errorinfo]
    } else {
        dict set state(results) [dict get $job name] $value
        incr state(done)
        incr state(left) -1
    }
    incr state(running) -1
}

proc applysigma::pool::failed {job message trace} {
    variable state
    lappend state(errors) [dict get $job name] [dict get $job dir] $message $trace
    incr state(failed)
    incr state(left) -1
}

# ended job
proc applysigma::pool::collect {channel job} {
    variable state
    variable times
    set name [dict get $job name]
    set dir [dict get $job dir]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        fail pool-4 "[lindex [split $message \n] 0], see [file join $dir ngspice.log]"
    }

    set cpu [cpu_seconds $dir]
    if {$cpu eq ""} {
        fail pool-5 "no CPU figure, [file join $dir times.out] is missing"
    }
    dict set times $name [list $cpu [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]]
    count $state(stage) [dict get $job points] $cpu

    set value [{*}[dict get $job reader] $dir]
    write_atomic [file join $dir result.tcl] "[list set result $value]\n"
    return $value
}

# the children's user and system time, the second line of the shell's
# times; {} when the file is missing
proc applysigma::pool::cpu_seconds {dir} {
    set path [file join $dir times.out]
    if {![file exists $path]} {
        return {}
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set pattern {^(\d+)m(\d+(?:\.\d+)?)s\s+(\d+)m(\d+(?:\.\d+)?)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 1] -> userMinutes userSeconds \
            systemMinutes systemSeconds]} {
        fail pool-6 "$path: cannot read the CPU times in '[join $lines { / }]'"
    }

    # scan, so a leading zero is never read as octal
    scan "$userMinutes $userSeconds $systemMinutes $systemSeconds" "%d %f %d %f" \
        userMinutes userSeconds systemMinutes systemSeconds
    return [expr {60 * ($userMinutes + $systemMinutes) + $userSeconds + $systemSeconds}]
}

proc applysigma::pool::count {stage points cpu} {
    variable stats
    if {![dict exists $stats $stage]} {
        dict set stats $stage {runs 0 points 0 cpu 0.0}
    }
    foreach {key value} [list runs 1 points $points cpu $cpu] {
        dict set stats $stage $key [expr {[dict get $stats $stage $key] + $value}]
    }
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
    foreach stage [lsort [dict keys $stats]] {
        set counts [dict get $stats $stage]
        lappend lines [format "%-12s %6d decks %7d transients %9.1f cpu-s" $stage \
            [dict get $counts runs] [dict get $counts points] [dict get $counts cpu]]
    }
    return $lines
}

proc applysigma::pool::reset {} {
    variable stats
    set stats {}
}
