namespace eval thetra::mimtable {
    variable units {c1 6 c2 6 c3 2 c4 6}
}

# net names a table may hold
proc thetra::mimtable::names {} {
    variable units
    set names {dummy}
    foreach capacitor [dict keys $units] {
        lappend names ${capacitor}p ${capacitor}n
    }
    return $names
}

# assignment table as rows of net names, the first line on top
# The outer ring must hold dummies and only the ring may. Each side of each
# capacitor must hold its number of units.
proc thetra::mimtable::load {file} {
    variable units
    if {![file readable $file]} {
        error "assignment table $file cannot be read"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd

    set grid {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set row [regexp -all -inline {\S+} $line]
        set index [expr {[llength $grid] + 1}]
        if {[llength $grid] > 0 && [llength $row] != [llength [lindex $grid 0]]} {
            error "assignment table $file: row $index has [llength $row] units, row 1 has [llength [lindex $grid 0]]"
        }
        foreach net $row {
            if {$net ni [names]} {
                error "assignment table $file: row $index holds unknown net $net"
            }
        }
        lappend grid $row
    }
    if {[llength $grid] < 3 || [llength [lindex $grid 0]] < 3} {
        error "assignment table $file holds no unit inside a ring"
    }

    set last [expr {[llength $grid] - 1}]
    set right [expr {[llength [lindex $grid 0]] - 1}]
    set count [dict create]
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c <= $right} {incr c} {
            set net [lindex $grid $r $c]
            set ring [expr {$r == 0 || $r == $last || $c == 0 || $c == $right}]
            if {$ring && $net ne "dummy"} {
                error "assignment table $file: row [expr {$r + 1}], column [expr {$c + 1}] is on the ring and holds $net"
            }
            if {!$ring && $net eq "dummy"} {
                error "assignment table $file: row [expr {$r + 1}], column [expr {$c + 1}] is inside the ring and holds a dummy"
            }
            dict incr count $net
        }
    }
    dict for {capacitor number} $units {
        foreach net [list ${capacitor}p ${capacitor}n] {
            set found [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
            if {$found != $number} {
                error "assignment table $file: $net has $found units, not $number"
            }
        }
    }
    return $grid
}

# offset of each capacitor's unit centroid from the array centre
# Offsets are in pitches, columns to the right and rows up.
proc thetra::mimtable::centroids {grid} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set places [dict create]
    set r 0
    foreach row $grid {
        set c 0
        foreach net $row {
            if {$net ne "dummy"} {
                dict lappend places $net [list [expr {$c - ($columns - 1) / 2.0}] [expr {($rows - 1) / 2.0 - $r}]]
            }
            incr c
        }
        incr r
    }
    set result [dict create]
    foreach net [lsort [dict keys $places]] {
        set across 0.0
        set up 0.0
        foreach place [dict get $places $net] {
            set across [expr {$across + [lindex $place 0]}]
            set up [expr {$up + [lindex $place 1]}]
        }
        set number [llength [dict get $places $net]]
        dict set result $net [list [expr {$across / $number}] [expr {$up / $number}]]
    }
    return $result
}

# capacitor whose centroid lies farthest from the centre, with its offset and distance
proc thetra::mimtable::worst {centroids} {
    if {[dict size $centroids] == 0} {
        error "no capacitor to judge"
    }
    set worst ""
    set distance -1.0
    dict for {net offset} $centroids {
        set d [expr {hypot([lindex $offset 0], [lindex $offset 1])}]
        if {$d > $distance} {
            set worst $net
            set distance $d
        }
    }
    return [list $worst {*}[dict get $centroids $worst] $distance]
}

# refuse a table with any capacitor off the centre
proc thetra::mimtable::centred {grid file} {
    lassign [worst [centroids $grid]] net across up distance
    if {$distance > 1e-9} {
        error [format "assignment table %s: %s centroid is %+.3g columns and %+.3g rows off the array centre" \
            $file $net $across $up]
    }
}

# the same capacitor's net on the other side
proc thetra::mimtable::image {net} {
    if {$net eq "dummy"} {
        return $net
    }
    return [string range $net 0 end-1][string map {p n n p} [string index $net end]]
}

