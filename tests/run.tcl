#!/usr/bin/env tclsh
# Test runner

# A file that crashes or prints no tcltest summary counts as one failure.
# Failures named in tests/misses are printed and counted but do not fail
# the run, and a listed miss that passes does, so the list stays true.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# Listed misses: one test name a line, then its reason
proc read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "run: tests/misses: a listed miss needs a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# Summary and failed names in one file's output
proc parse {output} {
    set summary {}
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped fails]} {
            set summary [list $total $passed $skipped $fails]
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        }
    }
    return [list $summary $failed]
}

proc run_file {path} {
    if {[string match *-magic.test $path]} {
        set command [list env TEST_FILE=$path magic -dnull -noconsole -rcfile tiles/magicrc tests/in_magic.tcl]
    } else {
        set command [list [info nameofexecutable] $path]
    }
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

set misses [read_misses [file join $here misses]]
set files [lsort [glob -nocomplain -directory tests *.test]]
if {[llength $argv]} {
    set files $argv
}
if {![llength $files]} {
    puts "run: no test file found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set unlisted {}
set missed {}
set stale {}
foreach path $files {
    set start [clock milliseconds]
    lassign [run_file $path] code output
    lassign [parse $output] summary names
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {![llength $summary]} {
        puts $output
        puts "run: $path: no tcltest summary (exit $code) after $seconds s"
        incr failed
        lappend unlisted "$path (no summary)"
        continue
    }
    lassign $summary total ok skipped fails
    if {$code} {
        puts $output
        puts "run: $path: exited with an error after its summary"
        incr failed
        lappend unlisted "$path (exit $code)"
    }
    if {$skipped} {
        puts $output
        puts "run: $path: $skipped tests skipped; a skipped test is a failure here"
        incr failed $skipped
        lappend unlisted "$path (skipped tests)"
    }
    if {$fails != [llength $names]} {
        puts $output
        puts "run: $path: $fails failed but [llength $names] failure lines were read"
        incr failed
        lappend unlisted "$path (unread failures)"
    }
    incr passed $ok
    incr failed $fails
    set shown 0
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            lappend unlisted $name
            if {!$shown} {
                puts $output
                set shown 1
            }
        }
    }
    puts "run: $path: $ok of $total passed in $seconds s"
}
foreach name [dict keys $misses] {
    if {$name ni $missed} {
        lappend stale $name
    }
}
foreach name $missed {
    puts "run: listed miss: $name: [dict get $misses $name]"
}
foreach name $stale {
    puts "run: listed miss passed or did not run, so take it off tests/misses: $name"
}
foreach name $unlisted {
    puts "run: FAILED $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
