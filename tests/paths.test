source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::paths::error_pct applysigma::paths::misses applysigma::paths::read_chains \
    applysigma::paths::read_verilog applysigma::paths::walk applysigma::paths::sides applysigma::paths::receivers \
    applysigma::paths::held applysigma::paths::carried_stages

# path comparison

test paths-compare-1 {a path 10.1% off fails and 9.9% passes, above and below} -body {
    list [misses 110.1 100.0] [misses 109.9 100.0] [misses 89.9 100.0] [misses 90.1 100.0]
} -result {1 0 1 0}

test paths-compare-4 {in the class of 20% a path 20.1% off fails and 19.9% passes, above and below} -body {
    list [misses 120.1 100.0 20.0] [misses 119.9 100.0 20.0] [misses 79.9 100.0 20.0] [misses 80.1 100.0 20.0]
} -result {1 0 1 0}

test paths-compare-2 {the error is signed, OpenSTA against ngspice} -body {
    list [format %.3f [error_pct 55.0 50.0]] [format %.3f [error_pct 45.0 50.0]]
} -result {10.000 -10.000}

test paths-compare-3 {a garbled or non-positive path delay fails} -body {
    list [catch {error_pct 12x 50.0} a] [lindex [split $a :] 0] \
        [catch {error_pct 50.0 nan} b] [lindex [split $b :] 0] \
        [catch {error_pct 50.0 0.0} c] [lindex [split $c :] 0]
} -result {1 paths-32 1 paths-32 1 paths-33}

# chains and netlists

test paths-chains-1 {the committed chains file reads, with its stress chains and the receiver bench} -body {
    set chains [read_chains [file join $::root designs chains.tcl]]
    lmap kind {chain stress receiver} {llength [lsearch -all -index 1 $chains $kind]}
} -result {8 52 1}

test paths-chains-2 {an unknown option, a missing load, garbled text or no chain fails} -body {
    set result {}
    foreach text {
        "chain c1 -slew 20 -load 2 -fanout 3"
        "chain c1 -slew 20"
        "chain c1 -slew 20 -load \{"
        "receiver r1 -slew 20 -load 2 -driver u1 -receiver u2"
        "chain c1 -slew 20 -load 2 -senses {u1 both}"
        "chain c1 -slew -5 -load 2"
        "stress s1 -slew 20 -load 2 -gated min"
        "chain c1 -slew 20 -load -0.1"
        "chain c1 -slew 20 -load 2 -case {sa 1 sb}"
        "chain c1 -slew 20 -load 2 -case {sa 2}"
        "chain c1 -slew 20 -load 2 -case {in 1}"
    } {
        catch {read_chains [makeFile $text chains.tcl]} message
        lappend result [lindex [split $message :] 0]
    }
    set result
} -result {paths-4 paths-8 paths-1 paths-9 paths-7 paths-5 paths-4 paths-49 paths-46 paths-50 paths-50}

test paths-chains-3 {a chain with -case and no end load reads} -body {
    set chain [lindex [read_chains [makeFile "chain c1 -slew 20 -load 0 -case {sa 1 sb 0}" chains.tcl]] 0]
    list [dict get $chain load] [dict get $chain case]
} -result {0 {sa 1 sb 0}}

set three {
module three (in, sa, sb, sc, sd, out);
  input in, sa, sb, sc, sd;
  output out;
  wire n1, n2;
  NAND2_T u1 (.A(in), .B(sa), .Y(n1));
  FA_T u2 (.A(sb), .B(sc), .CI(n1), .CON(c2), .SN(n2));
  NAND2_T u3 (.A(sd), .B(n2), .Y(out));
endmodule
}
set directions {NAND2_T {A input B input Y output} FA_T {A input B input CI input CON output SN output}}

