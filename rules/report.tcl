# Rule report

namespace eval report {}

# Run a check on every layout and print one line a result; the check returns
# a list of {ok|fail message} and may raise an error for a layout it cannot
# read. Returns the exit code: 1 when anything failed, nothing was named or
# nothing was found to check.
proc report::run {tag paths check nothing} {
    if {![llength $paths]} {
        puts "$tag: FAIL no layout named"
        return 1
    }
    set checked 0
    set failed 0
    foreach path $paths {
        if {[catch {{*}$check $path} results]} {
            puts "$tag: FAIL $results"
            incr failed
            continue
        }
        foreach result $results {
            lassign $result status message
            incr checked
            puts "$tag: [expr {$status eq "ok" ? "ok  " : "FAIL"}] $message"
            if {$status ne "ok"} {
                incr failed
            }
        }
    }
    if {!$checked && !$failed} {
        puts "$tag: FAIL $nothing in [llength $paths] layouts"
        return 1
    }
    puts "$tag: $checked checked, $failed failed"
    return [expr {$failed ? 1 : 0}]
}
