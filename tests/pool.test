source [file join [file dirname [file normalize [info script]]] common.tcl]

# a stand-in ngspice that prints one measurement
set bin [makeDirectory pool-bin]
makeFile "#!/bin/sh\necho 'v = 1.5'" ngspice $bin
file attributes [file join $bin ngspice] -permissions 0755

# SCRIPT in its own interpreter with a time limit, so a pool that never
# drains fails the test instead of hanging it
proc isolated {script} {
    set child [interp create]
    interp limit $child time -seconds [expr {[clock seconds] + 30}]
    try {
        $child eval [list set ::auto_path $::auto_path]
        $child eval {package require applysigma}
        $child eval $script
    } finally {
        interp delete $child
    }
}

# a job for each of NAMES on the stand-in, with the shell command AFTER run in
# the job's folder once its run script ends, then THEN in the same interpreter
proc pool {stage names after reader {then {}}} {
    set jobs {}
    foreach name $names {
        set dir [makeDirectory pool-[incr ::folders]-$name]
        lappend jobs [dict create name $name dir $dir deck $name.sp points 3 reader $reader]
    }
    set launcher [list env PATH=$::bin:$::env(PATH) \
        sh -c "\"\$@\"; status=\$?; cd \"\$5\" && $after; exit \$status" launch]
    isolated [list apply {{launcher stage jobs then} {
        set result [applysigma::pool::run $stage $jobs -jobs 2 -launcher $launcher]
        if {$then ne ""} {
            set result [uplevel #0 $then]
        }
        return $result
    }} $launcher $stage $jobs $then]
}

set measure [list apply {{dir} {applysigma::deck::results $dir v}}]

test pool-cpu-1 {CPU seconds are the children's user and system time of the shell} -body {
    set dir [makeDirectory pool-cpu]
    makeFile "0m0.010s 0m0.002s\n1m2.500s 0m0.500s" times.out $dir
    applysigma::pool::cpu_seconds $dir
} -result 63.0

test pool-cpu-2 {a job with no times file has no CPU figure, not zero} -body {
    applysigma::pool::cpu_seconds [makeDirectory pool-none]
} -result {}

test pool-cpu-3 {a garbled times line fails} -body {
    set dir [makeDirectory pool-garbled]
    makeFile "0m0.010s 0m0.002s\n1m2.500s garbled" times.out $dir
    applysigma::pool::cpu_seconds $dir
} -returnCodes error -match glob -result {pool-6: *times.out: cannot read the CPU times in *garbled*}

test pool-cpu-4 {a times file cut to one line fails} -body {
    set dir [makeDirectory pool-short]
    makeFile "0m0.010s 0m0.002s" times.out $dir
    applysigma::pool::cpu_seconds $dir
} -returnCodes error -match glob -result {pool-6: *}

test pool-run-1 {a failed job is named and gets no value} -body {
    set dir [makeDirectory pool-fail]
    set channel [open [file join $dir bad.sp] w]
    puts $channel "bad deck\nthis is not spice\n.end"
    close $channel
    set job [dict create name bad dir $dir deck bad.sp points 1 \
        reader [list apply {{dir} {applysigma::deck::results $dir {x}}}]]
    list [catch {applysigma::pool::run unit [list $job]} message] \
        [string match "pool-1: 1 of 1 unit jobs failed*bad*" $message] \
        [file exists [file join $dir result.tcl]]
} -result {1 1 0}

test pool-run-2 {a good job leaves its log, times and result, and no other file} -body {
    set result [pool good good : $measure]
    set dir [file join [temporaryDirectory] pool-$::folders-good]
    list $result [lsort [glob -tails -directory $dir *]] [viewFile result.tcl $dir]
} -result {{good {v 1.5}} {ngspice.log result.tcl times.out} {set result {v 1.5}}}

test pool-run-3 {a reader that raises fails the stage with its errorInfo} -body {
    list [catch {pool raise raise : {apply {{dir} {expr {1 / 0}}}}} message options] \
        [string match "pool-1: 1 of 1 raise jobs failed\n  raise (*): divide by zero" $message] \
        [string match "*raise (*):\ndivide by zero*expr {1 / 0}*" [dict get $options -errorinfo]]
} -result {1 1 1}

# a folder in the way of result.tcl would take the file inside it, so the
# reader puts a plain file where the job's folder was
test pool-run-4 {a result that cannot be written fails its job, and the other job still ends} -body {
    set reader {apply {{dir} {
        if {[string match *-blocked $dir]} {
            file delete -force $dir
            close [open $dir w]
        }
        return 1.5
    }}}
    list [catch {pool blocked {blocked clear} : $reader} message] \
        [string match "pool-1: 1 of 2 blocked jobs failed\n  blocked (*): *" $message] \
        [file exists [file join [temporaryDirectory] pool-$::folders-clear result.tcl]]
} -result {1 1 1}

test pool-run-5 {a job with no times file fails, never counts zero CPU} -body {
    list [catch {pool missing missing {rm times.out} $measure} message] \
        [string match "pool-1: 1 of 1 missing jobs failed\n  missing (*): pool-5: no CPU figure*" $message]
} -result {1 1}

test pool-run-6 {a job with a garbled times file fails} -body {
    list [catch {pool garbled garbled {echo garbled >times.out} $measure} message] \
        [string match "*garbled (*): pool-6: *" $message]
} -result {1 1}

test pool-run-7 {a run that exits with an error fails its job} -body {
    list [catch {pool exit exit {exit 7} $measure} message] \
        [string match "*exit (*): pool-4: child process exited abnormally, see *ngspice.log" $message]
} -result {1 1}

test pool-run-8 {jobs that cannot be started fail and the pool still ends} -body {
    set jobs [lmap name {a b} {
        dict create name $name dir [makeDirectory pool-start-$name] deck $name.sp points 1 reader list
    }]
    isolated [list apply {{jobs} {
        catch {applysigma::pool::run start $jobs -launcher [list /nonexistent/launcher]} message
        return $message
    }} $jobs]
} -match glob -result "pool-1: 2 of 2 start jobs failed\n  a (*): couldn't execute*\n  b (*): couldn't execute*"

test pool-run-9 {a job with no reader is refused before anything runs} -body {
    isolated [list applysigma::pool::run unit [list [dict create name a dir [makeDirectory pool-reader] \
        deck a.sp points 1]]]
} -returnCodes error -match glob -result {pool-3: a unit job has no reader: *}

test pool-jobs-1 {the pool refuses a job count of 0 or x, and takes 1} -body {
    lmap jobs {0 x 1} {
        isolated [list apply {{jobs} {
            catch {applysigma::pool::run none {} -jobs $jobs} message
            return $message
        }} $jobs]
    }
} -result {{pool-2: jobs is '0', not a positive integer} {pool-2: jobs is 'x', not a positive integer} {}}

test pool-options-1 {an unknown option or one without its value is refused} -body {
    list [catch {applysigma::pool::run none {} -job 2} a] $a [catch {applysigma::pool::run none {} -jobs} b] $b
} -result {1 {pool-11: run: '-job' is not -jobs, -cache or -launcher} 1 {pool-10: run: options '-jobs' are not pairs of -jobs, -cache and -launcher}}

test pool-stats-1 {a stage name with spaces, slashes and a comma is printed whole} -body {
    pool {tt_0p70v_25c/pin cap A,B} {a b} : $measure {applysigma::pool::stats}
} -match glob -result {{tt_0p70v_25c/pin cap A,B      2 decks       6 transients       *.* cpu-s      0 hits}}

cleanupTests
