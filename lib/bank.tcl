# sequence of strips and gates from chains that share their end strips
# A chain is a list strip gate length strip ... strip. Each chain after the
# first must begin on the strip that the one before it ends on.
proc thetra::chain {args} {
    set sequence {}
    foreach chain $args {
        if {[llength $chain] < 4 || [llength $chain] % 3 != 1} {
            error "a chain is strip gate length ... strip, not $chain"
        }
        if {[llength $sequence] == 0} {
            set sequence $chain
            continue
        }
        if {[lindex $sequence end] ne [lindex $chain 0]} {
            error "a chain that begins on [lindex $chain 0] cannot follow one that ends on [lindex $sequence end]"
        }
        lappend sequence {*}[lrange $chain 1 end]
    }
    return $sequence
}

# a chain read from its other end
proc thetra::flip {chain} {
    set flipped [list [lindex $chain end]]
    for {set index [expr {[llength $chain] - 4}]} {$index >= 0} {incr index -3} {
        lappend flipped {*}[lrange $chain [expr {$index + 1}] [expr {$index + 2}]] [lindex $chain $index]
    }
    return $flipped
}

# rows of fingers in one tap ring, every row ended by dummies
# Each row is its width and a sequence from thetra::chain. A dummy of its
# neighbour's length closes each end, gate on the off rail and outer strip on
# the body net, which is the ring's. Body strips run down to the tap row and
# body gates up to the next one. Every other strip net has a metal2 track
# below its row and every other gate net one above, and each net leaves on a
# metal3 strap beside the ring. Options are -gate for the dummies' gate net,
# -body for the ring's net, -sides for the strap side of each net (gates
# default to the left and strips to the right), -order for nets whose
# straps come first outward from the ring and -tracks for the order of the
# strip tracks from the tap row up. Returns the outer box, the ring box,
# each strap's x and span, and each track's net, height and riser columns.
proc thetra::bank {device rows args} {
    switch -- $device {
        nfet_01v8 {set rail vss; set ring ptap}
        pfet_01v8 {set rail vdd; set ring ntap}
        default   {error "a bank is nfet_01v8 or pfet_01v8, not $device"}
    }
    set options [dict merge [dict create -gate $rail -body $rail -sides {} -order {} -tracks {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-gate -body -sides -order -tracks}} {
            error "unknown bank option $key"
        }
    }
    set off [dict get $options -gate]
    set body [dict get $options -body]
    set track 0.6
    set clear 0.6
    set gap [expr {$device eq "pfet_01v8" ? [rule pcon.pdiff] : [rule pcon.diff]}]
    set cut [rule licon.width]
    set tw [tapwidth]
    set half [expr {[rule via1.width] / 2.0}]
    set x0 1.2

    # rows with their dummies
    set placed {}
    set sides [dict get $options -sides]
    set right 0
    foreach entry $rows {
        lassign $entry w sequence
        if {[llength $sequence] < 4 || [llength $sequence] % 3 != 1} {
            error "a row is strip gate length ... strip, not $sequence"
        }
        set strips [list $body]
        set gates [list $off]
        set lengths [list [lindex $sequence 2]]
        foreach {strip gate length} [lrange $sequence 0 end-1] {
            lappend strips $strip
            lappend gates $gate
            lappend lengths $length
        }
        lappend strips [lindex $sequence end] $body
        lappend gates $off
        lappend lengths [lindex $lengths end]
        lappend placed [list $w $strips $gates $lengths]
        set right [expr {max($right, $x0 + [rowwidth $lengths [llength $gates]] + $x0)}]
        foreach net $strips {
            if {$net ne $body && ![dict exists $sides $net]} {dict set sides $net right}
        }
        foreach net $gates {
            if {$net ne $body && ![dict exists $sides $net]} {dict set sides $net left}
        }
    }
    dict set sides $body right

    # rows and their tracks
    set base 0
    set taps {}
    set levels {}
    set rowtracks {}
    foreach entry $placed {
        lassign $entry w strips gates lengths
        if {$base > 0} {lappend taps $base}
        set below {}
        foreach net [dict get $options -tracks] {
            if {$net in $strips} {lappend below $net}
        }
        foreach net [lsort -unique [concat $strips $body]] {
            if {$net ni $below && $net ne $body} {lappend below $net}
        }
        if {$body ni $below} {lappend below $body}
        set above [lsort -unique [lsearch -all -inline -not $gates $body]]
        set level [expr {$base + $tw + $clear}]
        foreach net $below {
            set low($net) $level
            dict lappend levels $net $level
            set level [expr {$level + $track}]
        }
        set y [expr {$level - $track + $clear}]
        set level [expr {$y + $w + $gap + $cut + $clear}]
        foreach net $above {
            set high($net) $level
            dict lappend levels $net $level
            set level [expr {$level + $track}]
        }
        set next [expr {$level - $track + $clear}]
        if {[llength $above] == 0} {
            set next [expr {$y + $w + $gap + $cut + $clear}]
        }

        set spans {}
        set row [row $device $x0 $y $w $lengths $gates $strips top]
        foreach gate [dict get $row gates] {
            lassign $gate x net head
            if {$net eq $body} {
                rect m1 [expr {$x - $half}] [lindex $head 1] [expr {$x + $half}] [expr {$next + $tw / 2.0}]
            } else {
                riser $x [lindex $head 1] $high($net)
                dict lappend spans above,$net $x
            }
        }
        foreach strip [dict get $row strips] {
            lassign $strip x net
            if {$net eq $body} {
                rect m1 [expr {$x - $half}] [expr {$base + $tw / 2.0}] [expr {$x + $half}] [expr {$y + $w / 2.0}]
                via 1 $x $low($body)
                dict lappend spans below,$body $x
            } else {
                riser $x $y $low($net)
                dict lappend spans below,$net $x
            }
        }
        foreach net $below {
            lappend rowtracks [list $net $low($net) [lsort -real [dict get $spans below,$net]]]
        }
        foreach net $above {
            lappend rowtracks [list $net $high($net) [lsort -real [dict get $spans above,$net]]]
        }
        array unset low
        array unset high
        set base $next
    }
    set top $base

    # ring and straps
    set r1 [expr {-$tw}]; set r2 [expr {$right + $tw}]
    ${ring}ring $r1 0 $r2 [expr {$top + $tw}] {} {} $taps
    set place(left) [expr {$r1 - 0.8}]
    set place(right) [expr {$r2 + 0.8}]
    set straps {}
    set order [dict get $options -order]
    foreach net $order {
        if {![dict exists $levels $net]} {
            error "strap order names $net, which the bank does not have"
        }
    }
    foreach net [concat $order [lmap net [dict keys $levels] {expr {$net in $order ? [continue] : $net}}]] {
        set side [dict get $sides $net]
        if {$side ni {left right}} {
            error "strap side of $net is left or right, not $side"
        }
        dict set straps $net $place($side)
        set place($side) [expr {$place($side) + ($side eq "left" ? -0.8 : 0.8)}]
    }
    foreach entry $rowtracks {
        lassign $entry net y xs
        set x [dict get $straps $net]
        if {$x < 0} {
            track $y [expr {$x - 0.2}] [expr {[lindex $xs end] + 0.3}]
        } else {
            track $y [expr {[lindex $xs 0] - 0.3}] [expr {$x + 0.2}]
        }
    }
    set result {}
    dict for {net x} $straps {
        set ys [lsort -real [dict get $levels $net]]
        strap $x [lindex $ys 0] [lindex $ys end] $ys
        set middle [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        pin $net m3 [expr {$x - 0.165}] [expr {$middle - 0.3}] [expr {$x + 0.165}] [expr {$middle + 0.3}]
        dict set result straps $net [list $x [lindex $ys 0] [lindex $ys end]]
    }
    dict set result tracks $rowtracks
    dict set result ring [list $r1 0 $r2 [expr {$top + $tw}]]
    dict set result box [list [expr {$place(left) + 0.4}] 0 [expr {$place(right) - 0.4}] [expr {$top + $tw}]]
    return $result
}
