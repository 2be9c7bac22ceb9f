# DC bench drive

# The three drives run one after another in one transient, each a slow ramp
# of the differential input from -span to +span after a short hold at its
# start. They are ramps, not dc sweeps, because under the kit's hsa mode
# ngspice restarts every dc point of this block from gmin stepping. At
# 2 mV/us the output currents stay within 0.02% of full scale of the dc
# sweep's (DO-OTA guide).
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing benches.tcl]

namespace eval drive {
    variable span 0.6
    variable step 0.002
    variable rate 2000.0
    variable settle 10e-6
    variable hold 20e-6
    variable jump 10e-6
}

# Ramp length, s
proc drive::ramp {} {
    variable span
    variable rate
    return [expr {2.0 * $span / $rate}]
}

# Start time of each drive's ramp: dict drive -> s
proc drive::starts {} {
    variable settle
    variable hold
    variable jump
    set starts {}
    set time $settle
    foreach drive [dict keys $bench::drives] {
        set time [expr {$time + $jump + $hold}]
        dict set starts $drive $time
        set time [expr {$time + [drive::ramp]}]
    }
    return $starts
}

# End of the transient, s
proc drive::stop {} {
    return [expr {[dict get [drive::starts] [lindex [dict keys $bench::drives] end]] + [drive::ramp]}]
}

# Input offsets from vref at a differential voltage in a drive: {inp inn}
proc drive::inputs {drive vd} {
    if {![dict exists $bench::drives $drive]} {
        error "drive: unknown drive $drive"
    }
    lassign [dict get $bench::drives $drive] inp inn

    # add 0.0 so that a zero gain on a negative voltage prints as 0.0, not -0.0
    return [list [expr {$inp * $vd + 0.0}] [expr {$inn * $vd + 0.0}]]
}

# PWL sources of inp and inn around vref: {inp inn}; both sit at vref until
# the first hold, so the operating point at time 0 is the one at rest
proc drive::pwl {} {
    variable span
    variable hold
    variable jump
    variable settle
    set points {inp {0 0} inn {0 0}}
    foreach side {inp inn} {
        dict lappend points $side [format %.6g $settle] 0
    }
    dict for {drive start} [drive::starts] {
        lassign [drive::inputs $drive [expr {-$span}]] low_p low_n
        lassign [drive::inputs $drive $span] high_p high_n
        foreach side {inp inn} low [list $low_p $low_n] high [list $high_p $high_n] {
            dict lappend points $side [format %.6g [expr {$start - $hold}]] $low
            dict lappend points $side [format %.6g $start] $low
            dict lappend points $side [format %.6g [expr {$start + [drive::ramp]}]] $high
        }
    }
    return [list "PWL([join [dict get $points inp] { }])" "PWL([join [dict get $points inn] { }])"]
}
