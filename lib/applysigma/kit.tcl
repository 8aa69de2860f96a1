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
        fail kit-1 "unknown kit '$kit': applysigma characterises [join $kits {, }] only"
    }
    return $kit
}

proc applysigma::kit::env_dir {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail kit-2 "$name is not set; it must name the folder of the installed flow or PDK"
    }
    if {![file isdirectory $::env($name)]} {
        fail kit-3 "$name is $::env($name), which is not a folder"
    }
    return $::env($name)
}

proc applysigma::kit::platform {} {
    set dir [file join [env_dir FLOW_HOME] platforms asap7]
    if {![file isdirectory $dir]} {
        fail kit-4 "no asap7 platform under FLOW_HOME ($dir)"
    }
    return $dir
}

proc applysigma::kit::pdk {} {
    set dir [file join [env_dir PDK_ROOT] asap7]
    if {![file isdirectory $dir]} {
        fail kit-5 "no asap7 kit under PDK_ROOT ($dir)"
    }
    return $dir
}

proc applysigma::kit::models {process} {
    variable models
    if {![dict exists $models $process]} {
        fail kit-6 "no asap7 model file for process '$process'"
    }
    return [existing [file join [pdk] models ngspice [dict get $models $process]]]
}

proc applysigma::kit::osdi {} {
    return [existing [file join [pdk] models osdi bsimcmg.osdi]]
}

proc applysigma::kit::existing {path} {
    if {![file readable $path]} {
        fail kit-7 "missing kit file $path"
    }
    return $path
}

# flavour and threshold class from the cell name
proc applysigma::kit::flavour {cell} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} {
        fail kit-8 "'$cell' is not an asap7 7.5-track cell name (suffix _ASAP7_75t_R, _L or _SL)"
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
        fail kit-9 "expected one shipped file $pattern, found [llength $files]"
    }
    return [lindex $files 0]
}

# kit files are large and read many times, so they are kept
proc applysigma::kit::text {path} {
    variable texts
    if {![info exists texts($path)]} {
        set texts($path) [read_text $path]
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
    fail kit-10 "$cell is in none of the shipped [join $families {, }] libraries"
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
    fail kit-11 "unbalanced cell group $cell in $path"
}

# header fields of one shipped library, as the text of each field's nodes
proc applysigma::kit::shipped_header {family vt process} {
    variable header_fields
    set path [liberty_file $family $vt $process]
    set data [text $path]
    set end [regexp -inline -indices -line {^\s*cell\s*\(} $data]
    if {$end eq ""} {
        fail kit-12 "no cell group in $path"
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
            fail kit-13 "header field $name missing from $path"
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
                fail kit-14 "header field $name differs between\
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
                fail kit-15 "unterminated .subckt at offset $from of $path"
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
proc applysigma::kit::prepare_netlist {cell dir {netlist ""}} {
    variable minimum_ohm
    if {$netlist eq ""} {
        set netlist [netlist_file $cell]
    }
    set index [subckts $netlist]
    if {![dict exists $index $cell]} {
        fail kit-16 "$cell is not in $netlist"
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
        } elseif {[regexp {^([Rr]\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head value tail]} {
            if {[catch {spice_number $value} ohm options]} {
                return -options $options "$ohm, in $netlist: $line"
            }
            if {$ohm < $minimum_ohm} {
                set line $head$minimum_ohm$tail
            }
        }
        lappend lines $line
    }

    set text "* $cell from [file tail $netlist], transistors renamed N* for OSDI,\
        W dropped, resistors of less than $minimum_ohm ohm raised to it\n"
    return [write_atomic [file join $dir $cell.sp] $text[join $lines \n]]
}

# a value as SPICE reads it in a netlist: scale factors t g meg k m u n p f
# and mil in any case, and letters after them ignored as units (1m is a
# milliohm, 1meg a megohm, 10ohm ten ohms)
proc applysigma::kit::spice_number {text} {
    if {[regexp {^[-+]?0([xX][0-9a-fA-F]|[bB][01]|[oO][0-7])} $text -> base]} {
        switch -exact -- [string tolower [string index $base 0]] {
            x {fail kit-26 "'$text' is hexadecimal, which SPICE reads as 0"}
            b {fail kit-27 "'$text' is binary, which SPICE reads as 0"}
            o {fail kit-28 "'$text' is octal, which SPICE reads as 0"}
        }
    }
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+))(?:[eE]([-+]?\d+))?([A-Za-z]*)$} $text \
            -> significand exponent unit]} {
        fail kit-29 "'$text' is not a SPICE number"
    }

    # the scale goes into the exponent, so 50m is exactly the 0.05 floor
    set factor 1
    switch -glob -- [string tolower $unit] {
        t* {set shift 12}
        g* {set shift 9}
        meg* {set shift 6}
        k* {set shift 3}
        mil* {set shift -6; set factor 25.4}
        m* {set shift -3}
        u* {set shift -6}
        n* {set shift -9}
        p* {set shift -12}
        f* {set shift -15}
        default {set shift 0}
    }
    if {$exponent ne ""} {
        incr shift [scan $exponent %d]
    }
    set value [expr {[scan ${significand}e$shift %g] * $factor}]
    if {abs($value) > 1.7976931348623157e308} {
        fail kit-30 "'$text' is not finite"
    }
    return $value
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
        fail kit-17 "no SIZE for $cell in $lef"
    }
    return [expr {$width * $height}]
}

