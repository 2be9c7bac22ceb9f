# Transistor finger row

namespace eval tiles::mos {
    # Column, contact and routing dimensions in nm
    variable column 290
    variable contact 170
    variable inset 60
    variable endcap 130
    variable rail_gap 300
    variable rail_height 320
    variable rail_pitch 600
    variable via 260
    variable row_first 415
    variable row_pitch 490
}

# Draw one row of fingers sharing diffusion. Finger i lies between columns
# i and i+1. Each finger is a dict with gate and dummy; columns holds the net
# of every column; rails lists the source and drain nets in rail order,
# bottom first; rows lists the gate nets, nearest the diffusion first.
# The row starts at x0 with its diffusion from y = 0 to w. Returns the
# devices and the drawn extent.
proc tiles::mos::row {type w l x0 fingers columns rails rows} {
    variable column
    variable contact
    variable inset
    variable endcap
    variable rail_gap
    variable rail_height
    variable rail_pitch
    variable via
    variable row_first
    variable row_pitch

    set count [llength $fingers]
    if {[llength $columns] != $count + 1} {
        error "mos row: [llength $columns] columns for $count fingers"
    }
    set diff [dict get {n ndiff p pdiff} $type]
    set diffcontact [dict get {n ndc p pdc} $type]
    set pitch [expr {$l + $column}]
    set x1 $x0
    set x2 [expr {$x0 + $count * $pitch + $column}]

    # diffusion
    tiles::paint $diff $x1 0 $x2 $w

    # columns: contact, local interconnect, first metal up to the rail
    set top [expr {$w + $rail_gap + [llength $rails] * $rail_pitch}]
    for {set index 0} {$index <= $count} {incr index} {
        set cx [expr {$x0 + $index * $pitch}]
        set net [lindex $columns $index]
        set cy1 $inset
        set cy2 [expr {$w - $inset}]
        tiles::paint $diffcontact [expr {$cx + $inset}] $cy1 [expr {$cx + $inset + $contact}] $cy2
        tiles::paint li [expr {$cx + $inset}] [expr {$cy1 - 80}] [expr {$cx + $inset + $contact}] [expr {$cy2 + 80}]

        set active 0
        foreach side [list [expr {$index - 1}] $index] {
            if {$side >= 0 && $side < $count && ![dict get [lindex $fingers $side] dummy]} {
                set active 1
            }
        }
        if {!$active} {
            continue
        }
        set rail [lsearch -exact $rails $net]
        if {$rail < 0} {
            error "mos row: column net $net has no rail"
        }
        set ry [expr {$w + $rail_gap + $rail * $rail_pitch}]
        set mid [expr {$cx + $column / 2}]
        tiles::paint mcon [expr {$cx + $inset}] $cy1 [expr {$cx + $inset + $contact}] $cy2
        tiles::paint m1 [expr {$cx + 30}] [expr {$cy1 - 60}] [expr {$cx + $column - 30}] [expr {$ry + $rail_height}]
        set half [expr {$via / 2}]
        set vy [expr {$ry + $rail_height / 2}]
        tiles::paint m1 [expr {$mid - $half - 30}] [expr {$vy - $half - 30}] [expr {$mid + $half + 30}] [expr {$vy + $half + 30}]
        tiles::paint via1 [expr {$mid - $half}] [expr {$vy - $half}] [expr {$mid + $half}] [expr {$vy + $half}]

        # bridge the pads of neighbouring columns on one net, which short gates leave too close
        if {$index > 0 && [info exists pad_net] && $pad_net eq $net && $pad_index == $index - 1} {
            tiles::paint m1 $pad_mid [expr {$vy - $half - 30}] $mid [expr {$vy + $half + 30}]
        }
        set pad_net $net
        set pad_mid $mid
        set pad_index $index
    }

    # gates
    set devices {}
    set pad [expr {max(270, $l)}]
    set lowest 0
    set row_used {}
    for {set index 0} {$index < $count} {incr index} {
        set finger [lindex $fingers $index]
        set gx [expr {$x0 + $index * $pitch + $column}]
        set gc [expr {$gx + $l / 2}]
        set px1 [expr {$gc - $pad / 2}]
        set px2 [expr {$px1 + $pad}]
        set left [lindex $columns $index]
        set right [lindex $columns [expr {$index + 1}]]
        if {[dict get $finger dummy]} {
            # dummy: pad above the diffusion, strapped to both of its columns
            set py [expr {$w + 415}]
            tiles::paint poly $gx -$endcap [expr {$gx + $l}] [expr {$py + 165}]
            tiles::paint poly $px1 [expr {$py - 165}] $px2 [expr {$py + 165}]
            tiles::paint pc [expr {$gc - 85}] [expr {$py - 85}] [expr {$gc + 85}] [expr {$py + 85}]
            set lx1 [expr {$gx - $column + $inset}]
            set lx2 [expr {$gx + $l + $inset + $contact}]
            tiles::paint li $lx1 [expr {$py - 85}] $lx2 [expr {$py + 85}]
            tiles::paint li $lx1 [expr {$w - $inset}] [expr {$lx1 + $contact}] [expr {$py + 85}]
            tiles::paint li [expr {$lx2 - $contact}] [expr {$w - $inset}] $lx2 [expr {$py + 85}]
            # join the pad of a neighbouring dummy: both sit on the same end
            # column's net, and below l = 0.19 um the pads (pitch l + 290 nm,
            # 270 nm wide) stand closer than the kit's poly spacing of 210 nm
            if {$index > 0 && [dict get [lindex $fingers [expr {$index - 1}]] dummy]} {
                tiles::paint poly [expr {$px1 - $pitch}] [expr {$py - 165}] $px2 [expr {$py + 165}]
            }
            lappend devices [list $left [dict get $finger gate] $right 1]
            continue
        }
        set gate [dict get $finger gate]
        set row [lsearch -exact $rows $gate]
        if {$row < 0} {
            error "mos row: gate net $gate has no row"
        }
        set py [expr {-$row_first - $row * $row_pitch}]
        tiles::paint poly $gx [expr {$py - 165}] [expr {$gx + $l}] [expr {$w + $endcap}]
        tiles::paint poly $px1 [expr {$py - 165}] $px2 [expr {$py + 165}]
        tiles::paint pc [expr {$gc - 85}] [expr {$py - 85}] [expr {$gc + 85}] [expr {$py + 85}]
        tiles::paint mcon [expr {$gc - 85}] [expr {$py - 85}] [expr {$gc + 85}] [expr {$py + 85}]
        dict lappend row_used $row $gc

        # join the pads of neighbouring fingers on the same row
        if {$index > 0} {
            set previous [lindex $fingers [expr {$index - 1}]]
            if {![dict get $previous dummy] && [dict get $previous gate] eq $gate} {
                tiles::paint poly [expr {$px1 - $pitch}] [expr {$py - 165}] $px2 [expr {$py + 165}]
            }
        }
        set lowest [expr {min($lowest, $py - 165)}]
        lappend devices [list $left $gate $right 0]
    }

    # gate rails: local interconnect under first metal
    dict for {row centres} $row_used {
        set py [expr {-$row_first - $row * $row_pitch}]
        set first [tcl::mathfunc::min {*}$centres]
        set last [tcl::mathfunc::max {*}$centres]
        tiles::paint li [expr {$first - 165}] [expr {$py - 85}] [expr {$last + 165}] [expr {$py + 85}]
        tiles::paint m1 [expr {$first - 145}] [expr {$py - 145}] [expr {$last + 145}] [expr {$py + 145}]
        set lowest [expr {min($lowest, $py - 165)}]
    }

    # drain and source rails in the second metal
    foreach net $rails {
        set ry [expr {$w + $rail_gap + [lsearch -exact $rails $net] * $rail_pitch}]
        tiles::paint m2 $x1 $ry $x2 [expr {$ry + $rail_height}]
    }

    return [dict create devices $devices \
        box [list $x1 $lowest $x2 [expr {max($top, $w + 580)}]] \
        gate_rows $row_used pitch $pitch]
}

# Rectangle of a rail, for labels
proc tiles::mos::rail_box {box w rails net} {
    variable rail_gap
    variable rail_height
    variable rail_pitch
    lassign $box x1 y1 x2 y2
    set ry [expr {$w + $rail_gap + [lsearch -exact $rails $net] * $rail_pitch}]
    return [list $x1 $ry $x2 [expr {$ry + $rail_height}]]
}

proc tiles::mos::row_box {gate_rows rows net} {
    variable row_first
    variable row_pitch
    set row [lsearch -exact $rows $net]
    set centres [dict get $gate_rows $row]
    set py [expr {-$row_first - $row * $row_pitch}]
    set first [tcl::mathfunc::min {*}$centres]
    set last [tcl::mathfunc::max {*}$centres]
    return [list [expr {$first - 145}] [expr {$py - 145}] [expr {$last + 145}] [expr {$py + 145}]]
}
