# Mismatch bench drive

# A balanced ramp of the differential input from -span to +span (100 mV,
# about nine sigma of the offset), after a hold at its start. At 2 mV/us
# the outputs lag the input by about 20 uV, under 1% of the offsets that
# mismatch gives. A 0.5 us step gives the 30 samples' offsets and Gm ratios
# at tt to four digits of a 0.1 us step's.
namespace eval sample {
    variable span 0.1
    variable rate 2000.0
    variable hold 10e-6
    variable step 0.5e-6
}

# End of the ramp, s
proc sample::stop {} {
    variable span
    variable rate
    variable hold
    return [expr {$hold + 2.0 * $span / $rate}]
}

# Source value of one input: half the differential ramp with the input's sign
proc sample::ramp {sign} {
    variable span
    variable hold
    set start [expr {$sign * -$span / 2.0}]
    set phase ""
    if {$sign < 0} {
        set phase " 180"
    }
    return [format "dc 0 ac 0.5%s pwl(0 %g %g %g %g %g)" $phase $start $hold $start [sample::stop] [expr {-$start}]]
}