# the tables of a TOML file as a list of {NAME FIELDS}, where FIELDS maps
# each key to its line number and value text; the file's top table has no
# name, and [[corner]] tables repeat
proc applysigma::kit::toml_tables {path} {
    set tables {}
    set name ""
    set fields {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> section] || [regexp {^\[(\w+)\]$} $line -> section]} {
            lappend tables [list $name $fields]
            set name $section
            set fields {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail kit-18 "$path:$number: unreadable line '$line'"
        }
        if {[dict exists $fields $key]} {
            fail kit-31 "$path:$number: $key is given twice in one table"
        }
        dict set fields $key [list $number $value]
    }
    lappend tables [list $name $fields]
    return $tables
}

# corners of the limits file
proc applysigma::kit::corners {path} {
    set corners {}
    foreach table [toml_tables $path] {
        lassign $table name fields
        if {$name ne "corner"} continue
        set corner [dict create]
        dict for {key field} $fields {
            lassign $field number value
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
                set value [lmap item [split $items ,] {string trim [string trim $item] \"}]
            } elseif {![liberty::decimal $value]} {
                fail kit-23 "$path:$number: unreadable value '$value'"
            }
            dict set corner $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail kit-19 "a corner of $path has no $key"
            }
        }
        lappend corners $corner
    }
    return $corners
}

# limits of the limits file
proc applysigma::kit::limits {path} {
    set found [lsearch -all -inline -exact -index 0 [toml_tables $path] limits]
    if {[llength $found] != 1} {
        fail kit-32 "$path holds [llength $found] \[limits\] tables, not one"
    }
    set limits [dict create]
    dict for {key field} [lindex $found 0 1] {
        lassign $field number value
        if {![liberty::decimal $value]} {
            fail kit-33 "$path:$number: limit $key is '$value', not a decimal number"
        }
        dict set limits $key $value
    }
    return $limits
}

proc applysigma::kit::corner {path name} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail kit-20 "no corner $name in $path"
}

# spec/cells.tcl, read in a safe interpreter: one "cell NAME" a line
proc applysigma::kit::spec_cells {path} {
    set text [read_text $path]
    set interp [interp create -safe]
    $interp eval {set ::cells {}}
    $interp eval {proc cell {name} {lappend ::cells $name}}
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        fail kit-21 "$path: $message"
    }
    set cells [$interp eval {set ::cells}]
    interp delete $interp
    foreach cell $cells {
        flavour $cell
    }
    if {![llength $cells]} {
        fail kit-22 "$path names no cell"
    }
    return $cells
}
