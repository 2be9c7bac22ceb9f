#!/usr/bin/env tclsh
# Wiring budgets of the drawn block

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root sizing report.tcl]
source [file join $root sizing loop.tcl]
source [file join $root study loop_extracted_netlist.tcl]
source [file join $here budgets_sum.tcl]

# Extract the block of make layout with a configuration of its own, since
# signoff/dota.toml does not list the block's layout yet
set folder build/study/budgets
file mkdir $folder
if {![file exists build/layout/dota_nv.gds]} {
    puts "budgets: no build/layout/dota_nv.gds; run make layout"
    exit 1
}
set handle [open $folder/block.toml w]
puts $handle "include = \"signoff/dota.limits.toml\"\nname = \"budgets\""
puts $handle "\[\[cell\]\]\nname = \"dota_nv\"\nlayout = \"build/layout/dota_nv.gds\""
puts $handle "schematic = \"build/xschem/dota_nv.spice\"\nparasitics = \"rc\""
close $handle
puts "budgets: signoff extract $folder/block.toml dota_nv"
file delete -force build/extracted/dota_nv.spice
if {[catch {exec signoff extract $folder/block.toml dota_nv 2>@1} output]} {
    puts $output
    puts "budgets: the extraction failed"
    exit 1
}
set handle [open build/extracted/dota_nv.spice]
set text [read $handle]
close $handle

# Table between the guide's markers
set rows [budgets::table $text]
set lines [list "Made by `make budgets` on [clock format [clock seconds] -format %Y-%m-%d] from build/extracted/dota_nv.spice, the block of `make layout` extracted with parasitics = \"rc\"." "" \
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
set path doc/dota.md
report::replace $path [dict create budgets [join $lines \n]]
puts "budgets: wrote $path; over their budgets: [expr {[llength $over] ? [join $over {, }] : "none"}]"
