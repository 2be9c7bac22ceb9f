# Operating points of the netlisted DO-OTA

namespace eval op {
    # device groups, first match wins; paths are below the block's instance
    variable groups {
        followers     {xcell.xmfp xcell.xmfn}
        sinks         {xcell.xmsp xcell.xmsn}
        nv_pair       {xcell.xmm1 xcell.xmm2 xcell.xmm3 xcell.xmm4}
        tails         {xcell.xmta xcell.xmtb xcell.xmt}
        mirror_in     {xn?.xmi xn?.xmj}
        amplifiers    {xn?.xmt? xn?.xma? xn?.xmb? xn?.xmk? xn?.xml?}
        compensation  {xn?.xmq?}
        out_bottom    {xn?.xmoout}
        out_cascode   {xn?.xmcout}
        copy_bottom   {xn?.xmoout2}
        copy_cascode  {xn?.xmcout2}
        pullup_in     {xp?.xmi xp?.xmj}
        pullup_bottom {xp?.xmo}
        pullup_cascode {xp?.xmc}
        bias          {xbias.xm?}
    }

    # branches drawn from vdd, by device group base
    variable supply_branches {
        bias      {xbias.xmp xbias.xmu xbias.xmy}
        followers {xcell.xmfp xcell.xmfn}
        tails     {xcell.xmta xcell.xmtb xcell.xmt}
        amplifiers {xn1.xmta xn1.xmtb xn2.xmta xn2.xmtb}
        copies    {xp1.xmi xp2.xmi}
        outputs   {xp1.xmo xp2.xmo}
    }

    # marked margin, V
    variable floor 0.05

    # groups of MOS capacitors, which have no saturation margin
    variable capacitors {compensation}
}

# Devices of a netlist below its top subcircuit: list of {base type units},
# base being the hierarchical path of a unit group without its index
proc op::flatten {text top} {
    set subcircuits {}
    set name ""
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            continue
        }
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            dict set subcircuits $name {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set name ""
            continue
        }
        if {$name eq "" || [string trim $line] eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set element [string tolower [lindex $fields 0]]
        if {[regexp {^sky130_fd_pr__(n|p)fet_01v8$} [lindex $fields 5] -> type]} {
            dict lappend subcircuits $name [list device $element $type]
        } elseif {[string index $element 0] eq "x" && [llength $fields] >= 2 && ![string match *=* [lindex $fields end]]} {
            dict lappend subcircuits $name [list instance $element [lindex $fields end]]
        } else {
            error "op: no rule for the netlist line: $line"
        }
    }
    if {![dict exists $subcircuits $top]} {
        error "op: the netlist has no subcircuit $top"
    }
    set units {}
    op::walk $subcircuits $top "" units
    set devices {}
    dict for {base value} $units {
        lassign $value type count
        lappend devices [list $base $type $count]
    }
    return $devices
}

proc op::walk {subcircuits name prefix variable} {
    upvar 1 $variable units
    foreach element [dict get $subcircuits $name] {
        lassign $element kind instance target
        if {$kind eq "instance"} {
            if {![dict exists $subcircuits $target]} {
                error "op: $instance calls $target, which is not in the netlist"
            }
            op::walk $subcircuits $target $prefix$instance. units
            continue
        }
        if {![regexp {^(.*)_(\d+)$} $instance -> base]} {
            error "op: device $prefix$instance has no unit index"
        }
        set base $prefix$base
        if {[dict exists $units $base]} {
            dict set units $base [list $target [expr {[lindex [dict get $units $base] 1] + 1}]]
        } else {
            dict set units $base [list $target 1]
        }
    }
}

# Group of a device base
proc op::group {base} {
    variable groups
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $base]} {
                return $group
            }
        }
    }
    error "op: no device group for $base"
}

