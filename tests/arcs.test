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
    write_states $path {{NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}}}
    set lines {}
    foreach line [split [string trim [read [set channel [open $path]]]] \n] {
        if {[string match #* $line]} continue
        lappend lines $line
    }
    close $channel
    set lines
} -result {{state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}}}

set records {
    {NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}}
    {NAND2xp33_ASAP7_75t_R-A-Y-fall NAND2xp33_ASAP7_75t_R A Y slowest fall negative_unate {B 1} {B 1} {}}
    {INVx8_ASAP7_75t_R-A-Y-rise INVx8_ASAP7_75t_R A Y slowest rise negative_unate {} {} {}}
    {XOR2xp5_ASAP7_75t_R-A-Y-positive-rise XOR2xp5_ASAP7_75t_R A Y slowest rise positive_unate {B 0} {B 0} (!B)}
    {FAx1_ASAP7_75t_R-A-SN-positive-rise FAx1_ASAP7_75t_R A SN slowest rise positive_unate {B 0 CI 1} {B 1 CI 0} {(!B * CI) + (B * !CI)}}
    {FAx1_ASAP7_75t_R-A-SN-positive-fast2-rise FAx1_ASAP7_75t_R A SN fastest rise positive_unate {B 1 CI 0} {B 1 CI 0} {(B * !CI)}}
}

test arcs-states-2 {read_states gives back what write_states wrote} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path $records
    read_states $path
} -result [lrange $records 0 end]

proc states_file {name line} {
    makeFile "# state KEY CELL RELATED OUTPUT GROUP EDGE SENSE DELAY-STATE TRANSITION-STATE CONDITION\n$line" $name.tcl
}

test arcs-states-3 {a garbled line fails and names the file and line} -body {
    read_states [states_file garbled "state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise \{B 1"]
} -returnCodes error -match glob -result {arcs-8: *garbled.tcl:2: *}

test arcs-states-4 {a missing states file fails} -body {
    read_states [file join [makeDirectory arcs-none] states.tcl]
} -returnCodes error -match glob -result {applysigma-6: cannot read */arcs-none/states.tcl*}

test arcs-states-5 {a bad edge, group, sense or side state fails with its own id} -body {
    lmap {name line} {
        edge {state NAND2xp33_ASAP7_75t_R-A-Y-up NAND2xp33_ASAP7_75t_R A Y slowest up negative_unate {B 1} {B 1} {}}
        group {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y quickest rise negative_unate {B 1} {B 1} {}}
        sense {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise non_unate {B 1} {B 1} {}}
        odd {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B} {B 1} {}}
        level {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 2} {}}
        twice {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1 B 0} {B 1} {}}
        condition {state XOR2xp5_ASAP7_75t_R-A-Y-positive-rise XOR2xp5_ASAP7_75t_R A Y slowest rise positive_unate {B 0} {B 0} {(!B}}
        short {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1}}
    } {
        catch {read_states [states_file side-$name $line]} message
        lindex [split $message :] 0
    }
} -result {arcs-9 arcs-20 arcs-10 arcs-11 arcs-11 arcs-11 arcs-16 arcs-8}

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

test arcs-choice-1 {a unate arc's slower and faster states are found in either order} -body {
    set slow {40.0 120.0 300.0 400.0}
    set fast {30.0 100.0 280.0 350.0}
    list [slowest $bound [list $slow $fast]] [slowest $bound [list $fast $slow]] \
        [fastest $bound [list $slow $fast]] [fastest $bound [list $fast $slow]]
} -result {{0 0.0} {1 0.0} {1 0.0} {0 0.0}}

test arcs-choice-2 {the summed distance over the bound decides, not the count of points} -body {
    # b is ahead of a at three points by 4 ps and behind at the last by
    # 100 ps, so a is the slower state and b the faster
    set a {100.0 200.0 300.0 400.0}
    set b {104.0 204.0 304.0 300.0}
    lmap pick [list [slowest $bound [list $a $b]] [slowest $bound [list $b $a]] \
            [fastest $bound [list $a $b]] [fastest $bound [list $b $a]]] {
        list [lindex $pick 0] [format %.3f [lindex $pick 1]]
    }
} -result {{0 0.769} {1 0.769} {1 0.800} {0 0.800}}

