source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval ota {
    variable vdd 1.8
    variable vcm 0.9
    variable vcmi 0.3
    variable load 2.8e-12
    variable feedback 1.5e-12
    variable sampling 2.55e-12
    variable swing 0.8
    variable inner 0.55
    variable margin 0.05
    variable ceiling 35e-6
    # gate overlap per um of width and side, the kit's cgso and cgdo of 0.24 to 0.31 fF/um
    variable overlap 0.3e-15
    variable corners {tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125
                      sf_m40 sf_27 sf_125 fs_m40 fs_27 fs_125}

    # design targets at every corner
    variable targets {
        noise  {max 27   nV/rtHz "input-referred noise at 100 kHz"}
        settle {max 1.2  us      "settling of a 0.8 V step to 1/16384"}
        inner  {min 93   dB      "gain over +-0.55 V"}
        outer  {min 72   dB      "gain over +-0.8 V"}
        phase  {min 60   deg     "phase margin at the converter's beta"}
    }

    # currents of the branches (A)
    variable tail 18e-6
    variable branch 4e-6
    variable reference 1e-6

    # chains of each sink whose gates are on cmc, the rest on ibias
    variable control 2

    # A table length of 24 um is a stack of a 4 um device over a 20 um device.
    variable stacked {24 {4 20}}

    # sizing rules, one a device: type, L, finger W, rule, current, gate, |Vds|
    # A rule is vdsat V or gmid G (fingers for that value at tt_27), scale
    # DEVICE (fingers at the density of DEVICE at tt_27, same type, length and
    # finger width) or fingers M (a count chosen by hand). A current is an
    # expression of tail, branch, reference and I(DEVICE). A device that shares
    # the gate of another names it, and then carries at each corner what its
    # fingers give at that gate voltage.
    variable rules {
        XBN    nfet 24  5 {fingers 1}    reference          -    0.8
        XBM    nfet 24  5 {scale XBN}    reference          XBN  1.0
        XBP    pfet 4   5 {fingers 1}    I(XBM)             -    0.8
        XTAIL  pfet 4   5 {scale XBP}    tail               XBP  0.3
        XUA    pfet 4   5 {scale XBP}    branch             XBP  0.3
        XPA    pfet 1   5 {fingers 32}   I(XTAIL)/2         -    0.9
        XSA    nfet 24  5 {scale XBN}    I(XTAIL)/2+I(XUA)  -    0.3
        XCA    nfet 0.5 5 {vdsat 0.0575} I(XUA)             -    0.3
        XQA    pfet 0.5 5 {vdsat 0.066}  I(XUA)             -    0.3
        XNS    pfet 8   1 {fingers 1}    -                  XBP  0.9
        XND    nfet 8   1 {fingers 1}    I(XNS)             -    0.6
        XRNS   pfet 8   1 {fingers 1}    -                  XBP  0.9
        XRND   nfet 20  1 {fingers 1}    I(XRNS)            -    0.9
        XRNT   nfet 8   1 {fingers 1}    -                  XND  0.3
        XRNF   nfet 1   5 {fingers 12}    I(XRNT)            -    1.5
        XRPS   nfet 8   1 {fingers 1}    -                  XND  0.6
        XRPD   pfet 12  1 {fingers 2}    I(XRPS)            -    1.2
        XRPT   pfet 8   1 {fingers 1}    -                  XBP  0.3
        XRPF   pfet 1   5 {fingers 2}    I(XRPT)            -    1.5
        XBNT   pfet 8   1 {fingers 2}    -                  XBP  0.6
        XBNS   nfet 8   1 {fingers 2}    -                  XND  0.3
        XBNP   pfet 1   5 {fingers 1}    I(XBNT)/2          -    0.9
        XBNC   nfet 1   1 {fingers 1}    I(XBNS)-I(XBNP)    -    0.6
        XBNM   pfet 1   1 {fingers 1}    I(XBNC)            -    0.9
        XBNK   nfet 1   5 {fingers 1}    0                  -    0.3
        XBPT   nfet 8   1 {fingers 1}    -                  XND  0.6
        XBPS   pfet 8   1 {fingers 1}    -                  XBP  0.3
        XBPP   nfet 1   5 {fingers 1}    I(XBPT)/2          -    0.6
        XBPC   pfet 1   1 {fingers 1}    I(XBPS)-I(XBPP)    -    0.6
        XBPM   nfet 1   1 {fingers 1}    I(XBPC)            -    0.6
        XBPK   pfet 1   5 {fingers 1}    0                  -    0.3
    }

    # devices of the schematic that take each rule, in spice/ota.spice
    variable instances {
        XBN {XBN} XBM {XBM} XBP {XBP} XTAIL {XTAIL} XPA {XPA XPB}
        XSA {XSA XSB} XCA {XCA XCB} XQA {XQA XQB} XUA {XUA XUB}
        XNS {XNS} XND {XND}
        XRNS {XRNS} XRND {XRND} XRNT {XRNT} XRNF {XRNF}
        XRPS {XRPS} XRPD {XRPD} XRPT {XRPT} XRPF {XRPF}
        XBNT {ota_boostn.XT} XBNS {ota_boostn.XSR ota_boostn.XSI} XBNP {ota_boostn.XR ota_boostn.XI}
        XBNC {ota_boostn.XCR ota_boostn.XCI} XBNM {ota_boostn.XMR ota_boostn.XMI} XBNK {ota_boostn.XCC}
        XBPT {ota_boostp.XT} XBPS {ota_boostp.XSR ota_boostp.XSI} XBPP {ota_boostp.XR ota_boostp.XI}
        XBPC {ota_boostp.XCR ota_boostp.XCI} XBPM {ota_boostp.XMR ota_boostp.XMI} XBPK {ota_boostp.XCC}
    }

    # devices that draw from vdd, and how many of each the cell holds
    # The reference current enters at ibias from vdd, so XBN is counted.
    variable supplied {
        XBN 1 XBM 1 XTAIL 1 XUA 2 XNS 1 XRNS 1 XRNT 1 XRPS 1 XRPT 1
        XBNS 4 XBPS 4
    }
}

