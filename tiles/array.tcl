# Device arrays

namespace eval tiles::array {
    variable schema {
        name       name   {}                  -
        type       choice {n p}               -
        w          um     0.42                -
        l          um     0.15                -
        fingers    count  1                   1
        rows       count  1                   -
        columns    count  1                   -
        pattern    text   {}                  -
        style      choice {plain centroid}    plain
        ring       flag   {}                  1
        ring_width um     0.34                0.34
        dnwell     flag   {}                  0
        common     flag   {}                  0
        bulk       choice {b s}               b
    }
    # p-tap ring to n-well hole, and the deep n-well's overlaps (nm)
    variable hole_gap 500
    variable dnwell_hole 1030
    variable nwell_over 400
}

# Deep n-well under an NMOS array: the array's p-tap ring becomes the tap
# of an isolated p-well, inside an n-well ring over the deep n-well's edge
proc tiles::array::isolate {outer width} {
    variable hole_gap
    variable dnwell_hole
    variable nwell_over
    lassign $outer x1 y1 x2 y2
    set hole $hole_gap
    set edge [expr {$hole + $dnwell_hole}]
    set far [expr {$edge + $nwell_over}]
    tiles::paint dnwell [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
    tiles::paint nwell [expr {$x1 - $far}] [expr {$y1 - $far}] [expr {$x2 + $far}] [expr {$y1 - $hole}]
    tiles::paint nwell [expr {$x1 - $far}] [expr {$y2 + $hole}] [expr {$x2 + $far}] [expr {$y2 + $far}]
    tiles::paint nwell [expr {$x1 - $far}] [expr {$y1 - $hole}] [expr {$x1 - $hole}] [expr {$y2 + $hole}]
    tiles::paint nwell [expr {$x2 + $hole}] [expr {$y1 - $hole}] [expr {$x2 + $far}] [expr {$y2 + $hole}]
    set middle [expr {($hole + $far) / 2}]
    set half [expr {$width / 2}]
    set inner [expr {($middle - $half) / 5 * 5}]
    tiles::ring::draw n [list [expr {$x1 - $inner}] [expr {$y1 - $inner}] [expr {$x2 + $inner}] [expr {$y2 + $inner}]] \
        $width m1 w 0
}

# A centroid pattern: rows of letters, bottom row first, that holds each
# letter of counts (letter -> even count) point-symmetric about the
# array's centre, with dummies at both ends of every row. The first half
# interleaves the letters in proportion, the second is its point image.
proc tiles::array::symmetric {counts rows dummies} {
    if {[catch {dict size $counts}]} {
        tiles::fail "tiles::array: symmetric pattern counts '$counts' are not pairs of a letter and a count"
    }
    if {![string is integer -strict $dummies] || $dummies < 0} {
        tiles::fail "tiles::array: symmetric pattern needs a whole number of dummies, not '$dummies'"
    }
    set total 0
    dict for {letter count} $counts {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            tiles::fail "tiles::array: symmetric pattern letter '$letter' is not a device letter"
        }
        if {![string is integer -strict $count] || $count < 2 || $count % 2} {
            tiles::fail "tiles::array: symmetric pattern needs an even count of each letter, not $letter = $count"
        }
        incr total $count
    }
    if {![string is integer -strict $rows] || $rows < 1 || $total % $rows} {
        tiles::fail "tiles::array: symmetric pattern of $total units does not fill $rows rows"
    }
    set columns [expr {$total / $rows}]

    # first half, each letter placed where its share falls furthest behind
    set half {}
    set placed {}
    dict for {letter count} $counts {
        dict set placed $letter 0
    }
    for {set index 0} {$index < $total / 2} {incr index} {
        set best ""
        dict for {letter count} $counts {
            set behind [expr {($index + 1) * $count / double($total) - [dict get $placed $letter]}]
            if {[dict get $placed $letter] < $count / 2 && ($best eq "" || $behind > $most)} {
                set best $letter
                set most $behind
            }
        }
        lappend half $best
        dict incr placed $best
    }
    set cells [concat $half [lreverse $half]]
    set ends [string repeat D $dummies]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result $ends[join [lrange $cells [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] {}]$ends
    }
    return [join $result " "]
}

# Split a pattern into rows of letters, bottom row first
proc tiles::array::parse {pattern rows columns style} {
    set letters [string map {" " ""} $pattern]
    if {![regexp {^[A-Z]+$} $letters]} {
        tiles::fail "tiles::array: parameter pattern = '$pattern' may hold only the letters A to Z and spaces"
    }
    if {[string length $letters] != $rows * $columns} {
        tiles::fail "tiles::array: parameter pattern has [string length $letters] units, not rows x columns = [expr {$rows * $columns}]"
    }
    set counts {}
    foreach letter [split $letters {}] {
        dict incr counts $letter
    }
    set devices [lsort [lsearch -all -inline -not -exact [dict keys $counts] D]]
    if {![llength $devices]} {
        tiles::fail "tiles::array: parameter pattern holds no device, only dummies"
    }
    if {$style eq "centroid"} {
        foreach letter $devices {
            if {[dict get $counts $letter] % 2} {
                tiles::fail "tiles::array: device $letter has [dict get $counts $letter] units; the centroid style needs an even count"
            }
        }
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [split [string range $letters [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] {}]
    }
    return [list $result $devices]
}

proc tiles::array {spec} {
    set p [params tiles::array $spec $array::schema]
    dict with p {}
    lassign [array::parse $pattern $rows $columns $style] grid devices
    if {$dnwell && ($type ne "n" || !$ring)} {
        fail "tiles::array: parameter dnwell needs an NMOS array with its ring"
    }
    if {$bulk eq "s" && !$common} {
        fail "tiles::array: parameter bulk = s ties the ring to the common source, so it needs common = 1"
    }

    set ports {}
    foreach letter $devices {
        set lower [string tolower $letter]
        lappend ports d$lower g$lower
        if {!$common} {
            lappend ports s$lower
        }
    }
    if {$common} {
        lappend ports s
    }
    if {$bulk eq "b"} {
        lappend ports b
    }
    if {$dnwell} {
        lappend ports w
    }

    # units, each letter on its own nets or on the common source; dummies
    # on the bulk
    set rowlist {}
    foreach letters $grid {
        set units {}
        foreach letter $letters {
            set lower [string tolower $letter]
            if {$letter eq "D"} {
                lappend units [dict create name D gate $bulk drain $bulk source $bulk fingers $fingers]
            } else {
                set source [expr {$common ? "s" : "s$lower"}]
                lappend units [dict create name $letter gate g$lower drain d$lower source $source fingers $fingers]
            }
        }
        lappend rowlist [dict create w $w l $l units $units]
    }
    set groups [list [dict create type $type bulk $bulk tie [expr {$bulk eq "s"}] rows $rowlist]]

    build $name array $ports {
        set drawn [units::draw $groups [lsearch -all -inline -not -exact $ports w] [expr {$ring ? $ring_width : 0}] tiles::array]
        if {$dnwell} {
            lassign [dict get [lindex [dict get $drawn rings] 0] inner] x1 y1 x2 y2
            array::isolate [list [expr {$x1 - $ring_width}] [expr {$y1 - $ring_width}] \
                [expr {$x2 + $ring_width}] [expr {$y2 + $ring_width}]] $ring_width
        }
        property tile_style $style
        property tile_bulk $bulk
        property tile_pattern [join [lmap letters $grid {join $letters {}}] " "]
        property tile_rows $rows
        property tile_columns $columns
        property tile_fingers $fingers
    }
    return [finish $name array [subckt $name $ports [units::netlist [dict get $drawn fingers]]]]
}
