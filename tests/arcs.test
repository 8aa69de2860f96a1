source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::arcs::*

proc summary {output function} {
    lmap arc [enumerate $output $function] {
        list [dict get $arc related] [dict get $arc sense] \
            [lmap state [dict get $arc states] {dict get $state side}]
    }
}

test arcs-enumerate-1 {an inverter has one negative arc and no side input} -body {
    summary Y "!A"
} -result {{A negative_unate {{}}}}

test arcs-enumerate-2 {a buffer has one positive arc} -body {
    summary Y "A"
} -result {{A positive_unate {{}}}}

test arcs-enumerate-3 {NAND2 as the kit writes it, each input with the other high} -body {
    summary Y "(!A) + (!B)"
} -result {{A negative_unate {{B 1}}} {B negative_unate {{A 1}}}}

test arcs-expression-1 {postfix complement, juxtaposition and xor} -body {
    list [evaluate "A' B" {A 0 B 1}] [evaluate "A' B" {A 1 B 1}] \
        [evaluate "A ^ B" {A 1 B 1}] [evaluate "A | B & 0" {A 1 B 0}]
} -result {1 0 0 1}

test arcs-expression-2 {a garbled function fails} -body {
    expression "(A * B"
} -returnCodes error -match glob -result {arcs-2:*}

test arcs-expression-3 {a stray character fails} -body {
    expression "A # B"
} -returnCodes error -match glob -result {arcs-*}

test arcs-expression-4 {a function parses into a tree} -body {
    expression "!A + B C' ^ 1"
} -result {or {not {pin A}} {and {pin B} {xor {not {pin C}} {const 1}}}}

test arcs-expression-5 {a bus pin is one pin} -body {
    list [inputs {A[0] & B}] [evaluate {A[0] & B} {A[0] 1 B 1}] [evaluate {A[0] & B} {A[0] 0 B 1}] \
        [summary Y {A[0] & B}]
} -result {{{A[0]} B} 1 0 {{{A[0]} positive_unate {{B 1}}} {B positive_unate {{{A[0]} 1}}}}}

test arcs-expression-6 {text in a pin name is never run} -setup {
    proc ::boom {} {set ::boomed 1; return 0}
    set ::boomed 0
} -body {
    set function {A[boom] & \"B$x [boom]\"}
    list [inputs $function] [evaluate $function {A[boom] 1 {B$x [boom]} 1}] \
        [llength [enumerate Y $function]] $::boomed
} -cleanup {
    rename ::boom {}
} -result {{{A[boom]} {B$x [boom]}} 1 2 0}

test arcs-expression-7 {a pin missing from the state, a level not 0 or 1 and a foreign tree fail} -body {
    list [catch {evaluate "A & B" {A 1}} message] $message \
        [catch {evaluate "A & B" {A 1 B 2}} message] $message \
        [catch {applysigma::arcs::Value {nand {pin A} {pin B}} {A 1 B 1}} message] $message
} -result {1 {arcs-4: no value for pin B in state {A 1}} 1 {arcs-5: pin B is '2' in state {A 1 B 2}, not 0 or 1} 1 {arcs-6: not a function tree: nand {pin A} {pin B}}}

test arcs-states-1 {states are written one a line and read back} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path {{NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1} {}}}
    set lines {}
    foreach line [split [string trim [read [set channel [open $path]]]] \n] {
        if {[string match #* $line]} continue
        lappend lines $line
    }
    close $channel
    set lines
} -result {{state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1} {}}}

set records {
    {NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1} {}}
    {NAND2xp33_ASAP7_75t_R A Y fall negative_unate {B 1} {}}
    {INVx8_ASAP7_75t_R A Y rise negative_unate {} {}}
    {XOR2xp5_ASAP7_75t_R A Y rise positive_unate {B 0} (!B)}
}

test arcs-states-2 {read_states gives back what write_states wrote} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path $records
    read_states $path
} -result [lrange $records 0 end]

proc states_file {name line} {
    makeFile "# cell related output edge sense side-state\n$line" $name.tcl
}

test arcs-states-3 {a garbled line fails and names the file and line} -body {
    read_states [states_file garbled "state NAND2xp33_ASAP7_75t_R A Y rise \{B 1"]
} -returnCodes error -match glob -result {arcs-8: *garbled.tcl:2: *}

test arcs-states-4 {a missing states file fails} -body {
    read_states [file join [makeDirectory arcs-none] states.tcl]
} -returnCodes error -match glob -result {applysigma-6: cannot read */arcs-none/states.tcl*}

test arcs-states-5 {a bad edge, sense or side state fails with its own id} -body {
    lmap {name line} {
        edge {state NAND2xp33_ASAP7_75t_R A Y up negative_unate {B 1} {}}
        sense {state NAND2xp33_ASAP7_75t_R A Y rise non_unate {B 1} {}}
        odd {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B} {}}
        level {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 2} {}}
        twice {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1 B 0} {}}
        condition {state XOR2xp5_ASAP7_75t_R A Y rise positive_unate {B 0} {(!B}}
        short {state NAND2xp33_ASAP7_75t_R A Y rise negative_unate {B 1}}
    } {
        catch {read_states [states_file side-$name $line]} message
        lindex [split $message :] 0
    }
} -result {arcs-9 arcs-10 arcs-11 arcs-11 arcs-11 arcs-16 arcs-8}