test paths-verilog-1 {the stages of a three-stage chain, in order} -body {
    set design [read_verilog [makeFile $three three.v] three]
    lmap stage [walk $design $directions in out] {
        list [dict get $stage instance] [dict get $stage pin] [dict get $stage output]
    }
} -result {{u1 A Y} {u2 CI SN} {u3 B Y}}

test paths-verilog-2 {a statement that is not a declaration or an instance fails} -body {
    catch {read_verilog [makeFile [string map {"endmodule" "assign out = n2;\nendmodule"} $three] bad.v] three} message
    lindex [split $message :] 0
} -result paths-15

test paths-verilog-3 {a net that reaches the end through two pins fails} -body {
    set text [string map {".A(sd)" ".A(n1)"} $three]
    set design [read_verilog [makeFile $text fork.v] three]
    catch {walk $design $directions in out} message
    set message
} -match glob -result {paths-18: three: net n1 reaches out through 2 pins*}

# side values of a three-stage chain
# u2 is taken in its positive sense, slowest at A=1 B=0 rising and A=0 B=1
# falling; the tables make A=0 B=1 the fastest rising and A=1 B=0 falling.
set records {
    {NAND2_T-A-Y-rise NAND2_T A Y slowest rise negative_unate {B 1} {B 1} {}}
    {NAND2_T-A-Y-fall NAND2_T A Y slowest fall negative_unate {B 1} {B 1} {}}
    {NAND2_T-B-Y-rise NAND2_T B Y slowest rise negative_unate {A 1} {A 1} {}}
    {NAND2_T-B-Y-fall NAND2_T B Y slowest fall negative_unate {A 1} {A 1} {}}
    {FA_T-CI-SN-positive-rise FA_T CI SN slowest rise positive_unate {A 1 B 0} {A 1 B 0} {(!A * B) + (A * !B)}}
    {FA_T-CI-SN-positive-fall FA_T CI SN slowest fall positive_unate {A 0 B 1} {A 0 B 1} {(!A * B) + (A * !B)}}
    {FA_T-CI-SN-positive-fast0-rise FA_T CI SN fastest rise positive_unate {A 0 B 1} {A 0 B 1} {(!A * B)}}
    {FA_T-CI-SN-positive-fast0-fall FA_T CI SN fastest fall positive_unate {A 0 B 1} {A 0 B 1} {(!A * B)}}
    {FA_T-CI-SN-positive-fast1-rise FA_T CI SN fastest rise positive_unate {A 1 B 0} {A 1 B 0} {(A * !B)}}
    {FA_T-CI-SN-positive-fast1-fall FA_T CI SN fastest fall positive_unate {A 1 B 0} {A 1 B 0} {(A * !B)}}
    {FA_T-CI-SN-negative-rise FA_T CI SN slowest rise negative_unate {A 0 B 0} {A 0 B 0} {(!A * !B) + (A * B)}}
    {FA_T-CI-SN-negative-fall FA_T CI SN slowest fall negative_unate {A 1 B 1} {A 1 B 1} {(!A * !B) + (A * B)}}
}
set tables {
    NAND2_T-A-Y-rise {rise {{1 1} {1 1}}} NAND2_T-A-Y-fall {fall {{1 1} {1 1}}}
    NAND2_T-B-Y-rise {rise {{1 1} {1 1}}} NAND2_T-B-Y-fall {fall {{1 1} {1 1}}}
    FA_T-CI-SN-positive-rise {rise {{50 50} {50 50}}} FA_T-CI-SN-positive-fall {fall {{50 50} {50 50}}}
    FA_T-CI-SN-positive-fast0-rise {rise {{10 10} {20 20}}} FA_T-CI-SN-positive-fast0-fall {fall {{25 25} {25 25}}}
    FA_T-CI-SN-positive-fast1-rise {rise {{10 20} {20 45}}} FA_T-CI-SN-positive-fast1-fall {fall {{10 10} {20 30}}}
}

