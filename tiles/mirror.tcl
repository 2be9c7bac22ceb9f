# Cascode and regulated-cascode current mirrors

namespace eval tiles::mirror {
    variable schema {
        name       name   {}                -
        type       choice {n p}             -
        style      choice {cascode rgc}     -
        w          um     0.42              -
        l          um     0.15              -
        cw         um     0.42              -
        cl         um     0.15              -
        ratio      count  1                 1
        fingers    count  1                 1
        aw         um     0.42              1
        al         um     0.15              2
        dummies    count  0                 1
        ring       flag   {}                1
        ring_width um     0.34              0.34
    }
    variable largest 8
}

# Unit order of one mirror row: the input's two units in the middle, the
# output's 2 x ratio units split evenly around them, dummies at both ends
proc tiles::mirror::order {ratio dummies} {
    set side [lrepeat $ratio O]
    return [concat [lrepeat $dummies D] $side {I I} $side [lrepeat $dummies D]]
}

# One unit dict from a letter and a table of letter -> {name gate drain source}
proc tiles::mirror::unit {letter table fingers} {
    lassign [dict get $table $letter] name gate drain source
    return [dict create name $name gate $gate drain $drain source $source fingers $fingers]
}

proc tiles::mirror {spec} {
    set p [params tiles::mirror $spec $mirror::schema]
    dict with p {}
    if {$ratio > $mirror::largest} {
        fail "tiles::mirror: parameter ratio = $ratio is above the largest, $mirror::largest"
    }
    set other [expr {$type eq "n" ? "p" : "n"}]
    set ogate [expr {$style eq "rgc" ? "g" : "vc"}]
    if {$style eq "cascode"} {
        set ports {in out vc s b}
    } else {
        set ports {in out vc vb va s b}
    }

    # mirror and cascode rows, the input in the middle
    set bottom {I {I in xin s} O {O in xout s} D {D b b b}}
    set top [dict create I {J vc in xin} O [list P $ogate out xout] D {D b b b}]
    set letters [mirror::order $ratio $dummies]
    set rows [list \
        [dict create w $w l $l units [lmap letter $letters {mirror::unit $letter $bottom $fingers}]] \
        [dict create w $cw l $cl units [lmap letter $letters {mirror::unit $letter $top $fingers}]]]
    set groups [list [dict create type $type bulk b rows $rows]]

    # auxiliary amplifier: its load in the mirror's group, its input pair
    # and tail in a group of the other type
    if {$style eq "rgc"} {
        set load {K {K m m s} L {L m g s} D {D b b b}}
        lappend rows [dict create w $aw l $al units [lmap letter {D K L L K D} {mirror::unit $letter $load 1}]]
        set pair {A {A xin m t} B {B xout g t} T {T vb t va} E {E va va va}}
        set amp [dict create w $aw l $al units [lmap letter {E A B T T B A E} {mirror::unit $letter $pair 1}]]
        set groups [list [dict create type $type bulk b rows $rows] \
            [dict create type $other bulk va rows [list $amp]]]
    }

    build $name mirror $ports {
        set drawn [units::draw $groups $ports [expr {$ring ? $ring_width : 0}]]
        property tile_style $style
        property tile_ratio $ratio
    }
    return [finish $name mirror [subckt $name $ports [units::netlist [dict get $drawn fingers]]]]
}
