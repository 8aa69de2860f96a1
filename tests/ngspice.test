source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::nominal::* applysigma::records::*

set corner [applysigma::kit::corner [file join $::root signoff asap7.limits.toml] tt_0p50v_25c]
set cells [applysigma::kit::spec_cells [file join $::root spec cells.tcl]]
set build [makeDirectory ngspice-build]
set fields [applysigma::kit::header $cells tt]
set context [dict create corner $corner fields $fields build $build jobs [exec nproc] cache {} \
    thresholds [applysigma::deck::thresholds $fields] \
    waveform [dict create rise [applysigma::deck::waveform $fields rise] \
        fall [applysigma::deck::waveform $fields fall]]]

# the first sensitising state of every arc edge
proc states_of {info} {
    set records {}
    foreach arc [dict get $info arcs] {
        set state [lindex [dict get $arc states] 0]
        foreach edge {rise fall} {
            set key [applysigma::arcs::edge_name [dict get $info cell] [dict get $arc related] \
                [dict get $arc output] [dict get $arc sense] [dict get $arc when] $edge]
            lappend records [list $key [dict get $info cell] [dict get $arc related] [dict get $arc output] \
                slowest $edge [dict get $state sense] [dict get $state side] [dict get $state side] \
                [dict get $arc when]]
        }
    }
    state_index $records
}

# committed input capacitances at 0.50 V, whole swing for both parts
proc committed_caps {cell} {
    set caps {}
    foreach node [applysigma::liberty::parse_file [file join $::root liberty tt_0p50v_25c $cell.lib]] {
        if {[applysigma::liberty::kind $node] eq "group"} {
            set group $node
        }
    }
    foreach pin [applysigma::liberty::groups $group pin] {
        if {[applysigma::liberty::attr $pin direction] ne "input"} continue
        set name [applysigma::liberty::unquote [lindex [applysigma::liberty::args $pin] 0]]
        foreach edge {rise fall} {
            set value [applysigma::liberty::attr $pin ${edge}_capacitance]
            dict set caps $cell-$name-$edge [list $value $value]
        }
    }
    return $caps
}

# the first arc edge of a cell: {arc edge}
proc first_arc {info} {
    set caps [committed_caps [dict get $info cell]]
    set item [lindex [dict values [arc_edges [list $info] [states_of $info] $caps]] 0]
    return [lrange $item 1 2]
}

# committed axes at 0.50 V
proc committed_axes {cell} {
    set grid [read_grid [file join $::root liberty tt_0p50v_25c grid.tcl]]
    if {![dict exists $grid loads $cell]} {
        error "$cell has no loads in the committed grid"
    }
    return [list [dict get $grid slews] [lindex [dict get $grid loads $cell] 1]]
}

# the same points with the step fixed at 0.5 ps, a job each; on FAx1_R A to
# SN at 5120 ps and 0.3 fF, 0.5 ps and 0.25 ps agreed within 0.001%, and
# 0.05 ps took over 20 CPU-minutes for that one point
proc fine_steps {context work} {
    set jobs {}
    dict for {name item} $work {
        lassign $item info arc edge points
        set text [applysigma::deck::arc $context $info $arc $edge $points]
        regsub -line {^tran .*$} $text [format "tran 0.5p %.6gp 0 0.5p" [lindex $points 0 2]] text
        set dir [file join [dict get $context build] runs fine $name]
        lappend jobs [dict create name $name dir $dir deck [applysigma::deck::write $dir arc.sp $text] \
            points 1 reader [list applysigma::deck::arc_reader 1]]
    }
    return [applysigma::pool::run fine $jobs -jobs [dict get $context jobs]]
}

# lightest load and longest slew of every cell, normal and fine
set work {}
set probes {}
foreach cell $cells {
    set info [cell_info $cell $corner $build]
    lassign [first_arc $info] arc edge
    set axes [committed_axes $cell]
    set last [lindex $axes 0 end]
    set end [applysigma::deck::ramp_end_ps [dict get $context waveform rise] $last]
    dict set probes $cell [list $info $arc $edge [list [list $last [lindex $axes 1 end] [expr {$end + 20000}]]]]
    dict set work $cell [list $info $arc $edge $axes]
}
set probed [simulate $context probe $probes]
set points {}
dict for {cell item} $work {
    lassign $item info arc edge axes
    set slew [lindex $axes 0 end]
    dict set points $cell [list $info $arc $edge \
        [list [list $slew [lindex $axes 1 0] [window $context $slew [lindex [dict get $probed $cell] 0]]]]]
}
set normal [simulate $context step $points]
set fine [fine_steps $context $points]

foreach cell $cells {
    test ngspice-step-$cell "R2: lightest load, longest slew of the committed grid within 1% of a fine fixed step ($cell)" -body {
        set result {}
        foreach name {delay transition} a [lindex [dict get $normal $cell] 0] b [lindex [dict get $fine $cell] 0] {
            set pct [expr {100.0 * abs($a - $b) / abs($b)}]
            if {$pct > 1.0} {
                lappend result [format "%s %.4g ps against %.4g ps (%.2f%%)" $name $a $b $pct]
            }
        }
        set result
    } -result {}
}

