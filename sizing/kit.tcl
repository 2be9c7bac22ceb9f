# Single-device sweeps of the kit

# One deck a corner holds an nfet_01v8 and a pfet_01v8 of W 2 um at each
# length, all driven from one gate sweep at |Vds| = 0.5 V with the body on
# the source. Densities are Id L / W in A, so a device of any width and the
# same length reads the same curve.

namespace eval kit {
    variable lengths {0.5 1 2 4 8}
    variable width 2
    variable curves
}

proc kit::deck {corner} {
    variable lengths
    variable width
    set lines [list [bench::head "kit device sweep" $corner]]
    lappend lines "Vg g 0 0" "Egp gp 0 g 0 -1" "Vdn dn 0 0.5" "Vdp dp 0 -0.5"
    set vectors {}
    set index 0
    foreach l $lengths {
        lappend lines "Vn$index dn dn$index 0" [cell::device N$index dn$index g 0 0 n $width $l]
        lappend lines "Vp$index dp$index dp 0" [cell::device P$index dp$index gp 0 0 p $width $l]
        lappend vectors "i(Vn$index)" "i(Vp$index)"
        incr index
    }
    lappend lines ".control" "dc Vg 0 1.8 0.005" "wrdata devices.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]
}

# Read one corner's sweep into kit::curves(corner,type,l) = {vgs id}
proc kit::load {name path} {
    variable lengths
    variable width
    variable curves
    set rows [chord::rows $path [expr {4 * [llength $lengths]}]]
    foreach l $lengths {
        set curves($name,n,$l) {{} {}}
        set curves($name,p,$l) {{} {}}
    }
    foreach fields $rows {
        set vgs [lindex $fields 0]
        set column 1
        foreach l $lengths {
            foreach type {n p} {
                set id [expr {abs([lindex $fields $column]) * $l / $width}]
                lassign $curves($name,$type,$l) vs ids
                set curves($name,$type,$l) [list [lappend vs $vgs] [lappend ids $id]]
                incr column 2
            }
        }
    }
}

# Vgs and gm/Id at a density (Id L / W) by interpolation in log density
proc kit::at {name type l density} {
    variable curves
    if {![info exists curves($name,$type,$l)]} {
        error "kit: no $type curve of L $l at $name"
    }
    lassign $curves($name,$type,$l) vs ids
    set last [expr {[llength $ids] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        set low [lindex $ids $index]
        set high [lindex $ids $index+1]
        if {$low > 0 && $low <= $density && $high > $density} {
            set fraction [expr {log($density / $low) / log($high / $low)}]
            set vgs [expr {[lindex $vs $index] + $fraction * ([lindex $vs $index+1] - [lindex $vs $index])}]
            set ratio_low [kit::ratio $vs $ids $index]
            set ratio_high [kit::ratio $vs $ids [expr {$index + 1}]]
            set ratio [expr {$ratio_low + $fraction * ($ratio_high - $ratio_low)}]
            return [list $vgs $ratio]
        }
    }
    error "kit: density $density A is outside the $type sweep of L $l at $name"
}

# gm/Id from the central difference at one sweep point
proc kit::ratio {vs ids index} {
    set gm [expr {([lindex $ids $index+1] - [lindex $ids $index-1]) / ([lindex $vs $index+1] - [lindex $vs $index-1])}]
    return [expr {$gm / [lindex $ids $index]}]
}

# Peak gm/Id of a curve, the weak-inversion ceiling
proc kit::peak {name type l} {
    variable curves
    lassign $curves($name,$type,$l) vs ids
    set best 0.0
    for {set index 1} {$index < [llength $ids] - 1} {incr index} {
        if {[lindex $ids $index] > 1e-13} {
            set best [expr {max($best, [kit::ratio $vs $ids $index])}]
        }
    }
    return $best
}

# Density (Id L / W) at which a curve reaches a gate voltage, the inverse
# of kit::at, by interpolation in log density
proc kit::density {name type l voltage} {
    variable curves
    if {![info exists curves($name,$type,$l)]} {
        error "kit: no $type curve of L $l at $name"
    }
    lassign $curves($name,$type,$l) voltages currents
    for {set index 0} {$index < [llength $voltages] - 1} {incr index} {
        set low [lindex $voltages $index]
        set high [lindex $voltages $index+1]
        if {$low <= $voltage && $high > $voltage && [lindex $currents $index] > 0} {
            set fraction [expr {($voltage - $low) / ($high - $low)}]
            return [expr {exp(log([lindex $currents $index]) + $fraction * (log([lindex $currents $index+1]) - log([lindex $currents $index])))}]
        }
    }
    error "kit: no $type density of L $l gives $voltage V at $name"
}

# Gm of the block from gm/Id (finding R1): A_f B 4n/(n+1)^2 I_T gm/Id, with
# A_f = 0.95 and gm/Id of the narrow device at its density at balance.
# Returns the block's Gm, the cell's, gm/Id and the density.
proc kit::block_gm {sizes corner} {
    set n [dict get $sizes nv n]
    set tail [dict get [sizes::currents $sizes] tail]
    set density [expr {$tail / ($n + 1.0) / 2.0 * [dict get $sizes nv unit_l] / [dict get $sizes nv unit_w]}]
    set gmid [lindex [kit::at $corner p [dict get $sizes nv unit_l] $density] 1]
    set cell [expr {0.95 * 4.0 * $n / (($n + 1.0) ** 2) * $tail * $gmid}]
    return [list [expr {[dict get $sizes ratio] * $cell}] $cell $gmid $density]
}
