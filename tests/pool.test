source [file join [file dirname [file normalize [info script]]] common.tcl]

test cpu-1 {CPU seconds are the children's user and system time of the shell} -body {
    set dir [makeDirectory pool-cpu]
    set channel [open [file join $dir times.out] w]
    puts $channel "0m0.010s 0m0.002s\n1m2.500s 0m0.500s"
    close $channel
    applysigma::pool::cpu_seconds $dir
} -result 63.0

test cpu-2 {a job with no times file has no CPU figure, not zero} -body {
    applysigma::pool::cpu_seconds [makeDirectory pool-none]
} -result {}

test run-1 {a failed job is named and gets no value} -body {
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

cleanupTests
