# Latch-up reach of tap rings

namespace eval tiles::reach {
    # Magic's full deck grows each tap contact by 14.915 um (rules LU.2 and
    # LU.3), and the ring's contacts sit (width - 170 nm) / 2 inside its
    # inner edge; the margin keeps a cell clear of the last grow step
    variable grown 14915
    variable contact 170
    variable margin 10
}

# Largest distance (nm) from a point of a rectangle to the nearest side of
# a box that holds it: the horizontal and vertical distances peak apart,
# so the largest of their smaller is the smaller of their largest
proc tiles::reach::farthest {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
        error "reach: rectangle $rect lies outside the box $box"
    }
    set across {}
    foreach {low high edge1 edge2} [list $x1 $x2 $bx1 $bx2 $y1 $y2 $by1 $by2] {
        set centre [expr {($edge1 + $edge2) / 2.0}]
        set point [expr {min(max($centre, $low), $high)}]
        lappend across [expr {min($point - $edge1, $edge2 - $point)}]
    }
    return [expr {round(min(0.0 + [lindex $across 0], [lindex $across 1]))}]
}

# Largest distance a ring of the given width lets diffusion lie from its
# inner edge
proc tiles::reach::allowed {width} {
    variable grown
    variable contact
    variable margin
    return [expr {$grown - ($width - $contact) / 2 - $margin}]
}

# Fail when diffusion of the given type lies past the reach of the taps of
# the ring around inner; parameter names the size that sets it
proc tiles::reach::check {generator parameter value type rect inner width} {
    set distance [farthest $rect $inner]
    set limit [allowed $width]
    if {$distance > $limit} {
        set rule [dict get {n {p-tap LU.2} p {n-tap LU.3}} $type]
        tiles::fail [format "%s: parameter %s = %s um puts %s-diffusion %.3f um inside the %s ring, past its %.3f um reach (rule %s); use fingers or less width" \
            $generator $parameter $value $type [expr {$distance / 1000.0}] [lindex $rule 0] [expr {$limit / 1000.0}] [lindex $rule 1]]
    }
    return $distance
}
