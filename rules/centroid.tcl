# Common-centroid check

source [file join [file dirname [info script]] magfile.tcl]
source [file join [file dirname [info script]] extract.tcl]

namespace eval centroid {
    variable scratch build/centroid
}

# Pattern of a centroid array from its layout's properties: letter counts,
# or {} for a cell that is no centroid array
proc centroid::pattern {path properties} {
    if {![dict exists $properties tile] || [dict get $properties tile] ne "array"} {
        return {}
    }
    if {![dict exists $properties tile_style]} {
        error "centroid: $path: the array has no tile_style property"
    }
    if {[dict get $properties tile_style] ne "centroid"} {
        return {}
    }
    foreach key {tile_pattern tile_rows tile_columns tile_fingers} {
        if {![dict exists $properties $key] || [dict get $properties $key] eq ""} {
            error "centroid: $path: the array has no $key property"
        }
    }
    set letters [string map {" " ""} [dict get $properties tile_pattern]]
    set rows [dict get $properties tile_rows]
    set columns [dict get $properties tile_columns]
    set fingers [dict get $properties tile_fingers]
    foreach {key value} [list tile_rows $rows tile_columns $columns tile_fingers $fingers] {
        if {![string is integer -strict $value] || $value < 1} {
            error "centroid: $path: $key '$value' is not a count"
        }
    }
    if {![regexp {^[A-Z]+$} $letters] || [string length $letters] != $rows * $columns} {
        error "centroid: $path: pattern '[dict get $properties tile_pattern]' is not $rows x $columns letters"
    }
    set counts {}
    foreach letter [split $letters {}] {
        if {$letter ne "D"} {
            dict incr counts $letter $fingers
        }
    }
    return $counts
}

# Gate positions of every finger in an extraction, by gate net
proc centroid::gates {ext} {
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle
    set gates {}
    foreach line $lines {
        if {![string match "device *" $line] && ![string match "fet *" $line]} {
            continue
        }
        if {[catch {llength $line}] || [llength $line] < 9} {
            error "centroid: unparsed device line in $ext: $line"
        }
        lassign $line kind class model x y
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "centroid: unparsed device position in $ext: $line"
        }
        set nodes {}
        foreach word [lrange $line 7 end] {
            if {![string match *=* $word]} {
                lappend nodes $word
            }
        }
        dict lappend gates [lindex $nodes 1] [list $x $y]
    }
    return $gates
}

# Judge one layout: a list of {ok|fail message}, empty for no centroid array
proc centroid::check {path} {
    variable scratch
    set layout [magfile::read $path]
    set counts [pattern $path [dict get $layout properties]]
    if {![dict size $counts]} {
        return {}
    }
    set cell [file rootname [file tail $path]]
    set gates [gates [layout::extract $path $scratch centroid]]

    # units found against the pattern
    set results {}
    set total_x 0
    set total_y 0
    set total 0
    dict for {letter count} $counts {
        set net g[string tolower $letter]
        set found [expr {[dict exists $gates $net] ? [llength [dict get $gates $net]] : 0}]
        if {$found != $count} {
            lappend results [list fail "$cell: device $letter has $found fingers in the layout, $count in its pattern"]
            continue
        }
        foreach point [dict get $gates $net] {
            incr total_x [lindex $point 0]
            incr total_y [lindex $point 1]
            incr total
        }
    }
    foreach net [dict keys $gates] {
        if {$net ne "b" && ![dict exists $counts [string toupper [string range $net 1 end]]]} {
            lappend results [list fail "$cell: fingers on gate net $net belong to no device of the pattern"]
        }
    }
    if {[llength $results]} {
        return $results
    }

    # each device's centroid against the array's, exactly on Magic's grid
    dict for {letter count} $counts {
        set sum_x 0
        set sum_y 0
        foreach point [dict get $gates g[string tolower $letter]] {
            incr sum_x [lindex $point 0]
            incr sum_y [lindex $point 1]
        }
        set off_x [expr {$sum_x * $total - $total_x * $count}]
        set off_y [expr {$sum_y * $total - $total_y * $count}]
        if {$off_x || $off_y} {
            set dx [format %.1f [expr {double($off_x) / ($total * $count)}]]
            set dy [format %.1f [expr {double($off_y) / ($total * $count)}]]
            lappend results [list fail "$cell: device $letter is off the array's centroid by ($dx, $dy) grid units"]
        } else {
            lappend results [list ok "$cell: device $letter ($count fingers) is on the array's centroid"]
        }
    }
    return $results
}