proc ota::current {expression currents} {
    if {$expression eq "-"} {
        error "a device that does not share a gate needs a current"
    }
    variable tail
    variable branch
    variable reference
    set text [string map [list tail $tail branch $branch reference $reference] $expression]
    set text [regsub -all {I\((\w+)\)} $text {[dict get $currents \1]}]
    return [expr [subst $text]]
}

# table corner of each device type at a specification corner
proc ota::corner {type corner} {
    lassign [split $corner _] process temperature
    set letter [string index $process [expr {$type eq "nfet" ? 0 : 1}]]
    return $letter${letter}_$temperature
}

# operating point of a device of a total width, from one finger of the table
proc ota::point {type corner l vds current width finger} {
    set idw [expr {$current * 1e6 / $width}]
    set values [tables::lookup $type [corner $type $corner] $l $vds idw $idw $finger]
    set scale [expr {$width / double($finger)}]
    foreach name {id gm gds gmb cgg} {
        dict set values $name [expr {[dict get $values $name] * $scale}]
    }
    return $values
}

# finger counts and currents from the rules
# Sizes come from tt_27. Currents are found at each corner, since a device
# that shares a gate with another carries what its own fingers give at that
# gate voltage.
proc ota::size {{corner tt_27}} {
    variable rules
    set sizes {}
    set currents {}
    set nominal [expr {$corner eq "tt_27" ? {} : [size tt_27]}]
    foreach {name type l finger rule spec gate vds} $rules {
        lassign $rule kind value
        if {$kind ni {fingers scale vdsat gmid}} {
            error "device $name has no rule $kind"
        }
        if {$kind eq "fingers"} {
            set count $value
        } elseif {[dict size $nominal]} {
            set count [lindex [dict get $nominal $name] 5]
        } elseif {$kind eq "scale"} {
            lassign [dict get $sizes $value] otype owidth oamps ol ofinger
            if {$ofinger != $finger || $ol != $l || $otype ne $type} {
                error "device $name scales $value, a device of another type, length or finger width"
            }
            set count [expr {max(1, round($owidth * [current $spec $currents] / $oamps / $finger))}]
        } else {
            set count [expr {max(1, round([solve $type $l $vds [current $spec $currents] $kind $value $finger] / $finger))}]
        }
        if {$gate ne "-"} {
            lassign [dict get $sizes $gate] stype swidth samps sl sfinger scount svds
            set voltage [dict get [point $stype $corner $sl $svds $samps $swidth $sfinger] vgs]
            set amps [bygate $type $corner $l $vds $voltage [expr {$count * $finger}] $finger]
        } else {
            set amps [current $spec $currents]
        }
        if {$amps < 0} {
            error "device $name carries [format %.3g $amps] A, a negative current"
        }
        dict set currents $name $amps
        dict set sizes $name [list $type [expr {$count * $finger}] $amps $l $finger $count $vds]
    }
    return $sizes
}

