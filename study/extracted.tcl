#!/usr/bin/env tclsh
# Table of the schematic against the extracted block

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
package require json
source [file join $root sizing report.tcl]
source [file join $root cace sheet.tcl]
source [file join $here extracted_table.tcl]

set benches {dc gm rout thd mismatch}
set run build/signoff/dota-nv

# Read the extracted netlist's figures from the last signoff run, which
# must have run the whole table
set report $run/report.json
set figures $run/spec/values.csv
foreach path [list $report $figures] {
    if {![file exists $path]} {
        puts "extracted: no $path; run `signoff run signoff/dota.toml` first"
        exit 1
    }
}
set handle [open $report]
set verdict [json::json2dict [read $handle]]
close $handle
set layout [versus::read $figures]
set made [clock format [file mtime $figures] -format %Y-%m-%d -gmt 1]

# Run each bench on the schematic at every corner
set schematic {}
foreach bench $benches {
    puts "extracted: signoff sim signoff/dota.toml $bench --schematic"
    if {[catch {exec signoff sim signoff/dota.toml $bench --schematic 2>@1} output]} {
        puts "extracted: signoff sim ended with: [lindex [split $output \n] end]"
    }
    lappend schematic {*}[versus::read build/signoff/dota-nv.sim.$bench/spec/values.csv]
}

# Rows of the table with a bench, in the specification's order
set rows {}
foreach row [sheet::rows [sheet::toml signoff/dota.limits.toml] [sheet::toml signoff/dota.toml]] {
    if {[dict get $row bench] ne "layout"} {
        lappend rows $row
    }
}
set corners [lmap corner [dict get [sheet::toml signoff/dota.limits.toml] corner] {dict get $corner name}]
set lines [versus::table $rows $corners $schematic $layout]

# Add the block's area from the same run
set area ""
if {[dict exists $verdict figures dota_nv.area_um2]} {
    set area [format " The block's bounding box is %.0f um2 in that run." [dict get $verdict figures dota_nv.area_um2]]
}
set text [join [concat [list "The extracted column is the RC-extracted block in `signoff run signoff/dota.toml` of $made, and the schematic column is `signoff sim signoff/dota.toml BENCH --schematic` for each bench, both written by `make extracted`. Each cell is the worst value at that corner over its grid of supplies and temperatures, or the statistic of its samples.$area" ""] $lines] \n]
report::replace doc/dota.md [dict create extracted $text]
puts "extracted: wrote doc/dota.md, [expr {[llength $lines] - 2}] rows"
