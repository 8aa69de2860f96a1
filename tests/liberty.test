source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace path ::applysigma::liberty

set case [file join $::testdir cases every_node.lib]

proc kinds_in {nodes} {
    set kinds {}
    foreach node $nodes {
        lappend kinds [kind $node]
        if {[kind $node] eq "group"} {
            lappend kinds {*}[kinds_in [children $node]]
        }
    }
    lsort -unique $kinds
}

proc scratch_file {suffix {content ""}} {
    set channel [file tempfile path $suffix]
    fconfigure $channel -translation binary
    puts -nonewline $channel $content
    close $channel
    return $path
}

# round trip

test liberty-1.1 {every node kind survives parse, write and parse} -body {
    set tree [parse_file $case]
    set text [write $tree]
    set again [parse_text $text]
    list [kinds_in $tree] [expr {$again eq $tree}] [expr {[write $again] eq $text}]
} -result {{comment complex define group simple} 1 1}

test liberty-1.2 {nodes keep the text as read} -body {
    set tree [parse_file $case]
    set lib [library $tree]
    set cell [find $lib cell INVx8_ASAP7_75t_R]
    set rise [find [find [find $cell pin Y] timing ""] cell_rise delay_template_2x3]
    list [lindex $tree 0] [args $lib] \
        [lsearch -inline -index 1 [children $lib] comment] \
        [lsearch -inline -index 1 [children $lib] capacitive_load_unit] \
        [lsearch -inline -index 0 [children $lib] define] \
        [lsearch -inline -index 1 [children $cell] area] \
        [args [lindex [groups $cell leakage_power] 0]] \
        [args [lindex [groups $cell vendor_extension] 0]] \
        [lsearch -inline -index 1 [children $rise] index_1] \
        [complex_values $rise values]
} -result [list \
    {comment {/* every node kind the Liberty reader keeps */}} \
    {{"every_node"}} \
    {simple comment {say \"hi\"} 1} \
    {complex capacitive_load_unit {1 ff} {0 0}} \
    {define {drive_class cell string}} \
    {simple area 0.1458 0} \
    {} \
    {x1 {"y 2"}} \
    {complex index_1 {{5, 10}} 1} \
    {{10.5, 12.25, 15} {11, 13.125, 16.0625}}]

test liberty-1.3 {write_file replaces a gzipped file and leaves no temporary} -setup {
    set path [scratch_file .lib.gz]
} -body {
    set tree [parse_file $case]
    write_file $tree $path
    list [expr {[parse_file $path] eq $tree}] \
        [glob -nocomplain -directory [file dirname $path] .[file tail $path].*]
} -cleanup {
    file delete $path
} -result {1 {}}

test liberty-1.4 {write_file keeps a Latin-1 byte as one byte} -setup {
    set path [scratch_file .lib]
} -body {
    write_file [list [group library x [list [simple comment "1 \u00b5m"]]]] $path
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    list [string match "*\"1 \xb5m\"*" $data] [expr {[parse_file $path] eq [list [group library x [list [simple comment "1 \u00b5m"]]]]}]
} -cleanup {
    file delete $path
} -result {1 1}

# tables

test liberty-2.1 {table_group and table round trip a 2x3 table} -body {
    set node [table_group cell_rise delay_template_2x3 {5 10} {0.72 1.44 2.88} \
        {{10.5 12.25 15} {11 13.125 16.0625}}]
    table [lindex [parse_text [write [list $node]]] 0]
} -result {index_1 {5.0 10.0} index_2 {0.72 1.44 2.88} values {{10.5 12.25 15.0} {11.0 13.125 16.0625}}}

test liberty-2.2 {numbers names the text it cannot read} -body {
    numbers "1, 2x, 3"
} -returnCodes error -result {liberty-11: applysigma::liberty::numbers TEXT: '2x' is not a decimal number in "1, 2x, 3"}

test liberty-2.5 {numbers reads signed, leading-zero and exponent values} -body {
    numbers "-122.6, 010, +5, 1e-3, .5"
} -result {-122.6 10.0 5.0 0.001 0.5}

test liberty-2.3 {numbers refuses hex, binary, octal and non-finite values} -body {
    lmap text {0x10 0b11 0o7 1e400 -1e309} {
        catch {numbers "1, $text"} message options
        list $message [dict get $options -errorcode]
    }
} -result [lmap text {0x10 0b11 0o7 1e400 -1e309} {
    list "liberty-11: applysigma::liberty::numbers TEXT: '$text' is not a decimal number in \"1, $text\"" \
        {APPLYSIGMA LIBERTY 11}
}]

test liberty-2.4 {numbers reads decimals up to the largest double, and 010 as ten} -body {
    numbers "010, .5, -2e-3, 1.7e308"
} -result {10.0 0.5 -0.002 1.7e+308}

# queries

test liberty-3.1 {set_attr replaces in place and appends when absent} -body {
    set cell [find [library [parse_file $case]] cell INVx8_ASAP7_75t_R]
    set cell [set_attr $cell area 0.2]
    set cell [set_attr $cell cell_footprint "inv x8"]
    list [attr $cell area] [lindex [children $cell] 0] [lindex [children $cell] end] \
        [attr_or $cell dont_use false]
} -result {0.2 {simple area 0.2 0} {simple cell_footprint {inv x8} 1} false}

test liberty-3.2 {find names the group that was missing} -body {
    find [library [parse_file $case]] cell nokit_INV
} -returnCodes error -result {liberty-7: applysigma::liberty::find NODE TYPE NAME: no cell (nokit_INV) in library ("every_node")}

# errors

test liberty-4.1 {an unclosed brace is reported at its group} -body {
    parse_text "library (x) \{\n  cell (a) \{\n    area : 1;\n\}\n" broken.lib
} -returnCodes error -match regexp -result {^liberty-19: broken\.lib:1:1: unbalanced '\{'}

test liberty-4.2 {a stray closing brace is reported where it stands} -body {
    parse_text "library (x) \{\n  area : 1;\n\}\n  \}\n" broken.lib
} -returnCodes error -match regexp -result {^liberty-18: broken\.lib:4:3: unbalanced '\}'}

test liberty-4.3 {an unterminated string is reported at its quote} -body {
    parse_text "library (x) \{\n  function : \"A;\n\}\n" broken.lib
} -returnCodes error -match regexp -result {^liberty-24: broken\.lib:2:14: unterminated string}

test liberty-4.4 {an empty file is an error naming the file} -setup {
    set path [scratch_file .lib "  \n"]
} -body {
    parse_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {liberty-15: *.lib: empty Liberty file}

test liberty-4.5 {a binary file is an error at its first NUL byte} -setup {
    set path [scratch_file .lib "library (x) \{\n  a : 1;\0\}"]
} -body {
    parse_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {liberty-14: *.lib:2:9: binary input*}

test liberty-4.6 {a syntax error carries its id, file, line and column in the errorcode} -body {
    catch {parse_text "library (x) \{\n  area : 1;\n\}\n  \}\n" broken.lib} message options
    dict get $options -errorcode
} -result {APPLYSIGMA LIBERTY 18 broken.lib 4 3}

test liberty-4.7 {an error inside a value list is reported where it stands} -body {
    catch {parse_text "library (x) \{\n  index_1 (1, , 2);\n\}\n" broken.lib} message options
    list $message [dict get $options -errorcode]
} -result {{liberty-33: broken.lib:2:15: unexpected ','} {APPLYSIGMA LIBERTY 33 broken.lib 2 15}}

test liberty-4.8 {a missing file is an error naming the file} -body {
    parse_file [file join $::testdir cases no_such.lib]
} -returnCodes error -match glob -result {applysigma-6: cannot read *no_such.lib: no such file or directory}

test liberty-4.9 {a file cut off inside a table is reported at the open string} -setup {
    set channel [open $case]
    set text [read $channel]
    close $channel
    set path [scratch_file .lib [string range $text 0 [string first "11, 13.125" $text]]]
} -body {
    parse_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {liberty-30: *.lib:41:13: unterminated string in value list of 'values'}

test liberty-4.10 {a file cut off after a statement names the innermost open group} -body {
    parse_text "library (x) \{\n  cell (a) \{\n    area : 1;\n" cut.lib
} -returnCodes error -result "liberty-19: cut.lib:2:3: unbalanced '\{': group cell (a) is not closed"

test liberty-4.11 {a bad escape in a string is reported at its backslash} -body {
    parse_text "library (x) \{\n  function : \"A \\q B\";\n\}\n" broken.lib
} -returnCodes error -result {liberty-41: broken.lib:2:17: bad escape '\q' in a string}

test liberty-4.12 {a backslash that does not end its line is a bad escape} -body {
    parse_text "library (x) \{\n  area : 1 \\ 2;\n\}\n" broken.lib
} -returnCodes error -result {liberty-38: broken.lib:2:12: bad escape: a backslash outside a string must end its line}

test liberty-4.13 {an escaped quote and a continuation inside a string are kept} -body {
    parse_text "library (x) \{\n  a : \"say \\\"hi\\\" \\\n  twice\";\n\}\n"
} -result [list [list group library x [list [list simple a "say \\\"hi\\\" \\\n  twice" 1]]]]

test liberty-4.14 {an unterminated comment is reported where it opens} -body {
    parse_text "library (x) \{\n  area : 1;\n  /* no end\n\}\n" broken.lib
} -returnCodes error -result {liberty-26: broken.lib:3:3: unterminated comment}

test liberty-4.15 {a gzipped file that is not gzip fails and names the file} -setup {
    set path [scratch_file .lib.gz "library (x) \{\}"]
} -body {
    parse_file $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {applysigma-8: *.gz: cannot gunzip*}

test liberty-4.16 {an unterminated string mid-file is reported at its own quote} -body {
    parse_text "library (x) \{\n  revision : \"1.0;\n  date : \"today\";\n  area : 1;\n\}\n" broken.lib
} -returnCodes error -result {liberty-24: broken.lib:2:14: unterminated string in attribute 'revision'}

test liberty-4.17 {CRLF line ends read to the same tree as LF, plain and gzipped} -setup {
    set channel [open $case rb]
    set text [read $channel]
    close $channel
    set crlf [string map [list \n \r\n] $text]
    set plain [scratch_file .lib $crlf]
    set zipped [scratch_file .lib.gz [zlib gzip $crlf]]
} -body {
    set tree [parse_file $case]
    list [expr {[parse_file $plain] eq $tree}] [expr {[parse_file $zipped] eq $tree}]
} -cleanup {
    file delete $plain $zipped
} -result {1 1}

test liberty-4.18 {a folder given as a Liberty file fails and names the folder} -setup {
    set dir [makeDirectory liberty-folder.lib]
} -body {
    parse_file $dir
} -cleanup {
    removeDirectory liberty-folder.lib
} -returnCodes error -match glob -result {applysigma-5: */liberty-folder.lib is a folder, not a file}

# comments inside statements

test liberty-5.1 {comments inside statements come before the statement and survive a round trip} -body {
    set tree [parse_text [join {
        "library (/* name */ x) /* header */ \{"
        "  a : /* after colon */ 1 ;"
        "  b : 2 /* before end */"
        "  values (\"1, 2\", /* (row) \"two\" */ \\"
        "    \"3, 4\");"
        "  define (c, /* in define */ cell, string);"
        "  cell (y) /* before brace */ \{ \}"
        "\}"
    } \n]]
    list $tree [expr {[parse_text [write $tree]] eq $tree}]
} -result {{{comment {/* name */}} {comment {/* header */}} {group library x {{comment {/* after colon */}} {simple a 1 0} {comment {/* before end */}} {simple b 2 0} {comment {/* (row) "two" */}} {complex values {{1, 2} {3, 4}} {1 1}} {comment {/* in define */}} {define {c cell string}} {comment {/* before brace */}} {group cell y {}}}}} 1}

test liberty-5.2 {a comment where a value must stand is still a missing value} -body {
    parse_text "library (x) \{\n  a : /* none */ ;\n\}\n" broken.lib
} -returnCodes error -result {liberty-23: broken.lib:2:18: missing value for 'a'}

# round trip of one file

test liberty-6.1 {roundtrip writes the copy and reports bytes, groups and identity} -setup {
    set dir [makeDirectory roundtrip-case]
} -body {
    set result [roundtrip $case [file join $dir every_node.lib.gz]]
    list [dict get $result bytes] [dict get $result groups] [dict get $result identical] \
        [expr {[parse_file [file join $dir every_node.lib.gz]] eq [parse_file $case]}]
} -cleanup {
    removeDirectory roundtrip-case
} -result {1122 9 1 1}

test liberty-6.2 {roundtrip of a broken file fails and writes no copy} -setup {
    set dir [makeDirectory roundtrip-broken]
    set path [scratch_file .lib "library (x) \{\n  area : 1;\n"]
} -body {
    list [catch {roundtrip $path [file join $dir copy.lib]} message] \
        [string range $message 0 10] [glob -nocomplain -types f -directory $dir * .*]
} -cleanup {
    file delete $path
    removeDirectory roundtrip-broken
} -result {1 liberty-19: {}}

test liberty-6.3 {roundtrip of a file with a short row fails at the table's line and writes no copy} -setup {
    set dir [makeDirectory roundtrip-short]
    set channel [open [file join $::testdir cases liberty_tables.lib]]
    set text [read $channel]
    close $channel
    set path [makeFile [string map {{"5, 6, 8, 11"} {"5, 6, 8"}} $text] short.lib $dir]
} -body {
    list [catch {roundtrip $path [file join $dir copy.lib]} message] $message \
        [glob -nocomplain -tails -directory $dir *]
} -cleanup {
    removeDirectory roundtrip-short
} -match glob -result {1 {edit-32: */roundtrip-short/short.lib:62: cell_fall of cell (DFFHQNx1_ASAP7_75t_R) pin (QN) timing (related_pin CLK) has 3 values in row 2, not 4} short.lib}

# where

test liberty-7.1 {group_line counts group headers in order and skips braces in comments and strings} -body {
    set text [join {
        "/* \{ not a group */"
        "library (x) \{"
        "  comment : \"a \{ b\";"
        "  cell (a) \{"
        "    pin (y) \{ \}"
        "  \}"
        "  cell (b)"
        "  \{"
        "  \}"
        "\}"
    } \n]
    list [lmap ordinal {0 1 2 3} {group_line $text $ordinal}] [catch {group_line $text 4} message] $message
} -result {{2 4 5 8} 1 {liberty-42: applysigma::liberty::group_line TEXT ORDINAL: the text holds 4 groups, so none has ordinal 4}}

test liberty-7.2 {library and numbers name the place given, and their usage without one} -body {
    set two [list [group library a {}] [group library b {}]]
    lmap script {
        {library $two}
        {library $two lib.lib:9}
        {library {}}
        {numbers "1, x"}
        {numbers "1, x" {lib.lib:4: cell_rise of cell (a), values row 1}}
    } {
        catch $script message
        set message
    }
} -result {{liberty-10: applysigma::liberty::library TREE: expected one library group, found 2} {liberty-10: lib.lib:9: expected one library group, found 2} {liberty-10: applysigma::liberty::library TREE: expected one library group, found 0} {liberty-11: applysigma::liberty::numbers TEXT: 'x' is not a decimal number in "1, x"} {liberty-11: lib.lib:4: cell_rise of cell (a), values row 1: 'x' is not a decimal number in "1, x"}}

cleanupTests
