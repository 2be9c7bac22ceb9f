# Mirror copy-error deck writer

# Design current of one unit: 1 uA a square for NMOS, 0.4 uA a square for
# PMOS, and 1 uA in each amplifier tail. A cell of the block takes its input
# and amplifier currents and its cascode-gate diode from the sweep's design
# dict.
set density {n 1e-6 p 0.4e-6}
set amp_tail 1e-6

# SWEEP and DECK name another sweep and deck, for studies and tests
set here [file dirname [info script]]
set sweep_file [expr {[info exists env(SWEEP)] ? $env(SWEEP) : [file join $here .. sweeps mirror.tcl]}]
set deck_file [expr {[info exists env(DECK)] ? $env(DECK) : [file join $here mirror.sp]}]
source $sweep_file
set deck [list "Mirror copy-error bench" \
    "* Written by benches/mirror_deck.tcl from sweeps/mirror.tcl; do not edit." \
    "* Each mirror copies its design current with every output held at 0.9 V" \
    "* (NMOS) or VDD - 0.9 V (PMOS). The cascode gates follow the input node" \
    "* 0.2 V away, except in the block's mirrors, whose cascode gates sit on" \
    "* the block's own diode at its current. Each amplifier tail is biased by" \
    "* a diode of its own size. Each output prints a line" \
    "* 'copy: CELL OUTPUT ERROR', with ERROR" \
    "* = abs(100 (Iout / (ratio Iin) - 1)) at the operating point, and" \
    "* benches/mirror_post.tcl prints the worst output of each cell as" \
    "* error_pct. rout_mohm is an rgc output's small-signal resistance at" \
    "* 10 Hz, measured one output at a time." \
    "" \
    "Vdd vdd 0 {vdd}" \
    ""]

# Held output: node, sense source and holding source
proc held {node index suffix level ac} {
    return [list "Vm$suffix$index $node$index o$suffix$index 0" \
        "Vo$suffix$index o$suffix$index 0 dc $level ac $ac"]
}

