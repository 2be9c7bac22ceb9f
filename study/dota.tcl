#!/usr/bin/env tclsh
# DO-OTA operating points, range and start-up

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
foreach part {spice chord cell benches sizes pick output loop report} {
    source [file join $root sizing $part.tcl]
}
source [file join $here op.tcl]

set spice::root build/study/runs

# The dc sweeps run without the kit's hsa mode, under which every point of
# a sweep of this block falls back to gmin stepping and runs about ten times
# slower. Every other run keeps hsa, as signoff does: the output resistance
# at ff, -40 C, 1.98 V read 137 MOhm without it and 209 MOhm with it.
set spice::jobs [expr {[info exists env(STUDY_JOBS)] ? $env(STUDY_JOBS) : 2}]
file mkdir build/study

set corners $bench::corners
set crossings {
    ff_hot_1v98 {process ff vdd 1.98 temp 125}
    ss_hot_1v62 {process ss vdd 1.62 temp 125}
    sf_hot_1v62 {process sf vdd 1.62 temp 125}
    sf_hot_1v98 {process sf vdd 1.98 temp 125}
    fs_hot_1v62 {process fs vdd 1.62 temp 125}
    fs_hot_1v98 {process fs vdd 1.98 temp 125}
    tt_cold     {process tt vdd 1.8  temp -40}
    tt_hot      {process tt vdd 1.8  temp 125}
}
set points {0 0.15 -0.15}
set budget 80e-6
set target_range 300.0
set startup_limit 0.02

# Read a netlisted block
proc netlist {name} {
    return [chord::text build/xschem/$name.spice "study: run make netlists; no netlist"]
}

set nv [netlist dota_nv]
set conv [netlist dota_conv]
set devices [op::flatten $nv dota_nv]
set sizes [sizes::read sizing/dota_nv.sizes]
puts "study: dota_nv has [llength $devices] device groups"

# Run every deck
set all [dict merge $corners $crossings]
set decks {}
dict for {corner values} $all {
    dict set decks op_$corner [op::deck $nv dota_nv $devices $sizes $values $points]
}
set sweeps {}
dict for {corner values} $corners {
    dict set sweeps range_nv_$corner [op::range_deck $nv dota_nv $sizes $values]
    dict set sweeps range_conv_$corner [op::range_deck $conv dota_conv $sizes $values]
    dict set decks startup_$corner [op::startup_deck $nv dota_nv $devices $sizes $values]
}

# Output resistance over the grid of supplies and temperatures at each
# process, and at the swing's ends at 1.62 V, -40 C and 125 C
set swing 0.24
set rout_points {}
foreach process {tt ss sf fs ff} {
    foreach vdd {1.62 1.8 1.98} {
        foreach temp {-40 27 125} {
            set levels [expr {$vdd == 1.62 && $temp != 27 ? [list 0 -$swing $swing] : {0}}]
            set point rout_${process}_[string map {. v} $vdd]_$temp
            dict set rout_points $point [list $process $vdd $temp $levels]
            dict set decks $point [output::deck $nv dota_nv $sizes [list process $process vdd $vdd temp $temp] $levels]
        }
    }
}

# Loop gain of every regulated cascode, without and with the wiring
# allowance on the amplifier outputs and regulated nodes, and on the
# regulated nodes alone
dict for {corner values} $corners {
    dict for {case nets} $loop::cases {
        dict set decks loop_${case}_$corner [loop::deck $sizes $values $nv dota_nv $nets]
    }
}
set spice::hsa 1
spice::run $decks
set spice::hsa 0
spice::run $sweeps

# Margins, windows and currents
set margin_rows {}
set offset_rows {}
set window_rows {}
set current_rows {}
set groups [op::margin_groups]
set rests {}
set supplies {}
set marked {}
dict for {corner values} $all {
    set parsed [op::parse [spice::path op_$corner deck.out] $devices]
    set rest [op::rest [spice::path op_$corner deck.out]]
    lappend offset_rows [op::offset_row $corner $rest]
    dict set rests $corner [dict get $parsed 0 copies balanced]
    set margins [op::margins $parsed $devices]
    set row [list $corner]
    foreach group $groups {
        set margin [dict get $margins $group margin]
        lappend row [op::mark $margin]
        if {$margin < $op::floor} {
            set drive [op::drive $points [dict get $margins $group where]]
            lappend marked [list $group $corner [dict get $margins $group device] $drive [op::mark $margin]]
        }
    }
    lappend margin_rows $row

    lappend window_rows [op::window_row $corner $parsed [dict get $sizes vref]]
    lassign [op::current_row $corner $parsed $devices [dict get $sizes ibias] $budget] row supply
    lappend current_rows $row
    lappend supplies [list $corner $supply]
}
lassign [pick::largest $supplies 1] most_at most
puts "study: most supply current [report::micro $most] uA, at $most_at"

# Ranges
set range_rows {}
set worst_nv {}
foreach block {nv conv} {
    dict for {corner values} $corners {
        set ranges [op::ranges [spice::path range_${block}_$corner transfer.txt]]
        set row [list [expr {$block eq "nv" ? "dota_nv" : "dota_conv"}] $corner]
        dict for {copy outputs} $ranges {
            set smaller [expr {min([dict get $outputs outp range_mvpp], [dict get $outputs outn range_mvpp])}]
            lappend row [format %.0f $smaller]
            if {$block eq "nv"} {
                dict set worst_nv $copy $corner $smaller
            }
        }
        lappend row [format %.1f [expr {abs([dict get $ranges balanced outp gm]) * 1e6}]]
        lappend range_rows $row
    }
}
set range_miss {}
dict for {copy by_corner} $worst_nv {
    dict for {corner value} $by_corner {
        if {$value < $target_range} {
            lappend range_miss "$copy at $corner ([format %.0f $value] mVpp)"
        }
    }
}

