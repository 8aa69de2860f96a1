source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace path ::applysigma

set info [dict create cell INV_TEST area 0.05832 \
    pins {A {direction input} Y {direction output function (!A) loads {0.18 0.36 0.72}}} \
    arcs [list [dict create related A output Y sense negative_unate when "" \
        states {{side {} sense negative_unate}}]]]
set states [dict create INV_TEST-A-Y-rise {sense negative_unate delay {} transition {} when {}} \
    INV_TEST-A-Y-fall {sense negative_unate delay {} transition {} when {}}]
set data [dict create slews {5 10} loads {0.18 0.36 0.72} \
    delay {{1 2 3} {4 5 6}} transition {{7 8 9} {10 11 12}}]
set tables [dict create INV_TEST-A-Y-rise $data INV_TEST-A-Y-fall $data]
set caps {INV_TEST-A-rise {0.31 0.2} INV_TEST-A-fall {0.33 0.25}}

test cell-1 {a cell group takes the larger edge as its capacitance and names its template} -body {
    set cell [cell::cell $info $states $tables $caps {5 10}]
    set pin [liberty::find $cell pin A]
    set timing [lindex [liberty::groups [liberty::find $cell pin Y] timing] 0]
    list [liberty::attr $pin capacitance] [liberty::attr $pin fall_capacitance] \
        [liberty::attr $timing timing_sense] [liberty::args [liberty::find $timing cell_rise delay_template_2x3]]
} -result {0.33 0.33 negative_unate delay_template_2x3}

test cell-2 {the capacitance is the larger edge in either order} -body {
    set a [cell::cell $info $states $tables {INV_TEST-A-rise {0.33 0.2} INV_TEST-A-fall {0.31 0.2}} {5 10}]
    liberty::attr [liberty::find $a pin A] capacitance
} -result 0.33

test cell-3 {an edge without a capacitance or a table fails} -body {
    list [catch {cell::cell $info $states $tables {INV_TEST-A-rise {0.31 0.2}} {5 10}} a] \
        [catch {cell::cell $info $states [dict remove $tables INV_TEST-A-Y-fall] $caps {5 10}} b] \
        [lindex [split $a :] 0] [lindex [split $b :] 0]
} -result {1 1 cell-1 cell-6}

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
        XOR_TEST-A-Y-positive-rise {sense positive_unate delay {B 0} when (!B)} \
        XOR_TEST-A-Y-positive-fall {sense positive_unate delay {B 0} when (!B)} \
        XOR_TEST-A-Y-negative-rise {sense negative_unate delay {B 1} when (B)} \
        XOR_TEST-A-Y-negative-fall {sense negative_unate delay {B 1} when (B)}]
    set other [dict replace $data delay {{11 12 13} {14 15 16}}]
    set xorTables [dict create XOR_TEST-A-Y-positive-rise $data XOR_TEST-A-Y-positive-fall $data \
        XOR_TEST-A-Y-negative-rise $other XOR_TEST-A-Y-negative-fall $data]
    set cell [cell::cell $xor $chosen $xorTables {XOR_TEST-A-rise {0.3 0.2} XOR_TEST-A-fall {0.3 0.2} XOR_TEST-B-rise {0.3 0.2} XOR_TEST-B-fall {0.3 0.2}} {5 10}]
    lmap timing [liberty::groups [liberty::find $cell pin Y] timing] {
        list [liberty::attr $timing timing_sense] [liberty::unquote [liberty::attr $timing when]] \
            [liberty::unquote [liberty::attr $timing sdf_cond]] \
            [lindex [dict get [liberty::table [liberty::find $timing cell_rise delay_template_2x3]] values] 0]
    }
} -result {{negative_unate (B) (B) {11.0 12.0 13.0}} {positive_unate (!B) (~B) {1.0 2.0 3.0}}}

