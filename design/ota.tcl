source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval ota {
    variable vdd 1.8
    variable vcm 0.9
    variable vcmi 0.3
    variable beta 0.37
    variable load 2.8e-12
    variable feedback 1.5e-12
    variable swing 0.8
    variable margin 0.05
    # gate-drain overlap per um of width, the kit's cgdo of 0.24 to 0.31 fF/um
    variable overlap 0.3e-15
    variable corners {tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125
                      sf_m40 sf_27 sf_125 fs_m40 fs_27 fs_125}

    # currents of the branches (A)
    variable tail 36e-6
    variable branch 4e-6
    variable reference 1e-6

    # sizing rules, one a device: type, L, finger W, rule, current, |Vds|
    # A rule is vdsat V or gmid G (fingers for that value at tt_27), scale
    # DEVICE (fingers at the density of DEVICE, same finger width) or fingers M
    # (a count chosen by hand). A current is an expression of tail, branch,
    # reference and I(DEVICE), or gate DEVICE for a device that shares the gate
    # voltage of DEVICE with fingers of another width.
    variable rules {
        XTAIL  pfet 4   5 {vdsat 0.195}  tail                    0.3
        XPA    pfet 1   5 {gmid 15.44}   tail/2                  0.9
        XSA    nfet 12  5 {vdsat 0.2}    tail/2+branch           0.3
        XCA    nfet 0.5 5 {vdsat 0.0575} branch                  0.3
        XQA    pfet 0.5 5 {vdsat 0.066}  branch                  0.3
        XUA    pfet 4   5 {scale XTAIL}  branch                  0.3
        XBP    pfet 4   5 {scale XTAIL}  2*reference             0.9
        XBN    nfet 8   1 {fingers 4}    reference               0.6
        XBM    nfet 8   1 {scale XBN}    2*reference             0.9
        XCPS   nfet 8   1 {scale XBN}    reference/2             0.6
        XRNT   nfet 8   1 {scale XBN}    reference               0.3
        XRPS   nfet 8   1 {scale XBN}    reference               0.6
        XBNS   nfet 8   1 {scale XBN}    reference/2             0.3
        XBPT   nfet 8   1 {scale XBN}    reference/2             0.6
        XCNS   pfet 4   1 {fingers 1}    {gate XBP}              0.9
        XRNS   pfet 4   1 {fingers 2}    {gate XBP}              0.9
        XRPT   pfet 4   1 {fingers 2}    {gate XBP}              0.3
        XBNT   pfet 4   1 {fingers 1}    {gate XBP}              0.6
        XBPS   pfet 4   1 {fingers 1}    {gate XBP}              0.3
        XCND   nfet 12  1 {fingers 1}    I(XCNS)                 0.9
        XCPD   pfet 12  1 {fingers 1}    I(XCPS)                 1.2
        XRND   nfet 8   1 {fingers 1}    I(XRNS)                 0.9
        XRNF   nfet 1   5 {fingers 4}    I(XRNT)                 1.5
        XRPD   pfet 12  1 {fingers 4}    I(XRPS)                 1.2
        XRPF   pfet 1   5 {fingers 4}    I(XRPT)                 1.5
        XBNP   pfet 1   5 {fingers 1}    I(XBNT)/2               0.9
        XBNC   nfet 1   1 {fingers 1}    I(XBNS)-I(XBNP)         0.6
        XBNM   pfet 2   1 {fingers 1}    I(XBNC)                 0.9
        XBNK   nfet 1   5 {fingers 1}    0                       0.3
        XBPP   nfet 1   5 {fingers 1}    I(XBPT)/2               0.6
        XBPC   pfet 1   1 {fingers 2}    I(XBPS)-I(XBPP)         0.6
        XBPM   nfet 2   1 {fingers 1}    I(XBPC)                 0.6
        XBPK   pfet 1   5 {fingers 1}    0                       0.3
    }

    # devices of the schematic that take each rule, in spice/ota.spice
    variable instances {
        XTAIL {XTAIL} XPA {XPA XPB} XSA {XSA XSB} XCA {XCA XCB} XQA {XQA XQB}
        XUA {XUA XUB} XBP {XBP} XBN {XBN} XBM {XBM} XCPS {XCPS} XRNT {XRNT}
        XRPS {XRPS} XCNS {XCNS} XRNS {XRNS} XRPT {XRPT} XCND {XCND} XCPD {XCPD}
        XRND {XRND} XRNF {XRNF} XRPD {XRPD} XRPF {XRPF}
        XBNT {ota_boostn.XT} XBNP {ota_boostn.XR ota_boostn.XI}
        XBNS {ota_boostn.XSR ota_boostn.XSI} XBNC {ota_boostn.XCR ota_boostn.XCI}
        XBNM {ota_boostn.XMR ota_boostn.XMI} XBNK {ota_boostn.XCC}
        XBPT {ota_boostp.XT} XBPP {ota_boostp.XR ota_boostp.XI}
        XBPS {ota_boostp.XSR ota_boostp.XSI} XBPC {ota_boostp.XCR ota_boostp.XCI}
        XBPM {ota_boostp.XMR ota_boostp.XMI} XBPK {ota_boostp.XCC}
    }
}

