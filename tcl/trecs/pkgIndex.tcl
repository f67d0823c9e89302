package ifneeded trecs 0.1 [list apply {{dir} {
    foreach file {library.tcl} {
        source [file join $dir $file]
    }
    package provide trecs 0.1
}} $dir]
