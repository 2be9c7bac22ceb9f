#!/usr/bin/env tclsh
# DO-OTA sizing study

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
foreach part {spice nv chord cell benches kit block sizes headroom pick output loop report} {
    source [file join $here $part.tcl]
}
source [file join $root benches gm_post.tcl]

set spice::root build/sizing/runs
set spice::jobs [expr {[info exists env(SIZING_JOBS)] ? $env(SIZING_JOBS) : 2}]
file mkdir build/sizing

# Corners of the specification and the study's crossings
set corners $bench::corners
set hot_crossings {
    fs_hot {process fs vdd 1.62 temp 125}
    sf_hot {process sf vdd 1.62 temp 125}
}
set range_corners {}
foreach process {tt ss sf fs ff} {
    foreach temp {-40 27 125} {
        dict set range_corners ${process}_$temp [list process $process vdd 1.62 temp $temp]
    }
}
dict set range_corners tt_1v8 [dict get $corners tt]
dict set range_corners ss_hot [dict get $corners ss_hot]

set target_gm 150e-6
set target_range 300.0
set range_margin 1.1
set budget_total 80e-6
set budget_share 0.95

# Starting sizes; the steps below choose n, the unit, I_T, B, vref and
# the levers, and every other size is a plain design value. The mirror
# units are 1 um long because units of 2 um left the PMOS pull-up input's
# pole near 7.6 MHz and the Gm bandwidth under 10 MHz.
set sizes {
    vref 0.85
    ibias 2e-6
    ratio 6
    nv {n 7 unit_w 1 unit_l 1 well tail tail_units 16}
    follower {w 5 l 1 units 2 sink_units 3}
    bias {n_w 5 n_l 2 p_w 2.5 p_l 2 reference_units 4 pfeed_units 2 pdiode_units 4
          vcn_units 2 vcn_w 0.42 vcn_l 8 vcp_units 1 vcp_w 0.42 vcp_l 8}
    nmirror {w 2 l 1 cw 4 cl 0.5 aw 1 al 2 load_w 1 load_l 2 amp_tail_units 2 comp_units 0}
    pmirror {w 4 l 1 cw 8 cl 0.5 jw 8 jl 0.5}
}

set results {}
set notes {}

proc note {text} {
    puts "study: $text"
    lappend ::notes $text
}

# Range of each drive of one dc run: dict drive -> range dict
proc ranges {name} {
    set result {}
    set column 1
    foreach drive [dict keys $bench::drives] {
        lassign [chord::read [spice::path $name transfer.txt] $column] voltages currents
        dict set result $drive [chord::range $voltages $currents]
        incr column 2
    }
    return $result
}

# Worst balanced and worst single range over a set of dc runs
proc worst_ranges {names} {
    set balanced {}
    set single {}
    foreach name $names {
        set drives [ranges $name]
        lappend balanced [dict get $drives balanced range_mvpp]
        lappend single [dict get $drives inp range_mvpp] [dict get $drives inn range_mvpp]
    }
    return [list [tcl::mathfunc::min {*}$balanced] [tcl::mathfunc::min {*}$single]]
}

# Run the cell's dc sweep at a set of corners; return the run names
proc run_ranges {tag sizes corner_set {wide ""}} {
    set decks {}
    dict for {corner values} $corner_set {
        dict set decks ${tag}_$corner [bench::dc $sizes $values $wide]
    }
    spice::run $decks
    return [dict keys $decks]
}

# Step 1: kit sweeps
puts "study: kit device sweeps"
set kit_corners [dict merge $corners $hot_crossings]
set decks {}
dict for {corner values} $kit_corners {
    dict set decks kit_$corner [kit::deck $values]
}
spice::run $decks
dict for {corner values} $kit_corners {
    kit::load $corner [spice::path kit_$corner devices.txt]
}
set gmid_table {}
foreach density {1e-8 3e-8 1e-7 3e-7 1e-6 3e-6} {
    set row [list $density]
    foreach type {p n} {
        dict for {corner values} $corners {
            lappend row [lindex [kit::at $corner $type 1 $density] 1]
        }
    }
    lappend gmid_table $row
}
dict set results gmid $gmid_table

