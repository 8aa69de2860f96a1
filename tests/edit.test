source [file join [file dirname [file normalize [info script]]] common.tcl]
# split is imported by name, never over Tcl's own split
namespace import applysigma::edit::join_cells applysigma::edit::subset \
    applysigma::edit::merge applysigma::edit::scale

proc case_text {name} {
    set channel [open [file join $::testdir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc case_tree {name {map {}}} {
    applysigma::liberty::parse_text [string map $map [case_text $name]] $name
}

# R and SL cases, each changed by a string map, in this order or -reverse
proc merge_cases {r_map sl_map args} {
    set sources [list [list edit_R.lib [case_tree edit_R.lib $r_map]] \
        [list edit_SL.lib [case_tree edit_SL.lib $sl_map]]]
    set position [lsearch -exact $args -reverse]
    if {$position >= 0} {
        set sources [lreverse $sources]
        set args [lreplace $args $position $position]
    }
    merge $sources {*}$args
}

proc cells_of {tree} {
    applysigma::liberty::groups [applysigma::liberty::library $tree] cell
}

proc cell_names {tree} {
    lmap cell [cells_of $tree] {applysigma::liberty::args $cell}
}

proc header_of {tree} {
    lmap node [applysigma::liberty::children [applysigma::liberty::library $tree]] {
        if {[applysigma::edit::IsCell $node]} continue
        set node
    }
}

proc tables_of {tree} {
    applysigma::cell::tables [applysigma::liberty::library $tree]
}

proc text {node} {
    applysigma::liberty::write [list $node]
}

proc without_values {node} {
    applysigma::liberty::with_children $node [lmap child [applysigma::liberty::children $node] {
        if {[lindex $child 1] eq "values"} continue
        set child
    }]
}

# a corner folder from the two small case files, each changed by a string map
proc corner_dir {name {header_map {}} {cell_map {}} {cell INVx1_ASAP7_75t_R}} {
    set dir [makeDirectory join-$name]
    makeFile [string map $header_map [case_text join_header.lib]] header.lib $dir
    makeFile [string map $cell_map [case_text join_cell.lib]] $cell.lib $dir
    return $dir
}

# dual-output case
proc dual_arc {related out} {
    set step [expr {[string first $related ABC] * 2 + [string first $out YZ] + 1}]
    string map [list @PIN@ $related @STEP@ $step] {    timing () {
      related_pin : "@PIN@" ;
      timing_sense : positive_unate ;
      cell_rise (delay_template_2x2) {
        index_1 ("5, 10");
        index_2 ("1, 2");
        values ("@STEP@, 4", "5, 6");
      }
    }
}
}

# arcs as pin pairs
proc dual_timings {arcs pin} {
    join [lmap arc $arcs {
        if {[lindex $arc 1] ne $pin} continue
        dual_arc {*}$arc
    }] ""
}

proc dual_cell {pins {name DUAL}} {
    set text "/* dual output case */\ncell ($name) \{\n"
    foreach {pin body} $pins {
        append text "  pin ($pin) \{\n$body  \}\n"
    }
    append text "\}\n"
}

proc dual_whole {arcs} {
    set pins {}
    foreach pin {A B C} {
        lappend pins $pin "    direction : input ;\n"
    }
    foreach {pin function} {Y "A & B & C" Z "B | C"} {
        lappend pins $pin "    direction : output ;\n    function : \"$function\" ;\n[dual_timings $arcs $pin]"
    }
    dual_cell $pins
}

proc dual_part {arcs {name DUAL}} {
    set pins {}
    foreach pin {Y Z} {
        set body [dual_timings $arcs $pin]
        if {$body ne ""} {
            lappend pins $pin $body
        }
    }
    dual_cell $pins $name
}

set dual_arcs {{A Y} {B Y} {C Y} {B Z} {C Z}}

# corner folder of the dual case
proc dual_dir {name files} {
    set dir [makeDirectory join-dual-$name]
    makeFile [case_text join_header.lib] header.lib $dir
    dict for {file text} $files {
        makeFile $text $file $dir
    }
    return $dir
}

# dual case in parts
proc dual_split {name {changes {}}} {
    dual_dir $name [dict merge [dict create DUAL.lib [dual_whole {}] \
        DUAL.A.lib [dual_part {{A Y}}] DUAL.B.Y.lib [dual_part {{B Y}}] \
        DUAL.B.Z.lib [dual_part {{B Z}}] DUAL.C.lib [dual_part {{C Y} {C Z}}]] $changes]
}

proc dual_join {dir} {
    applysigma::liberty::parse_file [join_cells $dir [file join [makeDirectory join-out] [file tail $dir].lib]]
}

proc related_pins {tree pin} {
    set cell [applysigma::liberty::find [applysigma::liberty::library $tree] cell DUAL]
    lmap timing [applysigma::liberty::groups [applysigma::liberty::find $cell pin $pin] timing] {
        applysigma::liberty::unquote [applysigma::liberty::attr $timing related_pin]
    }
}

# text padded to SIZE bytes
proc padded {text size} {
    return "/*[string repeat x [expr {$size - [string length $text] - 6}]] */\n$text"
}

proc gzip_file {dir name text} {
    set channel [open [file join $dir $name] wb]
    puts -nonewline $channel [zlib gzip $text]
    close $channel
}

# table case variant
proc tables_file {name {map {}}} {
    makeFile [string map $map [case_text liberty_tables.lib]] tables-$name.lib [makeDirectory tables]
}

proc tables_tree {{map {}}} {
    applysigma::liberty::parse_text [string map $map [case_text liberty_tables.lib]] liberty_tables.lib
}

# faults of the table case
set table_faults {
    short-row {{"5, 6, 8, 11"} {"5, 6, 8"}}
    {edit-32: *:62: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has 3 values in row 2, not 4}
    long-row {{"3, 4, 6, 9"} {"3, 4, 6, 9, 12"}}
    {edit-32: *:62: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has 5 values in row 1, not 4}
    missing-row {{values ("1.5, 2.5, 4.5", "2, 3, 5");} {values ("1.5, 2.5, 4.5");}}
    {edit-31: *:59: rise_transition of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has 1 row of values, not 2}
    extra-row {{"5, 6", "7, 8"} {"5, 6", "7, 8", "9, 10"}}
    {edit-31: *:93: rise_constraint of cell (DFFHQNx1_ASAP7_75t_R) pin (D) timing (related_pin CLK) has 5 rows of values, not 4}
    word {{"5, 6, 8");} {"5, x6, 8");}}
    {liberty-11: *:53: cell_rise of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK), values row 2: 'x6' is not a decimal number in "5, x6, 8"}
    empty-value {{"5, 6, 8");} {"5, , 8");}}
    {liberty-11: *:53: cell_rise of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK), values row 2: '' is not a decimal number in "5, , 8"}
    infinite {1e-3 1e400}
    {liberty-11: *:79: rise_power of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) internal_power (related_pin CLK), values row 1: '1e400' is not a decimal number in "0.25, 0.5, 1e400"}
    equal-index {{"1, 2, 4, 8"} {"1, 2, 2, 8"}}
    {edit-33: *:62: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has index_2 "1, 2, 2, 8", which is not strictly increasing}
    falling-index {{"1, 2, 4, 8"} {"1, 4, 2, 8"}}
    {edit-33: *:62: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has index_2 "1, 4, 2, 8", which is not strictly increasing}
    template-index {{index_3 ("1, 2");} {index_3 ("2, 1");}}
    {edit-33: *:93: rise_constraint of cell (DFFHQNx1_ASAP7_75t_R) pin (D) timing (related_pin CLK) has index_3 of template constraint_template_2x2x2 "2, 1", which is not strictly increasing}
    word-index {{index_2 ("1.5");} {index_2 ("1.5x");}}
    {liberty-11: *:68: vector of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) output_current_rise (), index_2: '1.5x' is not a decimal number in "1.5x"}
    no-index {{index_3 ("5.1, 5.5, 6, 7");} {}}
    {edit-34: *:68: vector of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) output_current_rise () has no index_3, and template ccs_template gives none}
    unknown-template {{rise_power (passive_template_3)} {rise_power (passive_template_4)}}
    {edit-6: *:79: rise_power of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) internal_power (related_pin CLK) uses template passive_template_4, which the library does not define}
    no-template {{fall_power (scalar)} {fall_power ()}}
    {edit-37: *:83: fall_power of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) internal_power (related_pin CLK) names no template}
    noise-row {{"0.38, 0.61, 0.76, 0.61, 0.38"} {"0.38, 0.61, 0.76, 0.61"}}
    {edit-32: *:99: vector of cell (DFFHQNx1_ASAP7_75t_R) pin (D) ccsn_first_stage () propagated_noise_low () has 4 values in row 1, not 5}
    header-table {{"0, 500, 1000"} {"0, 500"}}
    {edit-32: *:35: normalized_driver_waveform of library (liberty_tables) has 2 values in row 2, not 3}
}

