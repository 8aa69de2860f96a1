namespace eval applysigma::arcs {
    namespace export expression evaluate inputs enumerate groups condition sdf_condition edge_name \
        slowest fastest gap faster envelope sensitises write_states read_states
}

# a Liberty function as a tree of {or X Y}, {and X Y}, {xor X Y}, {not X},
# {pin NAME} and {const 0|1}.  Precedence from high to low: ! and postfix ',
# then ^, then * & or juxtaposition, then + |.  A pin is a name such as A or
# A[0], or any text between \" and \" as OpenSTA takes it.
proc applysigma::arcs::expression {function} {
    set tokens [regexp -all -inline {\\"(?:[^\\]|\\[^"])*\\"|[A-Za-z_][A-Za-z0-9_.\[\]]*|[01]|[()!'^*&+|]|\S} $function]
    set position 0
    set tree [parse_or $tokens position]
    if {$position < [llength $tokens]} {
        fail arcs-1 "unexpected '[lindex $tokens $position]' in function \"$function\""
    }
    return $tree
}

proc applysigma::arcs::parse_or {tokens positionName} {
    upvar 1 $positionName position
    set left [parse_and $tokens position]
    while {[lindex $tokens $position] in {+ |}} {
        incr position
        set left [list or $left [parse_and $tokens position]]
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
        set left [list and $left [parse_xor $tokens position]]
    }
    return $left
}

proc applysigma::arcs::parse_xor {tokens positionName} {
    upvar 1 $positionName position
    set left [parse_unary $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set left [list xor $left [parse_unary $tokens position]]
    }
    return $left
}

proc applysigma::arcs::parse_unary {tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [parse_unary $tokens position]]
    }
    incr position
    if {$token eq "("} {
        set inner [parse_or $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            fail arcs-2 "missing ')' in function"
        }
        incr position
    } elseif {$token in {0 1}} {
        set inner [list const $token]
    } elseif {[string match {\\"*} $token]} {
        set inner [list pin [string range $token 2 end-2]]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set inner [list pin $token]
    } else {
        fail arcs-3 "unexpected '$token' in function"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set inner [list not $inner]
    }
    return $inner
}

proc applysigma::arcs::inputs {function} {
    Pins [expression $function] {}
}

proc applysigma::arcs::Pins {tree pins} {
    switch -exact -- [lindex $tree 0] {
        pin {
            if {[lindex $tree 1] ni $pins} {
                lappend pins [lindex $tree 1]
            }
        }
        not - and - or - xor {
            foreach operand [lrange $tree 1 end] {
                set pins [Pins $operand $pins]
            }
        }
    }
    return $pins
}

# STATE is a dict of pin -> 0/1
proc applysigma::arcs::evaluate {function state} {
    Value [expression $function] $state
}

proc applysigma::arcs::Value {tree state} {
    lassign $tree operator first second
    switch -exact -- $operator {
        pin {
            if {![dict exists $state $first]} {
                fail arcs-4 "no value for pin $first in state {$state}"
            }
            set value [dict get $state $first]
            if {$value ni {0 1}} {
                fail arcs-5 "pin $first is '$value' in state {$state}, not 0 or 1"
            }
            return $value
        }
        const {return $first}
        not {return [expr {![Value $first $state]}]}
        and {return [expr {[Value $first $state] && [Value $second $state]}]}
        or {return [expr {[Value $first $state] || [Value $second $state]}]}
        xor {return [expr {[Value $first $state] != [Value $second $state]}]}
    }
    fail arcs-6 "not a function tree: $tree"
}

# every arc of one output: the related pin, its sense and the side states
# that sensitise it, each with the sense it has in that state
proc applysigma::arcs::enumerate {output function} {
    set tree [expression $function]
    set pins [Pins $tree {}]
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
            set sense [Sense $tree $related $state]
            if {$sense eq "none"} continue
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

# timing groups of one arc, one a sense
# One table cannot hold both senses of a non-unate arc, so each sense gets a
# group whose condition allows exactly its states.
proc applysigma::arcs::groups {arc} {
    if {[dict get $arc sense] ne "non_unate"} {
        return [list [dict replace $arc when ""]]
    }
    set result {}
    foreach sense {positive_unate negative_unate} {
        set states [lmap state [dict get $arc states] {
            if {[dict get $state sense] ne $sense} continue
            set state
        }]
        lappend result [dict replace $arc sense $sense states $states when [condition $states]]
    }
    return $result
}

# condition of a set of side states
proc applysigma::arcs::condition {states} {
    set terms {}
    foreach state $states {
        set factors [lmap {pin value} [dict get $state side] {
            expr {$value ? $pin : "!$pin"}
        }]
        if {![llength $factors]} {
            fail arcs-14 "a state with no side input cannot be a condition"
        }
        lappend terms "([join $factors { * }])"
    }
    if {![llength $terms]} {
        fail arcs-15 "no states to make a condition of"
    }
    return [join $terms { + }]
}

# SDF spelling of a condition
proc applysigma::arcs::sdf_condition {states} {
    set terms {}
    foreach state $states {
        lappend terms "([join [lmap {pin value} [dict get $state side] {
            expr {$value ? $pin : "~$pin"}
        }] { & }])"
    }
    if {![llength $terms] || "()" in $terms} {
        fail arcs-17 "no side input to make an SDF condition of"
    }
    return [join $terms { | }]
}

