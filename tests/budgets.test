# Wiring budget sums of the extracted block

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing loop.tcl]
source [file join $root study loop_extracted_netlist.tcl]
source [file join $root study budgets_sum.tcl]

# A netlist with every budgeted net at the given fF to ground, each on two
# pieces, and extra lines
proc netlist {values {extra {}}} {
    set lines {}
    set index 0
    foreach net [dict keys $budgets::nets] {
        set value [expr {[dict exists $values $net] ? [dict get $values $net] : 10}]
        lappend lines "C[incr index] ${net}__a_1_2t0 vss [expr {$value / 2.0}]e-15"
        lappend lines "C[incr index] $net vss__a_3_4t1 [expr {$value / 2.0}]e-15"
    }
    return [join [concat $lines $extra] \n]
}

# One row of the table by net
proc row {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {
            set result {}
            foreach value $row {
                if {[string is double -strict $value] && ![string is integer -strict $value]} {
                    set value [format %.2f $value]
                }
                lappend result $value
            }
            return $result
        }
    }
    error "no row for $net"
}

puts "budgets.test: sums against budgets"
test budgets-over {a side net 0.1 fF over its 25 fF fails, one 0.1 fF under holds} -body {
    set rows [budgets::table [netlist {side1 25.1 side2 24.9}]]
    list [lindex [row $rows side1] 3] [lindex [row $rows side2] 3]
} -result {0 1}
test budgets-pair-first {a pair apart by 10% fails the match, the larger first} -body {
    set rows [budgets::table [netlist {xcell_fp 40 xcell_fn 36}]]
    list [lrange [row $rows xcell_fp] 4 5] [lrange [row $rows xcell_fn] 4 5]
} -result {{10.00 0} {10.00 0}}
test budgets-pair-second {the same pair with the larger second} -body {
    set rows [budgets::table [netlist {xcell_fp 36 xcell_fn 40}]]
    list [lrange [row $rows xcell_fp] 4 5] [lrange [row $rows xcell_fn] 4 5]
} -result {{10.00 0} {10.00 0}}
test budgets-pair-close {a pair 4% apart matches} -body {
    lindex [row [budgets::table [netlist {xn1_xout 25 xn2_xout 24}]] xn1_xout] 5
} -result 1
test budgets-twice {the capacitance between copy1 and copy2 counts twice in each} -body {
    set rows [budgets::table [netlist {copy1 20 copy2 20} {"C99 copy1__a_5_6t2 copy2__a_7_8t3 5e-15"}]]
    list [lindex [row $rows copy1] 1] [lindex [row $rows copy2] 1] [lindex [row $rows side1] 1]
} -result {30.00 30.00 10.00}
test budgets-hand {a sum by hand: 3 + 4 + 2.5 fF on side1, the 7 fF of side2 left out} -body {
    set text "Ca side1 vss 3e-15\nCb side1__a_1_1t0 xcell_fp 4e-15\nCc vss side1__b 2.5e-15\nCd side2 vss 7e-15"
    format %.2f [expr {[extracted::capacitance $text side1] * 1e15}]
} -result 9.50

puts "budgets.test: bad input"
test budgets-missing {a budgeted net with no capacitor fails} -body {
    budgets::table [join [lsearch -all -inline -not -glob [split [netlist {}] \n] "*copy2*"] \n]
} -returnCodes error -match glob -result {*no capacitor on the net copy2*}
test budgets-garbled {a garbled capacitor line fails} -body {
    budgets::table [netlist {} {"C99 copy1 copy2 lots"}]
} -returnCodes error -match glob -result {*garbled capacitor line*}
test budgets-garbled-short {a capacitor line with a missing value fails} -body {
    budgets::coupling "C1 copy1 copy2" copy1 copy2
} -returnCodes error -match glob -result {*garbled capacitor line*}

test budgets-lumped-apart {a sum 2.1% over Magic's lumped figure is apart, one 1.9% over is not} -body {
    budgets::apart {{side1 102.1} {side2 101.9}} {{side1 100} {side2 100}} 2.0
} -result side1
test budgets-lumped-under {a sum 2.1% under the lumped figure is apart too} -body {
    budgets::apart {{side1 97.9} {side2 98.1}} {{side2 100} {side1 100}} 2.0
} -result side1
test budgets-lumped-missing {a net that the lumped extraction lacks fails} -body {
    budgets::apart {{side1 100} {copy1 40}} {{side1 100}} 2.0
} -returnCodes error -match glob -result {*has no net copy1*}

cleanupTests
