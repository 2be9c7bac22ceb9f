# Run one test file inside Magic: TEST_FILE names it. Used by tests/run.tcl.
set argv {}
set argc 0
if {[catch {source $env(TEST_FILE)} message]} {
    puts stderr "in_magic: $env(TEST_FILE): $message"
    exit 1
}
exit 0