# name of one group edge
proc applysigma::arcs::edge_name {cell related output sense when outEdge {fast ""}} {
    set name $cell-$related-$output
    if {$when ne ""} {
        append name -[lindex [split $sense _] 0]
    }
    if {$fast ne ""} {
        if {![string is digit -strict $fast]} {
            fail arcs-18 "fastest-state group '$fast' is not a state number"
        }
        append name -fast$fast
    }
    return $name-$outEdge
}

# slowest or fastest state
# Distances count in units of the bound at each point, so that a negative
# delay at a long slew and a light load counts like any other.
proc applysigma::arcs::slowest {bound rows} {
    Pick $bound $rows greatest
}

proc applysigma::arcs::fastest {bound rows} {
    Pick $bound $rows least
}

proc applysigma::arcs::Pick {bound rows extreme} {
    if {![llength $rows]} {
        fail arcs-12 "no states to choose from"
    }
    set count [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $count || !$count} {
            fail arcs-13 "states have [llength $row] and $count values; each needs one a point"
        }
    }

    set extremes [Extremes $rows $extreme]
    set best -1
    set bestScore {}
    set index 0
    foreach row $rows {
        set score 0.0
        foreach value $row top $extremes {
            set score [expr {$score - [grid::ratio $bound $top $value]}]
        }
        if {$best < 0 || $score > $bestScore} {
            set best $index
            set bestScore $score
        }
        incr index
    }
    return [list $best [gap $bound $rows $best $extreme]]
}

proc applysigma::arcs::Extremes {rows extreme} {
    set result {}
    for {set point 0} {$point < [llength [lindex $rows 0]]} {incr point} {
        lappend result [grid::$extreme [lmap row $rows {lindex $row $point}]]
    }
    return $result
}

# farthest that another state runs past state INDEX, over the bound
proc applysigma::arcs::gap {bound rows index {extreme greatest}} {
    set result 0.0
    foreach value [lindex $rows $index] top [Extremes $rows $extreme] {
        set result [expr {max($result, [grid::ratio $bound $top $value])}]
    }
    return $result
}

# lead over the bound
proc applysigma::arcs::faster {bound slow fast} {
    if {[llength $slow] != [llength $fast] || ![llength $slow]} {
        fail arcs-19 "[llength $slow] slowest and [llength $fast] fastest values; each needs one a point"
    }
    set result 0.0
    foreach a $slow b $fast {
        if {$b < $a} {
            set result [expr {max($result, [grid::ratio $bound $b $a])}]
        }
    }
    return $result
}

# state past the groups
proc applysigma::arcs::envelope {bound rows groups extreme} {
    set count [llength [lindex $rows 0]]
    set counts [lsort -unique -integer [lmap row [concat $rows $groups] {llength $row}]]
    if {![llength $rows] || ![llength $groups] || !$count || $counts ne [list $count]} {
        fail arcs-25 "[llength $rows] states and [llength $groups] written groups with [expr {[llength $counts] ? [join $counts { and }] : "no"}]\
            values; each needs one a point"
    }

    set result 0.0
    foreach top [Extremes $rows $extreme] written [Extremes $groups $extreme] {
        set result [expr {max($result, [grid::ratio $bound $top $written])}]
    }
    return $result
}

