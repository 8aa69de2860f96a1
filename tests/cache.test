source [file join [file dirname [file normalize [info script]]] common.tcl]

# SCRIPT in its own interpreter with a time limit, so a pool that never
# drains fails the test instead of hanging it
proc isolated {script} {
    set child [interp create]
    interp limit $child time -seconds [expr {[clock seconds] + 60}]
    try {
        $child eval [list set ::auto_path $::auto_path]
        $child eval {package require applysigma}
        $child eval $script
    } finally {
        interp delete $child
    }
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# a resistor divider whose lower half is reached through a nested include
proc divider {name {deck {}}} {
    set dir [makeDirectory cache-[incr ::folders]-$name]
    if {$deck eq ""} {
        set deck $::divider
    }
    write [file join $dir deck.sp] $deck
    write [file join $dir part.cir] ".include \"inner.cir\"\n.subckt half a b g\nr1 a b 1k\nxlow b g low\n.ends\n"
    write [file join $dir inner.cir] ".subckt low p n\nr1 p n 1k\n.ends\n"
    return $dir
}

set divider {cache test divider
.include "part.cir"
v1 in 0 1
xdiv in out 0 half
.control
set num_threads=1
op
let vout = v(out)
print vout
quit
.endc
.end
}

set measure [list apply {{dir} {applysigma::deck::results $dir vout}}]

proc job {dir {reader {}}} {
    if {$reader eq ""} {
        set reader $::measure
    }
    dict create name [regsub {^cache-\d+-} [file tail $dir] {}] dir $dir deck deck.sp points 1 reader $reader
}

# one pool run of JOBS with the cache at FOLDER, as {status value runs hits},
# with SETUP run first in the same interpreter
proc cached {folder jobs {setup {}}} {
    isolated [list apply {{folder jobs setup} {
        eval $setup
        set status [catch {applysigma::pool::run cache $jobs -jobs 2 -cache $folder} value]
        set counts {runs 0 hits 0}
        if {[dict exists [applysigma::pool::counts] cache]} {
            set counts [dict get [applysigma::pool::counts] cache]
        }
        list $status $value [dict get $counts runs] [dict get $counts hits]
    }} $folder $jobs $setup]
}

proc logged {dir} {
    file exists [file join $dir ngspice.log]
}

# the key text of JOB, with the readers and templates under ROOT
proc key_text {job {root {}}} {
    isolated [list apply {{job root} {
        if {$root ne ""} {
            set applysigma::root $root
        }
        applysigma::cache::begin
        lindex [applysigma::cache::key $job] 1
    }} $job $root]
}

proc entries {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

test cache-hit-1 {the same deck twice runs ngspice once, the second is a hit without a log} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider hit]
    set first [cached $folder [list [job $dir]]]
    set second [cached $folder [list [job $dir]]]
    list $first $second [logged $dir] [slurp [file join $dir result.tcl]]
} -result [list {0 {hit {vout 0.5}} 1 0} {0 {hit {vout 0.5}} 0 1} 0 "set result {vout 0.5}\n"]

test cache-hit-2 {an entry is named by the sha256sum of its key.txt, which holds the key text} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider name]
    cached $folder [list [job $dir]]
    set entry [entries $folder]
    set sum [lindex [exec sha256sum [file join $folder $entry key.txt]] 0]
    list [expr {$sum eq $entry}] [expr {[slurp [file join $folder $entry key.txt]] eq [key_text [job $dir]]}] \
        [lsort [glob -tails -directory [file join $folder $entry] *]]
} -result {1 1 {key.txt result.tcl}}

test cache-miss-1 {one changed byte of the included netlist misses} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider netlist]
    cached $folder [list [job $dir]]
    set text [slurp [file join $dir part.cir]]
    write [file join $dir part.cir] [string map {{r1 a b 1k} {r1 a b 3k}} $text]
    list [cached $folder [list [job $dir]]] [logged $dir] [llength [entries $folder]]
} -result {{0 {netlist {vout 0.25}} 1 0} 1 2}

