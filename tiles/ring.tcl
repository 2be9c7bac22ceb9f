# Tap guard rings

namespace eval tiles::ring {
    variable schema {
        name   name   {}          -
        tap    choice {n p}       -
        box    box    840         -
        width  um     0.34        0.34
        strap  choice {m1 m2}     m1
    }
    variable device {
        w       um     0.42       -
        l       um     0.15       -
        fingers count  1          1
    }
    variable ports {d g s b}
    variable clearance 300
    variable rails {s d}
}

# Draw a tap ring around an inner box (nm) into the open cell, and label
# its strap as net unless label is 0. An n-tap ring gets its n-well over
# the whole ring and its inside, unless well is 0 and the caller draws the
# well.
proc tiles::ring::draw {tap box width strap net {well 1} {label 1}} {
    lassign $box x1 y1 x2 y2
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    set diff [dict get {n nsd p psd} $tap]
    set contact [dict get {n nsc p psc} $tap]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    # n-well under an n-tap ring
    if {$tap eq "n" && $well} {
        tiles::paint nwell [expr {$ox1 - 180}] [expr {$oy1 - 180}] [expr {$ox2 + 180}] [expr {$oy2 + 180}]
    }

    # tap, contacts, local interconnect and strap
    set inner [expr {($width - 170) / 2}]
    foreach side $sides {
        tiles::paint $diff {*}$side
        tiles::paint li {*}$side
        tiles::paint m1 {*}$side
        if {$strap eq "m2"} {
            tiles::paint m2 {*}$side
        }
    }
    set mid1 [expr {$ox1 + $inner}]
    set mid2 [expr {$ox2 - $inner}]
    set low1 [expr {$oy1 + $inner}]
    set low2 [expr {$oy2 - $inner}]
    set end [expr {max($inner, 120)}]
    set cuts [list \
        [list [expr {$ox1 + $end}] $low1 [expr {$ox2 - $end}] [expr {$low1 + 170}]] \
        [list [expr {$ox1 + $end}] [expr {$low2 - 170}] [expr {$ox2 - $end}] $low2] \
        [list $mid1 [expr {$low1 + 370}] [expr {$mid1 + 170}] [expr {$low2 - 370}]] \
        [list [expr {$mid2 - 170}] [expr {$low1 + 370}] $mid2 [expr {$low2 - 370}]]]
    foreach cut $cuts {
        tiles::paint $contact {*}$cut
        tiles::paint mcon {*}$cut
    }
    if {$strap eq "m2"} {
        set vinner [expr {($width - 260) / 2}]
        tiles::paint via1 [expr {$ox1 + $vinner}] [expr {$oy1 + $vinner}] [expr {$ox2 - $vinner}] [expr {$oy1 + $vinner + 260}]
        tiles::paint via1 [expr {$ox1 + $vinner}] [expr {$oy2 - $vinner - 260}] [expr {$ox2 - $vinner}] [expr {$oy2 - $vinner}]
    }

    if {$label} {
        tiles::port $net [dict get {m1 metal1 m2 metal2} $strap] {*}[lindex $sides 0]
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Place a transistor centred in a ring's inner box (nm). The transistor is
# turned a quarter when that lays its longer side along the box's longer
# side, which fits every box that either way round would. Returns the
# drawing origin and turn.
proc tiles::ring::place {box w l fingers} {
    variable clearance
    lassign $box x1 y1 x2 y2

    # size the row and choose its turn
    set unit [dict create name M gate g drain d source s fingers $fingers]
    lassign [tiles::units::row_extent [dict create w $w l $l units [list $unit]]] below above
    set along [expr {$below + $above}]
    set across [expr {$fingers * ($l + $tiles::mos::column) + $tiles::mos::column}]
    set turn [expr {($x2 - $x1 >= $y2 - $y1) == ($along >= $across)}]
    if {$turn} {
        set needed [list [expr {$along + 2 * $clearance}] [expr {$across + 2 * $clearance}]]
    } else {
        set needed [list [expr {$across + 2 * $clearance}] [expr {$along + 2 * $clearance}]]
    }
    lassign $needed box_width box_height
    if {$x2 - $x1 < $box_width || $y2 - $y1 < $box_height} {
        tiles::fail "tiles::ring: parameter box must be at least [tiles::um $box_width] um x [tiles::um $box_height] um to hold the device"
    }

    # centre it, rounding the margins down to the 5 nm grid
    set left [expr {$x1 + ($x2 - $x1 - $box_width) / 10 * 5 + $clearance}]
    set bottom [expr {$y1 + ($y2 - $y1 - $box_height) / 10 * 5 + $clearance}]
    if {$turn} {
        return [list [expr {$left + $above}] $bottom 1]
    }
    return [list $left [expr {$bottom + $below}] 0]
}

# Draw the transistor at its placement and label d, g and s
proc tiles::ring::transistor {type w l fingers place} {
    variable rails
    set row {}
    set columns {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend row [dict create gate g dummy 0]
        lappend columns [expr {$index % 2 ? "d" : "s"}]
    }
    lappend columns [expr {$fingers % 2 ? "d" : "s"}]

    # draw the row and its labels, then restore the origin
    tiles::origin {*}$place
    set drawn [tiles::mos::row $type $w $l 0 $row $columns $rails {g}]
    foreach net $rails {
        tiles::port $net metal2 {*}[tiles::mos::rail_box [dict get $drawn box] $w $rails $net]
    }
    tiles::port g metal1 {*}[tiles::mos::row_box [dict get $drawn gate_rows] {g} g]
    tiles::origin 0 0
    return $drawn
}

# Stand-alone ring cell, bare or around one transistor
proc tiles::ring {spec} {
    set schema $ring::schema
    if {![catch {dict keys $spec} keys] && ("w" in $keys || "l" in $keys || "fingers" in $keys)} {
        append schema $ring::device
    }
    set p [params tiles::ring $spec $schema]
    set name [dict get $p name]
    if {[dict get $p strap] eq "m2" && [dict get $p width] < 400} {
        fail "tiles::ring: parameter width must be at least 0.4 um for an m2 strap"
    }

    # bare ring
    if {![dict exists $p w]} {
        build $name ring {b} {
            ring::draw [dict get $p tap] [dict get $p box] [dict get $p width] [dict get $p strap] b
        }
        return [finish $name ring [subckt $name {b} {}]]
    }

    # ring around a transistor of the type its tap serves
    dict with p {}
    set type [expr {$tap eq "p" ? "n" : "p"}]
    set place [ring::place $box $w $l $fingers]
    build $name ring $ring::ports {
        set drawn [ring::transistor $type $w $l $fingers $place]
        ring::draw $tap $box $width $strap b
    }

    # netlist: one line a finger, each between a d and an s column
    set lines {}
    set index 0
    foreach finger [dict get $drawn devices] {
        lappend lines [device M[incr index] d [lindex $finger 1] s b $type $w $l]
    }
    return [finish $name ring [subckt $name $ring::ports $lines]]
}