# Deck head with one block a drive, each with its own bias source and its
# outputs held at vref, all driven from the differential source d
proc op::copies {title netlist top sizes corner} {
    set lines [list [bench::head $title $corner] $netlist]
    lappend lines "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]" "Vd d 0 dc 0 ac 1"
    dict for {copy gains} $bench::drives {
        lassign $gains gp gn
        lappend lines "Ep_$copy inp_$copy cm d 0 $gp" "En_$copy inn_$copy cm d 0 $gn"
        lappend lines "Iref_$copy vdd ibias_$copy [dict get $sizes ibias]"
        lappend lines "Vop_$copy outp_$copy cm 0" "Von_$copy outn_$copy cm 0"
        lappend lines "X$copy vdd 0 inp_$copy inn_$copy outp_$copy outn_$copy ibias_$copy $top"
    }
    return $lines
}

# Control lines of the rest point: each output's current with the input
# at 0 V and its Gm at 1 kHz in the balanced drive
proc op::rest_lines {} {
    return [list "alter Vd dc = 0" "op" \
        "let rest_p = i(Vop_balanced)" "let rest_n = i(Von_balanced)" \
        "echo rest output outp \$&rest_p" "echo rest output outn \$&rest_n" \
        "ac lin 1 1e3 1e3" "let gm_p = real(i(Vop_balanced))" "let gm_n = real(i(Von_balanced))" \
        "echo rest gm outp \$&gm_p" "echo rest gm outn \$&gm_n"]
}

# Operating-point deck: the netlist, one block a drive, an op at each point
# of the differential input; prints lines
#   point K copy C device BASE id I vds V vdsat V vgs V
#   point K copy C node NAME V
#   point K supply I
# and, at zero input, each output's current out of the pin into its 0 V
# source and its small-signal Gm at 1 kHz in the balanced drive:
#   rest output NAME I
#   rest gm NAME G
proc op::deck {netlist top devices sizes corner points} {
    set lines [op::copies "DO-OTA operating points" $netlist $top $sizes $corner]
    lappend lines ".control"
    set index 0
    foreach point $points {
        lappend lines "alter Vd dc = $point" "op"
        foreach copy [dict keys $bench::drives] {
            foreach device $devices {
                lassign $device base type
                set full "@m.x$copy.${base}_1.m[cell::model $type]"
                lappend lines "let id = abs($full\[id\])" "let vds = abs($full\[vds\])" \
                    "let vdsat = abs($full\[vdsat\])" "let vgs = abs($full\[vgs\])" \
                    "echo point $index copy $copy device $base id \$&id vds \$&vds vdsat \$&vdsat vgs \$&vgs"
            }
            foreach node [op::nodes] {
                lappend lines "let node = v(x$copy.$node)" "echo point $index copy $copy node $node \$&node"
            }
        }
        lappend lines "let supply = -i(Vdd)" "echo point $index supply \$&supply"
        incr index
    }
    lappend lines {*}[op::rest_lines] ".endc" ".end"
    return [join $lines \n]
}

# Each output's current at zero input and its input-referred value, the
# differential input that brings the current to zero, -I / Gm: dict output
# -> {current I gm G offset V}
proc op::rest {path} {
    if {[catch {chord::lines $path rest} lines]} {
        error "op: $lines"
    }
    set result {}
    foreach line $lines {
        if {![regexp {^rest (output|gm) (outp|outn) (\S+)$} $line -> kind output value] || ![chord::number $value]} {
            error "op: unparsed line: $line"
        }
        if {[dict exists $result $output $kind]} {
            error "op: $path has two lines for the $kind of $output"
        }
        dict set result $output $kind $value
    }
    foreach output {outp outn} {
        foreach kind {output gm} {
            if {![dict exists $result $output $kind]} {
                error "op: $path has no rest $kind line for $output"
            }
        }
        set gm [dict get $result $output gm]
        if {$gm == 0} {
            error "op: $path gives $output a Gm of zero"
        }
        set current [dict get $result $output output]
        dict set result $output [dict create current $current gm $gm offset [expr {-$current / $gm}]]
    }
    return $result
}

# Differential input where a dc sweep's output current first crosses zero,
# by linear interpolation between the two points around it
proc op::crossing {voltages currents} {
    return [chord::crossing $voltages $currents "op: the output current does not cross zero in the sweep"]
}

# Inner nodes read for the windows
proc op::nodes {} {
    set nodes {}
    foreach mirror {xn1 xn2} {
        foreach node {xin xout xout2 g g2 ta tb} {
            lappend nodes $mirror.$node
        }
    }
    foreach mirror {xp1 xp2} {
        lappend nodes $mirror.xin $mirror.xout
    }
    return $nodes
}

