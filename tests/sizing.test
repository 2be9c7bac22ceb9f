# Sizing code tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {spice nv chord cell benches kit block sizes headroom} {
    source [file join $root sizing $part.tcl]
}
set cases [file join $root tests cases sizing]
set run [file join $root build tests sizing]
file delete -force $run
file mkdir $run
set spice::root $run
set spice::jobs 1
set sizes [sizes::read [file join $cases block.sizes]]

# Write an operating-point output with every device of the block; values
# is a dict label -> {id vds vdsat vgs}, others get a default
proc op_output {path points {skip {}} {extra {}}} {
    set lines {}
    set index 0
    foreach values $points {
        foreach device [block::devices] {
            set label [lindex $device 0]
            if {$label eq $skip} {
                continue
            }
            lassign {1e-06 0.5 0.1 0.7} id vds vdsat vgs
            if {[dict exists $values $label]} {
                lassign [dict get $values $label] id vds vdsat vgs
            }
            lappend lines "point $index device $label id $id vds $vds vdsat $vdsat vgs $vgs"
        }
        foreach node [block::nodes] {
            lappend lines "point $index node $node 0.3"
        }
        lappend lines "point $index supply 7.2e-05" "point $index outp 1e-09" "point $index outn -1e-09"
        incr index
    }
    set handle [open $path w]
    puts $handle [join [concat $lines $extra] \n]
    close $handle
    return $path
}

# Sizes file
test sizes-hand-sum {the design budget equals the hand sum of 72 uA} -body {
    # 2 reference + (1 + 0.5 + 0.5) bias + 2 x 1.5 followers + 2 x 4.5 tails
    # + 4 x 0.5 amplifiers + 2 x 4.5 copies + 2 x 5 x 4.5 outputs
    set budget [sizes::budget $sizes]
    list [format %.3f [expr {[dict get $budget total] * 1e6}]] [format %.3f [expr {[dict get $budget outputs] * 1e6}]]
} -result {72.000 45.000}
test sizes-missing {a missing sizes file fails} -body {
    sizes::read [file join $cases nothing.sizes]
} -returnCodes error -match glob -result {*no sizes file*}
test sizes-garbled {a count that is not a number fails} -body {
    sizes::read [file join $cases garbled.sizes]
} -returnCodes error -match glob -result {*tail_units is 'nine', not a number*}
test sizes-missing-key {a sizes file without vcp_l fails} -body {
    sizes::read [file join $cases missing_key.sizes]
} -returnCodes error -match glob -result {*has no bias vcp_l*}
test sizes-bad-well {an n-well on neither tail nor vdd fails} -body {
    sizes::read [file join $cases bad_well.sizes]
} -returnCodes error -match glob -result {*tail or vdd*}
test sizes-not-dict {a file that is not a dict fails} -body {
    sizes::read [file join $cases not_dict.sizes]
} -returnCodes error -match glob -result {*not a Tcl dict*}
test sizes-garbled-scalar {a vref that is not a number fails} -body {
    set path [file join $run scalar.sizes]
    set handle [open $path w]
    puts $handle [dict replace $sizes vref 0.8x]
    close $handle
    sizes::read $path
} -returnCodes error -match glob -result {*vref is '0.8x', not a number*}
test sizes-round-trip {a written sizes file reads back equal} -body {
    set path [file join $run round.sizes]
    sizes::write $path $sizes {{a test note}}
    expr {[sizes::read $path] eq $sizes}
} -result 1

