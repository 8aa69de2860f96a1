source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::nominal::* applysigma::records::*

set dir [makeDirectory nominal-stage]

proc written {name text} {
    set path [file join $::dir $name]
    applysigma::write_atomic $path $text
    return $path
}

set table [dict create slews {5 10} loads {0.36 0.72 1.44} \
    delay {{1 2 3} {4 5 6}} transition {{7 8 9} {10 11 12}} \
    worst {0.42 0.5 1.1 delay 7.5 0.54} missed 0]

test nominal-tables-1 {nominal tables round trip through their stage file} -body {
    set path [file join $dir nominal.tcl]
    write_tables $path [dict create INV-A-Y-rise $table]
    expr {[read_tables $path] eq [dict create INV-A-Y-rise $table]}
} -result 1

test nominal-tables-2 {a table of the wrong size fails} -body {
    read_tables [written short.tcl "table INV-A-Y-rise {5 10} {0.36 0.72 1.44} {{1 2 3} {4 5}} {{7 8 9} {10 11 12}} {0.42 0.5 1.1 delay 7.5 0.54} 0\n"]
} -returnCodes error -match glob -result {records-5:*INV-A-Y-rise*}

test nominal-tables-3 {a hex or non-finite value fails} -body {
    list [catch {read_tables [written hex.tcl "table T {5 0x10} {1 2} {{1 2} {3 4}} {{1 2} {3 4}} {0 0 0 delay 5 1} 0\n"]} a] \
        [catch {read_tables [written inf.tcl "table T {5 10} {1 2} {{1 2} {3 1e400}} {{1 2} {3 4}} {0 0 0 delay 5 1} 0\n"]} b] \
        [lindex [split $a :] 0] [lindex [split $b :] 0]
} -result {1 1 records-2 records-2}

test nominal-tables-4 {a missing, empty or garbled stage file fails} -body {
    list [catch {read_tables [file join $dir none.tcl]} a] \
        [catch {read_tables [written empty.tcl "# nothing\n"]} b] \
        [catch {read_tables [written garbled.tcl "table T \{5 10\n"]} c] \
        [catch {read_tables [written extra.tcl "table T 1 2 3 4 5 6 7 8\n"]} d] \
        [lmap m [list $a $b $c $d] {lindex [split $m :] 0}]
} -result {1 1 1 1 {applysigma-6 records-7 records-1 records-1}}

test nominal-tables-5 {a stage file is read, never evaluated} -body {
    set path [written eval.tcl "table \[exec touch [file join $dir ran]\] 1 2 3 4 5 6\n"]
    catch {read_tables $path}
    file exists [file join $dir ran]
} -result 0

test nominal-tables-6 {a stage file written twice in one process is read afresh} -body {
    set path [file join $dir again.tcl]
    write_tables $path [dict create A $table]
    read_tables $path
    write_tables $path [dict create B $table]
    dict keys [read_tables $path]
} -result B

test nominal-grid-1 {the grid round trips through its stage file} -body {
    set grid [dict create slews {2.5 5 10} loads {INV {Y {0.18 0.36}}} \
        largest 30.25 least 2.1 capacitance 0.27 templates {{delay_template_3x2 {2.5 5 10} {0.18 0.36}}}]
    set path [file join $dir grid.tcl]
    write_grid $path $grid
    set back [read_grid $path]
    list [dict get $back slews] [dict get $back loads INV Y] [dict get $back templates] \
        [dict get $back least] [dict get $back capacitance]
} -result {{2.5 5 10} {0.18 0.36} {{delay_template_3x2 {2.5 5 10} {0.18 0.36}}} 2.1 0.27}

test nominal-grid-2 {a grid file without its slew index fails} -body {
    read_grid [written noslews.tcl "largest 1\nleast 1\ncapacitance 1\n"]
} -returnCodes error -match glob -result {records-4:*slews*}

test nominal-grid-3 {a template whose name does not match its indices fails} -body {
    read_grid [written badtemplate.tcl "slews {5 10}\nlargest 1\nleast 1\ncapacitance 1\ntemplate delay_template_2x3 {5 10} {1 2}\n"]
} -returnCodes error -match glob -result {records-8:*delay_template_2x3*}

test nominal-capacitance-1 {capacitances round trip and a garbled one fails} -body {
    set path [file join $dir caps.tcl]
    write_capacitances $path {INV-A-rise {0.3078 0.25} INV-A-fall {0.3017 0.21}}
    list [read_capacitances $path] \
        [catch {read_capacitances [written badcap.tcl "capacitance INV-A-rise nan 0.2\n"]} m] \
        [lindex [split $m :] 0] \
        [catch {read_capacitances [written shortcap.tcl "capacitance INV-A-rise 0.3\n"]} m2] \
        [lindex [split $m2 :] 0]
} -result {{INV-A-rise {0.3078 0.25} INV-A-fall {0.3017 0.21}} 1 records-2 1 records-1}