# states file
proc applysigma::arcs::write_states {path records {comment ""}} {
    if {$comment eq ""} {
        set comment "generated by bin/applysigma characterise"
    }
    set text "# $comment\n# state KEY CELL RELATED OUTPUT GROUP EDGE SENSE DELAY-STATE TRANSITION-STATE CONDITION\n"
    foreach record $records {
        append text [list state {*}$record] \n
    }
    write_atomic $path $text
}

# states file read back
proc applysigma::arcs::read_states {path {functions -}} {
    if {$functions ne "-" && ![dict size $functions]} {
        fail arcs-26 "no cell functions to check the states of $path against"
    }
    set text [read_text $path]
    set records {}
    set keys {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} continue
        if {![string is list $line] || [llength $line] != 11 || [lindex $line 0] ne "state"} {
            fail arcs-8 "$path:$number: not a line 'state KEY CELL RELATED OUTPUT GROUP EDGE SENSE\
                DELAY-STATE TRANSITION-STATE CONDITION': [string range $line 0 100]"
        }
        lassign $line - key cell related output group edge sense delay transition when
        if {$edge ni {rise fall}} {
            fail arcs-9 "$path:$number: edge '$edge' is not rise or fall"
        }
        if {$group ni {slowest fastest}} {
            fail arcs-20 "$path:$number: group '$group' is not slowest or fastest"
        }
        if {$sense ni {positive_unate negative_unate}} {
            fail arcs-10 "$path:$number: sense '$sense' is not positive_unate or negative_unate"
        }
        foreach side [list $delay $transition] {
            if {![Side $side]} {
                fail arcs-11 "$path:$number: side state '$side' is not a dict of pins to 0 or 1"
            }
        }
        if {$when ne "" && [catch {expression $when}]} {
            fail arcs-16 "$path:$number: condition '$when' cannot be read"
        }
        # the key is compared as text, because a pin such as A[0] reads as a glob pattern
        set prefix $cell-$related-$output
        set middle [string range $key [string length $prefix] end-[string length $edge]]
        if {[string first $prefix $key] != 0 || [string range $key end-[string length $edge] end] ne "-$edge"
                || ![regexp {^(-(positive|negative))?(-fast[0-9]+)?-$} $middle -> - - fast]
                || ($fast ne "") != ($group eq "fastest") || $key in $keys} {
            fail arcs-21 "$path:$number: key $key is repeated or does not name $cell $related $output $edge"
        }
        lappend keys $key
        if {$functions ne "-"} {
            Sensitised $path $number $functions $cell $related $output $sense [list $delay $transition]
        }
        lappend records [list $key $cell $related $output $group $edge $sense $delay $transition $when]
    }
    if {![llength $records]} {
        fail arcs-22 "$path holds no state"
    }
    return $records
}

proc applysigma::arcs::Sensitised {path number functions cell related output sense sides} {
    if {![dict exists $functions $cell $output]} {
        fail arcs-23 "$path:$number: $cell has no output $output"
    }
    set function [dict get $functions $cell $output]
    foreach side $sides {
        if {[catch {sensitises $function $related $side} found] || $found ne $sense} {
            fail arcs-24 "$path:$number: $cell $related to $output is not $sense with {$side}\
                ($function)"
        }
    }
}

# sense in one side state
proc applysigma::arcs::sensitises {function related side} {
    set tree [expression $function]
    set pins [Pins $tree {}]
    if {$related ni $pins || [dict exists $side $related]} {
        return none
    }
    foreach pin [dict keys $side] {
        if {$pin ni $pins} {
            return none
        }
    }
    foreach pin $pins {
        if {$pin ne $related && ![dict exists $side $pin]} {
            return none
        }
    }
    Sense $tree $related $side
}

# sense of RELATED with the other pins at SIDE
proc applysigma::arcs::Sense {tree related side} {
    set low [Value $tree [dict merge $side [list $related 0]]]
    set high [Value $tree [dict merge $side [list $related 1]]]
    if {$low == $high} {
        return none
    }
    expr {$high ? "positive_unate" : "negative_unate"}
}

proc applysigma::arcs::Side {side} {
    if {![string is list $side] || [llength $side] % 2} {
        return 0
    }
    set pins {}
    foreach {pin value} $side {
        if {$pin in $pins || $value ni {0 1}} {
            return 0
        }
        lappend pins $pin
    }
    return 1
}
