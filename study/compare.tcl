#!/usr/bin/env tclsh
# DO-OTA against the conventional-pair reference

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $root sizing chord.tcl]
source [file join $root sizing report.tcl]

set corners {tt ss_cold sf_cold fs_cold ff_hot ss_hot}
set benches {dc gm}

namespace eval compare {}

# Figures that one run of a bench printed: dict name -> value
proc compare::figures {folder} {
    set figures {}
    foreach leaf {run.log post.log} {
        set path [file join $folder $leaf]
        if {![file readable $path]} {
            continue
        }
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*([a-z_]+) = (\S+)\s*$} $line -> name value]} {
                if {![chord::number $value]} {
                    error "compare: $path prints '$value' for $name"
                }
                dict set figures $name $value
            }
        }
        close $handle
    }
    return $figures
}

# Run each bench on each block at every corner through signoff sim
foreach block {nv conv} {
    foreach bench $benches {
        puts "compare: signoff sim $bench on dota_$block"
        if {[catch {exec signoff sim signoff/dota.toml $bench --schematic -D block=$block >@ stdout 2>@ stderr} message]} {
            puts "compare: signoff sim ended with: $message"
        }
    }
}

# Table
set names {gm_p_us range_p_mvpp range_p_single_mvpp idd_ua bw_p_mhz}
set rows {}
foreach corner $corners {
    set row [list $corner]
    set values {}
    foreach block {nv conv} {
        foreach bench $benches {
            set folder build/signoff/dota-$block.sim.$bench/spec/$bench/$corner
            dict set values $block [dict merge [expr {[dict exists $values $block] ? [dict get $values $block] : {}}] [compare::figures $folder]]
        }
    }
    foreach name $names {
        foreach block {nv conv} {
            if {[dict exists $values $block $name]} {
                lappend row [format %.1f [dict get $values $block $name]]
            } else {
                lappend row "none"
            }
        }
    }
    lappend rows $row
}
set header {corner {Gm nv (uA/V)} {Gm conv} {range nv (mVpp)} {range conv} {single nv (mVpp)} {single conv} {idd nv (uA)} {idd conv} {bandwidth nv (MHz)} {bandwidth conv}}
set made "Made by `make compare` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], which runs `signoff sim signoff/dota.toml dc` and `gm` with --schematic on both blocks (-D block=conv for the reference)."
report::replace doc/dota.md [dict create compare "$made\n\n[report::table $header $rows]"]
puts "compare: wrote doc/dota.md"
