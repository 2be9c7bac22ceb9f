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
        if {$cell eq [lindex $swap 0]} {
            set netlist [swapped $cell $netlist {*}[lrange $swap 1 end]]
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

# A copy of an rgc mirror's netlist with one amplifier's inputs swapped:
# out's (pair devices A and B) or out2's (F and G)
proc swapped {cell path {output out}} {
    set pattern [dict get {out {^X[AB]\d+ } out2 {^X[FG]\d+ }} $output]
    set node [dict get {out xout out2 xout2} $output]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            set line [string map [list " xin " " $node " " $node " " xin "] $line]
        }
        lappend lines $line
    }
    set copy [file join $::run ${cell}_swapped.spice]
    set handle [open $copy w]
    puts $handle [join $lines \n]
    close $handle
    return $copy
}

# Run a deck and the post script on its output; return the printed figures
# by name, in order, and each output's copy line as copy_CELL_OUTPUT with
# the current printed after it
proc simulate {path} {
    set output [exec ngspice -b $path 2>@1]
    set log [file rootname $path].log
    set handle [open $log w]
    puts $handle $output
    close $handle
    append output \n[exec [info nameofexecutable] [file join $::root benches mirror_post.tcl] $log]
    set figures {}
    set copy ""
    foreach line [split $output \n] {
        if {[regexp {^copy: (\S+) (\S+) (\S+)$} $line -> cell port value]} {
            set copy ${cell}_$port
            dict set figures copy_$copy $value
        } elseif {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
            if {$name eq "iout_ua" && $copy ne ""} {
                dict set figures current_$copy $value
                set copy ""
            }
        }
    }
    return $figures
}

# Drawn ratios and design input of each cell, from the sweep; a cell of the
# block takes its input from the sweep's design dict
proc design {index} {
    set spec [lindex $::sweep $index]
    set ratio [expr {[dict exists $spec ratio] ? [dict get $spec ratio] : 1}]
    set ratio2 [expr {[dict exists $spec ratio2] ? [dict get $spec ratio2] : 0}]
    set fingers [expr {[dict exists $spec fingers] ? [dict get $spec fingers] : 1}]
    set density [dict get {n 1e-6 p 0.4e-6} [dict get $spec type]]
    set input [expr {2 * $fingers * double([dict get $spec w]) / [dict get $spec l] * $density}]
    if {[dict exists $::design [dict get $spec name]]} {
        set input [dict get $::design [dict get $spec name] input]
    }
    return [list $ratio $input $ratio2]
}

# Place of an rgc output in the printed resistances: every first output in
# sweep order, then every second one
proc rout_index {cell port} {
    set firsts {}
    set seconds {}
    foreach spec $::sweep {
        if {[dict get $spec style] ne "rgc"} {
            continue
        }
        lappend firsts [dict get $spec name]
        if {[dict exists $spec ratio2] && [dict get $spec ratio2]} {
            lappend seconds [dict get $spec name]
        }
    }
    if {$port eq "out"} {
        return [lsearch -exact $firsts $cell]
    }
    return [expr {[llength $firsts] + [lsearch -exact $seconds $cell]}]
}

# Sweep index of a cell
proc position {cell} {
    set index 0
    foreach spec $::sweep {
        if {[dict get $spec name] eq $cell} {
            return $index
        }
        incr index
    }
    error "no cell $cell in the sweep"
}

set clean [simulate [deck clean {}]]
set two [position mirror_n_rgc51]
set two_node [expr {$two + 1}]
set two_rout [rout_index mirror_n_rgc51 out2]

