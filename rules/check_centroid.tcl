# Common-centroid check over CENTROID_LAYOUTS, run in Magic
source [file join [file dirname [info script]] centroid.tcl]

set checked 0
set failed 0
if {![info exists env(CENTROID_LAYOUTS)] || ![llength $env(CENTROID_LAYOUTS)]} {
    puts "check-centroid: FAIL no layout named"
    exit 1
}
foreach path $env(CENTROID_LAYOUTS) {
    if {[catch {centroid::check $path} results]} {
        puts "check-centroid: FAIL $results"
        incr failed
        continue
    }
    foreach result $results {
        lassign $result status message
        incr checked
        puts "check-centroid: [expr {$status eq "ok" ? "ok  " : "FAIL"}] $message"
        if {$status ne "ok"} {
            incr failed
        }
    }
}
if {!$checked && !$failed} {
    puts "check-centroid: FAIL no centroid array found in [llength $env(CENTROID_LAYOUTS)] layouts"
    exit 1
}
puts "check-centroid: $checked checked, $failed failed"
exit [expr {$failed ? 1 : 0}]
