# Generator tests, run inside Magic (tests/run.tcl starts Magic for *-magic.test)

package require tcltest
namespace import tcltest::*
package require tiles

set out [file join build tests generators]
file delete -force $out
file mkdir $out
tiles::output $out

# Files a generator left for a cell
proc left {name} {
    return [lsort [glob -nocomplain -directory $::out $name.*]]
}

# Run a generator that must fail; return its message and what it left
proc refused {generator spec} {
    set name [dict get $spec name]
    set code [catch {tiles::$generator $spec} message]
    return [list $code $message [left $name]]
}

set good {name bad type n w 0.42 l 0.15 fingers 2 style centroid}
proc bad {args} {
    return [refused pair [dict merge $::good $args]]
}

test pair-w-below {w just below 0.42 um} {
    bad w 0.415
} {1 {tiles::pair: parameter w = 0.415 um is below the minimum of 0.42 um} {}}
test pair-l-below {l just below 0.15 um} {
    bad l 0.145
} {1 {tiles::pair: parameter l = 0.145 um is below the minimum of 0.15 um} {}}
test pair-fingers-zero {zero fingers} {
    bad fingers 0
} {1 {tiles::pair: parameter fingers = 0 is below the minimum of 1} {}}
test pair-centroid-odd {odd finger count in the centroid style} {
    bad fingers 3
} {1 {tiles::pair: parameter fingers = 3 must be even for the centroid style} {}}
test pair-type-unknown {unknown type} {
    bad type x
} {1 {tiles::pair: parameter type = 'x' is not one of: n, p} {}}
test pair-style-unknown {unknown style} {
    bad style spiral
} {1 {tiles::pair: parameter style = 'spiral' is not one of: interdigitated, centroid} {}}
test pair-w-missing {missing value} {
    refused pair {name bad type n l 0.15 fingers 2}
} {1 {tiles::pair: parameter w is missing} {}}
test pair-w-empty {empty value} {
    bad w {}
} {1 {tiles::pair: parameter w has no value} {}}
test pair-w-garbled {garbled value} {
    bad w 0.4x
} {1 {tiles::pair: parameter w must be a length in um, not '0.4x'} {}}
test pair-w-off-grid {value off the 5 nm grid} {
    bad w 0.421
} {1 {tiles::pair: parameter w = 0.421 um is off the 10 nm grid} {}}
test pair-l-half-grid {value on the 5 nm grid but off the 10 nm grid} {
    bad l 0.155
} {1 {tiles::pair: parameter l = 0.155 um is off the 10 nm grid} {}}
test ring-width-half-grid {ring width on the 5 nm grid but off the 10 nm grid} {
    refused ring {name bad tap n box {0 0 2 2} width 0.345}
} {1 {tiles::ring: parameter width = 0.345 um is off the 10 nm grid} {}}
test pair-key-unknown {unknown key} {
    bad width 1
} {1 {tiles::pair: unknown parameter width} {}}
test pair-dummies-negative {negative dummy count} {
    bad dummies -1
} {1 {tiles::pair: parameter dummies = -1 is below the minimum of 0} {}}
test ring-tap-unknown {unknown tap} {
    refused ring {name bad tap q box {0 0 2 2}}
} {1 {tiles::ring: parameter tap = 'q' is not one of: n, p} {}}
test ring-box-small {box just smaller than 0.84 um} {
    refused ring {name bad tap p box {0 0 0.835 2}}
} {1 {tiles::ring: parameter box is smaller than 0.84 um on a side} {}}
test ring-width-below {width just below 0.34 um} {
    refused ring {name bad tap p box {0 0 2 2} width 0.335}
} {1 {tiles::ring: parameter width = 0.335 um is below the minimum of 0.34 um} {}}
test ring-m2-narrow {an m2 strap needs 0.4 um} {
    refused ring {name bad tap n box {0 0 2 2} strap m2 width 0.39}
} {1 {tiles::ring: parameter width must be at least 0.4 um for an m2 strap} {}}
test ring-box-missing {missing box} {
    refused ring {name bad tap n}
} {1 {tiles::ring: parameter box is missing} {}}