set nand2 [dict create cell NAND2 pins {A {direction input} B {direction input} Y {direction output}} \
    arcs [list [dict create related A output Y sense negative_unate when "" \
        states [list [dict create side {B 1} sense negative_unate]]]]]

test nominal-states-1 {arc edges take their side states and input edge from the states read back} -body {
    set path [file join $dir states.tcl]
    applysigma::arcs::write_states $path {
        {NAND2-A-Y-rise NAND2 A Y slowest rise negative_unate {B 1} {B 1} {}}
        {NAND2-A-Y-fall NAND2 A Y slowest fall negative_unate {B 1} {B 1} {}}
    }
    set edges [arc_edges [list $nand2] [state_index [applysigma::arcs::read_states $path]]]
    dict for {name item} $edges {
        lappend result $name [dict get [lindex $item 1] side] [lindex $item 2] [lindex $item 3]
    }
    set result
} -result {NAND2-A-Y-rise {B 1} {rise fall} {} NAND2-A-Y-fall {B 1} {fall rise} {}}

test nominal-states-2 {an arc edge missing from the states fails} -body {
    arc_edges [list $nand2] [dict create NAND2-A-Y-rise {cell NAND2 related A output Y group slowest
        edge rise sense negative_unate delay {B 1} transition {B 1} when {}}]
} -returnCodes error -match glob -result {nominal-3:*NAND2-A-Y-fall*}

# a carry with two states of one sense on its A arc, and an XOR whose A arc
# is non-unate and split by sense
set carry [dict create cell CARRY pins {A {direction input} B {direction input} C {direction input} Y {direction output}} \
    arcs [list [dict create related A output Y sense negative_unate when "" \
        states [list [dict create side {B 0 C 1} sense negative_unate] [dict create side {B 1 C 0} sense negative_unate]]]]]
set xor [dict create cell XOR pins {A {direction input} B {direction input} Y {direction output}} \
    arcs [applysigma::arcs::groups [dict create related A output Y sense non_unate \
        states [list [dict create side {B 0} sense positive_unate] [dict create side {B 1} sense negative_unate]]]]]

test nominal-states-5 {a transition of its own state is a second run of the same edge} -body {
    set states [dict create \
        CARRY-A-Y-rise {cell CARRY related A output Y group slowest edge rise sense negative_unate
            delay {B 1 C 0} transition {B 0 C 1} when {}} \
        CARRY-A-Y-fall {cell CARRY related A output Y group slowest edge fall sense negative_unate
            delay {B 0 C 1} transition {B 0 C 1} when {}}]
    dict map {name item} [arc_edges [list $carry] $states] {
        list [dict get [lindex $item 1] side] [expr {[lindex $item 3] eq "" ? "" : [dict get [lindex $item 3] side]}]
    }
} -result {CARRY-A-Y-rise {{B 1 C 0} {B 0 C 1}} CARRY-A-Y-fall {{B 0 C 1} {}}}

test nominal-states-3 {every state of an arc edge is a run, each with the input edge of its sense} -body {
    dict map {name item} [state_edges [list $xor $carry] {}] {lindex $item 2}
} -result {XOR-A-Y-positive-rise-s0 {rise rise} XOR-A-Y-positive-fall-s0 {fall fall} XOR-A-Y-negative-rise-s0 {rise fall} XOR-A-Y-negative-fall-s0 {fall rise} CARRY-A-Y-rise-s0 {rise fall} CARRY-A-Y-fall-s0 {fall rise} CARRY-A-Y-rise-s1 {rise fall} CARRY-A-Y-fall-s1 {fall rise}}

# adder with carried CON
proc adder {cell} {
    dict create cell $cell \
        pins {A {direction input} B {direction input} CI {direction input}
            CON {direction output function "(!A * !B) + (!A * !CI) + (!B * !CI)"}
            SN {direction output function "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"}} \
        netlist [file join [configure -tmpdir] $cell.sp] ports {VSS VDD A B CI CON SN} \
        arcs [list [dict create related A output SN sense negative_unate when "" \
                states [list [dict create side {B 0 CI 1} sense negative_unate] \
                    [dict create side {B 1 CI 0} sense negative_unate]]] \
            [dict create related A output CON sense negative_unate when "" \
                states [list [dict create side {B 0 CI 1} sense negative_unate]]]]
}

