# metal2 track
proc thetra::track {y x1 x2} {
    set half [expr {([rule via1.width] + 2 * [rule m2.via1end]) / 2.0}]
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# metal1 riser from a device edge down or up to a via1 on a track
proc thetra::riser {x from y} {
    set half [expr {[rule via1.width] / 2.0}]
    set end [expr {$half + [rule m1.via1end]}]
    if {$y < $from} {
        rect m1 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] $from
    } else {
        rect m1 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$y + $end}]
    }
    via 1 $x $y
}

# metal3 strap across tracks, with a via2 on each listed track
proc thetra::strap {x y1 y2 taps} {
    set half [expr {[rule via2.width] / 2.0 + [rule m3.via2]}]
    set short [expr {[rule m3.area] / (4 * $half) - ($y2 - $y1) / 2.0 - $half}]
    if {$short > 0} {
        set y1 [expr {$y1 - [ongrid [expr {$short + 0.005}]]}]
        set y2 [expr {$y2 + [ongrid [expr {$short + 0.005}]]}]
    }
    rect m3 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    foreach y $taps {
        via 2 $x $y 0
    }
}
