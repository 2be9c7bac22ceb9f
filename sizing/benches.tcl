# Study benches of the input cell

namespace eval bench {
    # drive name -> gains of inp and inn on the differential input
    variable drives {balanced {0.5 -0.5} inp {1.0 0.0} inn {0.0 -1.0}}

    # corners of the specification
    variable corners {
        tt      {process tt vdd 1.8  temp 27}
        ss_cold {process ss vdd 1.62 temp -40}
        sf_cold {process sf vdd 1.62 temp -40}
        fs_cold {process fs vdd 1.62 temp -40}
        ff_hot  {process ff vdd 1.62 temp 125}
        ss_hot  {process ss vdd 1.98 temp 125}
    }
}

# Deck head for a corner dict (process, vdd, temp)
proc bench::head {title corner} {
    return [join [list "* $title" [spice::models [dict get $corner process]] \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" \
        ".option gmin=1e-15 reltol=1e-5 abstol=1e-14"] \n]
}

# One copy of the cell with its bias and NMOS diode loads of the mirror's
# input size, inputs from the differential source d around vref with the
# given gains; the diode stands in for the mirror's input branch
proc bench::copy {sizes tag gains} {
    set load [dict get $sizes nmirror]
    lassign $gains gp gn
    set lines {}
    lappend lines "Ep$tag inp$tag cm d 0 $gp" "En$tag inn$tag cm d 0 $gn"
    lappend lines "Xcell$tag vdd 0 inp$tag inn$tag s1$tag s2$tag ibias$tag pb$tag nvcell"
    lappend lines "Ib$tag vdd ibias$tag [dict get $sizes ibias]" {*}[cell::bias $sizes $tag ibias$tag pb$tag 0]
    foreach side {1 2} {
        lappend lines "Vs$side$tag s$side$tag l$side$tag 0"
        lappend lines [cell::device L$side$tag l$side$tag l$side$tag 0 0 n [dict get $load w] [dict get $load l] 2]
    }
    return [join $lines \n]
}

# DC sweep of the three drives; writes transfer.txt with columns
# v, side2 - side1 for each drive in bench::drives order
proc bench::dc {sizes corner {wide ""}} {
    variable drives
    set lines [list [bench::head "input cell dc sweep" $corner] [cell::subckt $sizes $wide]]
    lappend lines "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]" "Vd d 0 0"
    set vectors {}
    dict for {name gains} $drives {
        lappend lines [bench::copy $sizes _$name $gains]
        lappend vectors "i(Vs2_$name)-i(Vs1_$name)"
    }
    lappend lines ".control" "dc Vd -0.6 0.6 0.002" "wrdata transfer.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]
}

# Bare NV cell for the comparison with y(x): ideal tails and drains held at
# a fixed voltage, gates driven directly, the wells as the sizes say; in
# this bench only. transfer.txt holds v, side1 and side2 currents.
proc bench::bare {sizes corner gate drain} {
    set tail [dict get [sizes::currents $sizes] tail]
    set lines [list [bench::head "bare NV cell" $corner]]
    lappend lines "Vdd vdd 0 {vdd}" "Vd d 0 0" "Vg g 0 $gate" "Vdrain drain 0 $drain"
    lappend lines "Ep g1 g d 0 0.5" "En g2 g d 0 -0.5"
    lappend lines "Ia vdd ta $tail" "Ib vdd tb $tail"
    lappend lines "V1 drain1 drain 0" "V2 drain2 drain 0"
    lappend lines {*}[cell::pairs $sizes g1 g2 drain1 drain2 [expr {2 * [dict get $sizes nv n]}]]
    lappend lines ".control" "dc Vd -0.6 0.6 0.002" "wrdata transfer.txt i(V1) i(V2)" ".endc" ".end"
    return [join $lines \n]
}

# The gm bench on a netlisted block, as xschem/tb_gm_nv.sch draws it: one
# copy with the outputs held at vref, a second with 0.5 pF on each output
# and 1 MH back to vref; gm.txt as benches/gm_post.tcl reads it
proc bench::gm {sizes corner netlist top} {
    set lines [list [bench::head "DO-OTA Gm" $corner] $netlist "Vdd vdd 0 {vdd}" "Vdd2 vdd2 0 {vdd}" \
        "Vcm cm 0 [dict get $sizes vref]" "Vp inp cm dc 0 ac 0.5" "Vn inn cm dc 0 ac 0.5 180" \
        "Iref vdd ibias [dict get $sizes ibias]" "Iref2 vdd2 ibias2 [dict get $sizes ibias]" \
        "Vop outp cm 0" "Von outn cm 0" "Vcp outp2 loadp 0" "Vcn outn2 loadn 0" "Cp loadp cm 0.5p" "Cn loadn cm 0.5p" \
        "Lp outp2 cm 1Meg" "Ln outn2 cm 1Meg" "X1 vdd 0 inp inn outp outn ibias $top" "X2 vdd2 0 inp inn outp2 outn2 ibias2 $top" \
        ".control" "ac dec 20 100 1e9" "let gain_p = real(i(Vop))" "let gain_n = real(i(Von))" \
        "let load_p = mag(i(Vcp))" "let load_n = mag(i(Vcn))" "wrdata gm.txt gain_p gain_n load_p load_n" ".endc" ".end"]
    return [join $lines \n]
}