test ngspice-threads-1 {R11: two decks at once, neither above 1.2 CPU-seconds a second} -body {
    set info [cell_info NAND2xp33_ASAP7_75t_R $corner $build]
    lassign [first_arc $info] arc edge
    set points {}
    foreach slew {5 20 80 320} {
        foreach load {0.72 5.76 46.08} {
            lappend points [list $slew $load 8000]
        }
    }
    set work [dict create a [list $info $arc $edge $points] b [list $info $arc $edge $points]]
    simulate $context threads $work
    set result {}
    dict for {name pair} $applysigma::pool::times {
        lassign $pair cpu wall
        if {![string is double -strict $cpu] || $wall <= 0 || $cpu / $wall > 1.2} {
            lappend result "$name: $cpu cpu-s in $wall s"
        }
    }
    list [dict size $applysigma::pool::times] $result
} -result {2 {}}

test ngspice-window-1 {a crossing outside the window fails the job, with no value} -body {
    set info [cell_info NAND2xp33_ASAP7_75t_R $corner $build]
    lassign [first_arc $info] arc edge
    set work [dict create short [list $info $arc $edge [list [list 320 46.08 60]]]]
    list [catch {simulate $context short $work} message] \
        [string match "pool-1: 1 of 1 tt_0p50v_25c short jobs failed*short*d0*" $message] \
        [file exists [file join $build runs short short result.tcl]]
} -result {1 1 0}

# charge over swing against the integral of the AC input capacitance over
# the DC bias, which is the same charge reached along another path
test ngspice-pincap-1 {input capacitance by charge over swing within 10% of an AC sweep} -body {
    set info [cell_info NAND2xp33_ASAP7_75t_R $corner $build]
    set vdd [dict get $corner vdd]
    set caps [pincaps $context [list $info]]
    set transient [lindex [dict get $caps NAND2xp33_ASAP7_75t_R-A-rise] 0]

    set steps 20
    set runs {}
    set names {}
    for {set k 0} {$k <= $steps} {incr k} {
        set bias [expr {$vdd * $k / double($steps)}]
        lappend names c$k
        lappend runs "alter vin_A dc = $bias" "ac lin 1 1e6 1e6" \
            "let c$k = imag(i(vin_A)) / (2 * pi * 1e6)" "print c$k"
    }
    set text [applysigma::deck::fill [applysigma::deck::template ../tests/cases/pincap_ac.sp] [dict create \
        CELL NAND2xp33_ASAP7_75t_R PIN A OPTIONS [file join $::root decks options.sp] \
        MODELS [applysigma::kit::models tt] NETLIST [dict get $info netlist] TEMP 25 VDD $vdd \
        SOURCES "vin_A A 0 dc 0 ac 1\nvin_B B 0 $vdd" LOADS "cload_Y Y 0 0.72f" \
        PORTS [dict get $info ports] OSDI [applysigma::kit::osdi] RUNS [join $runs \n]]]
    set dir [file join $build runs pincap-ac]
    set job [dict create name ac dir $dir deck [applysigma::deck::write $dir ac.sp $text] points 1 \
        reader [list apply {{names dir} {applysigma::deck::results $dir $names}} $names]]
    set values [dict get [applysigma::pool::run ac [list $job]] ac]

    set charge 0
    for {set k 0} {$k < $steps} {incr k} {
        set a [expr {abs([dict get $values c$k])}]
        set b [expr {abs([dict get $values c[expr {$k + 1}]])}]
        set charge [expr {$charge + 0.5 * ($a + $b) * $vdd / $steps}]
    }
    set ac [expr {$charge / $vdd * 1e15}]
    set pct [expr {100.0 * abs($transient - $ac) / $ac}]
    if {$pct > 10} {
        return "charge over swing [format %.4g $transient] fF, AC [format %.4g $ac] fF"
    }
    format ok
} -result ok

test ngspice-kit-1 {a wrong kit name fails with a clear error} -body {
    applysigma::kit::check nokit
} -returnCodes error -result {kit-1: unknown kit 'nokit': applysigma characterises asap7 only}

test ngspice-kit-2 {the command line refuses a wrong kit} -body {
    list [catch {exec tclsh [file join $::root bin applysigma] characterise -kit nokit \
        -corner tt_0p50v_25c 2>@1} message] $message
} -match glob -result {1 {applysigma: kit-1: unknown kit 'nokit': applysigma characterises asap7 only*}}

test ngspice-kit-3 {a cell of no asap7 flavour is refused} -body {
    applysigma::kit::flavour INVx8_nokit
} -returnCodes error -match glob -result {kit-8:*}

cleanupTests