# Step 2: n and the unit device from the cell's range
puts "study: n and unit grid"
set grid {}
set grid_decks {}
foreach unit_w {1 1.5 2} {
    foreach n {5 6 7 8} {
        set trial $sizes
        dict set trial nv n $n
        dict set trial nv unit_w $unit_w
        dict for {corner values} $range_corners {
            dict set grid_decks grid_${n}_${unit_w}_$corner [bench::dc $trial $values]
        }
    }
}
spice::run $grid_decks
set units {}
foreach unit_w {1 1.5 2} {
    set trials {}
    foreach n {5 6 7 8} {
        set names {}
        dict for {corner values} $range_corners {
            lappend names grid_${n}_${unit_w}_$corner
        }
        lassign [worst_ranges $names] balanced single
        set tt [ranges grid_${n}_${unit_w}_tt_1v8]
        set gm_per_tail [expr {[dict get $tt balanced gm] / [dict get [sizes::currents $sizes] tail]}]
        lappend grid [list $unit_w $n $balanced $single $gm_per_tail]
        lappend trials [list $n [expr {min($balanced, $single)}] $gm_per_tail]
    }
    lassign [pick::largest $trials 1] n worst
    lappend units [list $unit_w $n $worst]
}
dict set results grid $grid
lassign [pick::unit $units [expr {$range_margin * $target_range}]] chosen_unit met
if {!$met} {
    note "no unit width kept [expr {$range_margin * $target_range}] mVpp in both drives; the unit with the largest worst range is taken"
}
lassign $chosen_unit unit_w n worst
dict set sizes nv unit_w $unit_w
dict set sizes nv n $n
note "n = $n and unit W $unit_w um L [dict get $sizes nv unit_l] um: worst range [format %.0f $worst] mVpp over both drives, the widest unit that keeps [expr {round($range_margin * $target_range)}] mVpp"

# Step 3: I_T and B from gm/Id (finding R1)

# Ratio and tail count pairs whose Gm, from gm/Id scaled by correction, is
# within 5% of the target inside the current budget: the smallest B first,
# then the Gm nearest the target (pick::gm)
proc gm_choices {sizes correction} {
    set candidates {}
    foreach ratio {4 5 6 7 8} {
        foreach tail_units {12 13 14 15 16 17 18 19 20 21 22 23 24} {
            set trial $sizes
            dict set trial ratio $ratio
            dict set trial nv tail_units $tail_units
            set gm [expr {$correction * [lindex [kit::block_gm $trial tt] 0]}]
            lappend candidates [list $ratio $tail_units $gm [dict get [sizes::budget $trial] total]]
        }
    }
    return [pick::gm $candidates $::target_gm 0.05 [expr {$::budget_share * $::budget_total}]]
}
set choices [gm_choices $sizes 1.0]
if {[llength $choices] == 0} {
    error "study: no ratio and tail current give Gm within 5% of 150 uA/V inside [expr {$budget_share * $budget_total * 1e6}] uA"
}
lassign [lindex $choices 0] ratio tail_units gm total
dict set sizes ratio $ratio
dict set sizes nv tail_units $tail_units
dict set results gm_choices $choices
dict set results gm_unit [dict get [sizes::currents $sizes] unit_p]
note "Gm step, before the headroom levers: B = $ratio and I_T = [format %.2f [expr {[dict get [sizes::currents $sizes] tail] * 1e6}]] uA: predicted Gm [format %.1f [expr {$gm * 1e6}]] uA/V at tt, 27 C, design total [format %.1f [expr {$total * 1e6}]] uA; the smallest B that meets both"

# Check the prediction against the cell's ngspice Gm at tt, 27 C
set names [run_ranges gmcheck $sizes [dict create tt [dict get $corners tt]]]
set measured_cell [dict get [ranges [lindex $names 0]] balanced gm]
lassign [kit::block_gm $sizes tt] gm_predicted cell_predicted gmid density
set measured_gm [expr {$ratio * $measured_cell}]
dict set results gm_check [list $cell_predicted $measured_cell $gmid $density]
note "cell Gm at tt, 27 C: [format %.1f [expr {$cell_predicted * 1e6}]] uA/V from gm/Id [format %.1f $gmid] /V, [format %.1f [expr {$measured_cell * 1e6}]] uA/V from ngspice"
set correction [expr {$measured_cell / $cell_predicted}]
if {abs($measured_gm / $target_gm - 1.0) > 0.05 / 2} {
    set choices [gm_choices $sizes $correction]
    if {[llength $choices] > 0} {
        lassign [lindex $choices 0] ratio tail_units gm total
        dict set sizes ratio $ratio
        dict set sizes nv tail_units $tail_units
        dict set results gm_choices_corrected $choices
        note "ngspice Gm [format %.1f [expr {$measured_gm * 1e6}]] uA/V is more than 2.5% off 150 uA/V, so the gm/Id prediction is scaled by [format %.3f $correction] and B and I_T are chosen again: B = $ratio, I_T = [format %.2f [expr {[dict get [sizes::currents $sizes] tail] * 1e6}]] uA, Gm [format %.1f [expr {$gm * 1e6}]] uA/V"
    }
}