# Rings around a device
set ring_good {name bad tap p box {0 0 3.1 1.33} w 0.42 l 0.15 fingers 1}
proc bad_ring {args} {
    return [refused ring [dict merge $::ring_good $args]]
}

test ring-device-w-below {w just below 0.42 um} {
    bad_ring w 0.415
} {1 {tiles::ring: parameter w = 0.415 um is below the minimum of 0.42 um} {}}
test ring-device-l-below {l just below 0.15 um} {
    bad_ring l 0.145
} {1 {tiles::ring: parameter l = 0.145 um is below the minimum of 0.15 um} {}}
test ring-device-fingers-zero {zero fingers} {
    bad_ring fingers 0
} {1 {tiles::ring: parameter fingers = 0 is below the minimum of 1} {}}
test ring-device-w-alone {w without l} {
    refused ring {name bad tap p box {0 0 3.1 1.33} w 0.42}
} {1 {tiles::ring: parameter l is missing} {}}
test ring-device-l-alone {l without w} {
    refused ring {name bad tap p box {0 0 3.1 1.33} l 0.15}
} {1 {tiles::ring: parameter w is missing} {}}
test ring-device-fingers-alone {fingers without w and l} {
    refused ring {name bad tap n box {0 0 3.1 1.33} fingers 2}
} {1 {tiles::ring: parameter w is missing} {}}
test ring-device-w-garbled {garbled w} {
    bad_ring w 0.4x
} {1 {tiles::ring: parameter w must be a length in um, not '0.4x'} {}}
test ring-box-narrow {a box 10 nm too narrow for a minimum device} {
    bad_ring box {0 0 3.09 1.33}
} {1 {tiles::ring: parameter box must be at least 3.1 um x 1.33 um to hold the device} {}}
test ring-box-low {a box 10 nm too low for a minimum device} {
    bad_ring box {0 0 3.1 1.32}
} {1 {tiles::ring: parameter box must be at least 3.1 um x 1.33 um to hold the device} {}}
test ring-box-upright {a tall box 10 nm too low holds the device upright and says so} {
    bad_ring tap n box {0 0 1.33 3.09}
} {1 {tiles::ring: parameter box must be at least 1.33 um x 3.1 um to hold the device} {}}
test ring-box-fingers {a square box that fits one finger is too narrow for six, which stand upright} {
    bad_ring box {0 0 3.1 3.1} fingers 6
} {1 {tiles::ring: parameter box must be at least 3.53 um x 3.1 um to hold the device} {}}
test ring-box-fits {the smallest box in each direction is built} -body {
    tiles::ring [dict merge $ring_good {name fit_p}]
    tiles::ring [dict merge $ring_good {name fit_n tap n box {0 0 1.33 3.1}}]
    list [llength [left fit_p]] [llength [left fit_n]]
} -result {3 3}

# A failure after some files were written leaves none of them
test pair-no-partial {an old cell of the same name is removed and nothing partial stays} -setup {
    tiles::pair {name again type n w 0.42 l 0.15 fingers 1}
} -body {
    set before [llength [left again]]
    set result [refused pair {name again type n w 0.42 l 0.15 fingers 1 style centroid}]
    list $before [lindex $result 0] [lindex $result 2]
} -result {3 1 {}}
test ring-no-partial {a ring refused for its box leaves no file of an older cell} -setup {
    tiles::ring {name again_r tap p box {0 0 4 2} w 0.42 l 0.15}
} -body {
    set before [llength [left again_r]]
    set result [refused ring {name again_r tap p box {0 0 4 2} w 2 l 0.15}]
    list $before [lindex $result 0] [lindex $result 2]
} -result {3 1 {}}

# Netlists written from the parameters
proc netlist {name} {
    set handle [open [file join $::out $name.spice]]
    set text [read $handle]
    close $handle
    return $text
}
proc devices {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$} $line -> inst d g s b model w l]} {
            lappend result [list $inst $d $g $s $b $model $w $l]
        }
    }
    return $result
}
proc count {rows index value} {
    set n 0
    foreach row $rows {
        if {[lindex $row $index] eq $value} {
            incr n
        }
    }
    return $n
}