# the greatest of a few round current densities that a curve of the table holds
proc ota::densest {table l vds} {
    foreach high {9.0 5.0 3.0 2.0 1.0 0.5} {
        if {![catch {tables::at $table $l $vds idw $high}]} {
            return $high
        }
    }
    error "the table holds no curve at L = $l um, |Vds| = $vds V up to 0.5 uA/um"
}

# current of a width at a gate voltage, by bisection on Id/W
proc ota::bygate {type corner l vds gate width finger} {
    set table [tables::sweep $type [corner $type $corner] $finger]
    set low 1e-4
    set high [densest $table $l $vds]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[dict get [tables::at $table $l $vds idw $middle] vgs] < $gate} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$middle * $width * 1e-6}]
}

# width that gives a quantity at tt_27, by bisection on Id/W
proc ota::solve {type l vds current key target finger} {
    set low 0.02
    set table [tables::sweep $type [corner $type tt_27] $finger]
    set high [densest $table $l $vds]
    set first [dict get [tables::at $table $l $vds idw $low] $key]
    set last [dict get [tables::at $table $l $vds idw $high] $key]
    if {($first - $target) * ($last - $target) > 0} {
        error "no width of $type L = $l gives $key = $target at [format %.3g $current] A"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [dict get [tables::at $table $l $vds idw $middle] $key]
        if {($value - $target) * ($first - $target) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$current * 1e6 / $middle}]
}

# operating points of the devices at one corner
proc ota::points {sizes corner} {
    set result {}
    dict for {name entry} $sizes {
        lassign $entry type width amps l finger count vds
        if {$amps == 0} continue
        dict set result $name [point $type $corner $l $vds $amps $width $finger]
    }
    return $result
}

# a current source or cascode needs its saturation voltage and the margin
proc ota::headroom {name available vdsat} {
    variable margin
    set spare [expr {$available - $vdsat}]
    if {$spare < $margin - 1e-12} {
        error [format "%s has %.0f mV over its saturation voltage of %.0f mV, under the %.0f mV margin" \
            $name [expr {$spare * 1e3}] [expr {$vdsat * 1e3}] [expr {$margin * 1e3}]]
    }
    return $spare
}

# the cell's current against its ceiling
proc ota::drawn {current corner} {
    variable ceiling
    if {$current > $ceiling + 1e-12} {
        error [format "the cell draws %.2f uA at %s, over its ceiling of %.2f uA" \
            [expr {$current * 1e6}] $corner [expr {$ceiling * 1e6}]]
    }
    return $current
}

