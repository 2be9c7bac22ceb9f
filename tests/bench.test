# Pair offset bench: what it prints for planted offsets of either sign,
# simulated on the pairs' schematic netlists at tt, 1.8 V, 27 C.

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build tests bench]
file delete -force $run
file mkdir $run

# The bench deck with the kit's models, the pairs' netlists, and a voltage
# planted in series with the gate of chosen pairs (index -> volts)
proc deck {plants} {
    set handle [open [file join $::root benches pair.sp]]
    set text [read $handle]
    close $handle
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set head ".lib $lib tt\n.param vdd=1.8\n.temp 27\n"
    foreach path [lsort [glob [file join $::root build tiles pair_*.spice]]] {
        append head ".include $path\n"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^Ea(\d+) (\S+) (.*)$} $line -> index gate rest] && [dict exists $plants $index]} {
            lappend lines "Ea$index ${gate}_p $rest" "Vplant$index $gate ${gate}_p [dict get $plants $index]"
            continue
        }
        lappend lines $line
        if {$line eq "set noaskquit"} {
            lappend lines "set num_threads=1"
        }
    }
    set lines [linsert $lines 1 $head]
    return [join $lines \n]
}

# Run ngspice; return {exit-code offsets errors}
proc simulate {name plants} {
    set path [file join $::run $name.sp]
    set handle [open $path w]
    puts $handle [deck $plants]
    close $handle
    set code [catch {exec ngspice -b $path 2>@1} output]
    set offsets {}
    set errors 0
    foreach line [split $output \n] {
        if {[regexp {^offset_uv = (\S*)\s*$} $line -> value]} {
            lappend offsets $value
        }
        if {[regexp -nocase {^\s*error} $line]} {
            incr errors
        }
    }
    return [list $code $offsets $errors]
}

proc near {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

test bench-positive {+60 uV planted in the first pair prints 60 uV} -body {
    lassign [simulate plus {1 60u}] code offsets errors
    list $code $errors [near [lindex $offsets 0] 60 1.0] [llength $offsets]
} -result {0 0 1 22}
test bench-negative {-60 uV planted in the second pair prints its magnitude, 60 uV, just past the 50 uV limit} -body {
    lassign [simulate minus {2 -60u}] code offsets errors
    list $code $errors [near [lindex $offsets 1] 60 1.0]
} -result {0 0 1}
test bench-both {planted offsets of either sign in two pairs are told apart} -body {
    lassign [simulate both {3 -40u 7 90u}] code offsets errors
    list [near [lindex $offsets 2] 40 1.0] [near [lindex $offsets 6] 90 1.0]
} -result {1 1}
# Unplanted schematic pairs print near zero; pair_p_cc2 (index 10) shows about
# 4 uV at tt, from the junction leakage of its two drain-edge columns and
# their dummies, all on da, at its 0.1 uA tail.
test bench-unplanted {schematic pairs with nothing planted print under 5 uV} -body {
    lassign [simulate none {}] code offsets errors
    set large 0
    foreach value $offsets {
        if {![near $value 0 5.0]} { incr large }
    }
    list [llength $offsets] $large
} -result {22 0}
test bench-out-of-sweep {an offset past the sweep's 1 mV span leaves no number and an error} -body {
    lassign [simulate far {4 2m}] code offsets errors
    list [string is double -strict [lindex $offsets 3]] [expr {$errors > 0}]
} -result {0 1}

cleanupTests
