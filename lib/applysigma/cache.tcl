namespace eval applysigma::cache {
    namespace export begin key lookup store acquire release

    variable version_command {ngspice -v}
    variable ngspice {}
    variable poll_ms 200
    # polls of an empty lock, and of a held one
    variable garbled_polls 50
    variable wait_polls 30000
    variable asides 0

    # kept for one pool run
    variable digests {}
    variable named {}
    variable templates {}
}

proc applysigma::cache::begin {} {
    variable digests {}
    variable named {}
    variable templates {}
}

# ngspice version
# The first line of ngspice -v is a row of asterisks, so the line that
# names the release is taken.
proc applysigma::cache::ngspice_version {} {
    variable ngspice
    variable version_command
    if {$ngspice ne ""} {
        return $ngspice
    }
    if {[catch {exec {*}$version_command 2>@1} output]} {
        fail cache-1 "cannot run '$version_command': [lindex [split $output \n] 0]"
    }
    if {![regexp -line {^.*\mngspice-\S+.*$} $output line]} {
        fail cache-2 "'$version_command' printed no ngspice-N line"
    }
    set ngspice [string trim $line]
    return $ngspice
}

# program, spinit and code models
proc applysigma::cache::program_files {} {
    set program [lindex [auto_execok ngspice] 0]
    if {$program eq "" || ![file isfile $program]} {
        fail cache-16 "ngspice is not on PATH"
    }
    set program [file normalize $program]
    set result [list $program]
    set spinit [file join [file dirname [file dirname $program]] share ngspice scripts spinit]
    if {![file isfile $spinit]} {
        return $result
    }
    lappend result $spinit
    set text [read_text $spinit]
    foreach {- path} [regexp -all -inline -line {^\s*codemodel\s+(\S+)\s*$} $text] {
        if {![file isfile $path]} {
            fail cache-17 "$spinit loads $path, which does not exist"
        }
        lappend result $path
    }
    return $result
}

# file digests
proc applysigma::cache::digest {paths} {
    variable digests
    set missing {}
    foreach path [lsort -unique $paths] {
        if {![dict exists $digests $path]} {
            lappend missing $path
        }
    }
    if {[llength $missing]} {
        if {[catch {exec sha256sum -- {*}$missing 2>@1} output]} {
            fail cache-3 "sha256sum: [lindex [split $output \n] 0]"
        }
        set lines [split [string trimright $output \n] \n]
        if {[llength $lines] != [llength $missing]} {
            fail cache-4 "sha256sum printed [llength $lines] lines for [llength $missing] files"
        }
        foreach path $missing line $lines {
            if {![regexp {^\\?([0-9a-f]{64}) } $line -> sum]} {
                fail cache-5 "sha256sum printed '$line' for $path"
            }
            dict set digests $path $sum
        }
    }
    return [lmap path $paths {dict get $digests $path}]
}

# digest of a byte string
proc applysigma::cache::hash {bytes} {
    if {[catch {open |[list sha256sum] r+} channel]} {
        fail cache-6 "cannot run sha256sum: $channel"
    }
    try {
        fconfigure $channel -translation binary
        puts -nonewline $channel $bytes
        chan close $channel write
        set output [read $channel]
    } finally {
        set status [catch {close $channel} message]
    }
    if {$status || ![regexp {^([0-9a-f]{64}) } $output -> sum]} {
        fail cache-7 "sha256sum of the key text failed: [lindex [split "$message$output" \n] 0]"
    }
    return $sum
}

# template version
proc applysigma::cache::template_version {} {
    variable templates
    if {$templates ne ""} {
        return $templates
    }
    set paths [lsort [glob -nocomplain -types f -directory [file join $::applysigma::root decks] *]]
    if {![llength $paths]} {
        fail cache-8 "no templates in [file join $::applysigma::root decks]"
    }
    set lines [lmap path $paths sum [digest $paths] {string cat "$sum  " [file tail $path]}]
    set templates [hash [encoding convertto utf-8 "[join $lines \n]\n"]]
    return $templates
}

