# Ring net check over RING_LAYOUTS, run in Magic

source [file join [file dirname [info script]] ring_nets.tcl]
source [file join [file dirname [info script]] report.tcl]

set paths [expr {[info exists env(RING_LAYOUTS)] ? $env(RING_LAYOUTS) : {}}]
exit [report::run ring-nets $paths {apply {{path} {list [ringnets::check $path]}}} "no ring cell found"]
