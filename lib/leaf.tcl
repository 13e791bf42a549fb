namespace eval thetra {
    variable grid 0.005
    variable units 0
    variable pins {}
    variable tappitch 12.0
}

proc thetra::rule {key} {
    return [rules::get $key]
}

proc thetra::ongrid {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc thetra::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    variable units
    if {$units == 0} {
        # box values reads internal units but sets in snap units
        snap internal
        box 0um 0um 1um 1um
        set units [lindex [box values] 2]
    }
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round([ongrid $value] * $units)}}]
    paint $layer
}

proc thetra::pin {name layer x1 y1 x2 y2} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    switch -- $name {
        vdd     {port use power}
        vss     {port use ground}
        default {port use signal}
    }
    port class inout
}

# a net's name on a shape, with no port
proc thetra::name {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
}

# device layers
proc thetra::layers {device} {
    switch -- $device {
        nfet_01v8 {return {gate nfet diff ndiff contact ndc}}
        pfet_01v8 {return {gate pfet diff pdiff contact pdc}}
        ptap      {return {diff psd contact psc}}
        ntap      {return {diff nsd contact nsc}}
        pnp_05v5  {return {diff pdiff contact pdc}}
        default   {error "unknown device $device"}
    }
}

# contact stacks
# The cut region must be at least one contact wide in both directions. Upper
# layers are grown along the long axis only where the kit asks for an end
# overlap, so stacks can sit at the pitch of their cuts.
proc thetra::stack {bottom top x1 y1 x2 y2 {vertical auto}} {
    set cut [rule licon.width]
    if {$x2 - $x1 < $cut - 1e-9 || $y2 - $y1 < $cut - 1e-9} {
        error [format "contact region %g x %g is under the contact width %g" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $cut]
    }
    if {$top ni {li m1}} {
        error "unknown stack top $top"
    }
    if {$vertical eq "auto"} {
        set vertical [expr {$y2 - $y1 >= $x2 - $x1 - 1e-9}]
    }

    if {$bottom eq "poly"} {
        set contact pc
    } else {
        set contact [dict get [layers $bottom] contact]
    }
    rect $contact $x1 $y1 $x2 $y2
    set reach [rule li.contact]
    rect li {*}[grow $x1 $y1 $x2 $y2 $reach 0 $vertical]
    if {$top eq "m1"} {
        rect mcon $x1 $y1 $x2 $y2
        rect m1 {*}[grow $x1 $y1 $x2 $y2 [rule m1.mconend] [rule m1.mcon] $vertical]
    }
}

proc thetra::grow {x1 y1 x2 y2 along across vertical} {
    if {$vertical} {
        return [list [expr {$x1 - $across}] [expr {$y1 - $along}] [expr {$x2 + $across}] [expr {$y2 + $along}]]
    }
    return [list [expr {$x1 - $along}] [expr {$y1 - $across}] [expr {$x2 + $along}] [expr {$y2 + $across}]]
}

# via1, via2 or via3 centred on a point, with its metal ends
proc thetra::via {level x y {vertical 1}} {
    switch -- $level {
        1 {set size [rule via1.width]; set lower m1; set upper m2
           set lowend [rule m1.via1end]; set upend [rule m2.via1end]; set upside 0}
        2 {set size [rule via2.width]; set lower m2; set upper m3
           set lowend [rule m2.via2end]; set upend [rule m3.via2]; set upside [rule m3.via2]}
        3 {set size [rule via3.width]; set lower m3; set upper m4
           set lowend [rule m3.via3end]; set upend [rule m4.via3]; set upside [rule m4.via3]}
        default {error "unknown via level $level"}
    }
    set half [expr {$size / 2.0}]
    set x1 [expr {$x - $half}]; set x2 [expr {$x + $half}]
    set y1 [expr {$y - $half}]; set y2 [expr {$y + $half}]
    rect via$level $x1 $y1 $x2 $y2
    if {$vertical} {
        rect $lower $x1 [expr {$y1 - $lowend}] $x2 [expr {$y2 + $lowend}]
    } else {
        rect $lower [expr {$x1 - $lowend}] $y1 [expr {$x2 + $lowend}] $y2
    }
    rect $upper [expr {$x1 - $upside}] [expr {$y1 - $upend}] [expr {$x2 + $upside}] [expr {$y2 + $upend}]
}

