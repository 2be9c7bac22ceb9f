# Mirror bench post script

# Reads the copy lines of one bench run and prints the worst output of each
# cell as error_pct. Every output of the sweep must have exactly one line with
# a finite number; anything else stops the run with exit code 1.
set here [file dirname [info script]]
set sweep_file [expr {[info exists env(SWEEP)] ? $env(SWEEP) : [file join $here .. sweeps mirror.tcl]}]

proc stop {message} {
    puts "mirror_post: FAIL $message"
    exit 1
}

# Log from the argument, or from the run's folder
if {[llength $argv]} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    stop "no log named and SIGNOFF_DIR is not set"
}
if {![file readable $log]} {
    stop "log $log is missing"
}
if {[catch {source $sweep_file} message]} {
    stop "sweep $sweep_file: $message"
}

# Outputs that the sweep draws
set expected {}
foreach spec $sweep {
    set name [dict get $spec name]
    dict set expected $name out {}
    if {[dict exists $spec ratio2] && [dict get $spec ratio2] > 0} {
        dict set expected $name out2 {}
    }
}

# Copy lines
set handle [open $log]
set lines [split [read $handle] \n]
close $handle
foreach line $lines {
    if {![string match "copy:*" $line]} {
        continue
    }
    if {![regexp {^copy: (\S+) (\S+) (\S+)\s*$} $line -> cell output value]} {
        stop "unparsed copy line: $line"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        stop "copy error of $cell $output is not a number: $line"
    }
    if {![dict exists $expected $cell $output]} {
        stop "copy line for an output that the sweep does not draw: $line"
    }
    if {[dict get $expected $cell $output] ne ""} {
        stop "second copy line for $cell $output"
    }
    dict set expected $cell $output $value
}

# Worst output of each cell
set report {}
dict for {cell values} $expected {
    set worst ""
    dict for {output value} $values {
        if {$value eq ""} {
            stop "no copy line for $cell $output"
        }
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $output
        }
    }
    lappend report "mirror_post: $cell worst output $worst" \
        "error_pct = [dict get $values $worst]"
}
puts [join $report \n]
