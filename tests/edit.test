source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::edit::*

proc case_text {name} {
    set channel [open [file join $::testdir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# a corner folder from the two small case files, each changed by a string map
proc corner_dir {name {header_map {}} {cell_map {}} {cell INVx1_ASAP7_75t_R}} {
    set dir [makeDirectory join-$name]
    makeFile [string map $header_map [case_text join_header.lib]] header.lib $dir
    makeFile [string map $cell_map [case_text join_cell.lib]] $cell.lib $dir
    return $dir
}

test join-1 {a header and a cell file join into one library} -body {
    set out [join_cells [corner_dir good] [file join [makeDirectory join-out] good.lib]]
    set library [applysigma::liberty::library [applysigma::liberty::parse_file $out]]
    list [lmap cell [applysigma::liberty::groups $library cell] {applysigma::liberty::args $cell}] \
        [applysigma::liberty::attr $library time_unit]
} -result {INVx1_ASAP7_75t_R 1ps}

test join-2 {a header without time_unit fails and names the header} -body {
    join_cells [corner_dir no-time {{time_unit : "1ps" ;} {}}] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-2: */join-no-time/header.lib has no time_unit}

test join-3 {a cell file whose cell is not its own name fails} -body {
    join_cells [corner_dir renamed {} {} INVx2_ASAP7_75t_R] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob \
    -result {edit-5: */INVx2_ASAP7_75t_R.lib holds cell (INVx1_ASAP7_75t_R); it must hold cell (INVx2_ASAP7_75t_R) only}

test join-4 {a cell file holding a second cell fails} -body {
    set dir [corner_dir twice]
    set cell [case_text join_cell.lib]
    makeFile $cell[string map {INVx1 INVx2} $cell] INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob \
    -result {edit-5: */INVx1_ASAP7_75t_R.lib holds cell (INVx1_ASAP7_75t_R), cell (INVx2_ASAP7_75t_R); *}

test join-5 {a cell file with no cell fails and names the file} -body {
    set dir [corner_dir empty]
    makeFile "/* no cell here */" INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-4: */join-empty/INVx1_ASAP7_75t_R.lib holds no cell*}

test join-6 {a table whose template the header lacks fails with file, table and template} -body {
    join_cells [corner_dir template {} {delay_template_2x2 delay_template_9x7}] \
        [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-6: */INVx1_ASAP7_75t_R.lib: cell_rise of cell (INVx1_ASAP7_75t_R) pin (Y) timing (related_pin A) uses template delay_template_9x7, which */header.lib does not define}

test join-7 {a folder with a header and no cell file fails} -body {
    set dir [makeDirectory join-alone]
    makeFile [case_text join_header.lib] header.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-3: no cell file next to */join-alone/header.lib}

test join-8 {a folder without header.lib fails} -body {
    join_cells [makeDirectory join-none] [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {liberty-12: cannot read */join-none/header.lib*}

test join-9 {an attribute outside the cell group of a cell file fails} -body {
    set dir [corner_dir stray]
    makeFile "area : 1 ;\n[case_text join_cell.lib]" INVx1_ASAP7_75t_R.lib $dir
    join_cells $dir [file join [makeDirectory join-out] x.lib]
} -returnCodes error -match glob -result {edit-1: */INVx1_ASAP7_75t_R.lib holds a simple area, not only cell groups}

cleanupTests
