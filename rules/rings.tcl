# Tap-ring enclosure rule

source [file join [file dirname [info script]] magfile.tcl]

namespace eval rings {
    variable guarded {pair mirror array}
    variable devices {
        n {nmos nmoslvt nnmos mvnmos}
        p {pmos pmoslvt pmoshvt pmosmvt mvpmos}
    }
    variable taps {
        p {psubdiff psubdiffcont}
        n {nsubdiff nsubdiffcont}
    }
}

proc rings::rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend result {*}[dict get $layers $name]
        }
    }
    return $result
}

# Clip every rect of one list to the rects of another
proc rings::intersect {first second} {
    set result {}
    foreach a $first {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $second {
            lassign $b bx1 by1 bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set y1 [expr {max($ay1, $by1)}]
            set x2 [expr {min($ax2, $bx2)}]
            set y2 [expr {min($ay2, $by2)}]
            if {$x1 < $x2 && $y1 < $y2} {
                lappend result [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return $result
}

# True when the walls close around every device rect. The plane is cut on
# every rect edge, and a flood from a frame outside everything must not
# reach a device. Walls that touch at an edge or a corner count as closed.
proc rings::closed {walls devices} {
    set xs {}
    set ys {}
    foreach rect [concat $walls $devices] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set left [expr {[lindex $xs 0] - 1}]
    set bottom [expr {[lindex $ys 0] - 1}]
    set xs [list $left {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list $bottom {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set yindex [dict create]
    for {set i 0} {$i <= $nx} {incr i} { dict set xindex [lindex $xs $i] $i }
    for {set j 0} {$j <= $ny} {incr j} { dict set yindex [lindex $ys $j] $j }

    # mark wall and device cells
    array set wall {}
    foreach rect $walls {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2]} {incr i} {
            for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                set wall($i,$j) 1
            }
        }
    }
    array set target {}
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2]} {incr i} {
            for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                if {[info exists wall($i,$j)]} {
                    return 0
                }
                set target($i,$j) 1
            }
        }
    }

    # flood from the frame
    array set seen {}
    set stack {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend stack $i 0 $i [expr {$ny - 1}]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend stack 0 $j [expr {$nx - 1}] $j
    }
    while {[llength $stack]} {
        set j [lindex $stack end]
        set i [lindex $stack end-1]
        set stack [lrange $stack 0 end-2]
        if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} continue
        if {[info exists seen($i,$j)] || [info exists wall($i,$j)]} continue
        if {[info exists target($i,$j)]} {
            return 0
        }
        set seen($i,$j) 1
        lappend stack [expr {$i + 1}] $j [expr {$i - 1}] $j $i [expr {$j + 1}] $i [expr {$j - 1}]
    }
    return 1
}

# Check one layout file. Returns a list of {status message}.
proc rings::check {path} {
    variable guarded
    variable devices
    variable taps
    set flat [magfile::flatten $path]
    set layers [dict get $flat layers]
    set nwell [rects $layers nwell]
    set results {}
    foreach instance [dict get $flat instances] {
        set properties [dict get $instance properties]
        if {![dict exists $properties tile]} {
            continue
        }
        set kind [dict get $properties tile]
        if {$kind eq "ring"} {
            # a bare ring guards nothing; one with a drain port holds a device
            if {![dict exists $properties tile_ports] || "d" ni [dict get $properties tile_ports]} {
                continue
            }
        } elseif {$kind ni $guarded} {
            continue
        }
        set where "[file tail $path]: $kind [dict get $instance cell] ([dict get $instance path])"
        set found 0
        foreach type {n p} {
            set own [rects [dict get $instance layers] [dict get $devices $type]]
            if {![llength $own]} {
                continue
            }
            set found 1
            set tap [expr {$type eq "n" ? "p" : "n"}]
            set walls [rects $layers [dict get $taps $tap]]
            if {$tap eq "n"} {
                set walls [intersect $walls $nwell]
            }
            set device_word [expr {$type eq "n" ? "NMOS" : "PMOS"}]
            set ring_word [expr {$tap eq "n" ? "n-tap ring in n-well" : "p-tap ring"}]
            if {[closed $walls $own]} {
                lappend results [list ok "$where: $device_word enclosed by a closed $ring_word"]
            } else {
                lappend results [list fail "$where: $device_word not enclosed by a closed $ring_word"]
            }
        }
        if {!$found} {
            lappend results [list fail "$where: the cell holds no transistor"]
        }
    }
    return $results
}
