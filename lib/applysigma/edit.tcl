namespace eval applysigma::edit {
    namespace export join_cells
}

# header.lib and every other .lib of DIR into one library, cells by name
proc applysigma::edit::join_cells {dir out} {
    set header [file join $dir header.lib]
    set library [liberty::library [liberty::parse_file $header]]
    set children [liberty::children $library]
    foreach path [lsort [glob -nocomplain -directory $dir *.lib]] {
        if {$path eq $header} continue
        foreach node [liberty::parse_file $path] {
            if {[liberty::kind $node] eq "comment"} continue
            if {[liberty::kind $node] ne "group" || [liberty::type $node] ne "cell"} {
                error "edit-1: $path holds a [liberty::type $node], not only cell groups"
            }
            lappend children $node
        }
    }
    set children [add_templates $children]
    file mkdir [file dirname $out]
    liberty::write_file [list [liberty::with_children $library $children]] $out
    return $out
}

# ABC wants a template of the table's own size, so every delay_template_NxM
# that a cell names and the header lacks is made from the first table using it
proc applysigma::edit::add_templates {children} {
    set known {}
    set header {}
    set cells {}
    foreach node $children {
        if {[liberty::kind $node] eq "group" && [liberty::type $node] eq "cell"} {
            lappend cells $node
        } else {
            if {[liberty::kind $node] eq "group" && [liberty::type $node] eq "lu_table_template"} {
                lappend known [liberty::unquote [lindex [liberty::args $node] 0]]
            }
            lappend header $node
        }
    }
    set added {}
    foreach table [tables $cells] {
        set name [liberty::unquote [lindex [liberty::args $table] 0]]
        if {$name in $known || ![regexp {^delay_template_(\d+)x(\d+)$} $name]} continue
        lappend known $name
        lappend added [list group lu_table_template [list $name] [list \
            [list simple variable_1 input_net_transition 0] \
            [list simple variable_2 total_output_net_capacitance 0] \
            {*}[lmap child [liberty::children $table] {
                if {[liberty::type $child] ni {index_1 index_2}} continue
                set child
            }]]]
    }
    return [concat $header $added $cells]
}

proc applysigma::edit::tables {nodes} {
    set result {}
    foreach node $nodes {
        if {[liberty::kind $node] ne "group"} continue
        foreach child [liberty::children $node] {
            if {[liberty::kind $child] eq "complex" && [liberty::type $child] eq "values"} {
                lappend result $node
                break
            }
        }
        lappend result {*}[tables [liberty::children $node]]
    }
    return $result
}
