# DO-OTA bench post-script tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches dc_post.tcl]
source [file join $root benches gm_post.tcl]
source [file join $root benches rout_post.tcl]
source [file join $root benches thd_post.tcl]
source [file join $root benches mismatch_post.tcl]
source [file join $root study compare.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build tests dota-benches]
file delete -force $run
file mkdir $run

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write a dc bench file on the drive schedule; transfer is a dict drive ->
# a one-argument lambda giving {outp outn} at a differential voltage
proc dc_file {path transfer {garble ""}} {
    set grid 1e-6
    set stop [drive::stop]
    set rows {}
    set count [expr {int(round($stop / $grid))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $grid}]
        set inputs {0.0 0.0}
        set currents {0.0 0.0}
        dict for {drive start} [drive::starts] {
            set end [expr {$start + [drive::ramp]}]
            if {$time >= $start - 1e-12 && $time <= $end + 1e-12} {
                set vd [expr {-$drive::span + ($time - $start) * $drive::rate}]
                set inputs [drive::inputs $drive $vd]
                set currents [apply [dict get $transfer $drive] $vd]
            }
        }
        lassign $inputs inp inn
        lassign $currents outp outn
        set fields [list $time [expr {0.825 + $inp}] $time [expr {0.825 + $inn}] $time $outp $time $outn]
        if {$garble ne "" && $index == 100} {
            set fields [lreplace $fields 5 5 $garble]
        }
        lappend rows [join $fields " "]
    }
    return [spit $path "[join $rows \n]\n"]
}

