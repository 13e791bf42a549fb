namespace eval thetra {
    # unit roles row by row from the lower left: QA, QB and the dummy
    variable pnproles {A B A B D B A B A}
}

# sizes of a unit from its emitter side
# The emitter must fall in the kit's area window, or Magic extracts the
# generic sky130_fd_pr__pnp_05v5, for which the kit has no model.
proc thetra::pnpsizes {side} {
    variable grid
    set device pnp_05v5_W3p40L3p40
    if {abs([ongrid $side] - $side) > 1e-9} {
        error "emitter side $side is off the $grid um grid"
    }
    set area [expr {$side * $side}]
    set low [rule $device.amin]
    set high [rule $device.amax]
    if {$area <= $low || $area >= $high} {
        error [format "emitter %g x %g = %g um2 is outside the window %g to %g of %s" \
            $side $side $area $low $high $device]
    }
    set margin [rule licon.tap]
    set ring [expr {$side / 2.0 + [rule diff.space] + [tapwidth]}]
    set outer [expr {$ring - $margin + [rule m1.mconend]}]
    set inner [expr {$ring - $margin - [rule licon.width] - [rule m1.mcon]}]
    return [dict create ring $ring well [expr {$ring + [rule nwell.ntap]}] \
        strip [expr {($outer + $inner) / 2.0}] inner $inner]
}

# one pnp unit centred on x y
# The emitter is contacted over its whole area up to metal1, and the base
# well carries an n-tap ring on metal1. A tied unit has its emitter joined to
# the ring on metal1 along its right side.
proc thetra::pnpunit {x y side {tied 0}} {
    variable grid
    set sizes [pnpsizes $side]
    set half [expr {$side / 2.0}]
    foreach edge [list [expr {$x - $half}] [expr {$y - $half}]] {
        if {abs([ongrid $edge] - $edge) > 1e-9} {
            error "emitter edge $edge is off the $grid um grid"
        }
    }
    set inset [rule licon.pdiffend]
    rect pdiff [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    stack pnp_05v5 m1 [expr {$x - $half + $inset}] [expr {$y - $half + $inset}] \
        [expr {$x + $half - $inset}] [expr {$y + $half - $inset}]

    set ring [dict get $sizes ring]
    tapring ntap [expr {$x - $ring}] [expr {$y - $ring}] [expr {$x + $ring}] [expr {$y + $ring}]
    set well [dict get $sizes well]
    rect pnp [expr {$x - $well}] [expr {$y - $well}] [expr {$x + $well}] [expr {$y + $well}]

    if {$tied} {
        rect m1 [expr {$x + $half - $inset}] [expr {$y - $half + $inset}] \
            [expr {$x + [dict get $sizes inner] + [rule m1.width]}] [expr {$y + $half - $inset}]
    }
}

# unit places of an assignment in pitches, with the centroid rule checked
proc thetra::pnpplaces {roles} {
    if {[llength $roles] != 9} {
        error "a 3 x 3 array needs 9 roles, not [llength $roles]"
    }
    set places {}
    set index 0
    foreach role $roles {
        if {$role ni {A B D}} {
            error "unit role $role is not A, B or D"
        }
        lappend places [list $role [expr {$index % 3}] [expr {$index / 3}]]
        incr index
    }
    foreach role {A B} {
        lassign [pnpcentroid $places $role] x y
        if {abs($x - 1) > 1e-9 || abs($y - 1) > 1e-9} {
            error "roles $roles put the centroid of $role at $x $y, off the centre"
        }
    }
    return $places
}

# centroid of one role in pitches
proc thetra::pnpcentroid {places role} {
    set count 0
    set x 0.0
    set y 0.0
    foreach place $places {
        lassign $place name column row
        if {$name ne $role} continue
        incr count
        set x [expr {$x + $column}]
        set y [expr {$y + $row}]
    }
    if {$count == 0} {
        error "no unit has role $role"
    }
    return [list [expr {$x / $count}] [expr {$y / $count}]]
}

# 3 x 3 pnp array in a p-tap collector grid
# Every unit has the same four metal2 tracks across it, ea above its centre,
# eb below it and a base track over each of its ring's top and bottom strips,
# so QA and QB see the same wiring. The ea tracks leave to a metal3 strap on
# the left and the eb tracks to one on the right, with a base strap outside
# each. The collector grid puts a p-tap strip at the same distance on all
# four sides of every unit.
proc thetra::pnparray {side {roles ""}} {
    variable pnproles
    if {$roles eq ""} {
        set roles $pnproles
    }
    set places [pnpplaces $roles]
    set sizes [pnpsizes $side]
    set well [dict get $sizes well]
    set strip [dict get $sizes strip]
    set tw [tapwidth]
    set gap [expr {max([rule nwell.space], 2 * [rule ptap.nwell] + $tw)}]
    set pitch [expr {2 * $well + $gap}]

    # units
    foreach place $places {
        lassign $place role column row
        pnpunit [expr {$column * $pitch}] [expr {$row * $pitch}] $side [expr {$role eq "D"}]
    }

    # collector grid
    set outer [expr {$well + ($gap + $tw) / 2.0}]
    set x1 [expr {-$outer}]
    set x2 [expr {2 * $pitch + $outer}]
    set inside {}
    foreach index {0 1} {
        lappend inside [expr {$index * $pitch + $well + ($gap - $tw) / 2.0}]
    }
    ptapring $x1 $x1 $x2 $x2 vss $inside $inside

    # tracks
    set offset [expr {$side / 4.0}]
    set taps [list [expr {-$offset}] 0 $offset]
    set strap(ea) [expr {$x1 - 0.8}]
    set strap(eb) [expr {$x2 + 0.8}]
    set strap(left) [expr {$x1 - 1.6}]
    set strap(right) [expr {$x2 + 1.6}]
    set reach 0.2
    set levels(ea) {}; set levels(eb) {}; set levels(base) {}
    foreach row {0 1 2} {
        set y [expr {$row * $pitch}]
        set level(ea) [expr {$y + $offset}]
        set level(eb) [expr {$y - $offset}]
        track $level(ea) [expr {$strap(ea) - $reach}] $x2
        track $level(eb) $x1 [expr {$strap(eb) + $reach}]
        lappend levels(ea) $level(ea)
        lappend levels(eb) $level(eb)
        foreach base [list [expr {$y - $strip}] [expr {$y + $strip}]] {
            track $base [expr {$strap(left) - $reach}] [expr {$strap(right) + $reach}]
            lappend levels(base) $base
        }
    }

    # vias
    foreach place $places {
        lassign $place role column row
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        foreach dx $taps {
            via 1 [expr {$x + $dx}] [expr {$y - $strip}] 0
            via 1 [expr {$x + $dx}] [expr {$y + $strip}] 0
            switch -- $role {
                A {via 1 [expr {$x + $dx}] [expr {$y + $offset}] 0}
                B {via 1 [expr {$x + $dx}] [expr {$y - $offset}] 0}
            }
        }
    }

    # straps and ports
    set levels(base) [lsort -real $levels(base)]
    foreach {net x} [list ea $strap(ea) eb $strap(eb) base $strap(left) base $strap(right)] {
        strap $x [lindex $levels($net) 0] [lindex $levels($net) end] $levels($net)
    }
    foreach {net x} [list ea $strap(ea) eb $strap(eb) base $strap(left)] {
        pin $net m3 [expr {$x - 0.165}] [expr {$pitch - 0.3}] [expr {$x + 0.165}] [expr {$pitch + 0.3}]
    }
    return [list [expr {$strap(left) - $reach}] $x1 [expr {$strap(right) + $reach}] $x2]
}
