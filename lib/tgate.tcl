# CMOS transmission gate with a half-size dummy on its b side
# The NMOS dummy takes off and the PMOS dummy takes on, so each dummy is
# clocked in antiphase to its device.
proc thetra::tgate {w l fingers} {
    variable grid
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "a switch needs an even number of fingers, not $fingers"
    }
    foreach device {nfet_01v8 pfet_01v8} {
        if {$w < [rule $device.wmin] - 1e-9} {
            error "a dummy of w = $w is under the kit's minimum width [rule $device.wmin]"
        }
        if {$l < [rule $device.lmin] - 1e-9} {
            error "a switch of l = $l is under the kit's minimum length [rule $device.lmin]"
        }
    }
    if {abs([ongrid $w] - $w) > 1e-9 || abs([ongrid $l] - $l) > 1e-9} {
        error "a switch of w = $w, l = $l is off the $grid um grid"
    }
    set dummies [expr {$fingers / 2}]
    set track 0.6
    set clear 0.6
    set cut [rule licon.width]
    set tw [tapwidth]
    set strip [expr {$cut + 2 * [rule licon.gate]}]
    set pitch [expr {$l + $strip}]

    # heights
    set level(na) [expr {$tw + $clear}]
    set level(nb) [expr {$level(na) + $track}]
    set yn [expr {$level(nb) + $clear}]
    set level(on) [expr {$yn + $w + [rule pcon.diff] + $cut + $clear}]
    set level(off) [expr {$level(on) + $track}]
    set yp [expr {$level(off) + $clear + $cut + [rule pcon.pdiff]}]
    set level(pb) [expr {$yp + $w + $clear}]
    set level(pa) [expr {$level(pb) + $track}]
    set top [expr {$level(pa) + $clear + $tw}]

    # columns
    # The PMOS dummy row sits further right than the NMOS one, so that the
    # two dummy gate risers, which cross both gate tracks, never share a column.
    set x0 0.0
    set xd [expr {$x0 + [rowwidth $l $fingers] + [rule diff.space]}]
    set shift [ongrid [expr {$dummies * $pitch + [rule via1.width] + [rule m1.space] + $grid}]]
    set right [expr {$xd + $shift + [rowwidth $l $dummies]}]
    set xa [expr {$x0 - 0.8}]
    set xb [expr {$right + 0.8}]
    set edge [expr {$xb + 1.0}]

    # rows
    set strips {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strips [expr {$index % 2 ? "b" : "a"}]
    }
    set nrows [list \
        [row nfet_01v8 $x0 $yn $w $l [lrepeat $fingers on] $strips top] \
        [row nfet_01v8 $xd $yn $w $l [lrepeat $dummies off] [lrepeat [expr {$dummies + 1}] b] top]]
    set prows [list \
        [row pfet_01v8 $x0 $yp $w $l [lrepeat $fingers off] $strips bottom] \
        [row pfet_01v8 [expr {$xd + $shift}] $yp $w $l [lrepeat $dummies on] [lrepeat [expr {$dummies + 1}] b] bottom]]

    # gate risers
    foreach placed [concat $nrows $prows] from {1 1 3 3} {
        set gates [dict get $placed gates]
        foreach gate $gates {
            lassign $gate x net head
            riser $x [lindex $head $from] $level($net)
        }
    }

    # source and drain risers
    foreach placed $nrows {
        foreach strip [dict get $placed strips] {
            lassign $strip x net
            riser $x $yn $level(n$net)
        }
    }
    foreach placed $prows {
        foreach strip [dict get $placed strips] {
            lassign $strip x net
            riser $x [expr {$yp + $w}] $level(p$net)
        }
    }

    # tracks and straps
    set first [lindex [dict get [lindex $nrows 0] strips] 0 0]
    set last [lindex [dict get [lindex $nrows 0] strips] end 0]
    foreach side {n p} {
        track $level(${side}a) [expr {$xa - 0.2}] [expr {$last + 0.3}]
        track $level(${side}b) [expr {$first + $pitch - 0.3}] [expr {$xb + 0.2}]
    }
    strap $xa $level(na) $level(pa) [list $level(na) $level(pa)]
    strap $xb $level(nb) $level(pb) [list $level(nb) $level(pb)]
    foreach net {on off} {
        track $level($net) [expr {$first - 0.3}] $edge
    }

    # taps and well
    set t1 [expr {$xa - 0.5}]
    set t2 [expr {$xb + 0.5}]
    tap ptap $t1 0 $t2 $tw
    tap ntap $t1 [expr {$top - $tw}] $t2 $top
    set margin [rule nwell.ntap]
    rect nwell [expr {$t1 - $margin}] [expr {$yp - [rule nwell.pdiff]}] [expr {$t2 + $margin}] [expr {$top + $margin}]

    # ports
    set middle [expr {($level(na) + $level(pa)) / 2.0}]
    foreach {net x} [list a $xa b $xb] {
        pin $net m3 [expr {$x - 0.165}] [expr {$middle - 0.3}] [expr {$x + 0.165}] [expr {$middle + 0.3}]
    }
    foreach net {on off} {
        pin $net m2 [expr {$edge - 0.6}] [expr {$level($net) - 0.16}] $edge [expr {$level($net) + 0.16}]
    }
    set inset [expr {[rule licon.tap] - [rule m1.mcon]}]
    set centre [expr {($t1 + $t2) / 2.0}]
    pin vss m1 [expr {$centre - 0.5}] $inset [expr {$centre + 0.5}] [expr {$tw - $inset}]
    pin vdd m1 [expr {$centre - 0.5}] [expr {$top - $tw + $inset}] [expr {$centre + 0.5}] [expr {$top - $inset}]
    return [list $t1 0 $edge $top]
}
