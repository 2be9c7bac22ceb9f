#!/usr/bin/env tclsh
# Output resistance figures

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing chord.tcl]
source [file join [file dirname $here] sizing output.tcl]

namespace eval rout {}

# Figures of rout.txt, one ac point with each output's conductance (wrdata
# pairs of frequency and value): rout_p_mohm, rout_n_mohm and the worse of
# the two, rout_mohm
proc rout::figures {path} {
    set rows [chord::rows $path 4]
    if {[llength $rows] != 1} {
        error "rout_post: $path holds [llength $rows] rows, one ac point expected"
    }
    lassign [lindex $rows 0] frequency conductance_p - conductance_n
    set outp [output::mohm $conductance_p]
    set outn [output::mohm $conductance_n]
    return [dict create rout_p_mohm $outp rout_n_mohm $outn rout_mohm [expr {min($outp, $outn)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here print.tcl]
    print::figures rout_post rout.txt rout::figures %.4g
}
