# Ring net check tests, run inside Magic

package require tcltest
namespace import tcltest::*
package require tiles
source [file join [file dirname [info script]] .. rules ring_nets.tcl]

set out [file join build tests ring_nets]
set cases [file join [file dirname [info script]] cases ring_nets]
file delete -force $out
file mkdir $out
tiles::output $out
set ringnets::scratch [file join $out scratch]

# Build a ring, change it with a body of Magic commands (coordinates in
# internal units of 5 nm), save it again, and judge it
proc changed {name tap body} {
    tiles::ring [list name $name tap $tap box {0 0 3 2}]
    load $name -silent
    uplevel #0 $body
    set here [pwd]
    cd $::out
    save $name
    cd $here
    lindex [ringnets::check [file join $::out $name.mag]] 0
}

test ringnets-p-clean {a clean p-tap ring passes} {
    changed p_clean p {}
} ok
test ringnets-n-clean {a clean n-tap ring passes} {
    changed n_clean n {}
} ok
# A p-tap ring cut in two stays one net through the substrate, as it is on
# silicon; its closure is the ring rule's to judge, not this check's.
test ringnets-cut {an n-tap ring cut through across its well is two nets and fails} {
    changed cut n {box values 200 -200 210 600; erase *; select clear}
} fail
test ringnets-device {a transistor drawn into the ring fails} {
    changed device p {
        box values 120 120 200 160; paint ndiff
        box values 150 100 160 180; paint poly
        select clear
    }
} fail
test ringnets-second-port {a second port fails} {
    changed second_port n {
        box values 290 -30 300 -20; label c2 c metal1; select area label; port make 2
        select clear
    }
} fail
test ringnets-missing {a missing layout is an error} -body {
    ringnets::check [file join $out no_such_ring.mag]
} -returnCodes error -match glob -result {*is missing}
test ringnets-garbled {an unparsed .ext line is an error} -body {
    ringnets::judge garbled [file join $cases garbled.ext.txt]
} -returnCodes error -match glob -result {*unparsed line*}
test ringnets-not-ext {a file that is no extraction is an error} -body {
    ringnets::judge not_ext [file join $cases not_ext.ext.txt]
} -returnCodes error -match glob -result {*}

cleanupTests