# refuse a table whose n units are not the mirror image of its p units
proc thetra::mimtable::mirrored {grid file} {
    set right [expr {[llength [lindex $grid 0]] - 1}]
    set r 0
    foreach row $grid {
        for {set c 0} {$c <= $right} {incr c} {
            set net [lindex $row $c]
            set image [lindex $row [expr {$right - $c}]]
            if {$image ne [image $net]} {
                error "assignment table $file: row [expr {$r + 1}] holds $net in column [expr {$c + 1}] and $image in its mirror column"
            }
        }
        incr r
    }
}

# nets beside every unit of one net
# Each entry holds the unit's row and column, counted from 1 at the top
# left of the table, and the nets above, below, left and right of it.
proc thetra::mimtable::neighbours {grid net} {
    set found {}
    set r 0
    foreach row $grid {
        set c 0
        foreach name $row {
            if {$name eq $net} {
                lappend found [list [expr {$r + 1}] [expr {$c + 1}] \
                    [lindex $grid [expr {$r - 1}] $c] [lindex $grid [expr {$r + 1}] $c] \
                    [lindex $row [expr {$c - 1}]] [lindex $row [expr {$c + 1}]]]
            }
            incr c
        }
        incr r
    }
    return $found
}

# one MiM unit with its capm lower left corner at x y
# The capm is contacted over its whole area, so the metal4 patch is the top
# plate and the metal3 under it the bottom plate.
proc thetra::mimunit {x y side} {
    variable grid
    set least [rule capm.width]
    if {$side < $least - 1e-9} {
        error "mim unit side $side is under the kit's minimum $least"
    }
    if {abs([ongrid $side] - $side) > 1e-9} {
        error "mim unit side $side is off the $grid um grid"
    }
    set x2 [expr {$x + $side}]
    set y2 [expr {$y + $side}]
    set plate [rule m3.capm]
    set inset [rule capm.mimcc]
    set patch [expr {$inset - [rule m4.mimcc]}]
    rect m3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x2 + $plate}] [expr {$y2 + $plate}]
    rect mimcap $x $y $x2 $y2
    rect m4 [expr {$x + $patch}] [expr {$y + $patch}] [expr {$x2 - $patch}] [expr {$y2 - $patch}]
    rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# top plate of the unit at x y as a metal4 pin that thetra::wire takes
# The pin lies on the patch at the unit's top edge, in the given column.
proc thetra::mimtop {x y side net column} {
    set patch [expr {[rule capm.mimcc] - [rule m4.mimcc]}]
    set wide [expr {max([rule m4.width], [rule via3.width] + 2 * [rule m4.via3])}]
    if {$column - $wide / 2.0 < $x + $patch - 1e-9 || $column + $wide / 2.0 > $x + $side - $patch + 1e-9} {
        error "plate column $column um leaves the metal4 patch of the unit from $x to [expr {$x + $side}] um"
    }
    set y2 [expr {$y + $side}]
    return [list $net m4 [expr {$column - $wide / 2.0}] [expr {$y2 - $patch - $wide}] [expr {$column + $wide / 2.0}] [expr {$y2 - $patch}]]
}

