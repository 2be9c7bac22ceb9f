# Tests of the sizing study's choices (sizing/pick.tcl)

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing pick.tcl]

# Gm choices: target 150 uA/V, 5%, budget 76 uA
proc gm_pick {candidates} {
    set result {}
    foreach choice [pick::gm $candidates 150e-6 0.05 76e-6] {
        lappend result [lrange $choice 0 1]
    }
    return $result
}
test gm-smaller-ratio-first {the smaller B comes first, given second} -body {
    gm_pick {{6 16 150e-6 70e-6} {5 18 149e-6 72e-6}}
} -result {{5 18} {6 16}}
test gm-smaller-ratio-given-first {the smaller B comes first, given first} -body {
    gm_pick {{5 18 149e-6 72e-6} {6 16 150e-6 70e-6}}
} -result {{5 18} {6 16}}
test gm-nearer-first {at one B the Gm nearer the target comes first, given second} -body {
    gm_pick {{5 17 145e-6 70e-6} {5 18 151e-6 72e-6}}
} -result {{5 18} {5 17}}
test gm-nearer-given-first {at one B the Gm nearer the target comes first, given first} -body {
    gm_pick {{5 18 151e-6 72e-6} {5 17 145e-6 70e-6}}
} -result {{5 18} {5 17}}
test gm-tolerance-inside {a Gm 4.9% under the target is kept} -body {
    gm_pick {{5 14 142.65e-6 60e-6}}
} -result {{5 14}}
test gm-tolerance-outside {a Gm 5.1% over the target is dropped} -body {
    gm_pick {{5 14 157.65e-6 60e-6}}
} -result {}
test gm-budget-outside {a total 0.1 uA over the budget is dropped, one at the budget is kept} -body {
    gm_pick {{5 14 150e-6 76.1e-6} {6 14 150e-6 76e-6}}
} -result {{6 14}}
test gm-garbled {a Gm that is not a number fails} -body {
    pick::gm {{5 14 nan 60e-6}} 150e-6 0.05 76e-6
} -returnCodes error -match glob -result {*the candidate's gm is 'nan', not a number*}
test gm-short {a candidate without its total fails} -body {
    pick::gm {{5 14 150e-6}} 150e-6 0.05 76e-6
} -returnCodes error -match glob -result {*needs ratio, tail units, Gm and total*}

# vref scan: {vref traded value worst}
test vref-larger-second {the larger traded margin is chosen, given second} -body {
    lindex [pick::vref {{0.80 -0.010 -0.02 {}} {0.85 0.004 -0.01 {}}}] 0
} -result 0.85
test vref-larger-first {the larger traded margin is chosen, given first} -body {
    lindex [pick::vref {{0.85 0.004 -0.01 {}} {0.80 -0.010 -0.02 {}}}] 0
} -result 0.85
test vref-tie-ascending {on a tie the lower vref is chosen, scan ascending} -body {
    lindex [pick::vref {{0.80 0.004 0 {}} {0.85 0.004 0 {}}}] 0
} -result 0.80
test vref-tie-descending {on a tie the lower vref is chosen, scan descending} -body {
    lindex [pick::vref {{0.85 0.004 0 {}} {0.80 0.004 0 {}}}] 0
} -result 0.80
test vref-garbled {a traded margin that is not a number fails} -body {
    pick::vref {{0.80 0.004 0 {}} {0.85 x 0 {}}}
} -returnCodes error -match glob -result {*traded margin at vref 0.85 is 'x', not a number*}
test vref-empty {a scan with no score fails} -body {
    pick::vref {}
} -returnCodes error -match glob -result {*no vref was scored*}
test vref-short {a score without its worst figures fails} -body {
    pick::vref {{0.80 0.004 0}}
} -returnCodes error -match glob -result {*needs vref, traded margin*}

# Largest field
test largest-second {the larger value is chosen, given second} -body {
    pick::largest {{6 310} {7 330}} 1
} -result {7 330}
test largest-first {the larger value is chosen, given first} -body {
    pick::largest {{7 330} {6 310}} 1
} -result {7 330}
test largest-tie {on a tie the first is chosen} -body {
    pick::largest {{6 330} {7 330}} 1
} -result {6 330}
test largest-garbled {a value that is not a number fails} -body {
    pick::largest {{6 310} {7 -}} 1
} -returnCodes error -match glob -result {*field 1 of '7 -' is '-', not a number*}
test largest-empty {nothing to choose from fails} -body {
    pick::largest {} 1
} -returnCodes error -match glob -result {*nothing to choose from*}

# Unit device: floor 330 mVpp
test unit-widest-ascending {the widest unit that reaches the floor, widths ascending} -body {
    pick::unit {{1 7 380} {1.5 7 340} {2 6 320}} 330
} -result {{1.5 7 340} 1}
test unit-widest-descending {the widest unit that reaches the floor, widths descending} -body {
    pick::unit {{2 6 320} {1.5 7 340} {1 7 380}} 330
} -result {{1.5 7 340} 1}
test unit-at-floor {a unit exactly at the floor reaches it} -body {
    pick::unit {{1 7 380} {1.5 7 330}} 330
} -result {{1.5 7 330} 1}
test unit-under-floor {a unit 0.1 mVpp under the floor does not, and the fallback is the largest range} -body {
    pick::unit {{1 7 329.9} {1.5 7 300}} 330
} -result {{1 7 329.9} 0}
test unit-fallback-second {the fallback is the largest range, given second} -body {
    pick::unit {{1 7 300} {1.5 7 320}} 330
} -result {{1.5 7 320} 0}
test unit-garbled {a range that is not a number fails} -body {
    pick::unit {{1 7 380} {1.5 7 {}}} 330
} -returnCodes error -match glob -result {*worst range of unit W 1.5 is '', not a number*}

# Least field
test least-second {the smaller value is chosen, given second} -body {
    pick::least {{tt outp 150} {ss outn 120}} 2
} -result {ss outn 120}
test least-first {the smaller value is chosen, given first} -body {
    pick::least {{ss outn 120} {tt outp 150}} 2
} -result {ss outn 120}
test least-negative {a negative resistance is the least} -body {
    pick::least {{ss outn 120} {tt outp -150}} 2
} -result {tt outp -150}
test least-garbled {a value that is not a number fails} -body {
    pick::least {{ss outn 120} {tt outp nan}} 2
} -returnCodes error -match glob -result {*'nan', not a number*}

# Shortest length reaching a floor of 200
test shortest-ascending {the shortest length that reaches the floor, lengths ascending} -body {
    pick::shortest {{0.5 60} {1 110} {2 205} {4 300}} 200
} -result {{2 205} 1}
test shortest-descending {the same, lengths descending} -body {
    pick::shortest {{4 300} {2 205} {1 110} {0.5 60}} 200
} -result {{2 205} 1}
test shortest-at-floor {a length exactly at the floor reaches it} -body {
    pick::shortest {{1 110} {2 200}} 200
} -result {{2 200} 1}
test shortest-under-floor {0.1 under the floor does not, and the largest figure is taken} -body {
    pick::shortest {{1 110} {2 199.9} {4 150}} 200
} -result {{2 199.9} 0}
test shortest-garbled {a figure that is not a number fails} -body {
    pick::shortest {{1 110} {2 {}}} 200
} -returnCodes error -match glob -result {*the figure at length 2 is '', not a number*}

cleanupTests