# Step 4: follower, RGC amplifier input length, cascode gate diodes
set follower_current [dict get [sizes::currents $sizes] follower]
foreach units {1 2 4 8} {
    set density [expr {$follower_current / $units * [dict get $sizes follower l] / [dict get $sizes follower w]}]
    set gmid [lindex [kit::at tt n [dict get $sizes follower l] $density] 1]
    set peak [kit::peak tt n [dict get $sizes follower l]]
    if {$gmid >= 0.8 * $peak} {
        break
    }
}
dict set sizes follower units $units
note "follower: $units units of W [dict get $sizes follower w] um L [dict get $sizes follower l] um at [format %.2f [expr {$follower_current * 1e6}]] uA, gm/Id [format %.1f $gmid] /V against a ceiling of [format %.1f $peak] /V at tt, 27 C"

proc thermal {corner} {
    return [expr {1.380649e-23 * ([dict get [dict merge $::corners $::hot_crossings] $corner temp] + 273.15) / 1.602176634e-19}]
}
set current [sizes::currents $sizes]
set nmirror [dict get $sizes nmirror]
set cascode_density [expr {[dict get $current tail] / 2.0 * [dict get $nmirror cl] / [dict get $nmirror cw]}]
set ceiling_rows {}
foreach al {1 2 4 8} {
    set worst 1.0
    foreach corner {ff_hot ss_hot fs_hot sf_hot} {
        set pair_density [expr {[dict get $current amp] / 4.0 * $al / [dict get $nmirror aw]}]
        set vsg [lindex [kit::at $corner p $al $pair_density] 0]
        set vgs [lindex [kit::at $corner n [dict get $nmirror cl] $cascode_density] 0]
        set margin [expr {$vsg - $vgs - 4.0 * [thermal $corner]}]
        lappend ceiling_rows [list $al $corner $vsg $vgs $margin]
        set worst [expr {min($worst, $margin)}]
    }
    if {$worst >= 0.05} {
        break
    }
}
dict set sizes nmirror al $al
dict set results ceiling $ceiling_rows
note "RGC amplifier input pair: L $al um, the shortest whose ceiling clears the cascode gate by 50 mV at the hot corners (worst [format %.0f [expr {$worst * 1000}]] mV)"

set x_target 0.2
set cascode_vgs [lindex [kit::at tt n [dict get $nmirror cl] $cascode_density] 0]
set diode_l [dict get $sizes bias vcn_l]
set density [kit::density tt n $diode_l [expr {$cascode_vgs + $x_target}]]
set width [expr {round(100.0 * [dict get $current vcn] * $diode_l / $density) / 100.0}]
set clamped [expr {$width < 0.42 ? ", drawn at the kit's 0.42 um minimum, which sets a lower Vgs" : ""}]
set width [expr {max(0.42, $width)}]
dict set sizes bias vcn_w $width
note "vcn diode: W $width um L $diode_l um, sized for Vgs [format %.3f [expr {$cascode_vgs + $x_target}]] V at tt, 27 C and X_in of $x_target V$clamped"
# The pull-up's cascode sits with its source below its n-well, which the
# single-device sweeps do not hold, so its Vsg is about 0.1 V more than they
# give (a diode sized for 0.35 V at tt read 0.25 V in the block). The diode
# is sized at ff, 125 C, where finding C3 asks 0.4 V for Rout.
set xp_target 0.4
set body_allowance 0.1
proc vcp_diode {sizes} {
    set current [sizes::currents $sizes]
    set pmirror [dict get $sizes pmirror]
    set density [expr {[dict get $current tail] / 2.0 * [dict get $pmirror cl] / [dict get $pmirror cw]}]
    set vsg [expr {[lindex [kit::at ff_hot p [dict get $pmirror cl] $density] 0] + $::xp_target + $::body_allowance}]
    set diode_l [dict get $sizes bias vcp_l]
    set diode_density [kit::density ff_hot p $diode_l $vsg]
    return [list [expr {max(0.42, round(100.0 * [dict get $current vcp] * $diode_l / $diode_density) / 100.0)}] $vsg]
}
lassign [vcp_diode $sizes] width vsg
dict set sizes bias vcp_w $width
note "vcp diode: W $width um L [dict get $sizes bias vcp_l] um, Vsg [format %.3f $vsg] V at ff, 125 C for $xp_target V on the pull-up's bottom device"

