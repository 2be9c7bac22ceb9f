#!/usr/bin/env tclsh
# Conventional-pair reference sizing

set here [file dirname [file normalize [info script]]]
foreach part {spice chord cell benches block sizes} {
    source [file join $here $part.tcl]
}

namespace eval reference {
    variable corner {process tt vdd 1.8 temp 27}
    variable length 1
    variable tolerance 0.002
}

# Balanced dc sweep of a study block, outputs held at vref
proc reference::deck {sizes pair} {
    variable corner
    set lines [list [bench::head "reference Gm" $corner] [block::netlist $sizes "" $pair]]
    lappend lines {*}[block::sources $sizes balanced] ".control" "dc Vd -0.1 0.1 0.002" "wrdata transfer.txt i(Vop)" ".endc" ".end"
    return [join $lines \n]
}

# Small-signal Gm of outp of one run, A/V
proc reference::gm {name} {
    lassign [chord::read [spice::path $name transfer.txt] 1] voltages currents
    return [expr {abs([dict get [chord::range $voltages $currents] gm])}]
}

# Width of the pair's device for the NV block's Gm, by bisection
proc reference::size {sizes} {
    variable length
    variable tolerance
    spice::run [dict create reference_nv [reference::deck $sizes ""]]
    set target [reference::gm reference_nv]
    puts "reference: NV block Gm [format %.1f [expr {$target * 1e6}]] uA/V at tt, 27 C"
    set low 0.42
    set high 8.0
    for {set step 0} {$step < 20} {incr step} {
        set width [expr {round(($low + $high) / 2.0 * 100.0) / 100.0}]
        set name reference_w$width
        spice::run [dict create $name [reference::deck $sizes [list w $width l $length units 1]]]
        set gm [reference::gm $name]
        puts "reference: W $width um gives [format %.1f [expr {$gm * 1e6}]] uA/V"
        if {abs($gm / $target - 1.0) < $tolerance || $high - $low <= 0.011} {
            return [list $width $gm $target]
        }
        if {$gm < $target} {
            set low $width
        } else {
            set high $width
        }
    }
    error "reference: no width within 20 steps"
}

proc reference::main {} {
    global here
    cd [file dirname $here]
    variable length
    variable corner
    set spice::root build/sizing/reference
    set sizes [sizes::read sizing/dota_nv.sizes]
    lassign [reference::size $sizes] width gm target
    set handle [open sizing/dota_conv.sizes w]
    puts $handle "# Conventional-pair reference, written by sizing/reference.tcl (make reference); do not edit."
    puts $handle [format "# Pair device W %s um L %s um: block Gm %.1f uA/V against the NV block's %.1f uA/V at tt, 27 C." \
        $width $length [expr {$gm * 1e6}] [expr {$target * 1e6}]]
    puts $handle "# Every other size, and the tail of both NV tails' units, is taken from sizing/dota_nv.sizes."
    puts $handle "pair {"
    puts $handle "    w $width"
    puts $handle "    l $length"
    puts $handle "    units 1"
    puts $handle "}"
    close $handle
    puts "reference: wrote sizing/dota_conv.sizes"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reference::main
}
