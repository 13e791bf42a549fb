source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval cmfb {
    variable unit 0.25e-12

    # units of Cc and of Cs per side
    variable choices {{1 1} {2 1} {3 1} {2 2} {3 2}}
    variable phase 2.4e-6
    variable target 5e-3

    # common-mode rise of the outputs while they slew, from the settle bench
    variable rise 0.28

    # largest offset of cmc from ibias with the outputs at vcm, where the
    # loop rests, from the cmfb_rest bench at 15 corners
    variable rest 2.5e-3

    # differential step at each output when Cs meets it in phase 2
    variable step 0.4

    # charge that the three comparators kick into each output when they
    # latch, from the comparator bench, which the loop clears in phase 1
    variable kick 0.45e-12

    # loads of each output besides the CMFB
    # In common mode the summing node floats on the OTA's gates, since C1 and
    # C3 pass charge with their bottom plates shorted, so C2 adds only its
    # series value with those gates. Differentially the summing node is held,
    # and C2 adds its series value with C1, C3 and the gates.
    variable feedback 1.5e-12
    variable sampling 2.0e-12
    variable gates 0.3e-12
    variable switches 0.15e-12
    variable comparators 3
}

# gm and gate capacitance of one side's chains on cmc, from the device tables
proc cmfb::chains {corner} {
    set sizes [ota::size tt_27]
    set share [ota::control $sizes]
    lassign [dict get $sizes XSA] type width amps l finger
    set current [expr {$amps * $share}]
    set point [ota::point nfet $corner $l 0.3 $current [expr {$ota::control * $finger}] $finger]
    return [list [dict get $point gm] [dict get $point cgg] $current]
}

# gate capacitance of one comparator input, its 8 x 5/1 um device in strong inversion
proc cmfb::comparator {corner} {
    set table [tables::sweep nfet [ota::corner nfet $corner] 5]
    set values [tables::at $table 1 0.3 idw 1.0]
    return [expr {[dict get $values cgg] * 40 / [dict get $table width]}]
}

proc cmfb::series {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# figures of Cc and Cs of whole units of the array
proc cmfb::figures {choice corner} {
    variable unit
    variable phase
    variable rise
    variable step
    variable kick
    variable feedback
    variable sampling
    variable gates
    variable switches
    variable comparators
    lassign [chains $corner] gm gate current
    set cmc [expr {2 * $gate}]
    lassign $choice coupling sharing
    set cc [expr {$coupling * $unit}]
    set cs [expr {$sharing * $unit}]
    set others [expr {$comparators * [comparator $corner] + $switches}]
    set common [expr {[series $feedback $gates] + $others + $cc}]
    set differential [expr {[series $feedback [expr {$sampling + $gates}]] + $others}]

    # dividers onto cmc in each phase
    set sampled [expr {2 * $cc / (2 * $cc + $cmc)}]
    set transferred [expr {2 * ($cc + $cs) / (2 * ($cc + $cs) + $cmc)}]

    # the kick cleared in phase 1, the slewing rise in phase 2
    set tau1 [expr {$common / ($sampled * $gm)}]
    set tau2 [expr {($common + $cs) / ($transferred * $gm)}]
    set left1 [expr {$kick / $common * exp(-$phase / $tau1)}]
    set left2 [expr {$rise * exp(-$phase / $tau2)}]

    # Cs shares the charge of cmc once a cycle, which sets how fast a static
    # error of the stored charge dies away
    set refresh [expr {2 * $cs / (2 * ($cc + $cs) + $cmc)}]

    return [dict create cc $cc cs $cs cmc $cmc gm $gm current $current \
        sampled $sampled transferred $transferred tau1 $tau1 tau2 $tau2 \
        left [expr {max($left1, $left2)}] refresh $refresh charge [expr {$cs * $step}] \
        cost [expr {($cc + $cs) / $differential}]]
}

proc cmfb::report {} {
    variable choices
    variable target
    variable rest
    set lines {}
    lassign [chains tt_27] gm gate current
    lappend lines [format "chains on cmc at tt_27: %.2f uA, gm %.1f uS and gate %.2f pF a side" \
        [expr {$current * 1e6}] [expr {$gm * 1e6}] [expr {$gate * 1e12}]]
    lappend lines [format "%-6s %-6s %8s %8s %8s %8s %8s %9s %8s %8s" \
        Cc Cs "phase 1" "phase 2" "tau1, us" "tau2, us" "left, mV" refresh "dq, fC" "load"]
    set chosen ""
    foreach choice $choices {
        # the corner that leaves most
        set worst ""
        foreach corner $ota::corners {
            set f [figures $choice $corner]
            if {$worst eq "" || [dict get $f left] > [dict get $worst left]} {
                set worst $f
                set where $corner
            }
        }
        lassign $choice coupling sharing
        lappend lines [format "%-6s %-6s %7.1f%% %7.1f%% %8.3f %8.3f %8.3f %8.1f%% %8.0f %7.0f%%  %s" \
            "$coupling u" "$sharing u" [expr {100 * [dict get $worst sampled]}] \
            [expr {100 * [dict get $worst transferred]}] [expr {[dict get $worst tau1] * 1e6}] \
            [expr {[dict get $worst tau2] * 1e6}] [expr {[dict get $worst left] * 1e3}] \
            [expr {100 * [dict get $worst refresh]}] [expr {[dict get $worst charge] * 1e15}] \
            [expr {100 * [dict get $worst cost]}] $where]
        # the residue must be small beside the rest offset and the switches'
        # charge injection, which this analysis does not hold
        if {$chosen eq "" && [dict get $worst left] + $rest < $target && [dict get $worst left] < $target / 10} {
            set chosen $choice
        }
    }
    if {$chosen eq ""} {
        error "no choice brings the output common mode within [expr {$target * 1e3}] mV of vcm by the end of a phase"
    }
    lappend lines [format "chosen: Cc of %d and Cs of %d units, the first whose residue stays under a tenth of the %.0f mV target at every corner, beside a rest offset of %.1f mV" \
        {*}$chosen [expr {$target * 1e3}] [expr {$rest * 1e3}]]
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        puts stderr "cmfb: no arguments are taken"
        exit 1
    }
    if {[catch {cmfb::report} text]} {
        puts stderr "cmfb: $text"
        exit 1
    }
    puts $text
}