# Block operating points: run name -> deck for each corner
proc run_ops {tag sizes corner_set drive points {wide ""}} {
    set decks {}
    dict for {corner values} $corner_set {
        dict set decks ${tag}_$corner [block::op $sizes $values $drive $points $wide]
    }
    spice::run $decks
    set result {}
    dict for {corner values} $corner_set {
        dict set result $corner [block::parse [spice::path ${tag}_$corner deck.out]]
    }
    return $result
}

# Step 5: n-well connection
puts "study: n-well connection"
set wells {}
foreach well {vdd tail} {
    set trial $sizes
    dict set trial nv well $well
    set operating [run_ops well_$well $trial [dict create sf_cold [dict get $corners sf_cold]] balanced {0}]
    set point [dict get $operating sf_cold 0]
    dict set wells $well [list [dict get $point devices cell.M4 vgs] [dict get $point devices cell.Ta vds]]
}
dict set results wells $wells
set saving [expr {[lindex [dict get $wells vdd] 0] - [lindex [dict get $wells tail] 0]}]
dict set sizes nv well [expr {$saving > 0 ? "tail" : "vdd"}]
note "n-wells on [dict get $sizes nv well]: the wide devices' Vsg at sf, -40 C, 1.62 V is [format %.3f [lindex [dict get $wells vdd] 0]] V with the wells on vdd and [format %.3f [lindex [dict get $wells tail] 0]] V on the tails"

# Step 6: headroom at the single drive's extremes, vref and the levers
set extremes [list [expr {-$target_range / 2000.0}] 0 [expr {$target_range / 2000.0}]]
proc scan_vref {tag sizes} {
    set decks {}
    set vrefs {}
    for {set millivolts 780} {$millivolts <= 920} {incr millivolts 5} {
        lappend vrefs [expr {$millivolts / 1000.0}]
    }
    foreach vref $vrefs {
        set trial $sizes
        dict set trial vref $vref
        dict for {corner values} $::corners {
            dict set decks ${tag}_[expr {round($vref * 1000)}]_$corner [block::op $trial $values inp $::extremes]
        }
    }
    spice::run $decks
    set scores {}
    foreach vref $vrefs {
        set trial $sizes
        dict set trial vref $vref
        set operating {}
        dict for {corner values} $::corners {
            dict set operating $corner [block::parse [spice::path ${tag}_[expr {round($vref * 1000)}]_$corner deck.out]]
        }
        lappend scores [list $vref {*}[headroom::score $trial $operating]]
    }
    return [pick::vref $scores]
}
set levers {
    {baseline {}}
    {"sinks in deep weak inversion: NMOS bias unit four times as wide" {bias n_w *4}}
    {"lower-current tails: B up one, I_T down by B / (B + 1), n chosen again" {nv ratio 1}}
    {"lower-current tails again: B up one more, n chosen again" {nv ratio 1}}
    {"NV unit at half the length, same W / L, n chosen again" {nv unit_l *0.5 nv unit_w *0.5}}
    {"NV unit 1.5 times as wide, n chosen again" {nv unit_w *1.5}}
}