# files named by one SPICE text
# Only a .lib line with a section names a file, because a .lib line
# without one opens a section inside a library file.
proc applysigma::cache::names {path text} {
    set dir [file dirname $path]
    set result {}
    set pattern {^[ \t]*(\.include|\.inc|\.lib|pre_osdi)[ \t]+([^\n]*)$}
    foreach {line word rest} [regexp -all -inline -line -nocase $pattern $text] {
        set rest [string trim $rest]
        if {[regexp {^"([^"]*)"(.*)$} $rest -> file after]
                || [regexp {^'([^']*)'(.*)$} $rest -> file after]
                || [regexp {^([^"'\s]\S*)(.*)$} $rest -> file after]} {
            if {$file eq ""} {
                fail cache-9 "$path: empty file name in '[string trim $line]'"
            }
        } else {
            fail cache-10 "$path: cannot read the file name in '[string trim $line]'"
        }
        set word [string tolower $word]
        if {$word eq ".lib" && [string trim $after] eq ""} {
            continue
        }
        set kind [expr {$word eq "pre_osdi" ? "binary" : "text"}]
        lappend result $kind [file normalize [file join $dir $file]]
    }
    return $result
}

# files a deck reads
proc applysigma::cache::files {deck text} {
    variable named
    set result {}
    set seen [dict create]
    set queue [list $deck]
    while {[llength $queue]} {
        set from [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$from eq $deck} {
            set pairs [names $deck $text]
        } elseif {[dict exists $named $from]} {
            set pairs [dict get $named $from]
        } else {
            set pairs [names $from [read_text $from]]
            dict set named $from $pairs
        }
        foreach {kind path} $pairs {
            if {[dict exists $seen $path]} {
                continue
            }
            dict set seen $path 1
            if {![file isfile $path]} {
                fail cache-11 "$from names $path, which does not exist"
            }
            lappend result $path
            if {$kind eq "text"} {
                lappend queue $path
            }
        }
    }
    return $result
}

# job key
proc applysigma::cache::key {job} {
    set dir [file normalize [dict get $job dir]]
    set deck [file join $dir [dict get $job deck]]
    if {![file isfile $deck]} {
        fail cache-12 "the deck $deck does not exist"
    }
    set bytes [read_text $deck binary]

    set readers [file join $::applysigma::root lib applysigma deck.tcl]
    set files [concat [program_files] [files $deck [encoding convertfrom utf-8 $bytes]]]
    set sums [digest [list $readers {*}$files]]

    set reader [string map [list \\ \\\\ \n \\n] [dict get $job reader]]
    set lines [list "ngspice [ngspice_version]" "reader $reader" \
        "readers [lindex $sums 0]" "templates [template_version]"]
    foreach path $files sum [lrange $sums 1 end] {
        lappend lines "file $path $sum"
    }
    lappend lines deck
    set text "[encoding convertto utf-8 [join $lines \n]]\n$bytes"
    return [list [hash $text] $text]
}

# stored result
proc applysigma::cache::lookup {folder key valueVar} {
    upvar 1 $valueVar value
    lassign $key sum text
    set entry [file join $folder $sum]
    set path [file join $entry key.txt]
    if {![file isfile $path]} {
        return 0
    }
    if {[read_text $path binary] ne $text} {
        return 0
    }

    # result.tcl is written before key.txt, so a matching key without it
    # means the entry was damaged
    set path [file join $entry result.tcl]
    if {![file isfile $path]} {
        fail cache-13 "$entry has a matching key.txt and no result.tcl, delete the entry"
    }
    set content [read_text $path]
    if {[catch {llength $content} count] || $count != 3 || [lrange $content 0 1] ne {set result}} {
        fail cache-14 "$path is not 'set result VALUE', delete the entry"
    }
    set value [lindex $content 2]
    return 1
}

proc applysigma::cache::store {folder key value} {
    lassign $key sum text
    set entry [file join $folder $sum]
    write_atomic [file join $entry result.tcl] "[list set result $value]\n"
    write_atomic [file join $entry key.txt] $text binary
    return $entry
}

# lock
proc applysigma::cache::lock_path {folder sum} {
    return [file join $folder $sum.lock]
}

proc applysigma::cache::owner {} {
    return "[info hostname] [pid]"
}

proc applysigma::cache::alive {number} {
    if {[file isdirectory /proc/self]} {
        return [file isdirectory /proc/$number]
    }
    if {[catch {exec kill -0 $number} message]} {
        return [string match -nocase "*not permitted*" $message]
    }
    return 1
}

# one try at a lock
# A lock of this process is one that an earlier run left behind, because
# jobs of one key share a run and a run holds a lock until its job ends.
proc applysigma::cache::acquire {folder sum} {
    file mkdir $folder
    set path [lock_path $folder $sum]
    set holder {}
    for {set try 0} {$try < 3} {incr try} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel options]} {
            puts $channel [owner]
            close $channel
            return held
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            fail cache-15 "cannot create the lock $path: $channel"
        }
        if {[catch {open $path} channel]} {
            continue
        }
        set holder [string trim [read $channel]]
        close $channel
        if {![regexp {^(\S+) ([0-9]+)$} $holder -> host number]} {
            return [list garbled $holder]
        }
        if {$host ne [info hostname] || ($number != [pid] && [alive $number])} {
            return [list wait $holder]
        }
        take_over $path $holder
    }
    return [list wait $holder]
}

# A stale lock is moved aside before it is deleted, so two processes that
# both found it stale cannot delete a lock that one of them made since.
proc applysigma::cache::take_over {path holder} {
    variable asides
    set aside [format "%s.%s.%d.%d.stale" $path [info hostname] [pid] [incr asides]]
    if {[catch {file rename -- $path $aside}]} {
        return
    }
    set channel [open $aside]
    set moved [string trim [read $channel]]
    close $channel
    if {$moved eq $holder || [catch {file rename -- $aside $path}]} {
        file delete -- $aside
    }
}

proc applysigma::cache::release {folder sum} {
    set path [lock_path $folder $sum]
    if {[catch {open $path} channel]} {
        return
    }
    set holder [string trim [read $channel]]
    close $channel
    if {$holder eq [owner]} {
        file delete -- $path
    }
}
