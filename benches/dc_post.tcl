#!/usr/bin/env tclsh
# DC bench figures

set here [file dirname [file normalize [info script]]]
source [file join $here dc_drive.tcl]
source [file join [file dirname $here] sizing chord.tcl]

namespace eval post {}

# Rows of the transient: list of {time inp inn outp outn}, from wrdata's
# four pairs of columns
proc post::rows {path} {
    set rows {}
    foreach fields [chord::rows $path 8] {
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3] [lindex $fields 5] [lindex $fields 7]]
    }
    if {[llength $rows] < 2} {
        error "dc_post: $path holds no transient"
    }
    return $rows
}

# Sweep of one drive: {voltages outp outn} at each step of the ramp, read
# at the row whose time is nearest; the rows are on a linear time grid
proc post::sweep {rows drive} {
    set start [dict get [drive::starts] $drive]
    set first [lindex $rows 0 0]
    set grid [expr {[lindex $rows 1 0] - $first}]
    set count [expr {int(round(2.0 * $drive::span / $drive::step)) + 1}]
    set voltages {}
    set outp {}
    set outn {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$start + $index * $drive::step / $drive::rate}]
        set row [expr {int(round(($time - $first) / $grid))}]
        if {$row < 0 || $row >= [llength $rows] || abs([lindex $rows $row 0] - $time) > 0.01 * $grid} {
            error "dc_post: no row at [format %.3g $time] s for the $drive drive"
        }
        lassign [lindex $rows $row] - inp inn current_p current_n
        set vd [expr {$inp - $inn}]
        set expected [expr {-$drive::span + $index * $drive::step}]
        if {abs($vd - $expected) > 1e-4} {
            error "dc_post: the $drive drive reads [format %.4f $vd] V at [format %.3g $time] s, [format %.4f $expected] V expected"
        }
        lappend voltages [format %.6f $expected]
        lappend outp $current_p
        lappend outn $current_n
    }
    return [list $voltages $outp $outn]
}

# Figures: dict name -> mVpp
proc post::figures {path} {
    set rows [post::rows $path]
    set ranges {}
    foreach drive [dict keys $bench::drives] {
        lassign [post::sweep $rows $drive] voltages outp outn
        dict set ranges $drive outp [dict get [chord::range $voltages $outp] range_mvpp]
        dict set ranges $drive outn [dict get [chord::range $voltages $outn] range_mvpp]
    }
    set figures {}
    dict set figures range_p_mvpp [dict get $ranges balanced outp]
    dict set figures range_n_mvpp [dict get $ranges balanced outn]
    dict set figures range_p_single_mvpp [expr {min([dict get $ranges inp outp], [dict get $ranges inn outp])}]
    dict set figures range_n_single_mvpp [expr {min([dict get $ranges inp outn], [dict get $ranges inn outn])}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here print.tcl]
    print::figures dc_post dc.txt post::figures %.1f
}
