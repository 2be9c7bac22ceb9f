#!/usr/bin/env tclsh
# DO-OTA datasheet run

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sheet.tcl]
package require csv

namespace eval datasheet {
    variable note "Written by cace/datasheet.tcl from the specification's limits and signoff/dota.toml; do not edit."
    variable statuses {Pass pass Fail fail Error error Skip skip Unknown error Cancel error}
    variable plots {offset_mv_histogram gm_ratio_pct_histogram}
    variable grid_plots {gm_spread_p rout_p_grid}
    variable captions {
        offset_mv_histogram {Input offset of the 30 mismatch samples at tt}
        gm_ratio_pct_histogram {Gm_p / Gm_n mismatch of the 30 mismatch samples at tt}
        gm_spread_p {Gm of outp against temperature at each process and supply}
        rout_p_grid {Output resistance of outp against temperature at each process and supply}
    }
}

# Text of a file
proc datasheet::slurp {path} {
    if {![file readable $path]} {
        error "datasheet: no file at $path"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return $text
}

# Write a file through a temporary name
proc datasheet::spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# A number with a unit as CACE's summary shows it, or "" for an empty cell
proc datasheet::cell {text} {
    set text [string trim [string map [list \u200b ""] $text]]
    if {$text eq ""} {
        return ""
    }
    if {![regexp {^(\S+)(\s+\S+)?$} $text -> number] || ![string is double -strict $number]} {
        error "datasheet: CACE's summary holds '$text' where a number belongs"
    }
    return $number
}

# Rows of CACE's summary table: dict {display result} -> dict with status
# (pass, fail, error or skip), minimum and maximum (the values, or "")
proc datasheet::summary {text} {
    variable statuses
    set rows {}
    set table 0
    foreach line [split $text \n] {
        if {![string match "|*" $line]} {
            if {$table && [string trim $line] ne ""} {
                error "datasheet: CACE's summary table ends early at: $line"
            }
            continue
        }
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 10} {
            error "datasheet: CACE's summary has a row of [llength $cells] cells: $line"
        }
        set cells [lmap cell $cells {string trim $cell}]
        if {[lindex $cells 0] eq "Parameter"} {
            set table 1
            continue
        }
        if {[string match ":-*" [lindex $cells 0]]} {
            continue
        }
        if {!$table} {
            error "datasheet: CACE's summary has a row before its header: $line"
        }
        lassign $cells display tool result - minimum - - - maximum status
        set word [lindex [split $status] 0]
        if {![dict exists $statuses $word]} {
            error "datasheet: CACE's summary gives the status '$status' for $display $result"
        }
        dict set rows [list $display $result] [dict create status [dict get $statuses $word] \
            minimum [datasheet::cell $minimum] maximum [datasheet::cell $maximum]]
    }
    if {![dict size $rows]} {
        error "datasheet: CACE's summary holds no result"
    }
    return $rows
}

# Netlist source that CACE's summary names
proc datasheet::source {text} {
    if {![regexp -line {^\*\*netlist source\*\*: (\S+)\s*$} $text -> source]} {
        error "datasheet: CACE's summary names no netlist source"
    }
    return $source
}

# Conditions of one CACE run from its conditions.yaml: dict name -> value
proc datasheet::conditions {path} {
    set conditions {}
    foreach line [split [datasheet::slurp $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+): (.*)$} $line -> name value]} {
            error "datasheet: unread line in $path: $line"
        }
        dict set conditions $name [string trim $value ']
    }
    return $conditions
}

# Figures of a bench from one data row, back in their own units
proc datasheet::figures {bench line} {
    set values [string trim $line]
    set names [sheet::figures $bench]
    if {[llength $values] != [llength $names]} {
        error "datasheet: a $bench data row holds [llength $values] values, [llength $names] expected: $line"
    }
    set figures {}
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "datasheet: a $bench data row holds '$value'"
        }
        dict set figures $name [expr {$value / [sheet::factor [sheet::unit $bench $name]]}]
    }
    return $figures
}

# Runs of one CACE parameter: a list of dicts with conditions (process,
# vdd, temperature and seed) and figures; a sampled parameter's runs lie
# one level further down
proc datasheet::runs {folder bench} {
    set runs {}
    set found 0
    foreach run [lsort [glob -nocomplain -directory $folder -type d run_*]] {
        set found 1
        set inner [lsort [glob -nocomplain -directory $run -type d run_*]]
        foreach place [expr {[llength $inner] ? $inner : [list $run]}] {
            set conditions [datasheet::conditions [file join $place conditions.yaml]]
            set data [file join $place tb_${bench}_nv_[dict get $conditions N].data]
            set text [datasheet::slurp $data]
            if {[llength [split [string trim $text] \n]] != 1} {
                error "datasheet: $data holds other than one row"
            }
            set kept {}
            foreach name {process vdd temperature seed} {
                if {[dict exists $conditions $name]} {
                    dict set kept $name [dict get $conditions $name]
                }
            }
            lappend runs [dict create conditions $kept figures [datasheet::figures $bench $text]]
        }
    }
    if {!$found} {
        error "datasheet: no run in $folder"
    }
    return $runs
}

