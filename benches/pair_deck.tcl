# Pair offset deck writer

# Design current: tail of 0.5 uA (NMOS) or 0.25 uA (PMOS) per square of each device
set density {n 0.5e-6 p 0.25e-6}

source [file join [file dirname [info script]] .. sweeps pair.tcl]
set deck [list "Pair offset bench" \
    "* Written by benches/pair_deck.tcl from sweeps/pair.tcl; do not edit." \
    "* Each pair carries its design tail current with both drains held at one" \
    "* voltage. The offset is the differential gate voltage that equalises the" \
    "* drain currents, found on a DC sweep and printed as a magnitude in uV." \
    "" \
    "Vid vid 0 0" \
    "Vdd vdd 0 {vdd}" \
    "Ecmn gcn 0 vdd 0 0.667" \
    "Ecmp gcp 0 vdd 0 0.2" \
    "Edn dn 0 vdd 0 0.8" \
    "Edp dp 0 vdd 0 0.1" \
    ""]

# one copy of each pair
set index 0
set measures {}
foreach spec $sweep {
    incr index
    set name [dict get $spec name]
    set type [dict get $spec type]
    set squares [expr {[dict get $spec fingers] * double([dict get $spec w]) / [dict get $spec l]}]
    set tail [format %.4g [expr {[dict get $density $type] * $squares * 2}]]
    set bulk [expr {$type eq "n" ? "0" : "vdd"}]
    lappend deck "* $name, tail $tail A" \
        "X$index da$index db$index ga$index gb$index s$index $bulk $name" \
        "Ea$index ga$index gc$type vid 0 0.5" \
        "Eb$index gb$index gc$type vid 0 -0.5" \
        "Vda$index d$type da$index 0" \
        "Vdb$index d$type db$index 0"
    if {$type eq "n"} {
        lappend deck "It$index s$index 0 $tail"
    } else {
        lappend deck "It$index vdd s$index $tail"
    }
    lappend deck ""
    lappend measures $index
}

# sweep and measures
lappend deck ".control" "set noaskquit" "dc Vid -1m 1m 20u"
foreach index $measures {
    lappend deck "let unbalance$index = i(Vda$index) - i(Vdb$index)" \
        "meas dc null$index find v(vid) when unbalance$index=0" \
        "let offset$index = abs(null$index) * 1e6" \
        "echo \"offset_uv = \$&offset$index\""
}
lappend deck ".endc" ".end"

set handle [open [file join [file dirname [info script]] pair.sp] w]
puts $handle [join $deck \n]
close $handle
puts "pair_deck: wrote [llength $measures] pairs"