# slowest SN rise with its transition at its own state, a fastest-state SN
# group, and slowest CON
proc adder_states {cell} {
    set states {}
    foreach {name group edge output delay transition when} {
        A-SN-rise slowest rise SN {B 0 CI 1} {B 1 CI 0} {}
        A-SN-fall slowest fall SN {B 0 CI 1} {B 0 CI 1} {}
        A-SN-fast1-rise fastest rise SN {B 1 CI 0} {B 1 CI 0} {(B * !CI)}
        A-SN-fast1-fall fastest fall SN {B 1 CI 0} {B 1 CI 0} {(B * !CI)}
        A-CON-rise slowest rise CON {B 0 CI 1} {B 0 CI 1} {}
        A-CON-fall slowest fall CON {B 0 CI 1} {B 0 CI 1} {}
    } {
        dict set states $cell-$name [dict create cell $cell related A output $output group $group \
            edge $edge sense negative_unate delay $delay transition $transition when $when]
    }
    return $states
}

# carry of each edge's delay and transition run, - for none
proc carries {edges} {
    dict map {name item} $edges {
        lmap run [list [lindex $item 1] [lindex $item 3]] {
            expr {$run eq "" ? "" : [dict exists $run carry] ? [dict get $run carry] : "-"}
        }
    }
}

test nominal-carry-1 {every SN run of FAx1 carries CON, slowest and fastest-state groups, delay and transition, at the greater whole-swing CI edge; CON runs carry nothing} -body {
    set caps {FAx1_TEST-CI-rise {1.12934 2.5} FAx1_TEST-CI-fall {1.0512 2.6}}
    carries [arc_edges [list [adder FAx1_TEST]] [adder_states FAx1_TEST] $caps]
} -result {FAx1_TEST-A-SN-rise {{CON 1.129} {CON 1.129}} FAx1_TEST-A-SN-fall {{CON 1.129} {}} FAx1_TEST-A-SN-fast1-rise {{CON 1.129} {}} FAx1_TEST-A-SN-fast1-fall {{CON 1.129} {}} FAx1_TEST-A-CON-rise {- {}} FAx1_TEST-A-CON-fall {- {}}}

test nominal-carry-2 {the ceiling is the greater CI edge in either order} -body {
    lmap caps {{FAx1_TEST-CI-rise {1.12934 0.9} FAx1_TEST-CI-fall {1.0512 0.9}}
            {FAx1_TEST-CI-rise {1.0512 0.9} FAx1_TEST-CI-fall {1.12934 0.9}}} {
        dict get [lindex [dict get [arc_edges [list [adder FAx1_TEST]] [adder_states FAx1_TEST] $caps] \
            FAx1_TEST-A-SN-fall] 1] carry
    }
} -result {{CON 1.129} {CON 1.129}}

test nominal-carry-3 {a CI input without one of its edges, or with none, fails} -body {
    list [catch {arc_edges [list [adder FAx1_TEST]] [adder_states FAx1_TEST] {FAx1_TEST-CI-rise {1.1 0.9}}} a] $a \
        [catch {arc_edges [list [adder FAx1_TEST]] [adder_states FAx1_TEST] {FAx1_TEST-CI-fall {1.1 0.9}}} b] $b \
        [catch {arc_edges [list [adder FAx1_TEST]] [adder_states FAx1_TEST]} c] [lindex [split $c :] 0]
} -result {1 {nominal-31: FAx1_TEST: SN carries CON at one CI input, and CI has no fall capacitance} 1 {nominal-31: FAx1_TEST: SN carries CON at one CI input, and CI has no rise capacitance} 1 nominal-31}

test nominal-carry-4 {a cell of another function with the same pins carries nothing} -body {
    set caps {HAxp5_TEST-CI-rise {1.1 0.9} HAxp5_TEST-CI-fall {1.1 0.9}}
    carries [arc_edges [list [adder HAxp5_TEST]] [adder_states HAxp5_TEST] $caps]
} -result {HAxp5_TEST-A-SN-rise {- -} HAxp5_TEST-A-SN-fall {- {}} HAxp5_TEST-A-SN-fast1-rise {- {}} HAxp5_TEST-A-SN-fast1-fall {- {}} HAxp5_TEST-A-CON-rise {- {}} HAxp5_TEST-A-CON-fall {- {}}}

test nominal-carry-6 {every SN state run of FAx1 carries CON at the tables' ceiling, CON state runs carry nothing, and a CI without capacitance fails} -body {
    set caps {FAx1_TEST-CI-rise {1.0512 0.9} FAx1_TEST-CI-fall {1.12934 0.9}}
    set edges [state_edges [list [adder FAx1_TEST]] $caps]
    list [dict map {name item} $edges {
        set run [lindex $item 1]
        expr {[dict exists $run carry] ? [dict get $run carry] : "-"}
    }] [catch {state_edges [list [adder FAx1_TEST]] {FAx1_TEST-CI-rise {1.1 0.9}}} message] $message
} -result {{FAx1_TEST-A-SN-rise-s0 {CON 1.129} FAx1_TEST-A-SN-fall-s0 {CON 1.129} FAx1_TEST-A-SN-rise-s1 {CON 1.129} FAx1_TEST-A-SN-fall-s1 {CON 1.129} FAx1_TEST-A-CON-rise-s0 - FAx1_TEST-A-CON-fall-s0 -} 1 {nominal-31: FAx1_TEST: SN carries CON at one CI input, and CI has no fall capacitance}}

