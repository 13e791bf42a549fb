package ifneeded thetra 0.1 [list apply {{dir} {
    foreach file {rules leaf route rings row diffpair mirror bank tgate driver device pnparray mimarray cell} {
        source [file join $dir $file.tcl]
    }
    package provide thetra 0.1
}} $dir]
