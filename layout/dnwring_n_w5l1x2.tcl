# an nfet_01v8 of two 5/1 fingers in its own p-well, inside a p-tap ring
# inside the deep n-well ring
thetra::build dnwring_n_w5l1x2 {
    set width [thetra::tapwidth]
    set well [expr {[thetra::rule dnwell.nwellout] + [thetra::rule dnwell.nwellin]}]
    set outer [expr {$width + 0.6 + $well}]
    set right [expr {2.0 + [thetra::rowwidth 1 2]}]
    set top [lindex [thetra::device nfet_01v8 5 1 2 1.0 0 [expr {$right + $outer + 1.5}]] 1]
    thetra::ptapring -$width -$width [expr {$right + $width}] [expr {$top + $width}] vpw
    thetra::dnwring -$outer -$outer [expr {$right + $outer}] [expr {$top + $outer}] vdnw
} build
