namespace eval thetra::rules {
    variable statements {}
    variable value
    array set value {}
}

# text of a kit file with its continued lines joined
proc thetra::rules::slurp {file what} {
    if {![file readable $file]} {
        error "$what $file cannot be read"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd
    regsub -all {\\\n} $text " " text
    return $text
}

# magic drc statements
proc thetra::rules::parse {techfile} {
    variable statements
    set text [slurp $techfile "rule file"]

    set statements {}
    set inside 0
    set scale 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {$line eq "drc"} {set inside 1}
            continue
        }
        if {$line eq "end"} break
        if {[regexp {^scalefactor\s+(\d+)} $line -> factor]} {
            set scale $factor
            continue
        }
        if {[regexp {^cif\w+\s.*"(.*\(([^()]*)\))"\s*$} $line -> message name]} {
            lappend statements [list message $name {} $message]
            continue
        }
        if {![regexp {^(width|spacing|widespacing|surround|overhang|extend|area)\s+(.*)$} $line -> kind rest]} {
            continue
        }
        if {![regexp {^(.*?)"(.*)"\s*$} $rest -> fields message]} continue
        if {![regexp {\(([^()]*)\)\s*$} $message -> name]} continue
        set fields [regexp -all -inline {\S+} $fields]
        switch -- $kind {
            width    {set layers [list [lindex $fields 0]]; set number [lindex $fields 1]}
            area     {set layers [list [lindex $fields 0]]; set number [lindex $fields 1]}
            widespacing {set layers [list [lindex $fields 0] [lindex $fields 2]]; set number [lindex $fields 3]}
            default  {set layers [lrange $fields 0 1]; set number [lindex $fields 2]}
        }
        if {![string is integer -strict $number]} continue
        lappend statements [list $kind $name $layers $number]
    }
    if {$scale == 0 || [llength $statements] == 0} {
        error "rule file $techfile has no drc section"
    }

    # values count lambda, 10 nm in this kit, over the scale factor
    set length [expr {0.01 / $scale}]
    set converted {}
    foreach statement $statements {
        lassign $statement kind name layers number
        switch -- $kind {
            message {}
            area    {set number [expr {round($number * $length * $length * 1e6) / 1e6}]}
            default {set number [expr {round($number * $length * 1e4) / 1e4}]}
        }
        lappend converted [list $kind $name $layers $number]
    }
    set statements $converted
    return [llength $statements]
}

proc thetra::rules::names {list} {
    set names {}
    foreach item [split $list ,] {
        lappend names [string trimleft [lindex [split $item /] 0] *]
    }
    return $names
}

# one rule by kind, name and layers
proc thetra::rules::lookup {kind name layer {other ""}} {
    variable statements
    set found {}
    foreach statement $statements {
        lassign $statement skind sname layers number
        if {$skind ne $kind || $sname ne $name} continue
        if {$layer ni [names [lindex $layers 0]]} continue
        if {$other ne "" && $other ni [names [lindex $layers 1]]} continue
        lappend found $number
    }
    set found [lsort -unique -real $found]
    if {[llength $found] != 1} {
        error "rule $kind $name on $layer: [llength $found] values in the kit's drc section"
    }
    return [lindex $found 0]
}

# the numbers typed into a rule's message, in micrometres
proc thetra::rules::quoted {name} {
    variable statements
    foreach statement $statements {
        lassign $statement kind sname layers message
        if {$kind eq "message" && $sname eq $name} {
            set numbers {}
            foreach {all number} [regexp -all -inline {([0-9.]+)um} $message] {
                lappend numbers $number
            }
            if {[llength $numbers] > 0} {return $numbers}
        }
    }
    error "rule $name has no quoted figures in the kit's drc section"
}

# emitter area window of a kit bipolar from the extraction section
proc thetra::rules::emitter {techfile device} {
    set text [slurp $techfile "rule file"]
    set pattern [format {device\s+msubcircuit\s+sky130_fd_pr__%s\s[^\n]*a1>([0-9.]+)\s+a1<([0-9.]+)} $device]
    set found {}
    foreach {all low high} [regexp -all -inline $pattern $text] {
        lappend found [list $low $high]
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "device $device: [llength $found] emitter area windows in $techfile"
    }
    return [lindex $found 0]
}

# device limits from the kit's magic device defaults
proc thetra::rules::device {kit device} {
    set script [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.tcl]
    set text [slurp $script "device file"]
    set head "proc sky130::sky130_fd_pr__${device}_defaults {} \{"
    set first [string first $head $text]
    if {$first < 0} {
        error "device $device has no defaults in $script"
    }
    set first [expr {$first + [string length $head]}]
    set last [string first "\n\}" $text $first]
    set body [string trim [string range $text $first [expr {$last - 1}]]]
    if {[catch {lindex $body 1} body] || [llength $body] % 2} {
        error "device $device defaults in $script cannot be read"
    }
    return $body
}

