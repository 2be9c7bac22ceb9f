# Extracted mirror in the loop decks

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sizing loop.tcl]
source [file join $root study loop_extracted_netlist.tcl]

proc femto {farads} {
    return [format %.4f [expr {$farads * 1e15}]]
}

# Capacitance
puts "loop-extracted.test: capacitance sums"
test loop-extracted-over {a net just over 50 fF fails the allowance, one just under holds it} -body {
    set over [extracted::capacitance "Cw0 xout s 30e-15\nCw1 xout__a_1_2t0 xin 20.01e-15" xout]
    set under [extracted::capacitance "Cw0 xout s 30e-15\nCw1 xout__a_1_2t0 xin 19.99e-15" xout]
    list [femto $over] [extracted::allowed $over] [femto $under] [extracted::allowed $under]
} -result {50.0100 0 49.9900 1}

set unequal {
    "Cw0 xout s 20e-15"
    "Cw1 xout2__a_5_6n0 s 30e-15"
    "Cw2 s xout__a_1_2n3 4e-15"
    "Cw3 xout2 vc 1e-15"
}
test loop-extracted-unequal {unequal nets keep their own sums, xout not taking xout2's pieces} -body {
    set text [join $unequal \n]
    list [femto [extracted::capacitance $text xout]] [femto [extracted::capacitance $text xout2]]
} -result {24.0000 31.0000}
test loop-extracted-unequal-swapped {the same nets with their lines in the other order} -body {
    set text [join [lreverse $unequal] \n]
    list [femto [extracted::capacitance $text xout2]] [femto [extracted::capacitance $text xout]]
} -result {31.0000 24.0000}
test loop-extracted-coupling {a capacitor between the two nets counts on each} -body {
    set text [join [concat $unequal {"Cw4 xout__a_1_2t1 xout2__a_5_6t0 2e-15"}] \n]
    list [femto [extracted::capacitance $text xout]] [femto [extracted::capacitance $text xout2]]
} -result {26.0000 33.0000}
test loop-extracted-missing {a net with no capacitor fails, not zero} -body {
    extracted::capacitance [join $unequal \n] g2
} -returnCodes error -result {extracted: no capacitor on the net g2}
test loop-extracted-garbled-value {a capacitor line with an unreadable value fails} -body {
    extracted::capacitance [join [linsert $unequal 1 "Cw9 xout s 4.1x-15"] \n] xout
} -returnCodes error -result {extracted: garbled capacitor line: Cw9 xout s 4.1x-15}
test loop-extracted-garbled-short {a capacitor line with a field missing fails} -body {
    extracted::capacitance [join [linsert $unequal 3 "Cw9 xout 4e-15"] \n] xout2
} -returnCodes error -result {extracted: garbled capacitor line: Cw9 xout 4e-15}

# A small netlist of Magic's form, counted by hand: on xout 12.5 fF to
# ground, 7.25 fF to g, 3 fF to xout2 and 0.25 fF, on a continued line, to
# in; the 9 fF from g to ground and the 4 fF on xout2 alone are not xout's.
# By hand 12.5 + 7.25 + 3 + 0.25 = 23 fF.
set magic {
    "* cell, extracted by Magic"
    ".subckt cell in out out2 vc vb va s"
    "Rw0 xout xout__a_592_1664t0 40.5"
    "Cw0 xout__a_592_1664t0 s 1.25e-14"
    "Cw1 g__a_650_1352n2 xout__a_592_1664n1 7.25e-15"
    "Cw2 xout2__a_1250_7704t3 xout 3e-15"
    "Cw3 g s 9e-15"
    "Cw4 xout2 s 4e-15"
    "Cw5 in__label0xn6"
    "+ xout__a_592_1664t0 2.5e-16"
    ".ends cell"
}
test loop-extracted-hand {the sum on a small extracted netlist equals the count by hand} -body {
    set sum [extracted::capacitance [join $magic \n] xout]
    puts "loop-extracted.test: xout [femto $sum] fF summed, 23.0000 fF by hand"
    expr {abs($sum - 23e-15) < 1e-21}
} -result 1