# Parse a deck's output: dict point -> {copies {C {devices {BASE {id vds
# vdsat vgs}} nodes {NAME V}}} supply I}; every device and node of every
# copy must be there
proc op::parse {path devices} {
    if {[catch {chord::lines $path point} lines]} {
        error "op: $lines"
    }
    set points {}
    foreach line $lines {
        if {[regexp {^point (\d+) copy (\S+) device (\S+) id (\S+) vds (\S+) vdsat (\S+) vgs (\S+)$} $line -> point copy base id vds vdsat vgs]} {
            foreach value [list $id $vds $vdsat $vgs] {
                if {![chord::number $value]} {
                    error "op: '$value' is not a number in: $line"
                }
            }
            dict set points $point copies $copy devices $base [dict create id $id vds $vds vdsat $vdsat vgs $vgs]
        } elseif {[regexp {^point (\d+) copy (\S+) node (\S+) (\S+)$} $line -> point copy name value] && [chord::number $value]} {
            dict set points $point copies $copy nodes $name $value
        } elseif {[regexp {^point (\d+) supply (\S+)$} $line -> point value] && [chord::number $value]} {
            dict set points $point supply $value
        } else {
            error "op: unparsed line: $line"
        }
    }
    if {[dict size $points] == 0} {
        error "op: no operating point in $path"
    }
    dict for {point data} $points {
        if {![dict exists $data supply]} {
            error "op: point $point of $path has no supply line"
        }
        foreach copy [dict keys $bench::drives] {
            if {![dict exists $data copies $copy devices]} {
                error "op: point $point of $path has no $copy copy"
            }
            foreach device $devices {
                if {![dict exists $data copies $copy devices [lindex $device 0]]} {
                    error "op: point $point of $path lacks [lindex $device 0] in the $copy copy"
                }
            }
            foreach node [op::nodes] {
                if {![dict exists $data copies $copy nodes $node]} {
                    error "op: point $point of $path lacks node $node in the $copy copy"
                }
            }
        }
    }
    return $points
}

# Smallest margin, Vds - Vdsat, of each group but the capacitors over every
# point and copy:
# dict group -> {margin V device BASE where POINT/COPY}
proc op::margins {points devices} {
    set result {}
    dict for {point data} $points {
        dict for {copy values} [dict get $data copies] {
            foreach device $devices {
                set base [lindex $device 0]
                set group [op::group $base]
                if {$group in $op::capacitors} {
                    continue
                }
                set values_of [dict get $values devices $base]
                set margin [expr {[dict get $values_of vds] - [dict get $values_of vdsat]}]
                if {![dict exists $result $group] || $margin < [dict get $result $group margin]} {
                    dict set result $group [dict create margin $margin device $base where $point/$copy]
                }
            }
        }
    }
    return $result
}

# A margin in mV, marked under the floor
proc op::mark {margin} {
    variable floor
    set text [format %.0f [expr {$margin * 1000.0}]]
    if {$margin < $floor} {
        return "**$text**"
    }
    return $text
}

# Output windows and the amplifiers' room at one copy of one point: the
# lowest output voltage that keeps the NMOS cascode saturated, the highest
# that keeps the PMOS cascode saturated, and the smallest room below the
# amplifiers' ceiling (a gate's tail node less its driver's Vdsat)
proc op::windows {values} {
    set devices [dict get $values devices]
    set nodes [dict get $values nodes]
    set low 0.0
    set high 1e9
    set room 1e9
    foreach {mirror pull} {xn1 xp1 xn2 xp2} {
        set cascode [dict get $devices $mirror.xmcout]
        set low [expr {max($low, [dict get $nodes $mirror.xout] + [dict get $cascode vdsat])}]
        set pmos [dict get $devices $pull.xmc]
        set high [expr {min($high, [dict get $nodes $pull.xout] - [dict get $pmos vdsat])}]
        foreach {gate tail driver} {g ta xmba g2 tb xmbb} {
            set ceiling [expr {[dict get $nodes $mirror.$tail] - [dict get $devices $mirror.$driver vdsat]}]
            set room [expr {min($room, $ceiling - [dict get $nodes $mirror.$gate])}]
        }
    }
    return [dict create low $low high $high room $room]
}

