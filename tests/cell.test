source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::applysigma

set info [dict create cell INV_TEST area 0.05832 \
    pins {A {direction input} Y {direction output function (!A) loads {0.18 0.36 0.72}}} \
    arcs [list [dict create related A output Y sense negative_unate when ""]]]
set states [dict create INV_TEST-A-Y-rise {sense negative_unate side {}} \
    INV_TEST-A-Y-fall {sense negative_unate side {}}]
set data [dict create slews {5 10} loads {0.18 0.36 0.72} \
    delay {{1 2 3} {4 5 6}} transition {{7 8 9} {10 11 12}}]
set tables [dict create INV_TEST-A-Y-rise $data INV_TEST-A-Y-fall $data]
set caps {INV_TEST-A-rise 0.31 INV_TEST-A-fall 0.33}

test cell-1 {a cell group takes the larger edge as its capacitance and names its template} -body {
    set cell [cell::cell $info $states $tables $caps {5 10}]
    set pin [liberty::find $cell pin A]
    set timing [lindex [liberty::groups [liberty::find $cell pin Y] timing] 0]
    list [liberty::attr $pin capacitance] [liberty::attr $pin fall_capacitance] \
        [liberty::attr $timing timing_sense] [liberty::args [liberty::find $timing cell_rise delay_template_2x3]]
} -result {0.33 0.33 negative_unate delay_template_2x3}

test cell-2 {the capacitance is the larger edge in either order} -body {
    set a [cell::cell $info $states $tables {INV_TEST-A-rise 0.33 INV_TEST-A-fall 0.31} {5 10}]
    liberty::attr [liberty::find $a pin A] capacitance
} -result 0.33

test cell-3 {an edge without a capacitance or a table fails} -body {
    list [catch {cell::cell $info $states $tables {INV_TEST-A-rise 0.31} {5 10}} a] \
        [catch {cell::cell $info $states [dict remove $tables INV_TEST-A-Y-fall] $caps {5 10}} b] \
        [lindex [split $a :] 0] [lindex [split $b :] 0]
} -result {1 1 cell-1 cell-2}

test cell-4 {a unate arc whose chosen state has the other sense fails} -body {
    set changed $states
    dict set changed INV_TEST-A-Y-fall sense positive_unate
    cell::cell $info $changed $tables $caps {5 10}
} -returnCodes error -match glob -result {cell-3:*INV_TEST-A-Y-fall is negative_unate*positive_unate*}

test cell-5 {each sense of a non-unate arc is a group with its condition and its own tables} -body {
    set arc [dict create related A output Y sense non_unate states [list \
        [dict create side {B 0} sense positive_unate] [dict create side {B 1} sense negative_unate]]]
    set xor [dict create cell XOR_TEST area 0.1 \
        pins {A {direction input} B {direction input} Y {direction output function (A^B) loads {0.18 0.36 0.72}}} \
        arcs [applysigma::arcs::groups $arc]]
    set chosen [dict create \
        XOR_TEST-A-Y-positive-rise {sense positive_unate side {B 0}} XOR_TEST-A-Y-positive-fall {sense positive_unate side {B 0}} \
        XOR_TEST-A-Y-negative-rise {sense negative_unate side {B 1}} XOR_TEST-A-Y-negative-fall {sense negative_unate side {B 1}}]
    set other [dict replace $data delay {{11 12 13} {14 15 16}}]
    set xorTables [dict create XOR_TEST-A-Y-positive-rise $data XOR_TEST-A-Y-positive-fall $data \
        XOR_TEST-A-Y-negative-rise $other XOR_TEST-A-Y-negative-fall $data]
    set cell [cell::cell $xor $chosen $xorTables {XOR_TEST-A-rise 0.3 XOR_TEST-A-fall 0.3 XOR_TEST-B-rise 0.3 XOR_TEST-B-fall 0.3} {5 10}]
    lmap timing [liberty::groups [liberty::find $cell pin Y] timing] {
        list [liberty::attr $timing timing_sense] [liberty::unquote [liberty::attr $timing when]] \
            [lindex [dict get [liberty::table [liberty::find $timing cell_rise delay_template_2x3]] values] 0]
    }
} -result {{positive_unate (!B) {1.0 2.0 3.0}} {negative_unate (B) {11.0 12.0 13.0}}}

test cell-header-1 {the header defines every template its cells use, with that table's index} -body {
    set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c]
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set cell [cell::cell $info $states $tables $caps {5 10}]
    set header [cell::header $corner $fields {5 10} [cell::shapes [list $cell] [cell::known $fields]]]
    set template [liberty::find $header lu_table_template delay_template_2x3]
    list [liberty::complex_values $template index_1] [liberty::complex_values $template index_2] \
        [liberty::attr $header default_max_transition] [liberty::attr $header nom_voltage]
} -result {{{5, 10}} {{0.18, 0.36, 0.72}} 10 0.5}

test cell-header-2 {a table naming a template outside the kit's and NxM fails} -body {
    set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c]
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set cell [liberty::group cell INV_TEST [list [liberty::group pin A [list \
        [cell::table cell_rise nokit_template {5 10} {1 2} {{1 2} {3 4}}]]]]]
    cell::shapes [list $cell] [cell::known $fields]
} -returnCodes error -match glob -result {cell-4:*nokit_template*}

test cell-shapes-1 {a shape takes the indices of its first table, and a kit template is not added} -body {
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set first [liberty::group cell A_TEST [list [liberty::group pin Y [list \
        [cell::table cell_rise delay_template_2x2 {5 10} {1 2} {{1 2} {3 4}}] \
        [cell::table cell_fall delay_template_7x7_x1 {1 2 3 4 5 6 7} {1 2 3 4 5 6 7} [lrepeat 7 {1 2 3 4 5 6 7}]]]]]]
    set second [liberty::group cell B_TEST [list [liberty::group pin Y [list \
        [cell::table cell_rise delay_template_2x2 {6 12} {3 4} {{1 2} {3 4}}]]]]]
    list [cell::shapes [list $first $second] [cell::known $fields]] \
        [cell::shapes [list $second $first] [cell::known $fields]]
} -result {{{delay_template_2x2 {5.0 10.0} {1.0 2.0}}} {{delay_template_2x2 {6.0 12.0} {3.0 4.0}}}}

test cell-waveform-1 {the driver waveform gains a row for every slew, scaled from the first} -body {
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set node [lindex [dict get $fields normalized_driver_waveform] 0]
    set first [lindex [dict get [liberty::table $node] values] 0]
    set table [liberty::table [cell::waveform $node {2.5 5 10240}]]
    set last [lindex [dict get $table values] end]
    set shape [dict get [liberty::table $node] index_1]
    list [dict get $table index_1] \
        [expr {abs([lindex $last end] - [lindex $first end] * 10240 / [lindex $shape 0]) < 0.01 * [lindex $last end]}]
} -result {{2.5 5.0 10240.0} 1}

cleanupTests