test pair-netlist-ports {ports in the documented order da db ga gb s b} -body {
    tiles::pair {name net_a type p w 1.5 l 0.35 fingers 3 style interdigitated dummies 2}
    regexp -line {^\.subckt (\S+) (.*)$} [netlist net_a] -> cell ports
    list $cell $ports
} -result {net_a {da db ga gb s b}}
test pair-netlist-sizes {W, L, model and finger counts follow the parameters} -body {
    set rows [devices [netlist net_a]]
    list [llength $rows] [count $rows 2 ga] [count $rows 2 gb] \
        [count $rows 5 sky130_fd_pr__pfet_01v8] [count $rows 6 1.5] [count $rows 7 0.35]
} -result {10 3 3 10 10 10}
test pair-netlist-drains {each device's fingers join its own drain port and s (either end, as drawn)} -body {
    set rows [devices [netlist net_a]]
    set wrong 0
    foreach row $rows {
        lassign $row inst d g s
        set ends [lsort [list $d $s]]
        if {$g eq "ga" && $ends ne {da s}} { incr wrong }
        if {$g eq "gb" && $ends ne {db s}} { incr wrong }
        if {[string match D* $inst] && !($d eq $g && $g eq $s)} { incr wrong }
    }
    set wrong
} -result 0
test pair-netlist-centroid {a centroid pair of 4 fingers a device, n type, no end dummies: three dummies split the centre} -body {
    tiles::pair {name net_b type n w 0.42 l 0.15 fingers 4 style centroid dummies 0}
    set rows [devices [netlist net_b]]
    list [llength $rows] [count $rows 2 ga] [count $rows 2 gb] [count $rows 2 da] [count $rows 2 db] \
        [count $rows 5 sky130_fd_pr__nfet_01v8]
} -result {11 4 4 1 2 11}

# Balance of a centroid order: each device's centroid, its drain columns
# that serve one finger, and the devices on each side of every source column
proc balance {order columns} {
    set sum {a 0 b 0}
    set lone {a 0 b 0}
    set unshared 0
    foreach device $order index [lsearch -all $order *] {
        if {$device ne "d"} {
            dict incr sum $device $index
        }
    }
    for {set index 0} {$index < [llength $columns]} {incr index} {
        set left [expr {$index > 0 ? [lindex $order [expr {$index - 1}]] : ""}]
        set right [lindex $order $index]
        set net [lindex $columns $index]
        if {$net eq "s"} {
            if {[lsort [list $left $right]] ne {a b}} {
                incr unshared
            }
        } elseif {$left ne [string index $net 1] || $right ne [string index $net 1]} {
            dict incr lone [string index $net 1]
        }
    }
    return [list [expr {[llength $columns] == [llength $order] + 1}] [expr {[dict get $sum a] == [dict get $sum b]}] \
        [expr {[dict get $lone a] == [dict get $lone b]}] $unshared]
}
test pair-centroid-balance {every centroid order from 2 to 12 fingers a device is balanced} -body {
    set result {}
    foreach fingers {2 4 6 8 10 12} {
        lappend result $fingers [balance {*}[tiles::pair::order centroid $fingers]]
    }
    set result
} -result {2 {1 1 1 0} 4 {1 1 1 0} 6 {1 1 1 0} 8 {1 1 1 0} 10 {1 1 1 0} 12 {1 1 1 0}}
test pair-centroid-balance-plain {the measure finds the plain A BB AA BB A order unbalanced in its lone drains} -body {
    balance {a b b a a b b a} {da s db s da s db s da}
} -result {1 1 0 0}
test pair-centroid-balance-ends {the measure finds sources at the ends, AA BB BB AA, unshared} -body {
    balance {a a b b b b a a} {s da s db s db s da s}
} -result {1 1 1 3}
test ring-netlist {a ring's netlist is its one port and no device} -body {
    tiles::ring {name net_r tap n box {0 0 3 2}}
    set text [netlist net_r]
    list [regexp -line {^\.subckt net_r b$} $text] [llength [devices $text]]
} -result {1 0}
test ring-netlist-nfet {a p-tap ring holds nfet fingers with their body on b} -body {
    tiles::ring {name net_rp tap p box {0 0 8 4} width 0.5 strap m2 w 1 l 0.35 fingers 3}
    set text [netlist net_rp]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    set ends {}
    foreach row $rows {
        lappend ends [lindex $row 1][lindex $row 3]
    }
    list $ports [llength $rows] [count $rows 2 g] [count $rows 4 b] \
        [count $rows 5 sky130_fd_pr__nfet_01v8] [count $rows 6 1] [count $rows 7 0.35] [lsort -unique $ends]
} -result {{d g s b} 3 3 3 3 3 3 ds}
test ring-netlist-pfet {an n-tap ring holds pfet fingers with their body on b} -body {
    tiles::ring {name net_rn tap n box {0 0 4 6} w 2 l 0.5 fingers 2}
    set text [netlist net_rn]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    list $ports [llength $rows] [count $rows 4 b] [count $rows 5 sky130_fd_pr__pfet_01v8] \
        [count $rows 1 d] [count $rows 3 s]
} -result {{d g s b} 2 2 2 2 2}

