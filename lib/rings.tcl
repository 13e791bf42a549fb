# closed tap ring on its outer edge, with optional columns and rows across it
# The side strips stop their contacts short of the corner strips, since
# contact arrays that merge at a corner break the cut spacing. Rows are drawn
# in pieces between the side strips and columns for the same reason.
proc thetra::tapring {type x1 y1 x2 y2 {columns {}} {net ""} {rows {}}} {
    set width [tapwidth]
    set margin [rule licon.tap]
    set along [expr {$width - 2 * $margin + max([rule licon.space], [rule mcon.space])}]
    set least [expr {max(2 * $width + [rule diff.space], 2 * ($margin + $along) + [rule licon.width])}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error [format "tap ring %g x %g is under its least size %g" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $least]
    }
    tap $type $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $type $x1 [expr {$y2 - $width}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + $width}] $y2 $along
    tap $type [expr {$x2 - $width}] $y1 $x2 $y2 $along
    foreach x $columns {
        tap $type $x $y1 [expr {$x + $width}] $y2 $along
    }
    set edges [lsort -real [concat $x1 $columns [expr {$x2 - $width}]]]
    foreach y $rows {
        foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
            tap $type $left $y [expr {$right + $width}] [expr {$y + $width}] $along
        }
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
proc thetra::ptapring {x1 y1 x2 y2 {net ""} {columns {}} {rows {}}} {
    tapring ptap $x1 $y1 $x2 $y2 $columns $net $rows
}

# n-tap ring in an n-well over all it holds
proc thetra::ntapring {x1 y1 x2 y2 {net ""} {columns {}} {rows {}}} {
    tapring ntap $x1 $y1 $x2 $y2 $columns $net $rows
    set grow [rule nwell.ntap]
    rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}

# deep n-well under an n-tap ring on an n-well ring
# The n-well ring straddles the deep n-well edge by the kit's inner and outer
# overlaps, and the tap ring sits in the middle of it.
proc thetra::dnwring {x1 y1 x2 y2 {net ""}} {
    set outside [rule dnwell.nwellout]
    set inside [rule dnwell.nwellin]
    set wellwidth [expr {$outside + $inside}]
    set d1 [expr {$x1 + $outside}]; set e1 [expr {$y1 + $outside}]
    set d2 [expr {$x2 - $outside}]; set e2 [expr {$y2 - $outside}]
    set least [expr {max([rule dnwell.width] + 2 * $outside, 2 * $wellwidth + [rule nwell.space])}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error [format "deep n-well ring %g x %g is under its least size %g" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $least]
    }
    rect dnwell $d1 $e1 $d2 $e2
    frame nwell $x1 $y1 $x2 $y2 $wellwidth
    set offset [expr {($wellwidth - [tapwidth]) / 2.0}]
    tapring ntap [expr {$x1 + $offset}] [expr {$y1 + $offset}] [expr {$x2 - $offset}] [expr {$y2 - $offset}] {} $net
}