# The output window over every point and copy of one corner's parse: the
# highest of the lowest outputs, the lowest of the highest, and the least
# room below the amplifiers' ceiling
proc op::window_over {parsed} {
    if {![dict size $parsed]} {
        error "op: no operating point to take a window from"
    }
    set low 0.0
    set high 1e9
    set room 1e9
    dict for {point data} $parsed {
        dict for {copy values} [dict get $data copies] {
            set window [op::windows $values]
            set low [expr {max($low, [dict get $window low])}]
            set high [expr {min($high, [dict get $window high])}]
            set room [expr {min($room, [dict get $window room])}]
        }
    }
    return [dict create low $low high $high room $room]
}

# Whether a window holds the output swing of the range row around vref:
# the lowest output below vref - swing and the highest above vref + swing
proc op::window_holds {window vref {swing 0.24}} {
    return [expr {[dict get $window low] < $vref - $swing && [dict get $window high] > $vref + $swing}]
}

# Branch currents from vdd at one copy of one point, with the reference
# source's current, their sum and the units of each group
proc op::branches {values devices ibias} {
    variable supply_branches
    set units {}
    foreach device $devices {
        dict set units [lindex $device 0] [lindex $device 2]
    }
    set sum [dict create reference $ibias]
    set total $ibias
    dict for {name bases} $supply_branches {
        set current 0.0
        foreach base $bases {
            if {[dict exists $units $base]} {
                set current [expr {$current + [dict get $values devices $base id] * [dict get $units $base]}]
            }
        }
        dict set sum $name $current
        set total [expr {$total + $current}]
    }
    dict set sum total $total
    return $sum
}

# DC sweep of the three drives, outputs held at vref; transfer.txt holds
# v and i(outp), v and i(outn) for each drive in bench::drives order
proc op::range_deck {netlist top sizes corner {sweep {-0.6 0.6 0.002}}} {
    set lines [op::copies "DO-OTA dc sweep" $netlist $top $sizes $corner]
    set vectors {}
    foreach copy [dict keys $bench::drives] {
        lappend vectors "i(Vop_$copy)" "i(Von_$copy)"
    }
    lappend lines ".control" "dc Vd [join $sweep { }]" "wrdata transfer.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]
}

# Ranges of one sweep: dict drive -> output -> chord range dict
proc op::ranges {path} {
    set result {}
    set column 1
    foreach copy [dict keys $bench::drives] {
        foreach output {outp outn} {
            lassign [chord::read $path $column] voltages currents
            dict set result $copy $output [chord::range $voltages $currents]
            incr column 2
        }
    }
    return $result
}

# Supply ramp from 0 V to vdd in 10 us, inputs and outputs at vref; the
# last row of currents.txt holds each group's unit-1 drain current at 200 us
proc op::startup_deck {netlist top devices sizes corner} {
    set lines [list [bench::head "DO-OTA start-up" $corner] $netlist]
    lappend lines "Vdd vdd 0 PWL(0 0 10u {vdd})" "Vcm cm 0 [dict get $sizes vref]"
    lappend lines "Iref vdd ibias [dict get $sizes ibias]"
    lappend lines "Vop outp cm 0" "Von outn cm 0" "Xstart vdd 0 cm cm outp outn ibias $top"
    set vectors {}
    foreach device $devices {
        lassign $device base type
        lappend vectors "@m.xstart.${base}_1.m[cell::model $type]\[id\]"
    }
    lappend lines ".control" "save [join $vectors { }]" "tran 0.5u 200u 0 0.5u"
    lappend lines "wrdata currents.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]
}

# Drain currents at the end of a start-up run: dict base -> A, read from
# the last row, which must be at 200 us
proc op::startup_read {path devices} {
    set last [lindex [chord::rows $path [expr {2 * [llength $devices]}]] end]
    if {$last eq ""} {
        error "op: $path holds no transient"
    }
    if {abs([lindex $last 0] - 200e-6) > 1e-9} {
        error "op: $path ends at [lindex $last 0] s, not at 200 us"
    }
    set currents {}
    set column 1
    foreach device $devices {
        dict set currents [lindex $device 0] [expr {abs([lindex $last $column])}]
        incr column 2
    }
    return $currents
}

