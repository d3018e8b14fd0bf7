package ifneeded ibcel 0.1 [list apply {{dir} {
    foreach part {template options family chain current_mode entry exit cell views} {
        source [file join $dir $part.tcl]
    }
    package provide ibcel 0.1
}} $dir]
