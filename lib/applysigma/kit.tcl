namespace eval applysigma::kit {
    namespace export *

    variable kits {asap7}
    variable flavours {R RVT L LVT SL SLVT}
    variable families {INVBUF SIMPLE AO OA SEQ}
    variable minimum_ohm 0.05
    variable models {tt 7nm_TT.pm ss 7nm_SS.pm ff 7nm_FF.pm}
    variable texts
    variable netlists
    array set texts {}
    array set netlists {}

    # header fields taken from the shipped library, in the kit's order
    variable header_fields {
        delay_model
        capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit
        time_unit voltage_unit
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
        lu_table_template power_lut_template normalized_driver_waveform
    }
}

proc applysigma::kit::check {kit} {
    variable kits
    if {$kit ni $kits} {
        error "kit-1: unknown kit '$kit': applysigma characterises [join $kits {, }] only"
    }
    return $kit
}

proc applysigma::kit::env_dir {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "kit-2: $name is not set; it must name the folder of the installed flow or PDK"
    }
    if {![file isdirectory $::env($name)]} {
        error "kit-3: $name is $::env($name), which is not a folder"
    }
    return $::env($name)
}

proc applysigma::kit::platform {} {
    set dir [file join [env_dir FLOW_HOME] platforms asap7]
    if {![file isdirectory $dir]} {
        error "kit-4: no asap7 platform under FLOW_HOME ($dir)"
    }
    return $dir
}

proc applysigma::kit::pdk {} {
    set dir [file join [env_dir PDK_ROOT] asap7]
    if {![file isdirectory $dir]} {
        error "kit-5: no asap7 kit under PDK_ROOT ($dir)"
    }
    return $dir
}

proc applysigma::kit::models {process} {
    variable models
    if {![dict exists $models $process]} {
        error "kit-6: no asap7 model file for process '$process'"
    }
    return [existing [file join [pdk] models ngspice [dict get $models $process]]]
}

proc applysigma::kit::osdi {} {
    return [existing [file join [pdk] models osdi bsimcmg.osdi]]
}

proc applysigma::kit::existing {path} {
    if {![file readable $path]} {
        error "kit-7: missing kit file $path"
    }
    return $path
}

# flavour and threshold class from the cell name
proc applysigma::kit::flavour {cell} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} {
        error "kit-8: '$cell' is not an asap7 7.5-track cell name (suffix _ASAP7_75t_R, _L or _SL)"
    }
    return $flavour
}

proc applysigma::kit::vt {cell} {
    variable flavours
    return [dict get $flavours [flavour $cell]]
}

# shipped Liberty

proc applysigma::kit::liberty_file {family vt process} {
    set pattern asap7sc7p5t_${family}_${vt}_[string toupper $process]_nldm_*.lib*
    set files [lsort [glob -nocomplain -directory [file join [platform] lib NLDM] $pattern]]
    if {[llength $files] != 1} {
        error "kit-9: expected one shipped file $pattern, found [llength $files]"
    }
    return [lindex $files 0]
}

proc applysigma::kit::text {path} {
    variable texts
    if {![info exists texts($path)]} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        if {[file extension $path] eq ".gz"} {
            set data [zlib gunzip $data]
        }
        set texts($path) [encoding convertfrom utf-8 $data]
    }
    return $texts($path)
}

proc applysigma::kit::family {cell process} {
    variable families
    foreach family $families {
        set path [liberty_file $family [vt $cell] $process]
        if {[string first "cell ($cell)" [text $path]] >= 0} {
            return $family
        }
    }
    error "kit-10: $cell is in none of the shipped [join $families {, }] libraries"
}

