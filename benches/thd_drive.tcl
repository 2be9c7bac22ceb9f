# THD bench drive

# The paper's integrator: 1 nF from each output to vref, with 100 kOhm in
# parallel as the DC path that the block's offset current needs. At 10 kHz
# the resistor is 6.3 times the capacitor's impedance and lowers the output
# by 1.2%, to about 0.24 V peak at 150 uA/V. The output then settles with
# a time constant of 100 us, one period. Ten periods of settling come from
# a convergence run at tt: 20 periods at 100 ns moved every THD figure by
# less than 0.01 dB. The 1 us step keeps the extracted block's three
# transients a corner inside CI's time. Against a 200 ns step it moves the
# schematic's worst THD at the six corners by 0.02 dB to 0.06 dB, always
# lower, and a 0.5 us step by 0.02 dB at most.
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing benches.tcl]

namespace eval integrator {
    variable frequency 10e3
    variable amplitude 0.1
    variable capacitor 1e-9
    variable resistor 100e3
    variable settle 10
    variable periods 5
    variable step 1e-6
}

# End of the transient, s
proc integrator::stop {} {
    variable frequency
    variable settle
    variable periods
    return [expr {($settle + $periods) / $frequency}]
}

# Source value of one input: a sine of the given peak, which may be 0 V
proc integrator::sine {peak} {
    variable frequency
    return [format "sin(0 %g %g)" $peak $frequency]
}

# ngspice command that sets a source's sine to a new peak
proc integrator::alter {source peak} {
    variable frequency
    return [format "alter @%s\[sin\] = \[ 0 %g %g \]" $source $peak $frequency]
}
