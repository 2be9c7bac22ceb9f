# Tap guard rings

namespace eval tiles::ring {
    variable schema {
        name   name   {}          -
        tap    choice {n p}       -
        box    box    840         -
        width  um     0.34        0.34
        strap  choice {m1 m2}     m1
    }
}

# Draw a tap ring around an inner box (nm) into the open cell, and label
# its strap as net. An n-tap ring gets its n-well over the whole ring and
# its inside, unless well is 0 and the caller draws the well.
proc tiles::ring::draw {tap box width strap net {well 1}} {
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

    set layer [dict get {m1 metal1 m2 metal2} $strap]
    tiles::port $net $layer {*}[lindex $sides 0]
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Stand-alone ring cell
proc tiles::ring {spec} {
    set p [params tiles::ring $spec $ring::schema]
    set name [dict get $p name]
    if {[dict get $p strap] eq "m2" && [dict get $p width] < 400} {
        fail "tiles::ring: parameter width must be at least 0.4 um for an m2 strap"
    }
    build $name ring {b} {
        ring::draw [dict get $p tap] [dict get $p box] [dict get $p width] [dict get $p strap] b
    }
    set spice [subckt $name {b} {}]
    return [finish $name ring $spice]
}