# Each lever goes on top of the ones kept before it, and is kept only where
# it raises the sink and tail margin without losing the range
set attempts {}
set kept $sizes
set kept_margin ""
set passed ""
foreach lever $levers {
    lassign $lever name change
    set trial $kept
    foreach {group key step} $change {
        if {$key eq "ratio"} {
            set ratio [dict get $trial ratio]
            dict set trial nv tail_units [expr {round([dict get $trial nv tail_units] * $ratio / ($ratio + $step))}]
            dict set trial ratio [expr {$ratio + $step}]
        } else {
            dict set trial $group $key [expr {[dict get $trial $group $key] * [string range $step 1 end]}]
        }
    }
    puts "study: headroom attempt: $name"

    # choose n again where the lever moves the NV devices' density
    if {[llength $change] > 0 && [lindex $change 0] eq "nv"} {
        set trials {}
        set centre [dict get $trial nv n]
        foreach n [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
            set candidate $trial
            dict set candidate nv n $n
            lassign [worst_ranges [run_ranges attempt[llength $attempts]_n$n $candidate $corners]] balanced single
            lappend trials [list $n [expr {min($balanced, $single)}]]
        }
        set best_n [pick::largest $trials 1]
        dict set trial nv n [lindex $best_n 0]
        puts "study: n = [lindex $best_n 0] gives the largest range for this lever"
    }
    lassign [scan_vref attempt[llength $attempts] $trial] vref traded value worst
    dict set trial vref $vref
    set names [run_ranges attempt[llength $attempts] $trial $corners]
    lassign [worst_ranges $names] balanced single
    set supply [dict get [sizes::budget $trial] total]
    set held [expr {min($balanced, $single) >= $target_range}]
    set better [expr {$kept_margin eq "" || ($held && $traded > $kept_margin + 0.001)}]
    lappend attempts [list $name $vref $value $worst $balanced $single $supply $trial $traded [expr {$better ? "kept" : "undone"}]]
    puts [format "study: vref %.3f V, sink and tail %+.0f mV, tightest margin %+.0f mV, sink %.3f V (%s), tail %.3f V (%s), NV %.3f V, Vsg %.3f V, range %.0f / %.0f mVpp, %s" \
        $vref [expr {1000 * $traded}] [expr {1000 * $value}] [dict get $worst sink] [dict get $worst sink_at] [dict get $worst tail] [dict get $worst tail_at] \
        [dict get $worst nv] [dict get $worst vsg] $balanced $single [expr {$better ? "kept" : "undone"}]]
    if {$better} {
        set kept $trial
        set kept_margin $traded
        set kept_value $value
        set kept_name $name
    }
    if {$held && $value >= 0} {
        set passed $trial
        break
    }
}
dict set results attempts $attempts
if {$passed ne ""} {
    set sizes $passed
    note "headroom: attempt [llength $attempts] ([lindex $attempts end 0]) holds every margin and the range, vref [dict get $sizes vref] V"
} else {
    set sizes $kept
    note "headroom: no attempt holds every budget; the levers kept up to '$kept_name' leave the input stage [format %.0f [expr {-1000 * $kept_value}]] mV short of its tightest budget at vref [dict get $sizes vref] V, while the range holds in both drives"
}

# Even counts for the tails and sinks, so that each pair of groups can share
# one centroid in the layout's arrays. It comes after the levers because the
# ratio lever scales the tail count.
set odd "NV tails [dict get $sizes nv tail_units] and follower sinks [dict get $sizes follower sink_units] units"
set budget_before [sizes::budget $sizes]
lassign [sizes::even_units $sizes] sizes split
dict for {name value} [sizes::budget $sizes] {
    if {abs($value - [dict get $budget_before $name]) > 1e-12} {
        error "study: even counts moved the $name current"
    }
}
if {[llength $split]} {
    set halved {}
    foreach type $split {
        set key [dict get $sizes::types $type width]
        lappend halved "[dict get {p PMOS n NMOS} $type] W [dict get $sizes {*}$key] um L [dict get $sizes bias ${type}_l] um"
    }
    set counts [list "tails [dict get $sizes nv tail_units]" "sinks [dict get $sizes follower sink_units]" \
        "reference [dict get $sizes bias reference_units]" "feed [dict get $sizes bias pfeed_units]" \
        "PMOS diode [dict get $sizes bias pdiode_units]" "vcn [dict get $sizes bias vcn_units]" \
        "vcp [dict get $sizes bias vcp_units]" "RGC amplifier tails [dict get $sizes nmirror amp_tail_units]"]
    note "even counts: $odd; an odd count cannot share one exact centroid, so the bias unit is halved ([join $halved {, }]) and every count of a halved type doubled ([join $counts {, }]), each branch at its current and density"
} else {
    note "even counts: $odd, both even already"
}

