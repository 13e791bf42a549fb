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

namespace eval thetra {
    variable risers {}
    variable trunks {}
    variable blocks {}
}

# a net's pins joined by metal4 risers to one metal3 trunk at height y
# A pin is a net, a layer and a box, as thetra::place returns them; metal2
# pins take a via2 first, and a metal4 pin, such as a MiM top plate, takes
# its riser without a via3. Risers of two nets that would touch and trunks
# that would touch another net's trunk or run through a placed block are
# refused.
proc thetra::wire {net y pins} {
    variable risers
    variable trunks
    variable blocks
    set wide [expr {max([rule m4.width], [rule via3.width] + 2 * [rule m4.via3])}]
    set reach [expr {[rule via3.width] / 2.0 + [rule m4.via3]}]
    set trunkwidth [expr {max([rule m3.width], [rule via3.width] + 2 * [rule m3.via3end])}]
    set xs {}
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2
        set x [ongrid [expr {($x1 + $x2) / 2.0}]]
        set at [ongrid [expr {($y1 + $y2) / 2.0}]]
        switch -- $layer {
            m2 {
                via 2 $x $at
                set long [ongrid [expr {[rule m3.area] / $trunkwidth / 2.0 + 0.01}]]
                rect m3 [expr {$x - $trunkwidth / 2.0}] [expr {$at - $long}] [expr {$x + $trunkwidth / 2.0}] [expr {$at + $long}]
            }
            m3 - m4 {}
            default {error "pin $name of $net is on $layer, not metal2, metal3 or metal4"}
        }
        lappend xs $x
        if {abs($at - $y) < 1e-6} {
            if {$layer eq "m4"} {
                via 3 $x $y
            }
            continue
        }
        if {$layer ne "m4"} {
            via 3 $x $at
        }
        set low [expr {min($at, $y) - $reach}]
        set high [expr {max($at, $y) + $reach}]
        set landed 0
        foreach other $risers {
            lassign $other owner ox olow ohigh
            if {abs($ox - $x) >= $wide + [rule m4.space] - 1e-6 || $low >= $ohigh + [rule m4.space] || $olow >= $high + [rule m4.space]} continue
            if {$owner ne $net} {
                error [format "riser of %s at %g um from %g to %g um meets the riser of %s from %g to %g um" $net $x $low $high $owner $olow $ohigh]
            }

            # A riser of the same net beside this one takes it onto the trunk
            # through a metal4 bridge, since two vias there would stand too close.
            if {$y >= $olow && $y <= $ohigh} {
                rect m4 [expr {min($x, $ox) - $wide / 2.0}] [expr {$y - $reach}] [expr {max($x, $ox) + $wide / 2.0}] [expr {$y + $reach}]
                set landed 1
            }
        }
        if {!$landed} {
            via 3 $x $y
        }
        lappend risers [list $net $x $low $high]
        rect m4 [expr {$x - $wide / 2.0}] $low [expr {$x + $wide / 2.0}] $high
    }
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    set short [expr {[rule m3.area] / $trunkwidth - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - [ongrid [expr {$short / 2.0 + 0.01}]]}]
        set right [expr {$right + [ongrid [expr {$short / 2.0 + 0.01}]]}]
    }
    foreach other $trunks {
        lassign $other owner oy oleft oright
        if {$owner ne $net && abs($oy - $y) < $trunkwidth + [rule m3.space] - 1e-6 && $left < $oright + [rule m3.space] && $oleft < $right + [rule m3.space]} {
            error "trunk of $net at $y um meets the trunk of $owner"
        }
    }
    foreach block $blocks {
        lassign $block name b1 c1 b2 c2
        if {$c1 < $y + $trunkwidth && $y - $trunkwidth < $c2 && $left < $b2 && $b1 < $right} {
            error "trunk of $net at $y um runs through $name"
        }
    }
    lappend trunks [list $net $y $left $right]
    rect m3 $left [expr {$y - $trunkwidth / 2.0}] $right [expr {$y + $trunkwidth / 2.0}]
    return [list $left $right]
}

# trunk heights of a channel, the first a margin above its base
proc thetra::levels {base nets margin pitch} {
    set result {}
    set y [expr {$base + $margin}]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $pitch}]
    }
    return $result
}

# height of a channel, a margin below and above its trunks
proc thetra::span {nets margin pitch} {
    return [expr {2 * $margin + $pitch * ([llength $nets] - 1)}]
}
