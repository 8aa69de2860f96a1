source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::timing::*

# joined 0.50 V library for the sta runs; empty joins liberty/tt_0p50v_25c
set library [expr {[info exists ::env(TIMING_LIBERTY)] ? $::env(TIMING_LIBERTY) : ""}]

set dir [makeDirectory timing]

proc library {} {
    if {$::library eq ""} {
        set path [file join $::dir applysigma_asap7_tt_0p50v_25c.lib]
        exec [info nameofexecutable] [file join $::root bin applysigma] join \
            -dir [file join $::root liberty tt_0p50v_25c] -out $path 2>@1
        set ::library $path
    }
    return $::library
}

# a saved log without its first line, which tells how it was made
proc saved {{name dead_arc}} {
    set text [applysigma::read_text [file join $::testdir cases timing_$name.log]]
    return [string range $text [string first \n $text]+1 end]
}

# the saved log with one line replaced, or removed when the replacement is {}
proc edited {old new} {
    set lines [split [saved] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        return -code error "no line '$old' in the saved log"
    }
    if {$new eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $new
    }
    join $lines \n
}

# a saved log with the first line 'old' below the line 'header' replaced
proc replaced {name header old new} {
    set lines [split [saved $name] \n]
    set start [lsearch -exact $lines $header]
    if {$start < 0} {
        return -code error "no line '$header' in the saved $name log"
    }
    set index [lsearch -exact -start $start $lines $old]
    if {$index < 0} {
        return -code error "no line '$old' below '$header' in the saved $name log"
    }
    lset lines $index $new
    join $lines \n
}

proc settings {args} {
    dict merge [dict create liberty [library] netlist [file join $::root designs dead_arc.v] \
        top dead_arc from a to y edge fall delay max slew 80 load 1 case {s 0 t 1} dead keep] $args
}

# the message's id
proc id {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    lindex [split $message :] 0
}

set arrivalRow {                               112.3749   data arrival time}
set outputRow {   0.3017   15.9807   68.7970   68.7970 v u1/Y (XOR2xp5_ASAP7_75t_R)}

# saved report

test timing-1 {a saved report is read exactly} -body {
    set report [read_report [saved]]
    list [dict keys $report] [dict get $report type] [dict get $report from] \
        [dict get $report to] [dict get $report edge] [dict get $report arrival]
} -result {{type from to edge arrival stages dcalc disabled} max a y fall 112.3749}

test timing-2 {the stages of a saved report are read exactly} -body {
    dict get [read_report [saved]] stages
} -result {{instance u1 cell XOR2xp5_ASAP7_75t_R from A to Y edge fall delay 68.7970 slew 15.9807 load 0.3017} {instance u2 cell NAND2xp33_ASAP7_75t_R from A to Y edge rise delay 43.5779 slew 63.7499 load 1.0000}}

test timing-3 {the live arcs' dcalc of a saved report is read exactly} -body {
    dict get [read_report [saved]] dcalc
} -result {{instance u1 from A to Y from_edge fall edge fall sense positive_unate when !B input_slew 80.0000 load 0.3017 delay 68.7970 slew 15.9807} {instance u2 from A to Y from_edge fall edge rise sense negative_unate when {} input_slew 15.9807 load 1.0000 delay 43.5779 slew 63.7499}}

test timing-4 {the disabled arcs of a saved report are read exactly} -body {
    dict get [read_report [saved]] disabled
} -result {{instance u1 from A to Y sense negative_unate when B reason false} {instance u1 from B to Y sense positive_unate when !A reason constant} {instance u1 from B to Y sense negative_unate when A reason constant} {instance u2 from B to Y sense negative_unate when {} reason constant}}

test timing-5 {a missing arrival line fails} -body {
    read_report [edited $arrivalRow {}]
} -returnCodes error -match glob -result {timing-*: no data arrival time line*}