# one copy of each mirror
set index 0
set outputs {}
foreach spec $sweep {
    incr index
    set name [dict get $spec name]
    set type [dict get $spec type]
    set style [dict get $spec style]
    set ratio [expr {[dict exists $spec ratio] ? [dict get $spec ratio] : 1}]
    set ratio2 [expr {[dict exists $spec ratio2] ? [dict get $spec ratio2] : 0}]
    set fingers [expr {[dict exists $spec fingers] ? [dict get $spec fingers] : 1}]
    set squares [expr {$fingers * double([dict get $spec w]) / [dict get $spec l]}]
    set input [format %.4g [expr {2 * $squares * [dict get $density $type]}]]
    set aw [expr {[dict exists $spec aw] ? [dict get $spec aw] : 1}]
    set al [expr {[dict exists $spec al] ? [dict get $spec al] : 2}]
    set tw [expr {[dict exists $spec tw] ? [dict get $spec tw] : $aw}]
    set tl [expr {[dict exists $spec tl] ? [dict get $spec tl] : $al}]
    set tail_units [expr {[dict exists $spec tail_units] ? [dict get $spec tail_units] : 2}]
    set tail_current $amp_tail
    set cascode {}

    # a cell of the block runs at the block's currents, with its cascode
    # gate on the block's diode
    if {[info exists design] && [dict exists $design $name]} {
        set block [dict get $design $name]
        set input [format %.4g [dict get $block input]]
        set tail_current [dict get $block amp]
        set cascode [dict get $block cascode]
    }
    set bulk [expr {[dict exists $spec bulk] ? [dict get $spec bulk] : "b"}]
    set ac [expr {$style eq "rgc"}]
    lappend deck "* $name, input $input A, ratio $ratio[expr {$ratio2 ? ", second output $ratio2" : ""}]"
    # input and cascode gate: a diode of the block's to its rail, fed from
    # the other rail, or a source 0.2 V from the input node
    lassign [dict get {n {vdd 0 nfet 0.2 0.9 -1} p {0 vdd pfet -0.2 {{vdd - 0.9}} 1}} $type] far near device offset level sense
    lappend deck [expr {$type eq "n" ? "Iin$index vdd in$index $input" : "Iin$index in$index 0 $input"}]
    if {[llength $cascode]} {
        lassign $cascode diode_w diode_l current
        lappend deck "Xvc$index vc$index vc$index $near $near sky130_fd_pr__${device}_01v8 w=$diode_w l=$diode_l" \
            [expr {$type eq "n" ? "Ivc$index $far vc$index [format %.4g $current]" : "Ivc$index vc$index $far [format %.4g $current]"}]
    } else {
        lappend deck "Evc$index vc$index x$index in$index 0 1" "Vvc$index x$index 0 $offset"
    }
    set rails [expr {$bulk eq "b" ? "$near $near" : $near}]
    lappend deck {*}[held out $index "" $level $ac]
    lappend outputs [list $index "" $name out $ratio $input $sense $style]
    set ports "in$index out$index"
    if {$ratio2} {
        lappend deck {*}[held outb $index b $level 0]
        lappend outputs [list $index b $name out2 $ratio2 $input $sense $style]
        append ports " outb$index"
    }
    append ports " vc$index"
    if {$style eq "rgc"} {
        if {$type eq "n"} {
            append ports " vb$index vdd"
            lappend deck "Xbias$index vb$index vb$index vdd vdd sky130_fd_pr__pfet_01v8 w=$tw l=$tl" \
                "Ib$index vb$index 0 [format %.4g [expr {$tail_current / $tail_units}]]"
        } else {
            append ports " vb$index 0"
            lappend deck "Xbias$index vb$index vb$index 0 0 sky130_fd_pr__nfet_01v8 w=$tw l=$tl" \
                "Ib$index vdd vb$index [format %.4g [expr {$tail_current / $tail_units}]]"
        }
    }
    lappend deck "X$index $ports $rails $name" ""
}

# operating point
lappend deck ".control" "set noaskquit" "op"
foreach output $outputs {
    lassign $output index suffix name port ratio input sense
    lappend deck "let held$suffix$index = $sense * i(Vm$suffix$index)"
}

# Copy errors and output resistances, first outputs and then second ones,
# with the test source on one output of each cell at a time. A regulated
# output whose resistance is not positive has settled on its loop's unstable
# balance point, where the copy can still look right, so its error is
# printed 100 higher and fails the row.
foreach suffix {"" b} {
    set slot [lsearch -all -inline -index 1 -exact $outputs $suffix]
    if {![llength $slot]} {
        continue
    }
    if {$suffix eq "b"} {
        foreach output $slot {
            lassign $output index suffix name port ratio input sense style
            if {$style eq "rgc"} {
                lappend deck "alter @Vo$index\[acmag\] = 0" "alter @Vob$index\[acmag\] = 1"
            }
        }
    }
    lappend deck "ac lin 1 10 10"
    foreach output $slot {
        lassign $output index suffix name port ratio input sense style
        set id $suffix$index
        set unstable 0
        if {$style eq "rgc"} {
            lappend deck "let rout$id = -1 / real(i(Vm$id)) / 1e6"
            set unstable "100 * (rout$id le 0)"
        }
        lappend deck "let error$id = abs(100 * (op1.held$id / ($ratio * $input) - 1)) + $unstable" \
            "let current$id = op1.held$id * 1e6" \
            "echo \"copy: $name $port \$&error$id\"" \
            "echo \"iout_ua = \$&current$id\""
        if {$style eq "rgc"} {
            lappend deck "echo \"rout_mohm = \$&rout$id\""
        }
    }
}
lappend deck ".endc" ".end"

set handle [open $deck_file w]
puts $handle [join $deck \n]
close $handle
puts "mirror_deck: wrote [llength $sweep] mirrors, [llength $outputs] outputs"
