source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::grid::*

set bound {pct 5.0 ps 2.0}

# a table whose four corners all differ
set slews {10 20 40}
set loads {1 2 4}
set rows {{1 2 4} {3 5 9} {6 11 20}}

test grid-bilinear-1 {off the grid in both axes, first interval} -body {
    bilinear $slews $loads $rows 15 1.5
} -result 2.75

test grid-bilinear-2 {off the grid in both axes, last interval} -body {
    bilinear $slews $loads $rows 30 3
} -result 11.25

test grid-bilinear-3 {one point beyond the last interval extends it} -body {
    bilinear $slews $loads $rows 50 5
} -result 31.25

test grid-bilinear-4 {unequal weights in the last interval} -body {
    # u = 0.25 along 20..40, v = 0.75 along 2..4
    bilinear $slews $loads $rows 25 3.5
} -result [expr {0.75*0.25*5 + 0.75*0.75*9 + 0.25*0.25*11 + 0.25*0.75*20}]

test grid-bilinear-5 {a table of one point an axis is refused} -body {
    bilinear {10} {1 2} {{1 2}} 10 1
} -returnCodes error -match glob -result {grid-1:*}

# results for refine: every point flat at LEVEL but the slew midpoint 15
proc flat {slews loads level middle} {
    set results {}
    foreach slew $slews {
        foreach load $loads {
            dict set results [list $slew $load] [list $level $level]
        }
    }
    foreach point [check_points $slews $loads] {
        dict set results $point [list $level $level]
    }
    foreach load $loads {
        dict set results [list 15.0 $load] [list $middle $level]
    }
    return $results
}

test grid-refine-1 {a midpoint 5.1% off the simulated value gains a point} -body {
    set outcome [refine $bound {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.4]]
    list [dict get $outcome refined] [dict get $outcome slews] [dict get $outcome loads]
} -result {1 {10 15.0 20} {1 2}}

test grid-refine-2 {a midpoint 4.9% off the simulated value gains none} -body {
    set outcome [refine $bound {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.2]]
    list [dict get $outcome refined] [dict get $outcome slews]
} -result {0 {10 20}}

test grid-refine-3 {where 2 ps is the larger bound, 2.1 ps off gains a point} -body {
    set outcome [refine $bound {10 20} {1 2} [flat {10 20} {1 2} 10.0 12.1]]
    list [dict get $outcome refined] [dict get $outcome slews]
} -result {1 {10 15.0 20}}

test grid-refine-4 {where 2 ps is the larger bound, 1.9 ps off gains none} -body {
    set outcome [refine $bound {10 20} {1 2} [flat {10 20} {1 2} 10.0 11.9]]
    dict get $outcome refined
} -result 0

test grid-refine-5 {the worst point is reported with its ratio to the bound} -body {
    set outcome [refine $bound {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.4]]
    lassign [dict get $outcome worst] over error pct table slew
    list [format %.3f $over] [format %.2f $error] $table $slew
} -result {1.025 5.40 delay 15.0}

test grid-refine-6 {a missing check point fails} -body {
    set results [flat {10 20} {1 2} 100.0 100.0]
    dict unset results {15.0 1.5}
    refine $bound {10 20} {1 2} $results
} -returnCodes error -match glob -result {grid-4:*15.0 1.5*}

test grid-refine-7 {a missing grid point fails} -body {
    set results [flat {10 20} {1 2} 100.0 100.0]
    dict unset results {20 2}
    refine $bound {10 20} {1 2} $results
} -returnCodes error -match glob -result {grid-3:*20 2*}

test grid-refine-8 {the bound comes from the caller: 10% or 1 ps passes 5.4% off} -body {
    dict get [refine {pct 10 ps 1} {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.4]] refined
} -result 0

# delay flat at 20 ps (bound 2 ps) and transition flat at 200 ps (bound
# 10 ps), with the check point at slew 15 off by AT15 and the one at 25 off
# by AT25, each {table ps}
proc two_points {at15 at25} {
    set results {}
    foreach point [concat [check_points {10 20 30} {1 2}] \
            {{10 1} {10 2} {20 1} {20 2} {30 1} {30 2}}] {
        dict set results $point {20.0 200.0}
    }
    foreach point {{15.0 1} {25.0 1}} change [list $at15 $at25] {
        lassign $change table ps
        set values [dict get $results $point]
        set position [expr {$table eq "delay" ? 0 : 1}]
        lset values $position [expr {[lindex $values $position] + $ps}]
        dict set results $point $values
    }
    return $results
}

