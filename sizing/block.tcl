# Study netlist of the DO-OTA

# The block as the plan draws it, from the sizes dict: the bias cell fed
# from ibias, the input cell, the two NMOS regulated-cascode mirrors that
# take the NV sides (out: the ratio-B pull-down, out2: the 1:1 copy) and the
# two PMOS low-voltage cascode pull-ups fed by the 1:1 copies. Each group is
# one device line with its units as fingers; the schematic repeats the
# instances.

namespace eval block {}

# NMOS regulated-cascode mirror with a second output, units as in the tile
# generator: two input units, two units a ratio step
proc block::nmirror {name sizes} {
    set mirror [dict get $sizes nmirror]
    set ratio [dict get $sizes ratio]
    dict with mirror {}
    set lines [list ".subckt $name in out out2 vc vb va s"]
    lappend lines [cell::device I xin in s s n $w $l 2]
    lappend lines [cell::device J in vc xin s n $cw $cl 2]
    foreach {output x gate amp units} [list out xout g a [expr {2 * $ratio}] out2 xout2 g2 b 2] {
        lappend lines [cell::device O$output $x in s s n $w $l $units]
        lappend lines [cell::device C$output $output $gate $x s n $cw $cl $units]

        # regulating amplifier: PMOS pair on X_in and X_out, NMOS mirror load
        lappend lines [cell::device T$amp t$amp vb va va p [dict get $sizes bias p_w] [dict get $sizes bias p_l] $amp_tail_units]
        lappend lines [cell::device A$amp m$amp xin t$amp va p $aw $al 2]
        lappend lines [cell::device B$amp $gate $x t$amp va p $aw $al 2]
        lappend lines [cell::device K$amp m$amp m$amp s s n $load_w $load_l 2]
        lappend lines [cell::device L$amp $gate m$amp s s n $load_w $load_l 2]

        # gate capacitance on out2's amplifier output, which drives a
        # cascode B times smaller than out's (loop-gain study, sizing step 8)
        if {$output eq "out2" && $comp_units > 0} {
            lappend lines [cell::device Q$amp s $gate s s n $cw $cl $comp_units]
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# PMOS low-voltage cascode mirror; the input cascode has a size of its own
proc block::pmirror {name sizes} {
    set mirror [dict get $sizes pmirror]
    set ratio [dict get $sizes ratio]
    dict with mirror {}
    set lines [list ".subckt $name in out vc s"]
    lappend lines [cell::device I xin in s s p $w $l 2]
    lappend lines [cell::device J in vc xin s p $jw $jl 2]
    lappend lines [cell::device O xout in s s p $w $l [expr {2 * $ratio}]]
    lappend lines [cell::device C out vc xout s p $cw $cl [expr {2 * $ratio}]]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Bias cell: the references of cell::bias, and the feed and diode of each
# cascode gate net vcn and vcp
proc block::bias {name sizes} {
    set bias [dict get $sizes bias]
    dict with bias {}
    set lines [list ".subckt $name vdd vss ibias pb vcn vcp"]
    lappend lines {*}[cell::bias $sizes "" ibias pb vss]

    # cascode gates
    lappend lines [cell::device U vcn pb vdd vdd p $p_w $p_l $vcn_units]
    lappend lines [cell::device V vcn vcn vss vss n $vcn_w $vcn_l 1]
    lappend lines [cell::device W vcp ibias vss vss n $n_w $n_l $vcp_units]
    lappend lines [cell::device Y vcp vcp vdd vdd p $vcp_w $vcp_l 1]
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Subcircuits nvcell (or convcell, given the conventional pair), bias, nrgc,
# pcas and dota_study (ports vdd vss inp inn outp outn ibias). The input
# cell's NMOS bias net nb is ibias, the reference diode's gate.
proc block::netlist {sizes {wide ""} {pair ""}} {
    if {$pair eq ""} {
        set input [cell::subckt $sizes $wide]
        set cell nvcell
    } else {
        set input [cell::conventional $sizes $pair]
        set cell convcell
    }
    set lines [list $input [block::bias bias $sizes] [block::nmirror nrgc $sizes] [block::pmirror pcas $sizes]]
    lappend lines ".subckt dota_study vdd vss inp inn outp outn ibias"
    lappend lines "Xbias vdd vss ibias pb vcn vcp bias"

    # signal path
    lappend lines "Xcell vdd vss inp inn side1 side2 ibias pb $cell"
    lappend lines "Xn1 side1 outp copy1 vcn pb vdd vss nrgc"
    lappend lines "Xn2 side2 outn copy2 vcn pb vdd vss nrgc"
    lappend lines "Xp1 copy2 outp vcp vdd pcas"
    lappend lines "Xp2 copy1 outn vcp vdd pcas"
    lappend lines ".ends dota_study"
    return [join $lines \n]
}

# Devices of the study block: label, instance path and type
proc block::devices {} {
    set devices {}
    foreach {label type} {R n Q n P p U p V n W n Y p} {
        lappend devices [list $label x1.xbias.x[string tolower $label] $type]
    }
    foreach {label type} {Fp n Fn n Sp n Sn n Ta p Tb p M1 p M2 p M3 p M4 p} {
        lappend devices [list cell.$label x1.xcell.x[string tolower $label] $type]
    }
    foreach mirror {n1 n2} {
        foreach {label type} {I n J n Oout n Cout n Oout2 n Cout2 n Ta p Aa p Ba p Ka n La n Tb p Ab p Bb p Kb n Lb n} {
            lappend devices [list $mirror.$label x1.x$mirror.x[string tolower $label] $type]
        }
    }
    foreach mirror {p1 p2} {
        foreach {label type} {I p J p O p C p} {
            lappend devices [list $mirror.$label x1.x$mirror.x[string tolower $label] $type]
        }
    }
    return $devices
}

# Nodes whose voltages the budget tables read
proc block::nodes {} {
    return {x1.xcell.fp x1.xcell.fn x1.xcell.ta x1.xcell.tb x1.side1 x1.side2 x1.pb x1.vcn x1.vcp ibias
        x1.xn1.xin x1.xn1.xout x1.xn1.xout2 x1.xn1.g x1.xn1.g2 x1.xn1.ta x1.xn2.xin x1.xn2.xout x1.xn2.g
        x1.xp1.xin x1.xp1.xout x1.copy1 x1.copy2 outp outn}
}

# Bench sources of one study block X1 in a drive: supply, vref, the
# differential input d, the bias current and 0 V sources holding the
# outputs at vref
proc block::sources {sizes drive} {
    lassign [dict get $bench::drives $drive] gp gn
    return [list "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]" "Vd d 0 0" \
        "Ep inp cm d 0 $gp" "En inn cm d 0 $gn" "Iref vdd ibias [dict get $sizes ibias]" \
        "Vop outp cm 0" "Von outn cm 0" "X1 vdd 0 inp inn outp outn ibias dota_study"]
}

# Operating points of the block with outputs held at vref, at a list of
# differential inputs in one drive; prints lines
#   point K device LABEL id I vds V vdsat V vgs V
#   point K node NAME V
#   point K supply I
proc block::op {sizes corner drive points {wide ""}} {
    set lines [list [bench::head "DO-OTA study operating points" $corner] [block::netlist $sizes $wide]]
    lappend lines {*}[block::sources $sizes $drive] ".control"
    set index 0
    foreach point $points {
        lappend lines "alter Vd dc = $point" "op"
        foreach device [block::devices] {
            lassign $device label path type
            set full "@m.$path.m[cell::model $type]"
            lappend lines "let id = abs($full\[id\])" "let vds = abs($full\[vds\])" \
                "let vdsat = abs($full\[vdsat\])" "let vgs = abs($full\[vgs\])" \
                "echo point $index device $label id \$&id vds \$&vds vdsat \$&vdsat vgs \$&vgs"
        }
        foreach node [block::nodes] {
            lappend lines "let node = v($node)" "echo point $index node $node \$&node"
        }
        lappend lines "let supply = -i(Vdd)" "echo point $index supply \$&supply"
        lappend lines "let outputs = i(Vop)" "echo point $index outp \$&outputs"
        lappend lines "let outputs = i(Von)" "echo point $index outn \$&outputs"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Parse an op run's output: dict point -> {devices {label {id vds vdsat vgs}}
# nodes {name v} supply I outp I outn I}
proc block::parse {path} {
    if {[catch {chord::lines $path point} lines]} {
        error "block: $lines"
    }
    set points {}
    foreach line $lines {
        if {[regexp {^point (\d+) device (\S+) id (\S+) vds (\S+) vdsat (\S+) vgs (\S+)$} $line -> point label id vds vdsat vgs]} {
            set values [list $id $vds $vdsat $vgs]
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "block: '$value' is not a number in: $line"
                }
            }
            dict set points $point devices $label [dict create id $id vds $vds vdsat $vdsat vgs $vgs]
        } elseif {[regexp {^point (\d+) node (\S+) (\S+)$} $line -> point name value] && [string is double -strict $value]} {
            dict set points $point nodes $name $value
        } elseif {[regexp {^point (\d+) (supply|outp|outn) (\S+)$} $line -> point name value] && [string is double -strict $value]} {
            dict set points $point $name $value
        } else {
            error "block: unparsed line: $line"
        }
    }
    if {[dict size $points] == 0} {
        error "block: no operating point in $path"
    }
    set expected [llength [block::devices]]
    dict for {point data} $points {
        if {![dict exists $data devices] || [dict size [dict get $data devices]] != $expected} {
            error "block: point $point of $path lacks device lines"
        }
        if {![dict exists $data supply]} {
            error "block: point $point of $path has no supply line"
        }
    }
    return $points
}

# Branch currents drawn from vdd at one parsed operating point, their sum
# and the supply current that ngspice reports
proc block::branches {point} {
    set devices [dict get $point devices]
    set groups {
        reference {R}
        bias {P U Y}
        followers {cell.Fp cell.Fn}
        tails {cell.Ta cell.Tb}
        amplifiers {n1.Ta n1.Tb n2.Ta n2.Tb}
        copies {p1.I p2.I}
        outputs {p1.O p2.O}
    }
    set sum {}
    set total 0.0
    dict for {name labels} $groups {
        set current 0.0
        foreach label $labels {
            set current [expr {$current + [dict get $devices $label id]}]
        }
        dict set sum $name $current
        set total [expr {$total + $current}]
    }
    dict set sum total $total
    dict set sum supply [dict get $point supply]
    return $sum
}