# Break in the wiring
proc rc_mirror {extra} {
    set lines {
        ".subckt cell in out out2 vc vb va s"
        "X1 g__a_1_1t0 xout t va sky130_fd_pr__pfet_01v8 w=1 l=2"
        "X2 out g__a_1_1t1 xout s sky130_fd_pr__nfet_01v8 w=4 l=0.5"
        "X3 out g__a_1_1t2 xout s sky130_fd_pr__nfet_01v8 w=4 l=0.5"
        "X4 g2__a_2_2t0 xout2 t va sky130_fd_pr__pfet_01v8 w=1 l=2"
        "X5 out2 g2__a_2_2t1 xout2 s sky130_fd_pr__nfet_01v8 w=4 l=0.5"
        "X6 s g2 s s sky130_fd_pr__nfet_01v8 w=4 l=0.5"
        "X7 xout in s s sky130_fd_pr__nfet_01v8 w=2 l=1"
        "X8 xout2 in s s sky130_fd_pr__nfet_01v8 w=2 l=1"
        "Rw0 g__a_1_1t0 g__a_1_1n0 100"
        "Rw1 g__a_1_1n0 g__a_1_1t1 50"
        "Rw2 g__a_1_1n0 g 60"
        "Rw3 g g__a_1_1t2 70"
        "Rw4 g2__a_2_2t0 g2 30"
        "Rw5 g2 g2__a_2_2t1 40"
        "Cw0 g__a_1_1n0 s 1e-15"
        "Cw1 xout s 1e-15"
        "Cw2 xout2 s 1e-15"
    }
    return [join [concat $lines $extra {".ends cell"}] \n]
}
set schematic {
    ".subckt dota_nrgc in out out2 vc vb va s"
    "XMCout_1 out g xout s sky130_fd_pr__nfet_01v8 L=0.5 W=4"
    ".ends"
    ".subckt dota_nv vdd vss inp inn outp outn ibias"
    "xn1 side1 outp copy1 vcn pb vdd vss dota_nrgc"
    "xn2 side2 outn copy2 vcn pb vdd vss dota_nrgc"
    ".ends"
}
puts "loop-extracted.test: breaks in the wiring of a small RC mirror"
test loop-extracted-cut {the cut is the node nearest the gates that parts them from the amplifier} -body {
    set body [split [rc_mirror {}] \n]
    lassign [extracted::cut $body g {out xout}] node links
    list $node [lmap index $links {lindex [lindex $body $index] 0}]
} -result {g__a_1_1n0 {Rw1 Rw2}}
test loop-extracted-no-cut {a gate net with two paths from the amplifier to the gates fails} -body {
    set extra {"X9 g__a_1_1t3 m s s sky130_fd_pr__nfet_01v8 w=1 l=2" "Rw6 g__a_1_1t3 g__a_1_1t2 500"}
    extracted::cut [split [rc_mirror $extra] \n] g {out xout}
} -returnCodes error -result {extracted: no single node of g parts the amplifier from the cascode gates}
test loop-extracted-links {the loop netlist joins the links to the gate net in the mirror and to the break in a broken copy} -body {
    set netlist [extracted::mirror [join $schematic \n] [rc_mirror {}] cell dota_nrgc]
    set lines [split [loop::netlist $netlist dota_nv {xout xout2}] \n]
    set result {}
    foreach name {dota_nrgc dota_nrgc_n1_out_v} {
        lassign [loop::span $lines $name] first last
        lappend result [lsearch -all -inline -regexp [lrange $lines $first $last] {^(XCout|Vbreak|Rw0 |Rw3 )}]
    }
    join $result \n
} -result {{Rw0 g__a_1_1t0 g 100} {XCout_1 g__a_1_1t1 g extracted_wire r=50} {XCout_2 g__node g extracted_wire r=60} {Rw3 g__node g__a_1_1t2 70} {XCout2_1 g2__a_2_2t1 g2 extracted_wire r=40}
{Rw0 g__a_1_1t0 g 100} {XCout_1 g__a_1_1t1 g_load extracted_wire r=50} {XCout_2 g__node g_load extracted_wire r=60} {Rw3 g__node g__a_1_1t2 70} {XCout2_1 g2__a_2_2t1 g2 extracted_wire r=40} {Vbreak g_load g dc 0 ac 1}}
test loop-extracted-ports {an extracted cell whose ports differ from the schematic's fails} -body {
    extracted::mirror [join $schematic \n] [string map {"in out out2" "out in out2"} [rc_mirror {}]] cell dota_nrgc
} -returnCodes error -result {extracted: cell has the ports 'out in out2 vc vb va s', the schematic's dota_nrgc 'in out out2 vc vb va s'}

cleanupTests
