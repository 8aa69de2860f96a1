package require json

namespace eval applysigma::report {
    namespace export arc_errors worst summary kit_errors ngspice_errors statistics bins histograms

    # bin width, percent
    variable bin_width 0.5
    variable gnuplot gnuplot

    # CSV columns
    variable columns {kit {cell arc table index error_pct} ngspice {cell item error_pct}}
}

# signoff's report.json as a dict
proc applysigma::report::read_report {path} {
    if {![file isfile $path]} {
        fail report-1 "no signoff report at $path"
    }
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail report-2 "$path is not JSON: [lindex [split $report \n] 0]"
    }
    return $report
}

# arcs items with their errors
proc applysigma::report::arc_errors {path} {
    set report [read_report $path]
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

        # ngspice_ps is signoff's span over the conditions it simulated, and
        # the error is taken to its nearer end; for FAx1's SN the span also
        # covers a load on CON, which no table of SN's own holds
        set table [dict get $item table_ps]
        set values [dict get $item ngspice_ps]
        foreach value $values {
            if {![liberty::decimal $table] || ![liberty::decimal $value] || $value == 0} {
                fail report-8 "item $name has table $table ps and ngspice '$value' ps"
            }
        }
        if {![llength $values]} {
            fail report-9 "item $name has no ngspice value"
        }
        set simulated [lindex $values 0]
        foreach value $values {
            if {abs($table - $value) < abs($table - $simulated)} {
                set simulated $value
            }
        }
        set errorPs [expr {abs($table - $simulated)}]
        set span [expr {[grid::greatest $values] - [grid::least $values] > 1e-6 * abs($simulated)}]
        lappend result [dict create cell $cell corner $corner kind $kind arc $arc edge $edge \
            between [expr {$between ne ""}] table_ps $table ngspice_ps $simulated status $status span $span \
            error_ps $errorPs error_pct [expr {100.0 * $errorPs / abs($simulated)}] \
            signed_pct [expr {100.0 * ($table - $simulated) / abs($simulated)}]]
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

# worst errors a corner and flavour
proc applysigma::report::summary {path} {
    set items [arc_errors $path]
    set lines {}
    foreach corner [lsort -unique [lmap item $items {dict get $item corner}]] {
        foreach flavour [flavours] {
            set ofFlavour [lmap item $items {
                if {[dict get $item corner] ne $corner || [flavour [dict get $item cell] $path] ne $flavour} continue
                set item
            }]
            if {![llength $ofFlavour]} continue
            foreach between {0 1} label {"on grid" "between points"} {
                set chosen [lmap item $ofFlavour {
                    if {[dict get $item between] != $between} continue
                    set item
                }]
                if {![llength $chosen]} {
                    fail report-12 "no $label items for $corner $flavour in $path"
                }

                # single-valued items
                set single [lmap each $chosen {
                    if {[dict get $each span]} continue
                    set each
                }]
                set open [llength [lmap each $chosen {
                    if {[dict get $each status] eq "pass"} continue
                    set each
                }]]
                set counts [format "%d items, %d with a span of ngspice values, %d not passed" \
                    [llength $chosen] [expr {[llength $chosen] - [llength $single]}] $open]
                if {![llength $single]} {
                    lappend lines [format "%-14s %-3s %-15s no single-valued item; %s" $corner $flavour $label $counts]
                    continue
                }
                set item [worst $single]
                lappend lines [format "%-14s %-3s %-15s worst %.2f%% (%.2f ps): %s %s %s %s, table %.4g ps, ngspice %.4g ps; %s" \
                    $corner $flavour $label [dict get $item error_pct] [dict get $item error_ps] [dict get $item cell] \
                    [dict get $item kind] [dict get $item arc] [dict get $item edge] \
                    [dict get $item table_ps] [dict get $item ngspice_ps] $counts]
            }
        }
    }
    return $lines
}

# flavours in plot order
proc applysigma::report::flavours {} {
    dict keys $::applysigma::kit::flavours
}

# flavour by the kit's pattern
proc applysigma::report::flavour {cell where} {
    try {
        return [kit::flavour $cell]
    } trap {APPLYSIGMA KIT 8} {message} {
        fail report-19 "$where: [regsub {^[a-z]+-[0-9]+: } $message {}]"
    }
}

# errors against the kit
proc applysigma::report::kit_errors {path} {
    if {![file isfile $path]} {
        fail report-13 "no reference file at $path"
    }
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        fail report-18 "$path is empty"
    }

    set header {cell arc timing_type table index own_ps kit_ps}
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {$number == 1} {
            if {[split $line ,] ne $header} {
                fail report-14 "$path:1: header '$line' is not '[join $header ,]'"
            }
            continue
        }
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail report-15 "$path:$number: [llength $fields] fields, not [llength $header]"
        }
        lassign $fields cell arc type table index own kit
        foreach value [list $own $kit] {
            if {![liberty::decimal $value]} {
                fail report-16 "$path:$number: '$value' is not a number"
            }
        }

        # scan, because expr would read 010 as octal
        set own [scan $own %g]
        set kit [scan $kit %g]
        if {$kit == 0} {
            fail report-17 "$path:$number: kit_ps is zero"
        }
        lappend result [dict create cell $cell flavour [flavour $cell $path:$number] arc $arc \
            table $table index $index error_pct [expr {100.0 * ($own - $kit) / abs($kit)}]]
    }
    if {![llength $result]} {
        fail report-20 "$path has a header and no entries"
    }
    return $result
}

