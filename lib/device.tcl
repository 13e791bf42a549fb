# single device in a row of shared strips, wired to metal2 tracks
# Sources sit on the outer strips. Source and drain tracks lie below the row
# and the gate track above it; all three leave on the right to the given edge.
proc thetra::device {device w l fingers x0 y0 edge} {
    if {$fingers % 2} {
        error "a device needs an even number of fingers, not $fingers"
    }
    set track 0.6
    set clear 0.6
    set gap [expr {$device eq "pfet_01v8" ? [rule pcon.pdiff] : [rule pcon.diff]}]
    set level(s) [expr {$y0 + $clear}]
    set level(d) [expr {$level(s) + $track}]
    set y [expr {$level(d) + $clear}]
    set level(g) [expr {$y + $w + $gap + [rule licon.width] + $clear}]

    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips [expr {$index % 2 ? "d" : "s"}]
    }
    set placed [row $device $x0 $y $w $l [lrepeat $fingers g] $strips top]
    foreach strip [dict get $placed strips] {
        lassign $strip x net
        riser $x $y $level($net)
    }
    foreach gate [dict get $placed gates] {
        lassign $gate x net head
        riser $x [lindex $head 1] $level(g)
    }
    set first [lindex [dict get $placed strips] 0 0]
    foreach net {s d g} {
        track $level($net) [expr {$first - 0.3}] $edge
        pin $net m2 [expr {$edge - 0.6}] [expr {$level($net) - 0.16}] $edge [expr {$level($net) + 0.16}]
    }
    return [list [dict get $placed right] [expr {$level(g) + $clear}]]
}
