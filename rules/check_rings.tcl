#!/usr/bin/env tclsh
# Tap-ring check

source [file join [file dirname [info script]] rings.tcl]
source [file join [file dirname [info script]] report.tcl]

exit [report::run check-rings $argv rings::check "no pair, mirror, array or ring cell with a device found"]
