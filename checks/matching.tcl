namespace eval matching {
    variable rails {vdd vss}
    variable taps {
        p {psubdiff psubdiffcont}
        n {nsubdiff nsubdiffcont}
    }
    variable diffusions {ndiff ndiffc pdiff pdiffc nmos pmos nmoslvt pmoslvt}
    variable classes {diffpair mirror bank tgate mimarray ptapring dnwring pnparray}
}

# rectangles of a magic layout by layer
proc matching::layout {file} {
    if {![file readable $file]} {
        error "$file cannot be read"
    }
    set fd [open $file]
    set lines [split [read $fd] \n]
    close $fd
    if {[lindex $lines 0] ne "magic"} {
        error "$file is not a Magic layout"
    }
    set layers {}
    set layer ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1 || $line eq ""} continue
        if {$ended} {
            error "$file line $number follows the end"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set layer $section
            if {$layer eq "end"} {set ended 1}
            continue
        }
        if {[regexp {^(tech|magscale|timestamp|string|port|rlabel|flabel) } $line]} continue
        if {$layer ni {"" labels properties} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
            continue
        }
        error "$file line $number cannot be parsed: $line"
    }
    if {!$ended} {
        error "$file has no end"
    }
    return $layers
}

# devices that magic extracts from a layout
# Each device is its type, the lower left point that magic gives it, its
# parameters and its terminal nets in the order of the extracted file.
proc matching::devices {file folder} {
    set here [pwd]
    set name [file rootname [file tail $file]]
    file mkdir $folder
    file delete [file join $folder $name.ext]
    cd $folder
    set code [catch {
        load [file normalize [file join $here $file]]
        extract do local
        extract all
    } message]
    cd $here
    if {$code} {
        error "$file cannot be extracted: $message"
    }
    set ext [file join $folder $name.ext]
    if {![file readable $ext]} {
        error "$file gave no extracted netlist"
    }
    set fd [open $ext]
    set text [read $fd]
    close $fd
    set devices {}
    foreach line [split $text \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} $line -> type x y rest]} {
            error "$ext: device line cannot be parsed: $line"
        }
        set parameters {}
        foreach {all key value} [regexp -all -inline {(\w+)=(-?[0-9.]+)} [lindex [split $rest \"] 0]] {
            dict set parameters $key $value
        }
        set nets {}
        foreach {all net} [regexp -all -inline {"([^"]*)"} $rest] {
            lappend nets $net
        }
        lappend devices [dict create type [string map {sky130_fd_pr__ ""} $type] \
            x $x y $y parameters $parameters nets $nets]
    }
    return $devices
}

proc matching::classify {file} {
    variable classes
    set name [file rootname [file tail $file]]
    set class [lindex [split $name _] 0]
    if {$class ni $classes} {
        error "$name is no primitive that this check knows"
    }
    return $class
}

proc matching::mos {devices} {
    set found {}
    foreach device $devices {
        if {[regexp {^[np]fet_} [dict get $device type]]} {lappend found $device}
    }
    return $found
}

proc matching::oftype {devices pattern} {
    set found {}
    foreach device $devices {
        if {[string match $pattern [dict get $device type]]} {lappend found $device}
    }
    return $found
}

# gate box of a transistor
proc matching::gate {device} {
    set x [dict get $device x]
    set y [dict get $device y]
    set parameters [dict get $device parameters]
    foreach key {l w} {
        if {![dict exists $parameters $key]} {
            error "transistor at $x $y has no $key"
        }
    }
    return [list $x $y [expr {$x + [dict get $parameters l]}] [expr {$y + [dict get $parameters w]}]]
}

proc matching::microns {value} {
    return [format %g [expr {$value * 0.005}]]
}

