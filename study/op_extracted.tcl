#!/usr/bin/env tclsh
# DO-OTA operating points on the extracted block

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
foreach part {spice chord cell benches sizes output loop report} {
    source [file join $root sizing $part.tcl]
}
source [file join $here op.tcl]
source [file join $here loop_extracted_netlist.tcl]

set spice::root build/study/op_extracted
set spice::jobs [expr {[info exists env(STUDY_JOBS)] ? $env(STUDY_JOBS) : 2}]
set start [clock seconds]
set config signoff/dota.toml
set budget 80e-6
set swing 0.24

# Extract the block unless a netlist is named
if {[info exists env(NETLIST)] && $env(NETLIST) ne ""} {
    set path $env(NETLIST)
    set source "$path"
} else {
    set path build/extracted/dota_nv.spice
    if {![file exists $config]} {
        puts "op-extracted: no $config, which lists the block's layout for signoff extract"
        exit 1
    }
    if {![file exists build/layout/dota_nv.gds]} {
        puts "op-extracted: no build/layout/dota_nv.gds; run make layout"
        exit 1
    }
    puts "op-extracted: signoff extract $config dota_nv"
    file delete -force $path
    if {[catch {exec signoff extract $config dota_nv 2>@1} output]} {
        puts $output
        puts "op-extracted: the extraction failed"
        exit 1
    }
    set source "$path, written by `signoff extract $config dota_nv`"
}
set text [chord::text $path "op-extracted: no extracted netlist"]
puts "op-extracted: read $path"

# Map the drawn devices to the schematic's
set schematic [op::terminals [chord::text build/xschem/dota_nv.spice "op-extracted: run make netlists; no netlist"] dota_nv]
set drawn [op::drawn $text dota_nv]
set assigned [op::assign $drawn $schematic]
set members [op::members $assigned]
puts "op-extracted: [dict size [dict get $assigned devices]] devices on [dict size $members] schematic devices, [llength [dict get $assigned dummies]] dummies"
set devices {}
foreach base [dict keys $members] {
    lappend devices [list $base [dict get $schematic $base type] 1]
}
set probed {}
foreach name [dict keys [dict get $assigned devices]] {
    lappend probed [list $name x 1]
}
set sizes [sizes::read sizing/dota_nv.sizes]

# Operating points at the corners, output resistance at the swing's ends
set points {0 0.15 -0.15}
set decks {}
dict for {corner values} $bench::corners {
    dict set decks op_$corner [op::extracted_deck $text dota_nv $drawn $assigned $sizes $values $points]
}
set rout_points {}
foreach process {tt ss sf fs ff} {
    foreach temp {-40 125} {
        set point rout_${process}_1v62_$temp
        dict set rout_points $point [list $process 1.62 $temp]
        dict set decks $point [op::extracted_rout_deck $text dota_nv $drawn $assigned $sizes \
            [list process $process vdd 1.62 temp $temp] [list 0 -$swing $swing]]
    }
}
file mkdir $spice::root
set spice::hsa 1
spice::run $decks
puts "op-extracted: runs done in [expr {[clock seconds] - $start}] s"

# Margins, currents and offset
set groups [op::margin_groups]
set margin_rows {}
set marked {}
set current_rows {}
set offset_rows {}
set window_rows {}
dict for {corner values} $bench::corners {
    set output [spice::path op_$corner deck.out]
    set parsed [op::collapse [op::parse $output $probed] $assigned]
    set rest [op::rest $output]
    lappend offset_rows [op::offset_row $corner $rest]

    set margins [op::margins $parsed $devices]
    set row [list $corner]
    foreach group $groups {
        set margin [dict get $margins $group margin]
        lappend row [op::mark $margin]
        if {$margin < $op::floor} {
            set base [dict get $margins $group device]
            set drive [op::drive $points [dict get $margins $group where]]
            lassign [split [dict get $margins $group where] /] point copy
            set name [dict get $parsed $point copies $copy devices $base drawn]
            lappend marked [list $group $corner $base [string toupper $name 0 0] $drive [op::mark $margin]]
        }
    }
    lappend margin_rows $row

    lappend window_rows [op::window_row $corner $parsed [dict get $sizes vref]]
    lassign [op::current_row $corner $parsed $devices [dict get $sizes ibias] $budget] row supply
    lappend current_rows $row
    puts [format "op-extracted: %s read, outp %.2f nA at rest, %.2f uA from the supply" $corner \
        [expr {[dict get $rest outp current] * 1e9}] [expr {$supply * 1e6}]]
}

# Output resistance at the swing's ends
set swing_rows {}
set rout_miss {}
dict for {point values} $rout_points {
    lassign $values process vdd temp
    set conductances [output::read [spice::path $point deck.out] [list 0 -$swing $swing]]
    foreach level [list 0 -$swing $swing] {
        set row [list $process $vdd $temp [expr {$level == 0 ? "vref" : [format "vref %+.2f V" $level]}]]
        foreach name {outp outn} {
            set figures [dict get $conductances $name $level]
            set halves [expr {[dict get $figures pd] + [dict get $figures pu]}]
            if {abs($halves - [dict get $figures total]) > 0.01 * abs([dict get $figures total])} {
                puts "op-extracted: the sensed halves of $name at $point, $level V miss [format %.2e $halves] S of [format %.2e [dict get $figures total]] S"
                exit 1
            }
            foreach half {total pd pu} {
                lappend row [format %.0f [output::mohm [dict get $figures $half]]]
            }
            if {$level == 0 && [output::mohm [dict get $figures total]] < 100} {
                lappend rout_miss "$name at $process, $vdd V, $temp C ([format %.0f [output::mohm [dict get $figures total]]] MOhm)"
            }
        }
        lappend swing_rows $row
    }
}

# Report
set made "Made by `make op-extracted` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from $source."
set blocks {}
dict set blocks margins_extracted "$made\n\n[report::table [concat corner $groups] $margin_rows]\n\n[report::table {group corner {schematic device} {drawn device} point {margin (mV)}} $marked]"
dict set blocks windows_extracted "$made\n\n[report::table {corner {X_in (V)} {X_out (V)} {RGC gate (V)} {RGC room (mV)} {lowest output (V)} {highest output (V)} {vref +- 0.24 V}} $window_rows]"
dict set blocks currents_extracted "$made\n\n[report::table {corner reference bias followers tails {RGC amplifiers} copies outputs {sum (uA)} {supply (uA)} {of 80 uA}} $current_rows]"
dict set blocks offset_extracted "$made\n\n[report::table {corner {outp at rest (nA)} {outp Gm (uA/V)} {outp input-referred (uV)} {outn at rest (nA)} {outn Gm (uA/V)} {outn input-referred (uV)}} $offset_rows]"
dict set blocks rout_swing_extracted "$made\n\n[report::table {process {vdd (V)} {temp (C)} {tested output at} {outp (MOhm)} {outp pull-down} {outp pull-up} {outn (MOhm)} {outn pull-down} {outn pull-up}} $swing_rows]"
report::replace doc/dota.md $blocks
puts "op-extracted: wrote doc/dota.md"

foreach item $marked {
    puts "op-extracted: margin under 50 mV: [join $item {, }]"
}
foreach item $rout_miss {
    puts "op-extracted: Rout under 100 MOhm at vref: $item"
}
puts "op-extracted: done in [expr {[clock seconds] - $start}] s"
exit [expr {[llength $rout_miss] ? 1 : 0}]
