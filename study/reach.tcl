# Latch-up reach against Magic's full deck

# Run in Magic (make reach). Each cell is drawn at the generator's last
# accepted width and past it, with the reach check stubbed out so that the
# wider cells can be drawn, and the cells go to signoff's drc.
package require tiles

set out [file join build study reach]
file delete -force $out
file mkdir $out
tiles::output $out
proc tiles::reach::check {args} {
    return 0
}

# Cells at and past each edge
set cases {
    array_p  {type p l 1 fingers 2 rows 2 columns 8 style centroid pattern "DABBAABD DBAABBAD"} w  {11.22 11.30 11.60}
    mirror_c {type p style cascode w 1 l 1 cl 2 ratio 6}                                     cw {19.40 19.50 19.80}
    mirror_w {type p style cascode l 1 cw 4 cl 2 ratio 6}                                    w  {16.40 16.50 16.80}
    pair_p   {type p l 1 fingers 12 style centroid dummies 1}                                w  {25.87 25.97 26.27}
}
set cells {}
foreach {base spec key widths} $cases {
    set generator [lindex [split $base _] 0]
    foreach width $widths {
        set name ${base}_[string map {. _} $width]
        puts "reach: drawing $name ($key = $width um)"
        tiles::$generator [dict merge $spec [list name $name $key $width]]
        lappend cells "\"$name\""
    }
}

# Write the drc configuration
set handle [open [file join $out reach.toml] w]
puts $handle "include = \"signoff/tiles.limits.toml\"\nname = \"reach\"\n\[library\]"
puts $handle "cells = \[[join $cells {, }]\]"
puts $handle "layout = \"$out/{cell}.gds\"\nschematic = \"$out/{cell}.spice\"\nparasitics = \"rc\""
close $handle
puts "reach: wrote [llength $cells] cells and [file join $out reach.toml]"
exit 0