test edit-join-1 {a header and a cell file join into one library} -body {
    set out [join_cells [corner_dir good] [file join [makeDirectory join-out] good.lib]]
    set library [applysigma::liberty::library [applysigma::liberty::parse_file $out]]
    list [lmap cell [applysigma::liberty::groups $library cell] {applysigma::liberty::args $cell}] \
        [applysigma::liberty::attr $library time_unit]
} -result {INVx1_ASAP7_75t_R 1ps}

test edit-join-leave-1 {a cell to leave out is not joined, and the others are} -body {
    set dir [corner_dir leave]
    makeFile [string map {INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R} [case_text join_cell.lib]] INVx2_ASAP7_75t_R.lib $dir
    set out [join_cells $dir [file join [makeDirectory join-out] leave.lib] {INVx1_ASAP7_75t_R}]
    set library [applysigma::liberty::library [applysigma::liberty::parse_file $out]]
    lmap cell [applysigma::liberty::groups $library cell] {applysigma::liberty::args $cell}
} -result {INVx2_ASAP7_75t_R}

test edit-join-leave-3 {a split cell to leave out takes its parts with it} -body {
    set dir [dual_split leave]
    makeFile [case_text join_cell.lib] INVx1_ASAP7_75t_R.lib $dir
    set out [join_cells $dir [file join [makeDirectory join-out] leave-split.lib] {DUAL}]
    set library [applysigma::liberty::library [applysigma::liberty::parse_file $out]]
    lmap cell [applysigma::liberty::groups $library cell] {applysigma::liberty::args $cell}
} -result {INVx1_ASAP7_75t_R}

test edit-join-leave-2 {a cell to leave out that the folder does not hold fails} -body {
    join_cells [corner_dir leave-none] [file join [makeDirectory join-out] x.lib] {NAND2xp33_ASAP7_75t_R}
} -returnCodes error -match glob -result {edit-47: NAND2xp33_ASAP7_75t_R is to be left out, but */join-leave-none holds no file of it}

test edit-left-1 {the present rows of one corner, past comments, blanks and other keys} -body {
    set path [makeFile [join {
        "# cells left out"
        ""
        "asap7:liberty:INVx8_ASAP7_75t_R/tt_0p50v_25c/present   timed paths +12.8%"
        "asap7:liberty:FAx1_ASAP7_75t_SL/tt_0p70v_25c/present   timed paths -27.2%"
        "asap7:liberty:FAx1_ASAP7_75t_R/tt_0p50v_25c/present    timed paths -20.6%"
        "applysigma:sigma      not built yet"
        "asap7:liberty:INVx8_ASAP7_75t_R/tt_0p50v_25c/area   another item"
    } \n] pending-left]
    list [applysigma::edit::left_out $path tt_0p50v_25c] [applysigma::edit::left_out $path tt_0p70v_25c] \
        [applysigma::edit::left_out $path nocorner]
} -result {{FAx1_ASAP7_75t_R INVx8_ASAP7_75t_R} FAx1_ASAP7_75t_SL {}}

test edit-left-2 {a present row without its reason, or with a cell and no corner, fails with its line} -body {
    lmap row {
        "asap7:liberty:INVx8_ASAP7_75t_R/tt_0p50v_25c/present"
        "asap7:liberty:INVx8_ASAP7_75t_R/present   no corner"
    } {
        set path [makeFile "# left out\n$row" pending-garbled]
        catch {applysigma::edit::left_out $path tt_0p50v_25c} message
        regexp -inline {edit-\d+: \S+:\d+} $message
    }
} -match glob -result {{{edit-46: */pending-garbled:2}} {{edit-46: */pending-garbled:2}}}