test mirror-hand {each output's copy error equals abs(100 (Iout / (ratio Iin) - 1)) from its drawn ratio, within 0.001} -body {
    set wrong {}
    set checked 0
    foreach spec $::sweep {
        set cell [dict get $spec name]
        lassign [design [position $cell]] ratio input ratio2
        foreach port {out out2} share [list $ratio $ratio2] {
            if {!$share} {
                continue
            }
            set error [dict get $clean copy_${cell}_$port]
            set current [dict get $clean current_${cell}_$port]
            set hand [expr {abs(100 * ($current * 1e-6 / ($share * $input) - 1))}]
            if {abs($hand - $error) > 0.001} {
                lappend wrong "$cell $port: $error against $hand"
            }
            incr checked
        }
    }
    list $checked $wrong
} -result {15 {}}
test mirror-worst {each cell's error_pct is the larger of its outputs' copy errors} -body {
    set wrong {}
    foreach spec $::sweep value [dict get $clean error_pct] {
        set cell [dict get $spec name]
        set worst [dict get $clean copy_${cell}_out]
        if {[dict exists $clean copy_${cell}_out2]} {
            set worst [expr {max($worst, [dict get $clean copy_${cell}_out2])}]
        }
        if {$value != $worst} {
            lappend wrong "$cell: $value against $worst"
        }
    }
    list [llength [dict get $clean error_pct]] $wrong
} -result {12 {}}
test mirror-current {the ratio-8 cell's output is 8 times its input within 1%, not an eighth or twice} -body {
    lassign [design 4] ratio input
    set current [dict get $clean current_mirror_n_rgc8_out]
    expr {abs($current * 1e-6 / (8 * $input) - 1) < 0.01}
} -result 1
test mirror-current-two {the two-output cell copies 5 times its input on out and once on out2, not swapped} -body {
    lassign [design $two] ratio input ratio2
    list [expr {abs([dict get $clean current_mirror_n_rgc51_out] * 1e-6 / (5 * $input) - 1) < 0.01}] \
        [expr {abs([dict get $clean current_mirror_n_rgc51_out2] * 1e-6 / $input - 1) < 0.01}]
} -result {1 1}
test mirror-low {an output 1.2% low, just past the 1% limit, prints 1.2} -body {
    lassign [design 0] ratio input
    set figures [simulate [deck low [list "Iplant vdd out1 [expr {0.012 * $input}]"]]]
    set value [lindex [dict get $figures error_pct] 0]
    expr {abs($value - abs(-1.2 + ([dict get $clean current_mirror_n_min_out] * 1e-6 / $input - 1) * 100)) < 0.01 && $value > 1}
} -result 1
test mirror-high {an output 1.2% high prints about 1.2 as well} -body {
    lassign [design 0] ratio input
    set figures [simulate [deck high [list "Iplant out1 0 [expr {0.012 * $input}]"]]]
    set value [lindex [dict get $figures error_pct] 0]
    expr {abs($value - abs(1.2 + ([dict get $clean current_mirror_n_min_out] * 1e-6 / $input - 1) * 100)) < 0.01 && $value > 1}
} -result 1
test mirror-out2-low {a second output 1.2% low fails its cell while the first output is clean} -body {
    lassign [design $two] ratio input
    set figures [simulate [deck out2_low [list "Iplant vdd outb$two_node [expr {0.012 * $input}]"]]]
    set value [lindex [dict get $figures error_pct] $two]
    list [expr {$value > 1}] [expr {$value == [dict get $figures copy_mirror_n_rgc51_out2]}] \
        [expr {[dict get $figures copy_mirror_n_rgc51_out] < 1}]
} -result {1 1 1}
test mirror-swapped-tt {an rgc amplifier with swapped inputs fails the row at tt} -body {
    set figures [simulate [deck swapped_tt {} {tt 1.8 27} mirror_n_rgc8]]
    expr {[lindex [dict get $figures error_pct] 4] > 1}
} -result 1
test mirror-swapped-fs-hot {an rgc amplifier with swapped inputs fails the row at fs, 125 C, 1.62 V} -body {
    set figures [simulate [deck swapped_fs {} {fs 1.62 125} mirror_n_rgc8]]
    list [expr {[lindex [dict get $figures error_pct] 4] > 1}] [lindex [dict get $figures rout_mohm] 0]
} -match glob -result {1 *}
test mirror-swapped-out2 {out2's amplifier alone with swapped inputs fails its cell at tt} -body {
    set figures [simulate [deck swapped_out2 {} {tt 1.8 27} {mirror_n_rgc51 out2}]]
    list [expr {[lindex [dict get $figures error_pct] $two] > 1}] [expr {[dict get $figures copy_mirror_n_rgc51_out] < 1}]
} -result {1 1}
test mirror-negative-rout {an rgc output whose resistance reads negative fails however small its copy error} -body {
    set figures [simulate [deck negative [list "Gneg out5 0 out5 0 -2e-9"]]]
    list [expr {[lindex [dict get $figures rout_mohm] 0] < 0}] \
        [expr {[lindex [dict get $figures error_pct] 4] > 100}] \
        [expr {[lindex [dict get $figures error_pct] 4] < 100.2}]
} -result {1 1 1}
test mirror-negative-rout-out2 {a negative resistance on a second output fails its cell} -body {
    set figures [simulate [deck negative2 [list "Gneg outb$two_node 0 outb$two_node 0 -2e-9"]]]
    list [expr {[lindex [dict get $figures rout_mohm] $two_rout] < 0}] \
        [expr {[lindex [dict get $figures error_pct] $two] > 100}] \
        [expr {[lindex [dict get $clean rout_mohm] $two_rout] > 0}]
} -result {1 1 1}
test mirror-rout {each rgc output prints a positive output resistance} -body {
    set values [dict get $clean rout_mohm]
    set positive 1
    foreach value $values {
        set positive [expr {$positive && $value > 0}]
    }
    list [llength $values] $positive
} -result {6 1}

# Second simulation of out2's resistance: the test source is on out2 from the
# start, and the resistance is read in the first ac run instead of after alter
proc direct_rout2 {} {
    set node $::two_node
    set handle [open [deck direct {}]]
    set text [read $handle]
    close $handle
    set text [string map [list \
        "Vo$node o$node 0 dc 0.9 ac 1" "Vo$node o$node 0 dc 0.9 ac 0" \
        "Vob$node ob$node 0 dc 0.9 ac 0" "Vob$node ob$node 0 dc 0.9 ac 1" \
        "alter @Vo$node\[acmag\] = 0\n" "" "alter @Vob$node\[acmag\] = 1\n" "" \
        "ac lin 1 10 10\n" "ac lin 1 10 10\nlet direct = -1 / real(i(Vmb$node)) / 1e6\necho \"direct_mohm = \$&direct\"\n"] $text]
    set path [file join $::run direct_out2.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    set output [exec ngspice -b $path 2>@1]
    if {![regexp -line {^direct_mohm = (\S+)$} $output -> value]} {
        error "no direct_mohm in the direct run"
    }
    return $value
}
test mirror-rout2-direct {out2's resistance after alter agrees with a direct run within 1%} -body {
    set direct [direct_rout2]
    set altered [lindex [dict get $clean rout_mohm] $two_rout]
    list [expr {$direct > 0}] [expr {abs($altered / $direct - 1) < 0.01}]
} -result {1 1}

cleanupTests