# Output resistance
set rout_rows {}
set swing_rows {}
set rout_miss {}
dict for {point values} $rout_points {
    lassign $values process vdd temp levels
    set conductances [output::read [spice::path $point deck.out] $levels]
    foreach level $levels {
        set row [list $process $vdd $temp]
        foreach output {outp outn} {
            set figures [dict get $conductances $output $level]
            foreach half {total pd pu} {
                lappend row [format %.0f [output::mohm [dict get $figures $half]]]
            }
            if {$level == 0 && [output::mohm [dict get $figures total]] < 100} {
                lappend rout_miss "$output at $process, $vdd V, $temp C ([format %.0f [output::mohm [dict get $figures total]]] MOhm)"
            }
        }
        if {$level == 0} {
            lappend rout_rows $row
        } else {
            lappend swing_rows [linsert $row 3 [format "vref %+.2f V" $level]]
        }
    }
}

# Loops
set loop_rows {}
set loop_miss {}
dict for {corner values} $corners {
    dict for {case nets} $loop::cases {
        set row [list $corner $case]
        dict for {name figures} [loop::read [spice::path loop_${case}_$corner deck.out]] {
            set margin [dict get $figures margin]
            lappend row [format %.1f [expr {[dict get $figures ugf] / 1e6}]] \
                [expr {[loop::holds $margin] ? [format %.1f $margin] : "**[format %.1f $margin]**"}]
            if {![loop::holds $margin]} {
                lappend loop_miss "$name at $corner, $case ([format %.1f $margin] degrees)"
            }
        }
        lappend loop_rows $row
    }
}

# Start-up
set startup_rows {}
set startup_miss {}
dict for {corner values} $corners {
    set currents [op::startup_read [spice::path startup_$corner currents.txt] $devices]
    lassign [op::startup_error $currents [dict get $rests $corner]] error which
    set verdict [expr {$error <= $startup_limit ? "holds" : "**fails**"}]
    if {$error > $startup_limit} {
        lappend startup_miss "$corner ($which, [format %.2f [expr {100 * $error}]]%)"
    }
    lappend startup_rows [list $corner [format %.3f [expr {100 * $error}]] $which $verdict]
}

# Report
set made "Made by `make op` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the netlists of xschem/dota_nv.sch and dota_conv.sch."
set blocks {}
dict set blocks margins "$made\n\n[report::table [concat corner $groups] $margin_rows]"
dict set blocks marked "$made\n\n[report::table {group corner device point {margin (mV)}} $marked]"
dict set blocks offset "$made\n\n[report::table {corner {outp at rest (nA)} {outp Gm (uA/V)} {outp input-referred (uV)} {outn at rest (nA)} {outn Gm (uA/V)} {outn input-referred (uV)}} $offset_rows]"
dict set blocks windows "$made\n\n[report::table {corner {X_in (V)} {X_out (V)} {RGC gate (V)} {RGC room (mV)} {lowest output (V)} {highest output (V)} {vref +- 0.24 V}} $window_rows]"
dict set blocks currents "$made\n\n[report::table {corner reference bias followers tails {RGC amplifiers} copies outputs {sum (uA)} {supply (uA)} {of 80 uA}} $current_rows]"
dict set blocks ranges "$made\n\n[report::table {block corner balanced {inp alone} {inn alone} {Gm (uA/V)}} $range_rows]"
dict set blocks rout "$made\n\n[report::table {process {vdd (V)} {temp (C)} {outp (MOhm)} {outp pull-down} {outp pull-up} {outn (MOhm)} {outn pull-down} {outn pull-up}} $rout_rows]"
dict set blocks rout_swing "$made\n\n[report::table {process {vdd (V)} {temp (C)} {tested output at} {outp (MOhm)} {outp pull-down} {outp pull-up} {outn (MOhm)} {outn pull-down} {outn pull-up}} $swing_rows]"
set loop_header {corner allowance}
foreach name [dict keys $loop::loops] {
    lappend loop_header "$name UGF (MHz)" "$name margin (degrees)"
}
dict set blocks loops "$made\n\n[report::table $loop_header $loop_rows]"
dict set blocks startup "$made\n\n[report::table {corner {worst departure (%)} device verdict} $startup_rows]"
report::replace doc/dota.md $blocks
puts "study: wrote doc/dota.md"

foreach item $marked {
    puts "study: margin under 50 mV: [join $item {, }]"
}
foreach item $range_miss {
    puts "study: range under 300 mVpp: $item"
}
foreach item $loop_miss {
    puts "study: phase margin under $loop::floor degrees: $item"
}
foreach item $rout_miss {
    puts "study: Rout under 100 MOhm: $item"
}
foreach item $startup_miss {
    puts "study: start-up departs by more than 2%: $item"
}
exit [expr {[llength $range_miss] || [llength $startup_miss] || [llength $rout_miss] || [llength $loop_miss] ? 1 : 0}]
