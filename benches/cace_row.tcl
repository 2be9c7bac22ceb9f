#!/usr/bin/env tclsh
# CACE data row of a bench

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] cace sheet.tcl]

namespace eval row {}

# Figures in a post script's output, dict name -> value; every line that
# is not blank must read 'name = number'
proc row::parse {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "cace_row: unread line in the post script's output: $line"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "cace_row: $name is $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# One data row: the bench's figures in the datasheet's order, each times
# its CACE factor
proc row::line {bench figures} {
    set values {}
    foreach figure [sheet::figures $bench] {
        if {![dict exists $figures $figure]} {
            error "cace_row: the $bench post script printed no $figure"
        }
        lappend values [format %.6e [expr {[dict get $figures $figure] * [sheet::factor [sheet::unit $bench $figure]]}]]
    }
    return [join $values " "]
}

# Run the bench's post script on the run folder and write the row; a
# failure leaves no data file, which CACE reports as an error
proc row::main {bench path folder} {
    global env here
    set post [file join $here ${bench}_post.tcl]
    if {![file readable $post]} {
        error "cace_row: no post script for the bench $bench"
    }
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] $post 2>@ stderr]
    set echoed [file join $folder figures.log]
    if {[file readable $echoed]} {
        set handle [open $echoed]
        append output \n [read $handle]
        close $handle
    }
    set line [row::line $bench [row::parse $output]]
    set handle [open $path.part w]
    puts $handle $line
    close $handle
    file rename -force $path.part $path
    puts "cace_row: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: cace_row.tcl BENCH DATA_FILE"
        exit 1
    }
    file delete [lindex $argv 1]
    if {[catch {row::main {*}$argv [pwd]} message]} {
        puts stderr $message
        exit 1
    }
}
