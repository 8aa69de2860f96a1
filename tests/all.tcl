# runs every tests/*.test in its own tclsh and adds up the totals
# tcltest alone leaves the exit code at zero, so the sum decides it here

set testdir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach file [lsort [glob -directory $testdir *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        puts "$name: no tcltest totals, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$status && !$fail} {
        puts "$name: exited with an error after its tests, counted as one failure"
        incr failed
    }
}

puts "$skipped skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