# errors against ngspice
proc applysigma::report::ngspice_errors {path} {
    lmap item [arc_errors $path] {
        set cell [dict get $item cell]
        set name [join [list [dict get $item kind] [dict get $item arc] [dict get $item edge]] /]
        if {[dict get $item between]} {
            append name /between
        }
        dict create cell $cell flavour [flavour $cell $path] corner [dict get $item corner] \
            item $name error_pct [dict get $item signed_pct]
    }
}

proc applysigma::report::median {sorted} {
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# statistics of a group
proc applysigma::report::statistics {values} {
    set count [llength $values]
    if {!$count} {
        fail report-21 "no values to take statistics of"
    }
    set signed [lsort -real $values]
    set magnitudes [lsort -real [lmap value $values {expr {abs($value)}}]]
    set rank [expr {(9 * $count + 9) / 10}]
    dict create count $count median [median $signed] median_abs [median $magnitudes] \
        p90_abs [lindex $magnitudes $rank-1] largest_abs [lindex $magnitudes end]
}

# histogram bins
proc applysigma::report::bins {values} {
    variable bin_width
    if {![llength $values]} {
        fail report-22 "no values to bin"
    }
    set counts {}
    foreach value $values {
        dict incr counts [expr {int(floor($value / $bin_width))}]
    }
    set indices [lsort -integer [dict keys $counts]]
    set result {}
    for {set index [lindex $indices 0]} {$index <= [lindex $indices end]} {incr index} {
        set count [expr {[dict exists $counts $index] ? [dict get $counts $index] : 0}]
        lappend result [list [expr {$index * $bin_width}] [expr {($index + 1) * $bin_width}] $count]
    }
    return $result
}

# pngcairo, else png
proc applysigma::report::terminal {} {
    variable gnuplot
    if {[auto_execok $gnuplot] eq ""} {
        fail report-23 "gnuplot must be installed to draw the histograms ('$gnuplot' is not on PATH)"
    }
    if {[catch {exec $gnuplot -e {print GPVAL_TERMINALS} 2>@1} output]} {
        regsub {\s*child process exited abnormally$} $output {} output
        fail report-24 "$gnuplot could not list its terminals: [string trim $output]"
    }
    set names [regexp -all -inline {\S+} $output]
    foreach name {pngcairo png} {
        if {$name in $names} {
            return $name
        }
    }
    fail report-25 "$gnuplot has neither the pngcairo nor the png terminal"
}

proc applysigma::report::quote {text} {
    return '[string map {' ''} $text]'
}