# Condition sets of a parameter: a list of dicts with process, vdd,
# temperature and, for a sampled parameter, seed
proc datasheet::sets {conditions} {
    set sets [list {}]
    foreach key {process vdd temp seeds} name {process vdd temperature seed} {
        if {![dict exists $conditions $key]} {
            continue
        }
        set grown {}
        foreach set $sets {
            foreach value [dict get $conditions $key] {
                lappend grown [dict merge $set [dict create $name $value]]
            }
        }
        set sets $grown
    }
    return $sets
}

# Deck of one ngspice run: the plain testbench's netlist under a head of
# the run's conditions, echoed figures sent to figures.log as in the CACE
# template. The schematic's cells that xschem writes into the testbench
# are dropped, and the block comes from the netlist at block.
proc datasheet::deck {title netlist block set options} {
    global env
    set seed [expr {[dict exists $set seed] ? " seed=[dict get $set seed]" : ""}]
    set lines [list "* $title" \
        ".lib $env(PDK_ROOT)/$sheet::kit/libs.tech/combined/sky130.lib.spice [dict get $set process]" \
        ".include $block" ".param vdd=[dict get $set vdd]" ".temp [dict get $set temperature]" ".option $options$seed"]
    set inside 0
    foreach line [lrange [split $netlist \n] 1 end] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend lines [sheet::echo $line]
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        }
    }
    if {$inside} {
        error "datasheet: a cell of the testbench has no .ends"
    }
    return [join $lines \n]
}

# The ngspice control script path for one parameter: every condition set
# run by ngspice on the netlisted testbench with the block's netlist at
# block, then cace_row.tcl on its folder; returns runs as datasheet::runs
# does
proc datasheet::ngspice {root name parameter folder options block} {
    set bench [dict get $parameter bench]
    set netlist [datasheet::slurp [file join $root build xschem tb_${bench}_nv.spice]]
    if {![file readable $block]} {
        error "datasheet: no block netlist at $block"
    }
    set block [file normalize $block]
    set runs {}
    set index 0
    foreach set [datasheet::sets [dict get $parameter conditions]] {
        set run [file join $folder run_$index]
        file delete -force $run
        file mkdir $run
        file copy [file join $root cace spiceinit] [file join $run .spiceinit]
        datasheet::spit [file join $run deck.spice] "[datasheet::deck "$name run $index, ngspice control script" $netlist $block $set $options]\n"
        set here [pwd]
        cd $run
        set code [catch {exec ngspice -b deck.spice >& run.log} message]
        if {!$code} {
            set code [catch {exec [info nameofexecutable] [file join $root benches cace_row.tcl] $bench data.txt >& row.log} message]
        }
        cd $here
        if {$code} {
            error "datasheet: $name run $index failed in ngspice or its post script: see $run"
        }
        set kept [dict filter $set key process vdd temperature seed]
        lappend runs [dict create conditions $kept figures [datasheet::figures $bench [datasheet::slurp [file join $run data.txt]]]]
        incr index
    }
    return $runs
}

# Sample sigma of a list
proc datasheet::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "datasheet: a sigma needs two samples or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Where a run lies, in words
proc datasheet::place {corner conditions} {
    if {$corner ne "grid"} {
        return $corner
    }
    return "[dict get $conditions process], [dict get $conditions vdd] V, [dict get $conditions temperature] C"
}

# Judge a row on its runs: pieces is a list of {corner runs}; returns a
# dict with least, greatest, worst, where and met (1 or 0). A sampled row
# is judged on its statistic over each piece's samples.
proc datasheet::judge {row pieces} {
    set figure [dict get $row figure]
    set points {}
    foreach piece $pieces {
        lassign $piece corner runs
        if {![llength $runs]} {
            error "datasheet: row [dict get $row name] has no run at $corner"
        }
        if {[dict get $row samples]} {
            if {[llength $runs] != [dict get $row samples]} {
                error "datasheet: row [dict get $row name] has [llength $runs] samples at $corner, [dict get $row samples] expected"
            }
            lappend points [list [datasheet::sigma [lmap run $runs {dict get $run figures $figure}]] "$corner, sigma of [llength $runs] samples"]
            continue
        }
        foreach run $runs {
            lappend points [list [dict get $run figures $figure] [datasheet::place $corner [dict get $run conditions]]]
        }
    }
    set least [lindex [lsort -real -index 0 $points] 0]
    set greatest [lindex [lsort -real -index 0 $points] end]
    set met 1
    set worst {}
    set margin Inf
    if {[dict exists $row min]} {
        set met [expr {$met && [lindex $least 0] >= [dict get $row min]}]
        set margin [expr {[lindex $least 0] - [dict get $row min]}]
        set worst $least
    }
    if {[dict exists $row max]} {
        set met [expr {$met && [lindex $greatest 0] <= [dict get $row max]}]
        if {[dict get $row max] - [lindex $greatest 0] < $margin} {
            set worst $greatest
        }
    }
    return [dict create least [lindex $least 0] greatest [lindex $greatest 0] worst [lindex $worst 0] where [lindex $worst 1] met $met]
}