# voltages of the stacks at one corner
# Each reference is a diode less a follower. The diodes and followers take
# their own drain voltages, found by iteration, and the nmos follower, whose
# body is on ground, takes its threshold shift as gmb/gm times its source.
proc ota::stacks {sizes corner} {
    variable vdd
    variable vcmi
    variable vcm
    variable swing
    set p [points $sizes $corner]
    set refn 0.3
    set refp 1.5
    set diode 0.9
    set pdiode 0.9
    for {set step 0} {$step < 4} {incr step} {
        set rnd [device $sizes XRND $corner [limit $diode]]
        set rnf [device $sizes XRNF $corner [limit [expr {$vdd - $refn}]]]
        set rpd [device $sizes XRPD $corner [limit $pdiode]]
        set rpf [device $sizes XRPF $corner [limit $refp]]
        set diode [dict get $rnd vgs]
        set pdiode [dict get $rpd vgs]
        set refn [expr {($diode - [dict get $rnf vgs]) / (1.0 + [dict get $rnf gmb] / [dict get $rnf gm])}]
        set refp [expr {$vdd - ($pdiode - [dict get $rpf vgs])}]
    }
    set sink [device $sizes XSA $corner [limit $refn]]
    set pair [device $sizes XPA $corner [limit [expr {$vcmi + [dict get $p XPA vgs] - $refn}]]]
    set source [expr {$vcmi + [dict get $pair vgs]}]
    set tail [device $sizes XTAIL $corner [limit [expr {$vdd - $source}]]]
    set top [device $sizes XUA $corner [limit [expr {$vdd - $refp}]]]
    set low [expr {$vcm - $swing / 2.0}]
    set high [expr {$vcm + $swing / 2.0}]
    set checks [list \
        tail [expr {$vdd - $source}] [dict get $tail vdsat] \
        sink $refn [dict get $sink vdsat] \
        "top source" [expr {$vdd - $refp}] [dict get $top vdsat] \
        "nmos cascode" [expr {$low - $refn}] [dict get $p XCA vdsat] \
        "pmos cascode" [expr {$refp - $high}] [dict get $p XQA vdsat]]
    set spares {}
    foreach {name available vdsat} $checks {
        lappend spares $name [headroom "$name at $corner" $available $vdsat]
    }
    dict set p XSA $sink
    dict set p XPA $pair
    dict set p XTAIL $tail
    dict set p XUA $top
    return [dict create refn $refn refp $refp source $source spares $spares points $p sizes $sizes]
}

# one device at a drain voltage
proc ota::device {sizes name corner vds} {
    lassign [dict get $sizes $name] type width amps l finger
    return [point $type $corner $l $vds $amps $width $finger]
}

# drain voltages within the tables
proc ota::limit {vds} {
    return [expr {min(1.5, max(0.15, $vds))}]
}

# booster gains, from gm and gds of their devices
# A booster's output sees its mirror in parallel with its own cascode, whose
# resistance is the cascode gain over the sink's conductance.
proc ota::boosters {p} {
    foreach name {XBNP XBNS XBNC XBNM XBPP XBPS XBPC XBPM} {
        foreach key {gm gds} {
            if {![dict exists $p $name $key]} {
                error "the operating point has no $key of $name"
            }
            set $key.$name [dict get $p $name $key]
        }
    }
    set boostn [expr {${gm.XBNP} / (${gds.XBNM} + ${gds.XBNC} * ${gds.XBNS} / ${gm.XBNC})}]
    set boostp [expr {${gm.XBPP} / (${gds.XBPM} + ${gds.XBPC} * ${gds.XBPS} / ${gm.XBPC})}]
    return [list $boostn $boostp]
}

# DC gain in dB and the two booster gains, from gm and gds of the devices
proc ota::gain {p} {
    foreach name {XPA XSA XCA XQA XUA} {
        foreach key {gm gds} {
            if {![dict exists $p $name $key]} {
                error "the operating point has no $key of $name"
            }
            set $key.$name [dict get $p $name $key]
        }
    }
    lassign [boosters $p] boostn boostp
    set rn [expr {${gm.XCA} / ${gds.XCA} / (${gds.XSA} + ${gds.XPA}) * (1.0 + $boostn)}]
    set rp [expr {${gm.XQA} / ${gds.XQA} / ${gds.XUA} * (1.0 + $boostp)}]
    set rout [expr {$rn * $rp / ($rn + $rp)}]
    return [list [expr {20.0 * log10(${gm.XPA} * $rout)}] $boostn $boostp]
}

