# Choices of the sizing study that pick one candidate among many

namespace eval pick {}

# A figure that must be a finite number
proc pick::number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "pick: $what is '$value', not a number"
    }
    return $value
}

# Ratio and tail-count candidates, each {ratio tail_units gm total}, whose
# Gm is within tolerance of the target and whose design total is within
# budget. Returns the kept ones as {ratio tail_units gm total distance},
# the smallest ratio first, then the Gm nearest the target.
proc pick::gm {candidates target tolerance budget} {
    set kept {}
    foreach candidate $candidates {
        if {[llength $candidate] != 4} {
            error "pick: a Gm candidate needs ratio, tail units, Gm and total, not '$candidate'"
        }
        lassign $candidate ratio tail_units gm total
        foreach what {ratio tail_units gm total} {
            pick::number "the candidate's $what" [set $what]
        }
        if {abs($gm / $target - 1.0) <= $tolerance && $total <= $budget} {
            lappend kept [list $ratio $tail_units $gm $total [expr {abs($gm - $target)}]]
        }
    }
    return [lsort -real -index 0 [lsort -real -index 4 $kept]]
}

# The vref of a scan whose traded margin (sink and tail over their budgets)
# is largest, the lower vref on a tie. Each score is {vref traded value
# worst}; returns the chosen score.
proc pick::vref {scores} {
    if {![llength $scores]} {
        error "pick: no vref was scored"
    }
    set best ""
    foreach score $scores {
        if {[llength $score] != 4} {
            error "pick: a vref score needs vref, traded margin, margin and worst figures, not '$score'"
        }
        lassign $score vref traded
        pick::number "vref" $vref
        pick::number "the traded margin at vref $vref" $traded
        if {$best eq "" || $traded > [lindex $best 1] || ($traded == [lindex $best 1] && $vref < [lindex $best 0])} {
            set best $score
        }
    }
    return $best
}

# The item whose field at index is largest, the first on a tie
proc pick::largest {items index} {
    return [pick::extreme $items $index 1]
}

# The item whose field at index is least, the first on a tie
proc pick::least {items index} {
    return [pick::extreme $items $index -1]
}

proc pick::extreme {items index sense} {
    if {![llength $items]} {
        error "pick: nothing to choose from"
    }
    set best ""
    foreach item $items {
        set value [pick::number "field $index of '$item'" [lindex $item $index]]
        if {$best eq "" || $sense * ($value - [lindex $best $index]) > 0} {
            set best $item
        }
    }
    return $best
}

# The shortest of candidates {length figure ...} whose figure reaches
# floor, else the one with the largest figure. Returns the chosen candidate
# and whether it reached floor.
proc pick::shortest {candidates floor} {
    set shortest ""
    foreach candidate $candidates {
        lassign $candidate length figure
        pick::number "length" $length
        pick::number "the figure at length $length" $figure
        if {$figure >= $floor && ($shortest eq "" || $length < [lindex $shortest 0])} {
            set shortest $candidate
        }
    }
    if {$shortest ne ""} {
        return [list $shortest 1]
    }
    return [list [pick::largest $candidates 1] 0]
}

# The unit device, from each unit width's best n as {unit_w n worst}: the
# widest unit whose worst range reaches floor, else the one with the
# largest worst range. Returns the chosen {unit_w n worst} and whether it
# reached floor.
proc pick::unit {units floor} {
    set widest ""
    foreach unit $units {
        lassign $unit unit_w n worst
        pick::number "unit W" $unit_w
        pick::number "the worst range of unit W $unit_w" $worst
        if {$worst >= $floor && ($widest eq "" || $unit_w > [lindex $widest 0])} {
            set widest $unit
        }
    }
    if {$widest ne ""} {
        return [list $widest 1]
    }
    return [list [pick::largest $units 2] 0]
}
