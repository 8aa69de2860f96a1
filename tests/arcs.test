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

cleanupTests
