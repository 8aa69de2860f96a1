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

test ids-1 {no two error calls share an id} -body {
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

test ids-2 {no error is raised without an id} -body {
    lindex [error_sites] 1
} -result {}

test ids-3 {the scan finds a repeated id and a bare error} -body {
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

test errorcode-1 {an error carries its id as errorcode} -body {
    catch {applysigma::grid::least {}} message options
    dict get $options -errorcode
} -result {APPLYSIGMA GRID 9}

test errorcode-2 {an id of the wrong form is refused} -body {
    applysigma::fail nokit error
} -returnCodes error -match glob -result {applysigma-1:*}

cleanupTests