# bottom plate of the unit at x y on a metal3 tab, as a pin at the tab's end
# A tab below the unit lies in the given column. A tab on the left or right
# leaves the plate level with its foot, so that a riser from its end passes
# beside the unit under it. The tab is just long enough that a via3 at its
# end keeps the capm spacing and its metal4 the spacing that the kit asks
# beside metal4 over 3 um wide, as the patch is.
proc thetra::mimbottom {x y side net column {edge below}} {
    if {$edge ni {below left right}} {
        error "a bottom plate leaves below, left or right of its unit, not $edge"
    }
    set patch [expr {[rule capm.mimcc] - [rule m4.mimcc]}]
    set reach [expr {[rule via3.width] / 2.0 + [rule m4.via3]}]
    set depth [expr {max([rule capm.via3] + [rule via3.width] / 2.0, [rule m4.widespace] + $reach - $patch)}]
    set depth [expr {ceil($depth / $thetra::grid - 1e-6) * $thetra::grid}]
    set tab [expr {max([rule m3.width], [rule via3.width] + 2 * [rule m3.via3end])}]
    set foot [expr {$y - [rule m3.capm] + $tab / 2.0}]
    switch -- $edge {
        below {
            set a $column
            set b [expr {$y - $depth}]
            rect m3 [expr {$a - $tab / 2.0}] [expr {$b - $tab / 2.0}] [expr {$a + $tab / 2.0}] $y
        }
        left {
            set a [expr {$x - $depth}]
            set b $foot
            rect m3 [expr {$a - $tab / 2.0}] [expr {$b - $tab / 2.0}] $x [expr {$b + $tab / 2.0}]
        }
        right {
            set a [expr {$x + $side + $depth}]
            set b $foot
            rect m3 [expr {$x + $side}] [expr {$b - $tab / 2.0}] [expr {$a + $tab / 2.0}] [expr {$b + $tab / 2.0}]
        }
    }
    return [list $net m3 [expr {$a - $tab / 2.0}] [expr {$b - $tab / 2.0}] [expr {$a + $tab / 2.0}] [expr {$b + $tab / 2.0}]]
}

# MiM unit with its two plates as pins that thetra::wire takes
# Both pins lie in one column, at the unit's centre unless given, and the
# bottom plate's tab lies below the unit unless edge puts it on the left or
# right.
proc thetra::mimplates {x y side top bottom {column ""} {edge below}} {
    if {$column eq ""} {
        set column [expr {$x + $side / 2.0}]
    }
    set upper [mimtop $x $y $side $top $column]
    set lower [mimbottom $x $y $side $bottom $column $edge]
    mimunit $x $y $side
    return [list $upper $lower]
}

# MiM units in parallel, with the group's two plates as pins
# The units stand at the columns and rows of places, counted in steps of
# pitch from the unit at x y. Each unit is joined to every neighbour one step
# away by a metal3 bridge between the bottom plates and a metal4 bridge
# between the patches, in the middle of the shared edge and as narrow as a
# tab and a riser, so that a unit's fringe stays close to that of a lone
# unit. The top plate leaves at the top edge of the highest unit over the
# column and the bottom plate on a tab below the lowest.
proc thetra::mimgroup {x y side pitch places top bottom column} {
    variable grid
    if {[llength $places] == 0} {
        error "a group needs at least one unit"
    }
    set seen {}
    foreach place $places {
        lassign $place c r
        if {[llength $place] != 2 || ![string is integer -strict $c] || ![string is integer -strict $r]} {
            error "a unit's place is a column and a row, not $place"
        }
        if {"$c $r" in $seen} {
            error "the unit at column $c, row $r is given twice"
        }
        lappend seen "$c $r"
    }
    if {[llength $seen] > 1} {
        if {abs([ongrid $pitch] - $pitch) > 1e-9} {
            error "unit pitch $pitch is off the $grid um grid"
        }
        if {$pitch < $side + [rule capm.space] - 1e-9} {
            error "a pitch of $pitch um brings units of side $side closer than the capm spacing of [rule capm.space] um"
        }
    }

    # joins
    set joined [list [lindex $seen 0]]
    set queue $joined
    while {[llength $queue]} {
        lassign [lindex $queue 0] c r
        set queue [lrange $queue 1 end]
        foreach next [list "[expr {$c + 1}] $r" "[expr {$c - 1}] $r" "$c [expr {$r + 1}]" "$c [expr {$r - 1}]"] {
            if {$next in $seen && $next ni $joined} {
                lappend joined $next
                lappend queue $next
            }
        }
    }
    foreach place $seen {
        if {$place ni $joined} {
            error "the unit at column [lindex $place 0], row [lindex $place 1] has no neighbour joining it to the group"
        }
    }

    # plate column
    set lowest ""
    set highest ""
    foreach place $seen {
        lassign $place c r
        set left [expr {$x + $c * $pitch}]
        if {$column < $left - 1e-9 || $column > $left + $side + 1e-9} continue
        if {$lowest eq "" || $r < $lowest} {set lowest $r}
        if {$highest eq "" || $r > $highest} {set highest $r}
        set over $c
    }
    if {$lowest eq ""} {
        error "plate column $column um lies over no unit of the group"
    }
    set left [expr {$x + $over * $pitch}]
    set upper [mimtop $left [expr {$y + $highest * $pitch}] $side $top $column]

    # units
    foreach place $seen {
        lassign $place c r
        mimunit [expr {$x + $c * $pitch}] [expr {$y + $r * $pitch}] $side
    }

    # bridges
    set patch [expr {[rule capm.mimcc] - [rule m4.mimcc]}]
    set tab [expr {max([rule m3.width], [rule via3.width] + 2 * [rule m3.via3end])}]
    set wide [expr {max([rule m4.width], [rule via3.width] + 2 * [rule m4.via3])}]
    foreach place $seen {
        lassign $place c r
        set x1 [expr {$x + $c * $pitch}]
        set y1 [expr {$y + $r * $pitch}]
        set mx [expr {$x1 + $side / 2.0}]
        set my [expr {$y1 + $side / 2.0}]
        if {"[expr {$c + 1}] $r" in $seen} {
            set x2 [expr {$x1 + $pitch}]
            rect m3 [expr {$x1 + $side}] [expr {$my - $tab / 2.0}] $x2 [expr {$my + $tab / 2.0}]
            rect m4 [expr {$x1 + $side - $patch}] [expr {$my - $wide / 2.0}] [expr {$x2 + $patch}] [expr {$my + $wide / 2.0}]
        }
        if {"$c [expr {$r + 1}]" in $seen} {
            set y2 [expr {$y1 + $pitch}]
            rect m3 [expr {$mx - $tab / 2.0}] [expr {$y1 + $side}] [expr {$mx + $tab / 2.0}] $y2
            rect m4 [expr {$mx - $wide / 2.0}] [expr {$y1 + $side - $patch}] [expr {$mx + $wide / 2.0}] [expr {$y2 + $patch}]
        }
    }

    return [list $upper [mimbottom $left [expr {$y + $lowest * $pitch}] $side $bottom $column]]
}