# one PNG
proc applysigma::report::plot {terminal png title series} {
    variable gnuplot
    variable bin_width
    set temporary [file join [file dirname $png] .[file tail $png].[pid].tmp]
    set width [expr {$bin_width / 3.0}]
    set script [join [list \
        "set terminal $terminal size 900,540" \
        "set output [quote $temporary]" \
        "set datafile separator ','" \
        "set title [quote $title] noenhanced" \
        "set xlabel 'error (%), bins of $bin_width%' noenhanced" \
        "set ylabel 'entries'" \
        "set style fill solid 0.7 border -1" \
        "set boxwidth $width absolute" \
        "set yrange \[0:*\]" \
        "set grid ytics" \
        "set key outside right top"] \n]
    set clauses {}
    foreach pair $series {
        lassign $pair flavour path
        set position [lsearch -exact [flavours] $flavour]
        lappend clauses [format {%s skip 1 using ($1 + %g):3 with boxes linecolor %d title %s} \
            [quote $path] [expr {($position + 0.5) * $width}] [expr {$position + 1}] [quote $flavour]]
    }
    append script "\nplot [join $clauses {, }]\n"

    if {[catch {exec $gnuplot << $script 2>@1} output]} {
        file delete -- $temporary
        regsub {\s*child process exited abnormally$} $output {} output
        fail report-26 "gnuplot failed on $png: [string trim $output]"
    }
    if {![file isfile $temporary] || [file size $temporary] == 0} {
        file delete -- $temporary
        fail report-27 "gnuplot wrote no image for $png: [string trim $output]"
    }
    file rename -force -- $temporary $png
    return $png
}

# arcs bound from the limits file
proc applysigma::report::arc_bound {path} {
    set limits [kit::limits $path]
    foreach key {arc_error_pct arc_error_ps} {
        if {![dict exists $limits $key]} {
            fail report-29 "$path has no $key in its \[limits\] table"
        }
    }
    dict create pct [dict get $limits arc_error_pct] ps [dict get $limits arc_error_ps]
}

# read
proc applysigma::report::read_groups {signoffDir} {
    set reportPath [file join $signoffDir report.json]
    set groups [dict create]
    foreach entry [ngspice_errors $reportPath] {
        dict lappend groups [list ngspice [dict get $entry corner]] $entry
    }
    set simulated [lsort [lmap key [dict keys $groups] {lindex $key 1}]]
    set referenced {}
    foreach path [lsort [glob -nocomplain -directory [file join $signoffDir models] reference.*.csv]] {
        regexp {^reference\.(.+)\.csv$} [file tail $path] -> corner
        dict set groups [list kit $corner] [kit_errors $path]
        lappend referenced $corner
    }
    set unreferenced [lmap corner $simulated {
        if {$corner in $referenced} continue
        set corner
    }]
    dict create run [read_report $reportPath] groups $groups unreferenced $unreferenced
}

# CSV: one group's entries
proc applysigma::report::write_group {path source entries} {
    variable columns
    if {![dict exists $columns $source]} {
        fail report-30 "no columns for entries of source '$source'"
    }
    set names [dict get $columns $source]
    set lines [list [join $names ,]]
    foreach entry $entries {
        lappend lines [join [lmap name $names {
            if {$name eq "error_pct"} {
                format %.4f [dict get $entry $name]
            } else {
                dict get $entry $name
            }
        }] ,]
    }
    applysigma::write_atomic $path [join $lines \n]\n
}

# bins: one group's histogram
proc applysigma::report::write_bins {path values} {
    set lines [list low_pct,high_pct,count]
    foreach bin [bins $values] {
        lappend lines [format %g,%g,%d {*}$bin]
    }
    applysigma::write_atomic $path [join $lines \n]\n
}

