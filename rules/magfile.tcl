# Magic layout reader

namespace eval magfile {
    # lambda of the sky130A technology, in nm
    variable lambda_nm 10
    variable cache
    array set cache {}
}

# Read one .mag file into a dict: unit (nm a file unit), layers (layer ->
# list of rects), uses (list of {cell transform array}), properties.
# Any line it does not understand is an error, so a garbled file never
# reads as an empty one.
proc magfile::read {path} {
    variable lambda_nm
    if {![file readable $path]} {
        error "layout $path is missing or unreadable"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "layout $path: first line is not 'magic'"
    }
    set unit $lambda_nm
    set layers [dict create]
    set uses {}
    set properties [dict create]
    set section ""
    set use {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {$ended} {
            error "layout $path:$number: text after '<< end >>'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        set words [split $line]
        switch -- [lindex $words 0] {
            tech - timestamp {}
            magscale {
                lassign [lrange $words 1 2] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator] || $denominator <= 0} {
                    error "layout $path:$number: bad magscale line"
                }
                set unit [expr {double($lambda_nm) * $numerator / $denominator}]
            }
            rect {
                set coordinates [lrange $words 1 end]
                if {[llength $coordinates] != 4 || ![string is list $coordinates]} {
                    error "layout $path:$number: bad rect line"
                }
                foreach value $coordinates {
                    if {![string is integer -strict $value]} {
                        error "layout $path:$number: bad rect line"
                    }
                }
                if {$section eq ""} {
                    error "layout $path:$number: rect outside a layer section"
                }
                dict lappend layers $section $coordinates
            }
            rlabel - flabel - label - port {}
            string {
                if {$section eq "properties"} {
                    dict set properties [lindex $words 1] [join [lrange $words 2 end]]
                }
            }
            use {
                if {[llength $words] < 2} {
                    error "layout $path:$number: bad use line"
                }
                set use [dict create cell [lindex $words 1] transform {1 0 0 0 1 0} array {}]
                lappend uses $use
            }
            transform {
                set values [lrange $words 1 end]
                if {[llength $values] != 6 || [llength $uses] == 0} {
                    error "layout $path:$number: bad transform line"
                }
                lset uses end [dict replace [lindex $uses end] transform $values]
            }
            array {
                set values [lrange $words 1 end]
                if {[llength $values] != 6 || [llength $uses] == 0} {
                    error "layout $path:$number: bad array line"
                }
                lset uses end [dict replace [lindex $uses end] array $values]
            }
            box - parameters {}
            default {
                error "layout $path:$number: unparsed line '$line'"
            }
        }
    }
    if {!$ended} {
        error "layout $path: no '<< end >>' line, the file is cut short"
    }
    return [dict create unit $unit layers $layers uses $uses properties $properties]
}

# Apply a Magic transform to a rect, in the parent's units
proc magfile::transform_rect {transform rect scale} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x * $scale + $b * $y * $scale + $c}]
        lappend ys [expr {$d * $x * $scale + $e * $y * $scale + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Flatten a cell into nm. Returns the whole hierarchy's layers (layer ->
# rects) and its instances, each with its own geometry only.
proc magfile::flatten {path {instance top}} {
    set data [read $path]
    set unit [dict get $data unit]
    set folder [file dirname $path]
    set cell [file rootname [file tail $path]]

    set layers [dict create]
    dict for {layer rects} [dict get $data layers] {
        foreach rect $rects {
            set scaled {}
            foreach value $rect {
                lappend scaled [expr {round($value * $unit)}]
            }
            dict lappend layers $layer $scaled
        }
    }
    set own [dict create path $instance cell $cell \
        properties [dict get $data properties] layers $layers]
    set instances [list $own]

    foreach use [dict get $data uses] {
        set child [dict get $use cell]
        set sub [flatten [file join $folder $child.mag] $instance/$child]
        set transform [dict get $use transform]
        lassign $transform a b c d e f
        set placements [list [list 0 0]]
        if {[dict get $use array] ne ""} {
            lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
            set placements {}
            for {set i $xlo} {$i <= $xhi} {incr i} {
                for {set j $ylo} {$j <= $yhi} {incr j} {
                    lappend placements [list [expr {($i - $xlo) * $xsep}] [expr {($j - $ylo) * $ysep}]]
                }
            }
        }
        foreach placement $placements {
            lassign $placement dx dy
            # offsets and array steps are in the parent's units
            set moved [list $a $b [expr {round(($c + $a * $dx + $b * $dy) * $unit)}] \
                $d $e [expr {round(($f + $d * $dx + $e * $dy) * $unit)}]]
            foreach entry [dict get $sub instances] {
                set placed [dict create]
                dict for {layer rects} [dict get $entry layers] {
                    foreach rect $rects {
                        dict lappend placed $layer [transform_rect $moved $rect 1]
                    }
                }
                dict set entry layers $placed
                lappend instances $entry
                dict for {layer rects} $placed {
                    foreach rect $rects {
                        dict lappend layers $layer $rect
                    }
                }
            }
        }
    }

    return [dict create layers $layers instances $instances]
}
