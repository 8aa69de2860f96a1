# sta -no_init -no_splash -exit sta/paths.tcl, with the PATHS_ settings in the environment

set digits 4

# settings
foreach name {LIBERTY NETLIST TOP FROM TO EDGE DELAY SLEW LOAD CASE DEAD} {
    if {![info exists ::env(PATHS_$name)]} {
        error "paths.tcl: PATHS_$name is not set"
    }
    set value $::env(PATHS_$name)
    if {$name ne "CASE" && [string trim $value] eq ""} {
        error "paths.tcl: PATHS_$name is empty"
    }
    set setting([string tolower $name]) $value
}
foreach {name allowed} {edge {rise fall} delay {max min} dead {keep plain}} {
    if {$setting($name) ni $allowed} {
        error "paths.tcl: PATHS_[string toupper $name] is '$setting($name)', not [join $allowed { or }]"
    }
}
if {![string is double -strict $setting(slew)] || !($setting(slew) > 0)} {
    error "paths.tcl: PATHS_SLEW is '$setting(slew)', not a positive number of ps"
}
if {![string is double -strict $setting(load)] || !($setting(load) >= 0)} {
    error "paths.tcl: PATHS_LOAD is '$setting(load)', not a number of fF"
}
if {[catch {llength $setting(case)} count] || $count % 2} {
    error "paths.tcl: PATHS_CASE '$setting(case)' is not a list of port and value pairs"
}

# design
read_liberty $setting(liberty)
read_verilog $setting(netlist)
link_design $setting(top)

# port by exact name, since get_ports takes patterns
proc port {name direction} {
    foreach port [get_ports -quiet *] {
        if {[get_full_name $port] eq $name} {
            if {[get_property $port direction] ne $direction} {
                error "paths.tcl: port $name is [get_property $port direction], not $direction"
            }
            return $port
        }
    }
    error "paths.tcl: $::setting(top) has no port $name"
}

set from [port $setting(from) input]
set to [port $setting(to) output]
set_input_transition $setting(slew) [all_inputs]
set_load $setting(load) $to

# side inputs
set held {}
foreach {name value} $setting(case) {
    if {$value ni {0 1}} {
        error "paths.tcl: case value of $name is '$value', not 0 or 1"
    }
    if {$name eq $setting(from)} {
        error "paths.tcl: case holds $name, the start of the path"
    }
    if {[dict exists $held $name]} {
        if {[dict get $held $name] ne $value} {
            error "paths.tcl: case sets $name to [dict get $held $name] and to $value"
        }
        error "paths.tcl: case sets $name twice"
    }
    dict set held $name $value
    set_case_analysis $value [port $name input]
}

# group condition under the constants: 1, 0 or X
# Liberty's ! * + ^ become Tcl's ! && || ^, which keep the same precedence.
proc condition {instance when} {
    set script ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!*+^()01]|\S} $when] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                set pin [get_pins -quiet [get_full_name $instance]/$token]
                if {[llength $pin] != 1} {
                    error "paths.tcl: when '$when' of [get_full_name $instance] names no pin $token"
                }
                set value [sta::pin_sim_logic_value $pin]
                if {$value ni {0 1}} {
                    return X
                }
                append script $value
            }
            {^[01()!^]$} {append script $token}
            {^\*$} {append script " && "}
            {^\+$} {append script " || "}
            default {error "paths.tcl: cannot read when '$when' at '$token'"}
        }
    }
    return [expr "($script) ? 1 : 0"]
}

