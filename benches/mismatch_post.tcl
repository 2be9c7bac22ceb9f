#!/usr/bin/env tclsh
# Mismatch bench figures

set here [file dirname [file normalize [info script]]]
source [file join $here mismatch_drive.tcl]
source [file join [file dirname $here] sizing chord.tcl]

namespace eval mismatch {}

# Differential input where a current first crosses zero on the ramp
proc mismatch::crossing {inputs currents} {
    return [chord::crossing $inputs $currents \
        "mismatch_post: the output current does not cross zero within +-[format %g [expr {$sample::span * 1000}]] mV"]
}

# Figures: offset_mv, the input at which each output's current crosses
# zero, the larger in magnitude with its sign; gm_ratio_pct, 100 (Gm_p /
# Gm_n - 1) at 1 kHz; and each output's offset
proc mismatch::figures {folder} {
    set gm [chord::rows [file join $folder gm.txt] 4]
    if {[llength $gm] != 1} {
        error "mismatch_post: [file join $folder gm.txt] holds [llength $gm] rows, one expected"
    }
    lassign [lindex $gm 0] - gm_p - gm_n
    if {$gm_n == 0} {
        error "mismatch_post: outn has no Gm"
    }
    set inputs {}
    set outputs {outp {} outn {}}
    foreach row [chord::rows [file join $folder mismatch.txt] 8] {
        lassign $row time inp - inn - outp - outn
        if {$time < $sample::hold} {
            continue
        }
        lappend inputs [expr {$inp - $inn}]
        dict lappend outputs outp $outp
        dict lappend outputs outn $outn
    }
    if {[llength $inputs] < 2} {
        error "mismatch_post: [file join $folder mismatch.txt] holds no ramp"
    }
    set figures {}
    foreach output {outp outn} {
        dict set figures offset_${output}_mv [expr {1000.0 * [mismatch::crossing $inputs [dict get $outputs $output]]}]
    }
    set worse [expr {abs([dict get $figures offset_outp_mv]) >= abs([dict get $figures offset_outn_mv]) ? "outp" : "outn"}]
    dict set figures offset_mv [dict get $figures offset_${worse}_mv]
    dict set figures gm_ratio_pct [expr {100.0 * ($gm_p / $gm_n - 1.0)}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here print.tcl]
    print::figures mismatch_post . mismatch::figures %.4g
}