# Arrays and mirrors
set array_good {name bad type n w 0.42 l 0.15 rows 2 columns 4 style centroid pattern "ABBA BAAB"}
proc bad_array {args} {
    return [refused array [dict merge $::array_good $args]]
}
set mirror_good {name bad type n style cascode w 1 l 1 cw 1 cl 0.5 ratio 2}
proc bad_mirror {args} {
    return [refused mirror [dict merge $::mirror_good $args]]
}

test array-pattern-length {a pattern one unit longer than rows x columns} {
    bad_array pattern "ABBA BAABA"
} {1 {tiles::array: parameter pattern has 9 units, not rows x columns = 8} {}}
test array-pattern-letter {an unknown letter in the pattern} {
    bad_array pattern "ABBA BAa?"
} {1 {tiles::array: parameter pattern = 'ABBA BAa?' may hold only the letters A to Z and spaces} {}}
test array-centroid-odd {a centroid pattern with an odd device count} {
    bad_array pattern "ABBA BAAD"
} {1 {tiles::array: device B has 3 units; the centroid style needs an even count} {}}
test array-w-below {w just below the minimum} {
    bad_array w 0.415
} {1 {tiles::array: parameter w = 0.415 um is below the minimum of 0.42 um} {}}
test array-l-below {l just below the minimum} {
    bad_array l 0.145
} {1 {tiles::array: parameter l = 0.145 um is below the minimum of 0.15 um} {}}
test array-pattern-missing {a missing pattern} {
    refused array {name bad type n w 0.42 l 0.15 rows 1 columns 2}
} {1 {tiles::array: parameter pattern is missing} {}}
test array-dnwell-pmos {a deep n-well under a PMOS array} {
    bad_array type p dnwell 1
} {1 {tiles::array: parameter dnwell needs an NMOS array with its ring} {}}
test mirror-ratio-above {a ratio just above the largest, 1:8} {
    bad_mirror ratio 9
} {1 {tiles::mirror: parameter ratio = 9 is above the largest, 8} {}}
test mirror-ratio-zero {a ratio of zero} {
    bad_mirror ratio 0
} {1 {tiles::mirror: parameter ratio = 0 is below the minimum of 1} {}}
test mirror-ratio2-above {a second ratio just above the largest, 1:8} {
    bad_mirror ratio2 9
} {1 {tiles::mirror: parameter ratio2 = 9 is above the largest, 8} {}}
test mirror-ratio2-negative {a negative second ratio} {
    bad_mirror ratio2 -1
} {1 {tiles::mirror: parameter ratio2 = -1 is below the minimum of 0} {}}
test mirror-ratio2-fractional {a fractional second ratio} {
    bad_mirror ratio2 1.5
} {1 {tiles::mirror: parameter ratio2 must be a whole number, not '1.5'} {}}
test mirror-ratio2-largest {a second ratio of exactly 8 is drawn} -body {
    tiles::mirror [dict merge $mirror_good {name largest2 ratio2 8}]
    llength [left largest2]
} -result 3
test mirror-cw-below {a cascode width just below the minimum} {
    bad_mirror cw 0.415
} {1 {tiles::mirror: parameter cw = 0.415 um is below the minimum of 0.42 um} {}}
test mirror-cl-below {a cascode length just below the minimum} {
    bad_mirror cl 0.145
} {1 {tiles::mirror: parameter cl = 0.145 um is below the minimum of 0.15 um} {}}
test mirror-al-below {an amplifier length just below the minimum} {
    bad_mirror style rgc al 0.145
} {1 {tiles::mirror: parameter al = 0.145 um is below the minimum of 0.15 um} {}}
test mirror-style-unknown {an unknown style} {
    bad_mirror style wilson
} {1 {tiles::mirror: parameter style = 'wilson' is not one of: cascode, rgc} {}}