test cache-miss-2 {a changed deck text misses} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider deck]
    cached $folder [list [job $dir]]
    write [file join $dir deck.sp] [string map {{v1 in 0 1} {v1 in 0 2}} $::divider]
    list [cached $folder [list [job $dir]]] [logged $dir]
} -result {{0 {deck {vout 1.0}} 1 0} 1}

test cache-miss-3 {a file reached only through a nested include changes the key and misses} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider nested]
    set before [key_text [job $dir]]
    cached $folder [list [job $dir]]
    write [file join $dir inner.cir] ".subckt low p n\nr1 p n 3k\n.ends\n"
    set after [key_text [job $dir]]
    list [string match "*\nfile [file join $dir inner.cir] *" $before] [expr {$before ne $after}] \
        [cached $folder [list [job $dir]]]
} -result {1 1 {0 {nested {vout 0.75}} 1 0}}

test cache-miss-4 {a different reader misses} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider reader]
    cached $folder [list [job $dir]]
    cached $folder [list [job $dir [list apply {{dir} {dict get [applysigma::deck::results $dir vout] vout}}]]]
} -result {0 {reader 0.5} 1 0}

test cache-miss-5 {a changed byte of the readers or of any template changes the key} -body {
    set copy [makeDirectory cache-root]
    file mkdir [file join $copy lib applysigma]
    file copy -force [file join $::root lib applysigma deck.tcl] [file join $copy lib applysigma]
    file copy -force [file join $::root decks] $copy
    set job [job [divider root]]
    set keys [list [key_text $job $copy]]
    foreach path [list [file join $copy lib applysigma deck.tcl] [file join $copy decks pincap.sp]] {
        set channel [open $path a]
        puts -nonewline $channel " "
        close $channel
        lappend keys [key_text $job $copy]
    }
    list [llength [lsort -unique $keys]] [regexp -line {^readers [0-9a-f]{64}$} [lindex $keys 0]] \
        [regexp -line {^templates [0-9a-f]{64}$} [lindex $keys 0]]
} -result {3 1 1}

test cache-stale-1 {an entry whose key.txt differs is not used, and is replaced} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider stale]
    cached $folder [list [job $dir]]
    set entry [file join $folder [entries $folder]]
    set text [slurp [file join $entry key.txt]]
    write [file join $entry key.txt] [string map {{v1 in 0 1} {v1 in 0 2}} $text]
    write [file join $entry result.tcl] "set result {vout 9.0}\n"
    list [cached $folder [list [job $dir]]] [logged $dir] [expr {[slurp [file join $entry key.txt]] eq $text}] \
        [cached $folder [list [job $dir]]]
} -result {{0 {stale {vout 0.5}} 1 0} 1 1 {0 {stale {vout 0.5}} 0 1}}

test cache-stale-2 {a matching key.txt beside a garbled result.tcl fails the job} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider garbled]
    cached $folder [list [job $dir]]
    set entry [file join $folder [entries $folder]]
    write [file join $entry result.tcl] "set result \{vout"
    lassign [cached $folder [list [job $dir]]] status message
    list $status [string match "*garbled (*): cache-14: *result.tcl is not 'set result VALUE'*" $message]
} -result {1 1}

test cache-fail-1 {a failed job leaves no entry, and the next run runs it again} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider failed]
    set reader [list apply {{dir} {applysigma::deck::results $dir nothere}}]
    set first [cached $folder [list [job $dir $reader]]]
    set stored [entries $folder]
    file delete [file join $dir ngspice.log]
    set second [cached $folder [list [job $dir $reader]]]
    list [lindex $first 0] [string match "*deck-3: measurement nothere missing*" [lindex $first 1]] \
        [lrange $first 2 3] $stored [lrange $second 2 3] [logged $dir] [entries $folder]
} -result {1 1 {1 0} {} {1 0} 1 {}}

