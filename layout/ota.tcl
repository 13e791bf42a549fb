# sizes from the sizing, one source for schematic and layout
set sizes {}
set fd [open design/ota_sizes.txt]
foreach line [split [read $fd] \n] {
    if {[regexp {^(\S+) (nfet|pfet) (\S+) (\S+) (\d+)$} $line -> name type w l fingers]} {
        dict set sizes $name [dict create type $type w $w l $l fingers $fingers]
    }
}
close $fd
proc size {name key} {
    global sizes
    if {![dict exists $sizes $name]} {
        error "design/ota_sizes.txt has no $name"
    }
    return [dict get $sizes $name $key]
}
proc pair {chain} {
    return [pairs $chain 1]
}
proc pairs {chain count} {
    return [thetra::chain {*}[lrepeat $count $chain [thetra::flip $chain]]]
}

thetra::build ota {
    set out build
    set gap 2.0

    # folding sinks and bias chains
    # Each side's chains pair off on shared drains, with one chain of each side
    # and the two bias chains left over, so each of the four rows holds one
    # lone chain at an end and three pairs. Rows three and four are rows two
    # and one turned about the array centre with the sides exchanged. The
    # folding nodes' tracks lie on either side of the vss track, so that both
    # see alike neighbours.
    set w [size XSA1 w]
    set upper [size XSA1 l]
    set lower [size XSA2 l]
    foreach name {XSA2 XKA1 XKA2 XBN1 XBN2 XBM1 XBM2} {
        if {[size $name w] != $w} {error "$name is not $w um wide like the other sink chains"}
    }
    set side [expr {[size XSA1 fingers] + [size XKA1 fingers]}]
    if {$side != 13 || [size XKA1 fingers] != 2 || [size XBN1 fingers] != 1 || [size XBM1 fingers] != 1} {
        error "the sink rows hold 13 chains a side, 2 of them on cmc, and one chain each of XBN and XBM"
    }
    set sa [list vss ibias $lower sa ibias $upper xa]
    set sb [list vss ibias $lower sb ibias $upper xb]
    set ka [list vss cmc $lower ka cmc $upper xa]
    set kb [list vss cmc $lower kb cmc $upper xb]
    set bn [list vss ibias $lower bn ibias $upper ibias]
    set bm [list vss ibias $lower bm ibias $upper vbp]
    set rows [list \
        [list $w [thetra::chain [thetra::flip $bn] [pair $sa] [pair $sb] [pair $sa]]] \
        [list $w [thetra::chain [thetra::flip $sa] [pair $sb] [pair $ka] [pair $sb]]] \
        [list $w [thetra::chain [pair $sa] [pair $kb] [pair $sa] $sb]] \
        [list $w [thetra::chain [pair $sb] [pair $sa] [pair $sb] $bm]]]
    set sinks [thetra::part bank_n_w5l20u4_1x1x2x2x11x11 {
        thetra::bank nfet_01v8 $rows -sides {xa left sa left ka left bn left cmc left} \
            -tracks {bn bm ibias sa ka xa vss xb kb sb vbp}
    } $out]

    # tail, upper sources and the vbp diode
    # The upper sources and the diode share the first row, and the tail
    # fingers fill the two rows above it. The tail may take its own width.
    set w [size XUA w]
    set l [size XUA l]
    foreach name {XUB XBP} {
        if {[size $name w] != $w || [size $name l] != $l} {error "$name is not $w/$l um like XUA"}
    }
    if {[size XUA fingers] != 4 || [size XUB fingers] != 4 || [size XBP fingers] != 1 || [size XTAIL fingers] != 18} {
        error "the source rows hold 4 fingers of each upper source, one vbp diode and 18 tail fingers"
    }
    set ua [list vdd vbp $l ya]
    set ub [list vdd vbp $l yb]
    set bp [list vdd vbp $l vbp]
    set tail [list vdd vbp [size XTAIL l] s]
    set rows [list \
        [list $w [thetra::chain [thetra::flip $bp] [pair $ua] [pair $ub] [pair $ub] [pair $ua]]] \
        [list [size XTAIL w] [pairs $tail 5]] \
        [list [size XTAIL w] [pairs $tail 4]]]
    set sources [thetra::part bank_p_w5l4_1x4x4x18 {
        thetra::bank pfet_01v8 $rows -sides {ya left vbp left}
    } $out]

    # input pair
    set pairpart [thetra::part diffpair_p_w[size XPA w]l[size XPA l]x[size XPA fingers] {
        thetra::diffpair pfet_01v8 [size XPA w] [size XPA l] [size XPA fingers]
    } $out]

    # cascodes, one cell for each side
    set ncascode [thetra::part bank_n_w5l0p5x2 {
        thetra::bank nfet_01v8 [list [list [size XCA w] [pairs [list s g [size XCA l] d] [expr {[size XCA fingers] / 2}]]]]
    } $out]
    set pcascode [thetra::part bank_p_w5l0p5x6 {
        thetra::bank pfet_01v8 [list [list [size XQA w] [pairs [list s g [size XQA l] d] [expr {[size XQA fingers] / 2}]]]]
    } $out]

    # boosters of the nmos cascodes
    set boostnp [thetra::part bank_p_boostn {
        thetra::bank pfet_01v8 [list \
            [list [size ota_boostn.XT w] [pairs [list vdd vbp [size ota_boostn.XT l] t] [expr {[size ota_boostn.XT fingers] / 2}]]] \
            [list [size ota_boostn.XMR w] [thetra::chain [list dr dr [size ota_boostn.XMR l] vdd] [list vdd dr [size ota_boostn.XMI l] out]]]] \
            -order {dr out} -sides {dr right}
    } $out]
    set boostnpair [thetra::part bank_p_boostn_pair {
        thetra::bank pfet_01v8 [list [list [size ota_boostn.XR w] \
            [thetra::chain [list fr ref [size ota_boostn.XR l] t] [list t in [size ota_boostn.XI l] fi]]]] \
            -body t -gate vdd
    } $out]
    set boostnn [thetra::part bank_n_boostn {
        thetra::bank nfet_01v8 [list \
            [list [size ota_boostn.XSR w] [thetra::chain \
                {*}[lrepeat [expr {[size ota_boostn.XSR fingers] / 2}] [list vss vbn [size ota_boostn.XSR l] fr] [list fr vbn [size ota_boostn.XSR l] vss]] \
                {*}[lrepeat [expr {[size ota_boostn.XSI fingers] / 2}] [list vss vbn [size ota_boostn.XSI l] fi] [list fi vbn [size ota_boostn.XSI l] vss]]]] \
            [list [size ota_boostn.XCR w] [list fr vcn [size ota_boostn.XCR l] dr]] \
            [list [size ota_boostn.XCI w] [list fi vcn [size ota_boostn.XCI l] out]] \
            [list [size ota_boostn.XCC w] [list vss out [size ota_boostn.XCC l] vss]]] \
            -order {dr out fr fi}
    } $out]

    # boosters of the pmos cascodes
    set boostpn [thetra::part bank_n_boostp {
        thetra::bank nfet_01v8 [list \
            [list [size ota_boostp.XT w] [list vss vbn [size ota_boostp.XT l] t]] \
            [list [size ota_boostp.XR w] [thetra::chain [list fr ref [size ota_boostp.XR l] t] [list t in [size ota_boostp.XI l] fi]]] \
            [list [size ota_boostp.XMR w] [thetra::chain [list dr dr [size ota_boostp.XMR l] vss] [list vss dr [size ota_boostp.XMI l] out]]]] \
            -order {fr fi dr out} -sides {dr right}
    } $out]
    set boostpp [thetra::part bank_p_boostp {
        thetra::bank pfet_01v8 [list \
            [list [size ota_boostp.XSR w] [thetra::chain [list fr vbp [size ota_boostp.XSR l] vdd] [list vdd vbp [size ota_boostp.XSI l] fi]]] \
            [list [size ota_boostp.XCR w] [list fr vcp [size ota_boostp.XCR l] dr]] \
            [list [size ota_boostp.XCI w] [list fi vcp [size ota_boostp.XCI l] out]] \
            [list [size ota_boostp.XCC w] [list vdd out [size ota_boostp.XCC l] vdd]]] \
            -order {fr fi dr out}
    } $out]

    # bias lines and folding node references
    set biasn [thetra::part bank_n_bias {
        thetra::bank nfet_01v8 [list \
            [list [size XND w] [thetra::chain [list vbn vbn [size XND l] vss] [list vss vbn [size XRNT l] refn]]] \
            [list [size XRPS w] [list vss vbn [size XRPS l] rp]] \
            [list [size XRND w] [list vss rn [size XRND l] rn]] \
            [list [size XRNF w] [pairs [list refn rn [size XRNF l] vdd] [expr {[size XRNF fingers] / 2}]]]]
    } $out]
    set biasp [thetra::part bank_p_bias {
        thetra::bank pfet_01v8 [list \
            [list [size XNS w] [thetra::chain [list vbn vbp [size XNS l] vdd] [list vdd vbp [size XRNS l] rn]]] \
            [list [size XRPT w] [list vdd vbp [size XRPT l] refp]] \
            [list [size XRPD w] [pairs [list vdd rp [size XRPD l] rp] [expr {[size XRPD fingers] / 2}]]]]
    } $out]
    set follower [thetra::part bank_p_refp {
        thetra::bank pfet_01v8 [list [list [size XRPF w] [pairs [list refp rp [size XRPF l] vss] [expr {[size XRPF fingers] / 2}]]]] \
            -body refp -gate vdd
    } $out]


    # floorplan
    # Rows from vss up: sinks, then pair with nmos cascodes and their
    # boosters, then sources with pmos cascodes and their boosters, then bias.
    # Side b is side a mirrored about x = 0. Channels between the rows hold
    # the metal3 trunks.
    set channel(1) {xa xb gna gnb ibias cmc vss}
    set channel(2) {inp inn s outn outp vbn rn refn vbp vdd}
    set channel(3) {ya yb gpa gpb vdd refp rp vss}
    set channel(booster) {fr fi dr t}
    set gap 2.0
    proc height {nets} {return [expr {2.0 + 0.8 * [llength $nets]}]}
    proc levels {base nets} {
        set result {}
        set y [expr {$base + 1.4}]
        foreach net $nets {
            dict set result $net $y
            set y [expr {$y + 0.8}]
        }
        return $result
    }
    proc gather {net instances} {
        set found {}
        foreach instance $instances {
            lappend found {*}[thetra::pick $instance $net]
        }
        return $found
    }

    # a supply's trunks in two channels, joined by a riser at x
    # Returns the ends of both trunks.
    proc supply {net x low high lower upper} {
        set joint [list $net m3 $x $low $x $low]
        return [list [thetra::wire $net $low [concat [gather $net $lower] [list $joint]]] \
                     [thetra::wire $net $high [concat [list $joint] [gather $net $upper]]]]
    }

    # a column of banks on both sides, rings' inner edges at edge from the axis
    # Side a is placed as built and side b mirrored. Each name gets the
    # placed instances by side. Returns the edge for the next column out.
    proc column {names cells parts edge heights} {
        global gap
        set reach 0
        foreach part $parts {
            lassign [dict get $part box] b1 c1 b2 c2
            lassign [dict get $part result ring] r1 s1 r2 s2
            set reach [expr {max($reach, $b2 - $r2)}]
        }
        set ring [expr {$edge + $reach}]
        set far $ring
        foreach name $names cell $cells part $parts y $heights {
            upvar 1 $name placed
            lassign [dict get $part box] b1 c1 b2 c2
            lassign [dict get $part result ring] r1 s1 r2 s2
            set placed(a) [thetra::place $cell [expr {-$ring - ($r2 - $b1)}] $y]
            set placed(b) [thetra::place $cell [expr {$ring - ($b2 - $r2)}] $y h]
            set far [expr {max($far, $ring + $r2 - $b1)}]
        }
        return [expr {$far + $gap}]
    }

    # row of sinks
    set y 0
    set S [thetra::place bank_n_w5l20u4_1x1x2x2x11x11 [expr {-[thetra::width $sinks] / 2.0}] $y]
    set y [expr {$y + [thetra::height $sinks]}]
    set level(1) [levels $y $channel(1)]
    set y [expr {$y + [height $channel(1)]}]

    # row of the pair, nmos cascodes and their boosters
    # Parts stacked in one column have their rings' inner edges in line, so
    # their inner straps share columns net for net.
    set row2 $y
    set P [thetra::place diffpair_p_w[size XPA w]l[size XPA l]x[size XPA fingers] [expr {-[thetra::width $pairpart] / 2.0}] $y]
    set upper [expr {$y + [thetra::height $boostnn] + [height $channel(booster)]}]
    set levelbn [levels [expr {$y + [thetra::height $boostnn]}] $channel(booster)]
    set edge [expr {[thetra::width $pairpart] / 2.0 + $gap}]
    set edge [column NC bank_n_w5l0p5x2 [list $ncascode] $edge [list $y]]
    set edge [column {BNN BNP} {bank_n_boostn bank_p_boostn} [list $boostnn $boostnp] $edge [list $y $upper]]
    column BNR bank_p_boostn_pair [list $boostnpair] $edge [list $upper]
    set y [expr {max($y + [thetra::height $pairpart], $upper + max([thetra::height $boostnp], [thetra::height $boostnpair]))}]
    set level(2) [levels $y $channel(2)]
    set y [expr {$y + [height $channel(2)]}]

    # row of the sources, pmos cascodes and their boosters
    set row3 $y
    set U [thetra::place bank_p_w5l4_1x4x4x18 [expr {-[thetra::width $sources] / 2.0}] $y]
    set upper [expr {$y + [thetra::height $boostpn] + [height $channel(booster)]}]
    set levelbp [levels [expr {$y + [thetra::height $boostpn]}] $channel(booster)]
    set edge [expr {[thetra::width $sources] / 2.0 + $gap}]
    set edge [column PC bank_p_w5l0p5x6 [list $pcascode] $edge [list $y]]
    column {BPN BPP} {bank_n_boostp bank_p_boostp} [list $boostpn $boostpp] $edge [list $y $upper]
    set y [expr {max($y + [thetra::height $sources], $upper + [thetra::height $boostpp])}]
    set level(3) [levels $y $channel(3)]
    set y [expr {$y + [height $channel(3)]}]

    # row of the bias
    set total [expr {[thetra::width $biasn] + [thetra::width $biasp] + [thetra::width $follower] + 2 * $gap}]
    set x [expr {-$total / 2.0}]
    set BN [thetra::place bank_n_bias $x $y]
    set x [expr {$x + [thetra::width $biasn] + $gap}]
    set BP [thetra::place bank_p_bias $x $y]
    set x [expr {$x + [thetra::width $biasp] + $gap}]
    set RF [thetra::place bank_p_refp $x $y]

    # booster wiring inside each side
    foreach side {a b} {
        foreach net {fr fi dr} {
            thetra::wire $side.b$net [dict get $levelbn $net] [concat [thetra::pick $BNN($side) $net] [thetra::pick [expr {$net eq "dr" ? $BNP($side) : $BNR($side)}] $net]]
        }
        thetra::wire $side.bt [dict get $levelbn t] [concat [thetra::pick $BNP($side) t] [thetra::pick $BNR($side) t]]
        foreach net {fr fi dr} {
            thetra::wire $side.p$net [dict get $levelbp $net] [concat [thetra::pick $BPN($side) $net] [thetra::pick $BPP($side) $net]]
        }
    }

    # signal nets
    set ends {}
    foreach side {a b} drain {da db} folding {xa xb} gate {gna gnb} upper {ya yb} pgate {gpa gpb} out {outn outp} input {inp inn} pairgate {ga gb} {
        set inner [expr {$side eq "a" ? "left" : "right"}]
        set drainpins [thetra::pick $P $drain]
        set drainpin [lindex [lsort -real -index 2 $drainpins] [expr {$side eq "a" ? 0 : "end"}]]
        dict set ends $folding [thetra::wire $folding [dict get $level(1) $folding] [concat [thetra::pick $S $folding] [list $drainpin] [thetra::pick $NC($side) s] [thetra::pick $BNR($side) in]]]
        dict set ends $gate [thetra::wire $gate [dict get $level(1) $gate] [concat [thetra::pick $NC($side) g] [thetra::pick $BNN($side) out] [thetra::pick $BNP($side) out]]]
        dict set ends $out [thetra::wire $out [dict get $level(2) $out] [concat [thetra::pick $NC($side) d] [thetra::pick $PC($side) d]]]
        dict set ends $upper [thetra::wire $upper [dict get $level(3) $upper] [concat [thetra::pick $U $upper] [thetra::pick $PC($side) s] [thetra::pick $BPN($side) in]]]
        dict set ends $pgate [thetra::wire $pgate [dict get $level(3) $pgate] [concat [thetra::pick $PC($side) g] [thetra::pick $BPN($side) out] [thetra::pick $BPP($side) out]]]
        dict set ends $input [thetra::wire $input [dict get $level(2) $input] [thetra::pick $P $pairgate]]
    }
    dict set ends s [thetra::wire s [dict get $level(2) s] [concat [thetra::pick $U s] [lrange [lsort -real -index 2 [thetra::pick $P s]] end end]]]
    dict set ends ibias [thetra::wire ibias [dict get $level(1) ibias] [thetra::pick $S ibias]]
    dict set ends cmc [thetra::wire cmc [dict get $level(1) cmc] [thetra::pick $S cmc]]

    # bias nets
    set boostn [list $BNN(a) $BNN(b)]
    dict set ends vbp [thetra::wire vbp [dict get $level(2) vbp] [concat [thetra::pick $S vbp] [thetra::pick $U vbp] [thetra::pick $BP vbp] \
        [thetra::pick $BNP(a) vbp] [thetra::pick $BNP(b) vbp] [thetra::pick $BPP(a) vbp] [thetra::pick $BPP(b) vbp]]]
    dict set ends vbn [thetra::wire vbn [dict get $level(2) vbn] [concat [thetra::pick $BN vbn] [thetra::pick $BP vbn] \
        [thetra::pick $BNN(a) vbn] [thetra::pick $BNN(b) vbn] [thetra::pick $BPN(a) vbn] [thetra::pick $BPN(b) vbn]]]
    dict set ends rn [thetra::wire rn [dict get $level(2) rn] [concat [thetra::pick $BN rn] [thetra::pick $BP rn] [thetra::pick $BNN(a) vcn] [thetra::pick $BNN(b) vcn]]]
    dict set ends refn [thetra::wire refn [dict get $level(2) refn] [concat [thetra::pick $BN refn] [thetra::pick $BNR(a) ref] [thetra::pick $BNR(b) ref]]]
    dict set ends refp [thetra::wire refp [dict get $level(3) refp] [concat [thetra::pick $BP refp] [thetra::pick $RF refp] [thetra::pick $BPN(a) ref] [thetra::pick $BPN(b) ref]]]
    dict set ends rp [thetra::wire rp [dict get $level(3) rp] [concat [thetra::pick $BN rp] [thetra::pick $BP rp] [thetra::pick $RF rp] [thetra::pick $BPP(a) vcp] [thetra::pick $BPP(b) vcp]]]

    # supplies
    # Each supply has a trunk in two channels, joined by a riser beyond the
    # blocks, so no supply riser crosses a row of blocks.
    set left 0
    set right 0
    foreach block $thetra::blocks {
        set left [expr {min($left, [lindex $block 1])}]
        set right [expr {max($right, [lindex $block 3])}]
    }
    set left [expr {$left - 2.0}]
    set right [expr {$right + 2.0}]
    set vss [supply vss $left [dict get $level(1) vss] [dict get $level(3) vss] \
        [list $S $NC(a) $NC(b) $BNN(a) $BNN(b)] [list $BPN(a) $BPN(b) $BN $RF]]
    set vdd [supply vdd $right [dict get $level(2) vdd] [dict get $level(3) vdd] \
        [list $P $BNP(a) $BNP(b) $BNR(a) $BNR(b)] [list $U $PC(a) $PC(b) $BPP(a) $BPP(b) $BN $BP $RF]]
    dict set ends vss [lindex $vss 0]
    dict set ends vdd [lindex $vdd 1]

    # names of the inner nets that the benches seed, on their trunks
    foreach {net row} {xa 1 xb 1 gna 1 gnb 1 s 2 vbn 2 rn 2 refn 2 vbp 2 ya 3 yb 3 gpa 3 gpb 3 refp 3 rp 3} {
        set y [dict get $level($row) $net]
        set at [lindex [dict get $ends $net] 0]
        thetra::name $net m3 $at [expr {$y - 0.15}] [expr {$at + 0.6}] [expr {$y + 0.15}]
    }

    # ports at the left end of their trunks
    foreach {net row} {inp 2 inn 2 outp 2 outn 2 cmc 1 ibias 1 vdd 3 vss 1} {
        set y [dict get $level($row) $net]
        set left [lindex [dict get $ends $net] 0]
        thetra::pin $net m3 $left [expr {$y - 0.15}] [expr {$left + 0.6}] [expr {$y + 0.15}]
    }
} build
