# closed tap ring on its outer edge, with optional columns across it
# The side strips stop their contacts short of the corner strips, since
# contact arrays that merge at a corner break the cut spacing.
proc thetra::tapring {type x1 y1 x2 y2 {columns {}} {net ""}} {
    set width [tapwidth]
    set margin [rule licon.tap]
    set along [expr {$width - 2 * $margin + max([rule licon.space], [rule mcon.space])}]
    set least [expr {max(2 * $width + [rule diff.space], 2 * ($margin + $along) + [rule licon.width])}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error [format "tap ring %g x %g is under its least size %g" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $least]
    }
    tap $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $width}] $y2 [list $along 0]
    tap $type [expr {$x2 - $width}] $y1 $x2 $y2 [list $along 0]
    foreach x $columns {
        tap $type $x $y1 [expr {$x + $width}] $y2 [list $along 0]
    }

    # li and metal1 frames hide the end overlaps of the strips
    foreach {layer outer inner} [list \
        li [expr {$margin - [rule li.contact]}] [expr {$margin + [rule licon.width]}] \
        m1 [expr {$margin - [rule m1.mconend]}] [expr {$margin + [rule licon.width] + [rule m1.mcon]}]] {
        frame $layer [expr {$x1 + $outer}] [expr {$y1 + $outer}] [expr {$x2 - $outer}] [expr {$y2 - $outer}] \
            [expr {$inner - $outer}]
    }
    if {$net ne ""} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set inset [expr {$margin - [rule m1.mcon]}]
        pin $net m1 [expr {$middle - 0.5}] [expr {$y2 - $width + $inset}] [expr {$middle + 0.5}] [expr {$y2 - $inset}]
    }
}

# rectangular frame of one layer on its outer edge
proc thetra::frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# p-tap ring in the substrate or an isolated p-well
proc thetra::ptapring {x1 y1 x2 y2 {net ""}} {
    tapring ptap $x1 $y1 $x2 $y2 {} $net
}

# n-tap ring with its n-well, which reaches the given inner edge
proc thetra::ntapring {x1 y1 x2 y2 {inner ""} {net ""}} {
    tapring ntap $x1 $y1 $x2 $y2 {} $net
    set grow [rule nwell.ntap]
    if {$inner eq ""} {
        rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    } else {
        lassign $inner i1 j1 i2 j2
        set w1 [expr {$x1 - $grow}]; set v1 [expr {$y1 - $grow}]
        set w2 [expr {$x2 + $grow}]; set v2 [expr {$y2 + $grow}]
        rect nwell $w1 $v1 $w2 $j1
        rect nwell $w1 $j2 $w2 $v2
        rect nwell $w1 $j1 $i1 $j2
        rect nwell $i2 $j1 $w2 $j2
    }
}

# deep n-well under an n-tap ring on an n-well ring
# The n-well ring straddles the deep n-well edge by the kit's inner and outer
# overlaps; the tap ring sits in the middle of it. Returns the inner edge of
# the n-well ring, inside which the isolated p-well is free.
proc thetra::dnwring {x1 y1 x2 y2 {net ""}} {
    set outside [rule dnwell.nwellout]
    set inside [rule dnwell.nwellin]
    set wellwidth [expr {$outside + $inside}]
    set tapwidth [tapwidth]
    set d1 [expr {$x1 + $outside}]; set e1 [expr {$y1 + $outside}]
    set d2 [expr {$x2 - $outside}]; set e2 [expr {$y2 - $outside}]
    set least [expr {max([rule dnwell.width] + 2 * $outside, 2 * $wellwidth + [rule nwell.space])}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error [format "deep n-well ring %g x %g is under its least size %g" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $least]
    }
    rect dnwell $d1 $e1 $d2 $e2
    set offset [expr {($wellwidth - $tapwidth) / 2.0}]
    set inner [list [expr {$x1 + $wellwidth}] [expr {$y1 + $wellwidth}] \
        [expr {$x2 - $wellwidth}] [expr {$y2 - $wellwidth}]]
    if {$offset < [rule nwell.ntap]} {
        error "n-well ring is too narrow for its tap"
    }
    tapring ntap [expr {$x1 + $offset}] [expr {$y1 + $offset}] [expr {$x2 - $offset}] [expr {$y2 - $offset}] {} $net
    lassign $inner i1 j1 i2 j2
    rect nwell $x1 $y1 $x2 $j1
    rect nwell $x1 $j2 $x2 $y2
    rect nwell $x1 $j1 $i1 $j2
    rect nwell $i2 $j1 $x2 $j2
    return $inner
}
