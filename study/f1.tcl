#!/usr/bin/env tclsh
# Wiring budgets on the schematic

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {spice chord loop report} {
    source [file join $root sizing $part.tcl]
}
source [file join $root benches gm_post.tcl]
source [file join $root cace sheet.tcl]

namespace eval f1 {
    # the plan's budgets after extraction: net below the block -> F
    variable budgets {
        copy1    40e-15
        copy2    40e-15
        side1    25e-15
        side2    25e-15
        xcell.fp 50e-15
        xcell.fn 50e-15
    }
    variable top dota_nv
    variable floor 12.5
}

# Fields of a netlist line up to its first parameter
proc f1::fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    set cut [lsearch -glob $fields *=*]
    if {$cut >= 0} {
        set fields [lrange $fields 0 $cut-1]
    }
    return $fields
}

# Nets named on a subcircuit's lines, its ports included
proc f1::nets {body} {
    set nets [lrange [f1::fields [lindex $body 0]] 2 end]
    foreach line [lrange $body 1 end-1] {
        if {[string index $line 0] in {* . ""}} {
            continue
        }
        lappend nets {*}[lrange [f1::fields $line] 1 end-1]
    }
    return [lsort -unique $nets]
}

# Subcircuit and local name of a net given by its path below the top, such
# as xcell.fp
proc f1::place {lines top path} {
    set cell $top
    set names [split $path .]
    foreach instance [lrange $names 0 end-1] {
        set found ""
        foreach line [loop::copy $lines $cell $cell] {
            if {[string equal -nocase [lindex [f1::fields $line] 0] $instance]} {
                set found $line
            }
        }
        if {$found eq ""} {
            error "f1: the subcircuit $cell has no instance $instance"
        }
        set cell [lindex [f1::fields $found] end]
    }
    return [list $cell [lindex $names end]]
}

# The netlist with each budget as a capacitor to ground in the subcircuit
# that holds its net, before that subcircuit's .ends
proc f1::add {netlist top budgets} {
    set lines [split $netlist \n]
    set added {}
    dict for {path value} $budgets {
        lassign [f1::place $lines $top $path] cell net
        dict lappend added $cell [list $net $value]
    }
    dict for {cell capacitors} $added {
        lassign [loop::span $lines $cell] first last
        set body [loop::copy $lines $cell $cell]
        set known [f1::nets $body]
        set cards {}
        foreach capacitor $capacitors {
            lassign $capacitor net value
            if {$net ni $known} {
                error "f1: the subcircuit $cell has no net $net"
            }
            lappend cards "Cwire_$net $net 0 [format %g $value]"
        }
        set lines [concat [lrange $lines 0 $first-1] [linsert $body end-1 {*}$cards] [lrange $lines $last+1 end]]
    }
    return [join $lines \n]
}

# Capacitors of a deck as ngspice flattens it: a list of {name plus minus
# value}, each element and net named by its path from the top level
proc f1::landed {deck} {
    set top {}
    set cells {}
    set cell ""
    set control 0
    foreach line [loop::joined [split $deck \n]] {
        set word [string tolower [lindex [f1::fields $line] 0]]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$word eq ".subckt"} {
            set fields [f1::fields $line]
            set cell [lindex $fields 1]
            dict set cells $cell ports [lrange $fields 2 end]
            dict set cells $cell elements {}
        } elseif {$word eq ".ends"} {
            set cell ""
        } elseif {[string index $word 0] in {c x}} {
            if {$cell eq ""} {
                lappend top [f1::fields $line]
            } else {
                dict with cells $cell {
                    lappend elements [f1::fields $line]
                }
            }
        }
    }
    set result {}
    f1::walk $cells $top {} "" result
    return $result
}

proc f1::walk {cells elements nets prefix variable} {
    upvar 1 $variable result
    foreach fields $elements {
        set resolved {}
        foreach net [lrange $fields 1 end-1] {
            if {[dict exists $nets $net]} {
                lappend resolved [dict get $nets $net]
            } elseif {$net eq "0"} {
                lappend resolved 0
            } else {
                lappend resolved [string tolower $prefix$net]
            }
        }
        set name [string tolower $prefix[lindex $fields 0]]
        if {[string match -nocase c* [lindex $fields 0]]} {
            lappend result [list $name {*}[lrange $resolved 0 1] [lindex $fields end]]
            continue
        }
        set cell [lindex $fields end]
        if {![dict exists $cells $cell]} {
            continue
        }
        set inner {}
        foreach port [dict get $cells $cell ports] net $resolved {
            dict set inner $port $net
        }
        f1::walk $cells [dict get $cells $cell elements] $inner $name. result
    }
}