test cache-same-1 {two jobs of one key in one run run ngspice once and both get the result} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set shared [divider shared]
    set deck [string map [list {"part.cir"} "\"[file join $shared part.cir]\""] $::divider]
    set one [divider one $deck]
    set two [divider two $deck]
    list [cached $folder [list [job $one] [job $two]]] [logged $one] [logged $two] \
        [file exists [file join $two result.tcl]] [llength [entries $folder]]
} -result {{0 {one {vout 0.5} two {vout 0.5}} 1 1} 1 0 1 1}

test cache-same-2 {a job of the same key as a failed job fails with it and never runs} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set shared [divider shared]
    set deck [string map [list {"part.cir"} "\"[file join $shared part.cir]\""] $::divider]
    set one [divider one $deck]
    set two [divider two $deck]
    set reader [list apply {{dir} {applysigma::deck::results $dir nothere}}]
    lassign [cached $folder [list [job $one $reader] [job $two $reader]]] status message runs
    list $status $runs [logged $two] [entries $folder] \
        [string match "*2 of 2 cache jobs failed*two (*): pool-8: one, a job of the same key, failed: deck-3:*" \
            $message]
} -result {1 1 0 {} 1}

test cache-lock-1 {a lock of a dead process on this host is taken over and removed at the end} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider dead]
    set sum [isolated [list apply {{job} {
        applysigma::cache::begin
        lindex [applysigma::cache::key $job] 0
    }} [job $dir]]]
    set dead [exec sh -c {echo $$}]
    write [file join $folder $sum.lock] "[info hostname] $dead\n"
    list [cached $folder [list [job $dir]]] [regexp {^[0-9a-f]{64}$} [entries $folder]]
} -result {{0 {dead {vout 0.5}} 1 0} 1}

test cache-lock-2 {a lock of a live process makes the job wait while another job runs, then it takes the stored result} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set held [divider held]
    set free [divider free]
    set reader [list apply {{dir} {lappend ::order [regsub {^cache-\d+-} [file tail $dir] {}]; applysigma::deck::results $dir vout}}]
    set jobs [list [job $held $reader] [job $free $reader]]
    set sleeper [exec sleep 30 &]
    try {
        set result [isolated [list apply {{folder jobs sleeper} {
            set ::order {}
            applysigma::cache::begin
            set key [applysigma::cache::key [lindex $jobs 0]]
            set lock [applysigma::cache::lock_path $folder [lindex $key 0]]
            file mkdir $folder
            set channel [open $lock w]
            puts $channel "[info hostname] $sleeper"
            close $channel

            # the other process stores its result and lets go of the lock
            after 800 [list apply {{folder key lock} {
                applysigma::cache::store $folder $key {vout 7.0}
                file delete $lock
                lappend ::order unlocked
            }} $folder $key $lock]

            set start [clock milliseconds]
            set results [applysigma::pool::run cache $jobs -jobs 1 -cache $folder]
            list [lmap job $jobs {dict get $results [dict get $job name]}] $::order \
                [dict get [applysigma::pool::counts] cache] [expr {[clock milliseconds] - $start >= 800}]
        }} $folder $jobs $sleeper]]
    } finally {
        exec kill $sleeper
    }
    lassign $result values order counts waited
    list $values $order [dict get $counts runs] [dict get $counts hits] $waited [logged $held] [logged $free]
} -result {{{vout 7.0} {vout 0.5}} {free unlocked} 1 1 1 0 1}

test cache-missing-1 {a deck that includes a missing file fails its job with the file named} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider missing]
    file delete [file join $dir inner.cir]
    lassign [cached $folder [list [job $dir]]] status message
    list $status [string match "*missing (*): cache-11: *part.cir names [file join $dir inner.cir], which does not exist" \
        $message] [logged $dir] [entries $folder]
} -result {1 1 0 {}}

