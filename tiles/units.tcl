# Device units in rows and groups

namespace eval tiles::units {
    variable unit_gap 400
    variable row_gap 500
    variable group_gap 1000
    variable clearance 300
    variable trunk_start 600
    variable trunk_pitch 800
    variable trunk_width 400
}

# A unit is a dict: name (device letter), gate, drain, source, fingers.
# A row is a dict: w, l (nm) and units. A group is a dict: type, bulk (the
# net of its ring) and rows, bottom first. Groups are stacked bottom first,
# each in its own ring. Nets that appear in more than one row are joined by
# vertical metal3 trunks on the right; the bulk net joins its group's ring.

# Rail and gate-row nets of one row, in order of appearance
proc tiles::units::row_nets {row} {
    set rails {}
    set gates {}
    foreach unit [dict get $row units] {
        foreach net [list [dict get $unit source] [dict get $unit drain]] {
            if {$net ni $rails} {
                lappend rails $net
            }
        }
        if {[dict get $unit gate] ni $gates} {
            lappend gates [dict get $unit gate]
        }
    }
    return [list $rails $gates]
}

# Height below and above a row's diffusion
proc tiles::units::row_extent {row} {
    lassign [row_nets $row] rails gates
    set w [dict get $row w]
    set below [expr {$tiles::mos::row_first + ([llength $gates] - 1) * $tiles::mos::row_pitch + 165}]
    set above [expr {max($w + $tiles::mos::rail_gap + [llength $rails] * $tiles::mos::rail_pitch, $w + 580)}]
    return [list $below $above]
}

# Draw one row with its diffusion starting at (x0, y0); returns its
# fingers and connection points
proc tiles::units::draw_row {type row x0 y0} {
    variable unit_gap
    lassign [row_nets $row] rails gates
    set w [dict get $row w]
    set l [dict get $row l]
    tiles::origin 0 $y0

    set x $x0
    set fingers {}
    set diffusions {}
    foreach unit [dict get $row units] {
        set count [dict get $unit fingers]
        set columns {}
        set list {}
        for {set index 0} {$index <= $count} {incr index} {
            lappend columns [dict get $unit [expr {$index % 2 ? "drain" : "source"}]]
        }
        for {set index 0} {$index < $count} {incr index} {
            lappend list [dict create gate [dict get $unit gate] dummy 0]
        }
        set drawn [tiles::mos::row $type $w $l $x $list $columns $rails $gates]
        set pitch [dict get $drawn pitch]
        lassign [dict get $drawn box] ux1 - ux2
        lappend diffusions [list $ux1 $y0 $ux2 [expr {$y0 + $w}]]
        set index 0
        foreach device [dict get $drawn devices] {
            lassign $device left gate right
            set centre [expr {$x + $index * $pitch + $tiles::mos::column + $l / 2}]
            lappend fingers [dict create name [dict get $unit name] drain $left gate $gate \
                source $right x $centre y [expr {$y0 + $w / 2}]]
            incr index
        }
        set x [expr {[lindex [dict get $drawn box] 2] + $unit_gap}]
    }
    set x2 [expr {$x - $unit_gap}]

    # rails and gate rows across the whole row
    set points {}
    foreach net $rails {
        set ry [expr {$w + $tiles::mos::rail_gap + [lsearch -exact $rails $net] * $tiles::mos::rail_pitch}]
        tiles::paint m2 $x0 $ry $x2 [expr {$ry + $tiles::mos::rail_height}]
        lappend points [dict create net $net layer m2 y [expr {$y0 + $ry + $tiles::mos::rail_height / 2}] \
            box [list $x0 [expr {$y0 + $ry}] $x2 [expr {$y0 + $ry + $tiles::mos::rail_height}]]]
    }
    foreach net $gates {
        set py [expr {-$tiles::mos::row_first - [lsearch -exact $gates $net] * $tiles::mos::row_pitch}]
        tiles::paint m1 $x0 [expr {$py - 145}] $x2 [expr {$py + 145}]
        lappend points [dict create net $net layer m1 y [expr {$y0 + $py}] \
            box [list $x0 [expr {$y0 + $py - 145}] $x2 [expr {$y0 + $py + 145}]]]
    }
    tiles::origin 0 0
    return [dict create fingers $fingers points $points x1 $x0 x2 $x2 diffusions $diffusions]
}

