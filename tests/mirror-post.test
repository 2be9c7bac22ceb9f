# Mirror bench post script tests

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases mirror_post]
set post [file join $root benches mirror_post.tcl]

# Run the post script on one case log; return its exit code and output
proc post {log {environment {}}} {
    set command [list env {*}$environment SWEEP=[file join $::cases sweep.tcl] [info nameofexecutable] $::post]
    if {$log ne ""} {
        lappend command [file join $::cases $log]
    }
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# Printed error_pct values, in order
proc figures {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^error_pct = (\S+)$} $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

test post-out-worse {out worse than out2: the cell prints out's error} -body {
    lassign [post out_worse.log.txt] code output
    list $code [figures $output] [regexp {two_out worst output out\M} $output]
} -result {0 {1.000000e-01 9.000000e-01} 1}
test post-out2-worse {out2 worse than out, its line first: the cell prints out2's error} -body {
    lassign [post out2_worse.log.txt] code output
    list $code [figures $output] [regexp {two_out worst output out2} $output]
} -result {0 {1.000000e-01 9.000000e-01} 1}
test post-missing-out2 {a two-output cell without its out2 line fails} -body {
    post missing_out2.log.txt
} -match glob -result {1 {*no copy line for two_out out2*}}
test post-garbled {a garbled number fails} -body {
    post garbled.log.txt
} -match glob -result {1 {*is not a number*}}
test post-cut-line {a copy line without its number fails} -body {
    post cut_line.log.txt
} -match glob -result {1 {*unparsed copy line*}}
test post-nan {a copy error of nan fails} -body {
    post not_a_number.log.txt
} -match glob -result {1 {*is not a number*}}
test post-unexpanded {a vector ngspice did not expand fails} -body {
    post unexpanded.log.txt
} -match glob -result {1 {*is not a number*}}
test post-duplicate {a second line for one output fails} -body {
    post duplicate.log.txt
} -match glob -result {1 {*second copy line for two_out out2*}}
test post-unknown-output {a line for an output the sweep does not draw fails} -body {
    post unknown_output.log.txt
} -match glob -result {1 {*does not draw*}}
test post-log-missing {a missing log fails} -body {
    post no_such.log.txt
} -match glob -result {1 {*is missing*}}
test post-no-log {no log named and no run folder fails} -body {
    post "" {-u SIGNOFF_DIR}
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}
test post-run-folder {with no log named, run.log is read from the run folder} -setup {
    set folder [file join $root build tests mirror_post]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases out2_worse.log.txt] [file join $folder run.log]
} -body {
    lassign [post "" [list SIGNOFF_DIR=$folder]] code output
    list $code [figures $output]
} -result {0 {1.000000e-01 9.000000e-01}}

cleanupTests
