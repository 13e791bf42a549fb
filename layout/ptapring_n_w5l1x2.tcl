# an nfet_01v8 of two 5/1 fingers inside a p-tap ring on vss
thetra::build ptapring_n_w5l1x2 {
    set width [thetra::tapwidth]
    set right [expr {2.0 + [thetra::rowwidth 1 2]}]
    set top [lindex [thetra::device nfet_01v8 5 1 2 1.0 0 [expr {$right + $width + 1.5}]] 1]
    thetra::ptapring -$width -$width [expr {$right + $width}] [expr {$top + $width}] vss
} build
