# Bench figures for signoff

namespace eval print {}

# Print the figures that command finds in a file of the run's folder, or
# stop the run
proc print::figures {tool file command format} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "$tool: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {{*}$command [file join $env(SIGNOFF_DIR) $file]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = $format" $name $value]
    }
}
