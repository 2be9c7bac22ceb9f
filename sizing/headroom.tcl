# Input-stage headroom against the plan's budgets

namespace eval headroom {
    # follower sink Vds, the same where the sink stays saturated, tail
    # Vsd, NV Vds over Vdsat, NV Vsg at rest; volts
    variable budget {sink 0.08 sink_weak 0.05 tail 0.1 nv 0.05 vsg 1.2}
}

# Input-stage margins of one operating point against the plan's budgets
proc headroom::margins {sizes point} {
    set devices [dict get $point devices]
    set tail [dict get [sizes::currents $sizes] tail]
    set sink [expr {min([dict get $devices cell.Sp vds], [dict get $devices cell.Sn vds])}]
    set tail_vsd [expr {min([dict get $devices cell.Ta vds], [dict get $devices cell.Tb vds])}]
    set nv 1.0
    set vsg 0.0
    foreach device {M1 M2 M3 M4} {
        set values [dict get $devices cell.$device]
        if {[dict get $values id] > 0.05 * $tail} {
            set nv [expr {min($nv, [dict get $values vds] - [dict get $values vdsat])}]
            set vsg [expr {max($vsg, [dict get $values vgs])}]
        }
    }
    set follower [expr {min([dict get $point nodes x1.xcell.fp], [dict get $point nodes x1.xcell.fn])}]
    return [dict create sink $sink tail $tail_vsd nv $nv vsg $vsg follower $follower]
}

# Sink budget: 0.05 V where the sink still holds its current there, within
# 5% of its current at rest, else the plan's 0.08 V. A 5% change moves the
# follower's Vgs by about n UT ln(1.05), near 1.3 mV at -40 C, under 1% of
# the 150 mV that the follower carries at the range's edge.
proc headroom::sink_budget {points} {
    set rest [dict get $points 1 devices]
    set budget [dict get $headroom::budget sink_weak]
    foreach index [dict keys $points] {
        foreach sink {cell.Sp cell.Sn} {
            set change [expr {abs([dict get $points $index devices $sink id] / [dict get $rest $sink id] - 1.0)}]
            if {$change > 0.05} {
                set budget [dict get $headroom::budget sink]
            }
        }
    }
    return $budget
}

# Margins over budget of a set of operating points (dict corner -> points
# at the extremes and at rest, rest second): the smallest of the two that
# vref trades (sink and tail), the smallest of all, and the worst figures
proc headroom::score {sizes operating} {
    set worst [dict create sink 9 tail 9 nv 9 vsg 0 follower 9 sink_budget 0]
    set traded 9.0
    set all 9.0
    dict for {corner points} $operating {
        set sink_budget [headroom::sink_budget $points]
        dict for {index point} $points {
            set values [headroom::margins $sizes $point]
            set margin [expr {min([dict get $values sink] - $sink_budget, [dict get $values tail] - [dict get $headroom::budget tail])}]
            set traded [expr {min($traded, $margin)}]
            set all [expr {min($all, $margin, [dict get $values nv] - [dict get $headroom::budget nv])}]
            if {$index == 1} {
                set all [expr {min($all, [dict get $headroom::budget vsg] - [dict get $values vsg])}]
                if {[dict get $values vsg] > [dict get $worst vsg]} {
                    dict set worst vsg [dict get $values vsg]
                    dict set worst vsg_at $corner
                }
            }
            foreach kind {sink tail nv follower} {
                if {[dict get $values $kind] < [dict get $worst $kind]} {
                    dict set worst $kind [dict get $values $kind]
                    dict set worst ${kind}_at $corner
                }
            }
            dict set worst sink_budget [expr {max([dict get $worst sink_budget], $sink_budget)}]
        }
    }
    return [list $traded $all $worst]
}