# differential gain at an output level, each half with its cascodes at their own drain voltages
proc ota::swung {s level corner} {
    variable vcm
    set p [dict get $s points]
    set sizes [dict get $s sizes]
    set gains {}
    foreach out [list [expr {$vcm + $level / 2.0}] [expr {$vcm - $level / 2.0}]] {
        set half $p
        dict set half XCA [device $sizes XCA $corner [limit [expr {$out - [dict get $s refn]}]]]
        dict set half XQA [device $sizes XQA $corner [limit [expr {[dict get $s refp] - $out}]]]
        lappend gains [expr {10 ** ([lindex [gain $half] 0] / 20.0)}]
    }
    return [expr {20.0 * log10(([lindex $gains 0] + [lindex $gains 1]) / 2.0)}]
}

# small-signal figures at one corner
proc ota::figures {corner} {
    variable load
    variable feedback
    variable sampling
    variable swing
    variable inner
    variable overlap
    set sizes [size $corner]
    set s [stacks $sizes $corner]
    set p [dict get $s points]
    set pi 3.141592653589793

    lassign [gain $p] gain boostn boostp
    set gm [dict get $p XPA gm]

    # feedback factor with the pair's own gate on the summing node
    set pairwidth [lindex [dict get $sizes XPA] 1]
    set gate [expr {[dict get $p XPA cgg] + 2 * $overlap * $pairwidth}]
    set beta [expr {$feedback / ($feedback + $sampling + $gate)}]

    # bandwidth, poles and settling
    set cload [expr {$load + $feedback * (1.0 - $beta)}]
    set gbw [expr {$gm / (2 * $pi * $cload)}]
    set closed [expr {$beta * $gbw}]
    set wide [expr {$pairwidth + [lindex [dict get $sizes XSA] 1] + [lindex [dict get $sizes XCA] 1]}]
    set cfold [expr {[dict get $p XCA cgg] + [dict get $p XBNP cgg] + $overlap * $wide}]
    set pole [expr {[dict get $p XCA gm] / (2 * $pi * $cfold)}]
    set margin [expr {90.0 - atan($closed / $pole) * 180.0 / $pi}]
    set capn [expr {[dict get $p XCA cgg] + [cap $sizes XBNK $corner]}]
    set capp [expr {[dict get $p XQA cgg] + [cap $sizes XBPK $corner]}]
    set boostern [expr {[dict get $p XBNP gm] / (2 * $pi * $capn)}]
    set boosterp [expr {[dict get $p XBPP gm] / (2 * $pi * $capp)}]

    # Each output slews on its branch current until its error falls to the
    # slew rate times the time constant, and settles from there. The cascode
    # on the side that the pair overdrives turns off while it slews, its
    # booster's output falls to ground, and the booster's tail current
    # charges it back to the cascode's gate voltage before the loop closes.
    set slew [expr {[lindex [dict get $sizes XUA] 2] / $cload}]
    set tau [expr {1.0 / (2 * $pi * $closed)}]
    set step [expr {$swing / 2.0}]
    set linear [expr {min($step, $slew * $tau)}]
    set recovery [expr {$capn * ([dict get $s refn] + [dict get $p XCA vgs]) / [lindex [dict get $sizes XBNT] 2]}]
    set settle [expr {($step - $linear) / $slew + $tau * log($linear * 16384.0 / $step) + $recovery}]

    # gain over the two output ranges
    set outer [expr {min([swung $s $swing $corner], [swung $s [expr {-$swing}] $corner])}]
    set innergain [expr {min([swung $s $inner $corner], [swung $s [expr {-$inner}] $corner])}]

    # noise at 100 kHz, each device's share of the input-referred density per side
    # A cascode's own noise reaches the output only through its source node, in
    # the ratio of that node's conductance to the regulated cascode's gm.
    set shares {}
    set through [dict create \
        XPA 1.0 XSA 1.0 XUA 1.0 \
        XCA [expr {([dict get $p XSA gds] + [dict get $p XPA gds]) / ([dict get $p XCA gm] * (1.0 + $boostn))}] \
        XQA [expr {[dict get $p XUA gds] / ([dict get $p XQA gm] * (1.0 + $boostp))}]]
    dict for {name fraction} $through {
        lassign [dict get $sizes $name] type width amps l finger
        set n [tables::noise $type [corner $type $corner] $l [expr {$amps * 1e6 / $width}]]
        # the table is one finger, and the fingers' noise adds in power
        set ratio [expr {$fraction * [dict get $p $name gm] / $gm / sqrt($width / double($finger))}]
        set total [expr {[dict get $n total] * $ratio}]
        set flicker [expr {[dict get $n flicker] * $ratio}]
        dict set shares $name [list $total [expr {sqrt(max(0.0, $total ** 2 - $flicker ** 2))}] $flicker]
    }
    set sum 0.0
    dict for {name share} $shares {
        set sum [expr {$sum + [lindex $share 0] ** 2}]
    }
    set noise [expr {sqrt(2.0 * $sum)}]

    return [dict create stacks $s sizes $sizes gain $gain inner $innergain outer $outer beta $beta \
        gbw $gbw closed $closed pole $pole phase $margin boostern $boostern boosterp $boosterp \
        settle [expr {$settle * 1e6}] noise $noise shares $shares boostn $boostn boostp $boostp \
        supply [supply $sizes] control [control $sizes]]
}

