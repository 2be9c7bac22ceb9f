# Chord range of a transfer

# The range is twice the smaller of the two distances from 0 V to the first
# point where the chord Gm, (i(v) - i(0)) / v, leaves +-5% of the
# small-signal Gm at 0 V. The crossing is placed by linear interpolation of
# the error between the two sweep points around it. A side that stays in
# the band up to the end of the sweep counts the sweep's end, and the
# result says so.

namespace eval chord {
    variable tolerance 0.05
}

# A finite number
proc chord::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# Text of a file, or an error that says missing at path
proc chord::text {path missing} {
    if {![file readable $path]} {
        error "$missing at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    return $text
}

# Rows of an ngspice wrdata file, each a list of finite numbers; with exact
# every row has the given count of columns, else at least that many
proc chord::rows {path columns {exact 1}} {
    set text [chord::text $path "chord: no sweep data"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set count [llength $fields]
        if {$exact ? $count != $columns : $count < $columns} {
            error "chord: $path line $number has $count columns, [expr {$exact ? "" : "at least "}]$columns expected"
        }
        foreach value $fields {
            if {![chord::number $value]} {
                error "chord: $path line $number: '$value' is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Lines of an operating-point output that start with prefix, in order
proc chord::lines {path prefix} {
    set text [chord::text $path "no operating-point output"]
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$prefix *" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Input where a current first crosses zero, by linear interpolation
# between the two points around it; a current that keeps its sign fails
# with message
proc chord::crossing {inputs currents message} {
    for {set index 0} {$index < [llength $inputs] - 1} {incr index} {
        set first [lindex $currents $index]
        set second [lindex $currents $index+1]
        if {$first == 0} {
            return [lindex $inputs $index]
        }
        if {($first < 0) != ($second < 0) || $second == 0} {
            set low [lindex $inputs $index]
            set high [lindex $inputs $index+1]
            return [expr {$low + ($high - $low) * $first / ($first - $second)}]
        }
    }
    error $message
}

# Two columns, v and i, from an ngspice wrdata file; more columns are
# pairs of further vectors and are ignored here
proc chord::read {path {column 1}} {
    set voltages {}
    set currents {}
    foreach fields [chord::rows $path [expr {$column + 1}] 0] {
        lappend voltages [lindex $fields 0]
        lappend currents [lindex $fields $column]
    }
    return [list $voltages $currents]
}

# Range of one transfer: dict with range_mvpp, negative_mv, positive_mv,
# gm (A/V at 0 V) and open (the sides that reached the sweep's end)
proc chord::range {voltages currents} {
    variable tolerance
    set count [llength $voltages]
    if {$count != [llength $currents]} {
        error "chord: $count voltages against [llength $currents] currents"
    }
    if {$count < 5} {
        error "chord: $count sweep points, at least 5 are needed"
    }
    set zero -1
    for {set index 0} {$index < $count} {incr index} {
        set v [lindex $voltages $index]
        set i [lindex $currents $index]
        foreach value [list $v $i] {
            if {![chord::number $value]} {
                error "chord: '$value' is not a number"
            }
        }
        if {$index > 0 && $v <= [lindex $voltages $index-1]} {
            error "chord: the sweep does not rise at $v V"
        }
        if {abs($v) < 1e-9} {
            set zero $index
        }
    }
    if {$zero <= 0 || $zero >= $count - 1} {
        error "chord: the sweep has no inner point at 0 V"
    }

    # Small-signal Gm from the two neighbours of 0 V
    set gm [expr {([lindex $currents $zero+1] - [lindex $currents $zero-1]) / ([lindex $voltages $zero+1] - [lindex $voltages $zero-1])}]
    if {$gm == 0.0} {
        error "chord: the small-signal Gm at 0 V is zero"
    }
    set origin [lindex $currents $zero]

    # Walk out from 0 V on each side
    set distances {}
    set open {}
    foreach {side step last} [list negative -1 0 positive 1 [expr {$count - 1}]] {
        set previous 0.0
        set previous_v 0.0
        set found ""
        for {set index [expr {$zero + $step}]} {$step > 0 ? $index <= $last : $index >= $last} {incr index $step} {
            set v [lindex $voltages $index]
            set error [expr {abs(([lindex $currents $index] - $origin) / $v / $gm - 1.0)}]
            if {$error > $tolerance} {
                set fraction [expr {($tolerance - $previous) / ($error - $previous)}]
                set found [expr {abs($previous_v + $fraction * ($v - $previous_v))}]
                break
            }
            set previous $error
            set previous_v $v
        }
        if {$found eq ""} {
            set found [expr {abs([lindex $voltages $last])}]
            lappend open $side
        }
        dict set distances $side $found
    }
    set negative [dict get $distances negative]
    set positive [dict get $distances positive]
    set smaller [expr {min($negative, $positive)}]
    return [dict create range_mvpp [expr {2000.0 * $smaller}] negative_mv [expr {1000.0 * $negative}] \
        positive_mv [expr {1000.0 * $positive}] gm $gm open $open]
}

# Worst of several drives, given as a dict of name to range dict: the name
# and the range dict of the smallest range
proc chord::worst {drives} {
    if {[dict size $drives] == 0} {
        error "chord: no drive to compare"
    }
    set worst ""
    dict for {name result} $drives {
        if {$worst eq "" || [dict get $result range_mvpp] < [dict get $drives $worst range_mvpp]} {
            set worst $name
        }
    }
    return [list $worst [dict get $drives $worst]]
}
