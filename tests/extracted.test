# Schematic against extracted table

package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study extracted_table.tcl]
set cases [file join $root tests cases extracted]

# Rows as sheet::rows gives them
set rout [dict create name rout_p unit MOhm min 100 stretch 0]
set thd [dict create name thd_p unit dB max -40 stretch 0]
set spread [dict create name gm_spread_p unit uS min 97.5 max 202.5 stretch 1]

# Figures of a few lines
proc figures {args} {
    lmap {name where value} $args {list $name $where $value}
}

puts "extracted.test: reading, worst values and the table"
test extracted-read {signoff's figures are read with their places} -body {
    llength [versus::read $cases/values.csv]
} -result 5
test extracted-missing {a missing file fails} -body {
    versus::read $cases/nothing.csv
} -returnCodes error -match glob -result {*no figures at*}
test extracted-garbled {a value that is no number fails} -body {
    versus::read $cases/garbled.csv
} -returnCodes error -match glob -result {*is not a number*}
test extracted-short {a line with a missing field fails} -body {
    versus::read $cases/short.csv
} -returnCodes error -match glob -result {*a line of 4 fields*}
test extracted-header {a file without signoff's header fails} -body {
    versus::read $cases/headless.csv
} -returnCodes error -match glob -result {*header*}

test extracted-corner {a grid point and a sample statistic name their corner} -body {
    list [versus::corner "ss_cold temp=-40 vdd=1.98"] [versus::corner "tt, sigma of 30 samples"] [versus::corner ff_hot]
} -result {ss_cold tt ff_hot}

test extracted-least-first {the least of a min row is taken, the least first} -body {
    versus::worst $rout [figures rout_p "tt temp=27 vdd=1.8" 120 rout_p "tt temp=125 vdd=1.62" 150]
} -result {tt 120}
test extracted-least-second {the least of a min row is taken, the least second} -body {
    versus::worst $rout [figures rout_p "tt temp=27 vdd=1.8" 150 rout_p "tt temp=125 vdd=1.62" 120]
} -result {tt 120}
test extracted-greatest {the greatest of a max row is taken, in both orders} -body {
    list [versus::worst $thd [figures thd_p tt -50 thd_p tt -45]] [versus::worst $thd [figures thd_p tt -45 thd_p tt -50]]
} -result {{tt -45} {tt -45}}
test extracted-band {a row with both limits takes the value nearest either, in both orders} -body {
    list [versus::worst $spread [figures gm_spread_p "tt temp=-40 vdd=1.98" 190 gm_spread_p "tt temp=125 vdd=1.62" 105]] \
        [versus::worst $spread [figures gm_spread_p "tt temp=125 vdd=1.62" 105 gm_spread_p "tt temp=-40 vdd=1.98" 190]]
} -result {{tt 105} {tt 105}}
test extracted-corners-apart {each corner keeps its own worst} -body {
    versus::worst $rout [figures rout_p tt 200 rout_p ss_cold 150 rout_p tt 180]
} -result {tt 180 ss_cold 150}

test extracted-table {a row 0.2 MOhm under its limit on the extracted netlist reads missed} -body {
    lindex [versus::table [list $rout] {tt} [figures rout_p tt 120] [figures rout_p tt 99.8]] end
} -result {| rout_p | tt | at least 100 MOhm | 120 | 99.8 | -16.8 | -0.2 (**missed**) |}
test extracted-table-met {a row just over its limit is met} -body {
    lindex [versus::table [list $thd] {tt} [figures thd_p tt -57] [figures thd_p tt -40.1]] end
} -result {| thd_p | tt | at most -40 dB | -57 | -40.1 | +29.6 | 0.1 |}
test extracted-table-over {a row 0.1 dB past its maximum reads missed} -body {
    lindex [versus::table [list $thd] {tt} [figures thd_p tt -57] [figures thd_p tt -39.9]] end
} -result {| thd_p | tt | at most -40 dB | -57 | -39.9 | +30.0 | -0.1 (**missed**) |}
test extracted-one-side {a corner that only one netlist has fails} -body {
    versus::table [list $rout] {tt ss_cold} [figures rout_p tt 120 rout_p ss_cold 130] [figures rout_p tt 120]
} -returnCodes error -match glob -result {*rout_p at ss_cold is on one netlist only*}

cleanupTests