# Transfer 150 uA/V with cubic compression reaching 5% at v = edge, on the
# negative and positive side apart; outn mirrors outp
proc cubic {negative positive} {
    return [list v "
        set edge \[expr {\$v < 0 ? $negative : $positive}\]
        set i \[expr {150e-6 * \$v * (1.0 - 0.05 * (\$v / \$edge) ** 2)}\]
        return \[list \$i \[expr {-\$i}\]\]"]
}

set clean [cubic 0.25 0.25]

# DC post script
test dc-balanced {a transfer that leaves 5% at +-0.25 V reads 500 mVpp} -body {
    set figures [post::figures [dc_file $run/balanced.txt [dict create balanced $clean inp $clean inn $clean]]]
    list [format %.0f [dict get $figures range_p_mvpp]] [format %.0f [dict get $figures range_n_mvpp]]
} -result {500 500}
test dc-negative-first {the negative side leaving first sets the range} -body {
    set figures [post::figures [dc_file $run/negative.txt [dict create balanced [cubic 0.2 0.3] inp $clean inn $clean]]]
    format %.0f [dict get $figures range_p_mvpp]
} -result 400
test dc-positive-first {the positive side leaving first sets the range} -body {
    set figures [post::figures [dc_file $run/positive.txt [dict create balanced [cubic 0.3 0.2] inp $clean inn $clean]]]
    format %.0f [dict get $figures range_p_mvpp]
} -result 400
test dc-inside {a transfer 4.9% off at the sweep's ends stays in for the whole sweep} -body {
    set edge [expr {0.6 * sqrt(0.05 / 0.049)}]
    set figures [post::figures [dc_file $run/inside.txt [dict create balanced [cubic $edge $edge] inp $clean inn $clean]]]
    format %.0f [dict get $figures range_p_mvpp]
} -result 1200
test dc-outside {a transfer 5.1% off at the sweep's ends leaves just before them} -body {
    set edge [expr {0.6 * sqrt(0.05 / 0.051)}]
    set figures [post::figures [dc_file $run/outside.txt [dict create balanced [cubic $edge $edge] inp $clean inn $clean]]]
    expr {[dict get $figures range_p_mvpp] < 1200 && [dict get $figures range_p_mvpp] > 1180}
} -result 1
test dc-single-inp-worse {the single figure is the inp drive when it is worse} -body {
    set figures [post::figures [dc_file $run/inp.txt [dict create balanced $clean inp [cubic 0.16 0.16] inn [cubic 0.2 0.2]]]]
    format %.0f [dict get $figures range_p_single_mvpp]
} -result 320
test dc-single-inn-worse {the single figure is the inn drive when it is worse} -body {
    set figures [post::figures [dc_file $run/inn.txt [dict create balanced $clean inp [cubic 0.2 0.2] inn [cubic 0.16 0.16]]]]
    format %.0f [dict get $figures range_n_single_mvpp]
} -result 320
test dc-missing {a missing bench file fails} -body {
    post::figures $run/nothing.txt
} -returnCodes error -match glob -result {*no sweep data*}
test dc-garbled {a garbled current fails} -body {
    post::figures [dc_file $run/garbled.txt [dict create balanced $clean inp $clean inn $clean] nan]
} -returnCodes error -match glob -result {*'nan' is not a number*}
test dc-short-row {a row short of a column fails} -body {
    post::figures [spit $run/short.txt "0 0.825 0 0.825 0 0\n"]
} -returnCodes error -match glob -result {*6 columns, 8 expected*}
test dc-off-schedule {a transient whose inputs do not follow the drive schedule fails} -body {
    set grid 1e-6
    set rows {}
    for {set index 0} {$index <= int(round([drive::stop] / $grid))} {incr index} {
        set time [expr {$index * $grid}]
        lappend rows "$time 0.825 $time 0.825 $time 0 $time 0"
    }
    post::figures [spit $run/flat.txt "[join $rows \n]\n"]
} -returnCodes error -match glob -result {*balanced drive reads 0.0000 V*}

# Gm post script: a single pole at pole Hz on the load currents, last is
# the load current's magnitude at the sweep's last point for a step test
proc gm_file {path pole {gain_p 150e-6} {gain_n -150e-6} {last ""}} {
    set rows {}
    set frequencies {}
    for {set index 0} {$index <= 140} {incr index} {
        lappend frequencies [expr {100.0 * 10 ** ($index / 20.0)}]
    }
    foreach frequency $frequencies {
        set load [expr {150e-6 / sqrt(1.0 + ($frequency / $pole) ** 2)}]
        if {$last ne "" && $frequency == [lindex $frequencies end]} {
            set load [expr {$last * 150e-6}]
        }
        lappend rows [format "%.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e" \
            $frequency $gain_p $frequency $gain_n $frequency $load $frequency $load]
    }
    return [spit $path "[join $rows \n]\n"]
}
test gm-pole {a single pole at 20 MHz reads 20 MHz and Gm of 150 uA/V on both outputs} -body {
    set figures [gm::figures [gm_file $run/pole.txt 20e6]]
    list [format %.1f [dict get $figures gm_p_us]] [format %.1f [dict get $figures gm_n_us]] \
        [format %.2f [dict get $figures bw_p_mhz]] [format %.2f [dict get $figures bw_n_mhz]]
} -result {150.0 150.0 20.00 20.00}
test gm-wrong-sign {outn's current rising with the input gives a negative Gm, which the row fails} -body {
    set figures [gm::figures [gm_file $run/sign.txt 20e6 150e-6 150e-6]]
    format %.1f [dict get $figures gm_n_us]
} -result -150.0
test gm-above-at-end {a load current just above -3 dB at the last point has no bandwidth} -body {
    gm::figures [gm_file $run/above.txt 1e12 150e-6 -150e-6 0.709]
} -returnCodes error -match glob -result {*stays within 3 dB*}
test gm-below-at-end {a load current just below -3 dB at the last point crosses there} -body {
    set figures [gm::figures [gm_file $run/below.txt 1e12 150e-6 -150e-6 0.705]]
    expr {[dict get $figures bw_p_mhz] > 890 && [dict get $figures bw_p_mhz] <= 1000}
} -result 1
test gm-missing {a missing bench file fails} -body {
    gm::figures $run/nothing.txt
} -returnCodes error -match glob -result {*no sweep data*}
test gm-garbled {a garbled value fails} -body {
    gm::figures [spit $run/garbled.txt "100 1e-4 100 -1e-4 100 nan 100 1e-8\n1000 1e-4 1000 -1e-4 1000 1e-7 1000 1e-7\n"]
} -returnCodes error -match glob -result {*'nan' is not a number*}
test gm-falling-frequency {a sweep whose frequency does not rise fails} -body {
    gm::figures [spit $run/order.txt "1000 1e-4 1000 -1e-4 1000 1e-7 1000 1e-7\n100 1e-4 100 -1e-4 100 1e-8 100 1e-8\n"]
} -returnCodes error -match glob -result {*does not rise*}

# Rout bench file: one ac point at 10 Hz with each output's conductance
proc rout_file {path conductance_p conductance_n} {
    return [spit $path [format " 1.000000e+01 %s 1.000000e+01 %s\n" $conductance_p $conductance_n]]
}
proc rout_figures {conductance_p conductance_n} {
    set figures [rout::figures [rout_file $::run/rout.txt $conductance_p $conductance_n]]
    lmap name {rout_p_mohm rout_n_mohm rout_mohm} {format %.2f [dict get $figures $name]}
}
test rout-just-under {10.01 nS reads 99.90 MOhm, just under the row's 100 MOhm} -body {
    rout_figures 1.001e-08 5e-09
} -result {99.90 200.00 99.90}
test rout-worse-outn {the worse output is outn when it is the lower} -body {
    rout_figures 5e-09 8e-09
} -result {200.00 125.00 125.00}
test rout-worse-outp {the worse output is outp when it is the lower} -body {
    rout_figures 8e-09 5e-09
} -result {125.00 200.00 125.00}
test rout-negative {a negative conductance reads as a negative resistance, not its magnitude} -body {
    rout_figures -5e-09 5e-09
} -result {-200.00 200.00 -200.00}
test rout-zero {a conductance of zero reads as zero, not as an infinite resistance} -body {
    rout_figures 0 5e-09
} -result {0.00 200.00 0.00}
test rout-missing {a missing bench file fails} -body {
    rout::figures $run/nothing.txt
} -returnCodes error -match glob -result {*no sweep data*}
test rout-garbled {a garbled conductance fails} -body {
    rout::figures [rout_file $run/rout.txt 5e-0x 5e-09]
} -returnCodes error -match glob -result {*is not a number*}
test rout-two-points {a file with two frequencies fails} -body {
    rout_file $run/rout.txt 5e-09 5e-09
    set handle [open $run/rout.txt a]
    puts $handle " 2.000000e+01 5e-09 2.000000e+01 5e-09"
    close $handle
    rout::figures $run/rout.txt
} -returnCodes error -match glob -result {*holds 2 rows, one ac point expected*}

# THD bench file: each drive's outp and outn a sine of 0.24 V with a third
# harmonic of the given level in dB; levels is a list of six, in
# bench::drives order, outp before outn
proc thd_file {path levels {stop ""} {garble ""}} {
    set step $integrator::step
    if {$stop eq ""} {
        set stop [integrator::stop]
    }
    set omega [expr {2 * 3.14159265358979 * $integrator::frequency}]
    set count [expr {int(round($stop / $step))}]
    set gains [lmap level $levels {expr {10 ** ($level / 20.0)}}]
    set lines {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set fields {}
        foreach gain $gains {
            set value [expr {0.825 + 0.24 * (sin($omega * $time) + $gain * sin(3 * $omega * $time))}]
            lappend fields [format %.6e $time] [format %.9e $value]
        }
        if {$index == 100 && $garble ne ""} {
            lset fields 3 $garble
        }
        lappend lines " [join $fields { }]"
    }
    return [spit $path "[join $lines \n]\n"]
}
proc thd_figures {levels} {
    set figures [thd::figures [thd_file $::run/thd.txt $levels]]
    lmap name {thd_p_db thd_n_db} {format %.2f [dict get $figures $name]}
}
test thd-just-above {a third harmonic at -39.9 dB reads -39.90 dB, just past the row's -40 dB} -body {
    thd_figures {-60 -60 -39.9 -60 -60 -60}
} -result {-39.90 -60.00}
test thd-just-below {a third harmonic at -40.1 dB reads -40.10 dB} -body {
    thd_figures {-60 -40.1 -60 -60 -60 -60}
} -result {-60.00 -40.10}
test thd-worst-last {the worst drive is found when it comes last} -body {
    thd_figures {-60 -58 -55 -56 -45 -50}
} -result {-45.00 -50.00}
test thd-worst-first {the worst drive is found when it comes first} -body {
    thd_figures {-45 -50 -55 -56 -60 -58}
} -result {-45.00 -50.00}
test thd-missing {a missing waveform fails} -body {
    thd::figures $run/nothing.txt
} -returnCodes error -match glob -result {*no sweep data*}
test thd-short {a waveform that ends a period early fails} -body {
    thd::figures [thd_file $run/thd.txt {-60 -60 -60 -60 -60 -60} [expr {[integrator::stop] - 1e-4}]]
} -returnCodes error -match glob -result {*ends at*, not at*}
test thd-garbled {a garbled value fails} -body {
    thd::figures [thd_file $run/thd.txt {-60 -60 -60 -60 -60 -60} "" 8.2e-0x]
} -returnCodes error -match glob -result {*is not a number*}

# Mismatch bench files: the ramp with outp crossing zero at offset_p and
# outn at offset_n (V), 150 uA/V each, and one ac point of Gm
proc mismatch_files {folder offset_p offset_n {gm_p 150e-6} {gm_n 150e-6} {garble ""}} {
    file mkdir $folder
    set lines {}
    set count [expr {int(round([sample::stop] / $sample::step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $sample::step}]
        set input [expr {$time < $sample::hold ? -$sample::span : -$sample::span + $sample::rate * ($time - $sample::hold)}]
        set outp [expr {150e-6 * ($input - $offset_p)}]
        set outn [expr {-150e-6 * ($input - $offset_n)}]
        set fields [lmap field [list $time [expr {0.825 + $input / 2}] $time [expr {0.825 - $input / 2}] $time $outp $time $outn] {
            format %.9e $field
        }]
        if {$index == $count / 2 && $garble ne ""} {
            lset fields 5 $garble
        }
        lappend lines " [join $fields { }]"
    }
    spit $folder/mismatch.txt "[join $lines \n]\n"
    spit $folder/gm.txt " 1.000000e+03 $gm_p 1.000000e+03 $gm_n\n"
    return $folder
}
proc mismatch_figures {args} {
    set figures [mismatch::figures [mismatch_files $::run/mismatch {*}$args]]
    lmap name {offset_mv gm_ratio_pct} {format %.3f [dict get $figures $name]}
}
test mismatch-inside {an outp crossing at +99.9 mV, just inside the span, is found} -body {
    mismatch_figures 0.0999 0.001
} -result {99.900 0.000}
test mismatch-outside {an outp crossing at +100.1 mV, just past the span, fails} -body {
    mismatch_figures 0.1001 0.001
} -returnCodes error -match glob -result {*does not cross zero within +-100 mV*}
test mismatch-negative-outp {the worse output is outp with its negative sign} -body {
    mismatch_figures -0.012 0.004
} -result {-12.000 0.000}
test mismatch-positive-outn {the worse output is outn with its positive sign} -body {
    mismatch_figures -0.004 0.012
} -result {12.000 0.000}
test mismatch-ratio {Gm of 151.5 and 150 uA/V give a ratio of +1%} -body {
    lindex [mismatch_figures 0.001 0.001 151.5e-6 150e-6] 1
} -result 1.000
test mismatch-missing {a missing sweep fails} -body {
    file delete -force $run/empty
    file mkdir $run/empty
    mismatch::figures $run/empty
} -returnCodes error -match glob -result {*no sweep data*}
test mismatch-garbled {a garbled current fails} -body {
    mismatch::figures [mismatch_files $run/mismatch 0.001 0.001 150e-6 150e-6 1.0e-0x]
} -returnCodes error -match glob -result {*is not a number*}

# Comparison table: run folders of two blocks at one corner
proc compare_runs {base {garble ""} {skip ""}} {
    foreach block {nv conv} value {149.6 148.7} {
        foreach bench {dc gm} {
            set folder [file join $base dota-$block.sim.$bench spec $bench tt]
            file mkdir $folder
            if {"$block/$bench" eq $skip} {
                continue
            }
            if {$bench eq "dc"} {
                spit $folder/run.log "Circuit: dc\nidd_ua = 70.1\n"
                spit $folder/post.log "range_p_mvpp = [expr {$block eq "nv" ? 541.5 : 354.6}]\nrange_p_single_mvpp = 516.3\n"
            } else {
                spit $folder/run.log "Circuit: gm\n"
                if {$garble ne "" && $block eq "conv"} {
                    set value $garble
                }
                spit $folder/post.log "gm_p_us = $value\nbw_p_mhz = 23.8\n"
            }
        }
    }
    return $base
}
set names {gm_p_us range_p_mvpp range_p_single_mvpp idd_ua bw_p_mhz}
test compare-rows {the two blocks' figures stand side by side} -body {
    compare::rows [compare_runs $run/compare] tt {dc gm} $names
} -result {{tt 149.6 148.7 541.5 354.6 516.3 516.3 70.1 70.1 23.8 23.8}}
test compare-garbled {a garbled figure fails} -body {
    compare::rows [compare_runs $run/garbled nan] tt {dc gm} $names
} -returnCodes error -match glob -result {*prints 'nan' for gm_p_us*}
test compare-missing-run {a run that left no run.log fails} -body {
    compare::rows [compare_runs $run/missing "" conv/gm] tt {dc gm} $names
} -returnCodes error -match glob -result {*no run.log*}
test compare-missing-figure {a run that printed no figure of the table fails} -body {
    compare::rows [compare_runs $run/figure] tt {dc gm} [concat $names bw_n_mhz]
} -returnCodes error -match glob -result {*dota_nv printed no bw_n_mhz at tt*}

cleanupTests