# x intervals that a set of layers covers on a horizontal line
proc matching::covered {layers names y} {
    set spans {}
    foreach name $names {
        if {![dict exists $layers $name]} continue
        foreach box [dict get $layers $name] {
            lassign $box x1 y1 x2 y2
            if {$y1 < $y && $y < $y2} {lappend spans [list $x1 $x2]}
        }
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x1 x2
        if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc matching::spans {merged x1 x2} {
    foreach span $merged {
        lassign $span from to
        if {$from <= $x1 && $x2 <= $to} {return 1}
    }
    return 0
}

# rows of gates that share one diffusion, each sorted from the left
proc matching::rows {layers devices} {
    variable diffusions
    set groups {}
    foreach device $devices {
        lassign [gate $device] x1 y1 x2 y2
        dict lappend groups "$y1 $y2" [list $x1 $x2 $device]
    }
    set rows {}
    dict for {key members} $groups {
        lassign $key y1 y2
        set line [covered $layers $diffusions [expr {($y1 + $y2) / 2.0}]]
        set row {}
        set last ""
        foreach member [lsort -integer -index 0 $members] {
            lassign $member x1 x2 device
            if {$last ne "" && ![spans $line $last $x1]} {
                lappend rows $row
                set row {}
            }
            lappend row $device
            set last $x2
        }
        lappend rows $row
    }
    return $rows
}

# end dummies of every row
proc matching::dummies {layers devices} {
    variable rails
    set faults {}
    set count 0
    foreach row [rows $layers $devices] {
        set first [lindex $row 0]
        set where "row at [microns [dict get $first x]] [microns [dict get $first y]] um"
        if {[llength $row] < 3} {
            lappend faults "$where has [llength $row] gates, too few for a dummy at each end"
            continue
        }
        foreach side {left right} end {0 end} inner {1 end-1} {
            set dummy [lindex $row $end]
            set neighbour [lindex $row $inner]
            set net [lindex [dict get $dummy nets] 1]
            if {$net ni $rails} {
                lappend faults "$where: $side end gate is on $net, not on a rail"
            }
            foreach key {w l} {
                set own [dict get $dummy parameters $key]
                set next [dict get $neighbour parameters $key]
                if {$own != $next} {
                    lappend faults "$where: $side end $key [microns $own] um against [microns $next] um beside it"
                }
            }
            incr count
        }
    }
    return [list $faults $count]
}

# region of the plane around each point, bounded by the taps of one type
# The tap rectangles and the layout's bounds cut the plane into cells, and a
# flood through cells that no tap covers joins every point that a ring with a
# gap leaves open, however narrow the gap. Region 0 reaches the border, and a
# point on a tap has a region of its own.
proc matching::regions {layers type points} {
    variable taps
    set boxes {}
    foreach name [dict get $taps $type] {
        if {[dict exists $layers $name]} {
            lappend boxes {*}[dict get $layers $name]
        }
    }
    if {[llength $boxes] == 0} {
        return [lrepeat [llength $points] 0]
    }
    set xs {}; set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    foreach point $points {
        lassign $point x y
        lappend xs $x; lappend ys $y
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 10}] $xs [expr {[lindex $xs end] + 10}]]
    set ys [concat [expr {[lindex $ys 0] - 10}] $ys [expr {[lindex $ys end] + 10}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i < [llength $xs]} {incr i} {set column([lindex $xs $i]) $i}
    for {set j 0} {$j < [llength $ys]} {incr j} {set row([lindex $ys $j]) $j}

    array set blocked {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set i $column($x1)} {$i < $column($x2)} {incr i} {
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }

    # border first, then one flood from each point not yet reached
    array set region {}
    set border {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend border [list $i 0] [list $i [expr {$rows - 1}]]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend border [list 0 $j] [list [expr {$columns - 1}] $j]
    }
    set starts [list 0 $border]
    set label 0
    foreach point $points {
        lassign $point x y
        lappend starts [incr label] [list [list $column($x) $row($y)]]
    }
    foreach {label queue} $starts {
        while {[llength $queue]} {
            set next {}
            foreach cell $queue {
                lassign $cell i j
                if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} continue
                if {[info exists region($i,$j)] || [info exists blocked($i,$j)]} continue
                set region($i,$j) $label
                lappend next [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] \
                    [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]
            }
            set queue $next
        }
    }

    set found {}
    set label 0
    foreach point $points {
        lassign $point x y
        incr label
        set cell $column($x),$row($y)
        lappend found [expr {[info exists region($cell)] ? $region($cell) : "tap$label"}]
    }
    return $found
}

proc matching::places {devices} {
    return [lmap device $devices {list [dict get $device x] [dict get $device y]}]
}

proc matching::ring {layers type devices {own 0}} {
    set points [places $devices]
    set regions [regions $layers $type $points]
    set name [expr {$type eq "p" ? "p-tap" : "n-tap"}]
    set faults {}
    set open {}
    set members {}
    foreach point $points region $regions {
        if {$region eq "0"} {
            lappend open $point
        } else {
            dict lappend members $region $point
        }
    }
    if {[llength $open]} {
        lassign [lindex $open 0] x y
        lappend faults "[llength $open] of [llength $points] devices lie outside any closed $name ring, the first at [microns $x] [microns $y] um"
    }
    if {$own} {
        dict for {region group} $members {
            if {[llength $group] < 2} continue
            set group [lsort -integer -index 0 [lsort -integer -index 1 $group]]
            set where [join [lmap point $group {join [lmap value $point {microns $value}]}] " um and "]
            lappend faults "units at $where um lie in one $name ring, not each in a closed ring of its own"
        }
    }
    return $faults
}

