# Sweep build
package require tiles

# Build every cell of each sweep file named in SWEEPS
set failures 0
foreach file $env(SWEEPS) {
    set generator [file rootname [file tail $file]]
    source $file
    puts "sweep $generator: [llength $sweep] cells"
    foreach spec $sweep {
        if {[catch {tiles::$generator $spec} message]} {
            puts stderr "sweep $generator: [dict get $spec name]: $message"
            incr failures
        }
    }
}
if {$failures} {
    puts stderr "sweep: $failures cells failed"
    exit 1
}
exit 0
