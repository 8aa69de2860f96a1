namespace eval applysigma::edit {
    namespace export join_cells subset merge scale split
}

# join of a corner
proc applysigma::edit::join_cells {dir out} {
    set header [file join $dir header.lib]
    set top [liberty::parse_file $header]
    set library [liberty::library $top]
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

    set files {}
    foreach path [glob -nocomplain -directory $dir *.lib] {
        if {$path ne $header} {
            lappend files [list [file rootname [file tail $path]] $path]
        }
    }
    if {![llength $files]} {
        fail edit-3 "no cell file next to $header"
    }
    foreach file [lsort -index 0 $files] {
        lappend children [cell_of [lindex $file 1] $header $templates]
    }

    liberty::write_file [WithLibrary $top [liberty::with_children $library $children]] $out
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

# node tests

proc applysigma::edit::IsLibrary {node} {
    expr {[lindex $node 0] eq "group" && [lindex $node 1] eq "library"}
}

proc applysigma::edit::IsCell {node} {
    expr {[lindex $node 0] eq "group" && [lindex $node 1] eq "cell"}
}

proc applysigma::edit::CellName {node} {
    liberty::unquote [lindex $node 2 0]
}

proc applysigma::edit::WithLibrary {tree library} {
    lmap node $tree {
        if {[IsLibrary $node]} {
            set library
        } else {
            set node
        }
    }
}

# subset

proc applysigma::edit::subset {tree cells} {
    set library [liberty::library $tree]
    set kept {}
    set found {}
    foreach node [liberty::children $library] {
        if {![IsCell $node]} {
            lappend kept $node
        } elseif {[CellName $node] in $cells} {
            lappend kept $node
            lappend found [CellName $node]
        }
    }

    set missing [lmap cell $cells {
        if {$cell in $found} continue
        set cell
    }]
    if {[llength $missing]} {
        fail edit-7 "subset: no cell [join [lsort -unique $missing] {, }] in library\
            [join [liberty::args $library] {, }]"
    }
    WithLibrary $tree [liberty::with_children $library $kept]
}

# merge

proc applysigma::edit::merge {sources args} {
    if {![llength $sources]} {
        fail edit-8 "merge: no library given"
    }
    set options {-name "" -set {}}
    foreach {option value} $args {
        if {$option ni {-name -set} || [llength $args] % 2} {
            fail edit-9 "merge: options '$args' are not -name NAME and -set {FIELD VALUE ...}"
        }
        dict set options $option $value
    }
    set name [dict get $options -name]
    set settings [dict get $options -set]

    # named fields
    set named [lsearch -all -inline -not -glob $::applysigma::kit::header_fields *_template]
    CheckSettings $settings $named
    if {[regexp {["\n]} $name]} {
        fail edit-10 "merge: -name '$name' holds a quote or a line break"
    }

    # files and their parts
    set paths {}
    set tops {}
    set headers {}
    set cells {}
    set names {}
    set owners {}
    foreach source $sources {
        lassign $source path tree
        set library [liberty::library $tree]
        lappend paths $path
        lappend tops $tree
        lappend names [liberty::args $library]
        set header {}
        foreach node [liberty::children $library] {
            if {![IsCell $node]} {
                lappend header $node
                continue
            }
            set cell [CellName $node]
            if {[dict exists $owners $cell]} {
                fail edit-11 "merge: cell $cell is in [dict get $owners $cell] and in $path"
            }
            dict set owners $cell $path
            lappend cells $node
        }
        lappend headers $header
    }

    foreach field $named {
        set first [lsearch -all -inline -exact -index 1 [lindex $headers 0] $field]
        foreach path [lrange $paths 1 end] header [lrange $headers 1 end] {
            set nodes [lsearch -all -inline -exact -index 1 $header $field]
            if {$nodes ne $first} {
                fail edit-12 "merge: $field differs between [lindex $paths 0]\
                    ([Show $first]) and $path ([Show $nodes])"
            }
        }
    }

    # header nodes and their files
    set repeated [Repeated $headers]
    set holders {}
    foreach path $paths header $headers {
        set seen {}
        foreach node $header {
            set key [Key $node $repeated]
            if {[lindex $key 0] ne "comment"} {
                dict incr seen $key
                lappend key [dict get $seen $key]
            }
            dict lappend holders $key $path $node
        }
    }

    set children {}
    dict for {key held} $holders {
        lassign $held path node
        set kind [lindex $key 0]
        set field [lindex $key 1]
        if {$kind eq "comment"} {
            lappend children $node
            continue
        }
        # a set value stays quoted where the field was, and is quoted where
        # it is more than one bare word
        if {$kind eq "simple" && [dict exists $settings $field]} {
            set setting [liberty::simple $field [dict get $settings $field]]
            if {[lindex $node 3]} {
                lset setting 3 1
            }
            lappend children $setting
            dict unset settings $field
            continue
        }
        if {$kind eq "group" && [string match *_template $field]} {
            foreach {other copy} $held {
                if {$copy ne $node} {
                    fail edit-13 "merge: [Describe $node] differs between $path and $other"
                }
            }
            lappend children $node
            continue
        }
        if {$field ni $named} {
            set holding [dict keys $held]
            foreach other $paths {
                if {$other ni $holding} {
                    fail edit-14 "merge: [Describe $node] is in $path but not in $other[Hint $kind]"
                }
            }
            foreach {other copy} $held {
                if {$copy ne $node} {
                    fail edit-15 "merge: [Describe $node] differs between $path ([Show [list $node]])\
                        and $other ([Show [list $copy]])[Hint $kind]"
                }
            }
        }
        lappend children $node
    }
    dict for {field value} $settings {
        lappend children [liberty::simple $field $value]
    }

    # library name and cells
    if {$name ne ""} {
        set arguments [list [expr {[lindex [liberty::simple name $name] 3] ? "\"$name\"" : $name}]]
    } else {
        set arguments [lindex $names 0]
        foreach path [lrange $paths 1 end] other [lrange $names 1 end] {
            if {$other ne $arguments} {
                fail edit-16 "merge: the library is named [join $arguments {, }] in [lindex $paths 0]\
                    and [join $other {, }] in $path; give the name with -name"
            }
        }
    }
    set library [liberty::group library $arguments [concat $children $cells]]

    # comments outside the library
    set before {}
    set after {}
    foreach tree $tops {
        set side before
        foreach node $tree {
            if {[IsLibrary $node]} {
                set side after
            } elseif {$node ni $before && $node ni $after} {
                lappend $side $node
            }
        }
    }
    list {*}$before $library {*}$after
}

proc applysigma::edit::CheckSettings {settings named} {
    if {[catch {llength $settings} count] || $count % 2} {
        fail edit-17 "merge: -set '$settings' is not a list of field and value pairs"
    }
    foreach {field value} $settings {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $field]} {
            fail edit-18 "merge: -set field '$field' is not an attribute name"
        }
        if {[regexp {["\n]} $value]} {
            fail edit-30 "merge: -set value '$value' of $field holds a quote or a line break"
        }
        if {$field in $named || $field eq "library"} {
            fail edit-19 "merge: $field cannot be set, because the cells' values depend on it;\
                the files must agree on it"
        }
    }
}

# complex attributes given more than once in a file, such as voltage_map,
# are told apart by their first value
proc applysigma::edit::Repeated {headers} {
    set repeated {}
    foreach header $headers {
        set count {}
        foreach node $header {
            if {[lindex $node 0] eq "complex"} {
                dict incr count [lindex $node 1]
            }
        }
        dict for {name number} $count {
            if {$number > 1} {
                lappend repeated $name
            }
        }
    }
    return $repeated
}

proc applysigma::edit::Key {node repeated} {
    switch -exact -- [lindex $node 0] {
        simple {return [list simple [lindex $node 1]]}
        complex {
            if {[lindex $node 1] in $repeated} {
                return [list complex [lindex $node 1] [lindex $node 2 0]]
            }
            return [list complex [lindex $node 1]]
        }
        group {return [list group [lindex $node 1] [lindex $node 2]]}
        define {return [list define [lindex $node 1]]}
        comment {return $node}
    }
    liberty::kind $node
}

proc applysigma::edit::Describe {node} {
    switch -exact -- [lindex $node 0] {
        group {return "[lindex $node 1] ([join [lindex $node 2] {, }])"}
        define {return "define ([join [lindex $node 1] {, }])"}
        complex {
            if {[llength [lindex $node 2]] > 1} {
                return "[lindex $node 1] ([lindex $node 2 0], ...)"
            }
        }
    }
    return [lindex $node 1]
}

proc applysigma::edit::Show {nodes} {
    if {![llength $nodes]} {
        return "none"
    }
    if {[llength $nodes] == 1} {
        lassign [lindex $nodes 0] kind - values
        switch -exact -- $kind {
            simple {return $values}
            complex {return [join $values {, }]}
        }
    }
    return "[llength $nodes] [lindex $nodes 0 0] nodes"
}

proc applysigma::edit::Hint {kind} {
    if {$kind eq "simple"} {
        return "; give its value with -set"
    }
    return ""
}

# scale

proc applysigma::edit::scale {tree factor tables} {
    if {![liberty::decimal $factor]} {
        fail edit-20 "scale: factor '$factor' is not a decimal number"
    }
    if {![llength $tables]} {
        fail edit-21 "scale: no table type given"
    }
    set found {}
    set tree [lmap node $tree {Scale $node [scan $factor %g] $tables found}]
    foreach type $tables {
        if {![dict exists $found $type]} {
            fail edit-22 "scale: no $type table in the library"
        }
    }
    return $tree
}

proc applysigma::edit::Scale {node factor tables foundVar} {
    upvar 1 $foundVar found
    if {[lindex $node 0] ne "group"} {
        return $node
    }
    if {[lindex $node 1] ni $tables} {
        lset node 3 [lmap child [lindex $node 3] {Scale $child $factor $tables found}]
        return $node
    }

    dict set found [lindex $node 1] {}
    set position -1
    set child {}
    foreach child [lindex $node 3] {
        incr position
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq "values"} break
    }
    if {[lindex $child 0] ne "complex" || [lindex $child 1] ne "values"} {
        fail edit-23 "scale: [Describe $node] has no values"
    }
    lassign $child - - rows quoted

    # Products go out in the shortest form that reads back as the same
    # double, not %.6g, so that 2 x 64.2117 stays exact (128.4234).  A
    # product past the double range is Inf, looked for once a row.
    set rows [lmap row $rows {
        set numbers [liberty::numbers $row]
        set items [lmap item [::split $row ,] {string trim $item " \t\r\n\\"}]
        set text [join [lmap number $numbers item $items {
            set product [expr {$number * $factor}]
            if {$product == $number} {set item} else {set product}
        }] ", "]
        if {[string match -nocase *inf* $text]} {
            foreach number $numbers {
                if {[string match -nocase *inf* [expr {$number * $factor}]]} break
            }
            fail edit-24 "scale: $number times $factor in [Describe $node] is out of range"
        }
        set text
    }]
    lset node 3 $position [liberty::complex values $rows $quoted]
    return $node
}

# split

proc applysigma::edit::split {tree dir} {
    set library [liberty::library $tree]
    set header {}
    set cells {}
    foreach node [liberty::children $library] {
        if {[IsCell $node]} {
            lappend cells $node
        } else {
            lappend header $node
        }
    }

    # checks before the first write
    if {[file exists $dir] && ![file isdirectory $dir]} {
        fail edit-25 "split: $dir is not a folder"
    }
    set present [glob -nocomplain -directory $dir *.lib]
    if {[llength $present]} {
        fail edit-26 "split: $dir already holds [llength $present] .lib files, such as\
            [file tail [lindex $present 0]]"
    }
    set names {}
    foreach cell $cells {
        set name [CellName $cell]

        # Tcl 8.6 takes a path that starts with ~ as a home folder
        if {$name eq "" || [string first / $name] >= 0 || [string index $name 0] eq "~"} {
            fail edit-27 "split: cell name '$name' cannot be a file name"
        }
        if {$name eq "header"} {
            fail edit-28 "split: a cell named header would take the place of header.lib"
        }
        if {$name in $names} {
            fail edit-29 "split: cell $name is in the library twice"
        }
        lappend names $name
    }

    set written [list [liberty::write_file \
        [WithLibrary $tree [liberty::with_children $library $header]] [file join $dir header.lib]]]
    foreach cell $cells name $names {
        lappend written [liberty::write_file [list $cell] [file join $dir $name.lib]]
    }
    return $written
}
