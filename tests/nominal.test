source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import applysigma::nominal::*

# a table whose four corners all differ
set slews {10 20 40}
set loads {1 2 4}
set rows {{1 2 4} {3 5 9} {6 11 20}}

test bilinear-1 {off the grid in both axes, first interval} -body {
    bilinear $slews $loads $rows 15 1.5
} -result 2.75

test bilinear-2 {off the grid in both axes, last interval} -body {
    bilinear $slews $loads $rows 30 3
} -result 11.25

test bilinear-3 {one point beyond the last interval extends it} -body {
    bilinear $slews $loads $rows 50 5
} -result 31.25

test bilinear-4 {unequal weights in the last interval} -body {
    # u = 0.25 along 20..40, v = 0.75 along 2..4
    bilinear $slews $loads $rows 25 3.5
} -result [expr {0.75*0.25*5 + 0.75*0.75*9 + 0.25*0.25*11 + 0.25*0.75*20}]

test bilinear-5 {a table of one point an axis is refused} -body {
    bilinear {10} {1 2} {{1 2}} 10 1
} -returnCodes error -match glob -result {nominal-5:*}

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

test refine-1 {a midpoint 5.1% off the simulated value gains a point} -body {
    set outcome [refine {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.4]]
    list [dict get $outcome refined] [dict get $outcome slews] [dict get $outcome loads]
} -result {1 {10 15.0 20} {1 2}}

test refine-2 {a midpoint 4.9% off the simulated value gains none} -body {
    set outcome [refine {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.2]]
    list [dict get $outcome refined] [dict get $outcome slews]
} -result {0 {10 20}}

test refine-3 {where 2 ps is the larger bound, 2.1 ps off gains a point} -body {
    set outcome [refine {10 20} {1 2} [flat {10 20} {1 2} 10.0 12.1]]
    list [dict get $outcome refined] [dict get $outcome slews]
} -result {1 {10 15.0 20}}

test refine-4 {where 2 ps is the larger bound, 1.9 ps off gains none} -body {
    set outcome [refine {10 20} {1 2} [flat {10 20} {1 2} 10.0 11.9]]
    dict get $outcome refined
} -result 0

test refine-5 {the worst miss is reported with its point} -body {
    set outcome [refine {10 20} {1 2} [flat {10 20} {1 2} 100.0 105.4]]
    lassign [dict get $outcome worst] error pct table slew
    list [format %.2f $error] $table $slew
} -result {5.40 delay 15.0}

test refine-6 {a missing check point fails} -body {
    set results [flat {10 20} {1 2} 100.0 100.0]
    dict unset results {15.0 1.5}
    refine {10 20} {1 2} $results
} -returnCodes error -match glob -result {*15.0 1.5*}

# two misses of unequal size, in both orders
proc two_misses {first second} {
    set results {}
    foreach point [concat [check_points {10 20 30} {1 2}] \
            {{10 1} {10 2} {20 1} {20 2} {30 1} {30 2}}] {
        dict set results $point {100.0 100.0}
    }
    dict set results {15.0 1} [list $first 100.0]
    dict set results {25.0 1} [list $second 100.0]
    return $results
}

test refine-7 {the worst miss is the larger of two, in either order} -body {
    set a [lindex [dict get [refine {10 20 30} {1 2} [two_misses 106.0 108.0]] worst] 3]
    set b [lindex [dict get [refine {10 20 30} {1 2} [two_misses 108.0 106.0]] worst] 3]
    list $a $b
} -result {25.0 15.0}

test greatest-1 {the largest transition in either order} -body {
    list [greatest {320.5 1640.2 12.0}] [greatest {1640.2 12.0 320.5}]
} -result {1640.2 1640.2}

test extend-1 {the slew index doubles until it covers the largest transition} -body {
    extend {5 10 20 40 80 160 320} [greatest {1640.2 12.0 320.5}]
} -result {5 10 20 40 80 160 320 640 1280 2560}

test extend-2 {an index that covers already is kept} -body {
    extend {5 10 320} 320
} -result {5 10 320}

test extend-3 {just past the last point adds one doubling} -body {
    extend {5 10 320} 320.01
} -result {5 10 320 640}

test extend-4 {a transition past six doublings fails} -body {
    extend {5 10 320} 1e6
} -returnCodes error -match glob -result {nominal-6:*}

test midpoints-1 {interval centres} -body {
    midpoints {5 10 20}
} -result {7.5 15.0}

cleanupTests