proc ota::current {expression currents} {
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
# that shares a gate with fingers of another width carries what its own
# fingers give at that gate voltage.
proc ota::size {{corner tt_27}} {
    variable rules
    set sizes {}
    set currents {}
    foreach {name type l finger rule spec vds} $rules {
        lassign $rule kind value
        if {[lindex $spec 0] eq "gate"} {
            set source [lindex $spec 1]
            lassign [dict get $sizes $source] stype swidth samps sl sfinger
            set gate [dict get [point $stype $corner $sl [lindex $rules [expr {[lsearch -exact $rules $source] + 6}]] \
                $samps $swidth $sfinger] vgs]
            if {$kind ne "fingers"} {
                error "device $name shares a gate and so takes a count of fingers, not $kind"
            }
            set count $value
            set amps [bygate $type $corner $l $vds $gate [expr {$count * $finger}] $finger]
        } else {
            set amps [current $spec $currents]
            switch -- $kind {
                fingers {set count $value}
                scale {
                    lassign [dict get $sizes $value] otype owidth oamps ol ofinger
                    if {$ofinger != $finger} {
                        error "device $name scales $value across finger widths"
                    }
                    set count [expr {max(1, round($owidth * $amps / $oamps / $finger))}]
                }
                vdsat - gmid {
                    set count [expr {max(1, round([solve $type $l $vds $amps $kind $value $finger] / $finger))}]
                }
                default {error "device $name has no rule $kind"}
            }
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
proc ota::ceiling {table l vds} {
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
    set high [ceiling $table $l $vds]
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
    set high [ceiling $table $l $vds]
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

# sizes with the currents of another corner
proc ota::recurrent {sizes corner} {
    set again [size $corner]
    dict for {name entry} $sizes {
        if {[lindex $entry 5] != [lindex [dict get $again $name] 5]} {
            error "device $name sizes differently at $corner"
        }
    }
    return $again
}

# operating points of the rule devices at one corner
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

# voltages of the stacks at one corner
# Each reference is a diode less a follower. The diodes and followers take
# their own drain voltages, found by iteration, and the nmos follower, whose
# body is on ground, takes its threshold shift as gmb/gm times its source.
proc ota::stacks {sizes corner} {
    variable vdd
    variable vcmi
    variable vcm
    variable swing
    set sizes [recurrent $sizes $corner]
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

# one rule device at a drain voltage
proc ota::device {sizes name corner vds} {
    lassign [dict get $sizes $name] type width amps l finger
    return [point $type $corner $l $vds $amps $width $finger]
}

# drain voltages within the tables
proc ota::limit {vds} {
    return [expr {min(1.5, max(0.15, $vds))}]
}

# DC gain in dB and the two booster gains, from gm and gds of the devices
# A booster's output sees its mirror in parallel with its own cascode, whose
# resistance is the cascode gain over the sink's conductance.
proc ota::gain {p} {
    foreach name {XPA XSA XCA XQA XUA XBNP XBNS XBNC XBNM XBPP XBPS XBPC XBPM} {
        foreach key {gm gds} {
            if {![dict exists $p $name $key]} {
                error "the operating point has no $key of $name"
            }
            set $key.$name [dict get $p $name $key]
        }
    }
    set boostn [expr {${gm.XBNP} / (${gds.XBNM} + ${gds.XBNC} * ${gds.XBNS} / ${gm.XBNC})}]
    set boostp [expr {${gm.XBPP} / (${gds.XBPM} + ${gds.XBPC} * ${gds.XBPS} / ${gm.XBPC})}]
    set rn [expr {${gm.XCA} / ${gds.XCA} / (${gds.XSA} + ${gds.XPA}) * (1.0 + $boostn)}]
    set rp [expr {${gm.XQA} / ${gds.XQA} / ${gds.XUA} * (1.0 + $boostp)}]
    set rout [expr {$rn * $rp / ($rn + $rp)}]
    return [list [expr {20.0 * log10(${gm.XPA} * $rout)}] $boostn $boostp]
}

# small-signal figures at one corner
proc ota::figures {sizes corner} {
    variable beta
    variable load
    variable feedback
    variable branch
    variable swing
    set s [stacks $sizes $corner]
    set p [dict get $s points]
    set sizes [dict get $s sizes]
    set pi 3.141592653589793

    lassign [gain $p] gain boostn boostp
    set gm [dict get $p XPA gm]

    # bandwidth, poles and settling
    set cload [expr {$load + $feedback * (1.0 - $beta)}]
    set gbw [expr {$gm / (2 * $pi * $cload)}]
    set closed [expr {$beta * $gbw}]
    set wide [expr {[lindex [dict get $sizes XPA] 1] + [lindex [dict get $sizes XSA] 1] + [lindex [dict get $sizes XCA] 1]}]
    set cfold [expr {[dict get $p XCA cgg] + [dict get $p XBNP cgg] + $ota::overlap * $wide}]
    set pole [expr {[dict get $p XCA gm] / (2 * $pi * $cfold)}]
    set margin [expr {90.0 - atan($closed / $pole) * 180.0 / $pi}]
    set capn [expr {[dict get $p XCA cgg] + [cap $sizes nfet XBNK $corner]}]
    set capp [expr {[dict get $p XQA cgg] + [cap $sizes pfet XBPK $corner]}]
    set boostern [expr {[dict get $p XBNP gm] / (2 * $pi * $capn)}]
    set boosterp [expr {[dict get $p XBPP gm] / (2 * $pi * $capp)}]
    set slew [expr {$branch / $cload}]
    set settle [expr {$swing / 2.0 / $slew + log(16384.0) / (2 * $pi * $closed)}]

    # noise at 100 kHz, each device's share of the input-referred density per side
    set shares {}
    foreach name {XPA XSA XUA} {
        lassign [dict get $sizes $name] type width amps l finger
        set n [tables::noise $type [corner $type $corner] $l [expr {$amps * 1e6 / $width}]]
        # the table is one finger, and the fingers' noise adds in power
        set ratio [expr {[dict get $p $name gm] / $gm / sqrt($width / double($finger))}]
        set total [expr {[dict get $n total] * $ratio}]
        set flicker [expr {[dict get $n flicker] * $ratio}]
        dict set shares $name [list $total [expr {sqrt(max(0.0, $total ** 2 - $flicker ** 2))}] $flicker]
    }
    set sum 0.0
    dict for {name share} $shares {
        set sum [expr {$sum + [lindex $share 0] ** 2}]
    }
    set noise [expr {sqrt(2.0 * $sum)}]

    return [dict create stacks $s gain $gain gbw $gbw closed $closed pole $pole margin $margin \
        boostern $boostern boosterp $boosterp settle $settle noise $noise shares $shares \
        boostn $boostn boostp $boostp]
}

# gate capacitance of a device that carries no current, taken in strong inversion
proc ota::cap {sizes type name corner} {
    lassign [dict get $sizes $name] type width amps l finger
    set table [tables::sweep $type [corner $type $corner] $finger]
    set values [tables::at $table $l 0.3 idw 1.0]
    return [expr {[dict get $values cgg] * $width / [dict get $table width]}]
}

# current from vdd, with the reference current at ibias
proc ota::supply {sizes} {
    set total 0.0
    foreach {name count} {XTAIL 1 XUA 2 XBN 1 XBM 1 XCNS 1 XCPS 1 XRNS 1 XRNT 1 XRPS 1 XRPT 1 XBNS 4 XBPS 4} {
        set total [expr {$total + $count * [lindex [dict get $sizes $name] 2]}]
    }
    return $total
}

# the booster must sit above the closed-loop bandwidth and below the folding node pole
proc ota::window {name booster closed pole corner} {
    if {$booster <= $closed || $booster >= $pole} {
        error [format "%s booster at %.3g MHz lies outside %.3g to %.3g MHz at %s" \
            $name [expr {$booster / 1e6}] [expr {$closed / 1e6}] [expr {$pole / 1e6}] $corner]
    }
}

proc ota::sizes {sizes} {
    variable instances
    set lines [list "# generated by 'tclsh design/ota.tcl' from its sizing rules and design/tables" \
        "# instance type w_um l_um fingers"]
    foreach {rule names} $instances {
        lassign [dict get $sizes $rule] type width amps l finger count
        foreach name $names {
            lappend lines [format "%s %s %g %g %d" $name $type $finger $l $count]
        }
    }
    return [join $lines \n]
}

proc ota::report {} {
    variable corners
    set sizes [size]
    set lines {}
    lappend lines "device sizes and operating points at tt_27"
    set t [figures $sizes tt_27]
    set p [dict get $t stacks points]
    lappend lines [format "%-6s %-4s %7s %5s %8s %8s %8s %7s %6s" device type w_um l_um i_ua gm_us gds_ns vdsat gm/id]
    dict for {name op} $p {
        lassign [dict get $sizes $name] type width amps l
        lappend lines [format "%-6s %-4s %7.2f %5g %8.3f %8.2f %8.2f %7.3f %6.1f" $name $type $width $l \
            [expr {$amps * 1e6}] [expr {[dict get $op gm] * 1e6}] [expr {[dict get $op gds] * 1e9}] \
            [dict get $op vdsat] [dict get $op gmid]]
    }
    lappend lines "" "input-referred noise at 100 kHz, per side (nV/rtHz): total thermal flicker"
    dict for {name share} [dict get $t shares] {
        lappend lines [format "%-6s %6.2f %6.2f %6.2f" $name {*}$share]
    }
    lappend lines "" [format "%-7s %7s %8s %8s %8s %6s %10s %10s %9s" corner gain_db noise_nv \
        bgbw_mhz pole_mhz pm_deg boostn_mhz boostp_mhz settle_us]
    set stacks [list "" "headroom over saturation (mV)" \
        [format "%-7s %6s %6s %6s %6s %6s %6s %6s %6s" corner refn_v refp_v source tail sink top ncasc pcasc]]
    foreach corner $corners {
        set f [figures $sizes $corner]
        window nmos [dict get $f boostern] [dict get $f closed] [dict get $f pole] $corner
        window pmos [dict get $f boosterp] [dict get $f closed] [dict get $f pole] $corner
        lappend lines [format "%-7s %7.1f %8.2f %8.2f %8.1f %6.1f %10.2f %10.2f %9.2f" $corner \
            [dict get $f gain] [dict get $f noise] [expr {[dict get $f closed] / 1e6}] \
            [expr {[dict get $f pole] / 1e6}] [dict get $f margin] [expr {[dict get $f boostern] / 1e6}] \
            [expr {[dict get $f boosterp] / 1e6}] [expr {[dict get $f settle] * 1e6}]]
        set spares [dict get $f stacks spares]
        lappend stacks [format "%-7s %6.3f %6.3f %6.3f %6.0f %6.0f %6.0f %6.0f %6.0f" $corner \
            [dict get $f stacks refn] [dict get $f stacks refp] [dict get $f stacks source] \
            {*}[lmap name {tail sink "top source" "nmos cascode" "pmos cascode"} {
                expr {[dict get $spares $name] * 1e3}}]]
    }
    lappend lines {*}$stacks
    lappend lines "" [format "supply current %.1f uA, output swing %.2f V differential with every stack %.0f mV over saturation" \
        [expr {[supply $sizes] * 1e6}] $ota::swing [expr {$ota::margin * 1e3}]]
    return [list $sizes [join $lines \n]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ota::report} result]} {
        puts stderr "sizing: $result"
        exit 1
    }
    lassign $result sizes text
    set root [file dirname [file dirname [file normalize [info script]]]]
    set fd [open [file join $root design ota_sizes.txt] w]
    puts $fd [ota::sizes $sizes]
    close $fd
    puts $text
}