# Worst relative departure of the start-up currents from the operating
# point's: {error base}; currents under 1 nA at the operating point are
# compared in absolute terms against 1 nA
proc op::startup_error {currents rest} {
    set worst -1.0
    set which ""
    dict for {base current} $currents {
        set reference [dict get $rest devices $base id]
        set error [expr {abs($current - $reference) / max($reference, 1e-9)}]
        if {$error > $worst} {
            set worst $error
            set which $base
        }
    }
    return [list $worst $which]
}

# Groups that have a saturation margin
proc op::margin_groups {} {
    variable groups
    variable capacitors
    set result {}
    foreach group [dict keys $groups] {
        if {$group ni $capacitors} {
            lappend result $group
        }
    }
    return $result
}

# Offset table row: each output's current at rest (nA), its Gm (uA/V) and
# its input-referred offset (uV)
proc op::offset_row {corner rest} {
    set row [list $corner]
    foreach output {outp outn} {
        lappend row [format %.2f [expr {[dict get $rest $output current] * 1e9}]] \
            [format %.1f [expr {[dict get $rest $output gm] * 1e6}]] [format %.1f [expr {[dict get $rest $output offset] * 1e6}]]
    }
    return $row
}

# Drive of a margin's place "point/copy", in words
proc op::drive {points where} {
    lassign [split $where /] point copy
    set input [lindex $points $point]
    if {$input == 0} {
        return "at rest"
    }
    if {$copy eq "balanced"} {
        return [format "balanced, %+.0f mV differential" [expr {$input * 1000}]]
    }
    set gain [lindex [dict get $bench::drives $copy] [expr {$copy eq "inp" ? 0 : 1}]]
    return [format "%s alone, moved by %+.0f mV" $copy [expr {$gain * $input * 1000}]]
}

# Window table row of the balanced drive at rest
proc op::window_row {corner parsed vref} {
    set window [op::window_over $parsed]
    set nodes [dict get $parsed 0 copies balanced nodes]
    return [list $corner [format %.3f [dict get $nodes xn1.xin]] [format %.3f [dict get $nodes xn1.xout]] \
        [format %.3f [dict get $nodes xn1.g]] [op::mark [dict get $window room]] [format %.3f [dict get $window low]] \
        [format %.3f [dict get $window high]] [expr {[op::window_holds $window $vref] ? "holds" : "**short**"}]]
}

# Current table row and the supply current of one block (A), from the
# balanced drive at rest; the deck's supply feeds three blocks
proc op::current_row {corner parsed devices ibias budget} {
    set branches [op::branches [dict get $parsed 0 copies balanced] $devices $ibias]
    set supply [expr {[dict get $parsed 0 supply] / 3.0}]
    set row [list $corner]
    foreach name {reference bias followers tails amplifiers copies outputs total} {
        lappend row [report::micro [dict get $branches $name]]
    }
    lappend row [report::micro $supply] [format %.0f%% [expr {100.0 * $supply / $budget}]]
    return [list $row $supply]
}

# Value of a parameter NAME=VALUE among an element's fields, a plain number
proc op::parameter {fields name line} {
    foreach field $fields {
        if {[regexp -nocase "^$name=(\\S+)$" $field -> value]} {
            if {![chord::number $value]} {
                error "op: $name is not a number in: $line"
            }
            return $value
        }
    }
    error "op: no $name in: $line"
}

