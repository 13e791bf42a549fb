# pin farthest to one side
proc outer {instance net side} {
    set sorted [lsort -real -index 2 [thetra::pick $instance $net]]
    return [lindex $sorted [expr {$side eq "left" ? 0 : "end"}]]
}

# track pin moved along its track
proc along {pin x} {
    lassign $pin net layer x1 y1 x2 y2
    return [list $net $layer [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2]
}


# a part on both sides, ring edges facing the axis
# Side a is the part mirrored, so the ring's left edge faces the axis on both
# sides.
proc sides {cell part edge y} {
    lassign [dict get $part box] b1 c1 b2 c2
    lassign [dict get $part result ring] r1 s1 r2 s2
    return [dict create \
        a [thetra::place $cell [expr {-$edge - $b2 + $r1}] $y h] \
        b [thetra::place $cell [expr {$edge - $r1 + $b1}] $y]]
}

# a part on both sides, box edges facing the axis
proc beside {cell part edge y} {
    return [dict create \
        a [thetra::place $cell [expr {-$edge - [thetra::width $part]}] $y] \
        b [thetra::place $cell $edge $y h]]
}

thetra::build comparator {
    set out build
    set margin 0.6
    set pitch 0.8
    set gap 1.0

    # parts
    # The latch banks carry side a's names, and side b is the same cell
    # mirrored. Both banks list their straps in one order, so the nmos and
    # pmos straps of a net share a column.
    set pair [thetra::part diffpair_n_w5l1x8 {thetra::diffpair nfet_01v8 5 1 8} $out]
    set half {vss latch 0.5 tail}
    set tail [thetra::part bank_n_w5l0p5x8 {
        thetra::bank nfet_01v8 [list [list 5 [thetra::chain {*}[lrepeat 4 $half [thetra::flip $half]]]]]
    } $out]
    set reset [thetra::part bank_p_w1l0p5x1 {
        thetra::bank pfet_01v8 {{1 {vdd latch 0.5 tail}}}
    } $out]
    set nmos [thetra::part bank_n_w2l0p5x2_w1l0p5x3 {
        thetra::bank nfet_01v8 [list \
            [list 2 [thetra::chain {da lb 0.5 la} {la lb 0.5 da}]] \
            [list 1 [thetra::chain {ia la 0.5 vss} {vss ia 0.5 outn} {outn outp 0.5 vss}]]] \
            -sides {la left outp right} -order {la lb vss da ia outn outp}
    } $out]
    set pmos [thetra::part bank_p_w2l0p5x2_w1l0p5x2_w1l0p5x3 {
        thetra::bank pfet_01v8 [list \
            [list 2 [thetra::chain {vdd lb 0.5 la} {la lb 0.5 vdd}]] \
            [list 1 [thetra::chain {la latch 0.5 vdd} {vdd latch 0.5 da}]] \
            [list 1 [thetra::chain {ia la 0.5 vdd} {vdd ia 0.5 yb} {yb outp 0.5 outn}]]] \
            -sides {la left outp right latch right} -order {la lb vdd da ia outn outp latch yb}
    } $out]

    # channels
    set channel(drain) {below da cross vss tail}
    set channel(latch) {below la lb above}
    set channel(top) {latch vdd outn outp above}

    # row of the pairs
    # The reference pair is the signal pair mirrored with its roles exchanged:
    # its ga is on refp and its da side on db. Each drain thus takes the da
    # side of one pair and the db side of the other, which cancels the 0.8 fF
    # by which the pair's own tracks couple its db more than its da to the
    # source.
    set y 0
    set S [thetra::place diffpair_n_w5l1x8 [expr {-$gap / 2.0 - [thetra::width $pair]}] $y]
    set R [thetra::place diffpair_n_w5l1x8 [expr {$gap / 2.0}] $y h]
    set y [expr {$y + [thetra::height $pair]}]
    set level(drain) [thetra::levels $y $channel(drain) $margin $pitch]
    set y [expr {$y + [thetra::span $channel(drain) $margin $pitch]}]

    # row of nmos banks and tail halves
    set edge 2.2
    set N [sides bank_n_w2l0p5x2_w1l0p5x3 $nmos $edge $y]
    set T [beside bank_n_w5l0p5x8 $tail [expr {[lindex [dict get $N b box] 2] + $gap}] $y]
    set y [expr {$y + max([thetra::height $nmos], [thetra::height $tail])}]
    set level(latch) [thetra::levels $y $channel(latch) $margin $pitch]
    set y [expr {$y + [thetra::span $channel(latch) $margin $pitch]}]

    # row of pmos banks and tail resets
    set P [sides bank_p_w2l0p5x2_w1l0p5x2_w1l0p5x3 $pmos $edge $y]
    set C [beside bank_p_w1l0p5x1 $reset [expr {[lindex [dict get $P b box] 2] + $gap}] $y]
    set y [expr {$y + max([thetra::height $pmos], [thetra::height $reset])}]
    set level(top) [thetra::levels $y $channel(top) $margin $pitch]

    # drains
    # Each drain leaves from the outer da pin of its own side's pair. At the
    # inner ends da joins the signal pair's da track to the reference pair's
    # db track, and db the other two, 0.8 and 1.6 um in from the track ends,
    # clear of the rail straps.
    set ends {}
    foreach side {a b} net {da db} instance [list $S $R] end {left right} {
        dict set ends $net [thetra::wire $net [dict get $level(drain) da] [concat \
            [list [outer $instance da $end]] [thetra::pick [dict get $N $side] da] [thetra::pick [dict get $P $side] da]]]
    }
    set inner [expr {$gap / 2.0}]
    set low [dict get $level(drain) da]
    set high [dict get $level(drain) cross]
    set places [list [expr {-$inner - 1.6}] [expr {$inner + 0.8}]]
    thetra::wire da $low [list [along [outer $S da right] [lindex $places 0]] [along [outer $R db left] [lindex $places 1]]]
    thetra::wire db $high [list \
        [along [outer $S db right] [expr {-$inner - 0.8}]] [along [outer $R da left] [expr {$inner + 1.6}]]]

    # The risers of da at the crossover run on to the height of db's trunk,
    # so that both nets have risers of one length there.
    set wide [expr {max([thetra::rule m4.width], [thetra::rule via3.width] + 2 * [thetra::rule m4.via3])}]
    set reach [expr {[thetra::rule via3.width] / 2.0 + [thetra::rule m4.via3]}]
    foreach x $places {
        thetra::rect m4 [expr {$x - $wide / 2.0}] $low [expr {$x + $wide / 2.0}] [expr {$high + $reach}]
    }

    # latch nodes
    # Each has two risers from the nmos row and two from the pmos row, so
    # both have risers of one total length.
    set other {la lb lb la outn outp outp outn}
    foreach net {la lb} {
        set there [dict get $other $net]
        dict set ends $net [thetra::wire $net [dict get $level(latch) $net] [concat \
            [thetra::pick [dict get $N a] $net] [thetra::pick [dict get $P a] $net] \
            [thetra::pick [dict get $N b] $there] [thetra::pick [dict get $P b] $there]]]
    }

    # buffer and set-reset outputs
    foreach side {a b} net {ia ib} {
        dict set ends $net [thetra::wire $net [dict get $level(latch) la] [concat \
            [thetra::pick [dict get $N $side] ia] [thetra::pick [dict get $P $side] ia]]]
    }
    foreach net {outn outp} {
        set there [dict get $other $net]
        dict set ends $net [thetra::wire $net [dict get $level(top) $net] [concat \
            [thetra::pick [dict get $N a] $net] [thetra::pick [dict get $P a] $net] \
            [thetra::pick [dict get $N b] $there] [thetra::pick [dict get $P b] $there]]]
    }

    # tail and latch
    dict set ends tail [thetra::wire tail [dict get $level(drain) tail] [concat \
        [list [outer $S s left] [outer $R s right]] \
        [thetra::pick [dict get $T a] tail] [thetra::pick [dict get $T b] tail] [thetra::pick [dict get $C a] tail] [thetra::pick [dict get $C b] tail]]]
    dict set ends latch [thetra::wire latch [dict get $level(top) latch] [concat \
        [thetra::pick [dict get $T a] latch] [thetra::pick [dict get $T b] latch] [thetra::pick [dict get $C a] latch] [thetra::pick [dict get $C b] latch] \
        [thetra::pick [dict get $P a] latch] [thetra::pick [dict get $P b] latch]]]

    # supplies and shields
    # A riser that passes a trunk of its own net on the way to a higher one
    # takes no via there, so each lower trunk is wired first.
    thetra::wire vss [dict get $level(drain) below] [list [outer $S vss left] [outer $R vss right]]
    dict set ends vss [thetra::wire vss [dict get $level(drain) vss] [concat \
        [list [outer $S vss left] [outer $R vss right]] \
        [thetra::pick [dict get $T a] vss] [thetra::pick [dict get $T b] vss] [thetra::pick [dict get $N a] vss] [thetra::pick [dict get $N b] vss]]]
    foreach y [list [dict get $level(latch) below] [dict get $level(latch) above]] {
        thetra::wire vss $y [concat [thetra::pick [dict get $N a] vss] [thetra::pick [dict get $N b] vss]]
    }
    set feeds [concat [thetra::pick [dict get $P a] vdd] [thetra::pick [dict get $P b] vdd] [thetra::pick [dict get $C a] vdd] [thetra::pick [dict get $C b] vdd]]
    dict set ends vdd [thetra::wire vdd [dict get $level(top) vdd] $feeds]
    thetra::wire vdd [dict get $level(top) above] $feeds

    # inner net names
    foreach {net row at} {da drain da db drain da tail drain tail la latch la lb latch lb ia latch la ib latch la} {
        set y [dict get $level($row) $at]
        set left [lindex [dict get $ends $net] 0]
        thetra::name $net m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    }

    # ports
    # The inputs are labelled on the gate straps of the pairs.
    foreach {net instance gate} [list inp $S ga inn $S gb refp $R ga refn $R gb] {
        thetra::pin $net m3 {*}[lrange [lindex [thetra::pick $instance $gate] 0] 2 5]
    }
    foreach {net row} {latch top outp top outn top vdd top vss drain} {
        set y [dict get $level($row) $net]
        set left [lindex [dict get $ends $net] 0]
        thetra::pin $net m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    }
} build