# gate capacitance of a device that carries no current, taken in strong inversion
proc ota::cap {sizes name corner} {
    lassign [dict get $sizes $name] type width amps l finger
    set table [tables::sweep $type [corner $type $corner] $finger]
    set values [tables::at $table $l 0.3 idw 1.0]
    return [expr {[dict get $values cgg] * $width / [dict get $table width]}]
}

# current from vdd, with the reference current at ibias
proc ota::supply {sizes} {
    variable supplied
    set total 0.0
    dict for {name count} $supplied {
        set total [expr {$total + $count * [lindex [dict get $sizes $name] 2]}]
    }
    return $total
}

# share of each sink that the common-mode control carries
# The chains on ibias carry what their gate gives, and the common-mode loop
# sets cmc so that the chains on it carry the rest.
proc ota::control {sizes} {
    variable control
    lassign [dict get $sizes XSA] type width amps l finger count
    lassign [dict get $sizes XBN] btype bwidth bamps
    set fixed [expr {($count - $control) * $finger * $bamps / $bwidth}]
    return [expr {($amps - $fixed) / $amps}]
}

# the booster must sit above the closed-loop bandwidth and below the folding node pole
proc ota::window {name booster closed pole corner} {
    if {$booster <= $closed || $booster >= $pole} {
        error [format "%s booster at %.3g MHz lies outside %.3g to %.3g MHz at %s" \
            $name [expr {$booster / 1e6}] [expr {$closed / 1e6}] [expr {$pole / 1e6}] $corner]
    }
}

# the chains on cmc must carry a positive current no greater than twice their equal share
proc ota::range {sizes share corner} {
    variable control
    set equal [expr {$control / double([lindex [dict get $sizes XSA] 5])}]
    if {$share <= 0 || $share > 2 * $equal} {
        error [format "the chains on cmc carry %.1f %% of the sink at %s, outside 0 to %.1f %%" \
            [expr {$share * 100}] $corner [expr {200 * $equal}]]
    }
}