test edit-left-3 {a missing list fails} -body {
    applysigma::edit::left_out [file join [temporaryDirectory] no-such-pending] tt_0p50v_25c
} -returnCodes error -match glob -result {applysigma-6: cannot read *no-such-pending*}

test edit-join-2 {a header without time_unit fails and names the header} -body {
    join_cells [corner_dir no-time {{time_unit : "1ps" ;} {}}] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-2: */join-no-time/header.lib has no time_unit}

test edit-join-3 {a cell file whose cell is not its own name fails} -body {
    join_cells [corner_dir renamed {} {} INVx2_ASAP7_75t_R] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob \
    -result {edit-5: */INVx2_ASAP7_75t_R.lib holds cell (INVx1_ASAP7_75t_R); it must hold cell (INVx2_ASAP7_75t_R) only}

test edit-join-4 {a cell file holding a second cell fails} -body {
    set dir [corner_dir twice]
    set cell [case_text join_cell.lib]
    makeFile $cell[string map {INVx1 INVx2} $cell] INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob \
    -result {edit-5: */INVx1_ASAP7_75t_R.lib holds cell (INVx1_ASAP7_75t_R), cell (INVx2_ASAP7_75t_R); *}

test edit-join-5 {a cell file with no cell fails and names the file} -body {
    set dir [corner_dir empty]
    makeFile "/* no cell here */" INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-4: */join-empty/INVx1_ASAP7_75t_R.lib holds no cell*}

test edit-join-6 {a table whose template the header lacks fails with file, table and template} -body {
    join_cells [corner_dir template {} {delay_template_2x2 delay_template_9x7}] \
        [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-6: */INVx1_ASAP7_75t_R.lib:9: cell_rise of cell (INVx1_ASAP7_75t_R) pin (Y) timing (related_pin A) uses template delay_template_9x7, which */header.lib does not define}

test edit-join-7 {a folder with a header and no cell file fails} -body {
    set dir [makeDirectory join-alone]
    makeFile [case_text join_header.lib] header.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-3: no cell file next to */join-alone/header.lib}

test edit-join-8 {a folder without header.lib fails} -body {
    join_cells [makeDirectory join-none] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {applysigma-6: cannot read */join-none/header.lib: no such file or directory}

test edit-join-9 {an attribute outside the cell group of a cell file fails} -body {
    set dir [corner_dir stray]
    makeFile "area : 1 ;\n[case_text join_cell.lib]" INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-1: */INVx1_ASAP7_75t_R.lib holds a simple area, not only cell groups}

test edit-join-10 {cells follow in name order and the header's own comments are kept} -body {
    set dir [corner_dir order]
    makeFile [string map {INVx1_ASAP7_75t_R INVx1_ASAP7_75t_R-B} [case_text join_cell.lib]] \
        INVx1_ASAP7_75t_R-B.lib $dir
    makeFile "/* header comment */\n[case_text join_header.lib]" header.lib $dir
    set tree [applysigma::liberty::parse_file [join_cells $dir [file join [makeDirectory join-out] order.lib]]]
    list [lindex $tree 0] [cell_names $tree]
} -result {{comment {/* header comment */}} {INVx1_ASAP7_75t_R INVx1_ASAP7_75t_R-B}}

test edit-join-11 {a short row in a cell file fails at its line and writes nothing} -body {
    set out [file join [makeDirectory join-out] short.lib]
    list [catch {join_cells [corner_dir short {} {{"5, 6"} {"5"}}] $out} message] $message [file exists $out]
} -match glob -result {1 {edit-32: */join-short/INVx1_ASAP7_75t_R.lib:9: cell_rise of cell (INVx1_ASAP7_75t_R) pin (Y) timing (related_pin A) has 1 value in row 2, not 2} 0}

test edit-join-12 {a bad table in the header fails at its line} -body {
    set lines "  normalized_driver_waveform (delay_template_2x2) \{\n    values (\"1, 2\");\n  \}\n\}"
    join_cells [corner_dir header-table [list "\n\}" "\n$lines"]] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-31: */join-header-table/header.lib:12: normalized_driver_waveform of library (join_case) has 1 row of values, not 2}

test edit-join-13 {a header holding a cell that has its own file fails} -body {
    set cell [string map {"\n" "\n  "} [string trim [case_text join_cell.lib]]]
    join_cells [corner_dir header-cell [list "\n\}" "\n  $cell\n\}"]] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-39: */join-header-cell/header.lib holds cell (INVx1_ASAP7_75t_R), which */join-header-cell/INVx1_ASAP7_75t_R.lib holds as well}

test edit-join-14 {a gzipped cell file is joined in name order with the plain ones} -body {
    set dir [corner_dir zipped]
    set cell [string map {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R} [case_text join_cell.lib]]
    set channel [open [file join $dir BUFx2_ASAP7_75t_R.lib.gz] wb]
    puts -nonewline $channel [zlib gzip $cell]
    close $channel
    cell_names [applysigma::liberty::parse_file [join_cells $dir [file join [makeDirectory join-out] zipped.lib]]]
} -result {BUFx2_ASAP7_75t_R INVx1_ASAP7_75t_R}

test edit-join-15 {a cell given both plain and gzipped fails} -body {
    set dir [corner_dir both]
    set channel [open [file join $dir INVx1_ASAP7_75t_R.lib.gz] wb]
    puts -nonewline $channel [zlib gzip [case_text join_cell.lib]]
    close $channel
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-38: */join-both holds cell INVx1_ASAP7_75t_R twice, as INVx1_ASAP7_75t_R.lib and INVx1_ASAP7_75t_R.lib.gz}

test edit-join-16 {a cell in a cell file and four parts joins to the tree of the whole cell} -body {
    set whole [dual_join [dual_dir whole [dict create DUAL.lib [dual_whole $dual_arcs]]]]
    set dir [dual_split parts]
    set joined [dual_join $dir]
    list [expr {$whole eq $joined}] [related_pins $joined Y] [related_pins $joined Z] \
        [llength [glob -directory $dir DUAL.*.lib]]
} -result {1 {A B C} {B C} 4}

test edit-join-17 {a part holding another cell fails and names the part} -body {
    dual_join [dual_split renamed [dict create DUAL.C.lib [dual_part {{C Y} {C Z}} DUALx2]]]
} -returnCodes error -match glob \
    -result {edit-5: */join-dual-renamed/DUAL.C.lib holds cell (DUALx2); it must hold cell (DUAL) only}

test edit-join-18 {a part of 50,000 bytes fails with its size, and one of 49,999 bytes joins} -body {
    lmap size {49999 50000} {
        set dir [dual_split size-$size [dict create DUAL.A.lib [padded [dual_part {{A Y}}] $size]]]
        list [file size [file join $dir DUAL.A.lib]] [catch {dual_join $dir} message] \
            [expr {$message eq [dual_join [dual_split parts]] ? "joined" : $message}]
    }
} -match glob -result {{49999 0 joined} {50000 1 {edit-43: */join-dual-size-50000/DUAL.A.lib is 50000 bytes, the limit for a cell in several files is 50000}}}

test edit-join-19 {the cell file of a split cell is held to the limit, a whole cell file is not} -body {
    set split [dual_split main-limit [dict create DUAL.lib [padded [dual_whole {}] 50000]]]
    set whole [dual_dir whole-limit [dict create DUAL.lib [padded [dual_whole $dual_arcs] 50000]]]
    list [file size [file join $split DUAL.lib]] [catch {dual_join $split} message] $message \
        [file size [file join $whole DUAL.lib]] [related_pins [dual_join $whole] Y]
} -match glob -result {50000 1 {edit-43: */join-dual-main-limit/DUAL.lib is 50000 bytes, *} 50000 {A B C}}

test edit-join-20 {a part's pin holding an attribute or another group fails, and a comment joins} -body {
    lmap {name line} {
        comment {/* arcs from A */}
        attribute {direction : output ;}
        group {internal_power () { related_pin : "A" ; }}
    } {
        set text [string map [list "pin (Y) \{\n" "pin (Y) \{\n    $line\n"] [dual_part {{A Y}}]]
        if {[catch {dual_join [dual_split pin-$name [dict create DUAL.A.lib $text]]} message]} {
            set message
        } else {
            lsearch -inline -index 0 [applysigma::liberty::children [applysigma::liberty::find \
                [applysigma::liberty::find [applysigma::liberty::library $message] cell DUAL] pin Y]] comment
        }
    }
} -match glob -result {{comment {/\* arcs from A \*/}} {edit-44: */join-dual-pin-attribute/DUAL.A.lib holds a simple direction in pin (Y); the pin of a part holds only timing groups} {edit-44: */join-dual-pin-group/DUAL.A.lib holds a group internal_power in pin (Y); *}}

test edit-join-21 {a part holding an attribute or a group other than a pin fails} -body {
    lmap {name line} {
        attribute {area : 1 ;}
        group {leakage_power () { value : 1 ; }}
    } {
        set text [string map [list "cell (DUAL) \{\n" "cell (DUAL) \{\n  $line\n"] [dual_part {{A Y}}]]
        catch {dual_join [dual_split cell-$name [dict create DUAL.A.lib $text]]} message
        set message
    }
} -match glob -result {{edit-41: */join-dual-cell-attribute/DUAL.A.lib holds a simple area in cell (DUAL); a part holds only pin groups} {edit-41: */join-dual-cell-group/DUAL.A.lib holds a group leakage_power in cell (DUAL); *}}

test edit-join-22 {a part holding a pin that the cell file lacks fails} -body {
    dual_join [dual_split no-pin [dict create DUAL.C.lib [string map {"pin (Z)" "pin (W)"} [dual_part {{C Y} {C Z}}]]]]
} -returnCodes error -match glob -result {edit-42: */join-dual-no-pin/DUAL.C.lib holds pin (W), which DUAL.lib does not have}

test edit-join-26 {a part whose groups are not those its name says fails} -body {
    list [catch {dual_join [dual_split wrong-related [dict create DUAL.C.lib [dual_part {{B Y} {C Z}}]]]} a] $a \
        [catch {dual_join [dual_split wrong-output [dict create DUAL.B.Z.lib [dual_part {{B Y}}]]]} b] $b \
        [catch {dual_join [dual_split wrong-sense [dict create DUAL.B.Z.positive.lib \
            [string map {positive_unate negative_unate} [dual_part {{B Z}}]]]]} c] $c
} -match glob -result {1 {edit-45: */DUAL.C.lib holds a timing group of related_pin B in pin (Y); its name says C} 1 {edit-45: */DUAL.B.Z.lib holds a timing group of pin Y in pin (Y); its name says Z} 1 {edit-45: */DUAL.B.Z.positive.lib holds a timing group of timing_sense negative in pin (Z); its name says positive}}

test edit-join-23 {a gzipped part joins like a plain one, and a part given both ways fails} -body {
    set dir [dual_split zipped-part]
    file delete [file join $dir DUAL.A.lib]
    gzip_file $dir DUAL.A.lib.gz [dual_part {{A Y}}]
    set same [expr {[dual_join $dir] eq [dual_join [dual_split parts]]}]
    set dir [dual_split both-part]
    gzip_file $dir DUAL.A.lib.gz [dual_part {{A Y}}]
    list $same [catch {dual_join $dir} message] $message
} -match glob -result {1 1 {edit-38: */join-dual-both-part holds cell DUAL.A twice, as DUAL.A.lib and DUAL.A.lib.gz}}

test edit-join-24 {a dotted file with no cell file of the first name is a cell of its own} -body {
    set good [corner_dir dotted {} {INVx1_ASAP7_75t_R INVx1_ASAP7_75t_R.B} INVx1_ASAP7_75t_R.B]
    set bad [corner_dir dotted-bad {} {} INVx1_ASAP7_75t_R.B]
    list [cell_names [applysigma::liberty::parse_file [join_cells $good [file join [makeDirectory join-out] dotted.lib]]]] \
        [catch {join_cells $bad [file join [makeDirectory join-out] x.lib]} message] $message
} -match glob -result {INVx1_ASAP7_75t_R.B 1 {edit-5: */join-dotted-bad/INVx1_ASAP7_75t_R.B.lib holds cell (INVx1_ASAP7_75t_R); it must hold cell (INVx1_ASAP7_75t_R.B) only}}

test edit-join-25 {a short row in a part fails at the part's own line} -body {
    dual_join [dual_split part-row [dict create DUAL.B.Z.lib [string map {{"5, 6"} {"5"}} [dual_part {{B Z}}]]]]
} -returnCodes error -match glob -result {edit-32: */join-dual-part-row/DUAL.B.Z.lib:7: cell_rise of cell (DUAL) pin (Z) timing (related_pin B) has 1 value in row 2, not 2}

# checks on reading and writing

test edit-read-1 {the table case reads to the tree that the parser gives} -body {
    set path [tables_file good]
    expr {[applysigma::edit::read_library $path] eq [applysigma::liberty::parse_file $path]}
} -result 1

test edit-read-2 {every fault of a table fails with the file, the table's line and its place} -body {
    set results {}
    foreach {name map expected} $table_faults {
        catch {applysigma::edit::read_library [tables_file $name $map]} message
        if {![string match $expected $message] || ![string match */tables-$name.lib:* $message]} {
            lappend results "$name: $message"
        }
    }
    set results
} -result {}

test edit-read-3 {the quick pass clears the table case and none of its faults} -body {
    set cleared [applysigma::edit::Quick [tables_tree] [applysigma::edit::templates [tables_tree]] 1]
    foreach {name map expected} $table_faults {
        set tree [tables_tree $map]
        lappend cleared $name [applysigma::edit::Quick $tree [applysigma::edit::templates $tree] 1]
    }
    set cleared
} -result {1 short-row 0 long-row 0 missing-row 0 extra-row 0 word 0 empty-value 0 infinite 0 equal-index 0 falling-index 0 template-index 0 word-index 0 no-index 0 unknown-template 0 no-template 0 noise-row 0 header-table 0}

test edit-read-4 {a value with a three-digit exponent is left to the exact check, which takes it} -body {
    set tree [tables_tree {1e-3 1e-300}]
    list [applysigma::edit::Quick $tree [applysigma::edit::templates $tree] 1] \
        [expr {[applysigma::edit::read_library [tables_file exponent {1e-3 1e-300}]] eq $tree}]
} -result {0 1}

test edit-read-5 {a second library group fails at its line} -body {
    applysigma::edit::read_library [makeFile "[case_text liberty_tables.lib]library (second) \{\n\}\n" \
        tables-second.lib [makeDirectory tables]]
} -returnCodes error -match glob -result {liberty-10: */tables-second.lib:111: expected one library group, found 2}

test edit-read-6 {a cell twice in a library fails at the second, and subset of it fails} -body {
    set text "library (dup) \{\n  cell (INVx1_ASAP7_75t_R) \{\n    area : 1 ;\n  \}\n  cell (BUFx2_ASAP7_75t_R) \{\n  \}\n  cell (INVx1_ASAP7_75t_R) \{\n    area : 2 ;\n  \}\n\}\n"
    set path [makeFile $text dup.lib [makeDirectory tables]]
    list [catch {applysigma::edit::read_library $path} message] $message \
        [catch {subset [applysigma::liberty::parse_file $path] BUFx2_ASAP7_75t_R} message] $message
} -match glob -result {1 {edit-35: */dup.lib:7: cell (INVx1_ASAP7_75t_R) is in the library twice} 1 {edit-36: subset: cell INVx1_ASAP7_75t_R is in library dup twice}}

test edit-read-7 {a file with no library group fails and names the file} -body {
    applysigma::edit::read_library [makeFile "/* nothing */\n" none.lib [makeDirectory tables]]
} -returnCodes error -match glob -result {liberty-10: */none.lib: expected one library group, found 0}

test edit-read-8 {rows up to 256 values go through the quick pass, and longer ones are checked exactly} -body {
    lmap size {256 257} {
        set index [join [lmap n [lsearch -all [lrepeat $size x] x] {expr {$n + 1}}] ", "]
        set text "library (long) \{\n  lu_table_template (t) \{\n    variable_1 : time ;\n\
            index_1 (\"$index\");\n  \}\n  normalized_driver_waveform (t) \{\n\
            values (\"$index\");\n  \}\n\}\n"
        set tree [applysigma::edit::read_library [makeFile $text long-$size.lib [makeDirectory tables]]]
        set bad [makeFile [string map {{values ("1, } {values ("x, }} $text] long-bad-$size.lib \
            [makeDirectory tables]]
        list [applysigma::edit::Quick $tree [applysigma::edit::templates $tree] 1] \
            [catch {applysigma::edit::read_library $bad} message] $message
    }
} -match glob -result {{1 1 {liberty-11: */long-bad-256.lib:6: normalized_driver_waveform of library (long), values row 1: 'x' is not*}} {0 1 {liberty-11: */long-bad-257.lib:6: normalized_driver_waveform of library (long), values row 1: 'x' is not*}}}

test edit-write-1 {write_library writes a good tree, and a bad one not at all} -body {
    set dir [makeDirectory tables-out]
    set good [applysigma::edit::write_library [tables_tree] [file join $dir good.lib]]
    set bad [file join $dir bad.lib]
    list [expr {[applysigma::liberty::parse_file $good] eq [tables_tree]}] \
        [catch {applysigma::edit::write_library [tables_tree {{"5, 6, 8, 11"} {"5, 6, 8"}}] $bad} message] \
        $message [file exists $bad]
} -match glob -result {1 1 {edit-32: cannot write */tables-out/bad.lib: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has 3 values in row 2, not 4} 0}

test edit-write-2 {a row that holds a line break of its own fails in a tree built in memory} -body {
    set tree [tables_tree]
    set at 1
    foreach {index type} {1 cell 2 QN 1 timing 1 cell_rise 1 values} {
        lappend at 3 [lsearch -exact -index $index [lindex $tree {*}$at 3] $type]
    }
    lset tree {*}$at 2 0 "3, 4, 6\n5, 6, 8"
    applysigma::edit::write_library $tree [file join [makeDirectory tables-out] broken.lib]
} -returnCodes error -match glob -result {liberty-11: cannot write */broken.lib: cell_rise of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK), values row 1: '6*5' is not a decimal number in *}

test edit-check-1 {templates gives each template's variables and indices} -body {
    applysigma::edit::templates [tables_tree]
} -result {delay_template_2x3 {2 {1 {5, 10} 2 {1, 2, 4}}} constraint_template_2x2x2 {3 {1 {5, 10} 2 {5, 10} 3 {1, 2}}} passive_template_3 {1 {1 {5, 10, 20}}} ccs_template {3 {}} waveform_template {2 {1 {0, 1000} 2 {0, 0.5, 1}}} ccsn_noise_template {4 {}}}

test edit-check-2 {check_cell takes a good cell and names the source of a bad one} -body {
    set templates [applysigma::edit::templates [tables_tree]]
    set cell [lindex [cells_of [tables_tree]] 0]
    set bad [lindex [cells_of [tables_tree {{"5, 6", "7, 8"} {"5, 6"}}]] 0]
    list [applysigma::edit::check_cell $cell $templates build/liberty/corner/DFFHQNx1_ASAP7_75t_R.lib] \
        [catch {applysigma::edit::check_cell $bad $templates build/liberty/corner/DFFHQNx1_ASAP7_75t_R.lib} message] \
        $message [catch {applysigma::edit::check_cell $cell {} x.lib} message] $message
} -result {{} 1 {edit-31: build/liberty/corner/DFFHQNx1_ASAP7_75t_R.lib: rise_constraint of cell (DFFHQNx1_ASAP7_75t_R) pin (D) timing (related_pin CLK) has 3 rows of values, not 4} 1 {edit-6: x.lib: cell_rise of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) uses template delay_template_2x3, which the library does not define}}

# subset

test edit-subset-1 {subset keeps the named cells in library order and the whole header} -body {
    set tree [case_tree edit_cells.lib]
    set one [subset $tree {NAND2xp33_ASAP7_75t_R BUFx2_ASAP7_75t_R}]
    set other [subset $tree {BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}]
    list [cell_names $one] [expr {$one eq $other}] [expr {[header_of $one] eq [header_of $tree]}] \
        [lindex $one 0]
} -result {{BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} 1 1 {comment {/* edit case with three cells in name order */}}}

test edit-subset-2 {a cell missing from the library fails and is named} -body {
    subset [case_tree edit_cells.lib] {INVx1_ASAP7_75t_R NOR2xp33_ASAP7_75t_R}
} -returnCodes error -result {edit-7: subset: no cell NOR2xp33_ASAP7_75t_R in library edit_cells}

# merge

test edit-merge-1 {R and SL merge with every cell and table as read} -body {
    set r [case_tree edit_R.lib]
    set sl [case_tree edit_SL.lib]
    set tree [merge [list [list edit_R.lib $r] [list edit_SL.lib $sl]] -name edit_case]
    set library [applysigma::liberty::library $tree]
    list [applysigma::liberty::args $library] [cell_names $tree] \
        [expr {[lrange [cells_of $tree] 0 0] eq [cells_of $r]}] \
        [expr {[lrange [cells_of $tree] 1 1] eq [cells_of $sl]}] \
        [expr {[header_of $tree] eq [header_of $r]}] \
        [lmap node $tree {applysigma::liberty::kind $node}]
} -result {edit_case {NAND2xp33_ASAP7_75t_R NAND2xp33_ASAP7_75t_SL} 1 1 1 {comment comment group}}

test edit-merge-2 {differing library names need -name} -body {
    merge_cases {} {}
} -returnCodes error -result {edit-16: merge: the library is named edit_case_R in edit_R.lib and edit_case_SL in edit_SL.lib; give the name with -name}

test edit-merge-3 {-name wins even where the files agree} -body {
    set tree [merge_cases {} {edit_case_SL edit_case_R} -name {edit case}]
    applysigma::liberty::args [applysigma::liberty::library $tree]
} -result {{"edit case"}}

test edit-merge-4 {a template of the same name that differs fails and names both files} -body {
    merge_cases {} {{variable_1 : input_net_transition} {variable_1 : total_output_net_capacitance}} -name x
} -returnCodes error -result {edit-13: merge: lu_table_template (delay_template_2x2) differs between edit_R.lib and edit_SL.lib}

test edit-merge-5 {a template of one file only is joined where it stands} -body {
    set extra "power_lut_template (power_template_2x2) \{\n variable_1 : input_transition_time ;\n\}\n"
    set tree [merge_cases {} [list "input_threshold_pct_rise" "${extra}input_threshold_pct_rise"] -name x]
    lmap node [header_of $tree] {
        if {[applysigma::liberty::kind $node] ne "group"} continue
        applysigma::edit::Describe $node
    }
} -result {{lu_table_template (delay_template_2x2)} {power_lut_template (power_template_2x2)}}

test edit-merge-6 {a time_unit that differs fails and names the field} -body {
    merge_cases {} {{"1ps"} {"1ns"}} -name x
} -returnCodes error -result {edit-12: merge: time_unit differs between edit_R.lib (1ps) and edit_SL.lib (1ns)}

test edit-merge-7 {an input threshold that differs fails and names the field} -body {
    merge_cases {} {{input_threshold_pct_rise : 50} {input_threshold_pct_rise : 40}} -name x
} -returnCodes error -result {edit-12: merge: input_threshold_pct_rise differs between edit_R.lib (50) and edit_SL.lib (40)}

test edit-merge-8 {a unit that one file lacks fails} -body {
    merge_cases {} {{voltage_unit : "1V" ;} {}} -name x
} -returnCodes error -result {edit-12: merge: voltage_unit differs between edit_R.lib (1V) and edit_SL.lib (none)}

test edit-merge-9 {default_max_transition that differs fails in both file orders} -body {
    list [catch {merge_cases {} {320 4000} -name x} one] $one \
        [catch {merge_cases {} {320 4000} -name x -reverse} other] $other
} -result {1 {edit-15: merge: default_max_transition differs between edit_R.lib (320) and edit_SL.lib (4000); give its value with -set} 1 {edit-15: merge: default_max_transition differs between edit_SL.lib (4000) and edit_R.lib (320); give its value with -set}}

test edit-merge-10 {-set gives default_max_transition in place in both file orders} -body {
    lmap order {{} -reverse} {
        set tree [merge_cases {} {320 4000} -name x {*}$order -set {default_max_transition 1000}]
        set header [header_of $tree]
        list [applysigma::liberty::attr [applysigma::liberty::library $tree] default_max_transition] \
            [expr {[lsearch -exact -index 1 $header default_max_transition]
                == [lsearch -exact -index 1 [header_of [case_tree edit_R.lib]] default_max_transition]}]
    }
} -result {{1000 1} {1000 1}}

test edit-merge-11 {a field of one file only fails, and -set gives it} -body {
    set lacking {{default_max_transition : 320 ;} {}}
    list [catch {merge_cases {} $lacking -name x} message] $message \
        [applysigma::liberty::attr [applysigma::liberty::library \
            [merge_cases {} $lacking -name x -set {default_max_transition 500}]] default_max_transition]
} -result {1 {edit-14: merge: default_max_transition is in edit_R.lib but not in edit_SL.lib; give its value with -set} 500}

test edit-merge-17 {-set of a field that no file holds adds it before the first cell} -body {
    lrange [header_of [merge_cases {} {} -name x -set {default_fanout_load 1}]] end end
} -result {{simple default_fanout_load 1 0}}

test edit-merge-12 {voltage_map entries are told apart by their first value} -body {
    merge_cases {} {{voltage_map (VDD, 0.7)} {voltage_map (VDD, 0.5)}} -name x
} -returnCodes error -result {edit-15: merge: voltage_map (VDD, ...) differs between edit_R.lib (VDD, 0.7) and edit_SL.lib (VDD, 0.5)}

test edit-merge-13 {a cell in two files fails and names both} -body {
    set r [case_tree edit_R.lib]
    merge [list [list edit_R.lib $r] [list copy/edit_R.lib $r]]
} -returnCodes error -result {edit-11: merge: cell NAND2xp33_ASAP7_75t_R is in edit_R.lib and in copy/edit_R.lib}

test edit-merge-14 {header comments are kept once each} -body {
    set tree [merge_cases {} {{units and} {the units and}} -name x]
    lmap node [header_of $tree] {
        if {[applysigma::liberty::kind $node] ne "comment"} continue
        lindex $node 1
    }
} -result {{/* units and thresholds as in the kit */} {/* the units and thresholds as in the kit */}}

test edit-merge-15 {-set of a unit, a garbled -set, a bad option, a quoted name and no file all fail} -body {
    set sources [list [list edit_R.lib [case_tree edit_R.lib]]]
    lmap arguments [list {-set {time_unit 1ns}} {-set {default_max_transition}} {-set {{max tran} 1}} \
            {-set {date {a"b}}} {-nmae x} {-name} {-name {a"b}}] {
        catch {merge $sources {*}$arguments} message
        set message
    }
} -result {{edit-19: merge: time_unit cannot be set, because the cells' values depend on it; the files must agree on it} {edit-17: merge: -set 'default_max_transition' is not a list of field and value pairs} {edit-18: merge: -set field 'max tran' is not an attribute name} {edit-30: merge: -set value 'a"b' of date holds a quote or a line break} {edit-9: merge: options '-nmae x' are not -name NAME and -set {FIELD VALUE ...}} {edit-9: merge: options '-name' are not -name NAME and -set {FIELD VALUE ...}} {edit-10: merge: -name 'a"b' holds a quote or a line break}}

test edit-merge-18 {the kit's INVBUF in R and SL merge with every header group, and OpenSTA reads the result} -setup {
    set kit [file join [applysigma::kit::platform] lib NLDM]
    set dir [makeDirectory merge-kit]
} -body {
    set sources [lmap vt {RVT SLVT} {
        set path [file join $kit asap7sc7p5t_INVBUF_${vt}_TT_nldm_220122.lib.gz]
        list $path [applysigma::liberty::parse_file $path]
    }]
    set merged [merge $sources -name invbuf_r_sl -set {date {$Date: merged $}}]
    set out [file join $dir invbuf.lib]
    applysigma::liberty::write_file $merged $out
    set library [applysigma::liberty::library $merged]
    set kinds {}
    foreach node [applysigma::liberty::children $library] {
        dict incr kinds [applysigma::liberty::type $node]
    }
    set script [makeFile "read_liberty $out\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\nexit\n" merge-kit.tcl $dir]
    set read [exec sta -no_init -no_splash $script 2>@1]
    list [dict get $kinds normalized_driver_waveform] [dict get $kinds voltage_map] \
        [applysigma::liberty::attr $library date] [llength [cells_of $merged]] \
        [regexp -inline {cells \d+} $read] [regexp -nocase {warning|error} $read]
} -cleanup {
    removeDirectory merge-kit
} -result {3 3 {$Date: merged $} 74 {{cells 74}} 0}

test edit-merge-16 {a merge of no library fails} -body {
    merge {}
} -returnCodes error -result {edit-8: merge: no library given}

# scale

test edit-scale-1 {scale by 2 doubles the named tables exactly and leaves every other one} -body {
    set tree [case_tree edit_cells.lib]
    set scaled [scale $tree 2 {cell_rise fall_transition}]
    set counts {doubled 0 same 0 wrong 0}
    foreach old [tables_of $tree] new [tables_of $scaled] {
        if {[applysigma::liberty::type $old] ni {cell_rise fall_transition}} {
            dict incr counts [expr {[text $old] eq [text $new] ? "same" : "wrong"}]
            continue
        }
        set expected [lmap row [applysigma::liberty::complex_values $old values] {
            join [lmap number [applysigma::liberty::numbers $row] {expr {2 * $number}}] ", "
        }]
        set doubled [lmap row [applysigma::liberty::complex_values $old values] {
            lmap number [applysigma::liberty::numbers $row] {expr {2 * $number}}
        }]
        set rows [applysigma::liberty::complex_values $new values]
        set exact [expr {$rows eq $expected && [lmap row $rows {applysigma::liberty::numbers $row}] == $doubled
            && [without_values $old] eq [without_values $new]}]
        dict incr counts [expr {$exact ? "doubled" : "wrong"}]
    }
    list $counts [expr {[header_of $tree] eq [header_of $scaled]}]
} -result {{doubled 6 same 3 wrong 0} 1}

test edit-scale-8 {a scale by 1 leaves the text of every value as read} -body {
    set tree [case_tree edit_cells.lib {{"3, 4"} {"3.0, 0.050"}}]
    expr {[scale $tree 1 {cell_rise cell_fall}] eq $tree}
} -result 1

test edit-scale-2 {a factor that is not a finite decimal fails} -body {
    lmap factor {two 0x2 1e400 {} 2,0} {
        catch {scale [case_tree edit_cells.lib] $factor cell_rise} message
        set message
    }
} -match glob -result {{edit-20: scale: factor 'two' is not a decimal number} {edit-20: *'0x2'*} {edit-20: *'1e400'*} {edit-20: *''*} {edit-20: *'2,0'*}}

test edit-scale-3 {a table type that matches no group fails and is named} -body {
    scale [case_tree edit_cells.lib] 2 {cell_rise cell_rize}
} -returnCodes error -result {edit-22: scale: no cell_rize table in the library}

test edit-scale-4 {no table type fails} -body {
    scale [case_tree edit_cells.lib] 2 {}
} -returnCodes error -result {edit-21: scale: no table type given}

test edit-scale-5 {a product just past the double range fails} -body {
    set tree [case_tree edit_cells.lib]
    llength [scale $tree 2.79e306 cell_rise]
    scale $tree 2.8e306 cell_rise
} -returnCodes error -result {edit-24: scale: 64.2117 times 2.8e+306 in cell_rise (delay_template_2x2) is out of range}

test edit-scale-6 {a named group without values fails} -body {
    lmap text [list "cell_rise (t) \{\n index_1 (\"1\");\n\}\n" "cell_rise (t) \{\n\}\n"] {
        catch {scale [applysigma::liberty::parse_text "library (x) \{\n$text\}\n"] 2 cell_rise} message
        set message
    }
} -result {{edit-23: scale: cell_rise (t) has no values} {edit-23: scale: cell_rise (t) has no values}}

test edit-scale-7 {a garbled number in a named table fails} -body {
    scale [case_tree edit_cells.lib {{"3, 4"} {"3, x4"}}] 2 cell_rise
} -returnCodes error -match glob -result {liberty-11: *'x4' is not a decimal number*}

test edit-scale-9 {a factor that is zero, negative or below the double range fails} -body {
    lmap factor {0 -0 1e-400 -1 2e-324} {
        catch {scale [case_tree edit_cells.lib] $factor cell_rise} message
        set message
    }
} -result {{edit-40: scale: factor '0' is not positive} {edit-40: scale: factor '-0' is not positive} {edit-40: scale: factor '1e-400' is not positive} {edit-40: scale: factor '-1' is not positive} {edit-40: scale: factor '2e-324' is not positive}}

test edit-scale-10 {a product that underflows to 0 fails, and one just above it is kept} -body {
    set tree [case_tree edit_cells.lib]
    foreach table [tables_of [scale $tree 2e-323 rise_power]] {
        if {[applysigma::liberty::type $table] eq "rise_power"} {
            set kept [applysigma::liberty::complex_values $table values]
        }
    }
    list $kept [catch {scale $tree 3e-324 rise_power} message] $message
} -result {{{5e-324, 1e-323} {1.5e-323, 2e-323}} 1 {edit-24: scale: 0.25 times 5e-324 in rise_power (power_template_2x2) is out of range}}

# split

test edit-split-1 {split writes a header and a file a cell, and join gives the tree back} -body {
    set tree [case_tree edit_cells.lib]
    set dir [file join [makeDirectory split-good] corner]
    set paths [applysigma::edit::split $tree $dir]
    set alone [lmap path $paths {
        llength [lsearch -all -index 1 [applysigma::liberty::parse_file $path] cell]
    }]
    set back [applysigma::liberty::parse_file [join_cells $dir [file join [makeDirectory split-out] back.lib]]]
    list [lmap path $paths {file tail $path}] $alone [expr {$back eq $tree}]
} -result {{header.lib BUFx2_ASAP7_75t_R.lib INVx1_ASAP7_75t_R.lib NAND2xp33_ASAP7_75t_R.lib} {0 1 1 1} 1}

test edit-split-2 {split into a folder holding a .lib fails and writes nothing} -body {
    set dir [makeDirectory split-taken]
    makeFile "" old.lib $dir
    list [catch {applysigma::edit::split [case_tree edit_cells.lib] $dir} message] $message \
        [lsort [glob -nocomplain -tails -directory $dir * .*]]
} -result {1 {edit-26: split: */split-taken already holds 1 .lib files, such as old.lib} {. .. old.lib}} -match glob

test edit-split-3 {cell names that cannot be files fail before any write} -body {
    set dir [file join [makeDirectory split-names] corner]
    set results [lmap map {
        {INVx1_ASAP7_75t_R header} {INVx1_ASAP7_75t_R a/b} {(INVx1_ASAP7_75t_R) ("")}
        {INVx1_ASAP7_75t_R ~INVx1} {INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R}
    } {
        catch {applysigma::edit::split [case_tree edit_cells.lib $map] $dir} message
        set message
    }]
    list $results [file exists $dir]
} -result {{{edit-28: split: a cell named header would take the place of header.lib} {edit-27: split: cell name 'a/b' cannot be a file name} {edit-27: split: cell name '' cannot be a file name} {edit-27: split: cell name '~INVx1' cannot be a file name} {edit-29: split: cell BUFx2_ASAP7_75t_R is in the library twice}} 0}

test edit-split-4 {split into a plain file fails} -body {
    applysigma::edit::split [case_tree edit_cells.lib] [makeFile "" split-file]
} -returnCodes error -match glob -result {edit-25: split: */split-file is not a folder}

test edit-split-5 {the kit's INVBUF library survives split and join} -body {
    set path [file join $::env(FLOW_HOME) platforms asap7 lib NLDM asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz]
    set tree [applysigma::liberty::parse_file $path]
    set dir [file join [makeDirectory split-kit] corner]
    set count [llength [applysigma::edit::split $tree $dir]]
    set back [applysigma::liberty::parse_file [join_cells $dir [file join [makeDirectory split-out] kit.lib]]]
    list [expr {$count > 30}] [expr {$back eq $tree}]
} -result {1 1}

test edit-split-6 {a bad table fails before any write and names the file it would be} -body {
    set dir [file join [makeDirectory split-bad] corner]
    list [catch {applysigma::edit::split [case_tree edit_cells.lib {{"2.25, 3.5", "4.25, 5"} {"2.25, 3.5"}}] $dir} message] \
        $message [file exists $dir]
} -match glob -result {1 {edit-31: split: cannot write */corner/INVx1_ASAP7_75t_R.lib: rise_transition of cell (INVx1_ASAP7_75t_R) pin (Y) timing (related_pin A) has 1 row of values, not 2} 0}

cleanupTests
