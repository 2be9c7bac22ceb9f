# Tables of the sizing study for doc/sizing.md

namespace eval report {}

proc report::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc report::micro {value} {
    return [format %.2f [expr {$value * 1e6}]]
}

proc report::milli {value} {
    return [format %.0f [expr {$value * 1000}]]
}

# Generated blocks, each for a pair of markers in the document
proc report::blocks {results sizes} {
    set blocks {}
    set corners [dict keys $bench::corners]

    set rows {}
    foreach row [dict get $results gmid] {
        set values [lassign $row density]
        lappend rows [list [format %.0e $density] {*}[lmap value $values {format %.1f $value}]]
    }
    dict set blocks gmid [report::table [list "Id L / W (A)" {*}[lmap corner $corners {string cat "p " $corner}] {*}[lmap corner $corners {string cat "n " $corner}]] $rows]

    set rows {}
    foreach row [dict get $results grid] {
        lassign $row unit_w n balanced single gm
        lappend rows [list $unit_w $n [format %.0f $balanced] [format %.0f $single] [format %.2f $gm]]
    }
    dict set blocks grid [report::table {"Unit W (um)" n "Balanced (mVpp)" "Single (mVpp)" "Cell Gm / I_T at tt (1/V)"} $rows]

    set rows {}
    foreach key {gm_choices gm_choices_corrected} label {"gm/Id" "gm/Id scaled to ngspice"} {
        if {[dict exists $results $key]} {
            foreach row [lrange [dict get $results $key] 0 5] {
                lassign $row ratio tail_units gm total

                # the tail's unit current of the Gm step, before the even counts
                lappend rows [list $label $ratio [report::micro [expr {$tail_units * [dict get $results gm_unit]}]] [format %.1f [expr {$gm * 1e6}]] [format %.1f [expr {$total * 1e6}]]]
            }
        }
    }
    dict set blocks gm [report::table {Prediction B "I_T (uA)" "Gm at tt (uA/V)" "Design total (uA)"} $rows]

    lassign [dict get $results gm_check] predicted measured gmid density
    dict set blocks gm_check [report::table {"Narrow device Id L / W (A)" "gm/Id (1/V)" "Cell Gm from gm/Id (uA/V)" "Cell Gm from ngspice (uA/V)" "Difference"} \
        [list [list [format %.2e $density] [format %.1f $gmid] [format %.1f [expr {$predicted * 1e6}]] [format %.1f [expr {$measured * 1e6}]] [format %+.1f%% [expr {100 * ($predicted / $measured - 1)}]]]]]

    set rows {}
    foreach row [dict get $results ceiling] {
        lassign $row al corner vsg vgs margin
        lappend rows [list $al $corner [format %.3f $vsg] [format %.3f $vgs] [report::milli $margin]]
    }
    dict set blocks ceiling [report::table {"Pair L (um)" Corner "Pair Vsg (V)" "Cascode Vgs (V)" "Ceiling margin (mV)"} $rows]

    set rows {}
    dict for {well values} [dict get $results wells] {
        lassign $values vsg tail
        lappend rows [list $well [format %.3f $vsg] [format %.3f $tail]]
    }
    dict set blocks wells [report::table {"n-wells on" "Wide device Vsg (V)" "Tail Vsd (V)"} $rows]

    set rows {}
    set index 0
    foreach attempt [dict get $results attempts] {
        lassign $attempt name vref value worst balanced single supply trial traded outcome
        lappend rows [list [incr index] $name $outcome [format %.3f $vref] [report::milli [dict get $worst sink]] [report::milli [dict get $worst sink_budget]] \
            [report::milli [dict get $worst tail]] [report::milli [dict get $worst nv]] [report::milli [dict get $worst vsg]] \
            [format %+.0f [expr {1000 * $value}]] [format %.0f $balanced] [format %.0f $single] [format %.1f [expr {$supply * 1e6}]]]
    }
    dict set blocks attempts [report::table {# Attempt Lever "vref (V)" "Sink Vds (mV)" "Sink budget (mV)" "Tail Vsd (mV)" "NV Vds - Vdsat (mV)" "NV Vsg at rest (mV)" "Tightest margin (mV)" "Balanced (mVpp)" "Single (mVpp)" "Design total (uA)"} $rows]

    set rows {}
    foreach row [dict get $results pullup] {
        lassign $row cl cw jw jl vcp worst where pullup bandwidth bandwidth_at
        lappend rows [list $cl $cw "$jw / $jl" $vcp [format %.0f $worst] $where [format %.0f $pullup] [format %.1f $bandwidth] $bandwidth_at]
    }
    dict set blocks pullup [report::table {"Cascode L (um)" "Cascode W (um)" "Input cascode W / L (um)" "vcp diode W (um)" "Worst Rout (MOhm)" "At" "Worst pull-up half (MOhm)" "Worst Gm bandwidth (MHz)" "At"} $rows]

    set rows {}
    foreach row [dict get $results loops] {
        lassign $row units worst where ugf
        lappend rows [list $units [format %.1f $worst] $where [format %.1f [expr {$ugf / 1e6}]]]
    }
    dict set blocks loops [report::table {"Capacitor units" "Worst phase margin (degrees)" "At" "Its unity-gain frequency (MHz)"} $rows]

    set rows {}
    foreach row [dict get $results stacks] {
        set corner [lindex $row 0]
        lappend rows [list $corner {*}[lmap value [lrange $row 1 end] {format %.3f $value}]]
    }
    dict set blocks stacks [report::table {Corner "Follower out" "Sink Vds" "Tail Vsd" "NV Vsg" "NV drain" X_in "Copy node - X_in" "RGC amp out" "RGC amp ceiling" "Pull-up bottom Vsd" "Output low" "Output high"} $rows]

    set rows {}
    set names {reference bias followers tails amplifiers copies outputs total supply}
    dict for {corner sum} [dict get $results branches] {
        lappend rows [list $corner {*}[lmap name $names {report::micro [dict get $sum $name]}]]
    }
    set design [dict get $results design_budget]
    lappend rows [list design {*}[lmap name [lrange $names 0 end-1] {report::micro [dict get $design $name]}] -]
    dict set blocks branches [report::table {Corner Reference Bias Followers Tails "RGC amplifiers" "1:1 copies" Outputs "Sum of branches" "Supply (ngspice)"} $rows]

    set rows {}
    foreach row [dict get $results compare] {
        lassign $row x code spice
        lappend rows [list [format %.2f $x] [format %.3f $code] [format %.3f $spice] [format %+.1f%% [expr {100 * ($spice / $code - 1)}]]]
    }
    dict set blocks compare [report::table {x "y, equations 12 to 14" "y, ngspice" Difference} $rows]

    set rows {}
    foreach row [dict get $results ratio_one] {
        lassign $row corner balanced single
        lappend rows [list $corner [format %.0f $balanced] [format %.0f $single]]
    }
    dict set blocks ratio_one [report::table {Corner "Balanced (mVpp)" "Single, worse input (mVpp)"} $rows]

    set rows {}
    foreach row [dict get $results final] {
        lassign $row corner balanced inp inn gm
        lappend rows [list $corner [format %.0f $balanced] [format %.0f $inp] [format %.0f $inn] [format %.1f [expr {$gm * 1e6}]]]
    }
    dict set blocks final [report::table {Corner "Balanced (mVpp)" "inp alone (mVpp)" "inn alone (mVpp)" "Cell Gm (uA/V)"} $rows]

    dict set blocks notes [join [lmap note $::notes {string cat "- " $note}] \n]

    # name the runs behind each table
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set sources {
        gmid kit_* grid grid_* gm kit_tt gm_check "kit_tt and gmcheck_tt" pullup "pullup_*" loops "loop_*"
        ceiling "kit_ff_hot, kit_ss_hot, kit_fs_hot and kit_sf_hot" wells well_* attempts attempt*
        stacks block_* branches block_* compare bare ratio_one ratio1_* final final_*
    }
    dict for {name block} $blocks {
        if {[dict exists $sources $name]} {
            dict set blocks $name "Made by `make sizing` on $date from build/sizing/runs/[dict get $sources $name].\n\n$block"
        } else {
            dict set blocks $name "Made by `make sizing` on $date.\n\n$block"
        }
    }
    return $blocks
}

# Replace each marked block of the document
proc report::write {path results sizes} {
    report::replace $path [report::blocks $results $sizes]
}

# Replace the blocks of a dict name -> text between their markers
proc report::replace {path blocks} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    dict for {name block} $blocks {
        set begin "<!-- begin $name -->"
        set end "<!-- end $name -->"
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "report: $path has no markers for $name"
        }
        set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$block\n[string range $text $last end]"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
