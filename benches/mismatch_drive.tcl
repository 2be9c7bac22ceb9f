# Mismatch bench drive

# A balanced ramp of the differential input from -span to +span (50 mV),
# after a hold at its start. At 1 mV/us the outputs lag the input by about
# 10 uV, under 1% of the offsets that mismatch gives.
namespace eval sample {
    variable span 0.05
    variable rate 1000.0
    variable hold 10e-6
    variable step 0.1e-6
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
