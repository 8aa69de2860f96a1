namespace eval applysigma::records {
    namespace export *
}

# stage file records

proc applysigma::records::write_records {path comment records} {
    set lines [list "# $comment"]
    foreach record $records {
        lappend lines $record
    }
    write_atomic $path [join $lines \n]\n
}

proc applysigma::records::read_records {path arity} {
    set records {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![string is list $line] || ![dict exists $arity [lindex $line 0]]
                || [llength $line] != [dict get $arity [lindex $line 0]] + 1} {
            fail records-1 "$path:$number: unreadable record '[string range $line 0 80]'"
        }
        lappend records $line
    }
    return $records
}

proc applysigma::records::numbers {path values} {
    foreach value $values {
        if {![liberty::decimal $value]} {
            fail records-2 "$path: '$value' is not a number"
        }
    }
    return $values
}

proc applysigma::records::write_capacitances {path caps} {
    write_records $path "input capacitance in fF, CELL-PIN-EDGE WHOLE-SWING TO-50%" \
        [lmap {name value} $caps {list capacitance $name {*}[lmap part $value {format %.6g $part}]}]
}

proc applysigma::records::read_capacitances {path} {
    set caps [dict create]
    foreach record [read_records $path {capacitance 3}] {
        lassign $record - name whole half
        dict set caps $name [numbers $path [list $whole $half]]
    }
    if {![dict size $caps]} {
        fail records-3 "$path holds no capacitance"
    }
    return $caps
}

proc applysigma::records::write_grid {path grid {comment ""}} {
    set records [list [list slews [dict get $grid slews]]]
    dict for {cell pins} [dict get $grid loads] {
        dict for {pin loads} $pins {
            lappend records [list loads $cell $pin $loads]
        }
    }
    foreach key {largest least capacitance} {
        lappend records [list $key [dict get $grid $key]]
    }
    if {[dict exists $grid templates]} {
        foreach template [dict get $grid templates] {
            lappend records [list template {*}$template]
        }
    }
    if {$comment eq ""} {
        set comment "index grid of the corner, loads a cell output, table templates"
    }
    write_records $path $comment $records
}

proc applysigma::records::read_grid {path} {
    set grid [dict create loads {} templates {}]
    foreach record [read_records $path {slews 1 loads 3 template 3 largest 1 least 1 capacitance 1}] {
        switch -- [lindex $record 0] {
            slews {dict set grid slews [numbers $path [lindex $record 1]]}
            loads {dict set grid loads [lindex $record 1] [lindex $record 2] [numbers $path [lindex $record 3]]}
            template {
                lassign $record - name index1 index2
                if {![regexp {^delay_template_(\d+)x(\d+)$} $name -> rows columns]
                        || [llength [numbers $path $index1]] != $rows
                        || [llength [numbers $path $index2]] != $columns} {
                    fail records-8 "$path: template $name does not match its indices"
                }
                dict lappend grid templates [lrange $record 1 3]
            }
            default {dict set grid [lindex $record 0] [numbers $path [lindex $record 1]]}
        }
    }
    foreach key {slews largest least capacitance} {
        if {![dict exists $grid $key]} {
            fail records-4 "$path has no $key"
        }
    }
    return $grid
}

# corner runs
proc applysigma::records::write_sides {path sides} {
    write_records $path "every state of every arc edge at the grid's four corners, {delay transition} in ps" \
        [lmap {name corners} $sides {list side $name $corners}]
}

proc applysigma::records::read_sides {path} {
    set sides [dict create]
    foreach record [read_records $path {side 2}] {
        lassign $record - name corners
        foreach pair $corners {
            if {[llength [numbers $path $pair]] != 2} {
                fail records-9 "$path: state $name has a corner run that is not {delay transition}"
            }
        }
        dict set sides $name $corners
    }
    if {![dict size $sides]} {
        fail records-10 "$path holds no state"
    }
    return $sides
}

# nominal tables for later stages
proc applysigma::records::write_tables {path tables} {
    set records {}
    dict for {name data} $tables {
        lappend records [list table $name [dict get $data slews] [dict get $data loads] \
            [dict get $data delay] [dict get $data transition] [dict get $data worst] \
            [dict get $data missed]]
    }
    write_records $path "arc edge, slews ps, loads fF, delay rows, transition rows,\
        worst check point {ratio ps pct table slew load}, missed" $records
}

proc applysigma::records::read_tables {path} {
    set tables [dict create]
    foreach record [read_records $path {table 7}] {
        lassign $record - name slews loads delay transition worst missed
        numbers $path [concat $slews $loads {*}$delay {*}$transition]
        foreach rows [list $delay $transition] {
            if {[llength $rows] != [llength $slews]
                    || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
                    || [llength [lindex $rows 0]] != [llength $loads]} {
                fail records-5 "$path: table $name is not [llength $slews] by [llength $loads]"
            }
        }
        if {$missed ni {0 1} || [llength $worst] != 6} {
            fail records-6 "$path: table $name has a garbled outcome"
        }
        dict set tables $name [dict create slews $slews loads $loads delay $delay \
            transition $transition worst $worst missed $missed]
    }
    if {![dict size $tables]} {
        fail records-7 "$path holds no table"
    }
    return $tables
}
