# Output resistance of a netlisted block

namespace eval output {}

# Resistance in MOhm of a conductance in S. A conductance of zero or below
# means the output feeds current back, and reads as zero or a negative
# resistance so that a row fails, never as its magnitude.
proc output::mohm {conductance} {
    if {$conductance == 0} {
        return 0.0
    }
    return [expr {1e-6 / $conductance}]
}

# The block's netlist with each output split into its two halves by a 0 V
# source, Vpd_p and Vpu_p on outp, Vpd_n and Vpu_n on outn, each carrying
# the current of its half into the output node
proc output::halves {netlist top} {
    set lines {}
    set inside 0
    set split 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^\\.subckt $top " $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x([np])[12] } $line -> kind]} {
            set fields [regexp -all -inline {\S+} $line]
            set output [lindex $fields 2]
            if {$output ni {outp outn}} {
                error "output: [lindex $fields 0] drives '$output', not an output"
            }
            set half [expr {[string tolower $kind] eq "n" ? "pd" : "pu"}]
            set suffix [string index $output end]
            lappend lines [join [lreplace $fields 2 2 ${output}_$half] " "] "V${half}_$suffix ${output}_$half $output 0"
            incr split
            continue
        }
        lappend lines $line
    }
    if {$split != 4} {
        error "output: $top has $split of the four output halves"
    }
    return [join $lines \n]
}

# Blocks of the output resistance deck, one for each level and output:
# the lines and the list of {copy output level}
proc output::copies {sizes top levels} {
    set lines {}
    set copies {}
    foreach level $levels {
        foreach output {outp outn} {
            set copy [llength $copies]
            lappend copies [list $copy $output $level]
            set other [expr {$output eq "outp" ? "outn" : "outp"}]
            lappend lines "Iref$copy vdd ibias$copy [dict get $sizes ibias]" \
                "X$copy vdd 0 cm cm outp$copy outn$copy ibias$copy $top" \
                "Vt$copy $output$copy cm dc $level ac 1" "Vh$copy $other$copy cm 0"
        }
    }
    return [list $lines $copies]
}

# Output resistance deck: for each output a block of its own, inputs at
# vref, 1 V ac at 10 Hz on that output at vref + level and the other output
# at vref; the conductance of the output and of each half, printed as
#   rout OUTPUT LEVEL total G pd G pu G
proc output::deck {netlist top sizes corner levels} {
    set lines [list [bench::head "DO-OTA output resistance" $corner] [output::halves $netlist $top]]
    lappend lines "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]"
    lassign [output::copies $sizes $top $levels] blocks copies
    lappend lines {*}$blocks
    lappend lines ".control" "ac lin 1 10 10"
    foreach item $copies {
        lassign $item copy output level
        set suffix [string index $output end]
        lappend lines "let total = -real(i(Vt$copy))" "let pd = -real(i(v.x$copy.vpd_$suffix))" \
            "let pu = -real(i(v.x$copy.vpu_$suffix))" \
            "echo rout $output $level total \$&total pd \$&pd pu \$&pu"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Conductances of an output resistance run: dict output -> level -> {total G pd G pu G}
proc output::read {path levels} {
    if {[catch {chord::lines $path rout} lines]} {
        error "output: $lines"
    }
    set result {}
    foreach line $lines {
        if {![regexp {^rout (outp|outn) (\S+) total (\S+) pd (\S+) pu (\S+)$} $line -> output level total pd pu]} {
            error "output: unparsed line: $line"
        }
        foreach value [list $total $pd $pu] {
            if {![chord::number $value]} {
                error "output: '$value' is not a number in: $line"
            }
        }
        dict set result $output $level [dict create total $total pd $pd pu $pu]
    }
    foreach output {outp outn} {
        foreach level $levels {
            if {![dict exists $result $output $level]} {
                error "output: $path has no rout line for $output at $level V"
            }
        }
    }
    return $result
}