# one MOS finger
# The gate spans x to x + l and y to y + w. The diffusion takes one strip on
# each side, so fingers one gate and one strip apart share strips. The poly
# leaves the diffusion on the side given by head and ends in a contacted head
# with li and m1, whose contact region is returned; the other end gets the
# plain end cap.
proc thetra::finger {device x y w l {head top}} {
    variable grid
    foreach limit {wmin lmin} value [list $w $l] {
        set minimum [rule $device.$limit]
        if {$value < $minimum - 1e-9} {
            error "$device [string index $limit 0] = $value is under the kit's minimum $minimum"
        }
    }
    if {abs([ongrid $w] - $w) > 1e-9 || abs([ongrid $l] - $l) > 1e-9} {
        error "$device w = $w, l = $l is off the $grid um grid"
    }
    set layers [layers $device]
    set strip [expr {[rule licon.width] + 2 * [rule licon.gate]}]

    rect [dict get $layers gate] $x $y [expr {$x + $l}] [expr {$y + $w}]
    rect [dict get $layers diff] [expr {$x - $strip}] $y $x [expr {$y + $w}]
    rect [dict get $layers diff] [expr {$x + $l}] $y [expr {$x + $l + $strip}] [expr {$y + $w}]

    set cut [rule licon.width]
    set side [rule licon.polyend]
    set gap [expr {$device eq "pfet_01v8" ? [rule pcon.pdiff] : [rule pcon.diff]}]
    set span [headspan $l]
    set width [expr {2 * [dict get $span poly]}]
    set left [expr {$x + ($l - $width) / 2.0}]
    set right [expr {$left + $width}]
    set cap [rule poly.endcap]
    if {$head eq "top"} {
        rect poly $x [expr {$y - $cap}] [expr {$x + $l}] $y
        set c1 [expr {$y + $w + $gap}]
        set c2 [expr {$c1 + $cut}]
        rect poly $x [expr {$y + $w}] [expr {$x + $l}] $c1
        rect poly $left [expr {$c1 - [rule licon.poly]}] $right [expr {$c2 + [rule licon.poly]}]
    } elseif {$head eq "bottom"} {
        rect poly $x [expr {$y + $w}] [expr {$x + $l}] [expr {$y + $w + $cap}]
        set c2 [expr {$y - $gap}]
        set c1 [expr {$c2 - $cut}]
        rect poly $x $c2 [expr {$x + $l}] $y
        rect poly $left [expr {$c1 - [rule licon.poly]}] $right [expr {$c2 + [rule licon.poly]}]
    } else {
        error "gate head must be top or bottom, not $head"
    }
    stack poly m1 [expr {$left + $side}] $c1 [expr {$right - $side}] $c2 0

    set half [dict get $span pad]
    if {$half > 0} {
        set middle [expr {$x + $l / 2.0}]
        rect m1 [expr {$middle - $half}] [expr {$c1 - [rule m1.mcon]}] [expr {$middle + $half}] [expr {$c2 + [rule m1.mcon]}]
    }

    return [list [expr {$left + $side}] $c1 [expr {$right - $side}] $c2]
}

# half widths of a gate head in poly, li and metal1
# The head's li and metal1 grow along the row even on a short gate, so that
# they keep clear of the strip contacts beside it. A short head needs a
# longer metal1 pad for the minimum area, whose half width is returned as
# pad, or zero where the contact's own metal suffices.
proc thetra::headspan {l} {
    variable grid
    set cut [rule licon.width]
    set side [rule licon.polyend]
    set width [expr {max($l, $cut + 2 * $side)}]
    set across [expr {$cut + 2 * [rule m1.mcon]}]
    set length [expr {[rule m1.area] / $across}]
    set pad 0
    if {$width - 2 * $side + 2 * [rule m1.mconend] < $length} {
        set pad [ongrid [expr {$length / 2.0 + $grid}]]
    }
    set region [expr {$width / 2.0 - $side}]
    set metal [expr {max($region + [rule m1.mconend], $pad)}]
    return [dict create poly [expr {$width / 2.0}] li [expr {$region + [rule li.contact]}] metal $metal pad $pad]
}

# contacted source or drain strip centred on x
proc thetra::sdcontact {device x y w} {
    set half [expr {[rule licon.width] / 2.0}]
    set end [rule licon.diffend]
    stack $device m1 [expr {$x - $half}] [expr {$y + $end}] [expr {$x + $half}] [expr {$y + $w - $end}]
}

# tap strip with its contacts, li and m1
# Contacts stand one cut at a time at the tap pitch, not in a full row. Each
# cut is a node in resistance extraction, and a full row of cuts along every
# ring made the extracted OTA a 60,000-resistor netlist.
proc thetra::tap {type x1 y1 x2 y2 {along 0}} {
    variable tappitch
    set layers [layers $type]
    rect [dict get $layers diff] $x1 $y1 $x2 $y2
    set margin [rule licon.tap]
    set cut [rule licon.width]
    set c1 [expr {$x1 + $margin}]; set d1 [expr {$y1 + $margin}]
    set c2 [expr {$x2 - $margin}]; set d2 [expr {$y2 - $margin}]
    set vertical [expr {$y2 - $y1 >= $x2 - $x1}]
    if {$vertical} {
        lassign [list $c1 [expr {$d1 + $along}] $c2 [expr {$d2 - $along}]] a1 b1 a2 b2
        set from $b1; set to $b2
    } else {
        lassign [list [expr {$c1 + $along}] $d1 [expr {$c2 - $along}] $d2] a1 b1 a2 b2
        set from $a1; set to $a2
    }
    set count [expr {max(1, int(($to - $from - $cut) / $tappitch + 1e-9) + 1)}]
    set step [expr {$count > 1 ? ($to - $from - $cut) / ($count - 1) : 0}]
    for {set index 0} {$index < $count} {incr index} {
        set at [ongrid [expr {$from + $index * $step}]]
        if {$vertical} {
            stack $type m1 $a1 $at $a2 [expr {$at + $cut}] 1
        } else {
            stack $type m1 $at $b1 [expr {$at + $cut}] $b2 0
        }
    }
    rect li {*}[grow $a1 $b1 $a2 $b2 [rule li.contact] 0 $vertical]
    rect m1 {*}[grow $a1 $b1 $a2 $b2 [rule m1.mconend] [rule m1.mcon] $vertical]

    # li and metal1 run on over the inset ends to join the strips beyond
    if {$along > 0} {
        rect li $c1 $d1 $c2 $d2
        rect m1 {*}[grow $c1 $d1 $c2 $d2 0 [rule m1.mcon] $vertical]
    }
}

proc thetra::tapwidth {} {
    return [expr {[rule licon.width] + 2 * [rule licon.tap]}]
}
