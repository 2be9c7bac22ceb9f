#!/usr/bin/env tclsh
# Wiring budgets of the drawn block

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root sizing report.tcl]
source [file join $root sizing loop.tcl]
source [file join $root study loop_extracted_netlist.tcl]
source [file join $here budgets_sum.tcl]

# Extract the block of make layout twice: with parasitics = "c" through a
# configuration of its own, for Magic's own lumped net capacitance, and
# with "rc" as signoff/dota.toml extracts it
set folder build/study/budgets
file mkdir $folder
if {![file exists build/layout/dota_nv.gds]} {
    puts "budgets: no build/layout/dota_nv.gds; run make layout"
    exit 1
}
set handle [open $folder/lumped.toml w]
puts $handle "include = \"signoff/dota.limits.toml\"\nname = \"budgets\""
puts $handle "\[\[cell\]\]\nname = \"dota_nv\"\nlayout = \"build/layout/dota_nv.gds\""
puts $handle "schematic = \"build/xschem/dota_nv.spice\"\nparasitics = \"c\""
close $handle
foreach {config copy} [list $folder/lumped.toml $folder/dota_nv_c.spice signoff/dota.toml ""] {
    puts "budgets: signoff extract $config dota_nv"
    file delete -force build/extracted/dota_nv.spice
    if {[catch {exec signoff extract $config dota_nv 2>@1} output]} {
        puts $output
        puts "budgets: the extraction failed"
        exit 1
    }
    if {$copy ne ""} {
        file copy -force build/extracted/dota_nv.spice $copy
    }
}
set handle [open build/extracted/dota_nv.spice]
set text [read $handle]
close $handle
set handle [open $folder/dota_nv_c.spice]
set lumped [read $handle]
close $handle

# Table between the guide's markers
set rows [budgets::table $text]
set lines [list "Made by `make budgets` on [clock format [clock seconds] -format %Y-%m-%d] from build/extracted/dota_nv.spice, the block of `make layout` extracted as signoff/dota.toml extracts it." "" \
    "| net | wiring (fF) | budget (fF) | verdict | difference from its pair (%) | pair |" "|---|---|---|---|---|---|"]
set over {}
foreach row $rows {
    lassign $row net femto budget holds difference matched
    lappend lines [format "| %s | %.1f | %d | %s | %.1f | %s |" $net $femto $budget \
        [expr {$holds ? "within" : "**over**"}] $difference [expr {$matched ? "within 5%" : "**apart**"}]]
    puts [format "budgets: %s %.1f fF against %d fF, %.1f%% from its pair" $net $femto $budget $difference]
    if {!$holds} {
        lappend over $net
    }
}
# Compare each net's sum with Magic's lumped figure
set second [budgets::table $lumped]
foreach row $rows other $second {
    puts [format "budgets: %s %.1f fF from the RC netlist, %.1f fF from the lumped one" [lindex $row 0] [lindex $row 1] [lindex $other 1]]
}
set apart [budgets::apart $rows $second 2.0]
if {[llength $apart]} {
    puts "budgets: [join $apart {, }] differ from Magic's lumped capacitance by more than 2%"
    exit 1
}
lassign [lindex $rows 2] net femto
lassign [lindex $second 2] - lumped_femto
lappend lines "" [format "Magic's lumped extraction of the same layout (parasitics = \"c\") gives %s %.1f fF against the %.1f fF summed here, and every budgeted net agrees within 2%%." $net $lumped_femto $femto]

set path doc/dota.md
report::replace $path [dict create budgets [join $lines \n]]
puts "budgets: wrote $path; over their budgets: [expr {[llength $over] ? [join $over {, }] : "none"}]"