# arc bench context at 0.50 V
proc bench_context {} {
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    dict create corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c] \
        fields $fields thresholds [applysigma::deck::thresholds $fields] \
        waveform [dict create rise [applysigma::deck::waveform $fields rise] \
            fall [applysigma::deck::waveform $fields fall]]
}

test nominal-carry-5 {the SN bench loads CON at 0.3 fF under a 1.129 fF ceiling and at the ceiling over it, and without carry has no CON load} -body {
    set info [adder FAx1_TEST]
    set caps {FAx1_TEST-CI-rise {1.12934 0.9} FAx1_TEST-CI-fall {1.0512 0.9}}
    lassign [dict get [arc_edges [list $info] [adder_states FAx1_TEST] $caps] FAx1_TEST-A-SN-rise] - run edge
    set points {{10 0.3 200} {10 5.76 200}}
    set context [bench_context]
    set carried [applysigma::deck::arc $context $info $run $edge $points]
    set plain [applysigma::deck::arc $context $info [dict remove $run carry] $edge $points]
    set others [join [lsearch -all -inline -not [split $carried \n] *cload_CON*] \n]
    list [regexp -all -inline -line {^.*cload_CON.*$} $carried] \
        [regexp -all -line {cload_CON} $plain] [expr {$others eq $plain}]
} -result {{{cload_CON CON 0 1f} {alter cload_CON 0.3f} {alter cload_CON 1.129f}} 0 1}

test nominal-nodeset-1 {each output's .nodeset is its level before the input edge: A falling with B low and CI high leaves CON low and SN high, A rising CON high and SN low} -body {
    set info [adder FAx1_TEST]
    set caps {FAx1_TEST-CI-rise {1.12934 0.9} FAx1_TEST-CI-fall {1.0512 0.9}}
    set edges [arc_edges [list $info] [adder_states FAx1_TEST] $caps]
    set context [bench_context]
    lmap name {FAx1_TEST-A-SN-rise FAx1_TEST-A-SN-fall} {
        lassign [dict get $edges $name] - run edge
        regexp -all -inline -line {^\.nodeset.*$} [applysigma::deck::arc $context $info $run $edge {{10 0.3 200}}]
    }
} -result {{{.nodeset v(CON)=0} {.nodeset v(SN)=0.5}} {{.nodeset v(CON)=0.5} {.nodeset v(SN)=0}}}

test nominal-nodeset-2 {the pin-capacitance bench sets each output's .nodeset at its level before the edge, for A rising and falling with B low and CI high} -body {
    set info [adder FAx1_TEST]
    set context [bench_context]
    lmap edge {rise fall} {
        regexp -all -inline -line {^\.nodeset.*$} \
            [applysigma::deck::pincap $context $info A {B 0 CI 1} $edge {CON 0.3 SN 0.3} 2020.0]
    }
} -result {{{.nodeset v(CON)=0.5} {.nodeset v(SN)=0}} {{.nodeset v(CON)=0} {.nodeset v(SN)=0.5}}}

# four corners {delay transition}, the last setting the window
proc corners {delays} {
    lmap delay $delays {list $delay [expr {$delay / 2.0}]}
}

# records without key and cell
proc chosen {choice} {
    lmap record [dict get $choice records] {lrange $record 4 end}
}

proc gaps {choice key} {
    lmap gap [dict get $choice gaps $key] {format %.2f $gap}
}