# the shipped cell group, cut out by brace count and parsed alone
proc applysigma::kit::shipped_cell {cell process} {
    set path [liberty_file [family $cell $process] [vt $cell] $process]
    set data [text $path]
    set start [string first "cell ($cell)" $data]
    set open [string first "\{" $data $start]
    set depth 0
    foreach {at} [regexp -all -indices -inline -start $open {[{}]} $data] {
        set at [lindex $at 0]
        if {[string index $data $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            set tree [liberty::parse_text [string range $data $start $at] "$path ($cell)"]
            return [lindex $tree 0]
        }
    }
    error "kit-11: unbalanced cell group $cell in $path"
}

# header fields of one shipped library, as the text of each field's nodes
proc applysigma::kit::shipped_header {family vt process} {
    variable header_fields
    set path [liberty_file $family $vt $process]
    set data [text $path]
    set end [regexp -inline -indices -line {^\s*cell\s*\(} $data]
    if {$end eq ""} {
        error "kit-12: no cell group in $path"
    }
    set head [string range $data 0 [expr {[lindex $end 0 0] - 1}]]
    set library [liberty::library [liberty::parse_text "$head\n\}\n" $path]]

    set fields [dict create]
    foreach name $header_fields {
        dict set fields $name {}
    }
    foreach node [liberty::children $library] {
        set name [liberty::type $node]
        if {[dict exists $fields $name]} {
            dict lappend fields $name $node
        }
    }
    dict for {name nodes} $fields {
        if {![llength $nodes]} {
            error "kit-13: header field $name missing from $path"
        }
    }
    return [dict create file $path fields $fields]
}

# one header for the cells given; every family and flavour must agree
proc applysigma::kit::header {cells process} {
    set sources {}
    foreach cell $cells {
        set key [list [family $cell $process] [vt $cell]]
        if {$key ni $sources} {
            lappend sources $key
        }
    }
    set first {}
    foreach key $sources {
        set header [shipped_header {*}$key $process]
        if {$first eq ""} {
            set first $header
            continue
        }
        dict for {name nodes} [dict get $header fields] {
            if {$nodes ne [dict get $first fields $name]} {
                error "kit-14: header field $name differs between\
                    [dict get $first file] and [dict get $header file]"
            }
        }
    }
    return [dict get $first fields]
}

# cell netlists

proc applysigma::kit::netlist_file {cell} {
    return [existing [file join [pdk] netlist asap7sc7p5t_28_[flavour $cell].sp]]
}

proc applysigma::kit::subckts {path} {
    variable netlists
    if {![info exists netlists($path)]} {
        set data [text $path]
        set starts [regexp -all -indices -inline -line {^\.subckt\s+(\S+)} $data]
        set index [dict create]
        foreach {whole name} $starts {
            set from [lindex $whole 0]
            set to [string first "\n.ends" $data $from]
            if {$to < 0} {
                error "kit-15: unterminated .subckt at offset $from of $path"
            }
            set to [string first "\n" $data [expr {$to + 1}]]
            dict set index [string range $data {*}$name] [string range $data $from $to]
        }
        set netlists($path) $index
    }
    return $netlists($path)
}

# the cell and its parasitic subcircuits, with every transistor renamed to N...
# (an OSDI instance in ngspice) and W dropped, since BSIM-CMG takes nfin.
# Resistors under 0.05 ohm (down to 1e-5 in BUFx4) are raised to it, as the
# sign-off's own netlist has them: below it Newton needed a million
# iterations for one BUFx4 transient under KLU.
proc applysigma::kit::prepare_netlist {cell dir} {
    variable minimum_ohm
    set index [subckts [netlist_file $cell]]
    if {![dict exists $index $cell]} {
        error "kit-16: $cell is not in [netlist_file $cell]"
    }
    set parts {}
    dict for {name body} $index {
        if {[string match "PM_$cell%*" $name]} {
            lappend parts $body
        }
    }
    lappend parts [dict get $index $cell]

    set lines {}
    foreach line [split [join $parts ""] \n] {
        if {[regexp {^[Mm]} $line]} {
            regsub {\s[Ww]=\S+} $line "" line
            set line N$line
        } elseif {[regexp {^([Rr]\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head value tail]
                && [string is double -strict $value] && $value < $minimum_ohm} {
            set line $head$minimum_ohm$tail
        }
        lappend lines $line
    }

    file mkdir $dir
    set path [file join $dir $cell.sp]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts $channel "* $cell from [file tail [netlist_file $cell]], transistors renamed N* for OSDI,\
        W dropped, resistors of less than $minimum_ohm ohm raised to it"
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
    return $path
}

# ports in subcircuit order
proc applysigma::kit::ports {cell} {
    set body [dict get [subckts [netlist_file $cell]] $cell]
    return [lrange [lindex [split $body \n] 0] 2 end]
}

# cell area from the technology LEF
proc applysigma::kit::area {cell} {
    set lef [existing [file join [platform] lef asap7sc7p5t_28_[flavour $cell]_1x_220121a.lef]]
    set data [text $lef]
    set at [string first "MACRO $cell\n" $data]
    if {$at < 0 || ![regexp -start $at {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $data -> width height]} {
        error "kit-17: no SIZE for $cell in $lef"
    }
    return [expr {$width * $height}]
}

# corners of the locked limits file, read as [[corner]] tables
proc applysigma::kit::corners {path} {
    set corners {}
    set current {}
    set section {}
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section] || [regexp {^\[(\w+)\]$} $line -> section]} {
            if {$current ne ""} {
                lappend corners $current
                set current {}
            }
            if {$section eq "corner"} {
                set current [dict create]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "kit-18: $path:$number: unreadable line '$line'"
        }
        if {$section ne "corner"} continue
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
        } elseif {![string is double -strict $value]} {
            error "kit-18: $path:$number: unreadable value '$value'"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "kit-19: a corner of $path has no $key"
            }
        }
    }
    return $corners
}

proc applysigma::kit::corner {path name} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "kit-20: no corner $name in $path"
}

# spec/cells.tcl, read in a safe interpreter: one "cell NAME" a line
proc applysigma::kit::spec_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set interp [interp create -safe]
    $interp eval {set ::cells {}}
    $interp eval {proc cell {name} {lappend ::cells $name}}
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "kit-21: $path: $message"
    }
    set cells [$interp eval {set ::cells}]
    interp delete $interp
    foreach cell $cells {
        flavour $cell
    }
    if {![llength $cells]} {
        error "kit-22: $path names no cell"
    }
    return $cells
}