# Schematic devices below a top subcircuit, with each terminal named as the
# extraction names the flat net: the owning instance's path joined by '_'
# (xn1_xout), and a port by the net it is tied to above. Result: dict base
# -> {type T w W l L units N drain D gate G source S body B}
proc op::terminals {text top} {
    set subcircuits {}
    set name ""
    foreach line [loop::joined [split $text \n]] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[regexp {^\.subckt$} [lindex $fields 0]]} {
            set name [lindex $fields 1]
            dict set subcircuits $name [dict create ports [lrange $fields 2 end] elements {}]
            continue
        }
        if {[regexp {^\.ends} [lindex $fields 0]]} {
            set name ""
            continue
        }
        if {$name eq "" || ![llength $fields] || [string index $line 0] in {* .}} {
            continue
        }
        set element [lindex $fields 0]
        if {[regexp {^sky130_fd_pr__(n|p)fet_01v8$} [lindex $fields 5] -> type]} {
            set device [list device $element [lrange $fields 1 4] $type \
                [op::parameter $fields w $line] [op::parameter $fields l $line]]
        } elseif {[string index $element 0] eq "x" && [llength $fields] >= 2 && ![string match *=* [lindex $fields end]]} {
            set device [list instance $element [lrange $fields 1 end-1] [lindex $fields end]]
        } else {
            error "op: no rule for the netlist line: $line"
        }
        dict with subcircuits $name {
            lappend elements $device
        }
    }
    if {![dict exists $subcircuits $top]} {
        error "op: the netlist has no subcircuit $top"
    }
    set result {}
    op::terminals_walk $subcircuits $top "" "" {} result
    return $result
}

proc op::terminals_walk {subcircuits name path prefix ports variable} {
    upvar 1 $variable result
    foreach element [dict get $subcircuits $name elements] {
        set kind [lindex $element 0]
        set instance [lindex $element 1]
        set nodes {}
        foreach node [lindex $element 2] {
            lappend nodes [expr {[dict exists $ports $node] ? [dict get $ports $node] : "$prefix$node"}]
        }
        if {$kind eq "instance"} {
            set target [lindex $element 3]
            if {![dict exists $subcircuits $target]} {
                error "op: $path$instance calls $target, which is not in the netlist"
            }
            set inner [dict get $subcircuits $target ports]
            if {[llength $inner] != [llength $nodes]} {
                error "op: $path$instance gives $target [llength $nodes] nodes for [llength $inner] ports"
            }
            set map {}
            foreach port $inner node $nodes {
                dict set map $port $node
            }
            op::terminals_walk $subcircuits $target $path$instance. $prefix${instance}_ $map result
            continue
        }
        lassign $element kind instance - type w l
        if {![regexp {^(.*)_(\d+)$} $instance -> base]} {
            error "op: device $path$instance has no unit index"
        }
        set base $path$base
        lassign $nodes drain gate source body
        set device [dict create type $type w $w l $l drain $drain gate $gate source $source body $body]
        if {[dict exists $result $base]} {
            set known [dict remove [dict get $result $base] units]
            if {$known ne $device} {
                error "op: the units of $base differ in their nets or size"
            }
            dict set result $base units [expr {[dict get $result $base units] + 1}]
        } else {
            dict set result $base [dict merge $device {units 1}]
        }
    }
}

# Elements of an extracted block's subcircuit: dict with devices, a list of
# {name type w l nodes}, the nodes in the order drain, gate, source and
# body, and nodes, every node once in the order met
proc op::drawn {text top} {
    set inside 0
    set found 0
    set devices {}
    set nodes {}
    foreach line [loop::joined [split $text \n]] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields] || [string index $line 0] eq "*"} {
            continue
        }
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $top} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\.ends} [lindex $fields 0]]} {
            set inside 0
            continue
        }
        switch -glob -- [lindex $fields 0] {
            x* {
                if {[llength $fields] < 8 || ![regexp {^sky130_fd_pr__(n|p)fet_01v8$} [lindex $fields 5] -> type]} {
                    error "op: garbled line in the extracted netlist: $line"
                }
                set terminals [lrange $fields 1 4]
                if {[catch {list [op::parameter $fields w $line] [op::parameter $fields l $line]} size]} {
                    error "op: garbled line in the extracted netlist: $line"
                }
                lappend devices [list [lindex $fields 0] $type {*}$size $terminals]
            }
            r* - c* {
                if {[llength $fields] != 4 || ![chord::number [lindex $fields 3]]} {
                    error "op: garbled line in the extracted netlist: $line"
                }
                set terminals [lrange $fields 1 2]
            }
            default {
                error "op: no rule for the extracted netlist's line: $line"
            }
        }
        foreach node $terminals {
            dict set nodes $node {}
        }
    }
    if {!$found} {
        error "op: the extracted netlist has no subcircuit $top"
    }
    if {$inside} {
        error "op: the extracted subcircuit $top has no .ends"
    }
    return [dict create devices $devices nodes [dict keys $nodes]]
}

