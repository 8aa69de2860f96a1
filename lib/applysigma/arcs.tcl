namespace eval applysigma::arcs {
    namespace export expression evaluate inputs enumerate write_states
}

# Liberty function to a Tcl expression over $value(PIN); precedence from
# high to low: ! and postfix ', then ^, then * & or juxtaposition, then + |
proc applysigma::arcs::expression {function} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[()!'^*&+|]|\S} $function]
    set position 0
    set result [parse_or $tokens position]
    if {$position < [llength $tokens]} {
        error "arcs-1: unexpected '[lindex $tokens $position]' in function \"$function\""
    }
    return $result
}

proc applysigma::arcs::parse_or {tokens positionName} {
    upvar 1 $positionName position
    set left [parse_and $tokens position]
    while {[lindex $tokens $position] in {+ |}} {
        incr position
        set left "($left || [parse_and $tokens position])"
    }
    return $left
}

proc applysigma::arcs::parse_and {tokens positionName} {
    upvar 1 $positionName position
    set left [parse_xor $tokens position]
    while {1} {
        set token [lindex $tokens $position]
        if {$token in {* &}} {
            incr position
        } elseif {$token eq "" || $token in {+ | )}} {
            break
        }
        set left "($left && [parse_xor $tokens position])"
    }
    return $left
}

proc applysigma::arcs::parse_xor {tokens positionName} {
    upvar 1 $positionName position
    set left [parse_unary $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left "($left != [parse_unary $tokens position])"
    }
    return $left
}

proc applysigma::arcs::parse_unary {tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return "(![parse_unary $tokens position])"
    }
    incr position
    if {$token eq "("} {
        set inner [parse_or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "arcs-2: missing ')' in function"
        }
        incr position
    } elseif {$token in {0 1}} {
        set inner $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set inner "\$value($token)"
    } else {
        error "arcs-3: unexpected '$token' in function"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set inner "(!$inner)"
    }
    return $inner
}

proc applysigma::arcs::inputs {function} {
    set pins {}
    foreach {- pin} [regexp -all -inline {\$value\(([^)]+)\)} [expression $function]] {
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }
    return $pins
}

# STATE is a dict of pin -> 0/1
proc applysigma::arcs::evaluate {function state} {
    array set value $state
    return [expr [expression $function]]
}

# every arc of one output: the related pin, its sense and the side states
# that sensitise it, each with the sense it has in that state
proc applysigma::arcs::enumerate {output function} {
    set pins [inputs $function]
    set arcs {}
    foreach related $pins {
        set sides [lsearch -all -inline -exact -not $pins $related]
        set states {}
        set senses {}
        for {set code 0} {$code < (1 << [llength $sides])} {incr code} {
            set state {}
            foreach pin $sides bit [bits $code [llength $sides]] {
                dict set state $pin $bit
            }
            set low [evaluate $function [dict merge $state [list $related 0]]]
            set high [evaluate $function [dict merge $state [list $related 1]]]
            if {$low == $high} continue
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend states [dict create side $state sense $sense]
            if {$sense ni $senses} {
                lappend senses $sense
            }
        }
        if {![llength $states]} continue
        lappend arcs [dict create related $related output $output \
            sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}] \
            states $states]
    }
    return $arcs
}

proc applysigma::arcs::bits {code width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

# the chosen state of every arc, for the timed-path benches
proc applysigma::arcs::write_states {path records} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel "# cell related output edge sense side-state"
    foreach record $records {
        puts $channel [list state {*}$record]
    }
    close $channel
    file rename -force $path.tmp $path
}