# extent, pitch and empty places of an array's grid
# The grid is found from the units themselves. Each axis runs from the least
# to the greatest position at the least step between neighbouring positions.
proc matching::grid {points edge} {
    set axes {}
    foreach index {0 1} {
        set values [lsort -integer -unique [lmap point $points {lindex $point $index}]]
        set pitch 0
        foreach from [lrange $values 0 end-1] to [lrange $values 1 end] {
            if {$pitch == 0 || $to - $from < $pitch} {
                set pitch [expr {$to - $from}]
            }
        }
        lappend axes [lindex $values 0] [lindex $values end] $pitch
    }
    lassign $axes left right across bottom top down
    set faults {}
    array set held {}
    foreach point $points {
        lassign $point x y
        set held($x,$y) 1
        if {($across && ($x - $left) % $across) || ($down && ($y - $bottom) % $down)} {
            lappend faults "unit at [microns $x] [microns $y] um lies off the grid of [microns $across] by [microns $down] um"
        }
    }
    set y $bottom
    while {$y <= $top} {
        set x $left
        while {$x <= $right} {
            if {![info exists held($x,$y)]} {
                if {$x == $left || $x == $right || $y == $bottom || $y == $top} {
                    lappend faults "no unit at [microns $x] [microns $y] um, a gap in $edge"
                } else {
                    lappend faults "no unit at [microns $x] [microns $y] um inside the array"
                }
            }
            if {$across == 0} break
            incr x $across
        }
        if {$down == 0} break
        incr y $down
    }
    return [list $faults [list $left $right $bottom $top]]
}

# centroid offsets of unit groups from the centre of the array, in um
proc matching::offsets {groups bounds} {
    lassign $bounds left right bottom top
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {($bottom + $top) / 2.0}]
    set offsets {}
    foreach name [lsort [dict keys $groups]] {
        lassign [mean [dict get $groups $name]] x y
        dict set offsets $name [expr {hypot($x - $cx, $y - $cy) * 0.005}]
    }
    return $offsets
}

# the group farthest off the centre, and its offset
proc matching::worst {offsets} {
    set worst ""
    set most -1
    dict for {name offset} $offsets {
        if {$offset > $most} {
            set worst $name
            set most $offset
        }
    }
    return [list $worst $most]
}

proc matching::mean {points} {
    set x 0.0; set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    return [list [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]]
}

# ring of dummy units and the centroids of a capacitor array
proc matching::capacitors {devices} {
    variable rails
    lassign [grid [places $devices] "the dummy ring"] faults bounds
    lassign $bounds left right bottom top
    set groups {}
    set dummies 0
    foreach device $devices {
        set x [dict get $device x]; set y [dict get $device y]
        lassign [lrange [dict get $device nets] 1 2] upper lower
        set outer [expr {$x == $left || $x == $right || $y == $bottom || $y == $top}]
        set dummy [expr {$upper in $rails && $lower eq $upper}]
        if {$outer && !$dummy} {
            lappend faults "unit at [microns $x] [microns $y] um on the outer ring is $upper over $lower, not a dummy"
        } elseif {$dummy} {
            incr dummies
        }
        if {!$dummy} {
            dict lappend groups $upper/$lower [list $x $y]
        }
    }
    set offsets [offsets $groups $bounds]
    dict for {name offset} $offsets {
        if {$offset > 0.0025} {
            lappend faults [format "capacitor %s has its centroid %.3f um off the array centre" $name $offset]
        }
    }
    lassign [worst $offsets] name offset
    return [list $faults [format "%d dummies, %d capacitors, worst centroid %s %.3f um" \
        $dummies [dict size $groups] $name $offset]]
}

# centroid of every emitter group of a bipolar array
proc matching::emitters {devices} {
    set groups {}
    foreach device $devices {
        lassign [lrange [dict get $device nets] 1 2] base emitter
        if {$emitter eq $base} continue
        dict lappend groups $emitter [list [dict get $device x] [dict get $device y]]
    }
    if {[dict size $groups] < 2} {
        return [list [list "[dict size $groups] emitter groups, not two"] ""]
    }
    lassign [grid [places $devices] "the edge of the array"] faults bounds
    set offsets [offsets $groups $bounds]
    dict for {name offset} $offsets {
        if {$offset > 0.0025} {
            lappend faults [format "emitter group %s has its centroid %.3f um off the array centre" $name $offset]
        }
    }
    lassign [worst $offsets] name offset
    return [list $faults [format "emitter groups %s, worst centroid %s %.3f um" [join [dict keys $offsets] ", "] $name $offset]]
}