proc vector_of {type edge} {
    set design [read_verilog [makeFile $::three three.v] three]
    set stages [walk $design $::directions in out]
    set chosen [sides $design $stages $::records {u2 positive_unate} $type $edge $::tables]
    list [lsort -stride 2 [dict get $chosen vector]] [lmap stage [dict get $chosen stages] {dict get $stage key}]
}

test paths-sides-1 {max path, input rising: SN falls, so u2 at its slowest falling state} -body {
    vector_of max rise
} -result {{sa 1 sb 0 sc 1 sd 1} {NAND2_T-A-Y-fall FA_T-CI-SN-positive-fall NAND2_T-B-Y-rise}}

test paths-sides-2 {max path, input falling: SN rises, so u2 at its slowest rising state} -body {
    vector_of max fall
} -result {{sa 1 sb 1 sc 0 sd 1} {NAND2_T-A-Y-rise FA_T-CI-SN-positive-rise NAND2_T-B-Y-fall}}

test paths-sides-3 {min path, input rising: the falling fast group of the least table, A=1 B=0} -body {
    vector_of min rise
} -result {{sa 1 sb 1 sc 0 sd 1} {NAND2_T-A-Y-fall FA_T-CI-SN-positive-fast1-fall NAND2_T-B-Y-rise}}

test paths-sides-4 {min path, input falling: the rising fast group of the least table, A=0 B=1} -body {
    vector_of min fall
} -result {{sa 1 sb 0 sc 1 sd 1} {NAND2_T-A-Y-rise FA_T-CI-SN-positive-fast0-rise NAND2_T-B-Y-fall}}

test paths-sides-5 {a side port that two stages need at both levels fails, naming the state} -body {
    set design [read_verilog [makeFile [string map {".A(sd)" ".A(sb)"} $three] shared.v] three]
    set stages [walk $design $directions in out]
    set changed [lmap record $records {
        if {[lindex $record 1] eq "NAND2_T" && [lindex $record 2] eq "B"} {
            lset record 7 {A 1}
        }
        set record
    }]
    catch {sides $design $stages $changed {u2 positive_unate} max rise $tables} message
    set message
} -match glob -result {paths-27: three max rise: no side vector reaches NAND2_T-B-Y-rise at u3, because sb=1 there and sb=0 at u2*}

test paths-sides-6 {a non-unate stage without a named sense fails} -body {
    set design [read_verilog [makeFile $three three.v] three]
    catch {sides $design [walk $design $directions in out] $records {} max rise $tables} message
    lindex [split $message :] 0
} -result paths-22

# cells off the path
set four [string map {"endmodule" "  NAND2_T r1 (.A(ra), .B(n1), .Y(o1));\n  FA_T r2 (.A(rb), .B(rc), .CI(n2), .CON(o2), .SN(o3));\nendmodule"} $three]
set four [string map {"input in, sa, sb, sc, sd;" "input in, sa, sb, sc, sd, ra, rb, rc;" "(in, sa, sb, sc, sd, out)" "(in, sa, sb, sc, sd, ra, rb, rc, out)"} $four]
set infos [dict create \
    NAND2_T [dict create pins {A {direction input} B {direction input} Y {direction output function "!(A * B)"}} \
        arcs {{related A output Y states {{side {B 1}}}} {related B output Y states {{side {A 1}}}}}] \
    FA_T [dict create pins {A {direction input} B {direction input} CI {direction input}
            CON {direction output function "!((A * B) + (CI * (A + B)))"}
            SN {direction output function "!((A ^ B) ^ CI)"}} \
        arcs {{related CI output CON states {{side {A 1 B 0}} {side {A 0 B 1}}}}
            {related CI output SN states {{side {A 0 B 0}} {side {A 1 B 1}}}}}]]

test paths-receivers-1 {a cell off the path holds the first state of its receiving pin's first arc} -body {
    set design [read_verilog [makeFile $four four.v] three]
    set stages [walk $design $directions in out]
    set chosen [receivers $design $stages $infos [dict create vector {sa 1} stages {}]]
    lsort -stride 2 [dict get $chosen vector]
} -result {ra 1 rb 1 rc 0 sa 1}

