# ngspice runs for the sizing study

# Each run has its own folder under the study's run root, with a .spiceinit
# that holds ngspice to one thread. Runs go in parallel up to a count of
# jobs, never by time.

namespace eval spice {
    variable root build/sizing/runs
    variable jobs 2
    variable pending {}
    variable running 0
    variable failures {}
    variable hsa 1
}

# Model library line for a process corner
proc spice::models {process} {
    if {$process ni {tt ss ff sf fs}} {
        error "spice: unknown process corner '$process'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "spice: no model library at $library"
    }
    return ".lib $library $process"
}

# Write one run's deck; return its folder, or "" where the same deck has
# already run to its end there
proc spice::prepare {name deck} {
    variable root
    variable hsa
    set init "set num_threads=1\n"
    if {$hsa} {
        append init "set ngbehavior=hsa\n"
    }
    set folder [file join $root $name]
    set old [file join $folder deck.sp]
    set old_init [file join $folder .spiceinit]
    if {[file exists [file join $folder done]] && [file exists $old] && [file exists $old_init]} {
        set handle [open $old]
        set previous [read $handle]
        close $handle
        set handle [open $old_init]
        set previous_init [read $handle]
        close $handle
        if {$previous eq "$deck\n" && $previous_init eq $init} {
            return ""
        }
    }
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $init
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle
    return $folder
}

# Run every deck of a dict name -> deck; return when all have ended, with
# an error naming each run that failed
proc spice::run {decks} {
    variable pending
    variable running
    variable failures
    variable jobs
    set pending {}
    set failures {}
    set total [dict size $decks]
    dict for {name deck} $decks {
        set folder [spice::prepare $name $deck]
        if {$folder ne ""} {
            lappend pending [list $name $folder]
        }
    }
    puts "spice: $total runs, [expr {$total - [llength $pending]}] already done, $jobs at a time"
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending job]
            spice::start {*}$job
        }
        vwait spice::running
    }
    if {[llength $failures] > 0} {
        error "spice: [llength $failures] of $total runs failed: [join $failures {, }]"
    }
}

proc spice::start {name folder} {
    variable running
    set channel [open "|sh -c {cd '$folder' && ngspice -b deck.sp > deck.out 2> deck.err; echo exit=\$?}" r]
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list spice::finish $name $folder $channel]
}

proc spice::finish {name folder channel} {
    variable running
    variable failures
    append ::spice::output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set text $::spice::output($name)
    unset ::spice::output($name)
    set log [file join $folder deck.out]
    set bad ""
    if {![regexp {exit=0} $text]} {
        set bad "exit status"
    } elseif {![file exists $log] || ![file exists [file join $folder deck.err]]} {
        set bad "no output"
    } else {
        set logged ""
        foreach leaf {deck.out deck.err} {
            set handle [open [file join $folder $leaf]]
            append logged [read $handle]
            close $handle
        }
        if {[regexp -line {^(Error|.*singular matrix|.*Timestep too small|.*no convergence).*$} $logged line]} {
            set bad [string trim $line]
        }
    }
    if {$bad ne ""} {
        lappend failures "$name ($bad)"
    } else {
        close [open [file join $folder done] w]
    }
    incr running -1
}

# Path of a file in a run's folder
proc spice::path {name leaf} {
    variable root
    return [file join $root $name $leaf]
}