# common-centroid array of MiM units from an assignment table
# Top plates leave on metal4 into the vertical channel on the unit's outer
# side and drop by via3 onto metal3 tracks that rise to metal4 buses above
# the array. Bottom plates drop metal3 tabs into the channel below onto
# metal2 tracks that run out to metal3 buses at the near side, and metal2
# buses below the array join the two sides. Metal3 shields on vss flank the
# top tracks, so summing-node wiring couples to ground rather than to other
# bottom plates. Ring dummies short their plates by via3 on their outer side
# and are joined in metal4. The routing is mirror symmetric with p and n
# exchanged, except for the bus levels above and below the array.
proc thetra::mimarray {file side rows columns} {
    set grid [mimtable::load $file]
    set height [llength $grid]
    set width [llength [lindex $grid 0]]
    if {$height != $rows + 2 || $width != $columns + 2} {
        error "assignment table $file is [expr {$height - 2}] x [expr {$width - 2}] inside its ring, not $rows x $columns"
    }
    if {$columns % 2} {
        error "a mirrored array needs an even number of columns, not $columns"
    }
    mimtable::centred $grid $file
    mimtable::mirrored $grid $file
    set half [expr {$width / 2}]
    set last [expr {$height - 1}]

    # channels
    # A unit's top takes the vertical channel on its outer side, its bottom
    # the channel below it. Tracks that reach furthest lie furthest out.
    set vertical [dict create]
    set horizontal [dict create]
    for {set r 1} {$r < $last} {incr r} {
        for {set c 1} {$c < $width - 1} {incr c} {
            set net [lindex $grid $r $c]
            set channel [expr {$c < $half ? $c - 1 : $c}]
            if {![dict exists $vertical $channel $net] || [dict get $vertical $channel $net] < $r} {
                dict set vertical $channel $net $r
            }
            set part [expr {$c < $half ? "left" : "right"}]
            set reach [expr {$c < $half ? $c : $width - 1 - $c}]
            if {![dict exists $horizontal $r $part $net] || [dict get $horizontal $r $part $net] < $reach} {
                dict set horizontal $r $part $net $reach
            }
        }
    }
    set slot [dict create]
    set tracks(vertical) 0
    dict for {channel nets} $vertical {
        set index 0
        foreach {net reach} [lsort -stride 2 -index 1 -integer $nets] {
            dict set slot top $channel $net $index
            incr index
        }
        set tracks(vertical) [expr {max($tracks(vertical), $index)}]
    }
    set tracks(horizontal) 0
    dict for {r parts} $horizontal {
        dict for {part nets} $parts {
            set index 0
            foreach {net reach} [lsort -stride 2 -index 1 -integer $nets] {
                dict set slot bottom $r $part $net $index
                incr index
            }
            set tracks(horizontal) [expr {max($tracks(horizontal), $index)}]
        }
    }

    # pitch
    set plate [rule m3.capm]
    set clear [rule capm.m3space]
    set inset [expr {[rule capm.mimcc] - [rule m4.mimcc]}]
    set via2 [rule via2.width]
    set via3 [rule via3.width]
    set tab3 [expr {max($via2 + 2 * [rule m3.via2], [rule m3.width])}]
    set tab4 [expr {max($via3 + 2 * [rule m4.via3], [rule m4.width])}]
    set top [expr {max($via3, [rule m3.width])}]
    set toppitch [expr {$top + [rule m3.space]}]
    set bottompitch [expr {$via2 + [rule m2.space]}]
    set below [expr {max($plate, [rule capm.via2])}]
    set gapx [expr {2 * $clear + ($tracks(vertical) + 2) * $toppitch - [rule m3.space]}]
    set gapy [expr {$below + $tracks(horizontal) * $bottompitch - [rule m2.space] + [rule m3.via2] + $clear}]
    set step [expr {2 * $thetra::grid}]
    set px [expr {ceil(($side + $gapx) / $step - 1e-6) * $step}]
    set py [expr {ceil(($side + $gapy) / $step - 1e-6) * $step}]
    set xc [expr {(($width - 1) * $px + $side) / 2.0}]

    # units
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            mimunit [expr {$c * $px}] [expr {($last - $r) * $py}] $side
        }
    }

    # periphery positions
    set order {}
    foreach capacitor [dict keys $mimtable::units] {
        lappend order ${capacitor}p ${capacitor}n
    }
    set nets [llength $order]
    set buspitch [expr {$tab3 + [rule m3.space]}]
    set levelpitch [expr {$tab4 + [rule m4.space]}]
    set xmin [expr {-$clear - ($nets - 1) * $buspitch - $tab3}]
    set xmax [expr {2 * $xc - $xmin}]
    set ymin [expr {-$clear - ($nets - 1) * $bottompitch - $via2}]
    set roof [expr {$last * $py + $side + $clear}]
    set ymax [expr {$roof + ($nets - 1) * $levelpitch + $tab4}]
    foreach net $order {
        set index [lsearch $order $net]
        set mirror [lsearch $order [mimtable::image $net]]
        set busx($net,left) [expr {-$clear - $index * $buspitch - $tab3 / 2.0}]
        set busx($net,right) [expr {2 * $xc + $clear + $mirror * $buspitch + $tab3 / 2.0}]
        set level($net) [expr {-$clear - $index * $bottompitch - $via2 / 2.0}]
        set roofy($net) [expr {$roof + $index * $levelpitch + $tab4 / 2.0}]
    }

    # top plates
    set span [dict create]
    dict for {channel entries} [dict get $slot top] {
        set edge [expr {$channel < $half ? ($channel + 1) * $px - $clear : $channel * $px + $side + $clear}]
        set sign [expr {$channel < $half ? -1 : 1}]
        set far [expr {$channel < $half ? $channel * $px + $side + $clear : ($channel + 1) * $px - $clear}]
        foreach x [list [expr {$edge + $sign * $top / 2.0}] [expr {$far - $sign * $top / 2.0}]] {
            set end [expr {$via3 / 2.0 + [rule m3.via3end]}]
            rect m3 [expr {$x - $top / 2.0}] [expr {$side / 2.0 - $end}] [expr {$x + $top / 2.0}] [expr {$last * $py + $side / 2.0 + $end}]
            via 3 $x [expr {$side / 2.0}]
            via 3 $x [expr {$last * $py + $side / 2.0}]
        }
        set c [expr {$channel < $half ? $channel + 1 : $channel}]
        set patch [expr {$channel < $half ? $c * $px + $inset : $c * $px + $side - $inset}]
        dict for {net index} $entries {
            set x [expr {$edge + $sign * (($index + 1) * $toppitch + $top / 2.0)}]
            lassign [lsort -real [list $x $patch]] x1 x2
            set lowest 0
            for {set r 1} {$r < $last} {incr r} {
                if {[lindex $grid $r $c] ne $net} continue
                set y [expr {($last - $r) * $py + $side / 2.0}]
                via 3 $x $y
                rect m4 $x1 [expr {$y - $tab4 / 2.0}] $x2 [expr {$y + $tab4 / 2.0}]
                set lowest $y
            }
            set end [expr {$via3 / 2.0 + [rule m3.via3end]}]
            rect m3 [expr {$x - $top / 2.0}] [expr {$lowest - $end}] [expr {$x + $top / 2.0}] [expr {$roofy($net) + $end}]
            via 3 $x $roofy($net)
            dict lappend span $net $x
        }
    }
    foreach net $order {
        set xs [lsort -real [dict get $span $net]]
        set reach [expr {$via3 / 2.0 + [rule m4.via3]}]
        set y1 [expr {$roofy($net) - $tab4 / 2.0}]
        set y2 [expr {$roofy($net) + $tab4 / 2.0}]
        if {[string index $net end] eq "p"} {
            rect m4 $xmin $y1 [expr {[lindex $xs end] + $reach}] $y2
            pin ${net}_top m4 $xmin $y1 [expr {$xmin + $tab4}] $y2
        } else {
            rect m4 [expr {[lindex $xs 0] - $reach}] $y1 $xmax $y2
            pin ${net}_top m4 [expr {$xmax - $tab4}] $y1 $xmax $y2
        }
    }

    # bottom plates
    set rise [dict create]
    dict for {r parts} [dict get $slot bottom] {
        set base [expr {($last - $r) * $py - $below}]
        dict for {part entries} $parts {
            dict for {net index} $entries {
                set y [expr {$base - $index * $bottompitch - $via2 / 2.0}]
                set far $busx($net,$part)
                set units {}
                for {set c 1} {$c < $width - 1} {incr c} {
                    if {[lindex $grid $r $c] eq $net && ($c < $half) == ($part eq "left")} {
                        lappend units [expr {$c * $px + $side / 2.0}]
                    }
                }
                foreach x $units {
                    via 2 $x $y 0
                    rect m3 [expr {$x - $tab3 / 2.0}] [expr {$y - $via2 / 2.0 - [rule m3.via2]}] \
                        [expr {$x + $tab3 / 2.0}] [expr {$base + $below}]
                }
                set end [expr {$via2 / 2.0 + [rule m2.via2end]}]
                set xs [lsort -real [concat $units $far]]
                rect m2 [expr {[lindex $xs 0] - $end}] [expr {$y - $via2 / 2.0}] [expr {[lindex $xs end] + $end}] [expr {$y + $via2 / 2.0}]
                via 2 $far $y 0
                dict lappend rise $net,$part $y
            }
        }
    }
    foreach net $order {
        set both [expr {[dict exists $rise $net,left] && [dict exists $rise $net,right]}]
        set label [expr {[string index $net end] eq "p" ? "left" : "right"}]
        if {![dict exists $rise $net,$label]} {
            set label [expr {$label eq "left" ? "right" : "left"}]
        }
        foreach part {left right} {
            if {![dict exists $rise $net,$part]} continue
            set ys [lsort -real [dict get $rise $net,$part]]
            set low [lindex $ys 0]
            if {$both} {
                set low $level($net)
                via 2 $busx($net,$part) $level($net) 0
            }
            if {$part eq $label} {
                set low $ymin
            }
            set x $busx($net,$part)
            set end [expr {$via2 / 2.0 + [rule m3.via2]}]
            rect m3 [expr {$x - $tab3 / 2.0}] [expr {min($low, [lindex $ys 0] - $end)}] \
                [expr {$x + $tab3 / 2.0}] [expr {[lindex $ys end] + $end}]
            if {$part eq $label} {
                pin ${net}_bottom m3 [expr {$x - $tab3 / 2.0}] $ymin [expr {$x + $tab3 / 2.0}] [expr {$ymin + $tab3}]
            }
        }
        if {$both} {
            set end [expr {$via2 / 2.0 + [rule m2.via2end]}]
            rect m2 [expr {$busx($net,left) - $end}] [expr {$level($net) - $via2 / 2.0}] \
                [expr {$busx($net,right) + $end}] [expr {$level($net) + $via2 / 2.0}]
        }
    }

    # dummies
    set reach [expr {[rule capm.via3] + $via3 / 2.0}]
    set strip [expr {[rule capm.via3] + $via3 + [rule m3.via3end]}]
    for {set r 0} {$r <= $last} {incr r} {
        for {set c 0} {$c < $width} {incr c} {
            if {[lindex $grid $r $c] ne "dummy"} continue
            set x [expr {$c * $px}]
            set y [expr {($last - $r) * $py}]
            set mx [expr {$x + $side / 2.0}]
            set my [expr {$y + $side / 2.0}]
            if {$r == 0} {
                rect m3 [expr {$x - $plate}] $y [expr {$x + $side + $plate}] [expr {$y + $side + $strip}]
                via 3 $mx [expr {$y + $side + $reach}]
                rect m4 [expr {$mx - $tab4 / 2.0}] [expr {$y + $side - $inset}] [expr {$mx + $tab4 / 2.0}] [expr {$y + $side + $reach}]
            } elseif {$r == $last} {
                rect m3 [expr {$x - $plate}] [expr {$y - $strip}] [expr {$x + $side + $plate}] $y
                via 3 $mx [expr {$y - $reach}]
                rect m4 [expr {$mx - $tab4 / 2.0}] [expr {$y - $reach}] [expr {$mx + $tab4 / 2.0}] [expr {$y + $inset}]
            } elseif {$c == 0} {
                rect m3 [expr {$x - $strip}] [expr {$y - $plate}] $x [expr {$y + $side + $plate}]
                via 3 [expr {$x - $reach}] $my 0
                rect m4 [expr {$x - $reach}] [expr {$my - $tab4 / 2.0}] [expr {$x + $inset}] [expr {$my + $tab4 / 2.0}]
            } else {
                rect m3 [expr {$x + $side}] [expr {$y - $plate}] [expr {$x + $side + $strip}] [expr {$y + $side + $plate}]
                via 3 [expr {$x + $side + $reach}] $my 0
                rect m4 [expr {$x + $side - $inset}] [expr {$my - $tab4 / 2.0}] [expr {$x + $side + $reach}] [expr {$my + $tab4 / 2.0}]
            }
            if {($r == 0 || $r == $last) && $c < $width - 1} {
                rect m4 [expr {$x + $side - $inset}] [expr {$my - $tab4 / 2.0}] [expr {$x + $px + $inset}] [expr {$my + $tab4 / 2.0}]
            }
            if {($c == 0 || $c == $width - 1) && $r < $last} {
                rect m4 [expr {$mx - $tab4 / 2.0}] [expr {$y - $py + $side - $inset}] [expr {$mx + $tab4 / 2.0}] [expr {$y + $inset}]
            }
        }
    }
    rect m4 [expr {$xc - $tab4 / 2.0}] $ymin [expr {$xc + $tab4 / 2.0}] [expr {$side / 2.0}]
    pin vss m4 [expr {$xc - $tab4 / 2.0}] $ymin [expr {$xc + $tab4 / 2.0}] [expr {$ymin + $tab4}]
    return [list $xmin $ymin $xmax $ymax]
}