test arcs-choice-3 {each sense of a non-unate arc picks among its own two states} -body {
    set result {}
    foreach {sense rows} {
        positive_unate {{50.0 110.0 260.0 330.0} {45.0 100.0 240.0 300.0}}
        negative_unate {{60.0 130.0 280.0 350.0} {70.0 150.0 300.0 390.0}}
    } {
        set swapped [lreverse $rows]
        lappend result $sense [lindex [slowest $bound $rows] 0] [lindex [slowest $bound $swapped] 0] \
            [lindex [fastest $bound $rows] 0] [lindex [fastest $bound $swapped] 0]
    }
    set result
} -result {positive_unate 0 1 1 0 negative_unate 1 0 0 1}

test arcs-choice-4 {the delay and the transition can choose different states} -body {
    set delays {{40.0 120.0 300.0 400.0} {30.0 100.0 280.0 350.0}}
    set transitions {{20.0 60.0 150.0 200.0} {25.0 70.0 170.0 230.0}}
    set result {}
    foreach rows [list $delays $transitions [lreverse $delays] [lreverse $transitions]] {
        lappend result [lindex [slowest $bound $rows] 0] [lindex [fastest $bound $rows] 0]
    }
    set result
} -result {0 1 1 0 1 0 0 1}

test arcs-choice-5 {a lead of 4.9% of the fastest delay is within 5% and one of 5.1% is past it} -body {
    set fast {100.0 200.0 300.0 400.0}
    set within [faster $bound {104.9 200.0 300.0 400.0} $fast]
    set past [faster $bound {105.1 200.0 300.0 400.0} $fast]
    list [expr {$within <= 1.0}] [expr {$past > 1.0}] [format %.3f $within] [format %.3f $past]
} -result {1 1 0.980 1.020}

test arcs-choice-6 {at small delays the 2 ps floor is the bound} -body {
    set fast {10.0 200.0 300.0 400.0}
    set within [faster $bound {11.9 200.0 300.0 400.0} $fast]
    set past [faster $bound {12.1 200.0 300.0 400.0} $fast]
    list [expr {$within <= 1.0}] [expr {$past > 1.0}] [format %.3f $within] [format %.3f $past]
} -result {1 1 0.950 1.050}

test arcs-choice-7 {a point where the fast state is the slower counts nothing} -body {
    list [faster $bound {100.0 200.0} {150.0 200.0}] \
        [format %.3f [faster $bound {100.0 200.0} {150.0 190.0}]] \
        [format %.3f [faster $bound {150.0 190.0} {100.0 200.0}]]
} -result {0.0 1.053 10.000}

test arcs-choice-8 {slowest and fastest values of unequal or no points fail} -body {
    lmap {slow fast} {{1.0 2.0 3.0 4.0} {1.0 2.0 3.0} {1.0 2.0} {1.0 2.0 3.0} {} {}} {
        catch {faster $bound $slow $fast} message
        lindex [split $message :] 0
    }
} -result {arcs-19 arcs-19 arcs-19}

# one point a row
proc column {rows point} {
    lmap row $rows {list [lindex $row $point]}
}

test arcs-choice-9 {the written groups' least is past the bound at one corner and within it at another} -body {
    # the unwritten state leads the written least by 5 ps at 95 ps at the
    # first corner and by 19 ps at 381 ps at the last
    set written {{100.0 200.0 300.0 400.0} {104.0 195.0 310.0 410.0}}
    set rows [linsert $written 1 {95.0 198.0 305.0 381.0}]
    set corners [lmap point {0 1 2 3} {
        format %.3f [envelope $bound [column $rows $point] [column $written $point] least]
    }]
    list $corners [format %.3f [envelope $bound $rows $written least]] \
        [format %.3f [envelope $bound [lreverse $rows] [lreverse $written] least]] \
        [envelope $bound $rows $written greatest]
} -result {{1.053 0.000 0.000 0.997} 1.053 1.053 0.0}

test arcs-choice-10 {rows or groups of unequal or no points fail} -body {
    lmap {rows groups} {
        {{1.0 2.0 3.0 4.0} {1.0 2.0 3.0}} {{1.0 2.0 3.0 4.0}}
        {{1.0 2.0 3.0 4.0} {1.0 2.0 3.0 4.0 5.0}} {{1.0 2.0 3.0 4.0}}
        {{1.0 2.0 3.0 4.0}} {{1.0 2.0 3.0}}
        {{1.0 2.0 3.0}} {{1.0 2.0 3.0 4.0}}
        {} {}
        {{1.0 2.0 3.0 4.0}} {}
    } {
        catch {envelope $bound $rows $groups least} message
        lindex [split $message :] 0
    }
} -result {arcs-25 arcs-25 arcs-25 arcs-25 arcs-25 arcs-25}

