# Schematic against extracted figures

package require csv

namespace eval versus {}

# Figures of a spec/values.csv: list of {row where value}
proc versus::read {path} {
    if {![file readable $path]} {
        error "extracted: no figures at $path"
    }
    set handle [open $path]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "extracted: $path does not start with signoff's header"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "extracted: $path: a line of [llength $fields] fields: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "extracted: $path: $row at $where is not a number: $value"
        }
        lappend figures [list $row $where $value]
    }
    if {![llength $figures]} {
        error "extracted: $path holds no figure"
    }
    return $figures
}

# Corner of a place that signoff prints: "ss_cold temp=-40 vdd=1.8" or
# "tt, sigma of 30 samples"
proc versus::corner {where} {
    return [string trimright [lindex [split $where " "] 0] ,]
}

# Margin of a value to a row's limits, in the row's unit; below zero where
# the value misses
proc versus::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "extracted: row [dict get $row name] has no limit"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst value of a row at each corner: dict corner -> value, the one with
# the least margin among the corner's grid points or samples
proc versus::worst {row figures} {
    set worst {}
    foreach figure $figures {
        lassign $figure name where value
        if {$name ne [dict get $row name]} {
            continue
        }
        set corner [versus::corner $where]
        if {![dict exists $worst $corner]
                || [versus::margin $row $value] < [versus::margin $row [dict get $worst $corner]]} {
            dict set worst $corner $value
        }
    }
    return $worst
}

# Table lines: one a row and corner, the schematic's worst beside the
# extracted netlist's; a row or corner that one side lacks fails
proc versus::table {rows corners schematic layout} {
    set lines [list "| Row | Corner | Limit | Schematic | Extracted | Change (%) | Extracted margin |" "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        set before [versus::worst $row $schematic]
        set after [versus::worst $row $layout]
        foreach corner $corners {
            set have [list [dict exists $before $corner] [dict exists $after $corner]]
            if {$have eq {0 0}} {
                continue
            }
            if {$have ne {1 1}} {
                error "extracted: row $name at $corner is on one netlist only"
            }
            set old [dict get $before $corner]
            set new [dict get $after $corner]
            set change n/a
            if {$old != 0} {
                set change [format %+.1f [expr {100.0 * ($new - $old) / abs($old)}]]
            }
            set margin [versus::margin $row $new]
            set limit {}
            if {[dict exists $row min]} {
                lappend limit "at least [dict get $row min]"
            }
            if {[dict exists $row max]} {
                lappend limit "at most [dict get $row max]"
            }
            set status [expr {$margin < 0 ? ([dict get $row stretch] ? " (missed, stretch)" : " (**missed**)") : ""}]
            lappend lines [format "| %s | %s | %s %s | %.4g | %.4g | %s | %.4g%s |" $name $corner [join $limit ", "] \
                [dict get $row unit] $old $new $change $margin $status]
        }
    }
    return $lines
}