# two-state sense
proc sum_groups {keys} {
    set arc [dict create related A output S sense positive_unate when "(!B * CI) + (B * !CI)" states [list \
        [dict create side {B 0 CI 1} sense positive_unate] [dict create side {B 1 CI 0} sense positive_unate]]]
    set sum [dict create cell SUM_TEST area 0.1 \
        pins {A {direction input} B {direction input} CI {direction input}
            S {direction output function "(A ^ B) ^ CI" loads {0.18 0.36 0.72}}} arcs [list $arc]]
    set chosen [dict create]
    set tables [dict create]
    foreach {suffix side when} {"" {B 0 CI 1} "(!B * CI) + (B * !CI)" -fast0 {B 0 CI 1} "(!B * CI)" -fast1 {B 1 CI 0} "(B * !CI)"} {
        if {$suffix ni $keys} continue
        foreach edge {rise fall} {
            dict set chosen SUM_TEST-A-S-positive$suffix-$edge [dict create sense positive_unate delay $side when $when]
            dict set tables SUM_TEST-A-S-positive$suffix-$edge $::data
        }
    }
    set caps {}
    foreach pin {A B CI} {
        lappend caps SUM_TEST-$pin-rise {0.3 0.2} SUM_TEST-$pin-fall {0.3 0.2}
    }
    set cell [cell::cell $sum $chosen $tables $caps {5 10}]
    lmap timing [liberty::groups [liberty::find $cell pin S] timing] {
        liberty::unquote [liberty::attr $timing when]
    }
}

test cell-20 {a sense whose two states both have a state group gets no sense group; with one, it keeps it} -body {
    list [sum_groups {"" -fast0 -fast1}] [sum_groups {"" -fast0}]
} -result {{{(!B * CI)} {(B * !CI)}} {{(!B * CI) + (B * !CI)} {(!B * CI)}}}

# carry with a fastest-state group
set carry [dict create cell CARRY_TEST area 0.1 \
    pins {A {direction input} B {direction input} C {direction input}
        Y {direction output function "!((A * B) + (A * C) + (B * C))" loads {0.18 0.36 0.72}}} \
    arcs [list [dict create related A output Y sense negative_unate when "" states [list \
        [dict create side {B 0 C 1} sense negative_unate] [dict create side {B 1 C 0} sense negative_unate]]]]]
set carryStates [dict create \
    CARRY_TEST-A-Y-rise {sense negative_unate delay {B 0 C 1} when {}} \
    CARRY_TEST-A-Y-fall {sense negative_unate delay {B 1 C 0} when {}} \
    CARRY_TEST-A-Y-fast1-rise {sense negative_unate delay {B 1 C 0} when {(B * !C)}} \
    CARRY_TEST-A-Y-fast1-fall {sense negative_unate delay {B 1 C 0} when {(B * !C)}}]
set fast [dict replace $data delay {{0.5 1 2} {3 4 5}}]
set carryTables [dict create CARRY_TEST-A-Y-rise $data CARRY_TEST-A-Y-fall $data \
    CARRY_TEST-A-Y-fast1-rise $fast CARRY_TEST-A-Y-fast1-fall $fast]
set carryCaps {CARRY_TEST-A-rise {0.3 0.2} CARRY_TEST-A-fall {0.3 0.2} CARRY_TEST-B-rise {0.3 0.2}
    CARRY_TEST-B-fall {0.3 0.2} CARRY_TEST-C-rise {0.3 0.2} CARRY_TEST-C-fall {0.3 0.2}}

test cell-6 {a fastest-state group follows the default one, both edges at its state, when and sdf_cond naming it} -body {
    set cell [cell::cell $carry $carryStates $carryTables $carryCaps {5 10}]
    lmap timing [liberty::groups [liberty::find $cell pin Y] timing] {
        list [liberty::attr_or $timing when -] [liberty::attr_or $timing sdf_cond -] \
            [llength [liberty::groups $timing cell_rise]] [llength [liberty::groups $timing cell_fall]] \
            [lindex [dict get [liberty::table [liberty::find $timing cell_rise delay_template_2x3]] values] 0 0]
    }
} -result {{- - 1 1 1.0} {{(B * !C)} {(B & ~C)} 1 1 0.5}}

test cell-7 {a fastest-state group with one edge fails} -body {
    cell::cell $carry [dict remove $carryStates CARRY_TEST-A-Y-fast1-fall] $carryTables $carryCaps {5 10}
} -returnCodes error -match glob -result {cell-7:*fast*}