set current [sizes::currents $sizes]
note "chosen: n = [dict get $sizes nv n], unit W [dict get $sizes nv unit_w] um L [dict get $sizes nv unit_l] um, I_T = [report::micro [dict get $current tail]] uA, B = [dict get $sizes ratio], vref = [dict get $sizes vref] V, n-wells on [dict get $sizes nv well], design total [report::micro [dict get [sizes::budget $sizes] total]] uA"

# Step 7: pull-up cascode length from the output resistance (finding C3)
puts "study: pull-up cascode"
set rout_points [dict create tt [dict get $corners tt]]
foreach process {tt ss sf fs ff} {
    foreach vdd {1.62 1.98} {
        foreach temp {-40 125} {
            dict set rout_points ${process}_[string map {. v} $vdd]_$temp [list process $process vdd $vdd temp $temp]
        }
    }
}
set rout_target 200.0
set bandwidth_floor 12.5

# The input cascode carries the same current a unit as the output cascode
# and must match its Vsg, or X_in and X_out part and the copy errs. At the
# output cascode's own size its gate area at X_in puts a pole under the
# unity gain of the mirror input's local loop, which oscillates with a 4 um
# cascode, so it takes the shortest kit length whose width, matched at tt,
# keeps the two Vsg within 10 mV at every corner.
set match_limit 0.010
proc input_cascode {sizes} {
    set unit [expr {[dict get [sizes::currents $sizes] tail] / 2.0}]
    set pmirror [dict get $sizes pmirror]
    set density [expr {$unit * [dict get $pmirror cl] / [dict get $pmirror cw]}]
    set vsg [lindex [kit::at tt p [dict get $pmirror cl] $density] 0]
    set candidates {}
    foreach jl $::kit::lengths {
        if {$jl > [dict get $pmirror cl]} {
            continue
        }
        set jw [format %g [expr {max(0.42, round(100.0 * $unit * $jl / [kit::density tt p $jl $vsg]) / 100.0)}]]
        set worst 0.0
        dict for {corner values} $::corners {
            set difference [expr {[lindex [kit::at $corner p $jl [expr {$unit * $jl / $jw}]] 0] - [lindex [kit::at $corner p [dict get $pmirror cl] $density] 0]}]
            set worst [expr {max($worst, abs($difference))}]
        }
        lappend candidates [list $jl [expr {-$worst}] $jw]
    }
    lassign [pick::shortest $candidates [expr {-$::match_limit}]] chosen
    lassign $chosen jl worst jw
    return [list $jw $jl [expr {-$worst}]]
}
set cascode_ratio [expr {[dict get $sizes pmirror cw] / double([dict get $sizes pmirror cl])}]
set decks {}
set trials {}
foreach cl {0.5 1 2 4} {
    set trial $sizes
    dict set trial pmirror cl $cl
    dict set trial pmirror cw [format %g [expr {$cl * $cascode_ratio}]]
    dict set trial bias vcp_w [lindex [vcp_diode $trial] 0]
    lassign [input_cascode $trial] jw jl
    dict set trial pmirror jw $jw
    dict set trial pmirror jl $jl
    dict set trials $cl $trial
    set netlist [block::netlist $trial]
    dict for {point values} $rout_points {
        dict set decks pullup_${cl}_$point [output::deck $netlist dota_study $trial $values {0}]
    }
    dict for {corner values} $corners {
        dict set decks pullup_gm_${cl}_$corner [bench::gm $trial $values $netlist dota_study]
    }
}
spice::run $decks
set candidates {}
set pullup_rows {}
dict for {cl trial} $trials {
    set figures {}
    dict for {point values} $rout_points {
        set conductances [output::read [spice::path pullup_${cl}_$point deck.out] {0}]
        foreach output {outp outn} {
            set values [dict get $conductances $output 0]
            lappend figures [list $point $output [output::mohm [dict get $values total]] \
                [output::mohm [dict get $values pu]] [output::mohm [dict get $values pd]]]
        }
    }
    lassign [pick::least $figures 2] worst_at worst_output worst
    set pullup [lindex [pick::least $figures 3] 3]
    set bandwidths {}
    dict for {corner values} $corners {
        set bench [gm::figures [spice::path pullup_gm_${cl}_$corner gm.txt]]
        lappend bandwidths [list $corner [expr {min([dict get $bench bw_p_mhz], [dict get $bench bw_n_mhz])}]]
    }
    lassign [pick::least $bandwidths 1] bandwidth_at bandwidth
    if {$bandwidth >= $bandwidth_floor} {
        lappend candidates [list $cl $worst]
    }
    lappend pullup_rows [list $cl [dict get $trial pmirror cw] [dict get $trial pmirror jw] [dict get $trial pmirror jl] \
        [dict get $trial bias vcp_w] $worst "$worst_at $worst_output" $pullup $bandwidth $bandwidth_at]
}
dict set results pullup $pullup_rows
if {![llength $candidates]} {
    error "study: no pull-up cascode keeps $bandwidth_floor MHz of Gm bandwidth"
}
lassign [pick::shortest $candidates $rout_target] chosen met
set cl [lindex $chosen 0]
set sizes [dict get $trials $cl]
note "pull-up cascode: W [dict get $sizes pmirror cw] um L $cl um at the same W/L, [expr {$met ? "the shortest" : "no length that keeps $bandwidth_floor MHz of bandwidth reaches $rout_target MOhm; the one"}] whose worst Rout over the rout points is [expr {$met ? "at least $rout_target MOhm" : "largest"}] ([format %.0f [lindex $chosen 1]] MOhm), vcp diode W [dict get $sizes bias vcp_w] um"
lassign [input_cascode $sizes] jw jl difference
note "pull-up input cascode: W $jw um L $jl um, the shortest kit length whose Vsg, matched at tt, stays within [format %.1f [expr {$difference * 1000}]] mV of the output cascode's at every corner"