test nominal-choose-1 {each edge is taken from its slowest state, no group where the fastest is inside the bound} -body {
    set sides [dict create \
        CARRY-A-Y-rise-s0 [corners {10 20 30 40}] CARRY-A-Y-rise-s1 [corners {11 21 31 41}] \
        CARRY-A-Y-fall-s0 [corners {12 22 32 42}] CARRY-A-Y-fall-s1 [corners {11 21 31 41}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [chosen $choice] [dict get $choice probes] [dict keys [dict get $choice leads]]
} -result {{{slowest rise negative_unate {B 1 C 0} {B 1 C 0} {}} {slowest fall negative_unate {B 0 C 1} {B 0 C 1} {}}} {CARRY-A-Y-rise {41 20.5} CARRY-A-Y-fall {42 21.0}} {}}

test nominal-choose-6 {a non-unate arc writes both edges of each sense from that sense's state, with its condition} -body {
    set sides [dict create \
        XOR-A-Y-positive-rise-s0 [corners {10 20 30 40}] XOR-A-Y-positive-fall-s0 [corners {11 21 31 41}] \
        XOR-A-Y-negative-rise-s0 [corners {12 24 36 48}] XOR-A-Y-negative-fall-s0 [corners {15 25 35 45}]]
    lmap record [dict get [choose [list $xor] $sides {pct 5.0 ps 2.0}] records] {
        list [lindex $record 0] {*}[lrange $record 4 end]
    }
} -result {{XOR-A-Y-positive-rise slowest rise positive_unate {B 0} {B 0} (!B)} {XOR-A-Y-positive-fall slowest fall positive_unate {B 0} {B 0} (!B)} {XOR-A-Y-negative-rise slowest rise negative_unate {B 1} {B 1} (B)} {XOR-A-Y-negative-fall slowest fall negative_unate {B 1} {B 1} (B)}}

test nominal-choose-2 {gaps of the groups: nothing past the slowest, the fastest half a bound ahead} -body {
    set sides [dict create \
        CARRY-A-Y-rise-s0 [corners {10 20 30 40}] CARRY-A-Y-rise-s1 [corners {11 21 31 41}] \
        CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [gaps $choice CARRY-A-Y-rise] [gaps $choice CARRY-A-Y-fall]
} -result {{0.00 0.50 0.00 0.25} {0.00 0.00 0.00 0.00}}

test nominal-choose-5 {a gap just inside and just past the bound} -body {
    # s0 ahead of the chosen s1 at the first corner by 1.9 and 2.1 ps, over
    # 2 ps, and 1 ps behind it elsewhere, so no fastest group
    lmap first {11.9 12.1} {
        set sides [dict create \
            CARRY-A-Y-rise-s0 [corners [list $first 20 30 40]] CARRY-A-Y-rise-s1 [corners {10 21 31 41}] \
            CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
        set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
        list [lindex [chosen $choice] 0 3] [lindex [gaps $choice CARRY-A-Y-rise] 0] [llength [chosen $choice]]
    }
} -result {{{B 1 C 0} 0.95 2} {{B 1 C 0} 1.05 2}}

test nominal-choose-3 {states that cross between corners are both written, so the groups reach every state} -body {
    # s1 is slower at three corners, s0 at the first by 16 ps against 10 ps
    set sides [dict create \
        CARRY-A-Y-rise-s0 [corners {16 20 30 40}] CARRY-A-Y-rise-s1 [corners {10 24 36 48}] \
        CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [lmap record [dict get $choice records] {lindex $record 0}] [gaps $choice CARRY-A-Y-rise]
} -result {{CARRY-A-Y-rise CARRY-A-Y-fall CARRY-A-Y-fast0-rise CARRY-A-Y-fast0-fall} {0.00 0.00 0.00 0.00}}

test nominal-choose-4 {a state without its corner runs, or with three, fails} -body {
    set sides [dict create CARRY-A-Y-rise-s0 [corners {10 20 30 40}] CARRY-A-Y-rise-s1 [corners {12 24 36}]]
    list [catch {choose [list $carry] [dict remove $sides CARRY-A-Y-rise-s1] {pct 5.0 ps 2.0}} a] [lindex [split $a :] 0] \
        [catch {choose [list $carry] $sides {pct 5.0 ps 2.0}} b] [lindex [split $b :] 0]
} -result {1 nominal-18 1 nominal-19}

test nominal-choose-7 {the transition takes its own state where that is the slowest transition} -body {
    # s1 is chosen on delay; at the third corner s0's transition is 20 ps
    # against 18 ps
    set sides [dict create \
        CARRY-A-Y-rise-s0 {{10 5} {20 10} {30 20} {40 20}} CARRY-A-Y-rise-s1 {{11 5.5} {21 10.5} {31 18} {41 20.5}} \
        CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [lindex [chosen $choice] 0] [dict get $choice probes CARRY-A-Y-rise-t] [gaps $choice CARRY-A-Y-rise]
} -result {{slowest rise negative_unate {B 1 C 0} {B 0 C 1} {}} {40 20} {0.00 0.50 0.25 1.00}}

test nominal-choose-8 {each edge's fastest state is a group of its own, with both edges at that state} -body {
    set sides [dict create \
        CARRY-A-Y-rise-s0 [corners {10 20 30 40}] CARRY-A-Y-rise-s1 [corners {12 24 36 48}] \
        CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {11 21 31 41}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [lmap record [dict get $choice records] {list [lindex $record 0] {*}[lrange $record 7 end]}] \
        [dict get $choice leads]
} -result {{{CARRY-A-Y-rise {B 1 C 0} {B 1 C 0} {}} {CARRY-A-Y-fall {B 0 C 1} {B 0 C 1} {}} {CARRY-A-Y-fast0-rise {B 0 C 1} {B 0 C 1} {(!B * C)}} {CARRY-A-Y-fast0-fall {B 0 C 1} {B 0 C 1} {(!B * C)}} {CARRY-A-Y-fast1-rise {B 1 C 0} {B 1 C 0} {(B * !C)}} {CARRY-A-Y-fast1-fall {B 1 C 0} {B 1 C 0} {(B * !C)}}} {CARRY-A-Y-fast0-rise {4.0 3 48 40} CARRY-A-Y-fast1-fall {2.0 0 15 11}}}

test nominal-choose-9 {a fastest state 4.9% ahead gives no group, 5.1% gives one} -body {
    # 5% of 100 ps is above the 2 ps floor
    lmap slow {104.9 105.1} {
        set sides [dict create \
            CARRY-A-Y-rise-s0 [corners {100 100 100 100}] CARRY-A-Y-rise-s1 [corners [lrepeat 4 $slow]] \
            CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
        llength [dict get [choose [list $carry] $sides {pct 5.0 ps 2.0}] records]
    }
} -result {2 4}

test nominal-choose-10 {where 2 ps is the larger bound, 1.9 ps ahead gives no group, 2.1 ps gives one} -body {
    lmap slow {11.9 12.1} {
        set sides [dict create \
            CARRY-A-Y-rise-s0 [corners {10 10 10 10}] CARRY-A-Y-rise-s1 [corners [lrepeat 4 $slow]] \
            CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
        llength [dict get [choose [list $carry] $sides {pct 5.0 ps 2.0}] records]
    }
} -result {2 4}

test nominal-choose-11 {a transition far below the written groups' adds its state's group} -body {
    # equal delays, and s0's transition 20 ps against 30 ps at the last corner
    set sides [dict create \
        CARRY-A-Y-rise-s0 {{10 5} {20 10} {30 15} {40 20}} CARRY-A-Y-rise-s1 {{10 5} {20 10} {30 15} {40 30}} \
        CARRY-A-Y-fall-s0 [corners {15 25 35 45}] CARRY-A-Y-fall-s1 [corners {15 25 35 45}]]
    set choice [choose [list $carry] $sides {pct 5.0 ps 2.0}]
    list [lmap record [dict get $choice records] {lindex $record 0}] [gaps $choice CARRY-A-Y-rise] \
        [dict keys [dict get $choice leads]]
} -result {{CARRY-A-Y-rise CARRY-A-Y-fall CARRY-A-Y-fast0-rise CARRY-A-Y-fast0-fall} {0.00 0.00 0.00 0.00} {}}

# five states, one arc
# s4 at 95.1 ps runs 4.9 ps (5.2%) and s3 at 96 ps 4.0 ps (4.2%) ahead of 100 ps
proc choice_of {delays} {
    set states [lmap side {{B 0 C 0 D 0} {B 1 C 0 D 0} {B 0 C 1 D 0} {B 1 C 1 D 0} {B 0 C 0 D 1}} {
        dict create side $side sense negative_unate
    }]
    set info [dict create cell TRI_T arcs [list [dict create related A output Y sense negative_unate when "" \
        states $states]]]
    set sides [dict create]
    foreach edge {rise fall} {
        set index 0
        foreach delay $delays {
            dict set sides TRI_T-A-Y-$edge-s$index [lrepeat 4 [list $delay 50.0]]
            incr index
        }
    }
    set choice [choose [list $info] $sides {pct 5 ps 2}]
    lsort -unique [lmap record [dict get $choice records] {
        list [lindex $record 4] [lindex $record 0]
    }]
}

test nominal-choose-12 {besides the fastest state, every state more than the bound ahead of the default group gets a group, in either order} -body {
    list [choice_of {60 100 90 96 95.1}] [choice_of {95.1 96 90 100 60}]
} -result {{{fastest TRI_T-A-Y-fast0-fall} {fastest TRI_T-A-Y-fast0-rise} {fastest TRI_T-A-Y-fast2-fall} {fastest TRI_T-A-Y-fast2-rise} {fastest TRI_T-A-Y-fast4-fall} {fastest TRI_T-A-Y-fast4-rise} {slowest TRI_T-A-Y-fall} {slowest TRI_T-A-Y-rise}} {{fastest TRI_T-A-Y-fast0-fall} {fastest TRI_T-A-Y-fast0-rise} {fastest TRI_T-A-Y-fast2-fall} {fastest TRI_T-A-Y-fast2-rise} {fastest TRI_T-A-Y-fast4-fall} {fastest TRI_T-A-Y-fast4-rise} {slowest TRI_T-A-Y-fall} {slowest TRI_T-A-Y-rise}}}

test nominal-sides-1 {corner runs round trip through their stage file, a garbled one fails} -body {
    set path [file join $dir sides.tcl]
    write_sides $path [dict create XOR-A-Y-rise-s0 [corners {10 20 30 40}]]
    list [read_sides $path] \
        [catch {read_sides [written badsides.tcl "side X {{1 2} {3}}\n"]} m] [lindex [split $m :] 0] \
        [catch {read_sides [written nosides.tcl "# none\n"]} m] [lindex [split $m :] 0]
} -result {{XOR-A-Y-rise-s0 {{10 5.0} {20 10.0} {30 15.0} {40 20.0}}} 1 records-9 1 records-10}

# grid search with the probe replaced: every arc edge's transition is
# TRANSITION {slew load} in ps, the delay 1 ps
proc fake_grid {transition} {
    set info [dict create cell INV_TEST \
        arcs [list [dict create related A output Y sense negative_unate when "" \
            states [list [dict create side {} sense negative_unate]]]] \
        pins {A {direction input} Y {direction output slews {5 10 20} loads {0.72 1.44}}}]
    rename ::applysigma::nominal::probe ::applysigma::nominal::probe.saved
    proc ::applysigma::nominal::probe {context edges slews loads end stage} [string map [list @T@ $transition] {
        set result {}
        foreach name [dict keys $edges] {
            set load [lindex [dict get $loads INV_TEST Y] $end]
            dict set result $name [list 1.0 [apply {{slew load} {@T@}} [lindex $slews $end] $load]]
        }
        return $result
    }]
    try {
        grid {} [list $info] {INV_TEST-A-rise 0.3285 INV_TEST-A-fall 0.5}
    } finally {
        rename ::applysigma::nominal::probe {}
        rename ::applysigma::nominal::probe.saved ::applysigma::nominal::probe
    }
}

test nominal-search-1 {the slew index doubles up to the largest transition, loads reach the least capacitance} -body {
    # 158.4 ps at 160 ps and 1.44 fF
    set grid [fake_grid {expr {0.9 * $slew + 10 * $load}}]
    list [dict get $grid slews] [dict get $grid loads INV_TEST Y] [dict get $grid capacitance]
} -result {{5 10 20 40 80 160} {0.32 0.72 1.44} 0.3285}

test nominal-search-2 {a first point whose own transition falls below it is probed again} -body {
    # 4.5 ps at 5 ps, 4.4 ps at 4.5 ps, 4.38 ps at 4.4 ps, 4.36 ps at 4.3 ps
    set grid [fake_grid {expr {0.2 * $slew + 3.5 + 0 * $load}}]
    list [dict get $grid slews] [format %.4g [dict get $grid least]]
} -result {{4.3 5 10 20} 4.36}

test nominal-search-3 {a transition that keeps falling fails after the last round} -body {
    fake_grid {expr {0.5 * $slew + 0 * $load}}
} -returnCodes error -match glob -result {nominal-6:*}

test nominal-search-4 {a transition past six doublings fails} -body {
    fake_grid {expr {$slew > 10 ? 1e6 : 10 + 0 * $load}}
} -returnCodes error -match glob -result {grid-5:*}

# early checks

# one-cell run options
proc early {folder args} {
    set base [makeDirectory $folder]
    dict merge [dict create corner tt_0p70v_25c \
        limits [file join $::root signoff asap7.limits.toml] spec [file join $::root spec cells.tcl] \
        cells INVx8_ASAP7_75t_R out [file join $base out] build [file join $base build] jobs 1] $args
}

# error and job folders made
proc stopped {options} {
    set status [catch {characterise $options} message]
    list $status $message [llength [glob -nocomplain -directory [dict get $options build] */runs]]
}

test nominal-early-1 {a missing committed grid fails before the first job} -body {
    stopped [early nominal-early-1 grid /nonexistent/grid.tcl]
} -match glob -result {1 {applysigma-6: cannot read /nonexistent/grid.tcl: no such file or directory} 0}

test nominal-early-2 {an output folder that cannot be written fails before the first job} -body {
    set plain [makeFile "" nominal-early-plain]
    list [stopped [early nominal-early-2 out [file join $plain out]]] \
        [stopped [early nominal-early-2b out /sys/applysigma]]
} -match glob -result {{1 {nominal-26: cannot write in the folder */nominal-early-plain/out/tt_0p70v_25c: *nominal-early-plain is a file, not a folder} 0} {1 {nominal-26: cannot write in the folder /sys/applysigma/tt_0p70v_25c: *} 0}}

test nominal-early-3 {a build folder or cache that cannot be written fails before the first job} -body {
    set plain [makeFile "" nominal-early-plain3]
    list [lrange [stopped [early nominal-early-3 build [file join $plain build]]] 0 0] \
        [string match {nominal-26: cannot write in the folder /sys/cache:*} \
            [lindex [stopped [early nominal-early-3b cache /sys/cache]] 1]]
} -result {1 1}

test nominal-early-4 {a committed grid without the cell's loads fails before the first job} -body {
    set grid [written early-grid.tcl "slews {5 10}\nloads OTHER_CELL Y {0.3 0.6}\nlargest 10\nleast 5\ncapacitance 0.3\n"]
    stopped [early nominal-early-4 grid $grid]
} -match glob -result {1 {nominal-23: INVx8_ASAP7_75t_R has no load index in */early-grid.tcl} 0}

test nominal-early-5 {a job count that is not a positive integer is refused} -body {
    list [catch {characterise [early nominal-early-5 jobs 0]} a] $a [catch {characterise [early nominal-early-5 jobs x]} b] $b
} -result {1 {nominal-25: jobs is '0', not a positive integer} 1 {nominal-25: jobs is 'x', not a positive integer}}

test nominal-early-6 {a missing or garbled committed states file fails before the first job} -body {
    set garbled [written early-states.tcl "state INVx8_ASAP7_75t_R-A-Y-rise INVx8_ASAP7_75t_R A Y\n"]
    list [stopped [early nominal-early-6 states /nonexistent/states.tcl]] \
        [lrange [stopped [early nominal-early-6b states $garbled]] 0 0] \
        [string match arcs-8:* [lindex [stopped [early nominal-early-6c states $garbled]] 1]]
} -match glob -result {{1 {applysigma-6: cannot read /nonexistent/states.tcl: no such file or directory} 0} 1 1}

test nominal-early-7 {a committed state that the cell's function does not sensitise fails by name} -body {
    set wrong [written early-wrong.tcl "state NAND2xp33_ASAP7_75t_R-A-Y-rise NAND2xp33_ASAP7_75t_R A Y slowest rise negative_unate {B 0} {B 0} {}\n"]
    lindex [stopped [early nominal-early-7 states $wrong]] 1
} -match glob -result {arcs-24: *NAND2xp33_ASAP7_75t_R A to Y is not negative_unate with {B 0}*}

set committed {
    {CARRY-A-Y-rise CARRY A Y slowest rise negative_unate {B 1 C 0} {B 1 C 0} {}}
    {CARRY-A-Y-fall CARRY A Y slowest fall negative_unate {B 0 C 1} {B 0 C 1} {}}
    {INV-A-Y-rise INV A Y slowest rise negative_unate {} {} {}}
}

test nominal-same-1 {states chosen again must be the committed ones of the same cells} -body {
    set changed [lreplace [lrange $committed 0 1] 1 1 \
        {CARRY-A-Y-fall CARRY A Y slowest fall negative_unate {B 0 C 1} {B 1 C 0} {}}]
    list [same_states [lrange $committed 0 1] $committed states.tcl] \
        [catch {same_states $changed $committed states.tcl} m] $m \
        [catch {same_states [lrange $committed 0 0] $committed states.tcl} m] $m \
        [catch {same_states [concat $committed {{INV-A-Y-fall INV A Y slowest fall negative_unate {} {} {}}}] \
            $committed states.tcl} m] $m
} -result {{} 1 {nominal-29: CARRY-A-Y-fall: chosen {slowest fall negative_unate {B 0 C 1} {B 1 C 0} {}}, states.tcl has {slowest fall negative_unate {B 0 C 1} {B 0 C 1} {}}} 1 {nominal-30: states.tcl has CARRY-A-Y-fall, which are not chosen here} 1 {nominal-28: INV-A-Y-fall is chosen here and is not in states.tcl}}

test nominal-report-1 {a missed fastest-state group or a gap past the bound gives its cell a reason to be left out} -body {
    set table {slews {5 10} loads {0.3 0.6} delay {{1 2} {3 4}} transition {{1 2} {3 4}}
        worst {0.5 0.1 1.0 delay 7.5 0.45} missed 0}
    set states [dict create \
        CARRY-A-Y-rise {delay {B 1 C 0} transition {B 1 C 0}} \
        CARRY-A-Y-fast0-rise {delay {B 0 C 1} transition {B 0 C 1}}]
    set choice [dict create states $states gaps {CARRY-A-Y-rise {0.2 0.3 0.4 0.5}} leads {}]
    set clean [dict create CARRY-A-Y-rise $table CARRY-A-Y-fast0-rise $table]
    set missed [dict replace $clean CARRY-A-Y-fast0-rise [dict replace $table missed 1]]
    set crossed [dict replace $choice gaps {CARRY-A-Y-rise {0.2 1.01 0.4 0.5}}]
    list [lindex [arc_report CARRY $clean $choice] 1] \
        [lindex [arc_report CARRY $missed $choice] 1] \
        [lindex [arc_report CARRY $clean $crossed] 1]
} -result {{} {{CARRY-A-Y-fast0-rise missed between points}} {{CARRY-A-Y-rise: another state runs past the groups' delay on the fast side by 1.01 of the bound}}}

cleanupTests
