# Ring net check over the layouts named in RING_LAYOUTS, run in Magic:
#   RING_LAYOUTS="build/tiles/ring_a.mag ..." magic -dnull -noconsole -rcfile tiles/magicrc rules/check_ring_nets.tcl
source [file join [file dirname [info script]] ring_nets.tcl]
set failed 0
set checked 0
if {![info exists env(RING_LAYOUTS)] || ![llength $env(RING_LAYOUTS)]} {
    puts "ring-nets: FAIL no layout named"
    exit 1
}
foreach path $env(RING_LAYOUTS) {
    incr checked
    if {[catch {ringnets::check $path} result]} {
        puts "ring-nets: FAIL $result"
        incr failed
        continue
    }
    lassign $result status message
    puts "ring-nets: [expr {$status eq "ok" ? "ok  " : "FAIL"}] $message"
    if {$status ne "ok"} {
        incr failed
    }
}
puts "ring-nets: $checked checked, $failed failed"
exit [expr {$failed ? 1 : 0}]