# half-size dummy of a switch
# A dummy has both diffusion terminals on one net; each device type's dummy
# must be half the width of its switch and take the other type's switch gate.
proc matching::halfdummy {devices} {
    set faults {}
    set gates {}
    set widths {}
    foreach device $devices {
        lassign [dict get $device nets] body gate first second
        set kind [string index [dict get $device type] 0]
        set role [expr {$first eq $second ? "dummy" : "switch"}]
        dict incr widths $kind,$role [dict get $device parameters w]
        dict lappend gates $kind,$role $gate
    }
    set found {}
    foreach kind {n p} other {p n} {
        if {![dict exists $widths $kind,switch]} continue
        if {![dict exists $widths $kind,dummy]} {
            lappend faults "the ${kind}-type switch has no dummy"
            continue
        }
        set switch [dict get $widths $kind,switch]
        set dummy [dict get $widths $kind,dummy]
        if {2 * $dummy != $switch} {
            lappend faults "${kind}-type dummy is [microns $dummy] um wide against a [microns $switch] um switch"
        }
        if {[dict exists $gates $other,switch] &&
            [lsort -unique [dict get $gates $kind,dummy]] ne [lsort -unique [dict get $gates $other,switch]]} {
            lappend faults "${kind}-type dummy is not clocked by the ${other}-type switch gate"
        }
        lappend found "$kind [microns $switch]/[microns $dummy] um"
    }
    if {[llength $found] == 0} {
        lappend faults "no switch found"
    }
    return [list $faults "switch/dummy widths [join $found {, }]"]
}

# one primitive, one line
proc matching::check {file folder} {
    set name [file rootname [file tail $file]]
    if {[catch {
        set class [classify $file]
        set layers [layout $file]
        set devices [devices $file $folder]
    } message]} {
        return [list 1 "$name: fail: $message"]
    }
    switch -- $class {
        pnparray {set units [oftype $devices pnp_*]; set noun "bipolar units"}
        mimarray {set units [oftype $devices cap_mim_*]; set noun "capacitor units"}
        default  {set units [mos $devices]; set noun transistors}
    }
    if {[llength $units] == 0 && $class ne "tgate"} {
        return [list 1 "$name: $class fail: no $noun"]
    }

    # class checks, then the ring of those that have one
    set faults {}
    set notes {}
    set own 0
    switch -- $class {
        diffpair - mirror - bank {
            lassign [dummies $layers $units] found count
            lappend faults {*}$found
            lappend notes "$count end dummies"
            set type [expr {[string match n* [dict get [lindex $units 0] type]] ? "p" : "n"}]
        }
        ptapring {set type p}
        dnwring  {set type n}
        pnparray {
            lassign [emitters $units] found note
            lappend faults {*}$found
            lappend notes $note
            set type p
            set own 1
        }
        mimarray {
            lassign [capacitors $units] found note
            lappend faults {*}$found
            lappend notes $note
        }
        tgate {
            lassign [halfdummy $units] found note
            lappend faults {*}$found
            lappend notes $note
        }
    }
    if {[info exists type]} {
        lappend faults {*}[ring $layers $type $units $own]
        if {$own} {
            lappend notes "[llength $units] units each in a closed $type-tap ring of its own"
        } else {
            lappend notes "[llength $units] $noun in a closed $type-tap ring"
        }
    }
    if {[llength $faults]} {
        return [list 1 "$name: $class fail: [join $faults {; }]"]
    }
    return [list 0 "$name: $class pass: [join $notes {, }]"]
}

proc matching::run {files folder} {
    set status 0
    set lines {}
    if {[llength $files] == 0} {
        return [list 1 [list "no layouts given"]]
    }
    foreach file $files {
        lassign [check $file [file join $folder [file rootname [file tail $file]]]] failed line
        lappend lines $line
        if {$failed} {set status 1}
    }
    return [list $status $lines]
}

# a report that is missing after a run means the check did not finish
if {[info exists ::env(THETRA_LAYOUTS)]} {
    if {[catch {
        file mkdir build/check
        file delete build/check/report
        lassign [matching::run $::env(THETRA_LAYOUTS) build/check] status lines
        set fd [open build/check/report w]
        puts $fd [join $lines \n]
        close $fd
    } message]} {
        puts stderr "layout check: $message"
        exit 2
    }
    exit $status
}
