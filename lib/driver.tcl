# switch driver of two inverters, off the complement of in and on its copy
# Each inverter is one NMOS and one PMOS finger on a single gate, whose two
# heads meet in one poly contact between the rows. A strip beside a head
# cannot leave on metal1 past the head, so each output joins its NMOS and
# PMOS strips on a metal1 bar beyond the head, and the bar of off runs on to
# the head of the second gate.
proc thetra::driver {wn wp l} {
    variable grid
    foreach device {nfet_01v8 pfet_01v8} w [list $wn $wp] {
        if {$w < [rule $device.wmin] - 1e-9} {
            error "a driver's $device of w = $w is under the kit's minimum width [rule $device.wmin]"
        }
        if {abs([ongrid $w] - $w) > 1e-9} {
            error "a driver's $device of w = $w is off the $grid um grid"
        }
    }
    foreach device {nfet_01v8 pfet_01v8} {
        if {$l < [rule $device.lmin] - 1e-9} {
            error "a driver of l = $l is under the kit's minimum length [rule $device.lmin]"
        }
    }
    if {abs([ongrid $l] - $l) > 1e-9} {
        error "a driver of l = $l is off the $grid um grid"
    }
    set cut [rule licon.width]
    set tw [tapwidth]
    set strip [expr {$cut + 2 * [rule licon.gate]}]
    set reach [expr {$cut / 2.0 + [rule m1.mcon]}]
    set head [dict get [headspan $l] metal]
    set barwidth [rule m1.width]
    set space [rule m1.space]

    # heights
    # The PMOS row sits where its gate head falls on the NMOS head.
    set apart [expr {max([rule diff.space], [rule poly.endcap] + [rule poly.diff])}]
    set yn [expr {$tw + $apart}]
    set c1 [expr {$yn + $wn + [rule pcon.diff]}]
    set c2 [expr {$c1 + $cut}]
    set yh [expr {($c1 + $c2) / 2.0}]
    set yp [expr {$c2 + [rule pcon.pdiff]}]
    set top [expr {$yp + $wp + $apart + $tw}]

    # columns
    set x0 0.0
    set gate(1) [expr {$x0 + $strip + $l / 2.0}]
    set out(1) [expr {$gate(1) + $l / 2.0 + $strip / 2.0}]
    set bar(1) [expr {$gate(1) + $head + $space}]
    set x1 [ongrid [expr {max($x0 + [rowwidth $l 1] + [rule diff.space], $bar(1) + $barwidth + $space + $reach - $strip / 2.0)}]]
    set gate(2) [expr {$x1 + $strip + $l / 2.0}]
    set out(2) [expr {$gate(2) + $l / 2.0 + $strip / 2.0}]
    set bar(2) [expr {$gate(2) + $head + $space}]
    set left [expr {$x0 - 0.3}]
    set right [expr {$bar(2) + $barwidth + 0.3}]

    # rows
    foreach x [list $x0 $x1] net {in off} output {off on} {
        set nrow [row nfet_01v8 $x $yn $wn $l [list $net] [list vss $output] top]
        set prow [row pfet_01v8 $x $yp $wp $l [list $net] [list vdd $output] bottom]
        set rail [lindex [dict get $nrow strips] 0 0]
        rect m1 [expr {$rail - $reach}] [expr {$tw / 2.0}] [expr {$rail + $reach}] [expr {$yn + $wn / 2.0}]
        rect m1 [expr {$rail - $reach}] [expr {$yp + $wp / 2.0}] [expr {$rail + $reach}] [expr {$top - $tw / 2.0}]
    }

    # output bars
    foreach index {1 2} {
        set x $bar($index)
        rect m1 $x $yn [expr {$x + $barwidth}] [expr {$yp + $wp}]
        rect m1 [expr {$out($index) - $reach}] $yn [expr {$x + $barwidth}] [expr {$yn + $wn}]
        rect m1 [expr {$out($index) - $reach}] $yp [expr {$x + $barwidth}] [expr {$yp + $wp}]
    }
    set mcon [rule m1.mcon]
    rect m1 $bar(1) [expr {$c1 - $mcon}] $gate(2) [expr {$c2 + $mcon}]

    # tracks
    # The input lands beside its head, over the rail strip, where the via's
    # metal1 keeps the spacing to the strips above and below it.
    set xin [expr {$x0 + $strip / 2.0}]
    rect m1 $xin [expr {$c1 - $mcon}] $gate(1) [expr {$c2 + $mcon}]
    via 1 $xin $yh 0
    set level(in) $yh
    set level(off) [expr {$yn + $wn / 2.0}]
    set level(on) [expr {$yp + $wp / 2.0}]
    set land(off) [ongrid [expr {($out(1) - $reach + $bar(1) + $barwidth) / 2.0}]]
    set land(on) [ongrid [expr {($out(2) - $reach + $bar(2) + $barwidth) / 2.0}]]
    foreach net {off on} {
        via 1 $land($net) $level($net)
        track $level($net) [expr {$land($net) - [rule via1.width] / 2.0}] $right
    }
    track $level(in) $left [expr {$xin + [rule via1.width] / 2.0}]

    # taps and well
    tap ptap $left 0 $right $tw
    tap ntap $left [expr {$top - $tw}] $right $top
    set margin [rule nwell.ntap]
    rect nwell [expr {$left - $margin}] [expr {$yp - [rule nwell.pdiff]}] [expr {$right + $margin}] [expr {$top + $margin}]

    # ports
    set half [expr {([rule via1.width] + 2 * [rule m2.via1end]) / 2.0}]
    pin in m2 $left [expr {$level(in) - $half}] [expr {$left + 0.6}] [expr {$level(in) + $half}]
    foreach net {off on} {
        pin $net m2 [expr {$right - 0.6}] [expr {$level($net) - $half}] $right [expr {$level($net) + $half}]
    }
    set inset [expr {[rule licon.tap] - $mcon}]
    set centre [expr {($left + $right) / 2.0}]
    pin vss m1 [expr {$centre - 0.5}] $inset [expr {$centre + 0.5}] [expr {$tw - $inset}]
    pin vdd m1 [expr {$centre - 0.5}] [expr {$top - $tw + $inset}] [expr {$centre + 0.5}] [expr {$top - $inset}]
    return [list $left 0 $right $top]
}
