source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::kit::*

# a made-up platform holding two shipped files, so FLOW_HOME can point at it;
# SECOND is a file of tests/cases or a full path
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

test kit-header-1 {INVBUF and SIMPLE disagreeing on a threshold stops the run and names it} -body {
    set ::env(FLOW_HOME) [fake_platform header_b.lib]
    header {INVx8_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} tt
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -returnCodes error -match glob -result {kit-14: header field slew_upper_threshold_pct_rise differs between*}

test kit-header-2 {default_max_transition, which the families set apart, is not taken} -body {
    set ::env(FLOW_HOME) [fake_platform header_a.lib]
    set fields [header {INVx8_ASAP7_75t_R} tt]
    list [dict exists $fields default_max_transition] [lindex [dict get $fields time_unit] 0]
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -result {0 {simple time_unit 1ps 1}}

test kit-header-3 {the shipped TT headers of the first cells agree on the named fields} -body {
    dict keys [header {INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} tt]
} -result [list delay_model capacitive_load_unit current_unit leakage_power_unit \
    pulling_resistance_unit time_unit voltage_unit input_threshold_pct_fall \
    input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise \
    slew_derate_from_library slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise \
    slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise lu_table_template \
    power_lut_template normalized_driver_waveform]

test kit-header-4 {a shipped header without time_unit stops the run and names the file} -body {
    set channel [open [file join $::testdir cases header_b.lib]]
    set text [regsub -line {^\s*time_unit.*\n} [read $channel] ""]
    close $channel
    set ::env(FLOW_HOME) [fake_platform [makeFile $text header_no_time_unit.lib]]
    header {INVx8_ASAP7_75t_R NAND2xp33_ASAP7_75t_R} tt
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -returnCodes error -match glob -result {kit-13: header field time_unit missing from */asap7sc7p5t_SIMPLE_RVT_TT_nldm_test.lib}

test kit-corners-1 {the locked corners are read} -body {
    lmap corner [corners [file join $::root signoff asap7.limits.toml]] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
    }
} -result {{tt_0p70v_25c 0.70 25} {tt_0p50v_25c 0.50 25}}

test kit-corners-2 {a garbled limits file fails and names the line} -body {
    corners [file join $::testdir cases limits_garbled.toml]
} -returnCodes error -match glob -result {kit-18:*limits_garbled.toml:8:*}

test kit-corners-3 {a missing limits file fails} -body {
    corners [file join $::testdir cases no_such_limits.toml]
} -returnCodes error -match glob -result {*no_such_limits.toml*}

test kit-corners-4 {a hex, binary, octal or infinite corner value fails} -body {
    lmap value {0x10 0b11 0o7 1e400} {
        set path [makeFile "\[\[corner\]\]\nname = \"c\"\nprocess = \"tt\"\nvdd = $value\ntemp = 25" corner-$value.toml]
        catch {corners $path} message
        set message
    }
} -match glob -result {{kit-23: *corner-0x10.toml:4: unreadable value '0x10'} {kit-23: *:4: unreadable value '0b11'} {kit-23: *:4: unreadable value '0o7'} {kit-23: *:4: unreadable value '1e400'}}

test kit-limits-1 {the locked limits are read as numbers} -body {
    set limits [limits [file join $::root signoff asap7.limits.toml]]
    list [dict get $limits arc_error_pct] [dict get $limits arc_error_ps]
} -result {5 2}

test kit-limits-2 {a file without a limits table fails} -body {
    limits [makeFile "\[\[corner\]\]\nname = \"c\"" no-limits.toml]
} -returnCodes error -match glob -result {kit-32: *no-limits.toml holds 0 \[limits\] tables, not one}

test kit-limits-3 {a limit that is not a decimal number fails and names the line} -body {
    limits [makeFile "\[limits\]\narc_error_ps = 2\narc_error_pct = 0x10" hex-limit.toml]
} -returnCodes error -match glob -result {kit-33: *hex-limit.toml:3: limit arc_error_pct is '0x10', not a decimal number}

test kit-limits-4 {a limit given twice fails} -body {
    limits [makeFile "\[limits\]\narc_error_ps = 2\narc_error_ps = 3" twice-limit.toml]
} -returnCodes error -match glob -result {kit-31: *twice-limit.toml:3: arc_error_ps is given twice*}

test kit-limits-5 {a garbled or missing limits file fails} -body {
    list [catch {limits [file join $::testdir cases limits_garbled.toml]} message] $message \
        [catch {limits [file join $::testdir cases no_such_limits.toml]} message] $message
} -match glob -result {1 {kit-18: *limits_garbled.toml:8: *} 1 {applysigma-6: cannot read *no_such_limits.toml: no such file or directory}}

test kit-limits-6 {the kit reads through the shared reader: a folder fails naming it, a gzipped file is read} -body {
    set dir [makeDirectory kit-limits-folder]
    set gzipped [file join $dir limits.toml.gz]
    set channel [open $gzipped wb]
    puts -nonewline $channel [zlib gzip "\[limits\]\narc_error_pct = 5\narc_error_ps = 2\n"]
    close $channel
    list [catch {limits $dir} message] [string match "applysigma-5: *kit-limits-folder is a folder*" $message] \
        [limits $gzipped] [info commands applysigma::kit::read_text]
} -result {1 1 {arc_error_pct 5 arc_error_ps 2} {}}

test kit-spec-1 {the cell list is read in a safe interpreter} -body {
    set path [file join [makeDirectory spec] cells.tcl]
    set channel [open $path w]
    puts $channel {cell INVx8_ASAP7_75t_R; exec touch unsafe}
    close $channel
    spec_cells $path
} -returnCodes error -match glob -result {kit-21:*invalid command name "exec"*}

test kit-spec-2 {the project's cell list names the seven first functions in R, L and SL} -body {
    set cells [spec_cells [file join $::root spec cells.tcl]]
    list [llength $cells] [lrange $cells 0 6] [lsort -unique [lmap cell $cells {flavour $cell}]]
} -result {21 {INVx8_ASAP7_75t_R BUFx4_ASAP7_75t_R NAND2xp33_ASAP7_75t_R NAND3xp33_ASAP7_75t_R AOI222xp33_ASAP7_75t_R XOR2xp5_ASAP7_75t_R FAx1_ASAP7_75t_R} {L R SL}}

test kit-flavour-1 {the kit's suffixes give R, L and SL; a name ending in _R without _ASAP7_75t_ is refused} -body {
    lmap cell {INVx8_ASAP7_75t_R INVx8_ASAP7_75t_L INVx8_ASAP7_75t_SL INVx8_R nokit_inv_R INVx8_ASAP7_75t_RVT} {
        if {[catch {flavour $cell} result options]} {
            set result [lindex [dict get $options -errorcode] end]
        }
        set result
    }
} -result {R L SL 8 8 8}

test kit-netlist-1 {every transistor gains a leading N and loses W} -body {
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

test kit-netlist-2 {resistors under 0.05 ohm are raised to it and the others kept} -body {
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

test kit-netlist-3 {the floor reads SPICE scale factors and keeps values at or over 0.05 ohm} -body {
    set channel [open [prepare_netlist FLOORx1_ASAP7_75t_R [makeDirectory kit-floor] \
        [file join $::testdir cases floor.sp]]]
    set text [read $channel]
    close $channel
    resistors $text
} -result {0.05 0.05 0.05 1k 2.5meg 0.05 0.05 0.0501 10ohm 50m}

test kit-netlist-4 {hex, binary, octal, infinite and unreadable resistor values fail} -body {
    lmap value {0x10 0b11 0o7 1e400 1e300t 1k5 {{r}}} {
        set path [makeFile ".subckt CUT_ASAP7_75t_R A\nr1 A 0 $value\n.ends" cut-[incr ::cuts].sp]
        catch {prepare_netlist CUT_ASAP7_75t_R [makeDirectory kit-cut] $path} message options
        lindex [dict get $options -errorcode] end
    }
} -result {26 27 28 30 30 29 29}

test kit-spice-1 {SPICE numbers take scale factors in any case and ignore units} -body {
    lmap text {1m 1M 10u 1k 2.5meg 2.5MEG 1mil 3f 10ohm 0ohm 1e3k -4p} {
        format %.6g [spice_number $text]
    }
} -result {0.001 0.001 1e-05 1000 2.5e+06 2.5e+06 2.54e-05 3e-15 10 0 1e+06 -4e-12}

test kit-area-1 {area is width times height of the LEF macro} -body {
    area NAND2xp33_ASAP7_75t_R
} -result [expr {0.216 * 0.27}]

cleanupTests
