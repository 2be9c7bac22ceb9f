# Nedungadi-Visvanathan transfer tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing nv.tcl]

# Compare number lists within a relative tolerance
proc relative {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch relative [list relative 1e-9]

# Hand values for n = 7, from alpha = 3.5, beta = 7/64, gamma = 42/64:
#   x = 0.5: 3.5 0.5 sqrt(1 - 7/256) = 1.75 sqrt(249) / 16
#   x = 1.0: 3.5 sqrt(1 - 7/64) = 3.5 sqrt(57/64)
#   x = 2.0: 1 + (42/64) 4 + 1.75 2 sqrt(1 - 28/64) = 6.25
#   x = 2.5: 1 + (42/64) 6.25 + 1.75 2.5 sqrt(1 - 43.75/64) = 7.5625
#   x = 3.0: past sqrt(8), so n + 1 = 8
test nv-coefficients-7 {equation 11 for n = 7} -body {
    nv::coefficients 7
} -match relative -result {3.5 0.109375 0.65625}
test nv-edges-7 {region edges for n = 7 are sqrt(8/7) and sqrt(8)} -body {
    nv::edges 7
} -match relative -result {1.0690449676496976 2.8284271247461903}
test nv-region-12 {x = 0.5 lies in region 12} -body {
    list [nv::region 0.5 7] [nv::y 0.5 7]
} -match relative -result {12 1.7259083885377577}
test nv-region-12-inner {x = 1.0 lies in region 12} -body {
    list [nv::region 1.0 7] [nv::y 1.0 7]
} -match relative -result {12 3.303052565430953}
test nv-region-13 {x = 2.0 lies in region 13} -body {
    list [nv::region 2.0 7] [nv::y 2.0 7]
} -match relative -result {13 6.25}
test nv-region-13-outer {x = 2.5 lies in region 13} -body {
    list [nv::region 2.5 7] [nv::y 2.5 7]
} -match relative -result {13 7.5625}
test nv-region-14 {x = 3.0 lies in region 14} -body {
    list [nv::region 3.0 7] [nv::y 3.0 7]
} -match relative -result {14 8.0}

# Edges: y = 4n/(n+1) at the first, n+1 at the second
test nv-edge-first {y at x = sqrt(8/7) is 3.5, still region 12} -body {
    set x [expr {sqrt(8.0 / 7.0)}]
    list [nv::region $x 7] [nv::y $x 7]
} -match relative -result {12 3.5}
test nv-edge-second {y at x = sqrt(8) is 8, still region 13} -body {
    set x [expr {sqrt(8.0)}]
    list [nv::region $x 7] [nv::y $x 7]
} -match relative -result {13 8.0}
test nv-continuity-first {regions 12 and 13 meet at sqrt(8/7)} -body {
    set edge [expr {sqrt(8.0 / 7.0)}]
    set below [expr {$edge * (1.0 - 1e-9)}]
    set above [expr {$edge * (1.0 + 1e-9)}]
    list [nv::region $below 7] [nv::region $above 7] [expr {abs([nv::y $above 7] - [nv::y $below 7]) < 1e-6}]
} -result {12 13 1}
test nv-continuity-second {regions 13 and 14 meet at sqrt(8)} -body {
    set edge [expr {sqrt(8.0)}]
    set below [expr {$edge * (1.0 - 1e-9)}]
    set above [expr {$edge * (1.0 + 1e-9)}]
    list [nv::region $below 7] [nv::region $above 7] [expr {abs([nv::y $above 7] - [nv::y $below 7]) < 1e-6}]
} -result {13 14 1}
test nv-past-first {just past sqrt(8/7): region 13, y within 1e-5 of 3.5} -body {
    set x [expr {sqrt(8.0 / 7.0) * (1.0 + 1e-6)}]
    list [nv::region $x 7] [expr {abs([nv::y $x 7] - 3.5) < 1e-5}]
} -result {13 1}
test nv-past-second {just past sqrt(8): region 14, y is 8} -body {
    set x [expr {sqrt(8.0) * (1.0 + 1e-6)}]
    list [nv::region $x 7] [nv::y $x 7]
} -match relative -result {14 8.0}

# Odd symmetry
test nv-odd {y(-x) = -y(x) in every region} -body {
    set result {}
    foreach x {0.5 1.0 2.0 2.5 3.0} {
        lappend result [nv::region -$x 7] [expr {[nv::y -$x 7] + [nv::y $x 7]}]
    }
    set result
} -result {12 0.0 12 0.0 13 0.0 13 0.0 14 0.0}
test nv-odd-values {negative x gives the hand values negated} -body {
    list [nv::y -0.5 7] [nv::y -2.0 7] [nv::y -3.0 7]
} -match relative -result {-1.7259083885377577 -6.25 -8.0}

# Full switching
test nv-full-switching {y at full switching is the tail ratio n + 1} -body {
    list [nv::y 5.0 7] [nv::y 1e3 7] [nv::y 3.0 6] [nv::y -4.0 3] [nv::y 2.0 1]
} -match relative -result {8.0 8.0 7.0 -4.0 2.0}

# Square-law solver against y, n = 6: I = 1 uA, k = 10 uA/V^2, I_T = 7 I
proc difference {x n} {
    set current 1e-6
    set k 1e-5
    set tail [expr {($n + 1.0) * $current}]
    set overdrive [expr {sqrt($current / $k)}]
    lassign [nv::sides [expr {$x * $overdrive}] $n $tail $k] side1 side2
    return [expr {($side1 - $side2) / (2.0 * $current)}]
}

test nv-sides-balance {at x = 0 the narrow device carries I and the sides are equal} -body {
    nv::sides 0.0 6 7e-6 1e-5
} -match relative -result {7e-6 7e-6}
test nv-sides-sum {the sides always share both tails} -body {
    set result {}
    foreach x {0.3 1.2 2.0 3.5 -0.8 -2.6} {
        lassign [nv::sides [expr {$x * sqrt(0.1)}] 6 7e-6 1e-5] side1 side2
        lappend result [expr {$side1 + $side2}]
    }
    set result
} -match relative -result {1.4e-5 1.4e-5 1.4e-5 1.4e-5 1.4e-5 1.4e-5}
foreach {name region xs} {
    12 12 {0.1 0.3 0.8 1.05 -0.5 -1.05}
    13 13 {1.1 1.5 2.0 2.6 -1.2 -2.4}
    14 14 {2.7 3.5 10.0 -2.7 -6.0}
} {
    test nv-sides-region-$name "square-law sides agree with y in region $region" -body {
        set result {}
        foreach x $xs {
            set y [nv::y $x 6]
            set side [difference $x 6]
            lappend result [nv::region $x 6] [expr {abs($side - $y) < 1e-9 ? "ok" : "$x: $side against $y"}]
        }
        lsort -unique $result
    } -result [list $region ok]
}

# Refusals
test nv-refuse-n-zero {n = 0 fails} -body {
    nv::y 0.5 0
} -returnCodes error -match glob -result {nv: n must be a number of at least 1, got '0'}
test nv-refuse-n-text {n = abc fails} -body {
    nv::y 0.5 abc
} -returnCodes error -match glob -result {*n must be a number*'abc'*}
test nv-refuse-coefficients-zero {coefficients for n = 0 fail} -body {
    nv::coefficients 0
} -returnCodes error -match glob -result {*n must be a number of at least 1*}
test nv-refuse-edges-text {edges for n = abc fail} -body {
    nv::edges abc
} -returnCodes error -match glob -result {*n must be a number*'abc'*}
test nv-refuse-region-zero {region for n = 0 fails} -body {
    nv::region 0.5 0
} -returnCodes error -match glob -result {*n must be a number of at least 1*}
test nv-refuse-x-empty {x = "" fails} -body {
    nv::y "" 7
} -returnCodes error -match glob -result {nv: x must be a number, got ''}
test nv-refuse-x-garbled {x = garbled fails} -body {
    nv::y garbled 7
} -returnCodes error -match glob -result {*x must be a number*'garbled'*}

cleanupTests
