# interleaving of one row
proc thetra::pattern {fingers row} {
    if {$fingers < 4 || $fingers % 4} {
        error "a pair row needs a multiple of four fingers, not $fingers"
    }
    set unit [expr {$row % 2 ? {B A A B} : {A B B A}}]
    return [concat {*}[lrepeat [expr {$fingers / 4}] $unit]]
}

# differential pair in two rows of two halves
# The halves read ABBA over BAAB on the left and BAAB over ABBA on the right,
# so each drain takes the end dummies of two half rows. Dummies have the
# pair's source on their outer strip and the rail on their gate. A tap column
# splits the halves, because Magic's latch-up rule reaches only about 7.5 um
# from a tap contact. The ring is an n-tap ring tied to the source for a p
# pair and a p-tap ring on the rail for an n pair.
proc thetra::diffpair {device w l fingers} {
    switch -- $device {
        nfet_01v8 {set rail vss; set ring ptap; set ringnet vss}
        pfet_01v8 {set rail vdd; set ring ntap; set ringnet s}
        default   {error "a pair is nfet_01v8 or pfet_01v8, not $device"}
    }
    if {$fingers % 2} {
        error "a pair needs an even number of fingers, not $fingers"
    }
    set half [expr {$fingers / 2}]
    set track 0.6
    set clear 0.6
    set gap [expr {$device eq "pfet_01v8" ? [rule pcon.pdiff] : [rule pcon.diff]}]
    set cut [rule licon.width]
    set tw [tapwidth]
    set x0 1.2

    # heights
    # The two gate channels take their tracks in opposite orders and each
    # drain has two tracks, so both sides of the pair see the same wiring.
    set low(rail) $clear
    set low(ga) [expr {$low(rail) + $track}]
    set low(gb) [expr {$low(ga) + $track}]
    set y2 [expr {$low(gb) + $clear + $cut + $gap}]
    set sd(db2) [expr {$y2 + $w + $clear}]
    set sd(da2) [expr {$sd(db2) + $track}]
    set sd(s) [expr {$sd(da2) + $track}]
    set sd(db) [expr {$sd(s) + $track}]
    set sd(da) [expr {$sd(db) + $track}]
    set y1 [expr {$sd(da) + $clear}]
    set high(ga) [expr {$y1 + $w + $gap + $cut + $clear}]
    set high(gb) [expr {$high(ga) + $track}]
    set high(rail) [expr {$high(gb) + $track}]
    set top [expr {$high(rail) + $clear}]

    # rows
    set rows {}
    set x $x0
    foreach column {0 1} {
        foreach {index y head} [list 0 $y1 top 1 $y2 bottom] {
            set pattern [pattern $half [expr {$index + $column}]]
            set gates [concat rail $pattern rail]
            set strips [concat s [stripnets $pattern s] s]
            lappend rows [list $index [row $device $x $y $w $l $gates $strips $head]]
        }
        set end [dict get [lindex $rows end 1] right]
        if {$column == 0} {
            set split [expr {$end + $x0}]
            set x [expr {$split + $tw + $x0}]
        }
    }
    set right [expr {$end + $x0}]

    # gate channels
    foreach entry $rows {
        lassign $entry index placed
        foreach gate [dict get $placed gates] {
            lassign $gate x net head
            set net [expr {$net eq "rail" ? "rail" : "g[string tolower $net]"}]
            if {$index == 0} {
                riser $x [lindex $head 1] $high($net)
            } else {
                riser $x [lindex $head 3] $low($net)
            }
        }
    }

    # source and drain channel
    # The upper row takes the upper drain track of its net and the lower row
    # the lower one, so risers from both rows never meet in one column.
    foreach entry $rows {
        lassign $entry index placed
        foreach strip [dict get $placed strips] {
            lassign $strip x net
            if {$index == 0} {
                riser $x $y1 $sd($net)
            } else {
                riser $x [expr {$y2 + $w}] $sd([expr {$net eq "s" ? "s" : "${net}2"}])
            }
        }
    }
    set jumper(da) [list 0.35 [expr {$right - 0.85}]]
    set jumper(db) [list 0.85 [expr {$right - 0.35}]]
    foreach net {da db} {
        foreach x $jumper($net) {
            riser $x $sd(${net}2) $sd($net)
            via 1 $x $sd(${net}2)
        }
    }

    # ring and tap column
    set r1 [expr {-$tw}]; set r2 [expr {$right + $tw}]
    set b1 [expr {-$tw}]; set b2 [expr {$top + $tw}]
    ${ring}ring $r1 $b1 $r2 $b2 {} [list $split]
    set leftring [expr {-$tw / 2.0}]
    set rightring [expr {$right + $tw / 2.0}]

    # ports
    # Gate straps sit on opposite sides, each beside a rail strap, so both
    # gates couple alike to the rail.
    # Drains and source leave on both sides, so a block can wire each drain
    # from its own side. The source pins stand 1.2 um in from the drain pins,
    # so that wires rising from them do not share a column.
    set outside [expr {$r2 + 4.2}]
    set inside [expr {$r1 - 4.2}]
    foreach net {da2 db2} {
        track $sd($net) 0.05 [expr {$right - 0.05}]
    }
    foreach net {da db s} {
        set in [expr {$net eq "s" ? 1.2 : 0}]
        track $sd($net) $inside $outside
        pin $net m2 [expr {$outside - 0.6 - $in}] [expr {$sd($net) - 0.16}] [expr {$outside - $in}] [expr {$sd($net) + 0.16}]
        pin $net m2 [expr {$inside + $in}] [expr {$sd($net) - 0.16}] [expr {$inside + 0.6 + $in}] [expr {$sd($net) + 0.16}]
    }
    if {$ringnet eq "s"} {
        via 1 $rightring $sd(s)
    }
    set straps [list ga [expr {$r1 - 0.8}] 0.05 [expr {$right - 0.05}] \
                     gb [expr {$r2 + 0.8}] 0.05 [expr {$right - 0.05}] \
                     rail [expr {$r1 - 1.6}] 0.05 [expr {$right - 0.05}] \
                     rail [expr {$r2 + 1.6}] 0.05 [expr {$right - 0.05}]]
    foreach {net x from to} $straps {
        foreach y [list $low($net) $high($net)] {
            track $y [expr {min($x - 0.2, $from)}] [expr {max($x + 0.2, $to)}]
        }
        strap $x $low($net) $high($net) [list $low($net) $high($net)]
    }
    if {$ringnet eq "vss"} {
        foreach y [list $low(rail) $high(rail)] {
            via 1 $leftring $y
            via 1 $rightring $y
        }
    }
    foreach {net x} [list ga [expr {$r1 - 0.8}] gb [expr {$r2 + 0.8}] $rail [expr {$r1 - 1.6}]] {
        pin $net m3 [expr {$x - 0.165}] [expr {$top / 2.0 - 0.3}] [expr {$x + 0.165}] [expr {$top / 2.0 + 0.3}]
    }
    return [list $inside $b1 $outside $b2]
}
