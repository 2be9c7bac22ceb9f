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

# Every finger of an extraction: position, gate net and diffusion nets
proc centroid::fingers {ext} {
    set handle [open $ext]
    set lines [split [read $handle] \n]
    close $handle
    set fingers {}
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
        # substrate, then gate and each terminal as name, length, attributes
        set terminals {}
        foreach {name length attributes} [lrange $nodes 4 end] {
            lappend terminals $name
        }
        lappend fingers [dict create x $x y $y gate [lindex $nodes 1] terminals $terminals]
    }
    return $fingers
}

# Gate positions of every finger in an extraction, by gate net
proc centroid::gates {ext} {
    set gates {}
    foreach finger [fingers $ext] {
        dict lappend gates [dict get $finger gate] [list [dict get $finger x] [dict get $finger y]]
    }
    return $gates
}

# Offset of one set of points from another's centroid, or {} when it is on
# it, compared exactly on Magic's grid
proc centroid::offset {points reference} {
    set sums {}
    foreach group [list $points $reference] {
        set sum_x 0
        set sum_y 0
        foreach point $group {
            incr sum_x [lindex $point 0]
            incr sum_y [lindex $point 1]
        }
        lappend sums $sum_x $sum_y
    }
    lassign $sums x y ref_x ref_y
    set count [llength $points]
    set ref_count [llength $reference]
    set off_x [expr {$x * $ref_count - $ref_x * $count}]
    set off_y [expr {$y * $ref_count - $ref_y * $count}]
    if {!$off_x && !$off_y} {
        return {}
    }
    set scale [expr {double($count * $ref_count)}]
    return [list [format %.1f [expr {$off_x / $scale}]] [format %.1f [expr {$off_y / $scale}]]]
}

# Finger counts of a mirror's branches from its layout's properties
proc centroid::branches {path properties} {
    foreach key {tile_ratio tile_ratio2 tile_fingers} {
        if {![dict exists $properties $key] || [dict get $properties $key] eq ""} {
            error "centroid: $path: the mirror has no $key property"
        }
        set value [dict get $properties $key]
        if {![string is integer -strict $value] || $value < ($key eq "tile_ratio2" ? 0 : 1)} {
            error "centroid: $path: $key '$value' is not a count"
        }
    }
    set fingers [dict get $properties tile_fingers]
    set counts [dict create in [expr {2 * $fingers}] out [expr {2 * [dict get $properties tile_ratio] * $fingers}]]
    if {[dict get $properties tile_ratio2]} {
        dict set counts out2 [expr {2 * [dict get $properties tile_ratio2] * $fingers}]
    }
    return $counts
}

# Judge a mirror: every output's mirror devices against the input's. The
# mirror devices are the fingers gated by in; each is told apart by its
# drain net, which its cascode joins to the branch's port.
proc centroid::mirror {path cell properties} {
    variable scratch
    set counts [branches $path $properties]
    set fingers [fingers [layout::extract $path $scratch centroid]]

    # mirror devices by drain net
    set drains {}
    foreach finger $fingers {
        if {[dict get $finger gate] ne "in"} {
            continue
        }
        set others [lsearch -all -inline -not -exact [dict get $finger terminals] s]
        if {[llength $others] != 1} {
            return [list [list fail "$cell: a mirror device gated by in has diffusion nets {[dict get $finger terminals]}, not s and a drain"]]
        }
        dict lappend drains [lindex $others 0] [list [dict get $finger x] [dict get $finger y]]
    }

    # each drain net's branch, through its cascodes
    set points {}
    set results {}
    dict for {drain positions} $drains {
        set ports {}
        foreach finger $fingers {
            set terminals [dict get $finger terminals]
            if {[dict get $finger gate] eq "in" || $drain ni $terminals} {
                continue
            }
            foreach net $terminals {
                if {$net ne $drain && $net ni $ports} {
                    lappend ports $net
                }
            }
        }
        if {[llength $ports] != 1 || ![dict exists $counts [lindex $ports 0]]} {
            lappend results [list fail "$cell: mirror devices on drain net $drain reach {$ports} through their cascodes, not one branch port"]
            continue
        }
        dict set points [lindex $ports 0] $positions
    }
    dict for {branch count} $counts {
        set found [expr {[dict exists $points $branch] ? [llength [dict get $points $branch]] : 0}]
        if {$found != $count} {
            lappend results [list fail "$cell: branch $branch has $found mirror fingers in the layout, $count by its ratio"]
        }
    }
    if {[llength $results]} {
        return $results
    }

    dict for {branch count} $counts {
        if {$branch eq "in"} {
            continue
        }
        set off [offset [dict get $points $branch] [dict get $points in]]
        if {[llength $off]} {
            lappend results [list fail "$cell: output $branch is off the input's centroid by ([join $off {, }]) grid units"]
        } else {
            lappend results [list ok "$cell: output $branch ($count fingers) is on the input's centroid"]
        }
    }
    return $results
}

# Judge one layout: a list of {ok|fail message}, empty for a cell that is
# neither a centroid array nor a mirror
proc centroid::check {path} {
    variable scratch
    set layout [magfile::read $path]
    set properties [dict get $layout properties]
    set cell [file rootname [file tail $path]]
    if {[dict exists $properties tile] && [dict get $properties tile] eq "mirror"} {
        return [mirror $path $cell $properties]
    }
    set counts [pattern $path $properties]
    if {![dict size $counts]} {
        return {}
    }
    set gates [gates [layout::extract $path $scratch centroid]]

    # units found against the pattern
    set results {}
    set all {}
    dict for {letter count} $counts {
        set net g[string tolower $letter]
        set found [expr {[dict exists $gates $net] ? [llength [dict get $gates $net]] : 0}]
        if {$found != $count} {
            lappend results [list fail "$cell: device $letter has $found fingers in the layout, $count in its pattern"]
            continue
        }
        lappend all {*}[dict get $gates $net]
    }
    set bulk [expr {[dict exists $properties tile_bulk] ? [dict get $properties tile_bulk] : "b"}]
    foreach net [dict keys $gates] {
        if {$net ne $bulk && ![dict exists $counts [string toupper [string range $net 1 end]]]} {
            lappend results [list fail "$cell: fingers on gate net $net belong to no device of the pattern"]
        }
    }
    if {[llength $results]} {
        return $results
    }

    # each device's centroid against the array's
    dict for {letter count} $counts {
        set off [offset [dict get $gates g[string tolower $letter]] $all]
        if {[llength $off]} {
            lappend results [list fail "$cell: device $letter is off the array's centroid by ([join $off {, }]) grid units"]
        } else {
            lappend results [list ok "$cell: device $letter ($count fingers) is on the array's centroid"]
        }
    }
    return $results
}
