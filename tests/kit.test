source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::kit::*

# a made-up platform holding two shipped files, so FLOW_HOME can point at it
proc fake_platform {second} {
    set home [makeDirectory fake-flow-[incr ::fakes]]
    set dir [file join $home platforms asap7 lib NLDM]
    file mkdir $dir
    file copy -force [file join $::testdir cases header_a.lib] \
        [file join $dir asap7sc7p5t_INVBUF_RVT_TT_nldm_test.lib]
    file copy -force [file join $::testdir cases $second] \
        [file join $dir asap7sc7p5t_SIMPLE_RVT_TT_nldm_test.lib]
    return $home
}
set fakes 0
set flow $::env(FLOW_HOME)

test header-1 {INVBUF and SIMPLE disagreeing on a threshold stops the run and names it} -body {
    set ::env(FLOW_HOME) [fake_platform header_b.lib]
    header {INVx8_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} tt
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -returnCodes error -match glob -result {kit-14: header field slew_upper_threshold_pct_rise differs between*}

test header-2 {default_max_transition, which the families set apart, is not taken} -body {
    set ::env(FLOW_HOME) [fake_platform header_a.lib]
    set fields [header {INVx8_ASAP7_75t_R} tt]
    list [dict exists $fields default_max_transition] [lindex [dict get $fields time_unit] 0]
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -result {0 {simple time_unit 1ps 1}}

test header-3 {the shipped TT headers of the first cells agree} -body {
    dict size [header {INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} tt]
} -result 19

test corners-1 {the locked corners are read} -body {
    lmap corner [corners [file join $::root signoff asap7.limits.toml]] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt_0p70v_25c 0.70 25} {tt_0p50v_25c 0.50 25}}

test corners-2 {a garbled limits file fails and names the line} -body {
    corners [file join $::testdir cases limits_garbled.toml]
} -returnCodes error -match glob -result {kit-18:*limits_garbled.toml:8:*}

test corners-3 {a missing limits file fails} -body {
    corners [file join $::testdir cases no_such_limits.toml]
} -returnCodes error -match glob -result {*no_such_limits.toml*}

test spec-1 {the cell list is read in a safe interpreter} -body {
    set path [file join [makeDirectory spec] cells.tcl]
    set channel [open $path w]
    puts $channel {cell INVx8_ASAP7_75t_R; exec touch unsafe}
    close $channel
    spec_cells $path
} -returnCodes error -match glob -result {kit-21:*invalid command name "exec"*}

test spec-2 {the project's cell list names the first cells} -body {
    spec_cells [file join $::root spec cells.tcl]
} -result {INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R}

test netlist-1 {every transistor gains a leading N and loses W} -body {
    set path [prepare_netlist NAND2xp33_ASAP7_75t_R [makeDirectory kit]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices [regexp -all -inline -line {^[MmNn]\S*\s.*$} $text]
    list [llength $devices] [llength [lsearch -all -regexp $devices {^N.*nfin=}]] \
        [llength [lsearch -all -regexp $devices {\sW=}]] [regexp -line {^\.subckt NAND2xp33_ASAP7_75t_R } $text]
} -result {4 4 0 1}

proc resistors {text} {
    lmap {- value} [regexp -all -inline -line {^[Rr]\S*\s+\S+\s+\S+\s+(\S+)} $text] {set value}
}

test netlist-2 {resistors under 0.05 ohm are raised to it and the others kept} -body {
    set shipped {}
    dict for {name body} [subckts [netlist_file BUFx4_ASAP7_75t_R]] {
        if {[string match PM_BUFx4_ASAP7_75t_R%* $name] || $name eq "BUFx4_ASAP7_75t_R"} {
            lappend shipped {*}[resistors $body]
        }
    }
    set channel [open [prepare_netlist BUFx4_ASAP7_75t_R [makeDirectory kit-buf]]]
    set prepared [resistors [read $channel]]
    close $channel
    list [tcl::mathfunc::min {*}$shipped] [tcl::mathfunc::min {*}$prepared] \
        [expr {[llength $prepared] == [llength $shipped]}] \
        [expr {[lsort -real [lmap value $shipped {expr {max($value, 0.05)}}]] eq [lsort -real $prepared]}]
} -result {1e-05 0.05 1 1}

test area-1 {area is width times height of the LEF macro} -body {
    area NAND2xp33_ASAP7_75t_R
} -result [expr {0.216 * 0.27}]

cleanupTests
