# Mirror copy-error deck writer

# Design current of one unit: 1 uA a square for NMOS, 0.4 uA a square for PMOS
set density {n 1e-6 p 0.4e-6}
set amp_tail 1e-6

# SWEEP and DECK name another sweep and deck, for studies and tests
set here [file dirname [info script]]
set sweep_file [expr {[info exists env(SWEEP)] ? $env(SWEEP) : [file join $here .. sweeps mirror.tcl]}]
set deck_file [expr {[info exists env(DECK)] ? $env(DECK) : [file join $here mirror.sp]}]
source $sweep_file
set deck [list "Mirror copy-error bench" \
    "* Written by benches/mirror_deck.tcl from sweeps/mirror.tcl; do not edit." \
    "* Each mirror copies its design current with its output held at 0.9 V" \
    "* (NMOS) or VDD - 0.9 V (PMOS). The cascode gates follow the input node" \
    "* 0.2 V away, and the amplifier's tail is biased by a diode of its own" \
    "* size. error_pct is abs(100 (Iout / (ratio Iin) - 1)) at the operating" \
    "* point; rout_mohm is the output's small-signal resistance at 10 Hz." \
    "" \
    "Vdd vdd 0 {vdd}" \
    ""]

# one copy of each mirror
set index 0
set cells {}
foreach spec $sweep {
    incr index
    set name [dict get $spec name]
    set type [dict get $spec type]
    set style [dict get $spec style]
    set ratio [expr {[dict exists $spec ratio] ? [dict get $spec ratio] : 1}]
    set fingers [expr {[dict exists $spec fingers] ? [dict get $spec fingers] : 1}]
    set squares [expr {$fingers * double([dict get $spec w]) / [dict get $spec l]}]
    set input [format %.4g [expr {2 * $squares * [dict get $density $type]}]]
    set aw [expr {[dict exists $spec aw] ? [dict get $spec aw] : 1}]
    set al [expr {[dict exists $spec al] ? [dict get $spec al] : 2}]
    lappend deck "* $name, input $input A, ratio $ratio"
    if {$type eq "n"} {
        set ports "in$index out$index vc$index"
        lappend deck "Iin$index vdd in$index $input" \
            "Evc$index vc$index x$index in$index 0 1" \
            "Vvc$index x$index 0 0.2" \
            "Vm$index out$index o$index 0" \
            "Vo$index o$index 0 dc 0.9 ac [expr {$style eq "rgc"}]"
        set rails "0 0"
        set sense -1
        if {$style eq "rgc"} {
            append ports " vb$index vdd"
            lappend deck "Xbias$index vb$index vb$index vdd vdd sky130_fd_pr__pfet_01v8 w=$aw l=$al" \
                "Ib$index vb$index 0 [expr {$amp_tail / 2}]"
        }
    } else {
        set ports "in$index out$index vc$index"
        lappend deck "Iin$index in$index 0 $input" \
            "Evc$index vc$index x$index in$index 0 1" \
            "Vvc$index x$index 0 -0.2" \
            "Vm$index out$index o$index 0" \
            "Vo$index o$index 0 dc {vdd - 0.9} ac [expr {$style eq "rgc"}]"
        set rails "vdd vdd"
        set sense 1
        if {$style eq "rgc"} {
            append ports " vb$index 0"
            lappend deck "Xbias$index vb$index vb$index 0 0 sky130_fd_pr__nfet_01v8 w=$aw l=$al" \
                "Ib$index vdd vb$index [expr {$amp_tail / 2}]"
        }
    }
    lappend deck "X$index $ports $rails $name" ""
    lappend cells [list $index $ratio $input $sense $style]
}

# operating point, then the outputs' small-signal resistance
lappend deck ".control" "set noaskquit" "op"
foreach cell $cells {
    lassign $cell index ratio input sense style
    lappend deck "let held$index = $sense * i(Vm$index)"
}
lappend deck "ac lin 1 10 10"

# A regulated mirror whose output resistance is not positive has settled on
# its loop's unstable balance point, where the copy can still look right, so
# its copy error is printed 100 higher and fails the row.
foreach cell $cells {
    lassign $cell index ratio input sense style
    set unstable 0
    if {$style eq "rgc"} {
        lappend deck "let rout$index = -1 / real(i(Vm$index)) / 1e6"
        set unstable "100 * (rout$index le 0)"
    }
    lappend deck "let error$index = abs(100 * (op1.held$index / ($ratio * $input) - 1)) + $unstable" \
        "let current$index = op1.held$index * 1e6" \
        "echo \"error_pct = \$&error$index\"" \
        "echo \"iout_ua = \$&current$index\""
    if {$style eq "rgc"} {
        lappend deck "echo \"rout_mohm = \$&rout$index\""
    }
}
lappend deck ".endc" ".end"

set handle [open $deck_file w]
puts $handle [join $deck \n]
close $handle
puts "mirror_deck: wrote [llength $cells] mirrors"