# Step 8: gate capacitance on out2's amplifier output (finding D1)
puts "study: out2 loop compensation"
set margin_target 60.0
set decks {}
set trials {}
foreach units {0 1 2 3 4 6 8} {
    set trial $sizes
    dict set trial nmirror comp_units $units
    dict set trials $units $trial
    set netlist [block::netlist $trial]
    dict for {corner values} $corners {
        foreach case {none regulated} {
            dict set decks loop_${units}_${case}_$corner [loop::deck $trial $values $netlist dota_study [dict get $loop::cases $case]]
        }
    }
}
spice::run $decks
set candidates {}
set loop_rows {}
dict for {units trial} $trials {
    set margins {}
    dict for {corner values} $corners {
        foreach case {none regulated} {
            dict for {name figures} [loop::read [spice::path loop_${units}_${case}_$corner deck.out]] {
                lappend margins [list "$name, $case, $corner" [dict get $figures margin] [dict get $figures ugf]]
            }
        }
    }
    lassign [pick::least $margins 1] worst_at worst ugf
    lappend candidates [list $units $worst]
    lappend loop_rows [list $units $worst $worst_at $ugf]
}
dict set results loops $loop_rows
lassign [pick::shortest $candidates $margin_target] chosen met
set sizes [dict get $trials [lindex $chosen 0]]
note "out2 compensation: [lindex $chosen 0] units of the cascode's size on out2's amplifier output, [expr {$met ? "the fewest" : "no count reaches $margin_target degrees; the count"}] whose worst phase margin over every loop and corner, with and without 50 fF on each regulated node, is [expr {$met ? "at least $margin_target degrees" : "largest"}] ([format %.1f [lindex $chosen 1]] degrees)"

# Step 9: operating point and budgets of the block at rest
puts "study: block operating points"
set op_corners [dict merge $corners $hot_crossings]
set operating [run_ops block $sizes $op_corners balanced {0}]
set stacks {}
set branches {}
dict for {corner points} $operating {
    set point [dict get $points 0]
    set devices [dict get $point devices]
    set nodes [dict get $point nodes]
    set vdd [dict get $op_corners $corner vdd]
    set margins [headroom::margins $sizes $point]

    # headroom stacks
    set x_in [dict get $nodes x1.xn1.xin]
    set ceiling [expr {[dict get $nodes x1.xn1.ta] - [dict get $devices n1.Ba vdsat]}]
    set amp_out [dict get $nodes x1.xn1.g]
    set low [expr {[dict get $nodes x1.xn1.xout] + [dict get $devices n1.Cout vdsat]}]
    set high [expr {$vdd - [dict get $devices p1.O vds] - [dict get $devices p1.C vdsat]}]
    set copy [expr {min([dict get $nodes x1.copy1], [dict get $nodes x1.copy2])}]
    lappend stacks [list $corner [dict get $margins follower] [dict get $margins sink] [dict get $margins tail] \
        [dict get $margins vsg] [dict get $nodes x1.side1] $x_in [expr {$copy - $x_in}] $amp_out $ceiling \
        [dict get $devices p1.O vds] $low $high]

    # branch currents from vdd
    set sum [block::branches $point]
    dict set branches $corner $sum
}
dict set results stacks $stacks
dict set results branches $branches
dict set results design_budget [sizes::budget $sizes]

