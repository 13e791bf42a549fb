# units of each branch on a grid, point-symmetric about its centre
# Branches take the cell pairs in raster order by turns, so every branch with
# an even count has its centroid on the centre. An odd count takes the centre
# cell, which exists only on a grid of odd rows and columns.
proc thetra::centroid {counts rows columns} {
    set total 0
    set odd {}
    dict for {name count} $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "branch $name needs a whole number of units, not $count"
        }
        incr total $count
        if {$count % 2} {lappend odd $name}
    }
    if {$total != $rows * $columns} {
        error "$total units do not fill $rows rows of $columns"
    }
    set cells [expr {$rows * $columns}]
    if {[llength $odd] > $cells % 2} {
        error "branches [join $odd {, }] have odd unit counts; a $rows by $columns grid has room for [expr {$cells % 2}]"
    }

    set grid [lrepeat $cells ""]
    if {[llength $odd]} {
        lset grid [expr {$cells / 2}] [lindex $odd 0]
        dict incr counts [lindex $odd 0] -1
    }
    set turn 0
    set names [dict keys $counts]
    for {set cell 0} {$cell < $cells / 2} {incr cell} {
        while {[dict get $counts [lindex $names $turn]] == 0} {
            set turn [expr {($turn + 1) % [llength $names]}]
        }
        set name [lindex $names $turn]
        lset grid $cell $name
        lset grid [expr {$cells - 1 - $cell}] $name
        dict incr counts $name -2
        set turn [expr {($turn + 1) % [llength $names]}]
    }

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# cascode mirror array
# A unit is a mirror finger, a cascode finger, the drain, a cascode finger and
# a mirror finger, so units share their source strips and the node between
# mirror and cascode needs no wire inside a unit. Each row ends in a dummy of
# the mirror's W and L with its gate and both strips on the rail. Tap rows
# between the unit rows tie the sources and keep every diffusion within reach
# of a tap. Every branch has its own drain, middle node and cascode gate, and
# the mirror gate is common. Returns the cell's outer box.
proc thetra::mirror {device w l lc counts rows columns} {
    switch -- $device {
        nfet_01v8 {set rail vss; set ring ptap}
        pfet_01v8 {set rail vdd; set ring ntap}
        default   {error "a mirror is nfet_01v8 or pfet_01v8, not $device"}
    }
    set grid [centroid $counts $rows $columns]
    set track 0.6
    set clear 0.6
    set gap [expr {$device eq "pfet_01v8" ? [rule pcon.pdiff] : [rule pcon.diff]}]
    set cut [rule licon.width]
    set tw [tapwidth]
    set half [expr {[rule via1.width] / 2.0}]
    set x0 1.2

    # track bands
    # Branches pair off in the order given, the first taking the middle when
    # their number is odd, and the two of a pair lie mirrored in each band
    # between rail shields. Odd rows swap the two of every pair, since the
    # deeper track of a band has the longer risers.
    set order [dict keys $counts]
    set swapped [lrange $order 0 [expr {[llength $order] % 2 - 1}]]
    foreach {one two} [lrange $order [expr {[llength $order] % 2}] end] {
        lappend swapped $two $one
    }
    foreach parity {0 1} branches [list $order $swapped] {
        lassign [bands $branches $rail] below above
        set level($parity) {}
        set y [expr {$tw + $clear}]
        foreach net [lreverse $below] {
            lappend level($parity) $net $y
            set y [expr {$y + $track}]
        }
        set diffusion [expr {$y - $track + $clear}]
        set y [expr {$diffusion + $w + $gap + $cut + $clear}]
        foreach net $above {
            lappend level($parity) $net $y
            set y [expr {$y + $track}]
        }
    }
    set pitch [expr {$y - $track + $clear}]

    # rows
    set taps {}
    for {set index 0} {$index < $rows} {incr index} {
        set base [expr {$index * $pitch}]
        if {$index > 0} {lappend taps $base}
        set gates [list $rail]
        set strips [list $rail $rail]
        set lengths [list $l]
        foreach branch [lindex $grid $index] {
            lappend gates g c$branch c$branch g
            lappend strips x$branch d$branch x$branch $rail
            lappend lengths $l $lc $lc $l
        }
        lappend gates $rail
        lappend strips $rail
        lappend lengths $l
        set y [expr {$base + $diffusion}]
        set placed [row $device $x0 $y $w $lengths $gates $strips top]
        set right [expr {[dict get $placed right] + $x0}]
        set here $level([expr {$index % 2}])
        set shields {}
        foreach {net height} $here {
            if {$net eq $rail} {lappend shields [expr {$base + $height}]}
        }

        foreach gate [dict get $placed gates] {
            lassign $gate x net head
            if {$net eq $rail} {
                rect m1 [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] [expr {$base + $pitch + $tw / 2.0}]
                foreach shield [lrange $shields 2 3] {via 1 $x $shield}
            } else {
                riser $x [lindex $head 1] [expr {$base + [lindex $here [lsearch -exact $here $net]+1]}]
            }
        }
        foreach strip [dict get $placed strips] {
            lassign $strip x net
            if {$net eq $rail} {
                rect m1 [expr {$x - $half}] [expr {$base + $tw / 2.0}] [expr {$x + $half}] [expr {$y + $w / 2.0}]
                foreach shield [lrange $shields 0 1] {via 1 $x $shield}
            } else {
                riser $x $y [expr {$base + [dict get $here $net]}]
            }
        }
        foreach shield $shields {
            track $shield 0.05 [expr {$right - 0.05}]
        }
    }
    set top [expr {$rows * $pitch}]

    # ring and tap rows
    set r1 [expr {-$tw}]; set r2 [expr {$right + $tw}]
    ${ring}ring $r1 0 $r2 [expr {$top + $tw}] $rail {} $taps

    # straps
    # Gate nets leave on the left and the drain side on the right, each on a
    # metal3 strap across all rows.
    set straps {}
    set x [expr {$r1 - 0.8}]
    foreach net [lsort -unique [lsearch -all -inline -not $above $rail]] {
        lappend straps $net $x
        set x [expr {$x - 0.8}]
    }
    set outer(left) [expr {$x + 0.4}]
    set x [expr {$r2 + 0.8}]
    foreach net [lsearch -all -inline -not $below $rail] {
        lappend straps $net $x
        set x [expr {$x + 0.8}]
    }
    set outer(right) [expr {$x - 0.4}]
    foreach {net x} $straps {
        set ys {}
        for {set index 0} {$index < $rows} {incr index} {
            foreach {other height} $level([expr {$index % 2}]) {
                if {$other eq $net} {lappend ys [expr {$index * $pitch + $height}]}
            }
        }
        set ys [lsort -real $ys]
        foreach y $ys {
            if {$x < 0} {
                track $y [expr {$x - 0.2}] [expr {$right - 0.05}]
            } else {
                track $y 0.05 [expr {$x + 0.2}]
            }
        }
        strap $x [lindex $ys 0] [lindex $ys end] $ys
        set middle [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        pin $net m3 [expr {$x - 0.165}] [expr {$middle - 0.3}] [expr {$x + 0.165}] [expr {$middle + 0.3}]
    }
    return [list $outer(left) 0 $outer(right) [expr {$top + $tw}]]
}

# track orders of a mirror row, below from the top and above from the bottom
proc thetra::bands {branches rail} {
    set middle {}
    if {[llength $branches] % 2} {
        set middle [lindex $branches 0]
        set branches [lrange $branches 1 end]
    }
    set below [list $rail]
    set above [list $rail]
    set lower {}
    set upper {}
    foreach {one two} $branches {
        lappend below x$one d$one
        lappend above c$one
        set lower [concat d$two x$two $lower]
        set upper [concat c$two $upper]
    }
    if {$middle ne ""} {
        lappend below x$middle d$middle
        lappend above g c$middle g
    } else {
        lappend above g
    }
    return [list [concat $below $lower $rail] [concat $above $upper $rail]]
}
