# Sizes dict of the block

namespace eval sizes {
    # Counts of each bias unit type, the matched groups that share one
    # centroid first; every count of a type carries that type's unit current
    variable types {
        p {width {bias p_w} matched {{nv tail_units}}
           counts {{nv tail_units} {bias pdiode_units} {bias vcn_units} {nmirror amp_tail_units}}}
        n {width {bias n_w} matched {{follower sink_units}}
           counts {{follower sink_units} {bias reference_units} {bias pfeed_units} {bias vcp_units}}}
    }
    variable min_width 0.42
}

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

# Even counts for the matched groups. Where a type's matched count is odd,
# its bias unit is halved in width and every count of the type doubled, so
# each branch keeps its current at the same current density. Returns the
# new sizes and the types that were split.
proc sizes::even_units {sizes} {
    variable types
    variable min_width
    set split {}
    dict for {type group} $types {
        set key [dict get $group width]
        set width [sizes::field $sizes $key]
        if {![string is double -strict $width] || $width <= 0} {
            error "sizes: [join $key] is '$width', not a positive width"
        }
        foreach key [dict get $group counts] {
            set count [sizes::field $sizes $key]
            if {![string is entier -strict $count] || $count < 1} {
                error "sizes: [join $key] is '$count', not a count of one unit or more"
            }
        }
        set odd 0
        foreach key [dict get $group matched] {
            if {[sizes::field $sizes $key] % 2} {
                set odd 1
            }
        }
        if {!$odd} {
            continue
        }

        # check the halved unit against the kit and the grid
        set half [expr {$width / 2.0}]
        if {$half < $min_width - 1e-9} {
            error "sizes: the $type bias unit of W $width um cannot be halved, W $half um is under the kit's $min_width um"
        }
        if {abs($half * 100.0 - round($half * 100.0)) > 1e-6} {
            error "sizes: the $type bias unit of W $width um cannot be halved, W $half um is off the 10 nm grid"
        }

        # halve the unit and double its counts
        dict set sizes {*}[dict get $group width] [format %g $half]
        foreach key [dict get $group counts] {
            dict set sizes {*}$key [expr {2 * [dict get $sizes {*}$key]}]
        }
        lappend split $type
    }
    return [list $sizes $split]
}

# One field of a sizes dict by its key path
proc sizes::field {sizes key} {
    if {![dict exists $sizes {*}$key]} {
        error "sizes: no [join $key] in the sizes"
    }
    return [dict get $sizes {*}$key]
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
