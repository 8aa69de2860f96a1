package require json

namespace eval applysigma::report {
    namespace export arc_errors worst summary
}

# the delay and slew items of signoff's arcs check, each with its error
# against ngspice; a missing or unreadable report fails
proc applysigma::report::arc_errors {path} {
    if {![file readable $path]} {
        fail report-1 "no signoff report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        fail report-2 "$path is not JSON: [lindex [split $report \n] 0]"
    }
    if {![dict exists $report checks arcs items]} {
        fail report-3 "$path has no arcs items"
    }
    set result {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item name]} {
            fail report-5 "an arcs item of $path has no name"
        }
        set name [dict get $item name]
        if {![regexp {^[^/]+/[^/]+/([a-z_]+)/} $name -> kind]} {
            fail report-4 "unreadable arcs item name '$name' in $path"
        }

        # capacitance, leakage and energy items carry no table value
        if {$kind ni {delay slew}} continue
        if {![regexp {^([^/]+)/([^/]+)/(delay|slew)/([^/]+)/(rise|fall)(/between)?$} $name \
                -> cell corner kind arc edge between]} {
            fail report-6 "unreadable arcs item name '$name' in $path"
        }
        set status [expr {[dict exists $item status] ? [dict get $item status] : "no status"}]
        foreach key {table_ps ngspice_ps} {
            if {![dict exists $item $key]} {
                fail report-7 "item $name ($status) has no $key in $path"
            }
        }

        # signoff gives ngspice_ps as a list; the error is taken against the farthest value
        set table [dict get $item table_ps]
        set simulated {}
        set errorPs -1
        foreach value [dict get $item ngspice_ps] {
            if {![liberty::decimal $table] || ![liberty::decimal $value] || $value == 0} {
                fail report-8 "item $name has table $table ps and ngspice '$value' ps"
            }
            if {abs($table - $value) > $errorPs} {
                set errorPs [expr {abs($table - $value)}]
                set simulated $value
            }
        }
        if {$simulated eq ""} {
            fail report-9 "item $name has no ngspice value"
        }
        lappend result [dict create cell $cell corner $corner kind $kind arc $arc edge $edge \
            between [expr {$between ne ""}] table_ps $table ngspice_ps $simulated status $status \
            error_ps $errorPs error_pct [expr {100.0 * $errorPs / abs($simulated)}]]
    }
    if {![llength $result]} {
        fail report-10 "$path has no delay or slew item"
    }
    return $result
}

# the item of largest error_pct among ITEMS
proc applysigma::report::worst {items} {
    set best {}
    foreach item $items {
        if {$best eq "" || [dict get $item error_pct] > [dict get $best error_pct]} {
            set best $item
        }
    }
    if {$best eq ""} {
        fail report-11 "no items to take the worst of"
    }
    return $best
}

# worst on-grid and between-grid error of each corner, as text lines
proc applysigma::report::summary {path} {
    set items [arc_errors $path]
    set lines {}
    foreach corner [lsort -unique [lmap item $items {dict get $item corner}]] {
        foreach between {0 1} label {"on grid" "between points"} {
            set chosen [lmap item $items {
                if {[dict get $item corner] ne $corner || [dict get $item between] != $between} continue
                set item
            }]
            if {![llength $chosen]} {
                fail report-12 "no $label items for $corner in $path"
            }
            set item [worst $chosen]
            set open [llength [lmap each $chosen {
                if {[dict get $each status] eq "pass"} continue
                set each
            }]]
            lappend lines [format "%-14s %-15s worst %.2f%% (%.2f ps): %s %s %s %s, table %.4g ps, ngspice %.4g ps, %d items, %d not passed" \
                $corner $label [dict get $item error_pct] [dict get $item error_ps] [dict get $item cell] \
                [dict get $item kind] [dict get $item arc] [dict get $item edge] \
                [dict get $item table_ps] [dict get $item ngspice_ps] [llength $chosen] $open]
        }
    }
    return $lines
}
