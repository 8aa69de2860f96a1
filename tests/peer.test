source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::testdir peer.tcl]

set case [file join $::testdir cases peer_small.lib]
set written [file join [temporaryDirectory] peer_small.lib]

proc case_tree {{map {}}} {
    set channel [open $::case]
    set text [read $channel]
    close $channel
    applysigma::liberty::parse_text [string map $map $text] $::case
}

applysigma::liberty::write_file [case_tree] $written

proc compare_with {map} {
    set result [peer::compare $::written [case_tree $map]]
    list [dict get $result exit] [dict get $result differences]
}

set cell /library(peer_small)/cell(INVx1_ASAP7_75t_R)
set rise $cell/pin(Y)/timing()/cell_rise(delay_template_2x3)

# agreement

test peer-1.1 {the small case agrees after applysigma writes it} -body {
    set result [peer::compare $written [case_tree]]
    list [dict get $result status] [dict get $result exit] [dict get $result summary] \
        [dict get $result counts] [dict get $result differences]
} -result [list agree 0 \
    {peer: agree groups 7/7 attributes 23/23 table_values 16/16 defines 1/1 (comments not compared: 1)} \
    {groups {7 7} attributes {23 23} table_values {16 16} defines {1 1}} {}]

test peer-1.2 {numbers compare as numbers, not as text} -body {
    compare_with {"1.5, 2.25" "1.50, 2.2500" "nom_voltage : 0.7" "nom_voltage : 0.70" \
        "nom_temperature : 25;" "nom_temperature : 25.0;"}
} -result {0 {}}

test peer-1.3 {a Latin-1 character and an escaped quote agree} -body {
    set tree [list [applysigma::liberty::group library x [list \
        [applysigma::liberty::simple comment "1 \u00b5m, \\\"q\\\"" 1]]]]
    set path [file join [temporaryDirectory] peer_latin1.lib.gz]
    applysigma::liberty::write_file $tree $path
    dict get [peer::compare $path $tree] summary
} -cleanup {
    file delete $path
} -result {peer: agree groups 1/1 attributes 1/1 table_values 0/0 defines 0/0 (comments not compared: 0)}

# disagreement

test peer-2.1 {a changed table value disagrees and is named} -body {
    compare_with {"1.5, 2.25" "1.50001, 2.25"}
} -result [list 1 [list "$rise/values\[1\]\[1\]: tree 1.50001, peer 1.5"]]

test peer-2.2 {a renamed group disagrees and is named} -body {
    compare_with {"cell_rise (" "cell_fall ("}
} -result [list 1 [list \
    "$cell/pin(Y)/timing()/cell_fall(delay_template_2x3): group type cell_fall in the tree, cell_rise in the peer"]]

test peer-2.3 {a dropped attribute disagrees and is named} -body {
    compare_with {"capacitance : 0.52;" ""}
} -result [list 1 [list "$cell/pin(A): the peer has an extra attribute capacitance"]]

test peer-2.4 {a swapped pair of attributes disagrees and both are named} -body {
    compare_with {"area : 0.04374;\n    drive_class : \"weak\";" "drive_class : \"weak\";\n    area : 0.04374;"}
} -result [list 1 [list \
    "$cell/drive_class: attribute drive_class in the tree, area in the peer" \
    "$cell/area: attribute area in the tree, drive_class in the peer"]]

test peer-2.5 {a value that loses its quotes disagrees} -body {
    compare_with {{"weak"} weak}
} -result [list 1 [list "$cell/drive_class: tree weak, peer \"weak\""]]

test peer-2.6 {a group the peer lacks is named} -body {
    compare_with {"pin (A) \{" "pin (B) \{ \} pin (A) \{"}
} -result [list 1 [list "$cell: group pin(B) is missing in the peer"]]

test peer-2.7 {a changed simple number disagrees} -body {
    compare_with {"nom_voltage : 0.7;" "nom_voltage : 0.71;"}
} -result {1 {{/library(peer_small)/nom_voltage: tree 0.71, peer 0.7}}}

test peer-2.8 {a changed value of a complex attribute disagrees} -body {
    compare_with {"voltage_map (VDD, 0.7)" "voltage_map (VDD, 0.8)"}
} -result {1 {{/library(peer_small)/voltage_map[2]: tree 0.8, peer 0.7}}}

# missing or garbled input

test peer-3.1 {a missing written file fails with status 2} -body {
    set result [peer::compare [file join [temporaryDirectory] no_such.lib] [case_tree]]
    list [dict get $result status] [dict get $result exit] \
        [string match "peer: error: cannot read *no_such.lib*" [dict get $result summary]] \
        [dict get $result counts]
} -result {error 2 1 {}}

test peer-3.2 {a garbled JSON tree fails with status 2} -setup {
    set json [makeFile {[["group", "library", ["x"], [} peer_garbled.json]
} -body {
    set result [peer::run $written $json]
    list [dict get $result exit] [string match "peer: error: *is not JSON*" [dict get $result summary]]
} -cleanup {
    removeFile peer_garbled.json
} -result {2 1}

test peer-3.3 {a garbled Liberty file fails with status 2} -body {
    set result [peer::compare [file join $::testdir cases peer_garbled.lib] [case_tree]]
    list [dict get $result exit] \
        [string match "peer: error: liberty-parser cannot parse *" [dict get $result summary]]
} -result {2 1}

test peer-3.4 {a tree node of unknown kind fails with status 2} -body {
    set tree [case_tree]
    lset tree 1 3 end+1 {attribute area 1}
    set result [peer::compare $written $tree]
    list [dict get $result exit] [dict get $result summary]
} -result {2 {peer: error: tree/library: not a Liberty node: ["attribute", "area", "1"]}}

test peer-3.5 {a tree without a group fails rather than passes} -body {
    set result [peer::compare $written {{comment {/* nothing */}}}]
    list [dict get $result exit] [string match "*holds no group*" [dict get $result summary]]
} -result {2 1}

test peer-3.6 {a missing venv fails and names make peer} -setup {
    set saved $peer::python
    set peer::python [file join [temporaryDirectory] no_venv bin python]
} -body {
    list [catch {peer::compare $written [case_tree]} message options] \
        [string match "*make peer*" $message] [dict get $options -errorcode]
} -cleanup {
    set peer::python $saved
} -result {1 1 {APPLYSIGMA PEER 1}}

file delete $written
cleanupTests
