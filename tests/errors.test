source [file join [file dirname [file normalize [info script]]] common.tcl]

# ids also travel as data through the Liberty parser's reporting, so every
# id of a package prefix is collected, not only those after fail
set prefixes [list cli applysigma {*}[lmap file [glob -tails -directory \
    [file join $::root lib applysigma] *.tcl] {file rootname $file}]]
set pattern "\\m(?:[join $prefixes |])-\\d+\\M"

# every error of the package and the command line, as {file id}
proc error_sites {} {
    set sites {}
    set bare {}
    foreach path [concat [glob -directory [file join $::root lib applysigma] *.tcl] \
            [list [file join $::root bin applysigma]]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach id [regexp -all -inline $::pattern $text] {
            lappend sites [list [file tail $path] $id]
        }
        foreach line [split $text \n] {
            if {[regexp {^\s*#} $line]} continue
            if {[regexp {(^|[\[;\x7b]\s*|^\s*)error\s} $line]} {
                lappend bare "[file tail $path]: [string trim $line]"
            }
        }
    }
    return [list $sites $bare]
}

test errors-ids-1 {no two error calls share an id} -body {
    lassign [error_sites] sites
    set seen {}
    set repeated {}
    foreach site $sites {
        lassign $site file id
        if {[dict exists $seen $id]} {
            lappend repeated "$id in [dict get $seen $id] and $file"
        }
        dict set seen $id $file
    }
    list [expr {[llength $sites] > 100}] $repeated
} -result {1 {}}

test errors-ids-2 {no error is raised without an id} -body {
    lindex [error_sites] 1
} -result {}

test errors-ids-3 {the scan finds a repeated id and a bare error} -body {
    set dir [makeDirectory errors-scan]
    set saved $::root
    set ::root $dir
    file mkdir [file join $dir lib applysigma] [file join $dir bin]
    set channel [open [file join $dir lib applysigma one.tcl] w]
    puts $channel "proc a {} {fail kit-1 x}\nproc b {} {fail kit-1 y}\nproc c {} {error \"z\"}"
    close $channel
    close [open [file join $dir bin applysigma] w]
    try {
        lassign [error_sites] sites bare
    } finally {
        set ::root $saved
    }
    list $sites $bare
} -result {{{one.tcl kit-1} {one.tcl kit-1}} {{one.tcl: proc c {} {error "z"}}}}

test errors-errorcode-1 {an error carries its id as errorcode} -body {
    catch {applysigma::grid::least {}} message options
    dict get $options -errorcode
} -result {APPLYSIGMA GRID 9}

test errors-errorcode-2 {an id of the wrong form is refused} -body {
    applysigma::fail nokit error
} -returnCodes error -match glob -result {applysigma-1:*}

# test ids by file
proc test_ids {dir} {
    set ids {}
    foreach path [lsort [glob -directory $dir *.test]] {
        foreach {- id} [regexp -all -inline -line {^\s*test\s+(\S+)} [applysigma::read_text $path]] {
            lappend ids [list [file rootname [file tail $path]] $id]
        }
    }
    return $ids
}

# misnamed or repeated ids
proc id_faults {ids} {
    set faults {}
    set seen {}
    foreach pair $ids {
        lassign $pair module id
        if {![string match $module-* $id]} {
            lappend faults "$id in $module.test lacks $module-"
        }
        if {[dict exists $seen $id]} {
            lappend faults "$id in [dict get $seen $id].test and $module.test"
        }
        dict set seen $id $module
    }
    return $faults
}

test errors-testids-1 {every test id starts with its file's module and stands once} -body {
    set ids [test_ids $::testdir]
    list [expr {[llength $ids] > 300}] [id_faults $ids]
} -result {1 {}}

test errors-testids-2 {an id without its module and a repeated id are named} -body {
    id_faults {{kit kit-1} {kit states-1} {arcs arcs-1} {arcs arcs-1}}
} -result {{states-1 in kit.test lacks kit-} {arcs-1 in arcs.test and arcs.test}}

# state shared across files
proc hidden_state {paths} {
    set found {}
    foreach path $paths {
        set own [file rootname [file tail $path]]
        set number 0
        foreach line [split [applysigma::read_text $path] \n] {
            incr number
            foreach {- module} [regexp -all -inline {\mset\s+:{0,2}applysigma::(\w+)::\w+} $line] {
                if {$module ne $own} {
                    lappend found "[file tail $path]:$number"
                }
            }
            if {[regexp {\$:{0,2}applysigma::(?:pool::(?:jobs|cache|launcher|stats)|deck::start_ps)\M} $line]} {
                lappend found "[file tail $path]:$number"
            }
        }
    }
    return $found
}

test errors-state-1 {no file sets another module's variables, and pool and deck state travels in calls} -body {
    hidden_state [concat [glob -directory [file join $::root lib applysigma] *.tcl] \
        [list [file join $::root bin applysigma]]]
} -result {}

test errors-state-2 {the scan finds a variable set across files and a pool setting read} -body {
    set dir [makeDirectory errors-state]
    set one [file join $dir one.tcl]
    applysigma::write_atomic $one "set applysigma::pool::jobs 4\nset applysigma::one::x 1\nputs \$::applysigma::deck::start_ps\n"
    lmap entry [hidden_state [list $one]] {lindex [split $entry :] end}
} -result {1 3}

cleanupTests
