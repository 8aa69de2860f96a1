namespace eval applysigma::grid {
    namespace export interval bilinear misses ratio midpoints check_points refine \
        extend floor2 reach greatest least

    # doublings of the slew index, and rounds of each grid search
    variable steps 6
}

# bilinear lookup, extrapolating the end intervals
proc applysigma::grid::interval {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $index [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

proc applysigma::grid::bilinear {index1 index2 rows x y} {
    if {[llength $index1] < 2 || [llength $index2] < 2} {
        fail grid-1 "a table needs two points an axis"
    }
    set i [interval $index1 $x]
    set j [interval $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j]
    set f01 [lindex $rows $i [expr {$j + 1}]]
    set f10 [lindex $rows [expr {$i + 1}] $j]
    set f11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
        + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# error over bound, above 1 a miss
proc applysigma::grid::ratio {bound simulated interpolated} {
    set limit [expr {max([dict get $bound pct] / 100.0 * abs($simulated), [dict get $bound ps])}]
    if {!($limit > 0)} {
        fail grid-2 "bound of [dict get $bound pct]% or [dict get $bound ps] ps is not positive"
    }
    return [expr {abs($simulated - $interpolated) / $limit}]
}

proc applysigma::grid::misses {bound simulated interpolated} {
    return [expr {[ratio $bound $simulated $interpolated] > 1.0}]
}

proc applysigma::grid::midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# interval and cell centres
proc applysigma::grid::check_points {slews loads} {
    set points {}
    foreach slew [midpoints $slews] {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    foreach slew $slews {
        foreach load [midpoints $loads] {
            lappend points [list $slew $load]
        }
    }
    foreach slew [midpoints $slews] {
        foreach load [midpoints $loads] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# midpoints where a centre misses
# The worst point is ranked by error over its bound, not in ps, so that the
# point reported is the one that missed.
proc applysigma::grid::refine {bound slews loads results} {
    set rows(delay) {}
    set rows(transition) {}
    foreach slew $slews {
        set delays {}
        set transitions {}
        foreach load $loads {
            set point [list $slew $load]
            if {![dict exists $results $point]} {
                fail grid-3 "no result at grid point $point"
            }
            lassign [dict get $results $point] delay transition
            lappend delays $delay
            lappend transitions $transition
        }
        lappend rows(delay) $delays
        lappend rows(transition) $transitions
    }

    set addSlews {}
    set addLoads {}
    set worst {}
    set slewMids [midpoints $slews]
    set loadMids [midpoints $loads]
    foreach point [check_points $slews $loads] {
        if {![dict exists $results $point]} {
            fail grid-4 "no result at check point $point"
        }
        lassign $point slew load
        foreach table {delay transition} simulated [dict get $results $point] {
            set interpolated [bilinear $slews $loads $rows($table) $slew $load]
            set error [expr {abs($simulated - $interpolated)}]
            set pct [expr {$simulated == 0 ? 0 : 100.0 * $error / abs($simulated)}]
            set over [ratio $bound $simulated $interpolated]
            if {$worst eq "" || $over > [lindex $worst 0]} {
                set worst [list $over $error $pct $table $slew $load]
            }
            if {$over <= 1.0} continue
            if {$slew in $slewMids && $slew ni $addSlews} {
                lappend addSlews $slew
            }
            if {$load in $loadMids && $load ni $addLoads} {
                lappend addLoads $load
            }
        }
    }
    return [dict create slews [lsort -real [concat $slews $addSlews]] \
        loads [lsort -real [concat $loads $addLoads]] \
        refined [expr {[llength $addSlews] + [llength $addLoads] > 0}] \
        worst $worst rows [array get rows]]
}

# doubling up to VALUE
proc applysigma::grid::extend {index value} {
    variable steps
    set count 0
    while {$value > [lindex $index end]} {
        if {[incr count] > $steps} {
            fail grid-5 "$value is past [lindex $index end] after $steps doublings of the index"
        }
        lappend index [expr {2 * [lindex $index end]}]
    }
    return $index
}

# two digits, rounded down
proc applysigma::grid::floor2 {value} {
    if {!($value > 0)} {
        fail grid-6 "cannot reach down to $value, which is not positive"
    }
    set scale [expr {10.0 ** (int(floor(log10($value))) - 1)}]
    set result [expr {floor($value / $scale * (1 + 1e-12)) * $scale}]
    return [format %.6g $result]
}

# one point down to VALUE
# A single point is added rather than halvings, because interpolation between
# 0.3 fF and INVx8's 5.76 fF was within 0.2 ps and each point costs a column.
proc applysigma::grid::reach {base value} {
    if {$value >= [lindex $base 0]} {
        return $base
    }
    return [linsert $base 0 [floor2 $value]]
}

proc applysigma::grid::greatest {values} {
    if {![llength $values]} {
        fail grid-8 "no values to take the greatest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc applysigma::grid::least {values} {
    if {![llength $values]} {
        fail grid-9 "no values to take the least of"
    }
    return [tcl::mathfunc::min {*}$values]
}