test arcs-states-7 {a group edge is named by its cell, pins, split sense, fastest state and edge} -body {
    list [edge_name NAND2xp33_ASAP7_75t_R A Y negative_unate {} rise] \
        [edge_name XOR2xp5_ASAP7_75t_R A Y positive_unate (!B) fall] \
        [edge_name FAx1_ASAP7_75t_R A SN negative_unate {(!B * !CI) + (B * CI)} rise 3] \
        [edge_name NAND3xp33_ASAP7_75t_R A Y negative_unate {} fall 0]
} -result {NAND2xp33_ASAP7_75t_R-A-Y-rise XOR2xp5_ASAP7_75t_R-A-Y-positive-fall FAx1_ASAP7_75t_R-A-SN-negative-fast3-rise NAND3xp33_ASAP7_75t_R-A-Y-fast0-fall}

test arcs-states-8 {a fastest-state group that is not a state number fails} -body {
    lmap fast {x -1 1.5 { 2}} {
        catch {edge_name NAND2xp33_ASAP7_75t_R A Y negative_unate {} rise $fast} message
        lindex [split $message :] 0
    }
} -result {arcs-18 arcs-18 arcs-18 arcs-18}

test arcs-sdf-1 {the SDF condition of one state and of two, beside the Liberty one} -body {
    set one [list [dict create side {B 1 CI 0} sense positive_unate]]
    set two [list {*}$one [dict create side {B 0 CI 1} sense positive_unate]]
    list [sdf_condition $one] [sdf_condition $two] [condition $two]
} -result {{(B & ~CI)} {(B & ~CI) | (~B & CI)} {(B * !CI) + (!B * CI)}}

test arcs-sdf-2 {a state with no side input, or no state, makes no SDF condition} -body {
    lmap states [list [list [dict create side {} sense negative_unate]] {} \
            [list [dict create side {B 1} sense negative_unate] [dict create side {} sense negative_unate]]] {
        catch {sdf_condition $states} message
        lindex [split $message :] 0
    }
} -result {arcs-17 arcs-17 arcs-17}

set functions [dict create \
    NAND2xp33_ASAP7_75t_R {Y {(!A) + (!B)}} \
    INVx8_ASAP7_75t_R {Y {!A}} \
    XOR2xp5_ASAP7_75t_R {Y {(A * !B) + (!A * B)}} \
    FAx1_ASAP7_75t_R {SN {(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)}
        CON {(!A * !B) + (!A * !CI) + (!B * !CI)}}]

test arcs-states-9 {a side state sensitises an arc only when it holds every other pin of the function} -body {
    set sum [dict get $functions FAx1_ASAP7_75t_R SN]
    set nand [dict get $functions NAND2xp33_ASAP7_75t_R Y]
    list [sensitises $sum A {B 0 CI 1}] [sensitises $sum A {B 1 CI 1}] \
        [sensitises $sum A {A 0 B 0 CI 1}] [sensitises $sum D {B 0 CI 1}] \
        [sensitises $sum A {B 0}] [sensitises $sum A {B 0 CI 1 D 1}] \
        [sensitises [dict get $functions FAx1_ASAP7_75t_R CON] A {B 0 CI 0}] \
        [sensitises $nand A {B 1}] [sensitises $nand A {B 0}] \
        [sensitises $nand A {}] [sensitises $nand A {B 1 C 1}]
} -result {positive_unate negative_unate none none none none none negative_unate none none none}

test arcs-states-10 {read_states with the cells' functions gives back what write_states wrote} -body {
    set path [file join [makeDirectory arcs-states] states.tcl]
    write_states $path $records
    read_states $path $functions
} -result [lrange $records 0 end]

