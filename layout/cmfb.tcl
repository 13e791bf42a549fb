# on and off pins of a switch, ready for thetra::wire
# The two tracks end side by side at the part's edge, one track apart, which
# is closer than two vias with their metal3 may stand. The off track is run
# on beyond the edge, so that its via stands a metal3 stub and a space
# further out than the via of on.
proc controls {instance} {
    global trunk
    lassign [dict get $instance box] x1 y1 x2 y2
    set on [lindex [thetra::pick $instance on] 0]
    lassign [lindex [thetra::pick $instance off] 0] net layer a1 b1 a2 b2
    set outward [expr {abs($a2 - $x2) < 1e-6 ? 1 : -1}]
    set x [expr {($a1 + $a2) / 2.0 + $outward * ($trunk + [thetra::rule m3.space])}]
    set y [expr {($b1 + $b2) / 2.0}]
    thetra::track $y [expr {min($a1, $x - 0.3)}] [expr {max($a2, $x + 0.3)}]
    return [dict create on $on off [list $net $layer [expr {$x - 0.3}] $b1 [expr {$x + 0.3}] $b2]]
}

thetra::build cmfb {
    set out build
    set margin 0.6
    set pitch 0.8
    set unit 11
    set inner 1.0

    # parts
    set driven [thetra::part tgate_w10l0p15x2 {thetra::tgate 10 0.15 2} $out]
    set summing [thetra::part tgate_w0p42l0p3x2 {thetra::tgate 0.42 0.3 2} $out]

    # channels
    set channel(bottom) {out vcm ph2_off ph2_on ph1_off ph1_on}
    set channel(top) {ph1_on ph1_off ph2_on ph2_off ibias}

    # spacings
    # The trunks next to the capacitors keep the capm spacing of unrelated
    # metal3, and so do the metal3 plates of neighbouring units.
    set trunk [expr {max([thetra::rule m3.width], [thetra::rule via3.width] + 2 * [thetra::rule m3.via3end])}]
    set clear [expr {[thetra::rule capm.m3space] + $trunk / 2.0}]
    set apart [expr {[thetra::rule capm.m3space] + [thetra::rule m3.capm]}]
    set step [expr {$unit + $apart}]
    set middle [expr {-$apart - $unit}]

    # floorplan
    # Side p lies left of the axis and side n is its mirror image. Bottom
    # plates face the driven-node switches below, top plates the summing-node
    # switches above.
    set y 0
    set level(bottom) [thetra::levels $y $channel(bottom) $margin $pitch]
    set y [expr {$y + [thetra::span $channel(bottom) $margin $pitch]}]

    set S1(p) [thetra::place tgate_w10l0p15x2 [expr {$middle - [thetra::width $driven]}] $y]
    set S2(p) [thetra::place tgate_w10l0p15x2 [expr {-$inner - [thetra::width $driven]}] $y h]
    set S2(n) [thetra::place tgate_w10l0p15x2 $inner $y]
    set S1(n) [thetra::place tgate_w10l0p15x2 [expr {-$middle}] $y h]
    set y [expr {$y + [thetra::height $driven] + $margin}]
    set lower $y

    # capacitors
    # Each side has two rows of two units, Cs in the outer place of the upper
    # row and the three units of Cc joined as one group in the others. Cs sits
    # high so that its top plate stays short, and its driven bottom plate
    # leaves on the outer side, where a riser passes the Cc unit under it.
    set y [expr {$y + $clear}]
    foreach side {p n} {
        set column [lindex [thetra::pick $S2($side) a] 0]
        set column [expr {([lindex $column 2] + [lindex $column 4]) / 2.0}]
        if {$side eq "p"} {
            set x [expr {-$apart / 2.0 - $unit - $step}]
            set outer $x
            set places {{0 0} {1 0} {1 1}}
            set edge left
        } else {
            set x [expr {$apart / 2.0}]
            set outer [expr {$x + $step}]
            set places {{0 0} {1 0} {0 1}}
            set edge right
        }
        lassign [thetra::mimgroup $x $y $unit $step $places cmc out$side $column] cc(top,$side) cc(bottom,$side)
        set column [lindex [thetra::pick $S1($side) b] 0]
        set column [expr {([lindex $column 2] + [lindex $column 4]) / 2.0}]
        lassign [thetra::mimplates $outer [expr {$y + $step}] $unit cs${side}_top cs${side}_bottom $column $edge] \
            cs(top,$side) cs(bottom,$side)
    }
    set y [expr {$y + $step + $unit + $clear}]
    set upper $y
    set y [expr {$y + $margin}]

    set T1(p) [thetra::place tgate_w0p42l0p3x2 [expr {$middle - [thetra::width $summing]}] $y]
    set T2(p) [thetra::place tgate_w0p42l0p3x2 [expr {-$inner - [thetra::width $summing]}] $y h]
    set T2(n) [thetra::place tgate_w0p42l0p3x2 $inner $y]
    set T1(n) [thetra::place tgate_w0p42l0p3x2 [expr {-$middle}] $y h]
    set y [expr {$y + [thetra::height $summing]}]
    set level(top) [thetra::levels $y $channel(top) $margin $pitch]
    set y [expr {$y + [thetra::span $channel(top) $margin $pitch]}]
    set roof $y

    # plates
    foreach side {p n} {
        set ends(out$side) [thetra::wire out$side [dict get $level(bottom) out] \
            [concat [thetra::pick $S2($side) a] [list $cc(bottom,$side)]]]
        set ends(cs${side}_bottom) [thetra::wire cs${side}_bottom $lower \
            [concat [thetra::pick $S1($side) b] [thetra::pick $S2($side) b] [list $cs(bottom,$side)]]]
        set ends(cs${side}_top) [thetra::wire cs${side}_top $upper \
            [concat [thetra::pick $T1($side) b] [thetra::pick $T2($side) b] [list $cs(top,$side)]]]
    }
    set ends(cmc) [thetra::wire cmc $upper [concat [thetra::pick $T2(p) a] [thetra::pick $T2(n) a] \
        [list $cc(top,p) $cc(top,n)]]]

    # references
    set ends(vcm) [thetra::wire vcm [dict get $level(bottom) vcm] [concat [thetra::pick $S1(p) a] [thetra::pick $S1(n) a]]]
    set ends(ibias) [thetra::wire ibias [dict get $level(top) ibias] [concat [thetra::pick $T1(p) a] [thetra::pick $T1(n) a]]]

    # clocks
    # Each phase's on and off have a trunk over the summing-node switches and
    # one under the driven-node switches, joined by a riser on each side
    # beyond the capacitors and the riser of Cs.
    set far 0
    foreach block $thetra::blocks {
        set far [expr {min($far, [lindex $block 1])}]
    }
    set riser [expr {([lindex $cs(bottom,p) 2] + [lindex $cs(bottom,p) 4]) / 2.0}]
    set far [expr {min($far - 1.0, $riser - $pitch)}]
    foreach instance [list $S1(p) $S2(p) $S2(n) $S1(n)] phase {1 2 2 1} {
        dict for {kind pin} [controls $instance] {
            dict lappend clocks(bottom) ph${phase}_$kind $pin
        }
    }
    foreach instance [list $T1(p) $T2(p) $T2(n) $T1(n)] phase {1 2 2 1} {
        dict for {kind pin} [controls $instance] {
            dict lappend clocks(top) ph${phase}_$kind $pin
        }
    }
    set x $far
    foreach net {ph1_on ph1_off ph2_on ph2_off} {
        set high [dict get $level(top) $net]
        set joints [list [list $net m3 $x $high $x $high] [list $net m3 [expr {-$x}] $high [expr {-$x}] $high]]
        thetra::wire $net $high [concat [dict get $clocks(top) $net] $joints]
        set ends($net) [thetra::wire $net [dict get $level(bottom) $net] [concat [dict get $clocks(bottom) $net] $joints]]
        set x [expr {$x - $pitch}]
    }

    # supplies
    # The tap strips of each row join on metal1 along the row. Columns beyond
    # the clock risers join the rows, vss on metal1 outside and vdd on metal2
    # inside, so that neither crosses the other's strips on its own layer.
    set columns(vdd) $x
    set columns(vss) [expr {$x - $pitch}]
    set half 0.25
    foreach row {bottom top} instance [list $S1(p) $T1(p)] {
        foreach net {vss vdd} {
            lassign [lindex [thetra::pick $instance $net] 0] name layer x1 y1 x2 y2
            set reach [expr {$columns($net) - $half}]
            thetra::rect m1 $reach $y1 [expr {-$reach}] $y2
            set strip($net,$row) [list $y1 $y2]
        }
    }
    foreach x [list $columns(vss) [expr {-$columns(vss)}]] {
        thetra::rect m1 [expr {$x - $half}] [lindex $strip(vss,bottom) 0] [expr {$x + $half}] [lindex $strip(vss,top) 1]
    }
    foreach x [list $columns(vdd) [expr {-$columns(vdd)}]] {
        set low [expr {([lindex $strip(vdd,bottom) 0] + [lindex $strip(vdd,bottom) 1]) / 2.0}]
        set high [expr {([lindex $strip(vdd,top) 0] + [lindex $strip(vdd,top) 1]) / 2.0}]
        thetra::via 1 $x $low 0
        thetra::via 1 $x $high 0
        thetra::rect m2 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    }

    # inner net names
    foreach {net y} [list csp_bottom $lower csn_bottom $lower csp_top $upper csn_top $upper] {
        set left [lindex $ends($net) 0]
        thetra::name $net m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    }

    # ports
    # The outputs are labelled at the outer ends of their trunks, every other
    # signal at the axis.
    set y [dict get $level(bottom) out]
    set left [lindex $ends(outp) 0]
    thetra::pin outp m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    set right [lindex $ends(outn) 1]
    thetra::pin outn m3 [expr {$right - 0.6}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach {net y} [list cmc $upper vcm [dict get $level(bottom) vcm] ibias [dict get $level(top) ibias] \
            ph1_on [dict get $level(bottom) ph1_on] ph1_off [dict get $level(bottom) ph1_off] \
            ph2_on [dict get $level(bottom) ph2_on] ph2_off [dict get $level(bottom) ph2_off]] {
        thetra::pin $net m3 -0.3 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    }
    foreach {net row} {vss bottom vdd top} {
        lassign $strip($net,$row) y1 y2
        thetra::pin $net m1 -0.5 $y1 0.5 $y2
    }
} build
