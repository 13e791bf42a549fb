# paint a cell from a script and write its views
proc thetra::build {name script outdir} {
    variable current $name
    cellname create $name
    load $name
    drc off
    box values 0 0 0 0
    uplevel #0 $script
    select top cell
    file mkdir [file join $outdir mag] [file join $outdir gds]
    save [file join $outdir mag $name.mag]
    gds write [file join $outdir gds $name.gds]
}

# drc of the loaded cell in the kit's full rules
proc thetra::drccount {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: $why ([llength $boxes])"
    }
    return $count
}

# a subcell painted by a script and saved beside its parent
# Returns the subcell's box, its pins and what the script returned, in its own
# coordinates. The parent is loaded again afterwards with its own pins.
proc thetra::part {name script outdir} {
    variable pins
    variable units
    variable parts
    variable current
    set parent $current
    set current $name
    set outer $pins
    set pins {}
    cellname create $name
    load $name
    set result [uplevel 1 $script]
    select top cell
    set box [lmap value [box values] {expr {$value / double($units)}}]
    file mkdir [file join $outdir mag]
    save [file join $outdir mag $name.mag]
    addpath [file join $outdir mag]
    dict set parts $name [dict create box $box pins $pins result $result]
    set pins $outer
    set current $parent
    load $parent
    return [dict get $parts $name]
}

# an instance of a built part with its lower left corner at x y
# Orientation h mirrors the part about a vertical axis. Returns the part's
# pins in the parent's coordinates.
proc thetra::place {name x y {orientation ""}} {
    variable parts
    variable units
    variable current
    variable blocks
    if {![dict exists $parts $name]} {
        error "no part $name has been built"
    }
    if {$orientation ni {"" h}} {
        error "a part is placed as it is or mirrored by h, not $orientation"
    }
    lassign [dict get $parts $name box] b1 c1 b2 c2
    set at [lmap value [list $x $y $x $y] {expr {round([ongrid $value] * $units)}}]
    box values {*}$at
    if {$orientation eq "h"} {
        getcell $name h
    } else {
        getcell $name
    }
    if {$name ni [cellname list children $current]} {
        error "$name could not be placed"
    }
    set placed {}
    foreach pin [dict get $parts $name pins] {
        lassign $pin net layer x1 y1 x2 y2
        if {$orientation eq "h"} {
            lassign [list [expr {$x + $b2 - $x2}] [expr {$x + $b2 - $x1}]] x1 x2
        } else {
            lassign [list [expr {$x + $x1 - $b1}] [expr {$x + $x2 - $b1}]] x1 x2
        }
        lappend placed [list $net $layer $x1 [expr {$y + $y1 - $c1}] $x2 [expr {$y + $y2 - $c1}]]
    }
    set box [list $x $y [expr {$x + $b2 - $b1}] [expr {$y + $c2 - $c1}]]
    lappend blocks [list $name {*}$box]
    return [dict create box $box pins $placed]
}

# the pins of a placed part on any of the nets named
proc thetra::pick {instance args} {
    set found {}
    foreach pin [dict get $instance pins] {
        if {[lindex $pin 0] in $args} {lappend found $pin}
    }
    if {[llength $found] == 0} {
        error "no pin [join $args { or }] on the instance at [dict get $instance box]"
    }
    return $found
}

# width and height of a built or placed part
proc thetra::width {part} {
    lassign [dict get $part box] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}
proc thetra::height {part} {
    lassign [dict get $part box] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}
