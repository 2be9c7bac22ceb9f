# Differential pairs

namespace eval tiles::pair {
    variable schema {
        name       name   {}                         -
        type       choice {n p}                      -
        w          um     0.42                       -
        l          um     0.15                       -
        fingers    count  1                          -
        style      choice {interdigitated centroid}  interdigitated
        dummies    count  0                          1
        ring       flag   {}                         1
        ring_width um     0.34                       0.34
    }
    variable ports {da db ga gb s b}
    variable clearance 300
}

# Finger order and the net of every column. Fingers of one device sit in
# drain-sharing pairs; a device with a lone finger has its drain at an end
# of the row. The order holds a and b, and d for a dummy inside the row.
#
# The centroid style draws A, the pairs BB AA ... BB, then A. Every source
# column lies between an A and a B finger, so both devices see the same
# source resistance. A's two fingers at the ends have drain columns of their
# own, while each pair shares one, whose contact carries twice the current.
# So pairs at the centre are split by a dummy on their drain net until both
# devices have as many lone drains: the middle pair when it is B's, else the
# middle pair and the two B pairs beside it. In the plain order a PMOS pair
# at w 1 um, l 0.15 um, two fingers a device, read 43 uV of offset after
# extraction at tt in the pair bench, and 0.05 uV split.
proc tiles::pair::order {style fingers} {
    set order {}
    if {$style eq "centroid"} {
        if {$fingers % 2} {
            tiles::fail "tiles::pair: parameter fingers = $fingers must be even for the centroid style"
        }
        set middle [expr {($fingers - 2) / 2}]
        set split [expr {$middle % 2 ? [list [expr {$middle - 1}] $middle [expr {$middle + 1}]] : $middle}]
        lappend order a
        for {set index 0} {$index < $fingers - 1} {incr index} {
            set device [expr {$index % 2 ? "a" : "b"}]
            if {$index in $split} {
                lappend order $device d $device
            } else {
                lappend order $device $device
            }
        }
        lappend order a
        # columns as if the dummies were not there, then each dummy's
        # right-hand column is a copy of its left-hand one
        set columns [columns [lsearch -all -inline -not -exact $order d] 0]
        foreach at [lsearch -all -exact $order d] {
            set columns [linsert $columns [expr {$at + 1}] [lindex $columns $at]]
        }
        return [list $order $columns]
    }
    if {$fingers % 2 == 0} {
        for {set index 0} {$index < $fingers} {incr index} {
            set device [expr {$index % 2 ? "b" : "a"}]
            lappend order $device $device
        }
        return [list $order [columns $order 1]]
    }
    lappend order a
    for {set index 0} {$index < $fingers - 1} {incr index} {
        set device [expr {$index % 2 ? "a" : "b"}]
        lappend order $device $device
    }
    lappend order b
    return [list $order [columns $order 0]]
}

# Column nets for a finger order without inner dummies
proc tiles::pair::columns {order source_first} {
    set columns {}
    set count [llength $order]
    for {set index 0} {$index <= $count} {incr index} {
        if {($index % 2 == 0) == $source_first} {
            lappend columns s
        } else {
            set finger [expr {$index < $count ? $index : $index - 1}]
            lappend columns d[lindex $order $finger]
        }
    }
    return $columns
}

proc tiles::pair {spec} {
    set p [params tiles::pair $spec $pair::schema]
    dict with p {}
    lassign [pair::order $style $fingers] order columns

    # fingers, with dummies tied to the columns they sit between
    set row {}
    foreach device $order column [lrange $columns 0 end-1] {
        if {$device eq "d"} {
            lappend row [dict create gate $column dummy 1]
        } else {
            lappend row [dict create gate g$device dummy 0]
        }
    }
    set left [lindex $columns 0]
    set right [lindex $columns end]
    for {set index 0} {$index < $dummies} {incr index} {
        set row [linsert $row 0 [dict create gate $left dummy 1]]
        lappend row [dict create gate $right dummy 1]
        set columns [linsert $columns 0 $left]
        lappend columns $right
    }

    build $name pair $pair::ports {
        set drawn [mos::row $type $w $l 0 $row $columns {s da db} {ga gb}]
        set box [dict get $drawn box]
        foreach net {s da db} {
            port $net metal2 {*}[mos::rail_box $box $w {s da db} $net]
        }
        foreach net {ga gb} {
            port $net metal1 {*}[mos::row_box [dict get $drawn gate_rows] {ga gb} $net]
        }
        lassign $box x1 y1 x2 y2
        set inner [list [expr {$x1 - $pair::clearance}] [expr {$y1 - $pair::clearance}] \
            [expr {$x2 + $pair::clearance}] [expr {$y2 + $pair::clearance}]]
        if {$ring} {
            ring::draw [expr {$type eq "n" ? "p" : "n"}] $inner $ring_width m1 b
            reach::check tiles::pair w [um $w] $type [list $x1 0 $x2 $w] $inner $ring_width
        } elseif {$type eq "p"} {
            paint nwell {*}$inner
        }
    }

    # netlist: one line a finger, dummies included
    set lines {}
    set counts {a 0 b 0 d 0}
    foreach device [dict get $drawn devices] {
        lassign $device drain gate source dummy
        set kind [expr {$dummy ? "d" : [string index $gate 1]}]
        dict incr counts $kind
        set instance [string toupper $kind][dict get $counts $kind]
        lappend lines [device $instance $drain $gate $source b $type $w $l]
    }
    return [finish $name pair [subckt $name $pair::ports $lines]]
}
