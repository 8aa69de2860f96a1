# sta -no_init -no_splash -exit sta/dcalc.tcl, with DCALC_LIBERTY (a list of
# files), DCALC_WRITTEN (one write_liberty target for each of them),
# DCALC_NETLIST, DCALC_TOP and DCALC_REPORT in the environment

foreach name {DCALC_LIBERTY DCALC_WRITTEN DCALC_NETLIST DCALC_TOP DCALC_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "dcalc.tcl: $name is not set"
    }
}
if {[llength $::env(DCALC_WRITTEN)] != [llength $::env(DCALC_LIBERTY)]} {
    error "dcalc.tcl: [llength $::env(DCALC_WRITTEN)] write_liberty targets for\
        [llength $::env(DCALC_LIBERTY)] Liberty files"
}
if {[info commands ::sta::write_liberty] eq ""} {
    error "dcalc.tcl: sta::write_liberty is missing"
}

# libraries, written back
foreach path $::env(DCALC_LIBERTY) target $::env(DCALC_WRITTEN) {
    set loaded [get_libs -quiet *]
    puts "reading $path"
    read_liberty $path
    set added [lmap library [get_libs -quiet *] {
        if {$library in $loaded} continue
        set library
    }]
    if {[llength $added] != 1} {
        error "dcalc.tcl: [llength $added] libraries added by $path, expected one"
    }
    set name [get_name [lindex $added 0]]
    puts "writing $name to $target"
    file delete $target
    sta::write_liberty $name $target
}

# design
read_verilog $::env(DCALC_NETLIST)
link_design $::env(DCALC_TOP)

# boundary conditions
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# arc pairs and their arc sets
proc arc_pairs {libcell} {
    set pairs {}
    foreach arcs [$libcell timing_arc_sets] {
        dict incr pairs [list [get_name [$arcs from]] [get_name [$arcs to]]]
    }
    return $pairs
}

# timing graph edges
proc edge_pairs {instance} {
    set pairs {}
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
        lappend pairs [list [get_full_name [[$edge from] pin]] [get_full_name [[$edge to] pin]]]
    }
    return $pairs
}

# output of a command as a string
# Unlike with_output_to_variable, an error inside is raised again and ends the
# run, so a failed report_dcalc never leaves an empty string behind.
proc captured {command} {
    sta::redirect_string_begin
    set code [catch {uplevel 1 $command} message options]
    set text [sta::redirect_string_end]
    if {$code} {
        return -options $options $message
    }
    return $text
}

# one report, checked before it joins the text
proc checked {text where sets} {
    set sections 0
    set delays 0
    set tables 0
    foreach line [split $text \n] {
        if {[regexp {^Library: } $line]} {
            incr sections
        } elseif {[regexp {^Table value = } $line]} {
            incr tables
        } elseif {[regexp {^(Delay|Slew) = (\S+)$} $line -> quantity value]} {
            if {![string is double -strict $value]} {
                error "$where: $quantity '$value' is not a number"
            }
            if {$quantity eq "Delay"} {
                if {$value == 0} {
                    error "$where: zero delay"
                }
                incr delays
            }
        }
    }
    if {$sections != $sets} {
        error "$where: $sections edges reported for $sets arc sets of the library"
    }
    if {$delays == 0} {
        error "$where: no delay reported"
    }
    if {$tables != 2 * $delays} {
        error "$where: $tables table values for $delays delays, not two for each"
    }
    return $delays
}

set instances [lsort -dictionary [lmap instance [get_cells *] {get_full_name $instance}]]
set report ""
set arcs 0
set arcSets 0
set delays 0
foreach name $instances {
    set instance [get_cells $name]
    set libcell [get_lib_cells -quiet -of_objects $instance]
    if {$libcell eq ""} {
        error "$name: no library cell"
    }
    set edges [edge_pairs $instance]
    dict for {pair sets} [arc_pairs $libcell] {
        lassign $pair from to
        set pins [list $name/$from $name/$to]
        if {$pins ni $edges} {
            error "$name ([get_name $libcell]): library arc $from -> $to has no timing edge"
        }
        set text [captured [list report_dcalc -from $name/$from -to $name/$to -digits 6]]
        if {[string trim $text] eq ""} {
            error "$name/$from -> $name/$to: empty report"
        }
        incr delays [checked $text "$name/$from -> $name/$to" $sets]
        incr arcSets $sets
        append report "$name/$from -> $name/$to\n" $text \n
        incr arcs
    }
}

if {$arcs == 0} {
    error "no cell arc in $::env(DCALC_TOP)"
}
set channel [open $::env(DCALC_REPORT) w]
puts -nonewline $channel $report
close $channel
puts "dcalc: [llength $instances] instances, $arcs arcs, $arcSets arc sets, $delays delays"