# ranges of input A
proc ranges {caps} {
    set pin [liberty::find [cell::cell $::info $::states $::tables $caps {5 10}] pin A]
    lmap name {rise_capacitance_range fall_capacitance_range} {
        liberty::complex_values $pin $name
    }
}

# rise: (0.31234 + 0.2) / 2 = 0.25617; fall: 0.25 + 0.4 * (0.33 - 0.25) = 0.282
test cell-8 {both ends of the range hold the rise's mean and the fall's 0.4 of the way from the charge to 50% to the whole swing, with a half below the whole} -body {
    ranges {INV_TEST-A-rise {0.31234 0.2} INV_TEST-A-fall {0.33 0.25}}
} -result {{0.2562 0.2562} {0.282 0.282}}

# rise: (0.31 + 0.33678) / 2 = 0.32339; fall: 0.331 + 0.4 * (0.33 - 0.331) = 0.3306
test cell-9 {a half above the whole is weighted the same way} -body {
    ranges {INV_TEST-A-rise {0.31 0.33678} INV_TEST-A-fall {0.33 0.331}}
} -result {{0.3234 0.3234} {0.3306 0.3306}}

test cell-10 {a garbled or missing charge to 50% fails} -body {
    lmap given {{INV_TEST-A-rise {0.31 nan} INV_TEST-A-fall {0.33 0.25}}
            {INV_TEST-A-rise {0.31 0.2} INV_TEST-A-fall {0.33 0x10}}
            {INV_TEST-A-rise {0.31 0.2} INV_TEST-A-fall {0.33}}} {
        catch {cell::cell $info $states $tables $given {5 10}} message
        set message
    }
} -result {{cell-8: rise_capacitance_range of INV_TEST A is (nan, 0.31), not two numbers} {cell-8: fall_capacitance_range of INV_TEST A is (0x10, 0.33), not two numbers} {cell-8: fall_capacitance_range of INV_TEST A is (, 0.33), not two numbers}}

test cell-11 {a garbled whole-swing value fails by its id} -body {
    lmap given {{INV_TEST-A-rise {0x10 0.2} INV_TEST-A-fall {0.33 0.25}}
            {INV_TEST-A-rise {nan 0.2} INV_TEST-A-fall {0.33 0.25}}} {
        catch {cell::cell $info $states $tables $given {5 10}} message
        lindex [split $message :] 0
    }
} -result {cell-8 cell-8}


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

# two outputs, three related pins
proc timing_group {related sense} {
    set values {{1.234 2.345 3.456} {4.567 5.678 6.789}}
    liberty::group timing {} [list [liberty::simple related_pin $related 1] \
        [liberty::simple timing_sense $sense 0] [liberty::simple timing_type combinational 0] \
        [cell::table cell_rise delay_template_2x3 {5 10} {0.18 0.36 0.72} $values] \
        [cell::table rise_transition delay_template_2x3 {5 10} {0.18 0.36 0.72} $values]]
}
proc pin_group {name direction groups} {
    liberty::group pin [list $name] [list [liberty::simple direction $direction 0] {*}$groups]
}
set wide [liberty::group cell WIDE_TEST [list [liberty::simple area 0.2 0] \
    [pin_group A input {}] [pin_group B input {}] [pin_group C input {}] \
    [pin_group Y output [list [timing_group A negative_unate] [timing_group A positive_unate] \
        [timing_group B negative_unate]]] \
    [pin_group Z output [list [timing_group A negative_unate] [timing_group C positive_unate]]]]]
set comment [cell::generated tt_0p50v_25c]

set joins 0
proc joined {files} {
    set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c]
    set fields [applysigma::kit::header INVx8_ASAP7_75t_R tt]
    set dir [makeDirectory cell-files-[incr ::joins]]
    liberty::write_file [list [cell::header $corner $fields {5 10} \
        [cell::shapes [list $::wide] [cell::known $fields]]]] [file join $dir header.lib]
    dict for {tail text} $files {
        applysigma::write_atomic [file join $dir $tail] $text iso8859-1
    }
    liberty::find [liberty::library [liberty::parse_file [applysigma::edit::join_cells $dir \
        [file join $dir joined.out]]]] cell WIDE_TEST
}

