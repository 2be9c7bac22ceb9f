#!/usr/bin/env tclsh
# Tap-ring check

source [file join [file dirname [info script]] rings.tcl]

if {![llength $argv]} {
    puts stderr "check-rings: no layout named"
    exit 2
}

# Check every layout and count what failed
set failed 0
set checked 0
foreach path $argv {
    if {[catch {rings::check $path} results]} {
        puts "check-rings: FAIL $results"
        incr failed
        continue
    }
    foreach result $results {
        lassign $result status message
        incr checked
        if {$status eq "ok"} {
            puts "check-rings: ok   $message"
        } else {
            puts "check-rings: FAIL $message"
            incr failed
        }
    }
}
if {$checked == 0 && $failed == 0} {
    puts "check-rings: FAIL no pair, mirror or array cell found in [llength $argv] layouts"
    exit 1
}
puts "check-rings: $checked checked, $failed failed"
exit [expr {$failed ? 1 : 0}]