# Step 10: y(x) against the bare cell in ngspice
puts "study: y(x) against ngspice"
set n [dict get $sizes nv n]
spice::run [dict create bare [bench::bare $sizes [dict get $corners tt] 0.3 0.6]]
lassign [chord::read [spice::path bare transfer.txt] 1] voltages side1
lassign [chord::read [spice::path bare transfer.txt] 3] voltages side2
set unit [expr {[dict get [sizes::currents $sizes] tail] / ($n + 1.0)}]
set transfer [lmap a $side1 b $side2 {expr {($b - $a) / (2.0 * $unit)}}]
set zero 0
foreach v $voltages {
    if {abs($v) < 1e-9} {
        break
    }
    incr zero
}
set slope [expr {([lindex $transfer $zero+1] - [lindex $transfer $zero-1]) / ([lindex $voltages $zero+1] - [lindex $voltages $zero-1])}]
set alpha [lindex [nv::coefficients $n] 0]
set vb [expr {$alpha / $slope}]
set compare {}
set handle [open build/sizing/nv_compare.txt w]
foreach v $voltages y $transfer {
    if {$v >= 0} {
        set x [expr {$v / $vb}]
        puts $handle "$x [nv::y $x $n] $y"
    }
}
close $handle
foreach x {0.25 0.5 0.75 1.0 1.5 2.0 2.5 3.0 3.5 4.0} {
    set v [expr {$x * $vb}]
    if {$v > 0.6} {
        break
    }
    set index [expr {$zero + int(round($v / 0.002))}]
    set y [lindex $transfer $index]
    set xs [expr {[lindex $voltages $index] / $vb}]
    lappend compare [list $xs [nv::y $xs $n] $y]
}
dict set results compare $compare
dict set results vb $vb
note "y(x): the ngspice cell at tt, 27 C gives an effective Vb of [format %.1f [expr {$vb * 1000}]] mV, from its slope at 0 V"
if {[auto_execok gnuplot] ne ""} {
    exec gnuplot -e "n=$n" sizing/nv_plot.gp
    note "plot written to doc/nv_transfer.png"
} else {
    error "study: gnuplot is missing; make install installs it"
}

# Step 11: the ratio-1 variant
puts "study: ratio-1 variant"
set names [run_ranges ratio1 $sizes $corners 2]
set ratio_one {}
foreach name $names {
    set drives [ranges $name]
    lappend ratio_one [list [string range $name 7 end] [dict get $drives balanced range_mvpp] \
        [expr {min([dict get $drives inp range_mvpp], [dict get $drives inn range_mvpp])}]]
}
dict set results ratio_one $ratio_one

# Step 12: the chosen sizes at every range corner, and Gm at tt
puts "study: final ranges"
set names [run_ranges final $sizes $range_corners]
set final {}
foreach name $names {
    set drives [ranges $name]
    lappend final [list [string range $name 6 end] [dict get $drives balanced range_mvpp] \
        [dict get $drives inp range_mvpp] [dict get $drives inn range_mvpp] [dict get $drives balanced gm]]
}
dict set results final $final
set tt_gm [expr {[dict get $sizes ratio] * [lindex [lsearch -inline -index 0 $final tt_1v8] 4]}]
note "Gm at tt, 27 C from the cell and B: [format %.1f [expr {$tt_gm * 1e6}]] uA/V"

sizes::write sizing/dota_nv.sizes $sizes $notes
report::write doc/sizing.md $results $sizes
puts "study: wrote sizing/dota_nv.sizes and the tables of doc/sizing.md"
