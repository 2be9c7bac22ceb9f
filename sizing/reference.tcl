#!/usr/bin/env tclsh
# Conventional-pair reference sizing

set here [file dirname [file normalize [info script]]]
foreach part {spice chord cell benches block sizes pick} {
    source [file join $here $part.tcl]
}
source [file join [file dirname $here] xschem schematic.tcl]

namespace eval reference {
    variable corner {process tt vdd 1.8 temp 27}
    variable length 1
    variable tolerance 0.002
}

# The gm bench's Gm on a netlisted block: inputs driven in antiphase by 0.5
# each, outputs held at vref, ac at the bench's spot of 1 kHz
proc reference::deck {sizes netlist top} {
    variable corner
    set lines [list [bench::head "reference Gm" $corner] $netlist]
    lappend lines "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]" "Vp inp cm dc 0 ac 0.5" "Vn inn cm dc 0 ac 0.5 180" \
        "Iref vdd ibias [dict get $sizes ibias]" "Vop outp cm 0" "Von outn cm 0" "X1 vdd 0 inp inn outp outn ibias $top" \
        ".control" "ac lin 1 1e3 1e3" "let gm = real(i(Vop))" "wrdata gm.txt gm" ".endc" ".end"
    return [join $lines \n]
}

# The reference's schematic for one pair, typed out by xschem/schematic.tcl
# into folder and netlisted by xschem (the command in the XSCHEM variable,
# as the Makefile runs it); returns the netlist
proc reference::schematic {sizes pair folder} {
    global env
    if {![info exists env(XSCHEM)]} {
        error "reference: no xschem command in XSCHEM; run make reference"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder/sch $folder/out $env(HOME)/.xschem
    set note "Written by sizing/reference.tcl for a trial width of the reference; not kept."
    dict for {name text} [schematic::block dota_conv [block::netlist $sizes "" $pair] $note] {
        set handle [open $folder/sch/$name w]
        puts -nonewline $handle $text
        close $handle
    }
    set command "cd [list $folder/sch] && PDK=sky130A XSCHEM_USER_LIBRARY_PATH=[list $folder/sch] $env(XSCHEM) --tcl 'set top_is_subckt 1' -o [list $folder/out] dota_conv.sch"
    if {[catch {exec sh -c $command 2>@1} output]} {
        error "reference: xschem failed on the trial schematic in $folder: $output"
    }
    set path $folder/out/dota_conv.spice
    set text [chord::text $path "reference: xschem wrote no netlist"]
    if {![regexp -line {^\.subckt dota_conv } $text]} {
        error "reference: $path holds no dota_conv subcircuit"
    }
    return $text
}

# Gm of outp of one run, A/V, as a magnitude
proc reference::gm {name} {
    set rows [chord::rows [spice::path $name gm.txt] 2]
    if {[llength $rows] != 1} {
        error "reference: [spice::path $name gm.txt] holds [llength $rows] rows, one expected"
    }
    return [expr {abs([lindex $rows 0 1])}]
}

# Bisection of a width on the 10 nm grid for a Gm that rises with width.
# measure is a command prefix that takes a width in um and returns a Gm.
# Stops at the first width within tolerance of the target, or where the
# bracket has closed to one grid step, and returns {width gm closed}, closed
# being 1 where the bracket closed before the tolerance was met, with the
# width tried whose Gm is nearest the target. A target outside the Gm of
# the bracket's ends fails.
proc reference::bisect {measure target low high tolerance {steps 20}} {
    foreach {what value} [list target $target "lowest width" $low "highest width" $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "reference: the $what is '$value', not a positive number"
        }
    }
    foreach end [list $low $high] {
        set gm [pick::number "the Gm at W $end um" [{*}$measure $end]]
        lappend ends $gm
    }
    if {$target < [lindex $ends 0] || $target > [lindex $ends 1]} {
        error [format "reference: the target %.4g lies outside the Gm of %.4g to %.4g from W %s to %s um" \
            $target {*}$ends $low $high]
    }
    set tried [list [list $low [lindex $ends 0] [expr {-abs([lindex $ends 0] - $target)}]] \
        [list $high [lindex $ends 1] [expr {-abs([lindex $ends 1] - $target)}]]]
    for {set step 0} {$step < $steps} {incr step} {
        set width [expr {round(($low + $high) / 2.0 * 100.0) / 100.0}]
        set gm [pick::number "the Gm at W $width um" [{*}$measure $width]]
        if {abs($gm / $target - 1.0) < $tolerance} {
            return [list $width $gm 0]
        }
        lappend tried [list $width $gm [expr {-abs($gm - $target)}]]
        if {$high - $low <= 0.011} {
            lassign [pick::largest $tried 2] width gm
            return [list $width $gm 1]
        }
        if {$gm < $target} {
            set low $width
        } else {
            set high $width
        }
    }
    error "reference: no width within $steps steps"
}

# Gm of the reference's schematic with its pair device at one width
proc reference::measure {sizes width} {
    variable length
    set name reference_w$width
    set netlist [reference::schematic $sizes [list w $width l $length units 1] [file join $spice::root schematic_w$width]]
    spice::run [dict create $name [reference::deck $sizes $netlist dota_conv]]
    set gm [reference::gm $name]
    puts "reference: W $width um gives [format %.1f [expr {$gm * 1e6}]] uA/V"
    return $gm
}

# Width of the pair's device for the Gm of dota_nv's netlisted schematic
proc reference::size {sizes nv} {
    variable tolerance
    spice::run [dict create reference_nv [reference::deck $sizes $nv dota_nv]]
    set target [reference::gm reference_nv]
    puts "reference: dota_nv Gm [format %.1f [expr {$target * 1e6}]] uA/V at 1 kHz, tt, 27 C"
    lassign [reference::bisect [list reference::measure $sizes] $target 0.42 8.0 $tolerance] width gm closed
    if {$closed} {
        puts [format "reference: the bracket closed at W %s um, %.2f%% from the target, above the %.1f%% tolerance" \
            $width [expr {100.0 * ($gm / $target - 1.0)}] [expr {100.0 * $tolerance}]]
    }
    return [list $width $gm $target]
}

proc reference::main {} {
    global here
    cd [file dirname $here]
    variable length
    variable corner
    set spice::root build/sizing/reference
    set sizes [sizes::read sizing/dota_nv.sizes]
    set nv [chord::text build/xschem/dota_nv.spice "reference: run make netlists; no netlist"]
    lassign [reference::size $sizes $nv] width gm target
    set handle [open sizing/dota_conv.sizes w]
    puts $handle "# Conventional-pair reference, written by sizing/reference.tcl (make reference); do not edit."
    puts $handle [format "# Pair device W %s um L %s um: Gm %.1f uA/V of the netlisted schematic against dota_nv's %.1f uA/V at 1 kHz, tt, 27 C, in the gm bench's drive." \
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