# The limit in words
proc datasheet::limit {row} {
    set words {}
    if {[dict exists $row min]} {
        lappend words "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend words "at most [dict get $row max]"
    }
    return [join $words ", "]
}

# The block's extracted netlist put where CACE reads its rcx netlist, and
# a stub where it reads the layout netlist. CACE extracts a layout netlist
# beside every rcx run unless one newer than the layout is there, and no
# parameter here reads it, so the stub keeps Magic from running. Returns
# the path of the rcx netlist.
proc datasheet::put_netlist {extracted layout folder} {
    set text [datasheet::slurp $extracted]
    if {![file exists $layout]} {
        error "datasheet: no layout at $layout"
    }
    if {[file mtime $extracted] < [file mtime $layout]} {
        error "datasheet: $extracted is older than $layout; extract it again with signoff extract"
    }
    if {![regexp -line "^\\.subckt $sheet::block\\s" $text] || ![regexp -line {^\.ends} $text]} {
        error "datasheet: $extracted holds no subcircuit $sheet::block"
    }
    set netlist [file join $folder rcx $sheet::block.spice]
    datasheet::spit $netlist $text
    datasheet::spit [file join $folder layout $sheet::block.spice] "* Not a netlist: the datasheet runs the rcx netlist, and CACE extracts nothing\n"
    return $netlist
}

# Elements of a netlist, without its comment lines
proc datasheet::elements {path} {
    return [lsearch -all -inline -not -regexp [split [datasheet::slurp $path] \n] {^\s*(\*.*)?$}]
}

# Fail unless signoff simulated the netlist that CACE ran. Magic's
# resistance extraction numbers the pieces of a net differently on every
# run, so two extractions of one layout differ, and only the file itself
# tells.
proc datasheet::same_netlist {ran simulated} {
    if {![file readable $simulated]} {
        error "datasheet: signoff left no netlist at $simulated"
    }
    if {[datasheet::elements $ran] ne [datasheet::elements $simulated]} {
        error "datasheet: signoff simulated $simulated, which is not the netlist that CACE ran ($ran)"
    }
    return
}

# Lines of signoff's report: a list of dicts with row, where, value, unit
# and netlist
proc datasheet::report {path} {
    set lines [split [string trim [datasheet::slurp $path]] \n]
    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "datasheet: $path begins with '$header', not signoff's header"
    }
    set entries {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: unread line in $path: $line"
        }
        lappend entries [dict create {*}[concat {*}[lmap key {row where value unit netlist} field $fields {list $key $field}]]]
    }
    if {![llength $entries]} {
        error "datasheet: $path holds no figure"
    }
    return $entries
}

# Where signoff's report gives a row at tt: the corner, its point of the
# grid, or its samples
proc datasheet::where_tt {row corners} {
    if {[dict get $row samples]} {
        return "tt, sigma of [dict get $row samples] samples"
    }
    if {[llength [dict get $row at]]} {
        return "tt temp=[dict get $corners tt temp] vdd=[dict get $corners tt vdd]"
    }
    return tt
}

# Each row's figure at tt against signoff's report: returns a dict with
# lines, a list of {row ours theirs difference within} with the
# difference in percent of signoff's figure, and faults: a row without a
# figure here or in the report, a figure more than tolerance percent off,
# and a figure of the report on the schematic
proc datasheet::compare {judged entries corners {tolerance 1.0}} {
    set lines {}
    set faults {}
    foreach entry $judged {
        set row [dict get $entry row]
        set name [dict get $row name]
        if {![dict exists $entry tt]} {
            lappend faults "row $name has no figure at tt in the datasheet"
            continue
        }
        set layout [expr {[dict get $row bench] eq "layout"}]
        set want [expr {$layout ? "" : [datasheet::where_tt $row $corners]}]
        set found {}
        foreach line $entries {
            if {[dict get $line row] eq $name && ($layout || [dict get $line where] eq $want)} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            lappend faults "row $name is in signoff's report [llength $found] times[expr {$layout ? "" : " at '$want'"}], once expected"
            continue
        }
        set line [lindex $found 0]
        if {[dict get $line netlist] ne "layout"} {
            lappend faults "row $name is in signoff's report on the [dict get $line netlist] netlist"
            continue
        }
        set ours [dict get $entry tt]
        set theirs [dict get $line value]
        if {$theirs == 0} {
            set difference [expr {$ours == 0 ? 0.0 : Inf}]
        } else {
            set difference [expr {100.0 * ($ours - $theirs) / abs($theirs)}]
        }
        set within [expr {abs($difference) <= $tolerance}]
        if {!$within} {
            lappend faults "row $name is [datasheet::number $ours] here and [datasheet::number $theirs] in signoff's report, [format %.2f $difference]%"
        }
        lappend lines [list $name $ours $theirs $difference $within]
    }
    return [dict create lines $lines faults $faults]
}

