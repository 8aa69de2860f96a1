namespace eval applysigma::deck {
    namespace export fill write results template
}

proc applysigma::deck::template {name} {
    set path [file join $::applysigma::root decks $name]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# fill @NAME@ placeholders; one left over is an error
proc applysigma::deck::fill {text values} {
    set map {}
    dict for {name value} $values {
        lappend map @$name@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "deck-1: placeholder $missing left unfilled"
    }
    return $text
}

proc applysigma::deck::write {dir name text} {
    file mkdir $dir
    set path [file join $dir $name]
    set temporary $path.tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $name
}

# every "name = value" that ngspice printed; each expected name must be there
# and be a number, because a failed measurement prints nothing under its name
proc applysigma::deck::results {dir expected} {
    set path [file join $dir ngspice.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error[: ].*$} {^\s*meas\s.*failed.*$} {^.*simulation\(s\) aborted.*$} {^.*doAnalyses:.*$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            error "deck-2: ngspice: [string trim $line]"
        }
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $text] {
        dict set values $name $value
    }
    set result [dict create]
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "deck-3: measurement $name missing from $path"
        }
        set value [dict get $values $name]
        # ngspice prints nan and inf, which Tcl takes as doubles
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "deck-4: measurement $name is '$value' in $path"
        }
        dict set result $name $value
    }
    return $result
}
