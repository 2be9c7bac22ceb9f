# Tile drawing core

namespace eval tiles {
    variable outdir build/tiles
    variable unit_nm 5
    variable ports {}
    variable origin {0 0 0}
}

# Move the drawing origin (nm), and with turn 1 turn what is drawn a quarter
# anticlockwise about it; paint and port apply it to every coordinate
proc tiles::origin {x y {turn 0}} {
    variable origin
    set origin [list $x $y $turn]
}

# A rectangle moved by the drawing origin
proc tiles::shift {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy turn
    if {$turn} {
        lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Set the folder that every generator writes into
proc tiles::output {dir} {
    variable outdir
    set outdir $dir
}

# Magic dispatches on the command's own name, so a qualified name such as
# ::paint fails; call its commands from the global namespace instead.
proc tiles::magic {args} {
    uplevel #0 $args
}

proc tiles::fail {message} {
    return -code error -errorcode {TILES PARAM} $message
}

# Convert um to nm on the 5 nm manufacturing grid
proc tiles::nm {um} {
    variable unit_nm
    set value [expr {round($um * 1000.0)}]
    if {$value % $unit_nm} {
        fail "value $um um is off the $unit_nm nm grid"
    }
    return $value
}

proc tiles::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# Paint one rectangle given in nm
proc tiles::paint {layer x1 y1 x2 y2} {
    variable unit_nm
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    lassign [shift $x1 $y1 $x2 $y2] x1 y1 x2 y2
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $unit_nm} {
            error "$layer rectangle $x1 $y1 $x2 $y2 is off the $unit_nm nm grid"
        }
    }
    box values [expr {$x1 / $unit_nm}] [expr {$y1 / $unit_nm}] \
        [expr {$x2 / $unit_nm}] [expr {$y2 / $unit_nm}]
    magic paint $layer
}

# Place a port label at the centre of a rectangle given in nm. Resistance
# extraction drives a net from its label, so a label at the middle of a rail
# feeds both halves of a symmetric cell alike.
proc tiles::port {name layer x1 y1 x2 y2} {
    variable unit_nm
    variable ports
    lassign [shift $x1 $y1 $x2 $y2] x1 y1 x2 y2
    set half 100
    set cx [expr {($x1 + $x2) / 2 / $unit_nm * $unit_nm}]
    set cy [expr {($y1 + $y2) / 2 / $unit_nm * $unit_nm}]
    set x1 [expr {max($x1, $cx - $half)}]
    set x2 [expr {min($x2, $cx + $half)}]
    set y1 [expr {max($y1, $cy - $half)}]
    set y2 [expr {min($y2, $cy + $half)}]
    box values [expr {$x1 / $unit_nm}] [expr {$y1 / $unit_nm}] \
        [expr {$x2 / $unit_nm}] [expr {$y2 / $unit_nm}]
    label $name c $layer
    select clear
    select area label
    set index [expr {[lsearch -exact $ports $name] + 1}]
    if {$index == 0} {
        lappend ports $name
        set index [llength $ports]
    }
    magic port make $index
    magic port $name class inout
    select clear
}

proc tiles::files {name} {
    variable outdir
    set base [file join $outdir $name]
    return [list $base.mag $base.gds $base.spice]
}

# Start a fresh cell; the port order is fixed before drawing
proc tiles::begin {name portlist} {
    variable ports
    variable outdir
    origin 0 0
    file mkdir $outdir
    foreach path [files $name] {
        file delete -force $path
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
    route::reset
    set ports $portlist
    property tile_ports $portlist
}

# Write the layout, its GDS and its netlist; on any error remove all three
proc tiles::finish {name kind spice} {
    variable outdir
    lassign [files $name] mag gds sp
    if {[catch {
        property tile $kind
        select top cell
        set here [pwd]
        cd $outdir
        set saved [catch {magic save $name} message]
        cd $here
        if {$saved} {
            error $message
        }
        gds write $gds
        set handle [open $sp.part w]
        puts -nonewline $handle $spice
        close $handle
        file rename -force $sp.part $sp
    } message options]} {
        foreach path [list $mag $gds $sp $sp.part] {
            file delete -force $path
        }
        return -options $options $message
    }
    puts "tiles: wrote $name ($kind)"
    return $name
}

# Run a drawing body; a failure removes the cell and its files
proc tiles::build {name kind portlist body} {
    begin $name $portlist
    if {[catch {uplevel 1 $body} message options]} {
        foreach path [files $name] {
            file delete -force $path
        }
        catch {cellname delete $name}
        return -options $options $message
    }
}

# Format one kit device line
proc tiles::device {instance drain gate source bulk type w l} {
    set model [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8} $type]
    return "X$instance $drain $gate $source $bulk $model w=[um $w] l=[um $l]"
}

proc tiles::subckt {name portlist lines} {
    set text "* $name: written by the tiles package from its parameters\n"
    append text ".subckt $name [join $portlist]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $name\n"
    return $text
}