test arcs-states-11 {a state that does not sensitise its arc in its sense fails and is named} -body {
    lmap {name line} {
        transition {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 0} {}}
        delay {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {} {B 1} {}}
        sense {state FAx1_ASAP7_75t_R-A-SN-positive-fast0-fall FAx1_ASAP7_75t_R A SN fastest fall positive_unate {B 0 CI 0} {B 0 CI 0} {(!B * !CI)}}
    } {
        catch {read_states [states_file sense-$name $line] $functions} message
        set message
    }
} -match glob -result {{arcs-24: */sense-transition.tcl:2: NAND2xp33_ASAP7_75t_R A to Y is not negative_unate with {B 0} (*)} {arcs-24: */sense-delay.tcl:2: NAND2xp33_ASAP7_75t_R A to Y is not negative_unate with {} (*)} {arcs-24: */sense-sense.tcl:2: FAx1_ASAP7_75t_R A to SN is not positive_unate with {B 0 CI 0} (*)}}

test arcs-states-12 {an unknown output or cell fails} -body {
    lmap {name line} {
        output {state NAND2xp33_ASAP7_75t_R-A-Z-rise NAND2xp33_ASAP7_75t_R A Z slowest rise negative_unate {B 1} {B 1} {}}
        cell {state NOR2xp33_ASAP7_75t_R-A-Y-rise NOR2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 0} {B 0} {}}
    } {
        catch {read_states [states_file unknown-$name $line] $functions} message
        set message
    }
} -match glob -result {{arcs-23: */unknown-output.tcl:2: NAND2xp33_ASAP7_75t_R has no output Z} {arcs-23: */unknown-cell.tcl:2: NOR2xp33_ASAP7_75t_R has no output Y}}

test arcs-states-13 {a repeated key, or one not naming its cell, pins and edge, fails} -body {
    set line {state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}}
    set result {}
    foreach {name text} [list \
        repeated "$line\n$line" \
        cell {state NAND3xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}} \
        pin {state NAND2xp33_ASAP7_75t_R-B-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}} \
        edge {state NAND2xp33_ASAP7_75t_R-A-Y-fall NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}}] {
        catch {read_states [states_file key-$name $text] $functions} message
        lappend result [lindex [regexp -inline {arcs-\d+: .*key-\w+\.tcl:\d+} $message] 0]
    }
    set result
} -match glob -result {{arcs-21: */key-repeated.tcl:3} {arcs-21: */key-cell.tcl:2} {arcs-21: */key-pin.tcl:2} {arcs-21: */key-edge.tcl:2}}

test arcs-states-14 {a file of comments only, or an empty one, holds no state} -body {
    list [catch {read_states [states_file comments "# nothing else\n\n  # indented"] $functions} a] \
        [lindex [split $a :] 0] \
        [catch {read_states [makeFile "" states-empty.tcl]} b] [lindex [split $b :] 0]
} -result {1 arcs-22 1 arcs-22}

test arcs-states-15 {a missing states file fails with the cells' functions given} -body {
    read_states [file join [makeDirectory arcs-none] states.tcl] $functions
} -returnCodes error -match glob -result {applysigma-6: cannot read */arcs-none/states.tcl*}

test arcs-states-16 {a key holding a bus pin is read as text, not as a pattern} -body {
    set record [list [edge_name BUS A\[0\] Y positive_unate {} rise] BUS A\[0\] Y slowest rise positive_unate {B 1} {B 1} {}]
    set path [file join [makeDirectory arcs-bus] states.tcl]
    write_states $path [list $record]
    list [expr {[read_states $path [dict create BUS {Y {A[0] & B}}]] eq [list $record]}] \
        [catch {read_states [states_file key-bus {state BUS-A0-Y-rise BUS A[0] Y slowest rise positive_unate {B 1} {B 1} {}}]} message] \
        [lindex [split $message :] 0]
} -result {1 1 arcs-21}

test arcs-states-17 {functions given but empty fail, a key with text between output and edge or a fast key of the slowest group fails} -body {
    set good "state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 1} {B 1} {}"
    list [catch {read_states [states_file empty-functions $good] {}} m] [lindex [split $m :] 0] \
        [catch {read_states [states_file junk-key [string map {A-Y-rise A-Y-junk-rise} $good]]} m] [lindex [split $m :] 0] \
        [catch {read_states [states_file fast-slowest [string map {A-Y-rise A-Y-fast0-rise} $good]]} m] [lindex [split $m :] 0] \
        [llength [read_states [states_file split-key [string map {A-Y-rise A-Y-negative-fast2-rise slowest fastest} $good]]]]
} -result {1 arcs-26 1 arcs-21 1 arcs-21 1}

cleanupTests