test paths-receivers-2 {a receiver that needs a side port at the other level, or receives two nets, fails} -body {
    set design [read_verilog [makeFile $four four.v] three]
    set stages [walk $design $directions in out]
    catch {receivers $design $stages $infos [dict create vector {rb 0} stages {}]} a
    set twice [read_verilog [makeFile [string map {".A(rb)" ".A(n1)"} $four] twice.v] three]
    catch {receivers $twice $stages $infos [dict create vector {} stages {}]} b
    list [lindex [split $a :] 0] [lindex [split $b :] 0]
} -result {paths-44 paths-43}

# side inputs held by -case
test paths-held-1 {A=1 B=0 puts u2 in its positive sense at the state of its fastest-state group} -body {
    set design [read_verilog [makeFile $three three.v] three]
    set chosen [held $design [walk $design $directions in out] $records $infos {} {sa 1 sb 1 sc 0 sd 1} rise]
    lmap stage [dict get $chosen stages] {list [dict get $stage key] [dict get $stage state]}
} -result {{NAND2_T-A-Y-fall {B 1}} {FA_T-CI-SN-positive-fast1-fall {A 1 B 0}} {NAND2_T-B-Y-rise {A 1}}}

test paths-held-2 {A=0 B=0 has no group of its own: the default group of the negative sense, at the held state} -body {
    set design [read_verilog [makeFile $three three.v] three]
    set chosen [held $design [walk $design $directions in out] $records $infos {} {sa 1 sb 0 sc 0 sd 1} rise]
    lmap stage [dict get $chosen stages] {list [dict get $stage key] [dict get $stage out_edge] [dict get $stage state]}
} -result {{NAND2_T-A-Y-fall fall {B 1}} {FA_T-CI-SN-negative-rise rise {A 0 B 0}} {NAND2_T-B-Y-fall fall {A 1}}}

test paths-held-4 {a receiver keeps a port that the case holds, at the case's level} -body {
    set design [read_verilog [makeFile $four four.v] three]
    set stages [walk $design $directions in out]
    set chosen [receivers $design $stages $infos [dict create vector {rb 0 rc 0} stages {}] {rb 0 rc 0}]
    lsort -stride 2 [dict get $chosen vector]
} -result {ra 1 rb 0 rc 0}

test paths-held-3 {a side pin off the case, a state that holds the output, or a named sense the state does not give, fails} -body {
    set design [read_verilog [makeFile $three three.v] three]
    set stages [walk $design $directions in out]
    set result {}
    foreach {senses case} {{} {sa 1 sb 1 sc 0} {} {sa 0 sb 1 sc 0 sd 1} {u2 negative_unate} {sa 1 sb 1 sc 0 sd 1}} {
        catch {held $design $stages $records $infos $senses $case rise} message
        lappend result [lindex [split $message :] 0]
    }
    set result
} -result {paths-47 paths-48 paths-51}

test paths-levels-1 {every net before the edge, from the ports through the functions} -body {
    set design [read_verilog [makeFile $four four.v] three]
    lsort -stride 2 [applysigma::paths::Levels $design $infos {in 0 sa 1 sb 1 sc 0 sd 1 ra 1 rb 1 rc 0}]
} -result {c2 0 in 0 n1 1 n2 1 o1 0 o2 0 o3 1 out 0 ra 1 rb 1 rc 0 sa 1 sb 1 sc 0 sd 1}

test paths-levels-2 {a net that no port reaches fails} -body {
    set design [read_verilog [makeFile [string map {".B(sa)" ".B(o3)"} $four] loop.v] three]
    catch {applysigma::paths::Levels $design $infos {in 0 sb 1 sc 0 sd 1 ra 1 rb 1 rc 0}} message
    lindex [split $message :] 0
} -result paths-42

