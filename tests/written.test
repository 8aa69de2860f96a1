source [file join [file dirname [file normalize [info script]]] common.tcl]

# Reference runs at gmin 1e-14; 1e-13 gives the same 195.2 ps at the grid point.
set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p70v_25c]
set cells [applysigma::kit::spec_cells [file join $::root spec cells.tcl]]
set build [makeDirectory written-build]
set fields [applysigma::kit::header $cells tt]
set context [dict create corner $corner fields $fields build $build jobs 2 cache {} \
    thresholds [applysigma::deck::thresholds $fields] \
    waveform [dict create rise [applysigma::deck::waveform $fields rise] \
        fall [applysigma::deck::waveform $fields fall]]]
set limits [applysigma::kit::limits [file join $::root signoff asap7.limits.toml]]
set bound [dict create pct [dict get $limits arc_error_pct] ps [dict get $limits arc_error_ps]]

# one written table
proc written_table {path cell related output when type} {
    # the cell group
    set node {}
    foreach top [applysigma::liberty::parse_file $path] {
        if {[applysigma::liberty::kind $top] eq "group" && [applysigma::liberty::type $top] eq "cell"} {
            set node $top
        }
    }
    set pin [applysigma::liberty::find $node pin $output]
    set match {}
    foreach timing [applysigma::liberty::groups $pin timing] {
        if {[applysigma::liberty::unquote [applysigma::liberty::attr $timing related_pin]] ne $related} continue
        if {[applysigma::liberty::unquote [applysigma::liberty::attr_or $timing when ""]] ne $when} continue
        lappend match $timing
    }
    if {[llength $match] != 1} {
        error "[llength $match] timing groups of $cell $related to $output when '$when' in $path"
    }
    set table [applysigma::liberty::table [lindex [applysigma::liberty::groups [lindex $match 0] $type] 0]]
    return [list [dict get $table index_1] [dict get $table index_2] [dict get $table values]]
}

# {delay transition} a point
proc reference_runs {context info arc edge points} {
    set text [applysigma::deck::arc $context $info $arc $edge $points]
    if {![regsub -line {^(\.include ".*options\.sp")$} $text "\\1\n.options gmin=1e-14" text]} {
        error "no options include in the deck"
    }
    set dir [file join [dict get $context build] runs reference]
    set job [dict create name reference dir $dir deck [applysigma::deck::write $dir arc.sp $text] \
        points [llength $points] reader [list applysigma::deck::arc_reader [llength $points]]]
    set derate [dict get $context thresholds slew_derate_from_library]
    lmap pair [dict get [applysigma::pool::run reference [list $job] -jobs 1] reference] {
        list [lindex $pair 0] [expr {[lindex $pair 1] / $derate}]
    }
}

# FAx1_R, group (A * B)
set cell FAx1_ASAP7_75t_R
set info [applysigma::nominal::cell_info $cell $corner $build]
set points {{2560 0.32} {136 0.44}}
set ramp [dict get $context waveform fall]
set ci [applysigma::liberty::attr [applysigma::liberty::find [lindex [applysigma::liberty::parse_file \
    [file join $::root liberty tt_0p70v_25c $cell.lib]] end] pin CI] capacitance]
set runs [reference_runs $context $info [dict create related CI output SN side {A 1 B 1} carry [list CON $ci]] {rise fall} \
    [lmap point $points {list {*}$point [expr {[applysigma::deck::ramp_end_ps $ramp [lindex $point 0]] + 2000.0}]}]]
lassign [written_table [file join $::root liberty tt_0p70v_25c $cell.CI.lib] $cell CI SN "(A * B)" rise_transition] \
    slews loads rows

foreach point $points run $runs id {1 2} where {{at the grid point 2560 ps and 0.32 fF} {off the grid at 136 ps and 0.44 fF}} {
    test written-$id "FAx1_R at 0.70 V, CI to SN when (A * B), rise_transition $where within the arc bound of its state's run" -body {
        set written [applysigma::grid::bilinear $slews $loads $rows {*}$point]
        set simulated [lindex $run 1]
        set over [applysigma::grid::ratio $bound $simulated $written]
        expr {$over <= 1.0 ? "within" : [format "%.2f ps written against %.2f ps, %.2f of the bound" $written $simulated $over]}
    } -result within
}

cleanupTests
