source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::nominal::*

# off-grid points of every state against the committed groups
set limits [file join $::root signoff asap7.limits.toml]
set bound [dict create pct [dict get [applysigma::kit::limits $limits] arc_error_pct] \
    ps [dict get [applysigma::kit::limits $limits] arc_error_ps]]
set cells [applysigma::kit::spec_cells [file join $::root spec cells.tcl]]
set fields [applysigma::kit::header $cells tt]
set build [makeDirectory states-build]

proc context_of {name} {
    set corner [applysigma::kit::corner $::limits $name]
    dict create corner $corner fields $::fields build [file join $::build $name] jobs [exec nproc] cache {} \
        thresholds [applysigma::deck::thresholds $::fields] \
        waveform [dict create rise [applysigma::deck::waveform $::fields rise] \
            fall [applysigma::deck::waveform $::fields fall]]
}

# committed cell with its parts
proc committed_cell {corner cell} {
    set dir [file join $::root liberty $corner]
    set header [file join $dir header.lib]
    set templates [applysigma::edit::templates [applysigma::liberty::parse_file $header]]
    applysigma::edit::cell_of [file join $dir $cell.lib] $cell $header $templates \
        [glob -nocomplain -directory $dir $cell.*.lib]
}

# groups at one point
proc groups_at {node related output edge slew load} {
    set result {}
    foreach timing [applysigma::liberty::groups [applysigma::liberty::find $node pin $output] timing] {
        if {[applysigma::liberty::unquote [applysigma::liberty::attr $timing related_pin]] ne $related} continue
        set values {}
        foreach type [list cell_$edge ${edge}_transition] {
            set table [applysigma::liberty::table [lindex [applysigma::liberty::groups $timing $type] 0]]
            lappend values [applysigma::grid::bilinear [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $slew $load]
        }
        lappend result $values
    }
    return $result
}

# every state at one point
proc states_at {context corner cell related output edge slew load} {
    set info [cell_info $cell [dict get $context corner] [file join $::root build]]
    set work {}
    foreach arc [dict get $info arcs] {
        if {[dict get $arc related] ne $related || [dict get $arc output] ne $output} continue
        set index 0
        foreach state [dict get $arc states] {
            set window [expr {[applysigma::deck::ramp_end_ps [dict get $context waveform rise] $slew] + 20000.0}]
            dict set work $cell-$related-$output-$edge-s$index [list $info \
                [dict create related $related output $output side [dict get $state side]] \
                [list $edge [input_edge [dict get $state sense] $edge]] [list [list $slew $load $window]]]
            incr index
        }
    }
    lmap values [dict values [simulate $context $corner-offgrid $work]] {lindex $values 0}
}

# reach of the states past the groups
proc reach {bound groups states} {
    set result {}
    foreach column {0 1} {
        set written [lmap values $groups {lindex $values $column}]
        set simulated [lmap values $states {lindex $values $column}]
        lappend result [format %.2f [applysigma::grid::ratio $bound \
            [tcl::mathfunc::max {*}$simulated] [tcl::mathfunc::max {*}$written]]] \
            [format %.2f [applysigma::grid::ratio $bound \
            [tcl::mathfunc::min {*}$simulated] [tcl::mathfunc::min {*}$written]]]
    }
    return $result
}

proc offgrid {corner cell related output edge slew load} {
    set context [context_of $corner]
    set groups [groups_at [committed_cell $corner $cell] $related $output $edge $slew $load]
    set states [states_at $context $corner $cell $related $output $edge $slew $load]
    set reached [reach $::bound $groups $states]
    list [llength $groups] [llength $states] \
        [expr {[tcl::mathfunc::max {*}$reached] <= 1.0 ? "within" : "past: $reached"}]
}

test states-offgrid-1 {AOI222xp33_SL A2 to Y falling at 0.70 V, 10.69 ps and 0.513 fF: every state within the bound of the groups} -body {
    offgrid tt_0p70v_25c AOI222xp33_ASAP7_75t_SL A2 Y fall 10.69 0.513
} -match glob -result {* 9 within}

test states-offgrid-2 {AOI222xp33_L B1 to Y falling at 0.50 V, 289.3 ps and 0.333 fF: every state within the bound of the groups} -body {
    offgrid tt_0p50v_25c AOI222xp33_ASAP7_75t_L B1 Y fall 289.3 0.333
} -match glob -result {* 9 within}

cleanupTests