# Value of a row at tt among its judged pieces: the tt corner's run, the
# grid's run at tt, 1.8 V, 27 C, the statistic of the samples, or the
# layout's area
proc datasheet::at_tt {row pieces} {
    if {[dict get $row bench] eq "layout"} {
        return [dict get [lindex $pieces 0 1 0] figures [dict get $row figure]]
    }
    foreach piece $pieces {
        lassign $piece corner runs
        if {[dict get $row samples]} {
            return [datasheet::sigma [lmap run $runs {dict get $run figures [dict get $row figure]}]]
        }
        foreach run $runs {
            set conditions [dict get $run conditions]
            if {($corner eq "tt") || ($corner eq "grid" && [dict get $conditions process] eq "tt"
                    && [dict get $conditions vdd] == 1.8 && [dict get $conditions temperature] == 27)} {
                return [dict get $run figures [dict get $row figure]]
            }
        }
    }
    error "datasheet: row [dict get $row name] has no run at tt"
}

# A figure for the tables
proc datasheet::number {value} {
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# Markdown table
proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Judge every row: results is a dict parameter -> dict with path (cace,
# ngspice or none), runs, and with path cace the CACE summary's rows for
# it; returns a list of dicts, one a row, with the judgement, path, the
# value at tt and the figures at each corner
proc datasheet::rows {rows parameters results} {
    set judged {}
    foreach row $rows {
        set pieces {}
        set paths {}
        set cace {}
        set reason ""
        dict for {name parameter} $parameters {
            if {[dict get $row name] ni [lmap other [dict get $parameter rows] {dict get $other name}]} {
                continue
            }
            set result [dict get $results $name]
            if {[dict get $result path] eq "none"} {
                set reason [dict get $result reason]
                continue
            }
            set corner [expr {$name eq "area" ? "layout" : [string range $name [string length [dict get $parameter bench]]+1 end]}]
            lappend pieces [list $corner [dict get $result runs]]
            lappend paths [list $corner [dict get $result path]]
            if {[dict get $result path] eq "cace"} {
                set key [list [dict get $parameter title] [sheet::result $row]]
                if {![dict exists $result summary $key]} {
                    error "datasheet: CACE's summary has no row for $key"
                }
                lappend cace [dict get $result summary $key status]
            }
        }
        set entry [dict create row $row paths $paths]
        if {![llength $pieces]} {
            dict set entry reason $reason
            lappend judged $entry
            continue
        }
        set verdict [datasheet::judge $row $pieces]
        if {[llength $cace] && [llength $cace] == [llength $pieces]} {
            set cace_met [expr {"fail" ni $cace}]
            if {$cace_met != [dict get $verdict met]} {
                error "datasheet: CACE judges row [dict get $row name] [expr {$cace_met ? "met" : "missed"}], its data [expr {[dict get $verdict met] ? "met" : "missed"}]"
            }
        }
        set corners {}
        if {![dict get $row samples] && ![llength [dict get $row at]] && [dict get $row bench] ne "layout"} {
            foreach piece $pieces {
                lassign $piece corner runs
                dict set corners $corner [dict get [lindex $runs 0] figures [dict get $row figure]]
            }
        }
        dict set entry verdict $verdict
        dict set entry tt [datasheet::at_tt $row $pieces]
        dict set entry corners $corners
        lappend judged $entry
    }
    return $judged
}

# The path of a row in words
proc datasheet::path {paths} {
    set kinds [sheet::distinct [lmap pair $paths {lindex $pair 1}]]
    if {$kinds eq "cace"} {
        return CACE
    }
    if {$kinds eq "ngspice"} {
        return "ngspice control script"
    }
    set words {}
    foreach pair $paths {
        lassign $pair corner kind
        if {$kind eq "ngspice"} {
            lappend words $corner
        }
    }
    return "CACE, ngspice control script at [join $words {, }]"
}

# Status of a judged row in words
proc datasheet::status {entry} {
    set row [dict get $entry row]
    if {![dict exists $entry verdict]} {
        return "not run: [dict get $entry reason]"
    }
    set word [expr {[dict get $entry verdict met] ? "met" : "missed"}]
    return [expr {[dict get $row stretch] ? "$word (stretch)" : $word}]
}

# Words on the run for the head of the datasheet: about is a dict with
# commit, changed (1 where the tree had uncommitted changes), date and
# cace (CACE's version)
proc datasheet::head {about} {
    set commit [dict get $about commit]
    if {[dict get $about changed]} {
        append commit " with uncommitted changes"
    }
    return [list \
        "This is the datasheet of dota_nv on its RC-extracted netlist, build/extracted/dota_nv.spice, which `signoff extract signoff/dota.toml dota_nv` writes from the block's layout. `make datasheet` ran it at commit $commit on [dict get $about date] with [dict get $about cace], whose summary (cace_summary.md) gives the netlist source rcx. CACE's own extraction is not used." \
        "" \
        "Each row of the specification, and each row of the project's own in signoff/dota.toml, is run by CACE from the testbench templates in cace/templates at the conditions of cace/dota_nv.yaml. The area row is the bounding box of build/layout/dota_nv.gds that CACE's magic_area tool measures. The Path column says whether CACE ran the row, or the ngspice control script that `make datasheet` falls back on where CACE cannot run a bench."]
}

# The datasheet document: sections is a list of {heading text} that
# stand between the comparison with signoff and the plots, and plots a
# list of {name caption}
proc datasheet::document {judged corners comparison about plots {sections {}}} {
    set lines [concat [list "# dota_nv datasheet" ""] [datasheet::head $about] [list "" "## Rows" ""]]
    set rows {}
    foreach entry $judged {
        set row [dict get $entry row]
        set about_row [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
        if {[dict exists $entry verdict]} {
            set verdict [dict get $entry verdict]
            lappend rows [list $about_row [datasheet::limit $row] [datasheet::number [dict get $verdict worst]] [dict get $row unit] \
                [dict get $verdict where] [datasheet::number [dict get $verdict least]] [datasheet::number [dict get $verdict greatest]] \
                [datasheet::path [dict get $entry paths]] [datasheet::status $entry]]
        } else {
            lappend rows [list $about_row [datasheet::limit $row] - [dict get $row unit] - - - none [datasheet::status $entry]]
        }
    }
    lappend lines [datasheet::table {Row Limit Worst Unit Where Least Greatest Path Status} $rows] ""
    lappend lines "The bandwidth rows are taken with a balanced input. With one input held at vref, the common-mode half of the drive lowers the bandwidth of the driven input's output at 125 C to about the row's 10 MHz, and under it at ss, 1.62 V, 125 C." ""

    # corners
    lappend lines "## Corners" "" "Each row that holds at the corners, at each one."  ""
    set rows {}
    foreach entry $judged {
        if {![dict exists $entry corners] || ![dict size [dict get $entry corners]]} {
            continue
        }
        set row [dict get $entry row]
        set cells [list "[dict get $row name] ([dict get $row unit])"]
        foreach corner $corners {
            lappend cells [expr {[dict exists $entry corners $corner] ? [datasheet::number [dict get $entry corners $corner]] : "-"}]
        }
        lappend rows $cells
    }
    lappend lines [datasheet::table [concat Row $corners] $rows] ""

    # signoff at tt
    lappend lines "## Against signoff at tt" "" \
        "Each row's figure at tt, 1.8 V, 27 C (for the sampled rows the sigma of the samples at tt, for the area the layout's) beside the same row's figure in build/signoff/dota-nv/spec/values.csv. `make datasheet` makes that report with `signoff run signoff/dota.toml --only spec -D extracted=build/extracted/dota_nv.spice` just before CACE, so signoff simulates the very netlist that CACE runs. The difference is in percent of signoff's figure, and `make datasheet` fails where a row is missing from the report or differs by more than 1%." ""
    set rows {}
    foreach line [dict get $comparison lines] {
        lassign $line name ours theirs difference within
        set difference [format %.2f $difference]
        if {$difference eq "-0.00"} {
            set difference 0.00
        }
        lappend rows [list $name [datasheet::number $ours] [datasheet::number $theirs] $difference [expr {$within ? "yes" : "no"}]]
    }
    lappend lines [datasheet::table {Row Datasheet signoff {Difference (%)} {Within 1%}} $rows] ""
    foreach fault [dict get $comparison faults] {
        lappend lines "- $fault"
    }
    if {[llength [dict get $comparison faults]]} {
        lappend lines ""
    }

    # further sections
    foreach section $sections {
        lassign $section heading text
        lappend lines "## $heading" "" [string trim $text] ""
    }

    # plots
    if {[llength $plots]} {
        lappend lines "## Plots" "" "The histograms are CACE's, and gnuplot draws the plots against temperature from CACE's runs." ""
        foreach plot $plots {
            lassign $plot name caption
            lappend lines "!\[$caption\]($name.png)" ""
        }
    }
    return [join $lines \n]
}

# Data and gnuplot script of a grid row's figure against temperature, a
# line for each process and supply: {data script}
proc datasheet::grid_plot {entry runs png} {
    set row [dict get $entry row]
    set figure [dict get $row figure]
    set series {}
    foreach run $runs {
        set conditions [dict get $run conditions]
        dict lappend series "[dict get $conditions process], [dict get $conditions vdd] V" \
            [list [dict get $conditions temperature] [dict get $run figures $figure]]
    }
    set blocks {}
    set clauses {}
    set index 0
    dict for {title points} $series {
        lappend blocks [join [lmap point [lsort -real -index 0 $points] {join $point " "}] \n]
        lappend clauses "data index $index using 1:2 with linespoints lw 2 title \"$title\""
        incr index
    }
    set script [join [list "set terminal pngcairo size 720,480 font \",10\"" "set output \"$png\"" \
        "set xlabel \"temperature (C)\"" "set ylabel \"[dict get $row about] ([dict get $row unit])\"" \
        "set key outside right" "set grid" "set xtics (-40, 27, 125)" "data = \"DATA\"" "plot [join $clauses {, }]"] \n]
    return [list "[join $blocks \n\n\n]\n" $script]
}

# A CACE datasheet as CACE reads it: dict of its parameters. The reader
# logs to standard output, so the parameters come back through a file.
proc datasheet::read_yaml {root path} {
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        error "datasheet: no CACE environment at [file dirname [file dirname $python]]; make install makes it"
    }
    set out [file join $root build cace read.json]
    file mkdir [file dirname $out]
    file delete $out
    set script {
import json, sys
from cace.parameter.parameter_manager import ParameterManager
from cace.common.cace_read import cace_read_yaml
datasheet = cace_read_yaml(sys.argv[1])
if not datasheet:
    sys.exit(1)
with open(sys.argv[2], "w") as handle:
    json.dump(datasheet["parameters"], handle)
}
    if {[catch {exec $python -c $script $path $out >& [file join $root build cace read.log]}] || ![file readable $out]} {
        error "datasheet: CACE does not read $path (see build/cace/read.log)"
    }
    return [json::json2dict [datasheet::slurp $out]]
}

# A condition point as one word
proc datasheet::point {process vdd temp {seeds ""}} {
    return [string trimright "$process [format %g $vdd] [format %g $temp] $seeds"]
}

# Points of a row in the specification: the corners it holds at, its
# grid at each corner's process, or its sampled corner with the kit's
# mismatch section and the sample count; the area row's one point is
# the layout
proc datasheet::expected {row corners} {
    if {[dict get $row bench] eq "layout"} {
        return layout
    }
    set points {}
    foreach corner [dict get $row corners] {
        dict with corners $corner {}
        if {[dict get $row samples]} {
            lappend points [datasheet::point ${process}_mm $vdd $temp [dict get $row samples]]
        } elseif {[llength [dict get $row at]]} {
            set at [dict get $row at]
            foreach v [expr {[dict exists $at vdd] ? [dict get $at vdd] : [list $vdd]}] {
                foreach t [expr {[dict exists $at temp] ? [dict get $at temp] : [list $temp]}] {
                    lappend points [datasheet::point $process $v $t]
                }
            }
        } else {
            lappend points [datasheet::point $process $vdd $temp]
        }
    }
    return [lsort -unique $points]
}

# Points of a CACE parameter: every combination of its conditions, with
# its seed count where it has seeds
proc datasheet::covered {parameter} {
    if {[dict get $parameter tool] eq "magic_area"} {
        return layout
    }
    set conditions [dict get $parameter conditions]
    foreach name {process vdd temperature} {
        if {![dict exists $conditions $name enumerate]} {
            error "datasheet: parameter [dict get $parameter name] enumerates no $name"
        }
    }
    set seeds [expr {[dict exists $conditions seed enumerate] ? [llength [lsort -unique [dict get $conditions seed enumerate]]] : ""}]
    set points {}
    foreach process [dict get $conditions process enumerate] {
        foreach vdd [dict get $conditions vdd enumerate] {
            foreach temp [dict get $conditions temperature enumerate] {
                lappend points [datasheet::point $process $vdd $temp $seeds]
            }
        }
    }
    return [lsort -unique $points]
}

# Whether a spec entry of the YAML carries a row's unit and limits
proc datasheet::same_limits {row spec} {
    if {![dict exists $spec unit] || [dict get $spec unit] ne [sheet::unit_in_cace $row]} {
        return 0
    }
    foreach bound {min max} entry {minimum maximum} {
        set ours [dict exists $spec $entry value]
        if {$ours != [dict exists $row $bound]} {
            return 0
        }
        if {$ours && [dict get $spec $entry value] != [dict get $row $bound]} {
            return 0
        }
    }
    return 1
}

# Faults of the CACE datasheet's parameters against the specification's
# rows: each row's points must be judged by entries with its exact unit
# and limits, and every entry must lie within some row's points
proc datasheet::against {parameters rows corners} {
    set faults {}
    set claimed {}
    foreach row $rows {
        set expected [datasheet::expected $row $corners]
        set union {}
        dict for {name parameter} $parameters {
            if {![dict exists $parameter spec [sheet::result $row]]} {
                continue
            }
            if {![datasheet::same_limits $row [dict get $parameter spec [sheet::result $row]]]} {
                continue
            }
            set points [datasheet::covered $parameter]
            set inside 1
            foreach point $points {
                if {$point ni $expected} {
                    set inside 0
                }
            }
            if {!$inside} {
                continue
            }
            lappend union {*}$points
            dict set claimed [list $name [sheet::result $row]] 1
        }
        set union [lsort -unique $union]
        if {$union ne $expected} {
            lappend faults "row [dict get $row name]: the datasheet judges [sheet::result $row] with its limits at [llength $union] of its [llength $expected] points"
        }
    }
    dict for {name parameter} $parameters {
        foreach result [dict keys [dict get $parameter spec]] {
            if {![dict exists $claimed [list $name $result]]} {
                lappend faults "parameter $name judges $result with limits or at points that no row of the specification has"
            }
        }
    }
    return $faults
}

# The YAML file: write it, or with check report whether it is current
proc datasheet::yaml {root check} {
    variable note
    set text "[sheet::yaml [sheet::project $root] $note]\n"
    set path [file join $root cace dota_nv.yaml]
    set old [expr {[file readable $path] ? [datasheet::slurp $path] : ""}]
    if {$old eq $text} {
        puts "datasheet: cace/dota_nv.yaml matches the specification"
        return 0
    }
    if {$check} {
        puts "datasheet: cace/dota_nv.yaml differs from the specification; run make datasheet-yaml"
        return 1
    }
    datasheet::spit $path $text
    puts "datasheet: wrote cace/dota_nv.yaml"
    return 0
}

# Path of one parameter after the CACE run: dict with path cace, its runs
# and its rows of CACE's summary; or path ngspice, where CACE gave it no
# pass or fail or left no data; or path none for an area that CACE did
# not measure. A reason comes with the last two.
proc datasheet::choose {name parameter summary run} {
    set bench [dict get $parameter bench]
    set keys [lmap row [dict get $parameter rows] {list [dict get $parameter title] [sheet::result $row]}]
    set statuses [lmap key $keys {expr {[dict exists $summary $key] ? [dict get $summary $key status] : "missing"}}]
    set others [lsearch -all -inline -not -regexp $statuses {^(pass|fail)$}]
    if {$bench eq "layout"} {
        if {[llength $others]} {
            return [dict create path none reason "CACE's magic_area gave the status [join $others {, }]"]
        }
        set area [dict get $summary [lindex $keys 0] maximum]
        if {$area eq ""} {
            return [dict create path none reason "CACE's summary gives no area"]
        }
        set runs [list [dict create conditions {} figures [dict create [dict get [lindex [dict get $parameter rows] 0] figure] $area]]]
        return [dict create path cace runs $runs summary [dict filter $summary script {key value} {expr {$key in $keys}}]]
    }
    if {[llength $others]} {
        return [dict create path ngspice reason "CACE's status [join [sheet::distinct $others] {, }]"]
    }
    if {[catch {datasheet::runs [file join $run parameters $name] $bench} runs]} {
        return [dict create path ngspice reason $runs]
    }
    return [dict create path cace runs $runs summary [dict filter $summary script {key value} {expr {$key in $keys}}]]
}

# The commit and state of the work tree, and the date: dict with commit,
# changed and date. The datasheet's own files do not count as changes.
proc datasheet::stamp {root} {
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . :!doc/datasheet]
    return [dict create commit $commit changed [expr {[string trim $changes] ne ""}] date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
}

# Run CACE on the extracted netlist, fall back on the ngspice control
# scripts for each parameter that CACE could not run, hold every row at
# tt to signoff's report of the same netlist, and write doc/datasheet.
# Returns 1 where a binding row is missed, a row did not run or the
# comparison fails.
proc datasheet::main {root jobs {again 0}} {
    cd $root
    datasheet::yaml $root 0
    set limits [sheet::toml signoff/dota.limits.toml]
    set config [sheet::toml signoff/dota.toml]
    set rows [sheet::rows $limits $config]
    set corners [sheet::corners $limits]
    set parameters [sheet::parameters $rows $corners]
    set options [sheet::options $root]
    set base build/cace
    set report build/signoff/dota-nv/spec/values.csv
    set faults [datasheet::against [datasheet::read_yaml $root cace/dota_nv.yaml] $rows $corners]
    if {[llength $faults]} {
        error "datasheet: cace/dota_nv.yaml disagrees with the specification:\n[join $faults \n]"
    }

    # the netlist, and signoff's report of it, before the long run
    if {!$again} {
        file delete -force $base/runs $base/doc $base/ngspice $base/netlist
        file mkdir $base
        datasheet::spit $base/stamp.txt "[datasheet::stamp $root]\n"
        datasheet::put_netlist build/extracted/dota_nv.spice build/layout/dota_nv.gds $base/netlist
    }
    set netlist $base/netlist/rcx/dota_nv.spice
    datasheet::same_netlist $netlist build/signoff/dota-nv/netlists/dota_nv.spice
    set entries [datasheet::report $report]
    puts "datasheet: signoff's report $report is of the netlist that CACE runs"

    # CACE; --nofail keeps the documentation of a run with misses, and the
    # summary is read below, because CACE's exit code is 0 for some errors
    if {!$again} {
        puts "datasheet: cace cace/dota_nv.yaml -s rcx on $netlist, $jobs jobs (log in $base/cace.log)"
        set started [clock seconds]
        set code [catch {exec build/venv/bin/cace cace/dota_nv.yaml -s rcx -j $jobs --run-path $base/runs \
            --no-progress-bar --nofail >& $base/cace.log} message]
        if {$code} {
            puts "datasheet: cace ended with: $message"
        }
        puts "datasheet: cace took [expr {[clock seconds] - $started}] s"
    }
    set summary {}
    set run [lindex [lsort [glob -nocomplain -directory $base/runs -type d RUN_*]] end]
    if {$run ne "" && [file readable $run/summary.md]} {
        set text [datasheet::slurp $run/summary.md]
        set source [datasheet::source $text]
        if {$source ne "rcx"} {
            error "datasheet: CACE ran the $source netlist, not rcx"
        }
        if {[catch {datasheet::summary $text} summary]} {
            puts "datasheet: $summary"
            set summary {}
        }
    } else {
        puts "datasheet: CACE left no summary"
    }

    # each parameter by CACE, else by ngspice
    set results {}
    dict for {name parameter} $parameters {
        set result [datasheet::choose $name $parameter $summary $run]
        if {[dict get $result path] eq "ngspice"} {
            puts "datasheet: CACE could not run $name ([dict get $result reason]), so it runs as an ngspice control script"
            dict set result runs [datasheet::ngspice $root $name $parameter $base/ngspice/$name $options $netlist]
        }
        dict set results $name $result
    }
    set judged [datasheet::rows $rows $parameters $results]
    set comparison [datasheet::compare $judged $entries $corners]

    # plots
    set plots {}
    file mkdir doc/datasheet
    foreach plot [concat $datasheet::plots $datasheet::grid_plots] {
        file delete doc/datasheet/$plot.png
    }
    foreach plot $datasheet::plots {
        set png $base/doc/dota_nv/rcx/$plot.png
        if {[file readable $png]} {
            file copy -force $png doc/datasheet/$plot.png
            lappend plots [list $plot [dict get $datasheet::captions $plot]]
        } else {
            puts "datasheet: CACE drew no plot $plot"
        }
    }
    foreach name $datasheet::grid_plots {
        set entry [lsearch -inline -index 1 [lmap entry $judged {list $entry [dict get $entry row name]}] $name]
        set runs [dict get $results [lindex [dict keys [dict filter $parameters script {key value} {
            expr {$name in [lmap row [dict get $value rows] {dict get $row name}]}}]] 0] runs]
        lassign [datasheet::grid_plot [lindex $entry 0] $runs doc/datasheet/$name.png] data script
        datasheet::spit $base/$name.txt $data
        datasheet::spit $base/$name.gp [string map [list DATA $base/$name.txt] $script]
        exec gnuplot $base/$name.gp
        lappend plots [list $name [dict get $datasheet::captions $name]]
    }

    # the document
    if {[file readable $base/doc/dota_nv_rcx.md]} {
        set text [datasheet::slurp $base/doc/dota_nv_rcx.md]
        datasheet::spit doc/datasheet/cace_summary.md "[string range $text 0 [string first "\n## Plots" $text]]"
    }
    set about [string trim [datasheet::slurp $base/stamp.txt]]
    dict set about cace [string map {cace CACE} [string trim [exec build/venv/bin/cace --version]]]
    datasheet::spit doc/datasheet/dota_nv.md "[datasheet::document $judged [dict keys $corners] $comparison $about $plots]\n"
    puts "datasheet: wrote doc/datasheet/dota_nv.md"

    set failed 0
    foreach entry $judged {
        set status [datasheet::status $entry]
        puts "datasheet: [dict get $entry row name]: $status"
        if {$status eq "missed" || [string match "not run*" $status]} {
            set failed 1
        }
    }
    foreach line [dict get $comparison lines] {
        lassign $line name ours theirs difference within
        puts "datasheet: $name at tt: [datasheet::number $ours] against signoff's [datasheet::number $theirs] ([format %.2f $difference]%)"
    }
    foreach fault [dict get $comparison faults] {
        puts "datasheet: FAIL $fault"
        set failed 1
    }
    puts "datasheet: [llength [dict get $comparison lines]] rows held to signoff's report at tt, [llength [dict get $comparison faults]] failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "yaml"} {
        exit [datasheet::yaml $root [expr {[lindex $argv 1] eq "check"}]]
    }
    if {[catch {datasheet::main $root [expr {[info exists env(DATASHEET_JOBS)] ? $env(DATASHEET_JOBS) : 2}] [expr {$command eq "again"}]} result]} {
        puts stderr $result
        exit 1
    }
    exit $result
}
