package ifneeded tiles 0.1 [list apply {{dir} {
    foreach part {core params reach mos ring pair units array mirror route} {
        source [file join $dir $part.tcl]
    }
    package provide tiles 0.1
}} $dir]