proc thetra::rules::load {kit} {
    variable value
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "kit $kit is not installed under $::env(PDK_ROOT)"
    }
    set techfile [file join $root libs.tech magic $kit.tech]
    parse $techfile
    array unset value

    foreach {key kind name layers} {
        diff.width        width    diff/tap.1               ndiff
        diff.space        spacing  diff/tap.3               alldifflv
        diff.nwell        spacing  diff/tap.9               ndiff
        ptap.nwell        spacing  diff/tap.11              psd
        nwell.ntap        surround diff/tap.10              nsd
        nwell.pdiff       surround diff/tap.8               pdiff
        nwell.width       width    nwell.1                  allnwell
        nwell.space       spacing  nwell.2a                 allnwell
        dnwell.width      width    dnwell.2                 dnwell
        dnwell.nwell      spacing  nwell.7                  allnwell
        poly.width        width    poly.1a                  allpoly
        poly.space        spacing  poly.2                   allpoly
        poly.diff         spacing  poly.4                   allpolynonfet
        poly.endcap       overhang poly.8                   {poly allfetsstd}
        diff.extension    overhang poly.7                   ndiff
        licon.width       width    licon.1                  ndc
        licon.space       spacing  licon.2                  allndiffcont
        licon.gate        spacing  licon.11                 {ndc nfet}
        licon.diff        surround licon.5a                 ndc
        licon.diffend     surround licon.5c                 ndc
        licon.pdiffend    surround licon.5c                 pdc
        licon.tap         surround licon.7                  psc
        licon.poly        surround licon.8                  pc
        licon.polyend     surround licon.8a                 pc
        pcon.diff         spacing  licon.14                 pc
        pcon.pdiff        spacing  {licon.9 + psdm.5a}      pc
        li.width          width    li.1                     li
        li.space          spacing  li.3                     locali
        li.contact        surround li.5                     ndc
        li.area           area     li.6                     {allli}
        mcon.width        width    mcon.1                   mcon
        mcon.space        spacing  mcon.2                   mcon
        m1.width          width    met1.1                   m1
        m1.space          spacing  met1.2                   allm1
        m1.mcon           surround met1.4                   mcon
        m1.mconend        surround met1.5                   mcon
        m1.area           area     met1.6                   allm1
        via1.width        width    {via.1a + 2 * via.4a}    v1
        via1.space        spacing  {via.2 - 2 * via.4a}     v1
        m1.via1end        surround {via.5a - via.4a}        v1
        m2.via1end        surround {met2.5 - met2.4}        v1
        m2.width          width    met2.1                   allm2
        m2.space          spacing  met2.2                   allm2
        m2.area           area     met2.6                   allm2
        via2.width        width    {via2.1a + 2 * via2.4}   v2
        via2.space        spacing  {via2.2 - 2 * via2.4}    v2
        m2.via2end        surround {via2.4a - via2.4}       v2
        m3.via2           surround met3.4                   v2
        m3.width          width    met3.1                   allm3
        m3.space          spacing  met3.2                   allm3
        m3.area           area     met3.6                   allm3
        via3.width        width    {via3.1 + 2 * via3.4}    v3
        m3.via3end        surround {via3.5 - via3.4}        v3
        m4.via3           surround {met4.3 - via3.4}        v3
        m4.width          width    met4.1                   allm4
        m4.space          spacing  met4.2                   allm4
        m4.widespace      widespacing met4.5b               allm4
        capm.width        width    capm.1                   mimcap
        capm.space        spacing  capm.2a                  mimcap
        m3.capm           surround capm.3                   mimcap
        capm.m3space      spacing  capm.11                  metal3
        capm.via2         spacing  {capm.8 - via2.4}        via2
        capm.via3         spacing  {capm.5 - via3.4}        mimcap
        capm.mimcc        surround {capm.4 - via3.4}        mimcc
        m4.mimcc          surround {met4.3 - via3.4}        mimcc
    } {
        set value($key) [lookup $kind $name {*}$layers]
    }
    lassign [quoted {nwell.5a, 7}] value(dnwell.nwellout) value(dnwell.nwellin)
    foreach device {pnp_05v5_W3p40L3p40} {
        lassign [emitter $techfile $device] value($device.amin) value($device.amax)
    }
    foreach device {nfet_01v8 pfet_01v8} {
        set defaults [device $kit $device]
        foreach limit {wmin lmin} {
            if {![dict exists $defaults $limit]} {
                error "device $device has no $limit"
            }
            set value($device.$limit) [dict get $defaults $limit]
        }
    }
    return $techfile
}

proc thetra::rules::get {key} {
    variable value
    if {![info exists value($key)]} {
        error "no rule $key loaded"
    }
    return $value($key)
}
