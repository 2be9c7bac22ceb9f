# Ring net check

# Run on the ring sweep's bare rings, which signoff does not judge because
# their netlist holds no device. A bare ring must extract to no device and
# one net, named by its one port b.

source [file join [file dirname [info script]] extract.tcl]

namespace eval ringnets {
    variable scratch build/ring_nets
}

# Judge one .ext file: {ok|fail message}
proc ringnets::judge {cell ext} {
    set handle [open $ext]
    set text [read $handle]
    close $handle
    set ports {}
    set nodes {}
    set devices 0
    foreach line [split $text \n] {
        switch -regexp -matchvar match -- $line {
            {^\s*$} {}
            {^(timestamp|version|tech|style|scale|resistclasses|parameters) } {}
            {^port "([^"]*)" } { lappend ports [lindex $match 1] }
            {^node "([^"]*)" } { lappend nodes [lindex $match 1] }
            {^substrate "([^"]*)" } {
                if {[lindex $match 1] ne "SUB"} {
                    lappend nodes [lindex $match 1]
                }
            }
            {^(device|fet) } { incr devices }
            {^(cap|resist|merge|equiv|attr|use|killnode|subcap) } {}
            default { error "ring-nets: $cell: unparsed line in $ext: $line" }
        }
    }
    if {![string match "timestamp *" $text]} {
        error "ring-nets: $cell: $ext is not an extraction"
    }
    if {$devices} {
        return [list fail "$cell holds $devices devices; a ring holds none"]
    }
    if {$ports ne {b}} {
        return [list fail "$cell has ports {$ports}; a ring has the one port b"]
    }
    if {$nodes ne {b}} {
        return [list fail "$cell has [llength $nodes] nets {$nodes}; a ring is one net b"]
    }
    return [list ok "$cell is one net b with no device"]
}

proc ringnets::check {path} {
    set cell [file rootname [file tail $path]]
    return [judge $cell [layout::extract $path $ringnets::scratch ring-nets]]
}