# the schematic's devices with their sizes, a stack written as its two devices
proc ota::sizes {sizes} {
    variable instances
    variable stacked
    variable control
    set lines [list "# generated by 'tclsh design/ota.tcl' from its sizing rules and design/tables" \
        "# instance type w_um l_um fingers"]
    foreach {rule names} $instances {
        lassign [dict get $sizes $rule] type width amps l finger count
        set parts [list $names $count]
        if {$rule eq "XSA"} {
            set parts [list $names [expr {$count - $control}] {XKA XKB} $control]
        }
        foreach {group number} $parts {
            foreach name $group {
                if {[dict exists $stacked $l]} {
                    foreach half {1 2} length [dict get $stacked $l] {
                        lappend lines [format "%s%d %s %g %g %d" $name $half $type $finger $length $number]
                    }
                } else {
                    lappend lines [format "%s %s %g %g %d" $name $type $finger $l $number]
                }
            }
        }
    }
    return [join $lines \n]
}

# worst value of each design target over the corners, and whether it is met
proc ota::judge {results} {
    variable targets
    set verdicts {}
    dict for {key target} $targets {
        lassign $target sense bound unit words
        set worst ""
        set where ""
        dict for {corner figures} $results {
            set value [dict get $figures $key]
            if {$worst eq "" || ($sense eq "max" ? $value > $worst : $value < $worst)} {
                set worst $value
                set where $corner
            }
        }
        set met [expr {$sense eq "max" ? $worst <= $bound : $worst >= $bound}]
        dict set verdicts $key [list $worst $where $met]
    }
    return $verdicts
}

# figures at every corner
proc ota::sweep {} {
    variable corners
    set results {}
    foreach corner $corners {
        set f [figures $corner]
        window nmos [dict get $f boostern] [dict get $f closed] [dict get $f pole] $corner
        window pmos [dict get $f boosterp] [dict get $f closed] [dict get $f pole] $corner
        drawn [dict get $f supply] $corner
        range [dict get $f sizes] [dict get $f control] $corner
        dict set results $corner $f
    }
    return $results
}

# the tail current at which a target is first missed, in steps of 1 uA down
proc ota::binding {} {
    variable tail
    set saved $tail
    set found {}
    try {
        while {$tail > 4e-6} {
            set tail [expr {$tail - 1e-6}]
            if {[catch {judge [sweep]} verdicts]} {
                set found [list $tail "" $verdicts]
                break
            }
            set missed [lmap {key verdict} $verdicts {expr {[lindex $verdict 2] ? [continue] : $key}}]
            if {[llength $missed]} {
                set found [list $tail $missed $verdicts]
                break
            }
        }
    } finally {
        set tail $saved
    }
    return $found
}