# Draw the groups; returns fingers (with their group's type and bulk) and
# the outline. Ports are labelled on their trunk, or on their rail or gate
# row when they lie in one row, or on the ring for a group's bulk.
proc tiles::units::draw {groups ports ring_width {generator tiles::units}} {
    variable row_gap
    variable group_gap
    variable clearance
    variable trunk_start
    variable trunk_pitch
    variable trunk_width

    # rows bottom to top
    set y 0
    set diffusions {}
    set fingers {}
    set points {}
    set frames {}
    set right 0
    set first 1
    set row_id 0
    foreach group $groups {
        set type [dict get $group type]
        set bulk [dict get $group bulk]
        set low ""
        foreach row [dict get $group rows] {
            lassign [row_extent $row] below above
            if {$first} {
                set y $below
                set first 0
            } elseif {$low eq ""} {
                set y [expr {$y + $group_gap + 2 * ($ring_width + $clearance) + $below}]
            } else {
                set y [expr {$y + $row_gap + $below}]
            }
            set drawn [draw_row $type $row 0 $y]
            lappend diffusions [list [llength $frames] $type $row [dict get $drawn diffusions]]
            foreach finger [dict get $drawn fingers] {
                lappend fingers [dict merge $finger [dict create type $type bulk $bulk w [dict get $row w] l [dict get $row l]]]
            }
            foreach point [dict get $drawn points] {
                lappend points [dict merge $point [dict create bulk $bulk row $row_id]]
            }
            incr row_id
            set right [expr {max($right, [dict get $drawn x2])}]
            if {$low eq ""} {
                set low [expr {$y - $below}]
            }
            set high [expr {$y + $above}]
            set y $high
        }
        lappend frames [dict create type $type bulk $bulk low $low high $high]
    }

    # trunks for nets in more than one row; a tied group's bulk net gets a
    # trunk of its own, tied to its ring at one point
    set tied {}
    foreach group $groups {
        if {[dict exists $group tie] && [dict get $group tie]} {
            lappend tied [dict get $group bulk]
        }
    }
    set rows_of {}
    foreach point $points {
        set net [dict get $point net]
        if {$net eq [dict get $point bulk] && $net ni $tied} {
            continue
        }
        if {![dict exists $rows_of $net] || [dict get $point row] ni [dict get $rows_of $net]} {
            dict lappend rows_of $net [dict get $point row]
        }
    }
    set trunks {}
    dict for {net rows} $rows_of {
        if {[llength $rows] > 1} {
            dict set trunks $net [expr {$right + $trunk_start + [dict size $trunks] * $trunk_pitch + $trunk_width / 2}]
        }
    }
    set edge [expr {[dict size $trunks] ? $right + $trunk_start + [dict size $trunks] * $trunk_pitch : $right}]

    # rings, each spanning the full width
    set rings {}
    foreach frame $frames {
        set inner [list [expr {-$clearance}] [expr {[dict get $frame low] - $clearance}] \
            [expr {$edge + $clearance}] [expr {[dict get $frame high] + $clearance}]]
        set tap [expr {[dict get $frame type] eq "n" ? "p" : "n"}]
        if {$ring_width} {
            tiles::ring::draw $tap $inner $ring_width m1 [dict get $frame bulk] 1 [expr {![dict exists $trunks [dict get $frame bulk]]}]
            lappend rings [dict create bulk [dict get $frame bulk] inner $inner]
        } elseif {$tap eq "n"} {
            tiles::paint nwell {*}$inner
        }
    }

    # latch-up reach of each row's diffusion from its ring
    if {$ring_width} {
        foreach entry $diffusions {
            lassign $entry group type row rects
            set inner [dict get [lindex $rings $group] inner]
            set parameter [expr {[dict exists $row parameter] ? [dict get $row parameter] : "w"}]
            foreach rect $rects {
                tiles::reach::check $generator $parameter [tiles::um [dict get $row w]] $type $rect $inner $ring_width
            }
        }
    }

    # bulk rails and gate rows to their ring's left side
    foreach point $points {
        if {[dict get $point net] ne [dict get $point bulk] || [dict exists $trunks [dict get $point net]]} {
            continue
        }
        set ringx ""
        foreach ring $rings {
            if {[dict get $ring bulk] eq [dict get $point bulk]} {
                set ringx [expr {[lindex [dict get $ring inner] 0] - $ring_width / 2}]
            }
        }
        if {$ringx eq ""} {
            continue
        }
        lassign [dict get $point box] x1 y1 x2 y2
        set yc [dict get $point y]
        if {[dict get $point layer] eq "m1"} {
            tiles::paint m1 [expr {$ringx - 100}] $y1 $x1 $y2
        } else {
            tiles::paint m2 [expr {$ringx - 200}] $y1 $x1 $y2
            tiles::paint m2 [expr {$ringx - 200}] [expr {$yc - 200}] [expr {$ringx + 200}] [expr {$yc + 200}]
            tiles::paint via1 [expr {$ringx - 130}] [expr {$yc - 130}] [expr {$ringx + 130}] [expr {$yc + 130}]
        }
    }

    # trunk connections: via2 on rails, via1 and via2 on gate rows
    dict for {net tx} $trunks {
        set ys {}
        foreach point $points {
            if {[dict get $point net] ne $net} {
                continue
            }
            lassign [dict get $point box] x1 y1 x2 y2
            set yc [dict get $point y]
            lappend ys $yc
            if {[dict get $point layer] eq "m1"} {
                tiles::paint m1 $x2 $y1 [expr {$tx + 160}] $y2
                tiles::paint m1 [expr {$tx - 160}] [expr {$yc - 160}] [expr {$tx + 160}] [expr {$yc + 160}]
                tiles::paint via1 [expr {$tx - 130}] [expr {$yc - 130}] [expr {$tx + 130}] [expr {$yc + 130}]
            } else {
                tiles::paint m2 $x2 $y1 [expr {$tx + 200}] $y2
            }
            tiles::paint m2 [expr {$tx - 200}] [expr {$yc - 200}] [expr {$tx + 200}] [expr {$yc + 200}]
            tiles::paint via2 [expr {$tx - 140}] [expr {$yc - 140}] [expr {$tx + 140}] [expr {$yc + 140}]
        }
        set ylow [expr {[tcl::mathfunc::min {*}$ys] - 200}]
        set yhigh [expr {[tcl::mathfunc::max {*}$ys] + 200}]

        # tie a bulk trunk to the bottom side of its ring
        foreach ring $rings {
            if {[dict get $ring bulk] eq $net} {
                set yc [expr {[lindex [dict get $ring inner] 1] - $ring_width / 2 / 5 * 5}]
                tiles::route::stack m1 m3 $tx $yc
                set ylow [expr {min($ylow, $yc - 200)}]
                break
            }
        }
        tiles::paint m3 [expr {$tx - $trunk_width / 2}] $ylow [expr {$tx + $trunk_width / 2}] $yhigh
        dict set trunks $net [list $tx $ylow $yhigh]
    }

    # port labels
    set bulks {}
    foreach ring $rings {
        lappend bulks [dict get $ring bulk]
    }
    foreach net $ports {
        if {$net in $bulks && ![dict exists $trunks $net]} {
            continue
        }
        if {[dict exists $trunks $net]} {
            lassign [dict get $trunks $net] tx ylow yhigh
            tiles::port $net metal3 [expr {$tx - $trunk_width / 2}] $ylow [expr {$tx + $trunk_width / 2}] $yhigh
            continue
        }
        set found 0
        foreach point $points {
            if {[dict get $point net] eq $net} {
                tiles::port $net [dict get {m1 metal1 m2 metal2} [dict get $point layer]] {*}[dict get $point box]
                set found 1
                break
            }
        }
        if {!$found} {
            error "units: port $net is on no rail or gate row"
        }
    }
    return [dict create fingers $fingers trunks $trunks rings $rings]
}

# Netlist lines: one a finger, numbered within each unit name
proc tiles::units::netlist {fingers} {
    set lines {}
    set counts {}
    foreach finger $fingers {
        set name [dict get $finger name]
        dict incr counts $name
        lappend lines [tiles::device $name[dict get $counts $name] [dict get $finger drain] \
            [dict get $finger gate] [dict get $finger source] [dict get $finger bulk] \
            [dict get $finger type] [dict get $finger w] [dict get $finger l]]
    }
    return $lines
}