test cache-names-1 {the key names the file of .lib FILE SECTION, what it includes, and the pre_osdi file} -body {
    set dir [makeDirectory cache-names]
    write [file join $dir deck.sp] "names\n.LIB \"models.lib\" tt\n.control\npre_osdi [file join $dir bsim.osdi]\n.endc\n.end\n"
    write [file join $dir models.lib] ".lib tt\n.inc 'tt.inc'\n.endl tt\n"
    write [file join $dir tt.inc] "* typical\n"
    write [file join $dir bsim.osdi] "\x7fELF"
    set text [key_text [job $dir]]
    lmap name {models.lib tt.inc bsim.osdi tt} {
        regexp -line "^file [file join $dir $name] \[0-9a-f\]{64}$" $text
    }
} -result {1 1 1 0}

test cache-names-2 {a garbled include line fails} -body {
    set dir [makeDirectory cache-quote]
    write [file join $dir deck.sp] "quote\n.include \"part.cir\n.end\n"
    key_text [job $dir]
} -returnCodes error -match glob -result {cache-10: *deck.sp: cannot read the file name in '.include "part.cir'}

test cache-lock-3 {a lock that stays garbled past its wait fails the job} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider garbledlock]
    set setup {
        set applysigma::cache::garbled_polls 1
        applysigma::cache::begin
        set sum [lindex [applysigma::cache::key [lindex $jobs 0]] 0]
        file mkdir $folder
        close [open [applysigma::cache::lock_path $folder $sum] w]
    }
    lassign [cached $folder [list [job $dir]] $setup] status message
    list $status [string match "*garbledlock (*): pool-7: the lock *.lock holds '', not 'host pid'" $message] [logged $dir]
} -result {1 1 0}

test cache-lock-4 {a garbled lock that is gone before its wait ends lets the job run} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider brieflock]
    set setup {
        set applysigma::cache::garbled_polls 10
        applysigma::cache::begin
        set sum [lindex [applysigma::cache::key [lindex $jobs 0]] 0]
        file mkdir $folder
        set lock [applysigma::cache::lock_path $folder $sum]
        close [open $lock w]
        after 500 [list file delete $lock]
    }
    list [cached $folder [list [job $dir]] $setup] [logged $dir]
} -result {{0 {brieflock {vout 0.5}} 1 0} 1}

test cache-version-1 {an ngspice that prints no version line fails the job} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider version]
    lassign [cached $folder [list [job $dir]] {set applysigma::cache::version_command {echo garbled}}] status message
    list $status [string match "*version (*): cache-2: 'echo garbled' printed no ngspice-N line" $message]
} -result {1 1}

test cache-lock-5 {a live lock still held after its count of polls fails the job, naming the holder} -body {
    set folder [makeDirectory cache-store-[incr ::folders]]
    set dir [divider heldlock]
    set setup {
        set applysigma::cache::wait_polls 2
        set applysigma::cache::poll_ms 10
        applysigma::cache::begin
        set sum [lindex [applysigma::cache::key [lindex $jobs 0]] 0]
        file mkdir $folder
        set channel [open [applysigma::cache::lock_path $folder $sum] w]
        puts $channel "otherhost 1"
        close $channel
    }
    lassign [cached $folder [list [job $dir]] $setup] status message
    list $status [string match "*heldlock (*): pool-9: the lock *.lock of 'otherhost 1' was still held after 2 polls" $message] [logged $dir]
} -result {1 1 0}

test cache-program-1 {the key holds the digests of ngspice, its spinit and the code models spinit loads} -body {
    set dir [divider program]
    set text [key_text [job $dir]]
    set program [file normalize [lindex [auto_execok ngspice] 0]]
    list [regexp -line "^file [string map {. \\.} $program] \[0-9a-f\]{64}$" $text] \
        [regexp -line {^file \S+/spinit [0-9a-f]{64}$} $text] [regexp -line {^file \S+\.cm [0-9a-f]{64}$} $text]
} -result {1 1 1}

cleanupTests
