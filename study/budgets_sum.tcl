# Wiring budgets of the extracted block

namespace eval budgets {
    # net of the extracted block, its budget in fF, and the net it pairs
    # with; a pair's coupling counts twice, because its signals are opposite
    variable nets {
        copy1     {budget 40 pair copy2     twice 1}
        copy2     {budget 40 pair copy1     twice 1}
        side1     {budget 25 pair side2     twice 0}
        side2     {budget 25 pair side1     twice 0}
        xcell_fp  {budget 50 pair xcell_fn  twice 0}
        xcell_fn  {budget 50 pair xcell_fp  twice 0}
        xn1_xout  {budget 50 pair xn2_xout  twice 0}
        xn2_xout  {budget 50 pair xn1_xout  twice 0}
        xn1_xout2 {budget 50 pair xn2_xout2 twice 0}
        xn2_xout2 {budget 50 pair xn1_xout2 twice 0}
    }
    # a pair's members must be equal within this share of the larger
    variable match 0.05
}

# Capacitance in farads between two nets
proc budgets::coupling {text first second} {
    set sum 0.0
    foreach line [extracted::lines $text] {
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
            error "budgets: garbled capacitor line: $line"
        }
        set ends [lsort [list [extracted::net [lindex $fields 1]] [extracted::net [lindex $fields 2]]]]
        if {$ends eq [lsort [list $first $second]]} {
            set sum [expr {$sum + [lindex $fields 3]}]
        }
    }
    return $sum
}

# Rows of the budget table: net, wiring (fF), budget (fF), whether it holds,
# and the difference from its pair in percent of the larger
proc budgets::table {text} {
    variable nets
    variable match
    set totals {}
    dict for {net entry} $nets {
        set farads [extracted::capacitance $text $net]
        if {[dict get $entry twice]} {
            set farads [expr {$farads + [coupling $text $net [dict get $entry pair]]}]
        }
        dict set totals $net $farads
    }
    set rows {}
    dict for {net entry} $nets {
        set farads [dict get $totals $net]
        set other [dict get $totals [dict get $entry pair]]
        set femto [expr {$farads * 1e15}]
        set difference [expr {100.0 * abs($farads - $other) / max($farads, $other)}]
        lappend rows [list $net $femto [dict get $entry budget] [expr {$femto <= [dict get $entry budget]}] \
            $difference [expr {$difference <= 100.0 * $match}]]
    }
    return $rows
}

# Nets whose sum differs from a second table's (Magic's lumped extraction)
# by more than the given percent of the second; a net missing from the
# second table fails
proc budgets::apart {rows second percent} {
    set lumped {}
    foreach row $second {
        dict set lumped [lindex $row 0] [lindex $row 1]
    }
    set result {}
    foreach row $rows {
        lassign $row net femto
        if {![dict exists $lumped $net]} {
            error "budgets: the second extraction has no net $net"
        }
        set other [dict get $lumped $net]
        if {abs($femto - $other) > $percent / 100.0 * $other} {
            lappend result $net
        }
    }
    return $result
}
