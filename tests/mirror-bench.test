# Mirror copy-error bench: its figure against a hand calculation, and
# planted errors of either sign, on the mirrors' schematic netlists at tt

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build tests mirror_bench]
file delete -force $run
file mkdir $run
source [file join $root sweeps mirror.tcl]

# Write the bench deck for the sweep, with the kit's models, the netlists
# and extra lines
proc deck {name extra {corner {tt 1.8 27}} {swap {}}} {
    set path [file join $::run $name.sp]
    exec env DECK=$path [info nameofexecutable] [file join $::root benches mirror_deck.tcl]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    lassign $corner process vdd temp
    set head ".lib $lib $process\n.param vdd=$vdd\n.temp $temp\n"
    foreach spec $::sweep {
        set cell [dict get $spec name]
        set netlist [file join $::root build tiles $cell.spice]
        if {$cell eq $swap} {
            set netlist [swapped $cell $netlist]
        }
        append head ".include $netlist\n"
    }
    append head [join $extra \n]\n
    set lines [split $text \n]
    set lines [linsert $lines 1 $head]
    set index [lsearch -exact $lines "set noaskquit"]
    set lines [linsert $lines [expr {$index + 1}] "set num_threads=1"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# A copy of an rgc mirror's netlist with its amplifier's inputs swapped
proc swapped {cell path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X[AB]\d+ } $line]} {
            set line [string map {" xin " " xout " " xout " " xin "} $line]
        }
        lappend lines $line
    }
    set copy [file join $::run ${cell}_swapped.spice]
    set handle [open $copy w]
    puts $handle [join $lines \n]
    close $handle
    return $copy
}

# Run a deck; return the printed figures by name, in order
proc simulate {path} {
    set output [exec ngspice -b $path 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# Drawn ratio and design input of each cell, from the sweep
proc design {index} {
    set spec [lindex $::sweep $index]
    set ratio [expr {[dict exists $spec ratio] ? [dict get $spec ratio] : 1}]
    set fingers [expr {[dict exists $spec fingers] ? [dict get $spec fingers] : 1}]
    set density [dict get {n 1e-6 p 0.4e-6} [dict get $spec type]]
    set input [expr {2 * $fingers * double([dict get $spec w]) / [dict get $spec l] * $density}]
    return [list $ratio $input]
}

set clean [simulate [deck clean {}]]

test mirror-hand {each error_pct equals abs(100 (Iout / (ratio Iin) - 1)) from the drawn ratio, within 0.001} -body {
    set wrong {}
    foreach error [dict get $clean error_pct] current [dict get $clean iout_ua] index {0 1 2 3 4 5} {
        lassign [design $index] ratio input
        set hand [expr {abs(100 * ($current * 1e-6 / ($ratio * $input) - 1))}]
        if {abs($hand - $error) > 0.001} {
            lappend wrong "[dict get [lindex $::sweep $index] name]: $error against $hand"
        }
    }
    set wrong
} -result {}
test mirror-current {the ratio-8 cell's output is 8 times its input within 1%, not an eighth or twice} -body {
    lassign [design 4] ratio input
    set current [lindex [dict get $clean iout_ua] 4]
    expr {abs($current * 1e-6 / (8 * $input) - 1) < 0.01}
} -result 1
test mirror-low {an output 1.2% low, just past the 1% limit, prints 1.2} -body {
    lassign [design 0] ratio input
    set figures [simulate [deck low [list "Iplant vdd out1 [expr {0.012 * $input}]"]]]
    set base [lindex [dict get $clean error_pct] 0]
    set value [lindex [dict get $figures error_pct] 0]
    expr {abs($value - abs(-1.2 + ([lindex [dict get $clean iout_ua] 0] * 1e-6 / $input - 1) * 100)) < 0.01 && $value > 1}
} -result 1
test mirror-high {an output 1.2% high prints about 1.2 as well} -body {
    lassign [design 0] ratio input
    set figures [simulate [deck high [list "Iplant out1 0 [expr {0.012 * $input}]"]]]
    set value [lindex [dict get $figures error_pct] 0]
    expr {abs($value - abs(1.2 + ([lindex [dict get $clean iout_ua] 0] * 1e-6 / $input - 1) * 100)) < 0.01 && $value > 1}
} -result 1
test mirror-swapped-tt {an rgc amplifier with swapped inputs fails the row at tt} -body {
    set figures [simulate [deck swapped_tt {} {tt 1.8 27} mirror_n_rgc8]]
    expr {[lindex [dict get $figures error_pct] 4] > 1}
} -result 1
test mirror-swapped-fs-hot {an rgc amplifier with swapped inputs fails the row at fs, 125 C, 1.62 V} -body {
    set figures [simulate [deck swapped_fs {} {fs 1.62 125} mirror_n_rgc8]]
    list [expr {[lindex [dict get $figures error_pct] 4] > 1}] [lindex [dict get $figures rout_mohm] 0]
} -match glob -result {1 *}
test mirror-negative-rout {an rgc output whose resistance reads negative fails however small its copy error} -body {
    set figures [simulate [deck negative [list "Gneg out5 0 out5 0 -2e-9"]]]
    list [expr {[lindex [dict get $figures rout_mohm] 0] < 0}] \
        [expr {[lindex [dict get $figures error_pct] 4] > 100}] \
        [expr {[lindex [dict get $figures error_pct] 4] < 100.2}]
} -result {1 1 1}
test mirror-rout {each rgc cell prints a positive output resistance} -body {
    set values [dict get $clean rout_mohm]
    list [llength $values] [expr {[lindex $values 0] > 0 && [lindex $values 1] > 0}]
} -result {2 1}

cleanupTests
