# Wiring budget tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study f1.tcl]
set run [file join $root build tests f1]
file delete -force $run
file mkdir $run
set spice::root $run
set spice::jobs 1

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set netlist [chord::text $root/build/xschem/tb_gm_nv.spice "f1.test: run make netlists; no gm testbench"]
set tt {process tt vdd 1.8 temp 27}

# Capacitors on the nets
test f1-landed {each budget lands on its own net to ground in the written deck's block} -body {
    set path [spit $run/budgets.sp [f1::deck "f1 test" [f1::add $netlist $f1::top $f1::budgets] $tt ""]]
    set landed {}
    foreach capacitor [f1::landed [chord::text $path "no deck"]] {
        lassign $capacitor name plus minus value
        if {[string match *cwire_* $name]} {
            lappend landed [list $plus $minus [format %.0f [expr {$value * 1e15}]]]
        }
    }
    lsort $landed
} -result {{x1.copy1 0 40} {x1.copy2 0 40} {x1.side1 0 25} {x1.side2 0 25} {x1.xcell.fn 0 50} {x1.xcell.fp 0 50}}
test f1-check {the written deck passes the check on its block} -body {
    f1::check [f1::add $netlist $f1::top $f1::budgets] $f1::top $f1::budgets
} -result {x1}
test f1-missing-net {a netlist whose block has no net copy1 fails} -body {
    f1::add [string map {" copy1 " " copy9 "} $netlist] $f1::top $f1::budgets
} -returnCodes error -match glob -result {*subcircuit dota_nv has no net copy1*}
test f1-missing-instance {a budget below an instance that the block lacks fails} -body {
    f1::add $netlist $f1::top {xinput.fp 50e-15}
} -returnCodes error -match glob -result {*subcircuit dota_nv has no instance xinput*}
test f1-port {a budget on a port of the input cell lands on the block's net, which the check refuses} -body {
    f1::check [f1::add $netlist $f1::top {xcell.side1 25e-15}] $f1::top {xcell.side1 25e-15}
} -returnCodes error -match glob -result {*lands on x1.side1 and 0, not on a budgeted net*}
test f1-twice {a deck with the budgets added twice fails the check} -body {
    f1::check [f1::add [f1::add $netlist $f1::top $f1::budgets] $f1::top $f1::budgets] $f1::top $f1::budgets
} -returnCodes error -match glob -result {*two wiring capacitors land on x1.*}
test f1-none {a deck without the capacitors fails the check} -body {
    f1::check $netlist $f1::top $f1::budgets
} -returnCodes error -match glob -result {*no wiring capacitor lands on x1.copy1*}

# The deck without budgets against signoff's gm bench at tt, 17.2 MHz in
# the compare table of doc/dota.md
test f1-schematic-tt {without the budgets both bandwidths at tt are the signoff bench's 17.2 MHz within 0.1 MHz} -body {
    puts "f1.test: gm bench at tt without the budgets"
    spice::run [dict create schematic_tt [f1::deck "f1 test at tt" $netlist $tt [sheet::options $root]]]
    set figures [gm::figures [spice::path schematic_tt gm.txt]]
    puts [format "f1.test: bw_p %.2f MHz, bw_n %.2f MHz" [dict get $figures bw_p_mhz] [dict get $figures bw_n_mhz]]
    list [expr {abs([dict get $figures bw_p_mhz] - 17.2) < 0.1}] [expr {abs([dict get $figures bw_n_mhz] - 17.2) < 0.1}]
} -result {1 1}

cleanupTests
