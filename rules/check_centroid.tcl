# Common-centroid check over CENTROID_LAYOUTS, run in Magic

source [file join [file dirname [info script]] centroid.tcl]
source [file join [file dirname [info script]] report.tcl]

set paths [expr {[info exists env(CENTROID_LAYOUTS)] ? $env(CENTROID_LAYOUTS) : {}}]
exit [report::run check-centroid $paths centroid::check "no centroid array or mirror found"]
