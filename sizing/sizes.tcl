# Sizes dict of the block

namespace eval sizes {}

# Branch currents that the unit counts set, in A
proc sizes::currents {sizes} {
    set bias [dict get $sizes bias]
    set unit_n [expr {double([dict get $sizes ibias]) / [dict get $bias reference_units]}]
    set unit_p [expr {$unit_n * [dict get $bias pfeed_units] / [dict get $bias pdiode_units]}]
    set tail [expr {[dict get $sizes nv tail_units] * $unit_p}]
    set ratio [dict get $sizes ratio]
    return [dict create unit_n $unit_n unit_p $unit_p tail $tail \
        follower [expr {[dict get $sizes follower sink_units] * $unit_n}] \
        amp [expr {[dict get $sizes nmirror amp_tail_units] * $unit_p}] \
        vcn [expr {[dict get $bias vcn_units] * $unit_p}] \
        vcp [expr {[dict get $bias vcp_units] * $unit_n}] \
        pfeed [expr {[dict get $bias pfeed_units] * $unit_n}] \
        output [expr {$ratio * $tail}]]
}

# Design branch currents from vdd and their total, in A: the hand sum
proc sizes::budget {sizes} {
    set current [sizes::currents $sizes]
    dict with current {}
    set branches [dict create \
        reference [dict get $sizes ibias] \
        bias [expr {$pfeed + $vcn + $vcp}] \
        followers [expr {2 * $follower}] \
        tails [expr {2 * $tail}] \
        amplifiers [expr {4 * $amp}] \
        copies [expr {2 * $tail}] \
        outputs [expr {2 * $output}]]
    set total 0.0
    dict for {name value} $branches {
        set total [expr {$total + $value}]
    }
    dict set branches total $total
    return $branches
}

# Write the sizes file: a header, then one Tcl dict
proc sizes::write {path sizes notes} {
    set handle [open $path w]
    puts $handle "# DO-OTA sizes, written by sizing/study.tcl (make sizing); do not edit."
    foreach note $notes {
        puts $handle "# $note"
    }
    puts $handle "# Widths and lengths in um, currents in A, vref in V. Each count is a"
    puts $handle "# number of equal unit devices."
    dict for {key value} $sizes {
        if {[llength $value] > 1} {
            puts $handle "$key \{"
            dict for {name item} $value {
                puts $handle "    $name $item"
            }
            puts $handle "\}"
        } else {
            puts $handle "$key $value"
        }
    }
    close $handle
}

# Read a sizes file; every key the generators use must be present
proc sizes::read {path} {
    if {![file readable $path]} {
        error "sizes: no sizes file at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}]} {
        error "sizes: $path is not a Tcl dict"
    }
    set required {
        vref {} ibias {} ratio {}
        nv {n unit_w unit_l well tail_units}
        follower {w l units sink_units}
        bias {n_w n_l p_w p_l reference_units pfeed_units pdiode_units vcn_units vcn_w vcn_l vcp_units vcp_w vcp_l}
        nmirror {w l cw cl aw al load_w load_l amp_tail_units comp_units}
        pmirror {w l cw cl jw jl}
    }
    dict for {key fields} $required {
        if {![dict exists $body $key]} {
            error "sizes: $path has no $key"
        }
        if {![llength $fields] && ![string is double -strict [dict get $body $key]]} {
            error "sizes: $key is '[dict get $body $key]', not a number"
        }
        foreach field $fields {
            if {![dict exists $body $key $field]} {
                error "sizes: $path has no $key $field"
            }
            set value [dict get $body $key $field]
            if {$field ne "well" && ![string is double -strict $value]} {
                error "sizes: $key $field is '$value', not a number"
            }
        }
    }
    if {[dict get $body nv well] ni {tail vdd}} {
        error "sizes: nv well must be tail or vdd"
    }
    return $body
}
