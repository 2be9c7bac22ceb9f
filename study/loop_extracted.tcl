#!/usr/bin/env tclsh
# Loops with the extracted mirror

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
foreach part {spice chord cell benches sizes loop report} {
    source [file join $root sizing $part.tcl]
}
source [file join $here loop_extracted_netlist.tcl]

set cell dota_nrgc
set mirror dota_nrgc
set extraction build/extracted/$cell.spice
set spice::root build/study/loops_extracted
set spice::jobs [expr {[info exists env(STUDY_JOBS)] ? $env(STUDY_JOBS) : 2}]
set start [clock seconds]

# Extraction
if {![file exists build/layout/$cell.gds]} {
    puts "loops-extracted: no build/layout/$cell.gds; run make layout"
    exit 1
}
puts "loops-extracted: signoff extract signoff/dota.toml $cell"
file delete -force $extraction
if {[catch {exec signoff extract signoff/dota.toml $cell 2>@1} output]} {
    puts $output
    puts "loops-extracted: the extraction of $cell failed"
    exit 1
}
set text [chord::text $extraction "loops-extracted: signoff extract wrote no netlist"]
puts "loops-extracted: read $extraction"

# Wiring capacitance
set nets {
    xout  {X_out  {regulated node of out}}
    xout2 {X_out2 {regulated node of out2}}
    g     {g      {amplifier output of out}}
    g2    {g2     {amplifier output of out2}}
}
set wiring_rows {}
set over {}
dict for {net values} $nets {
    lassign $values label role
    set farads [extracted::capacitance $text $net]
    set verdict [expr {[extracted::allowed $farads] ? "within" : "**over**"}]
    if {![extracted::allowed $farads]} {
        lappend over "$label ([format %.1f [expr {$farads * 1e15}]] fF)"
    }
    lappend wiring_rows [list [expr {$label eq $net ? $net : "$label ($net)"}] $role [format %.1f [expr {$farads * 1e15}]] \
        [format %.0f [expr {$loop::allowance * 1e15}]] $verdict]
    puts [format "loops-extracted: %s %.2f fF" $label [expr {$farads * 1e15}]]
}

# Decks of the schematic and of the extracted mirror in both instances,
# bare and with the allowance on the regulated nodes
set schematic [chord::text build/xschem/dota_nv.spice "loops-extracted: run make netlists; no netlist"]
set drawn [extracted::mirror $schematic $text $cell $mirror]
set sizes [sizes::read sizing/dota_nv.sizes]
set runs [list schematic [list $schematic none] extracted [list $drawn none] \
    extracted_regulated [list $drawn regulated]]
set decks {}
dict for {corner values} $bench::corners {
    dict for {run pair} $runs {
        lassign $pair netlist case
        dict set decks ${run}_$corner [loop::deck $sizes $values $netlist dota_nv [dict get $loop::cases $case]]
    }
}
file mkdir $spice::root
spice::run $decks

# Loops
set loop_rows {}
set loop_miss {}
dict for {corner values} $bench::corners {
    set figures {}
    dict for {run pair} $runs {
        dict set figures $run [loop::read [spice::path ${run}_$corner deck.out]]
    }
    foreach name [dict keys $loop::loops] {
        set row [list $corner $name]
        dict for {run pair} $runs {
            set margin [dict get $figures $run $name margin]
            lappend row [format %.1f [expr {[dict get $figures $run $name ugf] / 1e6}]] \
                [expr {[loop::holds $margin] ? [format %.1f $margin] : "**[format %.1f $margin]**"}]
            if {![loop::holds $margin]} {
                lappend loop_miss "$name at $corner, $run ([format %.1f $margin] degrees)"
            }
        }
        lappend loop_rows $row
    }
}

# Report
set made "Made by `make loops-extracted` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from build/xschem/dota_nv.spice and $extraction."
set wiring_table [report::table {node role {extracted (fF)} {allowance (fF)} verdict} $wiring_rows]
set loop_table [report::table {corner loop {schematic UGF (MHz)} {schematic margin (degrees)} \
    {extracted UGF (MHz)} {extracted margin (degrees)} {extracted + 50 fF UGF (MHz)} {extracted + 50 fF margin (degrees)}} $loop_rows]
report::replace doc/dota.md [dict create loops_extracted "$made\n\n$wiring_table\n\n$loop_table"]
puts "loops-extracted: wrote doc/dota.md"

foreach item $over {
    puts "loops-extracted: wiring over the [format %.0f [expr {$loop::allowance * 1e15}]] fF allowance: $item"
}
foreach item $loop_miss {
    puts "loops-extracted: phase margin under $loop::floor degrees: $item"
}
puts "loops-extracted: done in [expr {[clock seconds] - $start}] s"
exit [expr {[llength $loop_miss] ? 1 : 0}]
