source [file join [file dirname [file normalize [info script]]] common.tcl]

# Reference runs at gmin 1e-14; 1e-13 gives the same 195.2 ps at the grid point.
set cells [applysigma::kit::spec_cells [file join $::root spec cells.tcl]]
set build [makeDirectory written-build]
set fields [applysigma::kit::header $cells tt]

# run context of a corner
proc corner_context {name} {
    global fields build
    set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] $name]
    dict create corner $corner fields $fields build $build jobs 2 cache {} \
        thresholds [applysigma::deck::thresholds $fields] \
        waveform [dict create rise [applysigma::deck::waveform $fields rise] \
            fall [applysigma::deck::waveform $fields fall]]
}
set context [corner_context tt_0p70v_25c]
set corner [dict get $context corner]
set limits [applysigma::kit::limits [file join $::root signoff asap7.limits.toml]]
set bound [dict create pct [dict get $limits arc_error_pct] ps [dict get $limits arc_error_ps]]

# written tables of one arc over a cell's files, {SENSE WHEN INDEX_1 INDEX_2 ROWS} each
proc arc_tables {dir cell related output type} {
    set result {}
    foreach path [lsort [glob -directory $dir $cell.lib $cell.*.lib]] {
        foreach top [applysigma::liberty::parse_file $path] {
            if {[applysigma::liberty::kind $top] ne "group" || [applysigma::liberty::type $top] ne "cell"} continue
            foreach timing [applysigma::liberty::groups [applysigma::liberty::find $top pin $output] timing] {
                if {[applysigma::liberty::unquote [applysigma::liberty::attr $timing related_pin]] ne $related} continue
                set table [applysigma::liberty::table [lindex [applysigma::liberty::groups $timing $type] 0]]
                lappend result [list [applysigma::liberty::attr $timing timing_sense] \
                    [applysigma::liberty::unquote [applysigma::liberty::attr_or $timing when ""]] \
                    [dict get $table index_1] [dict get $table index_2] [dict get $table values]]
            }
        }
    }
    return $result
}

# {INDEX_1 INDEX_2 ROWS} of the one group with a `when`
proc written_table {dir cell related output when type} {
    set match [lsearch -all -inline -exact -index 1 [arc_tables $dir $cell $related $output $type] $when]
    if {[llength $match] != 1} {
        error "[llength $match] timing groups of $cell $related to $output when '$when' in $dir"
    }
    lrange [lindex $match 0] 2 end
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
lassign [written_table [file join $::root liberty tt_0p70v_25c] $cell CI SN "(A * B)" rise_transition] \
    slews loads rows

foreach point $points run $runs id {1 2} where {{at the grid point 2560 ps and 0.32 fF} {off the grid at 136 ps and 0.44 fF}} {
    test written-$id "FAx1_R at 0.70 V, CI to SN when (A * B), rise_transition $where within the arc bound of its state's run" -body {
        set written [applysigma::grid::bilinear $slews $loads $rows {*}$point]
        set simulated [lindex $run 1]
        set over [applysigma::grid::ratio $bound $simulated $written]
        expr {$over <= 1.0 ? "within" : [format "%.2f ps written against %.2f ps, %.2f of the bound" $written $simulated $over]}
    } -result within
}

# FAx1_L at 0.50 V, CI to SN positive_unate, both states, CON as in the tables
set context50 [corner_context tt_0p50v_25c]
set cell FAx1_ASAP7_75t_L
set dir [file join $::root liberty tt_0p50v_25c]
set info [applysigma::nominal::cell_info $cell [dict get $context50 corner] $build]
set ci [applysigma::liberty::attr [applysigma::liberty::find [lindex [applysigma::liberty::parse_file \
    [file join $dir $cell.lib]] end] pin CI] capacitance]
set points {{1.7 0.3} {4.01 0.426}}
set ramp [dict get $context50 waveform rise]
set windows [lmap point $points {list {*}$point [expr {[applysigma::deck::ramp_end_ps $ramp [lindex $point 0]] + 2000.0}]}]
set stateRuns [lmap side {{A 1 B 0} {A 0 B 1}} {
    reference_runs $context50 $info [dict create related CI output SN side $side carry [list CON $ci]] {rise rise} $windows
}]
set groups [lsearch -all -inline -exact -index 0 [arc_tables $dir $cell CI SN cell_rise] positive_unate]
if {![llength $groups]} {
    error "no positive_unate group of $cell CI to SN in $dir"
}

foreach point $points k {0 1} id {1 2} where {{at the grid point 1.7 ps and 0.3 fF} {off the grid at 4.01 ps and 0.426 fF}} {
    test written-min-$id "FAx1_L at 0.50 V, CI to SN positive_unate, min analysis's cell_rise $where within the arc bound of the faster state" -body {
        set faster [tcl::mathfunc::min {*}[lmap runs $stateRuns {lindex $runs $k 0}]]
        set least [tcl::mathfunc::min {*}[lmap group $groups {
            lassign $group sense when slews loads rows
            applysigma::grid::bilinear $slews $loads $rows {*}$point
        }]]
        set over [applysigma::grid::ratio $bound $faster $least]
        expr {$over <= 1.0 ? "within" : [format "%.2f ps written against %.2f ps, %.2f of the bound" $least $faster $over]}
    } -result within
}

cleanupTests