test timing-6 {a garbled delay number fails with the line} -body {
    read_report [edited $outputRow [string map {68.7970 68.79x0} $outputRow]]
} -returnCodes error -match glob -result {timing-*: delay '68.79x0' is not a number:*u1/Y*}

test timing-7 {an unknown row in the path table fails} -body {
    read_report [edited $outputRow "$outputRow\n            15.9807    0.0000   68.7970 v n1 (net)"]
} -returnCodes error -match glob -result {timing-*: unknown row in the path table:*n1 (net)*}

test timing-8 {a number out of its column fails} -body {
    read_report [edited $outputRow [string map {{68.7970   68.7970} {68.7970  68.7970 }} $outputRow]]
} -returnCodes error -match glob -result {timing-*: '68.7970' is in no column:*}

test timing-9 {a missing slew of a pin row fails} -body {
    read_report [edited $outputRow [string map {15.9807 {       }} $outputRow]]
} -returnCodes error -match glob -result {timing-*: no slew in the row:*u1/Y*}

test timing-10 {an arrival line garbled or followed by a row fails} -body {
    list [id {read_report [edited $arrivalRow [string map {112.3749 112,3749} $arrivalRow]]}] \
        [id {read_report [edited $arrivalRow "$arrivalRow\n            63.7499    0.0000  112.3749 ^ y (out)"]}]
} -result {timing-26 timing-18}

