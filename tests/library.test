source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::liberty::*

set corners [lmap corner [applysigma::kit::corners [file join $::root signoff asap7.limits.toml]] {
    dict get $corner name
}]

proc cell_files {corner} {
    set files [glob -nocomplain -directory [file join $::root liberty $corner] *.lib]
    return [lsort [lsearch -all -inline -not $files */header.lib]]
}

# files of whole cells
proc whole_files {corner} {
    lmap path [cell_files $corner] {
        set name [file rootname [file tail $path]]
        if {[string first . $name] >= 0 && [file exists [file join [file dirname $path] [lindex [split $name .] 0].lib]]} {
            continue
        }
        set path
    }
}

# cell with its parts joined
proc cells_of {path} {
    set dir [file dirname $path]
    set name [file rootname [file tail $path]]
    set header [file join $dir header.lib]
    list [applysigma::edit::cell_of $path $name $header \
        [applysigma::edit::templates [parse_file $header]] [glob -nocomplain -directory $dir $name.*.lib]]
}

# every table of a cell file, as {pin table-type index_1 index_2}
proc tables_of {path} {
    set result {}
    foreach cell [cells_of $path] {
        foreach pin [groups $cell pin] {
            foreach timing [groups $pin timing] {
                foreach node [children $timing] {
                    if {[kind $node] ne "group"} continue
                    set table [table $node]
                    lappend result [list [args $pin] [type $node] \
                        [dict get $table index_1] [dict get $table index_2]]
                }
            }
        }
    }
    return $result
}

foreach corner $corners {
    test library-size-$corner "every committed cell file of $corner is under 50 KB" -body {
        set files [cell_files $corner]
        set large {}
        foreach path $files {
            if {[file size $path] >= 50000} {
                lappend large "[file tail $path] [file size $path] bytes"
            }
        }
        list [expr {[llength $files] > 0}] $large
    } -result {1 {}}

    test library-limits-$corner "max_transition, max_capacitance and default_max_transition are the last index points ($corner)" -body {
        set header [library [parse_file [file join $::root liberty $corner header.lib]]]
        set default [attr $header default_max_transition]
        set wrong {}
        foreach path [whole_files $corner] {
            set lastSlews {}
            set lastLoads {}
            foreach entry [tables_of $path] {
                lassign $entry pin type slews loads
                dict lappend lastSlews {} [lindex $slews end]
                dict lappend lastLoads $pin [lindex $loads end]
            }
            set slew [lsort -unique -real [dict get $lastSlews {}]]
            if {[llength $slew] != 1 || $slew != $default} {
                lappend wrong "[file tail $path]: last slews $slew, default_max_transition $default"
            }
            foreach cell [cells_of $path] {
                foreach pin [groups $cell pin] {
                    if {[attr $pin max_transition] != $default} {
                        lappend wrong "[file tail $path] [args $pin]: max_transition [attr $pin max_transition]"
                    }
                    if {[attr $pin direction] ne "output"} continue
                    set loads [lsort -unique -real [dict get $lastLoads [args $pin]]]
                    if {[llength $loads] != 1 || [attr $pin max_capacitance] != $loads} {
                        lappend wrong "[file tail $path] [args $pin]: max_capacitance\
                            [attr $pin max_capacitance], last loads $loads"
                    }
                }
            }
        }
        set wrong
    } -result {}

    test library-reach-$corner "every table reaches down to the least input capacitance and output transition ($corner)" -body {
        set caps {}
        set transitions {}
        set firsts {}
        foreach path [whole_files $corner] {
            foreach cell [cells_of $path] {
                foreach pin [groups $cell pin] {
                    if {[attr $pin direction] eq "input"} {
                        lappend caps [attr $pin rise_capacitance] [attr $pin fall_capacitance]
                    }
                    foreach timing [groups $pin timing] {
                        foreach node [children $timing] {
                            if {[kind $node] ne "group"} continue
                            set data [table $node]
                            lappend firsts [list [file tail $path] [type $node] \
                                [lindex [dict get $data index_1] 0] [lindex [dict get $data index_2] 0]]
                            if {[string match *_transition [type $node]]} {
                                lappend transitions {*}[concat {*}[dict get $data values]]
                            }
                        }
                    }
                }
            }
        }
        set least [tcl::mathfunc::min {*}$caps]
        set fastest [tcl::mathfunc::min {*}$transitions]
        set wrong {}
        foreach entry $firsts {
            lassign $entry file type slew load
            if {$load > $least} {
                lappend wrong "$file $type: first load $load fF above $least fF"
            }
            if {$slew > $fastest} {
                lappend wrong "$file $type: first slew $slew ps above $fastest ps"
            }
        }
        list [expr {[llength $firsts] > 0}] $wrong
    } -result {1 {}}

    test library-templates-$corner "the header defines every template its cell files use ($corner)" -body {
        set header [library [parse_file [file join $::root liberty $corner header.lib]]]
        set defined [lmap node [groups $header lu_table_template] {unquote [lindex [args $node] 0]}]
        set missing {}
        foreach path [whole_files $corner] {
            foreach cell [cells_of $path] {
                foreach pin [groups $cell pin] {
                    foreach timing [groups $pin timing] {
                        foreach node [children $timing] {
                            if {[kind $node] ne "group"} continue
                            set name [unquote [lindex [args $node] 0]]
                            if {$name ni $defined && $name ni $missing} {
                                lappend missing $name
                            }
                        }
                    }
                }
            }
        }
        set missing
    } -result {}

    test library-header-$corner "the header states the corner's own operating point ($corner)" -body {
        set spec [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] $corner]
        set header [library [parse_file [file join $::root liberty $corner header.lib]]]
        set conditions [find $header operating_conditions $corner]
        set wrong {}
        foreach {name value expected} [list \
                nom_voltage [attr $header nom_voltage] [dict get $spec vdd] \
                nom_temperature [attr $header nom_temperature] [dict get $spec temp] \
                voltage [attr $conditions voltage] [dict get $spec vdd] \
                temperature [attr $conditions temperature] [dict get $spec temp]] {
            if {$value != $expected} {
                lappend wrong "$name $value, not $expected"
            }
        }
        list $wrong [attr $header default_operating_conditions] [attr $conditions tree_type]
    } -result [list {} $corner balanced_tree]
}

cleanupTests