# Schematic base of each drawn device: dict with devices (name -> base) and
# dummies (names). A dummy has every terminal on one net. Any other device
# must match exactly one base in type, length, gate and body nets, drain
# and source nets in either order, and a width of W or W over a whole
# number of fingers; every base must then be drawn at its units' width.
proc op::assign {drawn schematic} {
    set devices {}
    set dummies {}
    set widths {}
    foreach device [dict get $drawn devices] {
        lassign $device name type w l nodes
        set nets {}
        foreach node $nodes {
            lappend nets [extracted::net $node]
        }
        lassign $nets drain gate source body
        if {[llength [lsort -unique $nets]] == 1} {
            lappend dummies $name
            continue
        }
        set matches {}
        dict for {base values} $schematic {
            set fingers [expr {[dict get $values w] / $w}]
            if {[dict get $values type] ne $type || abs([dict get $values l] - $l) > 1e-6 * $l
                || $fingers < 0.999 || abs($fingers - round($fingers)) > 1e-3
                || [dict get $values gate] ne $gate || [dict get $values body] ne $body
                || [lsort [list [dict get $values drain] [dict get $values source]]] ne [lsort [list $drain $source]]} {
                continue
            }
            lappend matches $base
        }
        if {![llength $matches]} {
            error "op: $name ($type w=$w l=$l on [join $nets {, }]) matches no schematic device"
        }
        if {[llength $matches] > 1} {
            error "op: $name ($type w=$w l=$l on [join $nets {, }]) matches [join $matches { and }]"
        }
        set base [lindex $matches 0]
        dict set devices $name $base
        dict set widths $base [expr {([dict exists $widths $base] ? [dict get $widths $base] : 0.0) + $w}]
    }
    dict for {base values} $schematic {
        set want [expr {[dict get $values units] * [dict get $values w]}]
        set have [expr {[dict exists $widths $base] ? [dict get $widths $base] : 0.0}]
        if {abs($have - $want) > 1e-3 * $want} {
            error "op: $base is drawn [format %g $have] um wide, the schematic's units [format %g $want] um"
        }
    }
    return [dict create devices $devices dummies $dummies]
}

# The node that stands for a net: the net's own name where the extraction
# kept it, else its first piece
proc op::piece {nodes net} {
    if {$net in $nodes} {
        return $net
    }
    foreach node $nodes {
        if {[extracted::net $node] eq $net} {
            return $node
        }
    }
    error "op: the extracted netlist has no node of the net $net"
}

# Drawn devices of each base: dict base -> names
proc op::members {assigned} {
    set result {}
    dict for {name base} [dict get $assigned devices] {
        dict lappend result $base $name
    }
    return $result
}

# A drawn device of a block copy as ngspice names it: the kit's device is a
# subcircuit, so its model instance sits one level below the drawn name
proc op::probe {copy name type} {
    return "@m.x$copy.$name.m[cell::model $type]"
}

# Operating-point deck on the extracted block, as op::deck, probing every
# drawn device but the dummies and reading each inner node at its piece.
# The deck takes signoff's rshunt of 1 TOhm on every node, because without
# it the operating point at 150 mV of input stalls in gmin stepping.
proc op::extracted_deck {netlist top drawn assigned sizes corner points} {
    set lines [op::copies "DO-OTA operating points, extracted" $netlist $top $sizes $corner]
    set lines [linsert $lines 1 ".option klu rshunt=1e12"]
    set types {}
    foreach device [dict get $drawn devices] {
        dict set types [lindex $device 0] [lindex $device 1]
    }
    lappend lines ".control"
    set index 0
    foreach point $points {
        lappend lines "alter Vd dc = $point" "op"
        foreach copy [dict keys $bench::drives] {
            foreach name [dict keys [dict get $assigned devices]] {
                set full [op::probe $copy $name [dict get $types $name]]
                lappend lines "let id = abs($full\[id\])" "let vds = abs($full\[vds\])" \
                    "let vdsat = abs($full\[vdsat\])" "let vgs = abs($full\[vgs\])" \
                    "echo point $index copy $copy device $name id \$&id vds \$&vds vdsat \$&vdsat vgs \$&vgs"
            }
            foreach node [op::nodes] {
                set piece [op::piece [dict get $drawn nodes] [string map {. _} $node]]
                lappend lines "let node = v(x$copy.$piece)" "echo point $index copy $copy node $node \$&node"
            }
        }
        lappend lines "let supply = -i(Vdd)" "echo point $index supply \$&supply"
        incr index
    }
    lappend lines {*}[op::rest_lines] ".endc" ".end"
    return [join $lines \n]
}

