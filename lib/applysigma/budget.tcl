namespace eval applysigma::budget {
    namespace export group write_stats read_stats check

    # stage groups
    variable groups {pincap grid sides tables paths}
}

# group of a stage
proc applysigma::budget::group {stage} {
    set name [lindex [split $stage] end]
    switch -regexp -- $name {
        {^pincap$} {return pincap}
        {^probe-(last|first)-\d+$} {return grid}
        {^sides$} {return sides}
        {^pass-\d+$} {return tables}
        {^(paths|receiver)$} {return paths}
    }
    fail budget-1 "stage '$stage' belongs to no budget group"
}

# stats file
proc applysigma::budget::write_stats {path stats} {
    set lines [list "# stage decks transients cpu-s cache-hits"]
    dict for {stage counts} $stats {
        set hits [expr {[dict exists $counts hits] ? [dict get $counts hits] : 0}]
        lappend lines [list stage $stage [dict get $counts runs] [dict get $counts points] \
            [format %.2f [dict get $counts cpu]] $hits]
    }
    write_atomic $path [join $lines \n]\n
}

proc applysigma::budget::read_stats {path} {
    if {![file readable $path]} {
        fail budget-2 "no stats file at $path"
    }
    set text [read_text $path]
    set stats [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![string is list $line] || [llength $line] != 6 || [lindex $line 0] ne "stage"
                || ![string is entier -strict [lindex $line 2]] || ![string is entier -strict [lindex $line 3]]
                || ![liberty::decimal [lindex $line 4]] || ![string is entier -strict [lindex $line 5]]} {
            fail budget-3 "$path:$number: not a line 'stage NAME DECKS TRANSIENTS CPU HITS': $line"
        }
        lassign $line - stage runs points cpu hits
        dict set stats $stage [dict create runs $runs points $points cpu $cpu hits $hits]
    }
    if {![dict size $stats]} {
        fail budget-4 "$path holds no stage"
    }
    return $stats
}

# transients against the budget
proc applysigma::budget::check {budget paths} {
    variable groups
    dict for {name count} $budget {
        if {$name ni $groups} {
            fail budget-5 "budget names '$name', which is none of [join $groups {, }]"
        }
        if {![string is entier -strict $count] || $count < 0} {
            fail budget-6 "budget of $name is '$count', not a count"
        }
    }
    if {![llength $paths]} {
        fail budget-7 "no stats file to check"
    }
    set totals [dict create]
    foreach path $paths {
        dict for {stage counts} [read_stats $path] {
            set name [group $stage]
            if {![dict exists $totals $name]} {
                dict set totals $name {runs 0 points 0 cpu 0.0 hits 0}
            }
            foreach key {runs points cpu hits} {
                dict set totals $name $key [expr {[dict get $totals $name $key] + [dict get $counts $key]}]
            }
        }
    }
    set lines {}
    set over {}
    foreach name $groups {
        if {![dict exists $totals $name]} continue
        if {![dict exists $budget $name]} {
            fail budget-8 "stage group $name ran with no budget"
        }
        set counts [dict get $totals $name]
        set limit [dict get $budget $name]
        set verdict ok
        if {[dict get $counts points] > $limit} {
            set verdict OVER
            lappend over $name
        }
        lappend lines [format "%-8s %6d decks %7d transients of %7d %9.1f cpu-s %6d cached  %s" $name \
            [dict get $counts runs] [dict get $counts points] $limit [dict get $counts cpu] \
            [dict get $counts hits] $verdict]
    }
    return [list $lines $over]
}