test grid-refine-9 {the worst is ranked by error over bound, not by ps, in both orders} -body {
    # 3 ps off 20 ps is 1.5 of its bound, 4 ps off 200 ps is 0.4 of its own
    set a [dict get [refine $bound {10 20 30} {1 2} [two_points {delay 3.0} {transition 4.0}]] worst]
    set b [dict get [refine $bound {10 20 30} {1 2} [two_points {transition 4.0} {delay 3.0}]] worst]
    list [lrange $a 3 4] [format %.2f [lindex $a 0]] [lrange $b 3 4] [format %.2f [lindex $b 0]]
} -result {{delay 15.0} 1.50 {delay 25.0} 1.50}

test grid-ratio-1 {the ratio takes the larger of the two bounds} -body {
    list [ratio $bound 100.0 104.0] [ratio $bound 10.0 11.0] [ratio $bound 100.0 96.0]
} -result {0.8 0.5 0.8}

test grid-ratio-3 {a negative delay takes its bound from its magnitude} -body {
    # 1.10 ps off -76.04 ps against 5% of 76.04 ps = 3.802 ps
    format %.3f [ratio $bound -76.04 -74.94]
} -result 0.289

test grid-ratio-2 {a bound that is not positive fails} -body {
    ratio {pct 0 ps 0} 0.0 1.0
} -returnCodes error -match glob -result {grid-2:*}

test grid-greatest-1 {the largest of unequal values, in either order} -body {
    list [greatest {320.5 1640.2 12.0}] [greatest {1640.2 12.0 320.5}]
} -result {1640.2 1640.2}

test grid-least-1 {the smallest of unequal values, in either order} -body {
    list [least {0.31 0.27 4.5}] [least {4.5 0.27 0.31}]
} -result {0.27 0.27}

test grid-least-2 {no values fail} -body {
    list [catch {least {}} a] [catch {greatest {}} b] $a $b
} -match glob -result {1 1 {grid-9:*} {grid-8:*}}

test grid-extend-1 {the slew index doubles until it covers the largest transition} -body {
    extend {5 10 20 40 80 160 320} [greatest {1640.2 12.0 320.5}]
} -result {5 10 20 40 80 160 320 640 1280 2560}

test grid-extend-2 {an index that covers already is kept} -body {
    extend {5 10 320} 320
} -result {5 10 320}

test grid-extend-3 {just past the last point adds one doubling} -body {
    extend {5 10 320} 320.01
} -result {5 10 320 640}

test grid-extend-4 {six doublings reach exactly 20480} -body {
    lindex [extend {5 10 320} 20480] end
} -result 20480

test grid-extend-5 {just past six doublings fails} -body {
    extend {5 10 320} 20480.01
} -returnCodes error -match glob -result {grid-5:*}

test grid-floor2-1 {values round down to two significant digits} -body {
    lmap value {0.3285 1.651 0.0781 4.99 0.32 1234} {floor2 $value}
} -result {0.32 1.6 0.078 4.9 0.32 1200}

test grid-floor2-2 {a value that is not positive fails} -body {
    list [catch {floor2 0} a] [catch {floor2 -1} b] $a
} -match glob -result {1 1 {grid-6:*}}

test grid-reach-1 {the load index gains one point at the smallest input capacitance} -body {
    reach {5.76 11.52 23.04} 0.3285
} -result {0.32 5.76 11.52 23.04}

test grid-reach-2 {a value at the first point keeps the index} -body {
    reach {0.36 0.72} 0.36
} -result {0.36 0.72}

test grid-reach-3 {just under the first point adds one} -body {
    reach {0.36 0.72} 0.3599
} -result {0.35 0.36 0.72}

test grid-midpoints-1 {interval centres} -body {
    midpoints {5 10 20}
} -result {7.5 15.0}

cleanupTests
