# Nedungadi-Visvanathan transfer

# The cell has two source-coupled pairs, each of a narrow device (k) and a
# wide one (n k) with its own tail I_T. Side 1 takes the drains of M1
# (narrow, on V1) and M4 (wide, on V1); side 2 those of M2 and M3. Under the
# square law the narrow device carries I = I_T / (n + 1) at balance, and
# Vb = sqrt(I / k) is its overdrive there. With x = (V1 - V2) / Vb, y is the
# change of one side's current from I_T, in units of I:
#   y = (I_side1 - I_T) / I = (I_side1 - I_side2) / (2 I)
# Full switching puts both tails on one side, so |y| reaches I_T / I = n + 1.
#
# Equation 13 of the source paper carries alpha on its root term. That form
# is neither continuous with equation 12 at sqrt((n+1)/n) nor with equation
# 14 at sqrt(n+1). The square law gives alpha / 2 there, which meets both,
# and that is what this file uses.

namespace eval nv {}

# Equation 11
proc nv::coefficients {n} {
    if {![string is double -strict $n] || $n < 1} {
        error "nv: n must be a number of at least 1, got '$n'"
    }
    set n [expr {double($n)}]
    set alpha [expr {4.0 * $n / ($n + 1.0)}]
    set beta [expr {$n / (($n + 1.0) ** 2)}]
    set gamma [expr {$n * ($n - 1.0) / (($n + 1.0) ** 2)}]
    return [list $alpha $beta $gamma]
}

# Region edges in x: the narrow device of one pair turns off at the first,
# the wide device of the other at the second
proc nv::edges {n} {
    nv::coefficients $n
    return [list [expr {sqrt(($n + 1.0) / $n)}] [expr {sqrt($n + 1.0)}]]
}

# Region of x: 12, 13 or 14, after the paper's equation numbers
proc nv::region {x n} {
    lassign [nv::edges $n] first second
    set magnitude [expr {abs($x)}]
    if {$magnitude <= $first} {
        return 12
    } elseif {$magnitude <= $second} {
        return 13
    }
    return 14
}

# Normalised output y(x)
proc nv::y {x n} {
    if {![string is double -strict $x]} {
        error "nv: x must be a number, got '$x'"
    }
    lassign [nv::coefficients $n] alpha beta gamma
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set magnitude [expr {abs(double($x))}]
    switch [nv::region $x $n] {
        12 {
            return [expr {$alpha * $x * sqrt(1.0 - $beta * $x * $x)}]
        }
        13 {
            set root [expr {sqrt(1.0 - $beta * $magnitude * $magnitude)}]
            return [expr {$sign * (1.0 + $gamma * $magnitude * $magnitude + 0.5 * $alpha * $magnitude * $root)}]
        }
        default {
            return [expr {$sign * ($n + 1.0)}]
        }
    }
}

# Square-law side currents of the cell for tail current tail, narrow k and
# input v; used to check y against the currents the tails allow
proc nv::sides {v n tail k} {
    set sides [list 0.0 0.0]
    foreach {pair sense} {a 1.0 b -1.0} {
        # narrow device's input is sense * v, wide device's is the opposite
        set drive [expr {$sense * $v}]
        set root2 [expr {($n + 1.0) * $tail / $k - $n * $drive * $drive}]
        if {$drive > 0 && $drive * $drive >= $tail / $k} {
            set narrow $tail
        } elseif {$drive < 0 && $drive * $drive >= $tail / ($n * $k)} {
            set narrow 0.0
        } else {
            set a [expr {(sqrt($root2) + $n * $drive) / ($n + 1.0)}]
            set narrow [expr {$k * $a * $a}]
        }
        if {$narrow > $tail} {
            set narrow $tail
        }
        set wide [expr {$tail - $narrow}]
        # pair a: narrow M1 to side 1, wide M3 to side 2
        # pair b: narrow M2 to side 2, wide M4 to side 1
        if {$pair eq "a"} {
            lset sides 0 [expr {[lindex $sides 0] + $narrow}]
            lset sides 1 [expr {[lindex $sides 1] + $wide}]
        } else {
            lset sides 1 [expr {[lindex $sides 1] + $narrow}]
            lset sides 0 [expr {[lindex $sides 0] + $wide}]
        }
    }
    return $sides
}
