# Chord range tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases chord]
source [file join $root sizing chord.tcl]

# Compare number lists within an absolute tolerance
proc absolute {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch close [list absolute 1e-6]
customMatch millivolt [list absolute 1.0]

# Chord factors f(v); the transfer is i = g v f(v)
proc cubic {a v} {
    expr {1.0 - $a * $v * $v}
}
proc sided {negative positive v} {
    expr {1.0 - ($v < 0 ? $negative : $positive) * abs($v)}
}
proc bump {v} {
    if {abs($v) > 0.4} {
        return 1.0
    }
    expr {1.0 - 0.06 * sin(acos(-1.0) * abs($v) / 0.4)}
}

# Sweep -0.6 V to 0.6 V in 5 mV steps with g = 100 uA/V
proc transfer {factor} {
    set voltages {}
    set currents {}
    for {set step -120} {$step <= 120} {incr step} {
        set v [expr {$step * 5 / 1000.0}]
        lappend voltages $v
        lappend currents [expr {1e-4 * $v * [{*}$factor $v]}]
    }
    return [list $voltages $currents]
}

# Range dict fields in a fixed order
proc fields {result} {
    list [dict get $result range_mvpp] [dict get $result negative_mv] [dict get $result positive_mv]
}

# The central difference over h = 5 mV sets the small-signal Gm, so the
# chord error is |f(v) / f(h) - 1| for the even factors and
# |f(v) / G - 1| with G = 1 - (p + q) h / 2 for the sided one. Expected
# numbers below were computed from these forms in double precision.

# Cubic with a = 0.049 / 0.36: f(0.6) = 0.951, G = 1 - a h^2,
# error at 0.6 V is 4.8997%
test chord-inside {a transfer just inside 5% stays in band over the whole sweep} -body {
    set result [chord::range {*}[transfer {cubic 0.13611111111111113}]]
    list {*}[fields $result] [dict get $result open]
} -match glob -result {1200.0 600.0 600.0 {negative positive}}
test chord-inside-gm {the small-signal Gm is the central difference 1e-4 (1 - a h^2)} -body {
    set result [chord::range {*}[transfer {cubic 0.13611111111111113}]]
    expr {abs([dict get $result gm] / 9.999965972222222e-05 - 1.0) < 1e-9}
} -result 1

# Cubic with a = 0.051 / 0.36: error at 0.6 V is 5.0997%; the analytic
# crossing is v = sqrt((1 - 0.95 G) / a) = 594.1085 mV on each side
test chord-outside {a transfer just outside 5% crosses at the analytic point} -body {
    set result [chord::range {*}[transfer {cubic 0.14166666666666666}]]
    fields $result
} -match millivolt -result {1188.2170281065473 594.1085140532737 594.1085140532737}
test chord-outside-closed {a transfer just outside 5% leaves no side open} -body {
    set result [chord::range {*}[transfer {cubic 0.14166666666666666}]]
    list [dict get $result open] [expr {[dict get $result range_mvpp] < 1200.0}]
} -result {{} 1}
test chord-outside-interpolated {the crossing lies between the 590 mV and 595 mV points} -body {
    set result [chord::range {*}[transfer {cubic 0.14166666666666666}]]
    set positive [dict get $result positive_mv]
    expr {$positive > 590.0 && $positive < 595.0}
} -result 1

# Sided with p = 0.25/V below 0 V and q = 0.1/V above: G = 0.999125 and
# the error is linear on each side past 3.5 mV, so the interpolation is
# exact: (1 - 0.95 G) / p = 203.325 mV, (1 - 0.95 G) / q = 508.3125 mV
test chord-negative-first {first crossing on the negative side sets the range} -body {
    fields [chord::range {*}[transfer {sided 0.25 0.1}]]
} -match close -result {406.65 203.325 508.3125}
test chord-positive-first {the mirror image: first crossing on the positive side} -body {
    fields [chord::range {*}[transfer {sided 0.1 0.25}]]
} -match close -result {406.65 508.3125 203.325}
test chord-sided-gm {the sided transfer's Gm is 1e-4 G} -body {
    dict get [chord::range {*}[transfer {sided 0.25 0.1}]] gm
} -match close -result 9.991250000000001e-05
test chord-sided-closed {both sides of the sided transfer leave the band} -body {
    dict get [chord::range {*}[transfer {sided 0.1 0.25}]] open
} -result {}

# Bump: the error rises to 6% at 0.2 V and falls back to 0 at 0.4 V; the
# first crossing is asin((1 - 0.95 f(h)) / 0.06) 0.4 / pi = 134.5154 mV
test chord-reentry {an error that leaves the band and re-enters it: the first crossing counts} -body {
    fields [chord::range {*}[transfer bump]]
} -match millivolt -result {269.0308921095374 134.5154460547687 134.5154460547687}
test chord-reentry-closed {the re-entering transfer leaves no side open} -body {
    set result [chord::range {*}[transfer bump]]
    list [dict get $result open] [expr {[dict get $result positive_mv] < 200.0}]
} -result {{} 1}

# Worst of two drives
test chord-worst-second {the smaller range wins when it comes second} -body {
    set wide [chord::range {*}[transfer {cubic 0.14166666666666666}]]
    set narrow [chord::range {*}[transfer {sided 0.25 0.1}]]
    lassign [chord::worst [dict create wide $wide narrow $narrow]] name result
    list $name [expr {$result eq $narrow}]
} -result {narrow 1}
test chord-worst-first {the smaller range wins when it comes first} -body {
    set wide [chord::range {*}[transfer {cubic 0.14166666666666666}]]
    set narrow [chord::range {*}[transfer {sided 0.25 0.1}]]
    lassign [chord::worst [dict create narrow $narrow wide $wide]] name result
    list $name [expr {$result eq $narrow}]
} -result {narrow 1}
test chord-worst-three {the smallest of three ranges wins} -body {
    set drives [dict create \
        inside [chord::range {*}[transfer {cubic 0.13611111111111113}]] \
        reentry [chord::range {*}[transfer bump]] \
        sided [chord::range {*}[transfer {sided 0.1 0.25}]]]
    lindex [chord::worst $drives] 0
} -result reentry
test chord-worst-empty {no drive fails} -body {
    chord::worst {}
} -returnCodes error -match glob -result {*no drive to compare*}

# Files: 11 points, v from -50 mV to 50 mV in 10 mV steps, written with
# %.12e by a short python3 script. Column 1 is i = 1 mA/V v (1 - p |v|)
# with p = 1.5/V below 0 V and 0.5/V above; column 3 is its mirror image.
# Here h = 10 mV, G = 1 - (1.5 + 0.5) h / 2 = 0.99, the negative crossing
# is (1 - 0.95 G) / 1.5 = 39.6667 mV and the positive side ends in band at
# 50 mV (error 1.52%). The bad files are good.txt with one fault each.
test chord-read-good {a good file reads as two columns of 11 points} -body {
    lassign [chord::read [file join $cases good.txt]] voltages currents
    list [llength $voltages] [llength $currents] [lindex $voltages 0] [lindex $currents end]
} -result {11 11 -5.000000000000e-02 4.875000000000e-05}
test chord-read-range {a good file gives its known range} -body {
    set result [chord::range {*}[chord::read [file join $cases good.txt]]]
    list {*}[fields $result] [dict get $result gm]
} -match close -result {79.33333333333333 39.666666666666664 50.0 0.00099}
test chord-read-range-open {a good file's positive side stays in band} -body {
    dict get [chord::range {*}[chord::read [file join $cases good.txt]]] open
} -result positive
test chord-read-column {column 3 reads the mirror image} -body {
    set result [chord::range {*}[chord::read [file join $cases good.txt] 3]]
    list {*}[fields $result] [dict get $result open]
} -match glob -result {79.333333333333* 50.0 39.66666666666* negative}
test chord-read-missing {a missing file fails} -body {
    chord::read [file join $cases no_such.txt]
} -returnCodes error -match glob -result {chord: no sweep data at *no_such.txt}
test chord-read-garbled {a garbled number fails} -body {
    chord::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 8: '9.9500000o0000e-06' is not a number}
test chord-read-cut {a line cut to one column fails} -body {
    chord::read [file join $cases cut.txt]
} -returnCodes error -match glob -result {*cut.txt line 4 has 1 columns*}
test chord-read-cut-column {a file with too few columns for the column asked fails} -body {
    chord::read [file join $cases good.txt] 4
} -returnCodes error -match glob -result {*good.txt line 1 has 4 columns*}
test chord-read-nan {a nan value fails} -body {
    chord::read [file join $cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 9: 'nan' is not a number}
test chord-read-inf {an inf value fails} -body {
    chord::read [file join $cases inf.txt]
} -returnCodes error -match glob -result {*inf.txt line 3: 'inf' is not a number}
test chord-rows-exact {a file of four columns reads as rows of four} -body {
    set rows [chord::rows [file join $cases good.txt] 4]
    list [llength $rows] [llength [lindex $rows 0]]
} -result {11 4}
test chord-rows-one-short {rows of four columns fail where five are required} -body {
    chord::rows [file join $cases good.txt] 5
} -returnCodes error -match glob -result {*good.txt line 1 has 4 columns, 5 expected}
test chord-rows-one-over {rows of four columns fail where exactly three are required} -body {
    chord::rows [file join $cases good.txt] 3
} -returnCodes error -match glob -result {*good.txt line 1 has 4 columns, 3 expected}
test chord-rows-at-least {rows of four columns pass where at least three are required} -body {
    llength [chord::rows [file join $cases good.txt] 3 0]
} -result 11
test chord-read-no-zero {a sweep without a point at 0 V reads but has no range} -body {
    lassign [chord::read [file join $cases no_zero.txt]] voltages currents
    list [llength $voltages] [catch {chord::range $voltages $currents} message] $message
} -result {10 1 {chord: the sweep has no inner point at 0 V}}

# Bad sweeps given directly
test chord-range-few {fewer than 5 points fail} -body {
    chord::range {-0.01 0 0.01 0.02} {-1e-6 0 1e-6 2e-6}
} -returnCodes error -match glob -result {*4 sweep points, at least 5*}
test chord-range-unequal {unequal lengths fail} -body {
    chord::range {-0.02 -0.01 0 0.01 0.02} {-2e-6 -1e-6 0 1e-6}
} -returnCodes error -match glob -result {*5 voltages against 4 currents*}
test chord-range-falling {a sweep that does not rise fails} -body {
    chord::range {-0.02 -0.01 0 0.02 0.01} {-2e-6 -1e-6 0 2e-6 1e-6}
} -returnCodes error -match glob -result {*does not rise at 0.01 V*}
test chord-range-zero-at-end {a sweep with 0 V only at its end fails} -body {
    chord::range {-0.04 -0.03 -0.02 -0.01 0} {-4e-6 -3e-6 -2e-6 -1e-6 0}
} -returnCodes error -match glob -result {*no inner point at 0 V*}
test chord-range-flat {a flat transfer has zero Gm and fails} -body {
    chord::range {-0.02 -0.01 0 0.01 0.02} {1e-6 1e-6 1e-6 1e-6 1e-6}
} -returnCodes error -match glob -result {*Gm at 0 V is zero*}
test chord-range-garbled {a non-number fails} -body {
    chord::range {-0.02 -0.01 0 0.01 0.02} {-2e-6 -1e-6 0 1e-6 2e-6x}
} -returnCodes error -match glob -result {*'2e-6x' is not a number*}
test chord-range-nan {a nan current fails} -body {
    chord::range {-0.02 -0.01 0 0.01 0.02} {-2e-6 -1e-6 0 NaN 2e-6}
} -returnCodes error -match glob -result {*'NaN' is not a number*}

cleanupTests