# The drawn devices' parse reduced to the schematic's bases, so that
# op::margins, op::windows and op::branches read it as a schematic's with
# one unit a base: each base's id is the sum over its devices, and its
# vds, vdsat and vgs those of its device with the least margin, whose name
# goes in the key drawn
proc op::collapse {parsed assigned} {
    set members [op::members $assigned]
    dict for {point data} $parsed {
        dict for {copy values} [dict get $data copies] {
            set bases {}
            dict for {base names} $members {
                set sum 0.0
                set worst ""
                foreach name $names {
                    set device [dict get $values devices $name]
                    set sum [expr {$sum + [dict get $device id]}]
                    set margin [expr {[dict get $device vds] - [dict get $device vdsat]}]
                    if {$worst eq "" || $margin < $least} {
                        set worst $name
                        set least $margin
                    }
                }
                dict set bases $base [dict merge [dict get $values devices $worst] [dict create id $sum drawn $worst]]
            }
            dict set parsed $point copies $copy devices $bases
        }
    }
    return $parsed
}

# Output resistance deck on the extracted block, as output::deck, with the
# halves sensed by a 0 V source in series with the output terminal of each
# drawn output cascode (Vpd_NAME for the NMOS side, Vpu_NAME for the PMOS).
# This deck runs without rshunt, whose 1 TOhm on each of an output's 75
# pieces would take about 2% off its Rout and pass by both halves.
proc op::extracted_rout_deck {netlist top drawn assigned sizes corner levels} {
    set halves {}
    dict for {name base} [dict get $assigned devices] {
        set group [op::group $base]
        if {$group in {out_cascode pullup_cascode}} {
            dict set halves $name [expr {$group eq "out_cascode" ? "pd" : "pu"}]
        }
    }
    set sensed {}
    set lines {}
    set inside 0
    foreach line [loop::joined [split $netlist \n]] {
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        if {[regexp -nocase "^\\.subckt $top " $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [dict exists $halves $name]} {
            set half [dict get $halves $name]
            set found 0
            foreach position {1 3} {
                set node [lindex $fields $position]
                set output [extracted::net [string tolower $node]]
                if {$output in {outp outn}} {
                    lset fields $position ${node}_$name
                    lappend lines [join $fields " "] "V${half}_$name ${node}_$name $node 0"
                    dict lappend sensed $output/$half $name
                    incr found
                    break
                }
            }
            if {!$found} {
                error "op: the output cascode $name has no terminal on outp or outn"
            }
            continue
        }
        lappend lines $line
    }
    foreach output {outp outn} {
        foreach half {pd pu} {
            if {![dict exists $sensed $output/$half]} {
                error "op: no drawn output cascode senses the $half half of $output"
            }
        }
    }
    set deck [list [bench::head "DO-OTA output resistance, extracted" $corner] ".option klu" [join $lines \n]]
    lappend deck "Vdd vdd 0 {vdd}" "Vcm cm 0 [dict get $sizes vref]"
    lassign [output::copies $sizes $top $levels] blocks copies
    lappend deck {*}$blocks
    lappend deck ".control" "ac lin 1 10 10"
    foreach item $copies {
        lassign $item copy output level
        lappend deck "let total = -real(i(Vt$copy))"
        foreach half {pd pu} {
            lappend deck "let $half = 0"
            foreach name [dict get $sensed $output/$half] {
                lappend deck "let $half = $half - real(i(v.x$copy.v${half}_$name))"
            }
        }
        lappend deck "echo rout $output $level total \$&total pd \$&pd pu \$&pu"
    }
    lappend deck ".endc" ".end"
    return [join $deck \n]
}