# summary row
proc applysigma::report::statistics_row {source corner flavour values} {
    set figures [statistics $values]
    format "| %s | %s | %s | %d | %.3f | %.3f | %.3f | %.3f |" $source $corner $flavour \
        {*}[lmap figure {count median median_abs p90_abs largest_abs} {dict get $figures $figure}]
}

# summary: the text of summary.md
proc applysigma::report::summary_text {found signoffDir bound rows empty} {
    variable bin_width
    set run [dict get $found run]
    set name [expr {[dict exists $run name] ? [dict get $run name] : "unnamed"}]
    set version [expr {[dict exists $run version] ? [dict get $run version] : "unknown"}]
    set lines [list "# Error histograms of $name" ""]
    lappend lines "The figures are those of signoff $version in $signoffDir, whose verdict was\
        [expr {[dict exists $run verdict] ? [dict get $run verdict] : "not given"}]. The kit error is\
        (own_ps - kit_ps) / kit_ps from models/reference.CORNER.csv. The ngspice error is\
        (table_ps - ngspice_ps) / ngspice_ps of the delay and slew items of the arcs check,\
        taken against the nearer end of signoff's span of ngspice values. The median is signed. The 90th percentile is\
        the nearest-rank value of |error|. Bins are $bin_width% wide. signoff's arcs bound is\
        [dict get $bound pct]% or [dict get $bound ps] ps, whichever is larger, so a short delay at a light load can show a large\
        relative error within it." ""
    lappend lines "| Source | Corner | Flavour | Entries | Median (%) | Median abs (%) | P90 abs (%) | Largest abs (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    lappend lines {*}$rows
    if {[llength $empty]} {
        lappend lines "" "Groups with no entries, so no files: [join $empty {, }]."
    }
    set unreferenced [dict get $found unreferenced]
    if {[llength $unreferenced]} {
        lappend lines "" "Corners with no reference file from signoff: [join $unreferenced {, }]."
    }
    return [join $lines \n]\n
}

# histograms and summary
proc applysigma::report::histograms {signoffDir outDir {limits ""}} {
    if {$limits eq ""} {
        set limits [file join $::applysigma::root signoff asap7.limits.toml]
    }
    set bound [arc_bound $limits]
    set found [read_groups $signoffDir]
    if {[file exists $outDir] && ![file isdirectory $outDir]} {
        fail report-28 "$outDir is not a folder"
    }
    set terminal [terminal]

    # groups and plots
    set groups [dict get $found groups]
    set rows {}
    set empty {}
    foreach key [lsort -index 0 [lsort -index 1 [dict keys $groups]]] {
        lassign $key source corner
        set series {}
        foreach flavour [flavours] {
            set group ${source}_${corner}_$flavour
            set entries [lmap entry [dict get $groups $key] {
                if {[dict get $entry flavour] ne $flavour} continue
                set entry
            }]

            # a stale file of an earlier run would pass for this run's
            if {![llength $entries]} {
                file delete -- [file join $outDir $group.csv] [file join $outDir $group.bins.csv]
                lappend empty "$source $corner $flavour"
                continue
            }

            write_group [file join $outDir $group.csv] $source $entries
            set values [lmap entry $entries {dict get $entry error_pct}]
            set binsPath [write_bins [file join $outDir $group.bins.csv] $values]
            lappend series [list $flavour [file normalize $binsPath]]
            lappend rows [statistics_row $source $corner $flavour $values]
        }
        set title [expr {$source eq "kit" ? "own table against the kit" : "table against ngspice"}]
        plot $terminal [file normalize [file join $outDir ${source}_$corner.png]] "$title, $corner" $series
    }

    set text [summary_text $found $signoffDir $bound $rows $empty]
    applysigma::write_atomic [file join $outDir summary.md] $text
    return $text
}
