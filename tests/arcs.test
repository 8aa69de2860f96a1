source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::arcs::*

proc summary {output function} {
    lmap arc [enumerate $output $function] {
        list [dict get $arc related] [dict get $arc sense] \
            [lmap state [dict get $arc states] {dict get $state side}]
    }
}

test enumerate-1 {an inverter has one negative arc and no side input} -body {
    summary Y "!A"
} -result {{A negative_unate {{}}}}

test enumerate-2 {a buffer has one positive arc} -body {
    summary Y "A"
} -result {{A positive_unate {{}}}}

test enumerate-3 {NAND2 as the kit writes it, each input with the other high} -body {
    summary Y "(!A) + (!B)"
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test expression-1 {postfix complement, juxtaposition and xor} -body {
    list [evaluate "A' B" {A 0 B 1}] [evaluate "A' B" {A 1 B 1}] \
        [evaluate "A ^ B" {A 1 B 1}] [evaluate "A | B & 0" {A 1 B 0}]
} -result {1 0 0 1}

test expression-2 {a garbled function fails} -body {
    expression "(A * B"
} -returnCodes error -match glob -result {arcs-2:*}

test expression-3 {a stray character fails} -body {
    expression "A # B"
} -returnCodes error -match glob -result {arcs-*}

test expression-4 {a function parses into a tree} -body {
    expression "!A + B C' ^ 1"
} -result {or {not {pin A}} {and {pin B} {xor {not {pin C}} {const 1}}}}

test expression-5 {a bus pin is one pin} -body {
    list [inputs {A[0] & B}] [evaluate {A[0] & B} {A[0] 1 B 1}] [evaluate {A[0] & B} {A[0] 0 B 1}] \
        [summary Y {A[0] & B}]
} -result {{{A[0]} B} 1 0 {{{A[0]} positive_unate {{B 1}}} {B positive_unate {{{A[0]} 1}}}}}

test expression-6 {text in a pin name is never run} -setup {
    proc ::boom {} {set ::boomed 1; return 0}
    set ::boomed 0
} -body {
    set function {A[boom] & \"B$x [boom]\"}
    list [inputs $function] [evaluate $function {A[boom] 1 {B$x [boom]} 1}] \
        [llength [enumerate Y $function]] $::boomed
} -cleanup {
    rename ::boom {}
} -result {{{A[boom]} {B$x [boom]}} 1 2 0}

test expression-7 {a pin missing from the state, a level not 0 or 1 and a foreign tree fail} -body {
    list [catch {evaluate "A & B" {A 1}} message] $message \
        [catch {evaluate "A & B" {A 1 B 2}} message] $message \
        [catch {applysigma::arcs::Value {nand {pin A} {pin B}} {A 1 B 1}} message] $message
} -result {1 {arcs-4: no value for pin B in state {A 1}} 1 {arcs-5: pin B is '2' in state {A 1 B 2}, not 0 or 1} 1 {arcs-6: not a function tree: nand {pin A} {pin B}}}

test states-1 {states are written one a line and read back} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path {{NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1}}}
    set lines {}
    foreach line [split [string trim [read [set channel [open $path]]]] \n] {
        if {[string match #* $line]} continue
        lappend lines $line
    }
    close $channel
    set lines
} -result {{state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1}}}

set records {
    {NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1}}
    {NAND2xp33_ASAP7_75t_R A Y fall negative_unate {B 1}}
    {INVx8_ASAP7_75t_R A Y rise negative_unate {}}
}

test states-2 {read_states gives back what write_states wrote} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path $records
    read_states $path
} -result [lrange $records 0 end]

proc states_file {name line} {
    makeFile "# cell related output edge sense side-state\n$line" $name.tcl
}

test states-3 {a garbled line fails and names the file and line} -body {
    read_states [states_file garbled "state NAND2xp33_ASAP7_75t_R A Y rise \{B 1"]
} -returnCodes error -match glob -result {arcs-8: *garbled.tcl:2: *}

test states-4 {a missing states file fails} -body {
    read_states [file join [makeDirectory arcs-none] states.tcl]
} -returnCodes error -match glob -result {arcs-7: cannot read */arcs-none/states.tcl*}

test states-5 {a bad edge, sense or side state fails with its own id} -body {
    lmap {name line} {
        edge {state NAND2xp33_ASAP7_75t_R A Y up negative_unate {B 1}}
        sense {state NAND2xp33_ASAP7_75t_R A Y rise non_unate {B 1}}
        odd {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B}}
        level {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 2}}
        twice {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1 B 0}}
    } {
        catch {read_states [states_file side-$name $line]} message
        lindex [split $message :] 0
    }
} -result {arcs-9 arcs-10 arcs-11 arcs-11 arcs-11}

test states-6 {a states file is read, never run} -body {
    read_states [states_file unsafe {exec touch unsafe}]
} -returnCodes error -match glob -result {arcs-8: *unsafe.tcl:2: *}

cleanupTests
