# row of fingers at one pitch
# Fingers share their source and drain strips, and every strip is contacted
# up to metal1. Returns each gate's centre, net and head, each strip's centre
# and net, and the right edge of the row.
proc thetra::row {device x0 y w l gates strips head} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "a row of [llength $gates] gates needs [expr {[llength $gates] + 1}] strips"
    }
    set strip [expr {[rule licon.width] + 2 * [rule licon.gate]}]
    set pitch [expr {$l + $strip}]
    set placed {}
    set index 0
    foreach net $gates {
        set x [expr {$x0 + $strip + $index * $pitch}]
        lappend placed [list [expr {$x + $l / 2.0}] $net [finger $device $x $y $w $l $head]]
        incr index
    }
    set contacts {}
    set index 0
    foreach net $strips {
        set x [expr {$x0 + $strip / 2.0 + $index * $pitch}]
        sdcontact $device $x $y $w
        lappend contacts [list $x $net]
        incr index
    }
    return [dict create gates $placed strips $contacts \
        right [expr {$x0 + [rowwidth $l [llength $gates]]}]]
}

# width of a row of gates from its first strip to its last
proc thetra::rowwidth {l gates} {
    set strip [expr {[rule licon.width] + 2 * [rule licon.gate]}]
    return [expr {$strip + $gates * ($l + $strip)}]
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