# Even unit counts: the test sizes have 9 tail and 3 sink units
proc even {changes} {
    set trial $::sizes
    foreach {key value} $changes {
        dict set trial {*}$key $value
    }
    return [sizes::even_units $trial]
}
proc counts {trial} {
    set result {}
    foreach key {{bias p_w} {nv tail_units} {bias pdiode_units} {bias vcn_units} {nmirror amp_tail_units}
                 {bias n_w} {follower sink_units} {bias reference_units} {bias pfeed_units} {bias vcp_units}} {
        lappend result [dict get $trial {*}$key]
    }
    return $result
}
test even-both-odd {odd tails and sinks halve both units and double every count} -body {
    lassign [even {}] trial split
    list $split [counts $trial]
} -result {{p n} {2.5 18 4 2 2 2.5 6 8 4 2}}
test even-both-even {even tails and sinks leave the sizes alone} -body {
    lassign [even {{nv tail_units} 10 {follower sink_units} 4}] trial split
    list $split [counts $trial]
} -result {{} {5 10 2 1 1 5 4 4 2 1}}
test even-p-only {odd tails with even sinks split the PMOS unit alone} -body {
    lassign [even {{follower sink_units} 4}] trial split
    list $split [counts $trial]
} -result {p {2.5 18 4 2 2 5 4 4 2 1}}
test even-n-only {odd sinks with even tails split the NMOS unit alone} -body {
    lassign [even {{nv tail_units} 10}] trial split
    list $split [counts $trial]
} -result {n {5 10 2 1 1 2.5 6 8 4 2}}
test even-currents {every branch keeps its current} -body {
    lassign [even {}] trial
    set before [sizes::budget $sizes]
    set after [sizes::budget $trial]
    set moved {}
    dict for {name value} $before {
        if {abs([dict get $after $name] - $value) > 1e-15} {
            lappend moved $name
        }
    }
    list $moved [format %.3f [expr {[dict get $after tails] * 1e6}]]
} -result {{} 9.000}
test even-min-width {a unit of W 0.84 um halves to the kit's 0.42 um} -body {
    lindex [counts [lindex [even {{bias p_w} 0.84}] 0]] 0
} -result 0.42
test even-under-min {a unit of W 0.83 um cannot be halved} -body {
    even {{bias p_w} 0.83}
} -returnCodes error -match glob -result {*p bias unit of W 0.83 um cannot be halved*under the kit's 0.42 um*}
test even-on-grid {a unit of W 0.86 um halves to 0.43 um} -body {
    lindex [counts [lindex [even {{bias n_w} 0.86}] 0]] 5
} -result 0.43
test even-off-grid {a unit of W 0.85 um would halve off the 10 nm grid} -body {
    even {{bias n_w} 0.85}
} -returnCodes error -match glob -result {*n bias unit of W 0.85 um*off the 10 nm grid*}
test even-one-unit {a count of one unit is doubled} -body {
    lassign [even {}] trial
    dict get $trial bias vcp_units
} -result 2
test even-no-unit {a count of no unit fails} -body {
    even {{bias vcp_units} 0}
} -returnCodes error -match glob -result {*bias vcp_units is '0', not a count of one unit or more*}
test even-fraction {a count of 7.5 units fails} -body {
    even {{nv tail_units} 7.5}
} -returnCodes error -match glob -result {*nv tail_units is '7.5', not a count*}
test even-garbled {a garbled sink count fails} -body {
    even {{follower sink_units} three}
} -returnCodes error -match glob -result {*follower sink_units is 'three'*}
test even-garbled-width {a garbled unit width fails} -body {
    even {{bias p_w} 2.5x}
} -returnCodes error -match glob -result {*bias p_w is '2.5x', not a positive width*}
test even-missing {sizes without the PMOS diode count fail} -body {
    set trial $sizes
    dict unset trial bias pdiode_units
    sizes::even_units $trial
} -returnCodes error -match glob -result {*no bias pdiode_units*}

# Operating-point reader
test parse-good {a full output parses with every device} -body {
    set points [block::parse [op_output [file join $run good.out] {{} {}}]]
    list [dict size $points] [dict size [dict get $points 0 devices]] [dict get $points 1 supply]
} -result [list 2 [llength [block::devices]] 7.2e-05]
test parse-missing-file {a missing output fails} -body {
    block::parse [file join $run none.out]
} -returnCodes error -match glob -result {*no operating-point output*}
test parse-missing-device {an output without one device's line fails} -body {
    block::parse [op_output [file join $run cut.out] {{}} cell.M3]
} -returnCodes error -match glob -result {*lacks device lines*}
test parse-garbled-number {a garbled number fails} -body {
    block::parse [op_output [file join $run garbled.out] {{cell.M1 {1e-06 0.5 abc 0.7}}}]
} -returnCodes error -match glob -result {*'abc' is not a number*}
test parse-unparsed {a point line of unknown form fails} -body {
    block::parse [op_output [file join $run unparsed.out] {{}} {} {"point 0 device cell.M1 id"}]
} -returnCodes error -match glob -result {*unparsed line*}
test parse-empty {an output with no point fails} -body {
    set path [file join $run empty.out]
    close [open $path w]
    block::parse $path
} -returnCodes error -match glob -result {*no operating point*}

# Device sweeps: every curve of length L is Id = 1e-7 A exp((Vgs - 0.5 V) /
# 50 mV) / L at W 2 um, in 5 mV steps as the kit sweep, so Id L / W =
# 5e-8 A exp(...) and gm/Id is 20 /V; the central difference reads it
# sinh(0.1) / 0.1 high, 0.17%
proc device_file {path {garble {}} {drop 0}} {
    set rows {}
    for {set step 0} {$step <= 200} {incr step} {
        set vgs [expr {$step * 0.005}]
        set row {}
        foreach l $kit::lengths {
            foreach sign {1 -1} {
                lappend row $vgs [format %.6e [expr {$sign * 1e-7 * exp(($vgs - 0.5) / 0.05) * $kit::width / 2.0 / $l}]]
            }
        }
        if {$step == 7 && $garble ne ""} {
            lset row 3 $garble
        }
        if {$step == 9 && $drop} {
            set row [lrange $row 0 end-2]
        }
        lappend rows [join $row " "]
    }
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
    return $path
}
test kit-at {Vgs and gm/Id at a density read back from the curve} -body {
    kit::load synthetic [device_file [file join $run devices.txt]]
    lassign [kit::at synthetic p 1 5e-8] vgs ratio
    list [format %.4f $vgs] [expr {abs($ratio / 20.0 - 1) < 0.002}]
} -result {0.5000 1}
test kit-density {the density at a gate voltage is the inverse of kit::at} -body {
    kit::load synthetic [device_file [file join $run devices.txt]]
    format %.4e [kit::density synthetic n 2 0.6]
} -result [format %.4e [expr {5e-8 * exp(2.0)}]]
test kit-above {a density above the sweep fails} -body {
    kit::load synthetic [device_file [file join $run devices.txt]]
    kit::at synthetic n 1 1.0
} -returnCodes error -match glob -result {*outside the n sweep of L 1*}
test kit-no-curve {a length that was not swept fails} -body {
    kit::at synthetic n 3 1e-7
} -returnCodes error -match glob -result {*no n curve of L 3*}
test kit-missing {a missing sweep fails} -body {
    kit::load synthetic [file join $run none.txt]
} -returnCodes error -match glob -result {*no sweep data*}
test kit-garbled {a garbled current fails} -body {
    kit::load synthetic [device_file [file join $run garbled.txt] 1.0e-7x]
} -returnCodes error -match glob -result {*'1.0e-7x' is not a number*}
test kit-short-row {a row short of a curve fails} -body {
    kit::load synthetic [device_file [file join $run short.txt] {} 1]
} -returnCodes error -match glob -result {*has 18 columns, 20 expected*}

# Headroom budgets
proc sink_points {change} {
    set rest [dict create devices [dict create cell.Sp {id 1.5e-6} cell.Sn {id 1.5e-6}]]
    set moved [dict create devices [dict create cell.Sp [list id [expr {1.5e-6 * (1 + $change)}]] cell.Sn {id 1.5e-6}]]
    return [dict create 0 $moved 1 $rest 2 $rest]
}
test sink-saturated {a sink whose current moves 4.9% keeps the 0.05 V budget} -body {
    headroom::sink_budget [sink_points -0.049]
} -result 0.05
test sink-leaving {a sink whose current moves 5.1% gets the 0.08 V budget} -body {
    headroom::sink_budget [sink_points -0.051]
} -result 0.08
test sink-leaving-up {a rise of 5.1% counts as well} -body {
    headroom::sink_budget [sink_points 0.051]
} -result 0.08

# Operating points of two corners whose tails differ
proc corner_points {tail} {
    set points {}
    foreach index {0 1 2} {
        set devices {}
        foreach device [block::devices] {
            dict set devices [lindex $device 0] {id 1e-06 vds 0.5 vdsat 0.1 vgs 0.7}
        }
        dict set devices cell.Ta [list id 4.5e-6 vds $tail vdsat 0.06 vgs 1.1]
        dict set devices cell.Sp {id 1.5e-6 vds 0.2 vdsat 0.04 vgs 0.6}
        dict set devices cell.Sn {id 1.5e-6 vds 0.2 vdsat 0.04 vgs 0.6}
        foreach device {M1 M2 M3 M4} {
            dict set devices cell.$device {id 2e-6 vds 0.5 vdsat 0.1 vgs 1.1}
        }
        dict set points $index [dict create devices $devices nodes {x1.xcell.fp 0.25 x1.xcell.fn 0.25}]
    }
    return $points
}
test score-tail-first {the smaller tail Vsd is picked with its corner first} -body {
    lassign [headroom::score $sizes [dict create cold [corner_points 0.09] hot [corner_points 0.3]]] traded all worst
    list [format %.3f $traded] [dict get $worst tail] [dict get $worst tail_at]
} -result {-0.010 0.09 cold}
test score-tail-second {the smaller tail Vsd is picked with its corner second} -body {
    lassign [headroom::score $sizes [dict create hot [corner_points 0.3] cold [corner_points 0.11]]] traded all worst
    list [format %.3f $traded] [dict get $worst tail] [dict get $worst tail_at]
} -result {0.010 0.11 cold}

# Operating points whose follower sinks sit at sp and sn; tails at 0.3 V
proc sink_corner {sp sn} {
    set points [corner_points 0.3]
    foreach index [dict keys $points] {
        dict set points $index devices cell.Sp [list id 1.5e-6 vds $sp vdsat 0.04 vgs 0.6]
        dict set points $index devices cell.Sn [list id 1.5e-6 vds $sn vdsat 0.04 vgs 0.6]
    }
    return $points
}
test score-sink-p {the smaller sink Vds is found on Sp} -body {
    lassign [headroom::score $sizes [dict create cold [sink_corner 0.06 0.2]]] traded all worst
    list [format %.3f $traded] [dict get $worst sink]
} -result {0.010 0.06}
test score-sink-n {the smaller sink Vds is found on Sn} -body {
    lassign [headroom::score $sizes [dict create cold [sink_corner 0.2 0.06]]] traded all worst
    list [format %.3f $traded] [dict get $worst sink]
} -result {0.010 0.06}
test score-sink-first {the smaller sink is picked with its corner first} -body {
    lassign [headroom::score $sizes [dict create fs_cold [sink_corner 0.07 0.2] ss_cold [sink_corner 0.09 0.2]]] traded all worst
    list [format %.3f $traded] [dict get $worst sink] [dict get $worst sink_at]
} -result {0.020 0.07 fs_cold}
test score-sink-second {the smaller sink is picked with its corner second} -body {
    lassign [headroom::score $sizes [dict create ss_cold [sink_corner 0.09 0.2] fs_cold [sink_corner 0.07 0.2]]] traded all worst
    list [format %.3f $traded] [dict get $worst sink] [dict get $worst sink_at]
} -result {0.020 0.07 fs_cold}
test score-sink-under {a held sink 1 mV under its 0.05 V budget gives a traded margin of -1 mV} -body {
    lassign [headroom::score $sizes [dict create cold [sink_corner 0.049 0.2]]] traded
    format %.4f $traded
} -result -0.0010
test score-sink-over {a held sink 1 mV over its 0.05 V budget gives +1 mV} -body {
    lassign [headroom::score $sizes [dict create cold [sink_corner 0.051 0.2]]] traded
    format %.4f $traded
} -result 0.0010
test score-sink-missing {a point without Sn fails} -body {
    set points [sink_corner 0.06 0.2]
    dict unset points 0 devices cell.Sn
    headroom::score $sizes [dict create cold $points]
} -returnCodes error -match glob -result {*cell.Sn*}
test score-sink-garbled {a sink Vds that is not a number fails} -body {
    headroom::score $sizes [dict create cold [sink_corner 0.06 abc]]
} -returnCodes error -match glob -result {*abc*}

# ngspice runner
test spice-bad-deck {a deck that ngspice rejects fails the run and names it} -body {
    spice::run [dict create broken "* broken\nX1 a b nosuchmodel\n.op\n.end"]
} -returnCodes error -match glob -result {*1 of 1 runs failed: broken*}
test spice-good-deck {a plain deck runs and leaves its done mark} -body {
    spice::run [dict create divider "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end"]
    file exists [spice::path divider done]
} -result 1
test spice-unknown-corner {a process corner the kit lacks fails} -body {
    spice::models nokit
} -returnCodes error -match glob -result {*unknown process corner 'nokit'*}

# Branch currents against the hand sum, and Gm from gm/Id against ngspice
test branches-tt {at tt the branches sum to the supply within 0.5% and to the hand sum of 72 uA within 8%} -body {
    puts "sizing.test: block operating point at tt"
    spice::run [dict create branches [block::op $sizes {process tt vdd 1.8 temp 27} balanced {0}]]
    set sum [block::branches [dict get [block::parse [spice::path branches deck.out]] 0]]
    set total [dict get $sum total]
    list [expr {abs($total / [dict get $sum supply] - 1) < 0.005}] [expr {abs($total / 72e-6 - 1) < 0.08}]
} -result {1 1}
test gm-from-gmid {the cell's Gm from gm/Id is within 15% of ngspice's at tt, 27 C} -body {
    puts "sizing.test: device sweep and cell sweep at tt"
    set corner {process tt vdd 1.8 temp 27}
    spice::run [dict create kit_tt [kit::deck $corner] cell_tt [bench::dc $sizes $corner]]
    kit::load tt [spice::path kit_tt devices.txt]
    set predicted [lindex [kit::block_gm $sizes tt] 1]
    lassign [chord::read [spice::path cell_tt transfer.txt] 1] voltages currents
    set measured [dict get [chord::range $voltages $currents] gm]
    puts [format "sizing.test: cell Gm %.1f uA/V from gm/Id, %.1f uA/V from ngspice" [expr {$predicted * 1e6}] [expr {$measured * 1e6}]]
    list [expr {abs($predicted / $measured - 1) < 0.15}] [expr {$measured > 0}]
} -result {1 1}

cleanupTests
