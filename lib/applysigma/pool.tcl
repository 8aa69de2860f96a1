namespace eval applysigma::pool {
    namespace export run stats counts reset

    # counts a stage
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
# return a dict of name -> reader result; every failed job is named in the error.
# -cache is the cache folder, empty for none; -launcher goes in front of
# the shell that starts ngspice.
proc applysigma::pool::run {stage joblist args} {
    variable state
    variable times
    set options [dict create -jobs 1 -cache {} -launcher {}]
    if {[llength $args] % 2} {
        fail pool-10 "run: options '$args' are not pairs of -jobs, -cache and -launcher"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail pool-11 "run: '$option' is not -jobs, -cache or -launcher"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    set cache [dict get $options -cache]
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
    if {$cache ne ""} {
        cache::begin
    }
    array unset state
    array set state [list queue $joblist running 0 waiting 0 done 0 failed 0 \
        left [llength $joblist] results {} errors {} stage $stage \
        leaders {} followers {} outcomes {} \
        cache $cache launcher [dict get $options -launcher]]

    # jobs are started here, never from the fileevent handler
    while {$state(running) > 0 || $state(waiting) > 0 || [llength $state(queue)]} {
        while {$state(running) < $jobs && [llength $state(queue)]} {
            start
        }
        if {$state(running) > 0 || $state(waiting) > 0} {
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
    set job [lindex $state(queue) 0]
    set state(queue) [lrange $state(queue) 1 end]
    if {$state(cache) ne ""} {
        set job [admit $job]
        if {$job eq ""} {
            return
        }
    }
    try {
        set dir [dict get $job dir]
        clear $dir
        set command [list {*}$state(launcher) sh -c $script run $dir [dict get $job deck]]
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
        if {[leads $job]} {
            settle [lindex [dict get $job key] 0] [list ok $value]
        }
    }
    incr state(running) -1
}

proc applysigma::pool::failed {job message trace} {
    variable state
    lappend state(errors) [dict get $job name] [dict get $job dir] $message $trace
    incr state(failed)
    incr state(left) -1
    if {[leads $job]} {
        settle [lindex [dict get $job key] 0] [list error $message]
    }
}

proc applysigma::pool::clear {dir} {
    file delete -force {*}[glob -nocomplain -directory $dir ngspice.log* times.* result.tcl*]
}

# cache

# job to run now, if any
proc applysigma::pool::admit {job} {
    variable state
    set cache $state(cache)
    if {![dict exists $job key]} {
        try {
            dict set job key [cache::key $job]
        } on error {message options} {
            failed $job $message [dict get $options -errorinfo]
            return {}
        }
        set sum [lindex [dict get $job key] 0]
        if {[dict exists $state(outcomes) $sum]} {
            take $job [dict get $state(outcomes) $sum]
            return {}
        }
        if {[dict exists $state(leaders) $sum]} {
            dict lappend state(followers) $sum $job
            return {}
        }
        dict set state(leaders) $sum [dict get $job name]
    }

    set key [dict get $job key]
    set sum [lindex $key 0]
    try {
        if {[cache::lookup $cache $key value]} {
            serve $job $value
            return {}
        }
        lassign [cache::acquire $cache $sum] lock holder
        if {$lock eq "held"} {
            # another process may have stored the result since the lookup
            if {[cache::lookup $cache $key value]} {
                serve $job $value
                return {}
            }
            return $job
        }

        # waits in polls
        dict incr job polls
        if {$lock ne "garbled"} {
            dict set job garbled 0
        } elseif {[dict get [dict incr job garbled] garbled] > $::applysigma::cache::garbled_polls} {
            fail pool-7 "the lock [cache::lock_path $cache $sum] holds '$holder', not 'host pid'"
        }
        if {[dict get $job polls] > $::applysigma::cache::wait_polls} {
            fail pool-9 "the lock [cache::lock_path $cache $sum] of '$holder' was still held after\
                $::applysigma::cache::wait_polls polls"
        }
        incr state(waiting)
        after $::applysigma::cache::poll_ms [list [namespace current]::resume $job]
    } on error {message options} {
        failed $job $message [dict get $options -errorinfo]
    }
    return {}
}

# waiting job requeued
proc applysigma::pool::resume {job} {
    variable state
    incr state(waiting) -1
    set state(queue) [linsert $state(queue) 0 $job]
    set state(running) $state(running)
}

proc applysigma::pool::leads {job} {
    variable state
    if {![dict exists $job key]} {
        return 0
    }
    set sum [lindex [dict get $job key] 0]
    return [expr {![dict exists $state(outcomes) $sum]
        && [dict get $state(leaders) $sum] eq [dict get $job name]}]
}

# outcome for followers
proc applysigma::pool::settle {sum outcome} {
    variable state
    dict set state(outcomes) $sum $outcome

    # A lock left behind only delays other processes until this one ends,
    # so failing to remove it is reported and the run goes on.
    if {[catch {cache::release $state(cache) $sum} message]} {
        puts stderr "pool: $message"
    }
    if {[dict exists $state(followers) $sum]} {
        set followers [dict get $state(followers) $sum]
        dict unset state(followers) $sum
        foreach job $followers {
            take $job $outcome
        }
    }
}

proc applysigma::pool::take {job outcome} {
    variable state
    lassign $outcome status value
    if {$status eq "ok"} {
        serve $job $value
        return
    }
    set sum [lindex [dict get $job key] 0]
    catch {fail pool-8 "[dict get $state(leaders) $sum], a job of the same key, failed:\
        [lindex [split $value \n] 0]"} message
    failed $job $message $message
}

# cache hit
proc applysigma::pool::serve {job value} {
    variable state
    set dir [dict get $job dir]
    try {
        clear $dir
        write_atomic [file join $dir result.tcl] "[list set result $value]\n"
    } on error {message options} {
        failed $job $message [dict get $options -errorinfo]
        return
    }
    dict set state(results) [dict get $job name] $value
    incr state(done)
    incr state(left) -1
    count $state(stage) hits 1
    if {[leads $job]} {
        settle [lindex [dict get $job key] 0] [list ok $value]
    }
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
    count $state(stage) runs 1 points [dict get $job points] cpu $cpu

    set value [{*}[dict get $job reader] $dir]
    write_atomic [file join $dir result.tcl] "[list set result $value]\n"
    if {[dict exists $job key]} {
        cache::store $state(cache) [dict get $job key] $value
    }
    return $value
}

# the children's user and system time, the second line of the shell's
# times; {} when the file is missing
proc applysigma::pool::cpu_seconds {dir} {
    set path [file join $dir times.out]
    if {![file exists $path]} {
        return {}
    }
    set lines [split [string trim [read_text $path]] \n]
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

proc applysigma::pool::count {stage args} {
    variable stats
    if {![dict exists $stats $stage]} {
        dict set stats $stage {runs 0 points 0 cpu 0.0 hits 0}
    }
    foreach {key value} $args {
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
        lappend lines [format "%-12s %6d decks %7d transients %9.1f cpu-s %6d hits" $stage \
            [dict get $counts runs] [dict get $counts points] [dict get $counts cpu] \
            [dict get $counts hits]]
    }
    return $lines
}

# counts a stage
proc applysigma::pool::counts {} {
    variable stats
    return $stats
}

proc applysigma::pool::reset {} {
    variable stats
    set stats {}
}
