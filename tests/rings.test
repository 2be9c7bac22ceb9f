# Tap-ring rule tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. rules rings.tcl]
set cases [file join [file dirname [info script]] cases rings]

# Status of every guarded cell in one layout
proc statuses {name} {
    set result {}
    foreach entry [rings::check [file join $::cases $name.mag]] {
        lappend result [lindex $entry 0]
    }
    return $result
}

test rings-closed-nmos {closed p-tap ring around NMOS passes} {
    statuses nmos_closed
} ok
test rings-closed-pmos {closed n-tap ring in n-well around PMOS passes} {
    statuses pmos_closed
} ok
test rings-side-missing {ring with one side missing fails} {
    statuses nmos_side_missing
} fail
test rings-gap-one-step {ring with a gap of one 5 nm grid step fails} {
    statuses nmos_gap_one
} fail
test rings-wrong-kind {NMOS inside an n-tap ring fails} {
    statuses nmos_ntap
} fail
test rings-no-well {n-tap ring without n-well fails} {
    statuses pmos_no_well
} fail
test rings-well-short {n-tap ring with one side out of the n-well fails} {
    statuses pmos_well_short
} fail
test rings-no-device {pair cell without a transistor fails} {
    statuses no_device
} fail
test rings-bare-pair {pair cell without any ring fails} {
    statuses bare_pair
} fail
test rings-hierarchy-closed {turned subcell inside the top cell's ring passes} {
    statuses hier_closed
} ok
test rings-hierarchy-open {subcell inside an open ring fails} {
    statuses hier_open
} fail
test rings-hierarchy-outside {subcell placed outside the ring fails} {
    statuses hier_outside
} fail
test rings-ring-only {a layout with no guarded cell reports nothing} {
    statuses ring_only
} {}
test rings-ring-device {a ring cell whose device is inside its ring passes} {
    statuses ring_device
} ok
test rings-ring-device-outside {a ring cell whose device is outside its ring fails} {
    statuses ring_device_outside
} fail
test rings-ring-device-missing {a ring cell with device ports but no transistor fails} {
    statuses ring_device_missing
} fail
test rings-garbled {an unparsed line is an error} -body {
    statuses garbled
} -returnCodes error -match glob -result {*unparsed line*}
test rings-cut-short {a file without its end line is an error} -body {
    statuses cut_short
} -returnCodes error -match glob -result {*cut short*}
test rings-missing {a missing layout is an error} -body {
    statuses no_such_layout
} -returnCodes error -match glob -result {*missing*}

# Command-line exit codes
proc command {args} {
    set script [file join [file dirname [info script]] .. rules check_rings.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return $code
}
test rings-command-pass {the command passes a clean layout} {
    command [file join $cases nmos_closed.mag]
} 0
test rings-command-fail {the command fails when one of two layouts fails} {
    command [file join $cases nmos_closed.mag] [file join $cases nmos_gap_one.mag]
} 1
test rings-command-empty {the command fails when no guarded cell is found} {
    command [file join $cases ring_only.mag]
} 1
test rings-command-none {the command fails with no layout named} {
    command
} 1

# Every built sweep cell passes (make test builds them first)
test rings-sweep-cells {every pair, mirror, array and ring around a device of the built sweeps is in a closed ring of its kind} -body {
    set root [file join [file dirname [info script]] ..]
    set layouts {}
    foreach kind {pair mirror array ring} {
        lappend layouts {*}[glob -nocomplain [file join $root build tiles ${kind}_*.mag]]
    }
    set failed {}
    foreach path $layouts {
        foreach result [rings::check $path] {
            if {[lindex $result 0] ne "ok"} {
                lappend failed [lindex $result 1]
            }
        }
    }
    list [expr {[llength $layouts] >= 39}] $failed
} -result {1 {}}

cleanupTests