test arcs-states-6 {a states file is read, never run} -body {
    read_states [states_file unsafe {exec touch unsafe}]
} -returnCodes error -match glob -result {arcs-8: *unsafe.tcl:2: *}

test arcs-groups-1 {a unate arc is one group with no condition} -body {
    lmap group [groups [lindex [enumerate Y {(!A) + (!B)}] 0]] {
        list [dict get $group sense] [dict get $group when] [llength [dict get $group states]]
    }
} -result {{negative_unate {} 1}}

test arcs-groups-2 {each sense of FAx1's A to SN is a group allowing exactly its states} -body {
    set arc [lindex [enumerate SN {(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)}] 0]
    lmap group [groups $arc] {
        list [dict get $group sense] [dict get $group when]
    }
} -result {{positive_unate {(!B * CI) + (B * !CI)}} {negative_unate {(!B * !CI) + (B * CI)}}}

test arcs-groups-3 {a condition holds in its states and in no state of the other sense} -body {
    set arc [lindex [enumerate SN {(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)}] 0]
    set wrong {}
    foreach group [groups $arc] {
        foreach state [dict get $arc states] {
            set holds [evaluate [dict get $group when] [dict get $state side]]
            if {$holds != ([dict get $state sense] eq [dict get $group sense])} {
                lappend wrong "[dict get $group sense] [dict get $state side]"
            }
        }
    }
    set wrong
} -result {}

test arcs-condition-1 {no state, or a state with no side input, makes no condition} -body {
    list [catch {condition {}} a] [lindex [split $a :] 0] \
        [catch {condition [list [dict create side {} sense negative_unate]]} b] [lindex [split $b :] 0]
} -result {1 arcs-15 1 arcs-14}

# the first cells' functions against tests/cases/arcs_first_cells.txt
proc first_cells {} {
    set channel [open [file join $::testdir cases arcs_first_cells.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set functions {}
    set expected {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        switch -- [lindex $line 0] {
            function {dict set functions [lindex $line 1]/[lindex $line 2] [lindex $line 3]}
            arc - count {lappend expected $line}
            default {error "unreadable case line: $line"}
        }
    }
    return [list $functions $expected]
}

test arcs-enumerate-4 {NAND3, AOI222, XOR2 and both FAx1 outputs give the arcs listed in the case file} -body {
    lassign [first_cells] functions expected
    set wrong {}
    set seen {}
    dict for {key function} $functions {
        lassign [split $key /] cell output
        foreach arc [enumerate $output $function] {
            dict set seen $cell/$output/[dict get $arc related] $arc
        }
    }
    foreach line $expected {
        lassign $line kind cell output related sense states
        set key $cell/$output/$related
        if {![dict exists $seen $key]} {
            lappend wrong "$key: no arc"
            continue
        }
        set arc [dict get $seen $key]
        set got [lmap state [dict get $arc states] {list [dict get $state side] [dict get $state sense]}]
        if {[dict get $arc sense] ne $sense} {
            lappend wrong "$key: sense [dict get $arc sense], not $sense"
        }
        if {$kind eq "arc" && $got ne $states} {
            lappend wrong "$key: states $got"
        }
        if {$kind eq "count" && [llength $got] != $states} {
            lappend wrong "$key: [llength $got] states, not $states"
        }
        dict unset seen $key
    }
    list [llength $expected] $wrong [dict keys $seen]
} -result {17 {} {}}

set bound {pct 5.0 ps 2.0}

test arcs-slowest-1 {of two states with unequal delays the slower is chosen, in either order} -body {
    set slow {40.0 120.0 300.0 400.0}
    set fast {30.0 100.0 280.0 350.0}
    list [lindex [slowest $bound [list $slow $fast]] 0] [lindex [slowest $bound [list $fast $slow]] 0]
} -result {0 1}

test arcs-slowest-2 {the gap is the farthest another state runs ahead, over the bound} -body {
    # at the last point 400 against 380: 20 ps over 5% of 400 ps, 1.0; at
    # the first 40 against 43: 3 ps over 5% of 43 ps, 1.395
    set a {40.0 120.0 300.0 400.0}
    set b {43.0 110.0 290.0 380.0}
    lassign [slowest $bound [list $a $b]] index gap
    list $index [format %.3f $gap]
} -result {0 1.395}

test arcs-slowest-3 {a negative delay at a long slew and light load scores like any other} -body {
    set a {-5.0 120.0 300.0 400.0}
    set b {-9.0 119.0 299.0 399.0}
    list [lindex [slowest $bound [list $b $a]] 0] [lindex [slowest $bound [list $a $b]] 0]
} -result {1 0}

test arcs-slowest-4 {no state, or states with unequal point counts, fail} -body {
    list [catch {slowest $bound {}} a] [lindex [split $a :] 0] \
        [catch {slowest $bound {{1 2 3 4} {1 2 3}}} b] [lindex [split $b :] 0]
} -result {1 arcs-12 1 arcs-13}

test arcs-slowest-5 {equal states keep the first} -body {
    lindex [slowest $bound {{1 2 3 4} {1 2 3 4}}] 0
} -result 0

test arcs-gap-1 {the gap of each state against unequal rows} -body {
    # state 0 trails 12 ps by 2 ps at the first point, over 2 ps; state 1
    # trails 20 ps by 1 ps at the second
    list [gap $bound {{10 20} {12 19}} 0] [gap $bound {{10 20} {12 19}} 1] [gap $bound {{12 19} {10 20}} 1]
} -result {1.0 0.5 1.0}

cleanupTests