# dead groups
# OpenSTA 3.1.0 merges the slews of arcs from constant pins and of false when
# groups into an output's slew, and delay calculation honours only
# set_disable_timing, so keep mode disables those edges on the instance.
set dead {}
if {$setting(dead) eq "keep"} {
    foreach instance [lsort -dictionary [lmap cell [get_cells *] {get_full_name $cell}]] {
        set instance [get_cells $instance]
        set pairs {}
        foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
            dict lappend pairs [list [$edge from_pin] [$edge to_pin]] $edge
        }
        dict for {pair edges} $pairs {
            set pins [lmap pin $pair {sta::pin_sim_logic_value $pin}]
            foreach edge $edges {
                set when [$edge cond]
                set value [expr {$when eq "" ? 1 : [condition $instance $when]}]
                if {[lindex $pins 0] in {0 1} || [lindex $pins 1] in {0 1}} {
                    dict set dead $edge constant
                } elseif {$value eq "0"} {
                    dict set dead $edge false
                } elseif {[$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
                    dict set dead $edge [expr {$when eq "" ? "default" : "constant"}]
                }
            }
        }
    }
    dict for {edge reason} $dead {
        set instance [get_full_name [[$edge from_pin] instance]]
        puts "disabled: [list $instance [get_name [[$edge from_pin] port]] \
            [get_name [[$edge to_pin] port]] [$edge sense] [$edge cond] $reason]"
        set_disable_timing $edge
    }
}
puts "disabled arcs: [dict size $dead]"

# path
# The path ends of find_timing_paths are freed by the next search, so the
# report comes first and the points are copied out at once.
set start [expr {$setting(edge) eq "rise" ? "-rise_from" : "-fall_from"}]
report_checks $start $from -to $to -path_delay $setting(delay) -unconstrained \
    -fields {slew cap input_pins} -digits $digits -format full
set ends [find_timing_paths $start $from -to $to -path_delay $setting(delay) -unconstrained]
if {[llength $ends] != 1} {
    error "paths.tcl: [llength $ends] paths from $setting(from) $setting(edge) to $setting(to)"
}
set points [lmap point [get_property [lindex $ends 0] points] {
    list [get_property $point pin] [$point edge]
}]
if {[llength $points] < 4 || [llength $points] % 2} {
    error "paths.tcl: the path has [llength $points] points, not a port, pairs of cell pins and a port"
}
set scene [sta::cmd_scene]
set rf {^ rise v fall}

foreach {input output} [lrange $points 1 end-1] {
    lassign $input inPin inEdge
    lassign $output outPin outEdge
    set instance [$inPin instance]
    if {$instance ne [$outPin instance]} {
        error "paths.tcl: [get_full_name $inPin] and [get_full_name $outPin] are not pins of one cell"
    }
    set name [get_full_name $instance]

    # live groups with the path's transitions
    set live {}
    foreach edge [get_timing_edges -from $inPin -to $outPin] {
        if {[dict exists $dead $edge] || [$edge is_disabled_constant]
                || [$edge is_disabled_cond_default] || [$edge is_disabled_constraint]} {
            continue
        }
        foreach arc [$edge timing_arcs] {
            if {[$arc from_edge] eq $inEdge && [$arc to_edge] eq $outEdge} {
                lappend live $edge
                break
            }
        }
    }
    set where "$name [get_name [$inPin port]] [dict get $rf $inEdge] to\
        [get_name [$outPin port]] [dict get $rf $outEdge]"
    if {![llength $live]} {
        error "paths.tcl: $where has no live group"
    }
    if {$setting(dead) eq "keep"} {
        foreach edge $live {
            set when [$edge cond]
            if {$when ne "" && [condition $instance $when] ne "1"} {
                error "paths.tcl: $where: when '$when' of a live group is undecided under the case values"
            }
        }

        # a side input that can switch would merge its slew into the output
        foreach edge [get_timing_edges -to $outPin] {
            if {[$edge from_pin] ne $inPin && ![dict exists $dead $edge]} {
                error "paths.tcl: $where: [get_full_name [$edge from_pin]] is not held by case,\
                    so its arc stays live"
            }
        }
    }

    # every live group, since the stage takes the greatest or least of them
    foreach edge $live {
        puts "dcalc stage: [list $name [get_name [$inPin port]] [get_name [$outPin port]] \
            [dict get $rf $inEdge] [dict get $rf $outEdge] [$edge sense] [$edge cond]]"
        sta::report_edge_dcalc $edge $scene $setting(delay) $digits
    }
}