test array-netlist-ports {each letter has its own drain, gate and source port} -body {
    tiles::array {name net_arr type p w 1 l 0.5 fingers 2 rows 2 columns 4 style centroid pattern "DACD DCAD"}
    set text [netlist net_arr]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    set sources {}
    foreach row $rows {
        lassign $row inst d g s
        set ends [lsort [list $d $s]]
        lappend sources [string index $inst 0]:$g:[join $ends ,]
    }
    list $ports [lsort -unique $sources] [llength $rows]
} -result {{da ga sa dc gc sc b} {A:ga:da,sa C:gc:dc,sc D:b:b,b} 16}
test array-netlist-dnwell {a deep n-well array adds the port w after b} -body {
    tiles::array {name net_dnw type n w 1 l 1 rows 1 columns 3 pattern DAD dnwell 1}
    regexp -line {^\.subckt (\S+) (.*)$} [netlist net_dnw] -> cell ports
    set ports
} -result {da ga sa b w}
test mirror-netlist-rgc {an rgc mirror's ports, ratio and amplifier} -body {
    tiles::mirror {name net_rgc type n style rgc w 1 l 1 cw 2 cl 0.5 ratio 3 aw 1 al 2}
    set text [netlist net_rgc]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    list $ports [count $rows 2 in] [count $rows 2 g] [count $rows 2 xout] [count $rows 2 vb] \
        [count $rows 5 sky130_fd_pr__pfet_01v8]
} -result {{in out vc vb va s b} 8 6 2 2 8}

test mirror-netlist-two {a two-output rgc mirror: ports, each output's units and its own amplifier} -body {
    tiles::mirror {name net_two type n style rgc w 1 l 1 cw 2 cl 0.5 ratio 5 ratio2 1 aw 1 al 2}
    set text [netlist net_two]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    set drains {}
    foreach row $rows {
        lassign $row inst d g s
        if {$g eq "in"} {
            lappend drains [lsearch -inline -not -exact [list $d $s] s]
        }
    }
    list $ports [count $drains 0 xin] [count $drains 0 xout] [count $drains 0 xout2] \
        [count $rows 2 g] [count $rows 2 g2] [count $rows 2 xout2] [count $rows 5 sky130_fd_pr__pfet_01v8]
} -result {{in out out2 vc vb va s b} 2 10 2 10 2 2 16}
test mirror-netlist-cascode-two {a two-output cascode mirror has out2 after out, both cascodes on vc} -body {
    tiles::mirror {name net_cas2 type p style cascode w 1 l 1 cw 1 cl 0.5 ratio 3 ratio2 2}
    set text [netlist net_cas2]
    regexp -line {^\.subckt (\S+) (.*)$} $text -> cell ports
    set rows [devices $text]
    set out2 0
    foreach row $rows {
        if {"out2" in [lrange $row 1 3] && [lindex $row 2] eq "vc"} {
            incr out2
        }
    }
    list $ports $out2 [count $rows 2 vc]
} -result {{in out out2 vc s b} 4 12}
test mirror-order-two {units of both outputs are mirrored about the input} -body {
    set rows {}
    foreach {ratio ratio2} {5 1 1 5 3 2 8 8} {
        set order [tiles::mirror::order $ratio $ratio2 1]
        lappend rows [expr {$order eq [lreverse $order]}] [llength [lsearch -all $order Q]]
    }
    set rows
} -result {1 2 1 10 1 4 1 16}

cleanupTests