proc ota::report {} {
    variable corners
    variable targets
    variable tail
    variable branch
    set sizes [size]
    set results [sweep]
    set lines {}
    lappend lines "device sizes and operating points at tt_27"
    set t [dict get $results tt_27]
    set p [dict get $t stacks points]
    lappend lines [format "%-6s %-4s %7s %5s %8s %8s %8s %7s %6s" device type w_um l_um i_ua gm_us gds_ns vdsat gm/id]
    dict for {name op} $p {
        lassign [dict get $sizes $name] type width amps l
        lappend lines [format "%-6s %-4s %7.2f %5g %8.3f %8.2f %8.3f %7.3f %6.1f" $name $type $width $l \
            [expr {$amps * 1e6}] [expr {[dict get $op gm] * 1e6}] [expr {[dict get $op gds] * 1e9}] \
            [dict get $op vdsat] [dict get $op gmid]]
    }
    lappend lines "" "input-referred noise at 100 kHz, per side (nV/rtHz): total thermal flicker"
    dict for {name share} [dict get $t shares] {
        lappend lines [format "%-6s %6.2f %6.2f %6.2f" $name {*}$share]
    }
    lappend lines "" [format "%-7s %6s %6s %6s %6s %5s %6s %6s %6s %5s %6s %6s %6s %5s" corner \
        idd_ua gain inner outer noise beta bgbw pole phase boostn boostp settle cmc%]
    set stacks [list "" "headroom over saturation (mV)" \
        [format "%-7s %6s %6s %6s %6s %6s %6s %6s %6s" corner refn_v refp_v source tail sink top ncasc pcasc]]
    foreach corner $corners {
        set f [dict get $results $corner]
        lappend lines [format "%-7s %6.2f %6.1f %6.1f %6.1f %5.2f %6.3f %6.2f %6.1f %5.1f %6.2f %6.2f %6.3f %5.1f" \
            $corner [expr {[dict get $f supply] * 1e6}] [dict get $f gain] [dict get $f inner] \
            [dict get $f outer] [dict get $f noise] [dict get $f beta] [expr {[dict get $f closed] / 1e6}] \
            [expr {[dict get $f pole] / 1e6}] [dict get $f phase] [expr {[dict get $f boostern] / 1e6}] \
            [expr {[dict get $f boosterp] / 1e6}] [dict get $f settle] [expr {[dict get $f control] * 100}]]
        set spares [dict get $f stacks spares]
        lappend stacks [format "%-7s %6.3f %6.3f %6.3f %6.0f %6.0f %6.0f %6.0f %6.0f" $corner \
            [dict get $f stacks refn] [dict get $f stacks refp] [dict get $f stacks source] \
            {*}[lmap name {tail sink "top source" "nmos cascode" "pmos cascode"} {
                expr {[dict get $spares $name] * 1e3}}]]
    }
    lappend lines {*}$stacks
    lappend lines "" "design targets over the 15 corners"
    dict for {key verdict} [judge $results] {
        lassign [dict get $targets $key] sense bound unit words
        lassign $verdict worst where met
        lappend lines [format "%-38s %s %6g %-8s worst %8.3f at %-7s %s" $words $sense $bound $unit $worst $where \
            [expr {$met ? "met" : "missed"}]]
    }
    set worst [tcl::mathfunc::max {*}[lmap corner $corners {dict get $results $corner supply}]]
    lappend lines "" [format "tail %.1f uA, branches %.1f uA, cell %.2f uA at most with the reference" \
        [expr {$tail * 1e6}] [expr {$branch * 1e6}] [expr {$worst * 1e6}]]
    set verdicts [judge $results]
    set missed [lmap {key verdict} $verdicts {expr {[lindex $verdict 2] ? [continue] : $key}}]
    if {[llength $missed]} {
        lappend lines "this sizing misses the target of [join [lmap key $missed {lindex [dict get $targets $key] 3}] { and of }]"
    } else {
        lassign [binding] lower missed verdicts
        if {$lower eq ""} {
            lappend lines "no target is missed down to a tail of 4 uA"
        } elseif {$missed eq ""} {
            lappend lines [format "with the tail at %.1f uA the sizing fails: %s" [expr {$lower * 1e6}] $verdicts]
        } else {
            set words [lmap key $missed {lindex [dict get $targets $key] 3}]
            lappend lines [format "with the tail at %.1f uA the target of %s is missed, so it sets the current" \
                [expr {$lower * 1e6}] [join $words " and of "]]
        }
    }
    return [list $sizes [join $lines \n]]
}

# a sizing attempt takes other branch currents in uA, as tail=18 or branch=5,
# and then prints its report without writing the sizes
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach argument $::argv {
        if {![regexp {^(tail|branch)=([0-9.]+)$} $argument -> name value] || ![string is double -strict $value]} {
            puts stderr "sizing: $argument is not tail=UA or branch=UA"
            exit 1
        }
        set ota::$name [expr {$value * 1e-6}]
    }
    if {[catch {ota::report} result]} {
        puts stderr "sizing: $result"
        exit 1
    }
    lassign $result sizes text
    if {[llength $::argv] == 0} {
        set root [file dirname [file dirname [file normalize [info script]]]]
        set fd [open [file join $root design ota_sizes.txt] w]
        puts $fd [ota::sizes $sizes]
        close $fd
    }
    puts $text
}
