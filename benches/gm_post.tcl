#!/usr/bin/env tclsh
# Gm bench figures

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sizing chord.tcl]

namespace eval gm {
    variable spot 1e3
    variable reference 1e5
}

# Columns of the ac run: dict frequencies, gain_p, gain_n, load_p, load_n
proc gm::read {path} {
    set data {frequencies {} gain_p {} gain_n {} load_p {} load_n {}}
    foreach fields [chord::rows $path 8] {
        set frequency [lindex $fields 0]
        if {[llength [dict get $data frequencies]] && $frequency <= [lindex [dict get $data frequencies] end]} {
            error "gm_post: $path: the frequency does not rise at $frequency Hz"
        }
        dict lappend data frequencies $frequency
        foreach name {gain_p gain_n load_p load_n} column {1 3 5 7} {
            dict lappend data $name [lindex $fields $column]
        }
    }
    if {[llength [dict get $data frequencies]] < 2} {
        error "gm_post: $path holds no sweep"
    }
    return $data
}

# Value of a column at a frequency, interpolated in log frequency
proc gm::at {frequencies values frequency} {
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set low [lindex $frequencies $index]
        set high [lindex $frequencies $index+1]
        if {$low <= $frequency && $frequency <= $high} {
            set fraction [expr {log($frequency / $low) / log($high / $low)}]
            set first [lindex $values $index]
            return [expr {$first + $fraction * ([lindex $values $index+1] - $first)}]
        }
    }
    error "gm_post: [format %g $frequency] Hz is outside the sweep"
}

# Frequency where a magnitude first falls 3 dB below its value at the
# reference frequency, above that frequency
proc gm::bandwidth {frequencies values} {
    variable reference
    set target [expr {[gm::at $frequencies $values $reference] / sqrt(2.0)}]
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set low [lindex $frequencies $index]
        set high [lindex $frequencies $index+1]
        if {$high <= $reference} {
            continue
        }
        set first [lindex $values $index]
        set second [lindex $values $index+1]
        if {$second < $target && $low >= $reference} {
            set fraction [expr {($first - $target) / ($first - $second)}]
            return [expr {$low * pow($high / $low, $fraction)}]
        }
    }
    error "gm_post: the load current stays within 3 dB up to [format %g [lindex $frequencies end]] Hz"
}

# Figures: Gm of each output in uA/V with the sign of its definition
# (outn's current falls as the input rises), and bandwidths in MHz
proc gm::figures {path} {
    variable spot
    set data [gm::read $path]
    set frequencies [dict get $data frequencies]
    return [dict create \
        gm_p_us [expr {1e6 * [gm::at $frequencies [dict get $data gain_p] $spot]}] \
        gm_n_us [expr {-1e6 * [gm::at $frequencies [dict get $data gain_n] $spot]}] \
        bw_p_mhz [expr {1e-6 * [gm::bandwidth $frequencies [dict get $data load_p]]}] \
        bw_n_mhz [expr {1e-6 * [gm::bandwidth $frequencies [dict get $data load_n]]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here print.tcl]
    print::figures gm_post gm.txt gm::figures %.4g
}