test cell-files-1 {a cell under the limit is one file, one past it is split down to the level that fits} -body {
    set whole [string length [liberty::write [list $comment $wide]]]
    set group [string length [liberty::write [list $comment [liberty::with_children $wide \
        [list [liberty::group pin Y [list [timing_group A negative_unate]]]]]]]]
    list [dict keys [cell::files $wide [expr {$whole + 1}] $comment]] \
        [dict keys [cell::files $wide $whole $comment]] \
        [dict keys [cell::files $wide [expr {$group + 1}] $comment]]
} -result {WIDE_TEST.lib {WIDE_TEST.lib WIDE_TEST.A.lib WIDE_TEST.B.lib WIDE_TEST.C.lib} {WIDE_TEST.lib WIDE_TEST.A.Y.negative.lib WIDE_TEST.A.Y.positive.lib WIDE_TEST.A.Z.lib WIDE_TEST.B.lib WIDE_TEST.C.lib}}

test cell-files-2 {the files of a split cell join to the same cell as its one file} -body {
    set group [string length [liberty::write [list $comment [liberty::with_children $wide \
        [list [liberty::group pin Y [list [timing_group A negative_unate]]]]]]]]
    set parts [cell::files $wide [expr {$group + 1}] $comment]
    set one [cell::files $wide 1000000 $comment]
    list [dict size $parts] [expr {[joined $parts] eq [joined $one]}] \
        [expr {[liberty::write [list [joined $parts]]] eq [liberty::write [list $wide]]}]
} -result {6 1 1}

test cell-files-3 {each file of a split cell parses alone as that one cell} -body {
    set files [cell::files $wide 2000 $comment]
    lsort -unique [lmap {tail text} $files {
        set cells [lmap node [liberty::parse_text $text $tail] {
            if {[liberty::kind $node] ne "group"} continue
            liberty::args $node
        }]
        list $cells [expr {[string length $text] < 2000}]
    }]
} -result {{WIDE_TEST 1}}

# placeholder ocv_sigma tables
proc with_sigma {timing slews loads} {
    set values [lrepeat [llength $slews] [lrepeat [llength $loads] 12.34]]
    set tables {}
    foreach type {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition} {
        foreach sigma {early late} {
            set table [cell::table $type delay_template_[llength $slews]x[llength $loads] $slews $loads $values]
            lappend tables [liberty::with_children $table \
                [linsert [liberty::children $table] 0 [liberty::simple sigma_type $sigma 0]]]
        }
    }
    liberty::with_children $timing [concat [liberty::children $timing] $tables]
}

test cell-files-4 {FAx1_SL at 0.50 V with eight 12 x 8 sigma tables a group fits every file under 50 KB} -body {
    set dir [file join $::root liberty tt_0p50v_25c]
    set templates [applysigma::edit::templates [liberty::parse_file [file join $dir header.lib]]]
    set parts [glob -nocomplain -directory $dir FAx1_ASAP7_75t_SL.*.lib]
    set cell [applysigma::edit::cell_of [file join $dir FAx1_ASAP7_75t_SL.lib] FAx1_ASAP7_75t_SL \
        [file join $dir header.lib] $templates $parts]
    set slews {1.7 5 10 20 40 80 160 320 640 1280 2560 5120}
    set loads {0.3 0.6 1.2 2.4 4.8 9.6 19.2 38.4}
    set pins [lmap pin [liberty::children $cell] {
        if {[liberty::kind $pin] ne "group" || [liberty::type $pin] ne "pin"} {
            set pin
        } else {
            liberty::with_children $pin [lmap node [liberty::children $pin] {
                expr {[liberty::kind $node] eq "group" && [liberty::type $node] eq "timing"
                    ? [with_sigma $node $slews $loads] : $node}
            }]
        }
    }]
    set files [cell::files [liberty::with_children $cell $pins] $::applysigma::edit::file_limit $comment]
    set sizes [dict values [dict map {tail text} $files {string length $text}]]
    list [expr {[dict size $files] > 1}] [expr {[tcl::mathfunc::max {*}$sizes] < 50000}]
} -result {1 1}

cleanupTests
