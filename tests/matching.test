namespace eval layoutcheck {
    namespace import ::tcltest::*

    # hand-written layouts in magic's format, in its 5 nm units
    proc write {name layers {labels {}}} {
        set file [file join $::root tests cases $name.mag]
        set fd [open $file w]
        puts $fd "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
        foreach {layer boxes} $layers {
            puts $fd "<< $layer >>"
            foreach box $boxes {puts $fd "rect $box"}
        }
        if {[llength $labels]} {
            puts $fd "<< labels >>"
            foreach {layer x y text} $labels {puts $fd "rlabel $layer $x $y $x $y 0 $text"}
        }
        puts $fd "<< end >>"
        close $fd
        return $file
    }

    # p-tap ring of four strips, 100 wide, with an optional gap in the left one
    proc ring {x1 y1 x2 y2 {gap 0}} {
        set left [list "$x1 [expr {$y1 + 100}] [expr {$x1 + 100}] [expr {($y1 + $y2) / 2}]" \
                       "$x1 [expr {($y1 + $y2) / 2 + $gap}] [expr {$x1 + 100}] [expr {$y2 - 100}]"]
        return [list "$x1 $y1 $x2 [expr {$y1 + 100}]" "$x1 [expr {$y2 - 100}] $x2 $y2" \
            {*}$left "[expr {$x2 - 100}] [expr {$y1 + 100}] $x2 [expr {$y2 - 100}]"]
    }

    # row of nmos gates 1000 wide, given as length and gate net, with strips of 56
    proc gates {fingers} {
        set x 200
        set diffusion [list "$x 600 [expr {$x + 56}] 1600"]
        set channels {}
        set poly {}
        set labels {}
        foreach {length net} $fingers {
            set x [expr {$x + 56}]
            lappend channels "$x 600 [expr {$x + $length}] 1600"
            lappend poly "$x 1600 [expr {$x + $length}] 1700"
            lappend labels poly [expr {$x + 10}] 1650 $net
            set x [expr {$x + $length}]
            lappend diffusion "$x 600 [expr {$x + 56}] 1600"
        }
        return [list [list nmos $channels ndiff $diffusion poly $poly psubdiff [ring 0 0 [expr {$x + 256}] 2000]] $labels]
    }

    # capacitor units on an 800 pitch, each top over bottom from a grid of names, - for none
    proc units {grid} {
        set plates {}; set caps {}; set cuts {}; set tops {}; set labels {}
        set y 0
        foreach row [lreverse $grid] {
            set x -800
            foreach name $row {
                incr x 800
                if {$name eq "-"} continue
                lappend plates "$x $y [expr {$x + 600}] [expr {$y + 600}]"
                lappend caps "[expr {$x + 100}] [expr {$y + 100}] [expr {$x + 500}] [expr {$y + 500}]"
                lappend cuts "[expr {$x + 250}] [expr {$y + 250}] [expr {$x + 350}] [expr {$y + 350}]"
                lappend tops "[expr {$x + 200}] [expr {$y + 200}] [expr {$x + 400}] [expr {$y + 400}]"
                set bottom [expr {$name eq "vss" ? "vss" : "${name}_bottom"}]
                set top [expr {$name eq "vss" ? "vss" : "${name}_top"}]
                lappend labels metal3 [expr {$x + 50}] [expr {$y + 50}] $bottom metal4 [expr {$x + 300}] [expr {$y + 210}] $top
            }
            incr y 800
        }
        return [list [list metal3 $plates mimcap $caps mimcc $cuts metal4 $tops] $labels]
    }

    set centred {
        {vss vss vss vss vss}
        {vss c1 c3 c2 vss}
        {vss c2 c3 c1 vss}
        {vss vss vss vss vss}
    }
    set half {
        {vss vss vss vss vss}
        {vss c1 c3 c2 vss}
        {vss c2 c1 c3 vss}
        {vss vss vss vss vss}
    }
    set whole {
        {vss vss vss vss vss}
        {vss c1 c3 c2 vss}
        {vss c1 c3 c2 vss}
        {vss vss vss vss vss}
    }
    set outer {
        {vss vss c4 vss vss}
        {vss c1 c3 c2 vss}
        {vss c2 c3 c1 vss}
        {vss vss vss vss vss}
    }

    set ringpair {
        {vss vss vss vss -   vss vss}
        {vss c1  c2  c3  c2  c1  vss}
        {vss c1  c2  c3  c2  c1  vss}
        {vss vss -   vss vss vss vss}
    }
    set ringone {
        {vss vss vss vss vss vss vss}
        {vss c1  c2  c3  c2  c1  vss}
        {vss c1  c2  c3  c2  c1  vss}
        {vss vss -   vss vss vss vss}
    }
    set inner {
        {vss vss vss vss vss vss vss}
        {vss c1  c2  c3  c2  c1  vss}
        {vss -   c2  c3  c2  c1  vss}
        {vss vss vss vss vss vss vss}
    }

    # switch of two n fingers between a and b, and a dummy on b
    proc tgate {dummy} {
        set channels [list "256 600 286 1000" "342 600 372 1000" "1256 600 1286 [expr {600 + $dummy}]"]
        set diffusion [list "200 600 256 1000" "286 600 342 1000" "372 600 428 1000" \
            "1200 600 1256 [expr {600 + $dummy}]" "1286 600 1342 [expr {600 + $dummy}]"]
        set poly [list "256 1000 286 1100" "342 1000 372 1100" "1256 [expr {600 + $dummy}] 1286 1100"]
        set labels [list ndiff 210 700 a ndiff 296 700 b ndiff 390 700 a \
            ndiff 1210 700 b ndiff 1300 700 b poly 260 1050 on poly 346 1050 on poly 1260 1050 off]
        return [list [list nmos $channels ndiff $diffusion poly $poly] $labels]
    }

    # the check in batch magic on some layouts, as status and lines
    proc check {args} {
        set files [lmap name $args {
            expr {[file exists $name] ? $name : [file join $::root tests cases $name.mag]}
        }]
        lassign [magic [format {
            source %s
            lassign [matching::run {%s} check] status lines
            puts "STATUS $status"
            foreach line $lines {puts "LINE $line"}
        } [list [file join $::root checks matching.tcl]] $files]] code output
        set lines [regexp -all -inline -line {^LINE .*$} $output]
        return [concat [regexp -inline {STATUS \d} $output] [lmap line $lines {string range $line 5 end}] \
            [regexp -inline {ERROR[^\n]*} $output]]
    }

    write ptapring_closed [list psubdiff [ring 0 0 2000 2000] nmos {{900 600 940 1400}} ndiff {{800 600 900 1400} {940 600 1040 1400}}]
    write ptapring_gap [list psubdiff [ring 0 0 2000 2000 1] nmos {{900 600 940 1400}} ndiff {{800 600 900 1400} {940 600 1040 1400}}]
    write diffpair_good {*}[gates {200 vss 200 ga 200 gb 200 gb 200 ga 200 vss}]
    write diffpair_short {*}[gates {199 vss 200 ga 200 gb 200 gb 200 ga 200 vss}]
    write diffpair_signal {*}[gates {200 vss 200 ga 200 gb 200 gb 200 ga 200 ga}]
    write mimarray_centred {*}[units $centred]
    write mimarray_half {*}[units $half]
    write mimarray_whole {*}[units $whole]
    write mimarray_outer {*}[units $outer]
    write mimarray_ring_pair {*}[units $ringpair]
    write mimarray_ring_one {*}[units $ringone]
    write mimarray_inner {*}[units $inner]
    write tgate_half {*}[tgate 400]
    write tgate_wide {*}[tgate 420]
    write widget_any {*}[tgate 400]
    set fd [open [file join $::root tests cases mimarray_garbled.mag] w]
    puts $fd "magic\ntech sky130A\nmagscale 1 2\n<< metal3 >>\nrect 0 0 600 six\n<< end >>"
    close $fd

    case ring-closed {a closed ring passes} -body {
        check ptapring_closed
    } -result {{STATUS 0} {ptapring_closed: ptapring pass: 1 transistors in a closed p-tap ring}}

    case ring-gap {a ring with a gap one grid step wide fails} -body {
        check ptapring_gap
    } -result {{STATUS 1} {ptapring_gap: ptapring fail: 1 of 1 devices lie outside any closed p-tap ring, the first at 4.5 3 um}}

    case dummies-good {a row with end dummies of the fingers' size on the rail passes} -body {
        check diffpair_good
    } -result {{STATUS 0} {diffpair_good: diffpair pass: 2 end dummies, 6 transistors in a closed p-tap ring}}

    case dummy-short {a dummy 5 nm shorter than the fingers fails} -body {
        check diffpair_short
    } -result {{STATUS 1} {diffpair_short: diffpair fail: row at 1.28 3 um: left end l 0.995 um against 1 um beside it}}

    case dummy-signal {a dummy with its gate on a signal net fails} -body {
        check diffpair_signal
    } -result {{STATUS 1} {diffpair_signal: diffpair fail: row at 1.28 3 um: right end gate is on ga, not on a rail}}

    case centroid-centred {an array with every centroid on the centre passes} -body {
        check mimarray_centred
    } -result {{STATUS 0} {mimarray_centred: mimarray pass: 14 dummies, 3 capacitors, worst centroid c1_top/c1_bottom 0.000 um}}

    case centroid-moved {a unit moved one pitch off the centroid fails} -body {
        check mimarray_half
    } -result {{STATUS 1} {mimarray_half: mimarray fail: capacitor c1_top/c1_bottom has its centroid 2.000 um off the array centre; capacitor c3_top/c3_bottom has its centroid 2.000 um off the array centre}}

    set halfline {mimarray_half: mimarray fail: capacitor c1_top/c1_bottom has its centroid 2.000 um off the array centre; capacitor c3_top/c3_bottom has its centroid 2.000 um off the array centre}
    set wholeline {mimarray_whole: mimarray fail: capacitor c1_top/c1_bottom has its centroid 4.000 um off the array centre; capacitor c2_top/c2_bottom has its centroid 4.000 um off the array centre}

    case centroid-orders {two arrays whose centroid errors differ are each reported in both orders} -body {
        list [check mimarray_half mimarray_whole] [check mimarray_whole mimarray_half]
    } -result [list \
        [list {STATUS 1} $halfline $wholeline] [list {STATUS 1} $wholeline $halfline]]

    case dummy-ring {a capacitor on the outer ring of units fails} -body {
        check mimarray_outer
    } -result {{STATUS 1} {mimarray_outer: mimarray fail: unit at 8.5 12.5 um on the outer ring is c4_top over c4_bottom, not a dummy; capacitor c4_top/c4_bottom has its centroid 6.000 um off the array centre}}

    case ring-pair {two ring units missing point-symmetrically about the centre fail} -body {
        check mimarray_ring_pair
    } -result {{STATUS 1} {mimarray_ring_pair: mimarray fail: no unit at 8.5 0.5 um, a gap in the dummy ring; no unit at 16.5 12.5 um, a gap in the dummy ring}}

    case ring-one {one missing ring unit fails as a gap in the ring and moves no centroid} -body {
        check mimarray_ring_one
    } -result {{STATUS 1} {mimarray_ring_one: mimarray fail: no unit at 8.5 0.5 um, a gap in the dummy ring}}

    case inner-missing {a missing capacitor unit fails as a gap inside the array} -body {
        check mimarray_inner
    } -result {{STATUS 1} {mimarray_inner: mimarray fail: no unit at 4.5 4.5 um inside the array; capacitor c1_top/c1_bottom has its centroid 2.749 um off the array centre}}

    case grid-orders {the grid's pitch and gaps are the same with the units in both orders} -body {
        namespace eval :: [list source [file join $::root checks matching.tcl]]
        set points {{0 0} {800 0} {0 1200} {800 1200} {2400 1200} {2400 600}}
        list [::matching::grid $points edge] [::matching::grid [lreverse $points] edge]
    } -result [lrepeat 2 {{{no unit at 8 0 um, a gap in edge} {no unit at 12 0 um, a gap in edge} {no unit at 0 3 um, a gap in edge} {no unit at 4 3 um inside the array} {no unit at 8 3 um inside the array} {no unit at 8 6 um, a gap in edge}} {0 2400 0 1200}}]

    case grid-off {a unit off the grid that the others set fails} -body {
        namespace eval :: [list source [file join $::root checks matching.tcl]]
        lindex [::matching::grid {{0 0} {800 0} {1300 0}} edge] 0
    } -result {{unit at 4 0 um lies off the grid of 2.5 by 0 um} {unit at 6.5 0 um lies off the grid of 2.5 by 0 um} {no unit at 2.5 0 um, a gap in edge} {no unit at 5 0 um, a gap in edge}}

    case switch-half {a switch with a half-width dummy passes} -body {
        check tgate_half
    } -result {{STATUS 0} {tgate_half: tgate pass: switch/dummy widths n 4/2 um}}

    case switch-wide {a dummy wider than half the switch fails} -body {
        check tgate_wide
    } -result {{STATUS 1} {tgate_wide: tgate fail: n-type dummy is 2.1 um wide against a 4 um switch}}

    case worst-orders {the worst of two unequal offsets is found in both orders} -body {
        namespace eval :: [list source [file join $::root checks matching.tcl]]
        list [::matching::worst {c1 0.5 c2 2.0}] [::matching::worst {c2 2.0 c1 0.5}]
    } -result {{c2 2.0} {c2 2.0}}

    case unknown {a cell of no known primitive fails} -body {
        check widget_any
    } -result {{STATUS 1} {widget_any: fail: widget_any is no primitive that this check knows}}

    case missing {a missing layout fails} -body {
        set result [check mimarray_absent]
        list [lindex $result 0] [string match {mimarray_absent: fail: *mimarray_absent.mag cannot be read} [lindex $result 1]]
    } -result {{STATUS 1} 1}

    case garbled {a garbled layout fails} -body {
        string match {*line 5 cannot be parsed: rect 0 0 600 six} [lindex [check mimarray_garbled] 1]
    } -result 1

    case none {a run with no layouts fails} -body {
        check
    } -result {{STATUS 1} {no layouts given}}

    # the built pnp array, and a copy with a gap cut across the collector strip
    # between the centre unit and the one above it, in every tap layer
    proc pnpcases {} {
        set file [file join $::root tests cases pnparray_gap.mag]
        lassign [magic [format {
            thetra::build pnparray_w3p4_3x3 {thetra::pnparray 3.4} .
            box values 6.24um 9.2um 6.54um 10.0um
            foreach layer {psubdiff psubdiffcont locali viali metal1} {erase $layer}
            save %s
        } [list $file]]] code output folder
        if {[regexp {ERROR[^\n]*} $output error]} {
            error $error
        }
        set text [regsub -line {^timestamp .*$} [readfile $file] "timestamp 0"]
        set fd [open $file w]
        puts -nonewline $fd $text
        close $fd
        return [file join $folder mag pnparray_w3p4_3x3.mag]
    }
    set built [pnpcases]

    case pnp-own-rings {a pnp array that the library builds has every unit in a ring of its own} -body {
        check $built
    } -result {{STATUS 0} {pnparray_w3p4_3x3: pnparray pass: emitter groups ea, eb, worst centroid ea 0.000 um, 9 units each in a closed p-tap ring of its own}}

    case pnp-inner-gap {a gap in the collector strip between two units fails and names both} -body {
        check pnparray_gap
    } -result {{STATUS 1} {pnparray_gap: pnparray fail: units at 3.83 3.83 um and 3.83 10.22 um lie in one p-tap ring, not each in a closed ring of its own}}

    case built-pair {a pair that the library builds passes} -body {
        lassign [magic [format {
            thetra::build diffpair_n_w1l1x8 {thetra::diffpair nfet_01v8 1 1 8} .
            source %s
            lassign [matching::run mag/diffpair_n_w1l1x8.mag check] status lines
            puts "STATUS $status"
            foreach line $lines {puts "LINE $line"}
        } [list [file join $::root checks matching.tcl]]]] code output
        concat [regexp -all -inline -line {^(?:STATUS|LINE) .*$} $output] [regexp -inline {ERROR[^\n]*} $output]
    } -result {{STATUS 0} {LINE diffpair_n_w1l1x8: diffpair pass: 8 end dummies, 24 transistors in a closed p-tap ring}}
}
namespace delete layoutcheck