# FAx1 stages off the tables
set carryLib {library (carry_test) {
  cell (FAx1_T) {
    pin (A) { direction : input ; capacitance : 0.6 ; rise_capacitance_range (0.5, 0.5); fall_capacitance_range (0.5, 0.5); }
    pin (B) { direction : input ; capacitance : 0.6 ; rise_capacitance_range (0.5, 0.5); fall_capacitance_range (0.5, 0.5); }
    pin (CI) { direction : input ; capacitance : 1.0 ; rise_capacitance_range (0.8, 0.8); fall_capacitance_range (0.8, 0.8); }
    pin (CON) { direction : output ; function : "!((A * B) + (CI * (A + B)))" ; }
    pin (SN) { direction : output ; function : "!((A ^ B) ^ CI)" ; }
  }
}}
set carryNet {
module carry1 (in, sa, sb, out);
  input in, sa, sb;
  output out;
  wire c1, o1, o2;
  FAx1_T u1 (.A(sa), .B(sb), .CI(in), .CON(c1), .SN(out));
  FAx1_T r1 (.A(sa), .B(sb), .CI(c1), .CON(o1), .SN(o2));
endmodule
}

# {instance CON-load table-load} of each stage outside the tables
proc carried_of {text load} {
    set library [applysigma::liberty::parse_text $::carryLib]
    set design [read_verilog [makeFile $text carry1.v] carry1]
    set stages [walk $design {FAx1_T {A input B input CI input CON output SN output}} in out]
    lmap stage [carried_stages $library $design $stages $load] {
        list [dict get $stage instance] [format %.4g [dict get $stage load]] [format %.4g [dict get $stage table]]
    }
}

test paths-carried-1 {CON into one CI with SN loaded past one CI is the table's case} -body {
    carried_of $carryNet 2.0
} -result {}

test paths-carried-2 {CON into one CI at a lighter SN load, or CON open, is outside the tables} -body {
    list [carried_of $carryNet 0.5] [carried_of [string map {"  FAx1_T r1" "  // FAx1_T r1"} $carryNet] 2.0]
} -result {{{u1 1 0.5}} {{u1 0 1}}}

test paths-carried-3 {a CON load 5.1% past the table's is outside, 4.9% is not} -body {
    list [carried_of $carryNet [expr {1.0 / 1.051}]] [carried_of $carryNet [expr {1.0 / 1.049}]]
} -result {{{u1 1 0.9515}} {}}

