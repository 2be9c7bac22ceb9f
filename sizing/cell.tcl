# Study netlists of the input cell

# The cell of the block's input: two NMOS followers, each with its body on
# its source (its own p-well in a deep n-well), their sinks, the PMOS NV
# cell with one tail device a pair. Sinks and tails are units of the bias
# devices, so their currents are set by unit counts against ibias.

namespace eval cell {}

# Kit model of a device type
proc cell::model {type} {
    return [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
}

# Device line: kit device with total width units * w as fingers
proc cell::device {name drain gate source body type w l {units 1}} {
    set width [expr {$units * $w}]
    return [format "X%s %s %s %s %s %s W=%.4g L=%.4g nf=%d" $name $drain $gate $source $body [cell::model $type] $width $l $units]
}

# The four NV devices on gate nets gate1 (inp side) and gate2, tail nodes ta
# and tb, drains side1 and side2; wide is the wide devices' unit count
proc cell::pairs {sizes gate1 gate2 side1 side2 wide} {
    set nv [dict get $sizes nv]
    set w [dict get $nv unit_w]
    set l [dict get $nv unit_l]
    set body_a [expr {[dict get $nv well] eq "tail" ? "ta" : "vdd"}]
    set body_b [expr {[dict get $nv well] eq "tail" ? "tb" : "vdd"}]

    # pair a: M1 narrow on inp, M3 wide on inn; pair b: M4 wide on inp, M2 narrow on inn
    return [list [cell::device M1 $side1 $gate1 ta $body_a p $w $l 2] \
        [cell::device M3 $side2 $gate2 ta $body_a p $w $l $wide] \
        [cell::device M4 $side1 $gate1 tb $body_b p $w $l $wide] \
        [cell::device M2 $side2 $gate2 tb $body_b p $w $l 2]]
}

# Bias references from ibias: the NMOS diode, the NMOS feeder and the PMOS
# diode that the tails copy, with device names ending in tag
proc cell::bias {sizes tag ibias pb vss} {
    set bias [dict get $sizes bias]
    dict with bias {}
    return [list [cell::device R$tag $ibias $ibias $vss $vss n $n_w $n_l $reference_units] \
        [cell::device Q$tag $pb $ibias $vss $vss n $n_w $n_l $pfeed_units] \
        [cell::device P$tag $pb $pb vdd vdd p $p_w $p_l $pdiode_units]]
}

# Followers, each with its body on its source, and their sinks, from the
# NMOS bias net nb
proc cell::followers {sizes} {
    set follower [dict get $sizes follower]
    set lines {}
    foreach {side input} {p inp n inn} {
        lappend lines [cell::device F$side vdd $input f$side f$side n \
            [dict get $follower w] [dict get $follower l] [dict get $follower units]]
        lappend lines [cell::device S$side f$side nb vss vss n \
            [dict get $sizes bias n_w] [dict get $sizes bias n_l] [dict get $follower sink_units]]
    }
    return $lines
}

# Subcircuit nvcell: ports vdd vss inp inn side1 side2 nb pb
# sizes is the block's sizes dict; wide overrides the wide devices' unit
# count (the ratio-1 variant gives 2)
proc cell::subckt {sizes {wide ""}} {
    set nv [dict get $sizes nv]
    if {$wide eq ""} {
        set wide [expr {2 * [dict get $nv n]}]
    }
    set lines [list ".subckt nvcell vdd vss inp inn side1 side2 nb pb"]

    lappend lines {*}[cell::followers $sizes]

    # tails
    foreach pair {a b} {
        lappend lines [cell::device T$pair t$pair pb vdd vdd p \
            [dict get $sizes bias p_w] [dict get $sizes bias p_l] [dict get $nv tail_units]]
    }

    lappend lines {*}[cell::pairs $sizes fp fn side1 side2 $wide] ".ends nvcell"
    return [join $lines \n]
}

# Subcircuit convcell, the conventional-pair reference with the ports of
# nvcell: the same followers and sinks, one PMOS pair of units on a tail of
# both NV tails' units, so that each side carries I_T at balance
proc cell::conventional {sizes pair} {
    set nv [dict get $sizes nv]
    set lines [list ".subckt convcell vdd vss inp inn side1 side2 nb pb"]

    lappend lines {*}[cell::followers $sizes]

    # tail and pair
    set body [expr {[dict get $nv well] eq "tail" ? "t" : "vdd"}]
    lappend lines [cell::device T t pb vdd vdd p [dict get $sizes bias p_w] [dict get $sizes bias p_l] \
        [expr {2 * [dict get $nv tail_units]}]]
    dict with pair {}
    lappend lines [cell::device M1 side1 fp t $body p $w $l $units]
    lappend lines [cell::device M2 side2 fn t $body p $w $l $units]
    lappend lines ".ends convcell"
    return [join $lines \n]
}
