# row of fingers sharing their strips
# The length is one value for every gate or a list with one per gate. Every
# strip is contacted up to metal1. Neighbouring heads closer than the kit's
# spacing are joined when their gates share a net and refused otherwise. Returns each gate's centre, net and head,
# each strip's centre and net, and the right edge of the row.
proc thetra::row {device x0 y w l gates strips head} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "a row of [llength $gates] gates needs [expr {[llength $gates] + 1}] strips"
    }
    set lengths [lengths $l [llength $gates]]
    set strip [expr {[rule licon.width] + 2 * [rule licon.gate]}]
    set bridges {}
    foreach left [lrange $lengths 0 end-1] right [lrange $lengths 1 end] \
            one [lrange $gates 0 end-1] two [lrange $gates 1 end] {
        set first [headspan $left]
        set second [headspan $right]
        set pitch [expr {($left + $right) / 2.0 + $strip}]
        set close 0
        foreach {layer space} [list poly [rule poly.space] li [rule li.space] metal [rule m1.space]] {
            if {$pitch - [dict get $first $layer] - [dict get $second $layer] < $space - 1e-9} {
                set close 1
            }
        }
        if {$close && $one ne $two} {
            error "gate heads of lengths $left and $right are too close at the strip pitch"
        }
        lappend bridges $close
    }
    set placed {}
    set contacts {}
    set x [expr {$x0 + $strip}]
    foreach net $gates length $lengths {
        lappend contacts [list [expr {$x - $strip / 2.0}] [lindex $strips [llength $contacts]]]
        lappend placed [list [expr {$x + $length / 2.0}] $net [finger $device $x $y $w $length $head]]
        set x [expr {$x + $length + $strip}]
    }
    lappend contacts [list [expr {$x - $strip / 2.0}] [lindex $strips end]]

    # heads of one net that stand too close are joined into one
    foreach first [lrange $placed 0 end-1] second [lrange $placed 1 end] close $bridges {
        if {!$close} continue
        lassign [lindex $first 2] x1 c1 unused c2
        set x2 [lindex $second 2 2]
        rect poly $x1 [expr {$c1 - [rule licon.poly]}] $x2 [expr {$c2 + [rule licon.poly]}]
        rect li $x1 $c1 $x2 $c2
        rect m1 $x1 [expr {$c1 - [rule m1.mcon]}] $x2 [expr {$c2 + [rule m1.mcon]}]
    }
    foreach contact $contacts {
        sdcontact $device [lindex $contact 0] $y $w
    }
    return [dict create gates $placed strips $contacts \
        right [expr {$x0 + [rowwidth $l [llength $gates]]}]]
}

proc thetra::lengths {l gates} {
    if {[llength $l] == 1} {
        return [lrepeat $gates $l]
    }
    if {[llength $l] != $gates} {
        error "a row of $gates gates needs one length or $gates, not [llength $l]"
    }
    return $l
}

# width of a row of gates from its first strip to its last
proc thetra::rowwidth {l gates} {
    set strip [expr {[rule licon.width] + 2 * [rule licon.gate]}]
    set width $strip
    foreach length [lengths $l $gates] {
        set width [expr {$width + $length + $strip}]
    }
    return $width
}

# strip nets of a row of paired fingers, drains on the end strips
proc thetra::stripnets {pattern source} {
    set nets [lrepeat [expr {[llength $pattern] + 1}] ""]
    set index 0
    foreach device $pattern {
        foreach strip [list $index [expr {$index + 1}]] {
            set net [expr {$strip % 2 ? $source : "d[string tolower $device]"}]
            set old [lindex $nets $strip]
            if {$old ne "" && $old ne $net} {
                error "pattern $pattern puts $old and $net on strip $strip"
            }
            lset nets $strip $net
        }
        incr index
    }
    return $nets
}
