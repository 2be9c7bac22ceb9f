# DO-OTA schematic and operating-point tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {spice chord cell benches sizes block} {
    source [file join $root sizing $part.tcl]
}
source [file join $root study op.tcl]
source [file join $root sizing output.tcl]
source [file join $root xschem schematic.tcl]
source [file join $root sizing reference.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases dota]
set run [file join $root build tests dota]
file delete -force $run
file mkdir $run
set spice::root $run
set spice::jobs 1

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write an op output for a device list; values is a dict base -> {id vds
# vdsat vgs} for the balanced copy of point 0, others get a default
proc op_output {path devices {values {}} {skip ""} {extra {}}} {
    set lines {}
    foreach copy [dict keys $bench::drives] {
        foreach device $devices {
            set base [lindex $device 0]
            if {$base eq $skip} {
                continue
            }
            lassign {1e-06 0.5 0.1 0.7} id vds vdsat vgs
            if {$copy eq "balanced" && [dict exists $values $base]} {
                lassign [dict get $values $base] id vds vdsat vgs
            }
            lappend lines "point 0 copy $copy device $base id $id vds $vds vdsat $vdsat vgs $vgs"
        }
        foreach node [op::nodes] {
            lappend lines "point 0 copy $copy node $node 0.3"
        }
    }
    lappend lines "point 0 supply 2.1e-04"
    return [spit $path "[join [concat $lines $extra] \n]\n"]
}

set pair_devices {{xcell.xmm1 p 2} {xcell.xmm3 p 14}}

# Operating-point reader
test op-parse-good {a full output parses with both devices in each copy} -body {
    set points [op::parse [op_output $run/good.out $pair_devices] $pair_devices]
    list [dict keys [dict get $points 0 copies]] [dict get $points 0 copies inp devices xcell.xmm3 vds]
} -result {{balanced inp inn} 0.5}
test op-parse-missing-file {a missing output fails} -body {
    op::parse $run/nothing.out $pair_devices
} -returnCodes error -match glob -result {*no operating-point output*}
test op-parse-missing-device {an output without one device's line fails} -body {
    op::parse [op_output $run/short.out $pair_devices {} xcell.xmm3] $pair_devices
} -returnCodes error -match glob -result {*lacks xcell.xmm3 in the balanced copy*}
test op-parse-garbled {a garbled ngspice number fails} -body {
    op::parse [op_output $run/garbled.out $pair_devices {xcell.xmm1 {1e-6 0.5 nan 0.7}}] $pair_devices
} -returnCodes error -match glob -result {*'nan' is not a number*}
test op-parse-unparsed {a point line of unknown form fails} -body {
    op::parse [op_output $run/unparsed.out $pair_devices {} "" {{point 0 copy inp vds 0.4}}] $pair_devices
} -returnCodes error -match glob -result {*unparsed line*}
test op-parse-empty {an output with no point fails} -body {
    op::parse [spit $run/empty.out "ngspice ended\n"] $pair_devices
} -returnCodes error -match glob -result {*no operating point*}

# Margins
test op-mark-inside {a margin of 51 mV is not marked} -body {
    op::mark 0.051
} -result 51
test op-mark-outside {a margin of 49 mV is marked} -body {
    op::mark 0.049
} -result {**49**}
test op-margin-second {the smaller margin is found on the second device} -body {
    set values {xcell.xmm1 {1e-6 0.16 0.1 0.7} xcell.xmm3 {1e-6 0.14 0.1 0.7}}
    set margin [dict get [op::margins [op::parse [op_output $run/second.out $pair_devices $values] $pair_devices] $pair_devices] nv_pair]
    list [format %.3f [dict get $margin margin]] [dict get $margin device] [dict get $margin where]
} -result {0.040 xcell.xmm3 0/balanced}
test op-margin-first {the smaller margin is found on the first device} -body {
    set values {xcell.xmm1 {1e-6 0.14 0.1 0.7} xcell.xmm3 {1e-6 0.16 0.1 0.7}}
    set margin [dict get [op::margins [op::parse [op_output $run/first.out $pair_devices $values] $pair_devices] $pair_devices] nv_pair]
    list [format %.3f [dict get $margin margin]] [dict get $margin device]
} -result {0.040 xcell.xmm1}
test op-group-unknown {a device outside every group fails} -body {
    op::group xq.xmz
} -returnCodes error -match glob -result {*no device group for xq.xmz*}

# Netlist
test netlist-kit-only {a netlist with a resistor in the block fails} -body {
    op::flatten [slurp $cases/resistor.spice] dota_nv
} -returnCodes error -match glob -result {*no rule for the netlist line: R1*}
test netlist-missing-top {a netlist without the block fails} -body {
    op::flatten [slurp $cases/other.spice] dota_conv
} -returnCodes error -match glob -result {*no subcircuit dota_conv*}
test netlist-units {the netlisted block holds kit devices only, in the sizes file's unit counts} -body {
    set devices [op::flatten [slurp $root/build/xschem/dota_nv.spice] dota_nv]
    set units {}
    foreach device $devices {
        lassign $device base type count
        op::group $base
        dict set units $base $count
    }
    set sizes [sizes::read $root/sizing/dota_nv.sizes]
    list [expr {[dict get $units xcell.xmm3] == 2 * [dict get $sizes nv n]}] \
        [expr {[dict get $units xcell.xmta] == [dict get $sizes nv tail_units]}] \
        [expr {[dict get $units xn1.xmoout] == 2 * [dict get $sizes ratio]}] \
        [expr {[dict get $units xp2.xmo] == 2 * [dict get $sizes ratio]}] \
        [expr {[dict get $units xn2.xmqb] == [dict get $sizes nmirror comp_units]}] [llength $devices]
} -result {1 1 1 1 1 59}
test netlist-bias {the bias cell xbias holds the seven bias groups in the sizes file's unit counts, and the block no device of its own} -body {
    set bias [dict get [sizes::read $root/sizing/dota_nv.sizes] bias]
    set expected [dict create r [dict get $bias reference_units] q [dict get $bias pfeed_units] p [dict get $bias pdiode_units] \
        u [dict get $bias vcn_units] v 1 w [dict get $bias vcp_units] y 1]
    set units {}
    set own 0
    foreach device [op::flatten [slurp $root/build/xschem/dota_nv.spice] dota_nv] {
        lassign $device base type count
        if {[regexp {^xbias\.xm(.)$} $base -> label]} {
            dict set units $label $count
        }
        if {[string first . $base] < 0} {
            incr own
        }
    }
    list [expr {[lsort -stride 2 $units] eq [lsort -stride 2 $expected]}] [dict size $units] $own
} -result {1 7 0}

# Schematics against the sizes files
test schematic-current {the committed schematics match the sizes files} -body {
    schematic::main [list check $root/xschem]
} -output {*every file matches*} -match glob -result 0
test schematic-one-size {a schematic with one unit's width changed fails the check} -body {
    set folder $run/xschem
    file mkdir $folder
    foreach path [glob $root/xschem/*.sch $root/xschem/*.sym] {
        file copy -force $path $folder
    }
    set text [slurp $folder/dota_nv_input.sch]
    set at [string first "name=MM3_5\nW=1\n" $text]
    spit $folder/dota_nv_input.sch [string replace $text $at [expr {$at + 15}] "name=MM3_5\nW=1.1\n"]
    schematic::main [list check $folder]
} -output {*dota_nv_input.sch differs*} -match glob -result 1
test schematic-no-reference {a missing reference sizes file fails} -body {
    schematic::pair $run/nothing.sizes
} -returnCodes error -match glob -result {*no reference sizes*}

# Reference Gm
test reference-gm {a Gm of -150 uA/V at 1 kHz reads as 150 uA/V} -body {
    file mkdir $run/line
    spit $run/line/gm.txt " 1.000000e+03 -1.500000e-04\n"
    format %.1f [expr {[reference::gm line] * 1e6}]
} -result 150.0
test reference-two-rows {a run with two frequencies fails} -body {
    file mkdir $run/two
    spit $run/two/gm.txt " 1.000000e+03 1.5e-04\n 2.000000e+03 1.5e-04\n"
    reference::gm two
} -returnCodes error -match glob -result {*holds 2 rows, one expected*}
test reference-missing {a run with no sweep fails} -body {
    reference::gm nothing
} -returnCodes error -match glob -result {*no sweep data*}

# Windows: hand values of one copy; swap exchanges the two sides' figures
proc window_copy {{swap 0}} {
    set devices {}
    foreach mirror {xn1 xn2} {
        dict set devices $mirror.xmcout {vdsat 0.06}
        dict set devices $mirror.xmba {vdsat 0.1}
        dict set devices $mirror.xmbb {vdsat 0.1}
    }
    dict set devices xp1.xmc {vdsat 0.08}
    dict set devices xp2.xmc {vdsat 0.09}
    set nodes {xn1.xout 0.2 xn2.xout 0.21 xp1.xout 1.5 xp2.xout 1.5
        xn1.ta 1.3 xn1.tb 1.3 xn2.ta 1.3 xn2.tb 1.25 xn1.g 0.8 xn1.g2 0.8 xn2.g 0.8 xn2.g2 0.7}
    if {$swap} {
        set swapped {}
        dict for {key value} $devices {
            dict set swapped [string map {1. 2. 2. 1.} $key] $value
        }
        set devices $swapped
        set swapped {}
        dict for {key value} $nodes {
            dict set swapped [string map {1. 2. 2. 1.} $key] $value
        }
        set nodes $swapped
    }
    return [dict create devices $devices nodes $nodes]
}
proc window_text {window} {
    list [format %.3f [dict get $window low]] [format %.3f [dict get $window high]] [format %.3f [dict get $window room]]
}
test windows-hand {the output window and the amplifiers' room from hand values: the low end on xn2, the high end on xp2, the room on xn1} -body {
    window_text [op::windows [window_copy]]
} -result {0.270 1.410 0.400}
test windows-hand-swapped {the same with the two sides exchanged} -body {
    window_text [op::windows [window_copy 1]]
} -result {0.270 1.410 0.400}
test windows-garbled {a node voltage that is not a number fails} -body {
    set copy [window_copy]
    dict set copy nodes xn2.xout nan
    op::windows $copy
} -returnCodes error -match glob -result {*}
test windows-missing {a copy without one cascode fails} -body {
    set copy [window_copy]
    dict unset copy devices xp2.xmc
    op::windows $copy
} -returnCodes error -match glob -result {*xp2.xmc*}

# Window over points: the second copy's output moved
proc window_points {first second} {
    set points {}
    foreach {point shift} [list 0 $first 1 $second] {
        set copy [window_copy]
        dict set copy nodes xn2.xout [expr {0.21 + $shift}]
        dict set copy nodes xp2.xout [expr {1.5 + $shift}]
        dict set copy nodes xn1.g [expr {0.8 + $shift}]
        dict set points $point copies balanced $copy
    }
    return $points
}
test window-over-second {the highest low end and the lowest high end come from the point given second} -body {
    window_text [op::window_over [window_points 0 0.05]]
} -result {0.320 1.410 0.350}
test window-over-first {the same from the point given first} -body {
    window_text [op::window_over [window_points 0.05 0]]
} -result {0.320 1.410 0.350}
test window-over-mixed {a point that raises the low end and one that lowers the high end are both taken} -body {
    window_text [op::window_over [window_points 0.05 -0.05]]
} -result {0.320 1.360 0.350}
test window-over-empty {no operating point fails} -body {
    op::window_over {}
} -returnCodes error -match glob -result {*no operating point*}
test window-holds-inside {a window 1 mV wider than vref +- 0.24 V at both ends holds} -body {
    op::window_holds {low 0.609 high 1.091 room 0.1} 0.85
} -result 1
test window-holds-low {a low end 1 mV above vref - 0.24 V does not} -body {
    op::window_holds {low 0.611 high 1.2 room 0.1} 0.85
} -result 0
test window-holds-high {a high end 1 mV under vref + 0.24 V does not} -body {
    op::window_holds {low 0.5 high 1.089 room 0.1} 0.85
} -result 0

# Reference bisection on a Gm of 100 uA/V a micrometre of width
proc linear {scale width} {
    return [expr {$scale * 100e-6 * $width}]
}
proc garbled {width} {
    return [expr {$width > 3 ? "nan" : 100e-6 * $width}]
}
test bisect-below {a target under the first midpoint: W 1.5 um} -body {
    lassign [reference::bisect {linear 1.0} 150e-6 0.42 8.0 0.002] width gm closed
    list $width [format %.1f [expr {$gm * 1e6}]] $closed
} -result {1.5 150.0 0}
test bisect-above {a target over the first midpoint: W 6.0 um} -body {
    lassign [reference::bisect {linear 1.0} 600e-6 0.42 8.0 0.002] width gm closed
    list $width [format %.1f [expr {$gm * 1e6}]] $closed
} -result {6.0 600.0 0}
test bisect-inside {the first midpoint, W 4.21 um, 0.19% over the target, is taken} -body {
    lindex [reference::bisect {linear 1.0} [expr {421e-6 / 1.0019}] 0.42 8.0 0.002] 0
} -result 4.21
test bisect-outside {0.21% over the target it is not, and the bisection goes on to W 4.2 um} -body {
    lindex [reference::bisect {linear 1.0} [expr {421e-6 / 1.0021}] 0.42 8.0 0.002] 0
} -result 4.2
test bisect-closed {a target between two grid widths closes the bracket on the nearer, and says so} -body {
    lassign [reference::bisect {linear 1.0} 150.4e-6 0.42 8.0 0.001] width gm closed
    list $width $closed
} -result {1.5 1}
test bisect-out-of-bracket {a target beyond the Gm of the widest device fails} -body {
    reference::bisect {linear 1.0} 900e-6 0.42 8.0 0.002
} -returnCodes error -match glob -result {*lies outside the Gm*}
test bisect-garbled {a Gm that is not a number fails} -body {
    reference::bisect garbled 150e-6 0.42 8.0 0.002
} -returnCodes error -match glob -result {*the Gm at W 8.0 um is 'nan', not a number*}
test bisect-closed-far {a bracket that closes on the far side of a step still returns the nearer width} -body {
    lassign [reference::bisect {linear 1.0} 150.6e-6 0.42 8.0 0.001] width gm closed
    list $width $closed
} -result {1.51 1}
test bisect-bad-target {a target that is not a number fails} -body {
    reference::bisect {linear 1.0} {} 0.42 8.0 0.002
} -returnCodes error -match glob -result {*the target is '', not a positive number*}

# Start-up reader
proc startup_file {path end values} {
    return [spit $path "0 0 0 0\n1e-4 1e-6 1e-4 2e-6\n$end [lindex $values 0] $end [lindex $values 1]\n"]
}
set rest {devices {xcell.xmm1 {id 1.0e-6} xcell.xmm3 {id 2.0e-6}}}
test startup-read {the last row at 200 us gives each device's current} -body {
    op::startup_read [startup_file $run/start.txt 2e-4 {1.01e-6 -2e-6}] $pair_devices
} -result {xcell.xmm1 1.01e-6 xcell.xmm3 2e-6}
test startup-short {a run that ends before 200 us fails} -body {
    op::startup_read [startup_file $run/start.txt 1.5e-4 {1e-6 2e-6}] $pair_devices
} -returnCodes error -match glob -result {*not at 200 us*}
test startup-garbled {a garbled current fails} -body {
    op::startup_read [startup_file $run/start.txt 2e-4 {nan 2e-6}] $pair_devices
} -returnCodes error -match glob -result {*'nan' is not a number*}
test startup-missing {a missing start-up output fails} -body {
    op::startup_read $run/nothing.txt $pair_devices
} -returnCodes error -match glob -result {*no sweep data*}
test startup-worst-first {the larger departure is picked on the first device} -body {
    lassign [op::startup_error {xcell.xmm1 1.03e-6 xcell.xmm3 2.02e-6} $rest] error which
    list [format %.3f $error] $which
} -result {0.030 xcell.xmm1}
test startup-worst-second {the larger departure is picked on the second device} -body {
    lassign [op::startup_error {xcell.xmm1 1.01e-6 xcell.xmm3 0.0} $rest] error which
    list [format %.3f $error] $which
} -result {1.000 xcell.xmm3}

# Output currents at rest
proc rest_file {path {lines {}}} {
    if {![llength $lines]} {
        set lines {"rest output outp -2.0e-09" "rest output outn 3.0e-09" "rest gm outp 1.5e-04" "rest gm outn -1.5e-04"}
    }
    return [spit $path "point 0 supply 2.1e-04\n[join $lines \n]\n"]
}
test rest-offset {-2 nA and +3 nA at 150 uA/V and -150 uA/V give +13.3 uV and +20 uV} -body {
    set rest [op::rest [rest_file $run/rest.out]]
    list [format %.1f [expr {[dict get $rest outp offset] * 1e6}]] [format %.1f [expr {[dict get $rest outn offset] * 1e6}]]
} -result {13.3 20.0}
test rest-missing-file {a missing output fails} -body {
    op::rest $run/nothing.out
} -returnCodes error -match glob -result {*no operating-point output*}
test rest-missing-line {an output without outn's Gm fails} -body {
    op::rest [rest_file $run/rest.out {"rest output outp -2.0e-09" "rest output outn 3.0e-09" "rest gm outp 1.5e-04"}]
} -returnCodes error -match glob -result {*no rest gm line for outn*}
test rest-garbled {a garbled current fails} -body {
    op::rest [rest_file $run/rest.out {"rest output outp -2.0e-0x" "rest output outn 3.0e-09" "rest gm outp 1.5e-04" "rest gm outn -1.5e-04"}]
} -returnCodes error -match glob -result {*unparsed line: rest output outp -2.0e-0x*}
test rest-twice {two lines for one figure fail} -body {
    op::rest [rest_file $run/rest.out {"rest output outp -2.0e-09" "rest output outp -2.0e-09" "rest output outn 3.0e-09" "rest gm outp 1.5e-04" "rest gm outn -1.5e-04"}]
} -returnCodes error -match glob -result {*two lines for the output of outp*}
test rest-zero-gm {a Gm of zero fails} -body {
    op::rest [rest_file $run/rest.out {"rest output outp -2.0e-09" "rest output outn 3.0e-09" "rest gm outp 0" "rest gm outn -1.5e-04"}]
} -returnCodes error -match glob -result {*outp a Gm of zero*}
test crossing-rising {a rising current crosses zero at +13 uV} -body {
    format %.2f [expr {[op::crossing {-0.002 0 0.002} {-302e-9 -2e-9 298e-9}] * 1e6}]
} -result 13.33
test crossing-falling {a falling current crosses zero at -20 uV} -body {
    format %.2f [expr {[op::crossing {-0.002 0 0.002} {297e-9 -3e-9 -303e-9}] * 1e6}]
} -result -20.00
test crossing-none {a current that keeps its sign fails} -body {
    op::crossing {-0.002 0 0.002} {1e-9 2e-9 3e-9}
} -returnCodes error -match glob -result {*does not cross zero*}

# Input-referred offset at tt from the operating point against the dc
# sweep's zero crossing, a second simulation; as in the study, the sweep
# runs without hsa
test offset-tt {the input-referred offset of each output at tt, -I / Gm at rest, within 1 uV and 10% of the dc sweep's zero crossing} -body {
    puts "dota.test: rest point and a dc sweep of +-10 mV at tt"
    set sizes [sizes::read $root/sizing/dota_nv.sizes]
    set netlist [slurp $root/build/xschem/dota_nv.spice]
    set devices [op::flatten $netlist dota_nv]
    set corner {process tt vdd 1.8 temp 27}
    spice::run [dict create offset_op [op::deck $netlist dota_nv $devices $sizes $corner {0}]]
    set saved $spice::hsa
    set spice::hsa 0
    spice::run [dict create offset_sweep [op::range_deck $netlist dota_nv $sizes $corner {-0.01 0.01 0.002}]]
    set spice::hsa $saved
    set rest [op::rest [spice::path offset_op deck.out]]
    set result {}
    foreach output {outp outn} column {1 3} {
        lassign [chord::read [spice::path offset_sweep transfer.txt] $column] voltages currents
        set crossing [op::crossing $voltages $currents]
        set offset [dict get $rest $output offset]
        puts [format "dota.test: %s %.2f uV from the rest point, %.2f uV from the sweep's zero crossing" $output \
            [expr {$offset * 1e6}] [expr {$crossing * 1e6}]]
        lappend result [expr {abs($offset - $crossing) < 1e-6 && abs($offset - $crossing) <= 0.1 * abs($crossing)}]
    }
    set result
} -result {1 1}

# Output halves
set block_lines {.subckt dota_nv vdd vss inp inn outp outn ibias
xn1 side1 outp copy1 vcn pb vdd vss dota_nrgc
xn2 side2 outn copy2 vcn pb vdd vss dota_nrgc
xp1 copy2 outp vcp vdd dota_pcas
xp2 copy1 outn vcp vdd dota_pcas
.ends
.subckt other a outp
xp1 a outp b c dota_pcas
.ends}
test halves-four {each output is split into its two halves, the other subcircuit left alone} -body {
    set text [output::halves $block_lines dota_nv]
    list [regexp -all -line {^V(pd|pu)_[pn] out[pn]_(pd|pu) out[pn] 0$} $text] \
        [regexp -line {^xp1 copy2 outp_pu vcp vdd dota_pcas$} $text] [regexp -line {^xp1 a outp b c dota_pcas$} $text]
} -result {4 1 1}
test halves-missing {a block with only three halves on the outputs fails} -body {
    output::halves [string map {"xp2 copy1 outn" "yp2 copy1 outn"} $block_lines] dota_nv
} -returnCodes error -match glob -result {*has 3 of the four output halves*}
test halves-wrong-net {a half that drives another net fails} -body {
    output::halves [string map {"xn2 side2 outn" "xn2 side2 side1"} $block_lines] dota_nv
} -returnCodes error -match glob -result {*xn2 drives 'side1', not an output*}
proc rout_output {path lines} {
    return [spit $path "[join $lines \n]\n"]
}
test output-read {the conductances of both outputs at two levels read back} -body {
    set lines {}
    foreach output {outp outn} {
        foreach level {0 0.24} {
            lappend lines "rout $output $level total 1.7e-08 pd 1e-09 pu 1.6e-08"
        }
    }
    dict get [output::read [rout_output $run/rout.out $lines] {0 0.24}] outn 0.24
} -result {total 1.7e-08 pd 1e-09 pu 1.6e-08}
test output-read-missing {a run without outn at one level fails} -body {
    output::read [rout_output $run/rout.out {"rout outp 0 total 1.7e-08 pd 1e-09 pu 1.6e-08"}] {0}
} -returnCodes error -match glob -result {*no rout line for outn at 0 V*}
test output-read-garbled {a garbled conductance fails} -body {
    output::read [rout_output $run/rout.out {"rout outp 0 total 1.7e-0x pd 1e-09 pu 1.6e-08"}] {0}
} -returnCodes error -match glob -result {*'1.7e-0x' is not a number*}
test output-mohm {10 nS is 100 MOhm, -10 nS is -100 MOhm, 0 S is 0} -body {
    list [output::mohm 1e-08] [output::mohm -1e-08] [output::mohm 0]
} -result {100.0 -100.0 0.0}

# Current sum against the hand sum
test currents-tt {at tt the branches sum to the supply within 0.5% and to the sizes file's hand sum within 8%} -body {
    puts "dota.test: operating point of the netlisted block at tt"
    set sizes [sizes::read $root/sizing/dota_nv.sizes]
    set netlist [slurp $root/build/xschem/dota_nv.spice]
    set devices [op::flatten $netlist dota_nv]
    spice::run [dict create op_tt [op::deck $netlist dota_nv $devices $sizes {process tt vdd 1.8 temp 27} {0}]]
    set point [dict get [op::parse [spice::path op_tt deck.out] $devices] 0]
    set sum [op::branches [dict get $point copies balanced] $devices [dict get $sizes ibias]]
    set total [dict get $sum total]
    set hand [dict get [sizes::budget $sizes] total]
    puts [format "dota.test: branch sum %.2f uA, supply %.2f uA, hand sum %.2f uA" [expr {$total * 1e6}] \
        [expr {[dict get $point supply] / 3e-6}] [expr {$hand * 1e6}]]
    list [expr {abs($total / ([dict get $point supply] / 3.0) - 1) < 0.005}] [expr {abs($total / $hand - 1) < 0.08}]
} -result {1 1}

cleanupTests