# a sense without its sense group
set sumLib {library (sum_test) {
  cell (SUM_T) {
    pin (S) {
      direction : output ;
      timing () {
        related_pin : "A" ; timing_sense : positive_unate ; when : "(!B * CI)" ;
        cell_rise (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
        cell_fall (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
      }
      timing () {
        related_pin : "A" ; timing_sense : positive_unate ; when : "(B * !CI)" ;
        cell_rise (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("11, 12", "13, 14"); }
        cell_fall (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("15, 16", "17, 18"); }
      }
    }
  }
}}

test paths-groups-1 {a slowest record whose sense group is not written takes its state's own group, on each edge} -body {
    set records {
        {SUM_T-A-S-positive-rise SUM_T A S slowest rise positive_unate {B 1 CI 0} {B 1 CI 0} {(!B * CI) + (B * !CI)}}
        {SUM_T-A-S-positive-fall SUM_T A S slowest fall positive_unate {B 0 CI 1} {B 0 CI 1} {(!B * CI) + (B * !CI)}}
        {SUM_T-A-S-positive-fast0-rise SUM_T A S fastest rise positive_unate {B 0 CI 1} {B 0 CI 1} {(!B * CI)}}
        {SUM_T-A-S-positive-fast0-fall SUM_T A S fastest fall positive_unate {B 0 CI 1} {B 0 CI 1} {(!B * CI)}}
        {SUM_T-A-S-positive-fast1-rise SUM_T A S fastest rise positive_unate {B 1 CI 0} {B 1 CI 0} {(B * !CI)}}
        {SUM_T-A-S-positive-fast1-fall SUM_T A S fastest fall positive_unate {B 1 CI 0} {B 1 CI 0} {(B * !CI)}}
    }
    set tables [applysigma::paths::group_tables [applysigma::liberty::parse_text $sumLib] $records]
    list [dict get $tables SUM_T-A-S-positive-rise rise] [dict get $tables SUM_T-A-S-positive-fall fall]
} -result {{{11.0 12.0} {13.0 14.0}} {{5.0 6.0} {7.0 8.0}}}

test paths-groups-2 {a slowest record with neither its sense group nor its state's group fails} -body {
    set records {
        {SUM_T-A-S-positive-rise SUM_T A S slowest rise positive_unate {B 1 CI 1} {B 1 CI 1} {(!B * CI) + (B * !CI)}}
    }
    catch {applysigma::paths::group_tables [applysigma::liberty::parse_text $sumLib] $records} message
    lindex [split $message :] 0
} -result paths-29

# bench results
proc bench_log {name text} {
    set dir [makeDirectory $name]
    applysigma::write_atomic [file join $dir ngspice.log] $text
    return $dir
}

test paths-reader-1 {delays and transitions in ps, transitions over the derate, nets at their levels} -body {
    set dir [bench_log bench-ok "dpath = 3e-11\nd0 = 1e-11\nt0 = 1.2e-11\nd1 = 2e-11\nt1 = 2.4e-11\nl0 = 0.001\nl1 = 0.499\nl2 = 0.002"]
    lassign [applysigma::paths::reader 2 0.5 0.5 {in 0.0 n1 0.5 out 0.0} $dir] path stages
    list [format %.3f $path] [lmap pair $stages {lmap value $pair {format %.3f $value}}]
} -result {30.000 {{10.000 24.000} {20.000 48.000}}}

test paths-reader-2 {a net that starts 10% of the supply off its level fails, in either direction; 9% passes} -body {
    set result {}
    foreach level {0.051 0.449 0.045} expected {0.0 0.5 0.0} {
        set dir [bench_log bench-level "dpath = 3e-11\nd0 = 1e-11\nt0 = 1.2e-11\nl0 = 0.0\nl1 = $level"]
        lappend result [catch {applysigma::paths::reader 1 0.5 0.5 [list in 0.0 n1 $expected] $dir} message] \
            [lindex [split [lindex $message 0] :] 0]
    }
    set result
} -result {1 paths-45 1 paths-45 0 30.0}

# report
proc report_case {chain error {limit 10.0} {left {}}} {
    set stage [dict create instance u1 cell INV_T pin A output Y out_edge fall state {}]
    dict create corner tt_0p50v_25c chain $chain type max edge rise kind chain limit $limit carried {} left_out $left \
        missed [expr {abs($error) > $limit}] \
        error $error plain 100.0 simulated 100.0 simulated_stages {{10.0 20.0}} \
        timed [dict create arrival [expr {100.0 + $error}] stages [list [dict create delay 10.0 slew 20.0]]] \
        chosen [dict create stages [list $stage]]
}

test paths-report-1 {the stage table is that of the path furthest off, fast or slow, in either order} -body {
    set a [report_case c1 -9.0]
    set b [report_case c2 5.0]
    lmap order [list [list $a $b] [list $b $a]] {
        regexp -line {^(c\d), max path} [applysigma::paths::report $order {} test] -> worst
        set worst
    }
} -result {c1 c1}

test paths-report-3 {against their limits, 9% of 10% is nearer than -15% of 20%, in either order} -body {
    set a [report_case c1 9.0]
    set b [report_case c2 -15.0 20.0]
    lmap order [list [list $a $b] [list $b $a]] {
        regexp -line {^(c\d), max path} [applysigma::paths::report $order {} test] -> worst
        set worst
    }
} -result {c1 c1}

test paths-report-2 {a report without a path fails} -body {
    catch {applysigma::paths::report {} {} test} message
    lindex [split $message :] 0
} -result paths-41

test paths-report-4 {a left-out chain is marked and listed by its cell, and the nearest path is a written one} -body {
    set a [report_case c1 4.0]
    set b [report_case c2 12.0 10.0 {NAND_T}]
    set c [report_case c3 -11.0 10.0 {NAND_T}]
    lmap order [list [list $a $b $c] [list $c $b $a]] {
        set text [applysigma::paths::report $order {} test]
        regexp -line {^(c\d), max path} $text -> worst
        list $worst [regexp -line {^\| tt_0p50v_25c \| c2 \| .* \| \+12\.0 \(miss, left out\) \| 10 \|} $text] \
            [regexp -inline -line {^\| tt_0p50v_25c \| NAND_T \| .*$} $text]
    }
} -result {{c1 1 {{| tt_0p50v_25c | NAND_T | c2 | max | rise | +12.0 | 10 |}}} {c1 1 {{| tt_0p50v_25c | NAND_T | c2 | max | rise | +12.0 | 10 |}}}}

test paths-report-5 {a report whose every chain holds a left-out cell fails} -body {
    catch {applysigma::paths::report [list [report_case c1 12.0 10.0 {NAND_T}]] {} test} message
    lindex [split $message :] 0
} -result paths-41

# left-out cells
test paths-left-1 {the cells of a design that the written library lacks, each once} -body {
    set design [dict create instances [dict create u1 {cell INV_T} u2 {cell NAND_T} u3 {cell NAND_T} r1 {cell INV_T}]]
    list [applysigma::paths::left_out $design {INV_T NAND_T}] [applysigma::paths::left_out $design {INV_T}] \
        [applysigma::paths::left_out $design {}]
} -result {{} NAND_T {INV_T NAND_T}}

test paths-left-2 {a left-out cell stands only on a missed path through it at its own corner} -body {
    set missed [dict create corner tt_0p50v_25c left_out {NAND_T} missed 1]
    set held [dict replace $missed missed 0]
    set elsewhere [dict replace $missed corner tt_0p70v_25c]
    set other [dict replace $missed left_out {XOR_T}]
    lmap cases [list [list $missed] [list $held] [list $elsewhere] [list $other] [list $held $missed]] {
        applysigma::paths::unbacked tt_0p50v_25c {INV_T NAND_T} {INV_T} $cases
    }
} -result {{} {{NAND_T at tt_0p50v_25c}} {{NAND_T at tt_0p50v_25c}} {{NAND_T at tt_0p50v_25c}} {}}

test paths-left-4 {a left-out cell is backed by a missed path where it is the only left-out cell, or by any where it never is} -body {
    set alone [dict create corner tt_0p50v_25c left_out {NAND_T} missed 0]
    set shared [dict create corner tt_0p50v_25c left_out {NAND_T XOR_T} missed 1]
    lmap cases [list [list $alone $shared] [list $shared $alone] [list $shared] [list $alone [dict replace $alone missed 1]]] {
        applysigma::paths::unbacked tt_0p50v_25c {NAND_T XOR_T} {} $cases
    }
} -result {{{NAND_T at tt_0p50v_25c}} {{NAND_T at tt_0p50v_25c}} {} {{XOR_T at tt_0p50v_25c}}}

test paths-left-5 {each left-out cell's worst path by error over limit, taken where it is the only left-out cell, in either order} -body {
    set a [dict create id a corner tt_0p50v_25c left_out {NAND_T} error -12.0 limit 10]
    set b [dict create id b corner tt_0p50v_25c left_out {NAND_T} error 21.0 limit 20]
    set c [dict create id c corner tt_0p50v_25c left_out {NAND_T XOR_T} error -36.0 limit 20]
    set d [dict create id d corner tt_0p50v_25c left_out {XOR_T NAND_T} error -30.0 limit 20]
    lmap cases [list [list $a $b $c $d] [list $d $c $b $a]] {
        set left [applysigma::paths::worst_left $cases]
        lmap key [lsort [dict keys $left]] {list {*}$key [dict get $left $key id]}
    }
} -result {{{tt_0p50v_25c NAND_T a} {tt_0p50v_25c XOR_T c}} {{tt_0p50v_25c NAND_T a} {tt_0p50v_25c XOR_T c}}}

test paths-left-3 {a written cell stands on a gated path only at its own corner and only where nothing is left out} -body {
    set gated [dict create corner tt_0p50v_25c left_out {} cells {INV_T NAND_T}]
    set ungated [dict replace $gated left_out {XOR_T} cells {INV_T XOR_T}]
    set elsewhere [dict replace $gated corner tt_0p70v_25c cells {INV_T}]
    lmap cases [list [list $gated] [list $ungated] [list $elsewhere] [list $ungated $gated]] {
        applysigma::paths::untimed tt_0p50v_25c {INV_T NAND_T} $cases
    }
} -result {{} {{INV_T at tt_0p50v_25c} {NAND_T at tt_0p50v_25c}} {{INV_T at tt_0p50v_25c} {NAND_T at tt_0p50v_25c}} {}}

# one stage that the report prints, simulated alone with the chain's input
# slew and a lumped load of its fan-out's written capacitance
test paths-stage-1 {chain1 u2 at 0.50 V, max path, input rising: OpenSTA's stage delay within the arc bound of a lone run} -body {
    set corner tt_0p50v_25c
    set joined [file join [makeDirectory paths-lib] applysigma_asap7_$corner.lib]
    applysigma::edit::join_cells [file join $::root liberty $corner] $joined
    set build [makeDirectory paths-stage]
    set run [applysigma::paths::prepare [dict create corner $corner \
        limits [file join $::root signoff asap7.limits.toml] liberty $joined characterised $joined \
        states [file join $::root liberty $corner states.tcl] chains [file join $::root designs chains.tcl] \
        build $build jobs 1]]
    foreach item [dict get $run chains] {
        if {[dict get $item name] eq "chain1"} {
            set chain $item
        }
    }
    set design [dict get $run designs chain1]
    set stages [walk $design [dict get $run directions] in out]
    set chosen [receivers $design $stages [dict get $run infos] \
        [sides $design $stages [dict get $run records] [dict get $chain senses] max rise [dict get $run tables]]]
    set case [dict get $chosen vector]
    set timed [applysigma::timing::run [dict create liberty $joined netlist [dict get $chain netlist] top chain1 \
        from in to out edge rise delay max slew [dict get $chain slew] load [dict get $chain load] \
        case $case dead keep] [file join $build sta]]

    # u2 NAND2xp33_L A to Y rising drives u3's A1 alone, so its load is that pin's rising maximum
    lassign [dict get $timed stages] first second
    set stage [lindex [dict get $chosen stages] 1]
    set caps [applysigma::paths::input_capacitance [dict get $run library] AOI222xp33_ASAP7_75t_SL A1]
    set load [lindex [dict get $caps rise] 1]
    set context [dict get $run context]
    set info [dict get $run infos NAND2xp33_ASAP7_75t_L]
    set arc [dict create related A output Y side [dict get $stage state]]
    set alone [applysigma::nominal::simulate $context stage [dict create u2 [list $info $arc {rise fall} \
        [list [list [dict get $first slew] $load 2000.0]]]]]
    set delay [lindex [dict get $alone u2] 0 0]
    set ratio [applysigma::grid::ratio {pct 5 ps 2} $delay [dict get $second delay]]
    list [dict get $second instance] [expr {abs([dict get $second load] - $load) < 1e-3}] \
        [expr {$ratio <= 1.0}] [format "%.2f ps alone, %.2f ps in OpenSTA" $delay [dict get $second delay]]
} -match glob -result {u2 1 1 *}

cleanupTests
