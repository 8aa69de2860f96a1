namespace eval applysigma::edit {
    namespace export join_cells
}

# join of a corner
proc applysigma::edit::join_cells {dir out} {
    set header [file join $dir header.lib]
    set library [liberty::library [liberty::parse_file $header]]
    set children [liberty::children $library]

    # without time_unit OpenSTA takes the default 1ns for the ps values
    if {[liberty::attr_or $library time_unit ""] eq ""} {
        fail edit-2 "$header has no time_unit"
    }

    set templates {}
    foreach node $children {
        if {[liberty::kind $node] eq "group" && [string match *_template [liberty::type $node]]} {
            lappend templates [liberty::unquote [lindex [liberty::args $node] 0]]
        }
    }

    set paths [lsort [glob -nocomplain -directory $dir *.lib]]
    set paths [lsearch -all -inline -exact -not $paths $header]
    if {![llength $paths]} {
        fail edit-3 "no cell file next to $header"
    }
    foreach path $paths {
        lappend children [cell_of $path $header $templates]
    }

    liberty::write_file [list [liberty::with_children $library $children]] $out
    return $out
}

# the one cell group of PATH, which must be cell (CELL) for CELL.lib and use
# only the TEMPLATES of HEADER.  A cell twice in the library makes ABC abort.
proc applysigma::edit::cell_of {path header templates} {
    set name [file rootname [file tail $path]]
    set cells {}
    foreach node [liberty::parse_file $path] {
        if {[liberty::kind $node] eq "comment"} continue
        if {[liberty::kind $node] ne "group" || [liberty::type $node] ne "cell"} {
            fail edit-1 "$path holds a [liberty::kind $node] [liberty::type $node], not only cell groups"
        }
        lappend cells $node
    }
    if {![llength $cells]} {
        fail edit-4 "$path holds no cell; it must hold cell ($name)"
    }
    set found [lmap cell $cells {liberty::unquote [lindex [liberty::args $cell] 0]}]
    if {$found ne [list $name]} {
        fail edit-5 "$path holds cell ([join $found {), cell (}]); it must hold cell ($name) only"
    }

    # scalar is Liberty's own template
    set cell [lindex $cells 0]
    foreach {where table} [tables $cell] {
        set template [liberty::unquote [lindex [liberty::args $table] 0]]
        if {$template ne "scalar" && $template ni $templates} {
            fail edit-6 "$path: [liberty::type $table] of [join $where { }] uses template\
                $template, which $header does not define"
        }
    }
    return $cell
}

# tables with their paths
proc applysigma::edit::tables {node {where {}}} {
    set result {}
    foreach child [liberty::children $node] {
        if {[liberty::kind $child] ne "group"} continue
        set inner [liberty::children $child]
        if {[lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $inner complex] values] >= 0} {
            lappend result [list {*}$where [Label $node]] $child
        } else {
            lappend result {*}[tables $child [list {*}$where [Label $node]]]
        }
    }
    return $result
}

# timing groups have no name, so they are told apart by related_pin
proc applysigma::edit::Label {node} {
    set arguments [join [liberty::args $node] {, }]
    if {[liberty::type $node] eq "timing"} {
        set arguments "related_pin [liberty::unquote [liberty::attr_or $node related_pin ?]]"
    }
    return "[liberty::type $node] ($arguments)"
}