test timing-11 {a disabled arc missing from the list or garbled fails} -body {
    list [id {read_report [edited {disabled: u1 B Y positive_unate !A constant} {}]}] \
        [id {read_report [edited {disabled: u1 B Y positive_unate !A constant} {disabled: u1 B Y \{}]}] \
        [id {read_report [edited {disabled: u1 B Y positive_unate !A constant} {disabled: u1 B Y positive_unate !A stuck}]}] \
        [id {read_report [edited {disabled arcs: 4} {}]}]
} -result {timing-14 timing-11 timing-12 timing-13}

test timing-12 {a missing header line fails} -body {
    lmap line {{Startpoint: a (input port)} {Endpoint: y (output port)} {Path Type: max}} {
        id {read_report [edited $line {}]}
    }
} -result {timing-15 timing-15 timing-15}

test timing-13 {a missing or garbled dcalc value or a missing dcalc stage fails} -body {
    list [id {read_report [edited {Slew = 63.7499} {}]}] \
        [id {read_report [edited {Slew = 63.7499} {Slew = 63.74.99}]}] \
        [id {read_report [edited {dcalc stage: u2 A Y fall rise negative_unate {}} {}]}]
} -result {timing-37 timing-38 timing-24}

test timing-14 {a dcalc delay or load just past the tolerance fails, one within it passes} -body {
    set load {|       total_output_net_capacitance = 0.3017}
    list [id {read_report [edited {Delay = 43.5779} {Delay = 43.5782}]}] \
        [id {read_report [edited {Delay = 43.5779} {Delay = 43.5776}]}] \
        [id {read_report [edited {Delay = 43.5779} {Delay = 43.5780}]}] \
        [id {read_report [edited $load [string map {0.3017 0.3020} $load]]}] \
        [id {read_report [edited $load [string map {0.3017 0.3014} $load]]}] \
        [id {read_report [edited $load [string map {0.3017 0.3018} $load]]}]
} -result {timing-39 timing-39 {no error} timing-40 timing-40 {no error}}

test timing-15 {a dcalc stage that is not the path's fails} -body {
    list [id {read_report [edited {dcalc stage: u2 A Y fall rise negative_unate {}} {dcalc stage: u2 B Y fall rise negative_unate {}}]}] \
        [id {read_report [edited {dcalc stage: u2 A Y fall rise negative_unate {}} {dcalc stage: u2 A Y rise rise negative_unate {}}]}]
} -result {timing-32 timing-33}

test timing-16 {an empty or truncated log fails} -body {
    set text [saved]
    list [id {read_report ""}] \
        [id {read_report [string range $text 0 [string first "data arrival time" $text]+16]}] \
        [id {read_report [string range $text 0 [string first "dcalc stage: u2" $text]-1]}]
} -result {timing-13 timing-19 timing-24}

set agreed [dict create liberty lib netlist v top dead_arc from a to y edge fall delay max slew 80 \
    load 1 case {s 0 t 1} dead keep]

# a saved report with one value replaced
proc changed {key index field value {name dead_arc}} {
    set report [read_report [saved $name]]
    set list [dict get $report $key]
    lset list $index [dict replace [lindex $list $index] $field $value]
    dict replace $report $key $list
}

test timing-17 {a path type, start, end or edge other than the settings' fails} -body {
    set report [read_report [saved]]
    list [id {applysigma::timing::Agree $report $agreed log}] \
        {*}[lmap {key value} {delay min from s to n1 edge rise} {
            id {applysigma::timing::Agree $report [dict replace $agreed $key $value] log}
        }]
} -result {{no error} timing-7 timing-7 timing-7 timing-7}

test timing-18 {a first input slew just past the tolerance fails on either side} -body {
    set report [read_report [saved]]
    lmap slew {80.0003 79.9997 80.0001 79.9999} {
        id {applysigma::timing::Agree $report [dict replace $agreed slew $slew] log}
    }
} -result {timing-8 timing-8 {no error} {no error}}

test timing-19 {with dead arcs kept out, a slew off the live arc's fails on either side} -body {
    set plain [dict replace $agreed dead plain]
    list {*}[lmap slew {15.9810 15.9804 15.9808} {
            id {applysigma::timing::Agree [changed stages 0 slew $slew] $agreed log}
        }] \
        {*}[lmap slew {15.9810 15.9804 15.9808} {
            id {applysigma::timing::Agree [changed dcalc 1 input_slew $slew] $agreed log}
        }] \
        [id {applysigma::timing::Agree [changed stages 0 slew 32.7960] $plain log}] \
        [id {applysigma::timing::Agree [changed dcalc 1 input_slew 32.7960] $plain log}]
} -result {timing-9 timing-9 {no error} timing-10 timing-10 {no error} {no error} {no error}}

# sta runs

test timing-20 {with dead arcs kept out, the NAND2 sees the slew of the XOR2's live arc} -body {
    set report [run [settings] [file join $dir keep]]
    lassign [dict get $report dcalc] first second
    lassign [dict get $report stages] stage
    list [dict get $first when] [expr {[dict get $second input_slew] == [dict get $first slew]}] \
        [expr {[dict get $stage slew] == [dict get $first slew]}] \
        [lsort [lmap arc [dict get $report disabled] {list [dict get $arc instance] [dict get $arc from] [dict get $arc reason]}]]
} -result {!B 1 1 {{u1 A false} {u1 B constant} {u1 B constant} {u2 B constant}}}

test timing-21 {OpenSTA still merges dead arcs' slews: without the handling the NAND2 sees a larger slew} -body {
    set kept [dict get [lindex [dict get [run [settings] [file join $dir keep]] dcalc] 1] input_slew]
    set plain [run [settings dead plain] [file join $dir plain]]
    set merged [dict get [lindex [dict get $plain dcalc] 1] input_slew]
    list [expr {$merged > $kept}] [dict get $plain disabled]
} -result {1 {}}

test timing-22 {the command line and the log are kept in the run folder} -body {
    set run [file join $dir files]
    run [settings] $run
    set command [applysigma::read_text [file join $run sta.cmd]]
    list [string match "env PATHS_LIBERTY=* 'PATHS_CASE=s 0 t 1' PATHS_DEAD=keep sta -no_init -no_splash -exit *paths.tcl\n" $command] \
        [file size [file join $run sta.log]]
} -match glob -result {1 [1-9]*}

test timing-23 {a conflicting or repeated case pair fails} -body {
    list [catch {run [settings case {s 0 t 1 s 1}] [file join $dir conflict]} a] $a \
        [id {run [settings case {s 0 t 1 t 1}] [file join $dir twice]}]
} -match glob -result {1 {timing-5: sta exited with 1,*case sets s to 0 and to 1} timing-5}

test timing-24 {a case pair of an unknown port, an output or the start fails} -body {
    list [catch {run [settings case {s 0 t 1 nokit 1}] [file join $dir unknown]} a] $a \
        [id {run [settings case {s 0 t 1 y 1}] [file join $dir output]}] \
        [id {run [settings case {s 0 t 1 a 1}] [file join $dir start]}] \
        [id {run [settings case {s 0 t 2}] [file join $dir value]}]
} -match glob -result {1 {timing-5:*dead_arc has no port nokit} timing-5 timing-5 timing-5}

test timing-25 {a missing or unknown setting fails} -body {
    list [id {run [dict remove [settings] load] [file join $dir missing]}] \
        [id {run [settings extra 1] [file join $dir extra]}] \
        [id {run {liberty} [file join $dir odd]}]
} -result {timing-2 timing-3 timing-1}

test timing-26 {paths.tcl fails on a missing setting of its own} -body {
    set saved [array get ::env PATHS_*]
    try {
        dict for {key value} [settings] {
            set ::env(PATHS_[string toupper $key]) $value
        }
        unset ::env(PATHS_LOAD)
        list [catch {exec sta -no_init -no_splash -exit [file join $::root sta paths.tcl] </dev/null 2>@1} output] \
            [string match "*PATHS_LOAD is not set*" $output]
    } finally {
        array unset ::env PATHS_*
        array set ::env $saved
    }
} -result {1 1}

test timing-27 {a side input left without a case value fails with dead arcs kept out} -body {
    list [catch {run [settings case {s 0}] [file join $dir open]} a] $a \
        [id {run [settings case {t 1}] [file join $dir undecided]}]
} -match glob -result {1 {timing-5:*u2/B is not held by case*} timing-5}

test timing-28 {a missing path fails} -body {
    run [settings case {s 0 t 0}] [file join $dir nopath]
} -returnCodes error -match glob -result {timing-5:*0 paths from a fall to y}

test timing-29 {a Warning line in the log fails} -body {
    set netlist [makeFile {module dead_arc (a, s, t, y);
  input a, s, t;
  output y;
  wire n1;
  XOR2xp5_ASAP7_75t_R u1 (.A(a), .B(s), .Y(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(t), .Y(y));
  nokit_cell u3 (.A(a));
endmodule
} timing_warning.v $dir]
    run [settings netlist $netlist] [file join $dir warning]
} -returnCodes error -match glob -result {timing-6:*Warning*}

test timing-30 {sta missing from PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [makeDirectory timing-empty]
    array unset ::auto_execs
    try {
        id {run [settings] [file join $dir nosta]}
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
} -result timing-4

test timing-31 {a run past the CPU limit fails} -body {
    set limit $applysigma::timing::cpu_limit
    set applysigma::timing::cpu_limit 0
    try {
        run [settings] [file join $dir cpu]
    } finally {
        set applysigma::timing::cpu_limit $limit
    }
} -returnCodes error -match glob -result {timing-5: sta was killed by *CPU limit is 0 s*}

# live groups

# a chain of the cells from a to y, each with b and c on its side inputs
proc xor3 {top cells} {
    set text "module $top (a, b, c, y);\n  input a, b, c;\n  output y;\n"
    set net a
    set index 0
    foreach cell $cells {
        incr index
        set out [expr {$index == [llength $cells] ? "y" : "n$index"}]
        if {$out ne "y"} {
            append text "  wire $out;\n"
        }
        append text "  $cell u$index (.A($net), .B(b), .C(c), .Y($out));\n"
        set net $out
    }
    makeFile "${text}endmodule\n" timing_$top.v $::dir
}

proc xor3_settings {top cells args} {
    settings liberty [file join $::testdir cases timing_wider.lib] netlist [xor3 $top $cells] \
        top $top edge rise case {b 0 c 0} {*}$args
}

set senseGroup {dcalc stage: u1 A Y rise rise positive_unate (!B*!C)+(B*C)}
set fullGroup {dcalc stage: u1 A Y rise rise positive_unate !B*!C}

test timing-live-groups-1 {with b=0 c=0 the sense group and the full-state group both stay live, the max path takes the sense group's 50 ps and the min path the full-state group's 30 ps, in both orders} -body {
    lmap cell {XOR3N XOR3W} {
        set max [run [xor3_settings $cell $cell] [file join $dir $cell-max]]
        set min [run [xor3_settings $cell $cell delay min] [file join $dir $cell-min]]
        list [lmap arc [dict get $max disabled] {list [dict get $arc when] [dict get $arc reason]}] \
            [lmap live [dict get $max dcalc] {list [dict get $live when] [dict get $live delay] [dict get $live slew]}] \
            [dict get $max arrival] [dict get [lindex [dict get $max stages] 0] slew] \
            [dict get $min arrival] [dict get [lindex [dict get $min stages] 0] slew]
    }
} -result {{{{(!B*C)+(B*!C) false}} {{(!B*!C)+(B*C) 50.0000 40.0000} {!B*!C 30.0000 20.0000}} 50.0000 40.0000 30.0000 20.0000} {{{(!B*C)+(B*!C) false}} {{!B*!C 30.0000 20.0000} {(!B*!C)+(B*C) 50.0000 40.0000}} 50.0000 40.0000 30.0000 20.0000}}

test timing-live-groups-2 {the saved logs of the XOR3N and XOR3W chain are those sta gives now} -body {
    lmap type {max min} {
        expr {[run [xor3_settings live_groups {XOR3N XOR3W} delay $type] [file join $dir chain-$type]]
            eq [read_report [saved live_groups_$type]]}
    }
} -result {1 1}

test timing-live-groups-3 {a saved log holds one dcalc entry per live group, tagged with its stage and when} -body {
    lmap live [dict get [read_report [saved live_groups_max]] dcalc] {
        dict remove $live from to from_edge edge sense load
    }
} -result {{instance u1 when (!B*!C)+(B*C) input_slew 80.0000 delay 50.0000 slew 40.0000} {instance u1 when !B*!C input_slew 80.0000 delay 30.0000 slew 20.0000} {instance u2 when !B*!C input_slew 40.0000 delay 30.0000 slew 20.0000} {instance u2 when (!B*!C)+(B*C) input_slew 40.0000 delay 50.0000 slew 40.0000}}

test timing-live-groups-4 {a max stage's delay off the greater live group's by just past the tolerance fails, in either group and order} -body {
    set u2Sense [string map {u1 u2} $senseGroup]
    set u2Full [string map {u1 u2} $fullGroup]
    lmap {header old new} [list \
        $senseGroup 50.0000 50.0003 $senseGroup 50.0000 49.9997 $senseGroup 50.0000 50.0001 \
        $fullGroup 30.0000 50.0003 $fullGroup 30.0000 50.0001 $fullGroup 30.0000 49.9997 \
        $u2Sense 50.0000 49.9997 $u2Full 30.0000 50.0003 $u2Full 30.0000 49.9999] {
        id {read_report [replaced live_groups_max $header "Delay = $old" "Delay = $new"]}
    }
} -result {timing-39 timing-39 {no error} timing-39 {no error} {no error} timing-39 timing-39 {no error}}

test timing-live-groups-5 {a min stage's delay off the lesser live group's by just past the tolerance fails, in either group and order} -body {
    set u2Sense [string map {u1 u2} $senseGroup]
    set u2Full [string map {u1 u2} $fullGroup]
    lmap {header old new} [list \
        $fullGroup 30.0000 29.9997 $fullGroup 30.0000 30.0003 $fullGroup 30.0000 29.9999 \
        $senseGroup 50.0000 29.9997 $senseGroup 50.0000 30.0001 $senseGroup 50.0000 30.0003 \
        $u2Sense 50.0000 29.9997 $u2Full 30.0000 30.0003 $u2Full 30.0000 30.0001] {
        id {read_report [replaced live_groups_min $header "Delay = $old" "Delay = $new"]}
    }
} -result {timing-39 timing-39 {no error} timing-39 {no error} {no error} timing-39 timing-39 {no error}}

set chain [dict create liberty lib netlist v top live_groups from a to y edge rise delay max slew 80 \
    load 1 case {b 0 c 0} dead keep]

test timing-live-groups-6 {with dead arcs kept out, a slew off the greater live group's on a max path fails, in either group and order} -body {
    list [id {applysigma::timing::Agree [read_report [saved live_groups_max]] $chain log}] \
        {*}[lmap {index slew} {0 40.0003 0 39.9997 0 40.0001 1 40.0003 1 39.9999 2 40.0003 3 39.9997 2 40.0001} {
            id {applysigma::timing::Agree [changed dcalc $index slew $slew live_groups_max] $chain log}
        }]
} -result {{no error} timing-9 timing-9 {no error} timing-9 {no error} timing-9 timing-9 {no error}}

test timing-live-groups-7 {with dead arcs kept out, a slew off the lesser live group's on a min path fails, in either group and order} -body {
    set min [dict replace $chain delay min]
    list [id {applysigma::timing::Agree [read_report [saved live_groups_min]] $min log}] \
        {*}[lmap {index slew} {1 19.9997 1 20.0003 1 20.0001 0 19.9997 0 20.0001 2 19.9997 3 19.9997 3 20.0001} {
            id {applysigma::timing::Agree [changed dcalc $index slew $slew live_groups_min] $min log}
        }]
} -result {{no error} timing-9 timing-9 {no error} timing-9 {no error} timing-9 timing-9 {no error}}

test timing-live-groups-8 {an input slew of any live group off the set slew or the slew the last stage carries fails} -body {
    set min [dict replace $chain delay min]
    list {*}[lmap {index slew} {0 80.0003 1 79.9997 1 80.0001} {
            id {applysigma::timing::Agree [changed dcalc $index input_slew $slew live_groups_max] $chain log}
        }] \
        {*}[lmap {index slew} {2 40.0003 3 39.9997 3 40.0001} {
            id {applysigma::timing::Agree [changed dcalc $index input_slew $slew live_groups_max] $chain log}
        }] \
        [id {applysigma::timing::Agree [changed dcalc 3 input_slew 20.0003 live_groups_min] $min log}] \
        [id {applysigma::timing::Agree [changed dcalc 2 input_slew 40.0000 live_groups_min] $min log}]
} -result {timing-8 timing-8 {no error} timing-10 timing-10 {no error} timing-10 timing-10}

test timing-live-groups-9 {a stage without a live group fails} -body {
    set text [saved live_groups_max]
    set report [read_report $text]
    set dcalc [dict get $report dcalc]
    list [id {read_report [string range $text 0 [string first "dcalc stage: u2" $text]-1]}] \
        [id {applysigma::timing::Agree [dict replace $report dcalc [lrange $dcalc 0 1]] $chain log}] \
        [id {applysigma::timing::Agree [dict replace $report dcalc [lrange $dcalc 2 3]] $chain log}] \
        [id {applysigma::timing::Agree [dict replace $report dcalc {}] [dict replace $chain dead plain] log}]
} -result {timing-24 timing-41 timing-41 timing-41}

test timing-live-groups-10 {a holding group is never reported as a dead arc} -body {
    read_report [edited {disabled: u1 B Y positive_unate !A constant} {disabled: u1 B Y positive_unate !A wider}]
} -returnCodes error -match glob -result {timing-12: unknown reason 'wider'*}

cleanupTests
