#!/usr/bin/env tclsh
# THD bench figures

set here [file dirname [file normalize [info script]]]
source [file join $here thd_drive.tcl]
source [file join [file dirname $here] sizing chord.tcl]

namespace eval thd {
    variable harmonics 9
}

# Waveforms of the transient: dict time and each column of wrdata's pairs,
# on one fixed step from 0 to the end of the bench
proc thd::read {path columns} {
    set rows [chord::rows $path [expr {2 * $columns}]]
    set step $integrator::step
    set stop [integrator::stop]
    if {[llength $rows] < 2} {
        error "thd_post: $path holds no waveform"
    }
    set last [lindex $rows end 0]
    if {abs($last - $stop) > 0.5 * $step} {
        error "thd_post: $path ends at [format %g $last] s, not at [format %g $stop] s"
    }
    set data [dict create time {}]
    set index 0
    foreach row $rows {
        set time [lindex $row 0]
        if {abs($time - $index * $step) > 0.01 * $step} {
            error "thd_post: $path is off the fixed step of [format %g $step] s at [format %g $time] s"
        }
        dict lappend data time $time
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend data $column [lindex $row [expr {2 * $column + 1}]]
        }
        incr index
    }
    return $data
}

# THD in dB of one waveform over the last whole periods: harmonics 2 to 9
# against the fundamental, each from a discrete Fourier sum
proc thd::db {times values} {
    variable harmonics
    set frequency $integrator::frequency
    set count [expr {int(round($integrator::periods / ($frequency * $integrator::step)))}]
    set first [expr {[llength $times] - 1 - $count}]
    if {$first < 0} {
        error "thd_post: the waveform is shorter than $integrator::periods periods"
    }
    set pi 3.14159265358979
    set power 0.0
    for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
        set real 0.0
        set imaginary 0.0
        for {set index $first} {$index < $first + $count} {incr index} {
            set angle [expr {2.0 * $pi * $harmonic * $frequency * [lindex $times $index]}]
            set value [lindex $values $index]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary + $value * sin($angle)}]
        }
        set magnitude [expr {2.0 * hypot($real, $imaginary) / $count}]
        if {$harmonic == 1} {
            set fundamental $magnitude
        } else {
            set power [expr {$power + $magnitude ** 2}]
        }
    }
    if {$fundamental == 0} {
        error "thd_post: the waveform has no fundamental"
    }
    return [expr {10.0 * log10($power / $fundamental ** 2)}]
}

# Figures: each output's THD in each drive of bench::drives, and the worst
# drive of each output, thd_p_db and thd_n_db
proc thd::figures {path} {
    set drives [dict keys $bench::drives]
    set data [thd::read $path [expr {2 * [llength $drives]}]]
    set times [dict get $data time]
    set figures {}
    set column 0
    foreach drive $drives {
        foreach output {p n} {
            dict set figures thd_${output}_${drive}_db [thd::db $times [dict get $data $column]]
            incr column
        }
    }
    foreach output {p n} {
        dict set figures thd_${output}_db [tcl::mathfunc::max {*}[lmap drive $drives {dict get $figures thd_${output}_${drive}_db}]]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here print.tcl]
    print::figures thd_post thd.txt thd::figures %.2f
}