# Check that every block instance of a deck carries each budget on its net
# to ground and no other wiring capacitor; returns the block instances
proc f1::check {deck top budgets} {
    set instances {}
    foreach line [split $deck \n] {
        set fields [f1::fields $line]
        if {[string match -nocase x* [lindex $fields 0]] && [lindex $fields end] eq $top} {
            lappend instances [string tolower [lindex $fields 0]]
        }
    }
    if {![llength $instances]} {
        error "f1: the deck holds no instance of $top"
    }
    set wanted {}
    foreach instance $instances {
        dict for {path value} $budgets {
            dict set wanted $instance.$path $value
        }
    }
    set found {}
    foreach capacitor [f1::landed $deck] {
        lassign $capacitor name plus minus value
        if {![string match *cwire_* $name]} {
            continue
        }
        if {$minus ne "0" || ![dict exists $wanted $plus]} {
            error "f1: $name lands on $plus and $minus, not on a budgeted net to ground"
        }
        if {[dict exists $found $plus]} {
            error "f1: two wiring capacitors land on $plus"
        }
        if {$value != [dict get $wanted $plus]} {
            error "f1: $name holds $value F, not the budget of $plus"
        }
        dict set found $plus $value
    }
    dict for {net value} $wanted {
        if {![dict exists $found $net]} {
            error "f1: no wiring capacitor lands on $net"
        }
    }
    return $instances
}

# Deck of one corner: the testbench under the kit head that signoff gives it
proc f1::deck {title netlist corner options} {
    set lines [list "* $title" [spice::models [dict get $corner process]] ".option $options" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    return [join [concat $lines [lrange [split $netlist \n] 1 end]] \n]
}

# Decks of every corner, named schematic_CORNER and budgets_CORNER
proc f1::decks {netlist budgeted corners options} {
    set decks {}
    dict for {name corner} $corners {
        dict set decks schematic_$name [f1::deck "gm bench at $name, schematic" $netlist $corner $options]
        dict set decks budgets_$name [f1::deck "gm bench at $name, wiring budgets" $budgeted $corner $options]
    }
    return $decks
}

proc f1::main {root jobs} {
    variable budgets
    variable top
    variable floor
    cd $root
    set netlist [chord::text build/xschem/tb_gm_nv.spice "f1: run make netlists; no gm testbench"]
    set corners [sheet::corners [sheet::toml signoff/dota.limits.toml]]
    set options [sheet::options $root]

    # budgets
    set budgeted [f1::add $netlist $top $budgets]
    set instances [f1::check $budgeted $top $budgets]
    puts "f1: [dict size $budgets] wiring capacitors on each of [join $instances { and }]"

    # runs
    set spice::root build/study/f1
    set spice::jobs $jobs
    spice::run [f1::decks $netlist $budgeted $corners $options]

    # table
    set rows {}
    set short {}
    dict for {name corner} $corners {
        set without [gm::figures [spice::path schematic_$name gm.txt]]
        set with [gm::figures [spice::path budgets_$name gm.txt]]
        set row [list $name]
        foreach figure {gm_p_us gm_n_us bw_p_mhz bw_n_mhz} format {%.1f %.1f %.2f %.2f} {
            lappend row [format $format [dict get $without $figure]] [format $format [dict get $with $figure]]
        }
        lappend rows $row
        set worst [expr {min([dict get $with bw_p_mhz], [dict get $with bw_n_mhz])}]
        puts [format "f1: %s: bandwidth %.2f MHz without the budgets, %.2f MHz with them" $name \
            [expr {min([dict get $without bw_p_mhz], [dict get $without bw_n_mhz])}] $worst]
        if {$worst < $floor} {
            lappend short [format "%s (%.2f MHz)" $name $worst]
        }
    }
    set made "Made by `make f1` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from build/xschem/tb_gm_nv.spice at the corners of signoff/dota.limits.toml, each corner run as netlisted and with the budgets."
    set header {corner {Gm_p (uA/V)} {with budgets} {Gm_n (uA/V)} {with budgets} {bw_p (MHz)} {with budgets} {bw_n (MHz)} {with budgets}}
    if {[llength $short]} {
        set verdict "With the budgets the bandwidth falls under $floor MHz at [join $short {, }]."
    } else {
        set verdict "With the budgets the bandwidth stays above $floor MHz at every corner."
    }
    report::replace doc/dota.md [dict create f1 "$made\n\n[report::table $header $rows]\n\n$verdict"]
    puts "f1: wrote doc/dota.md"
    puts "f1: $verdict"
    return [expr {[llength $short] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [f1::main $root [expr {[info exists env(STUDY_JOBS)] ? $env(STUDY_JOBS) : 2}]]
}
