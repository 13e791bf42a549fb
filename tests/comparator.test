namespace eval comparator {
    namespace import ::tcltest::*
    source [file join $::root benches samples.tcl]

    variable route [file join $::root build signoff thetra.sim.tgate_ron]
    variable run [file join $route spec tgate_ron ss_m40]
    variable ports {inp inn refp refn latch outp outn vdd vss}

    # the ss_m40 model header of the switch route, or a mismatch sample of it
    proc header {{seed 0}} {
        variable run
        set head [modelheader [file join $run run.sp]]
        if {$seed} {
            set head [reset [reset $head {\.param MC_MM_SWITCH=} 1] {\.option seed=} $seed]
        }
        return $head
    }

    # The planted source is a deliberate test bug. Its negative end faces the
    # comparator, so it reads as an offset of its own sign at inp.
    proc plant {text pin volts} {
        variable ports
        set line "xdut $ports comparator"
        if {[llength [lsearch -all -exact [split $text \n] $line]] != 1} {
            error "no single xdut line to plant a source at"
        }
        set index [lsearch -exact $ports $pin]
        if {$index < 0} {
            error "$pin is no port of the comparator"
        }
        set patch "* deliberate test bug: $volts V in series with $pin\n"
        append patch "xdut [lreplace $ports $index $index planted] comparator\n"
        append patch "vplanted $pin planted $volts"
        return [string map [list $line $patch] $text]
    }

    # a copy of the bench set to its trip-point mode at a threshold common mode
    proc trips {text common} {
        return [retune $text [list trips 1 refcm $common]]
    }

    # the figures of a run log as a dictionary, refusing a failed run
    proc figures {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^Error} $line]} {
                error "the run failed: $line"
            }
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "$name = $value is not a number"
                }
                dict set found $name $value
            }
        }
        return $found
    }

    # a deck after a model header, with the schematic as its cell
    proc simulate {deck head {cell {}}} {
        variable route
        if {$cell eq ""} {
            set cell [readfile [file join $::root spice comparator.spice]]
        }
        set startup [file join $route spice]
        if {![file readable [file join $startup .spiceinit]]} {
            error "the signoff run left no start-up file in $startup"
        }
        set folder [makeDirectory comparator.[incr ::comparatorruns]]
        set fd [open [file join $folder comparator.spice] w]
        puts $fd $cell
        close $fd
        set fd [open [file join $folder run.sp] w]
        puts $fd $head
        puts $fd ".include comparator.spice"
        puts $fd [join [lrange [split $deck \n] 1 end] \n]
        close $fd
        set code [catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$2" ngspice -b run.sp 2>&1} sh \
            $folder [file normalize $startup]} output]
        if {$code} {
            error "ngspice stopped: $output"
        }
        return $output
    }

    proc bench {} {
        return [readfile [file join $::root benches comparator.sp]]
    }

    proc bisection {} {
        return [readfile [file join $::root tests cases comparator_bisection.sp]]
    }

    proc ramp {} {
        return [readfile [file join $::root tests cases comparator_ramp.sp]]
    }

    proc near {value reference tolerance} {
        return [expr {abs($value - $reference) <= $tolerance}]
    }

    # op of the input pairs and tail, drains at vdd, at a signal and a
    # threshold difference, giving the threshold pair's gm over the signal pair's
    proc ratio {head signal threshold common} {
        set devices {}
        foreach line [split [readfile [file join $::root spice comparator.spice]] \n] {
            if {[regexp {^X(SA|SB|RA|RB|DUMA|DUMB|T) } $line]} {lappend devices $line}
        }
        if {[llength $devices] != 7} {
            error "the schematic has [llength $devices] of the seven input stage devices"
        }
        set gm {@m.xstage.x%s.msky130_fd_pr__nfet_01v8[gm]}
        set deck [join [list "Input pairs at the reset level of their drains" \
            ".subckt stage inp inn refp refn latch da db vdd vss" {*}$devices ".ends" \
            "xstage inp inn refp refn vdd vdd vdd vdd 0 stage" \
            "vsupply vdd 0 {vdd}" \
            "vinp inp 0 {0.9+$signal/2}" "vinn inn 0 {0.9-$signal/2}" \
            "vrefp refp 0 {$common+$threshold/2}" "vrefn refn 0 {$common-$threshold/2}" \
            ".control" "op" \
            "let signal = [format $gm sa] + [format $gm sb]" \
            "let threshold = [format $gm ra] + [format $gm rb]" \
            "let ratio = threshold/signal" \
            {echo "ratio = $&ratio"} ".endc" ".end"] \n]
        return [dict get [figures [simulate $deck $head]] ratio]
    }

    case near-limit {readings just past the tolerance disagree in both orders} -body {
        list [near 10.49 10 0.5] [near 9.51 10 0.5] [near 10.51 10 0.5] [near 9.49 10 0.5] \
            [near -10.49 -10 0.5] [near -9.49 -10 0.5]
    } -result {1 1 0 0 1 0}

    case nominal {the schematic at ss_m40 prints every figure, decides right at the range ends and has no offset} -body {
        set found [figures [simulate [bench] [header]]]
        list [lsort [dict keys $found]] [dict get $found wrong_decisions] [near [dict get $found offset_mv] 0 0.1]
    } -result {{decision_ns idd_ua kick_inn_fc kick_inp_fc kick_refn_fc kick_refp_fc offset_mv wrong_decisions} 0 1}

    case ramp-bisection {on a mismatch sample a slow ramp of 0.1 mV a decision, a bisection from 40 mV either side and the bench agree within 0.5 mV} -body {
        set bench [dict get [figures [simulate [bench] [header 2]]] offset_mv]
        set ramp [dict get [figures [simulate [ramp] [header 2]]] offset_mv]
        set halves [dict get [figures [simulate [bisection] [header 2]]] offset_mv]
        puts "comparator sample 2, ss_m40: bench $bench mV, ramp $ramp mV, bisection $halves mV"
        list [expr {abs($bench) > 1}] [near $ramp $halves 0.5] [near $bench $ramp 0.5] [near $bench $halves 0.5]
    } -result {1 1 1 1}

    case planted-inp {a 10 mV source in series with inp reads back as +10 mV} -body {
        set base [dict get [figures [simulate [bench] [header]]] offset_mv]
        set planted [dict get [figures [simulate [plant [bench] inp 10m] [header]]] offset_mv]
        near [expr {$planted - $base}] 10 0.5
    } -result 1

    case planted-inn {a 10 mV source in series with inn reads back as -10 mV} -body {
        set base [dict get [figures [simulate [bench] [header]]] offset_mv]
        set planted [dict get [figures [simulate [plant [bench] inn 10m] [header]]] offset_mv]
        near [expr {$planted - $base}] -10 0.5
    } -result 1

    case departure-orders {the trip departure is the larger of the two, whichever trip point departs more} -body {
        set results {}
        foreach volts {2m -2m} {
            set found [figures [simulate [plant [trips [bench] 0.91] inp $volts] [header]]]
            set high [expr {abs([dict get $found trip_hi_mv] - 62.5)}]
            set low [expr {abs([dict get $found trip_lo_mv] + 62.5)}]
            lappend results [expr {$high > $low}] [near [dict get $found trip_departure_mv] [expr {max($high, $low)}] 1e-6]
        }
        set results
    } -result {1 1 0 1}

    case trip-gm-ratio {the c_hi trip point at ss_m40 against 62.5 mV times the pairs' gm ratio, within 20 % of its departure} -body {
        set found [figures [simulate [trips [bench] 0.91] [header]]]
        set trip [dict get $found trip_hi_mv]
        set predicted [expr {62.5 * [ratio [header] [expr {$trip / 1e3}] 62.5e-3 0.91]}]
        set departure [expr {$trip - 62.5}]
        puts [format "comparator c_hi trip point, ss_m40, threshold pair at 0.91 V: %.3f mV, from the gm ratio %.3f mV" $trip $predicted]
        list [expr {$departure > 0}] [near $predicted $trip [expr {0.2 * abs($departure)}]]
    } -result {1 1}

    case threshold-high {with the threshold pair at 1.0 V the trip points depart by more than 5 mV} -body {
        set folder [makeDirectory threshold.copy]
        file mkdir [file join $folder benches]
        file copy -force [file join $::root benches comparator.sp] [file join $folder benches comparator.sp]
        exec patch -s -d $folder -p1 < [file join $::root tests faults comparator_threshold_cm.patch]
        set found [figures [simulate [readfile [file join $folder benches comparator.sp]] [header]]]
        puts "comparator threshold pair at 1.0 V, ss_m40: trip_hi_mv [dict get $found trip_hi_mv], trip_lo_mv [dict get $found trip_lo_mv]"
        expr {[dict get $found trip_departure_mv] > 5}
    } -result 1

    case range-wrong {a -0.9 V source in series with inp turns the three decisions at the lower range end} -body {
        set output [simulate [plant [bench] inp -0.9] [header]]
        list [regexp -line {^comparator: no trip point} $output] [dict get [figures $output] wrong_decisions]
    } -result {1 3}

    case statistics-orders {least and greatest are found whichever order the samples come in} -body {
        set forward [samples::statistics {{1 -2.0} {2 0.5} {3 4.0}}]
        set backward [samples::statistics {{1 4.0} {2 0.5} {3 -2.0}}]
        list [dict get $forward least] [dict get $forward greatest] [dict get $backward least] [dict get $backward greatest]
    } -result {{1 -2.0} {3 4.0} {3 -2.0} {1 4.0}}

    case statistics-hand {mean, sigma and the 3-sigma bounds of three samples match a hand calculation} -body {
        set figures [samples::statistics {{1 1.0} {2 2.0} {3 6.0}}]
        list [dict get $figures mean] [format %.6f [dict get $figures sigma]] \
            [format %.6f [dict get $figures low]] [format %.6f [dict get $figures high]]
    } -result {3.0 2.645751 -4.937254 10.937254}

    case statistics-one {a spread of one sample fails} -body {
        samples::statistics {{1 1.0}}
    } -returnCodes error -result {a spread needs two samples or more, not 1}

    case reading-missing {a run log with no figure fails} -body {
        samples::reading "comparator: no trip point inside the ramp from -0.04 V up" offset_mv
    } -returnCodes error -result {the run prints 0 offset_mv figures}

    case reading-garbled {a figure that is not a number fails} -body {
        samples::reading "offset_mv = 1.2x" offset_mv
    } -returnCodes error -result {offset_mv = 1.2x is not a number}

    case reading-error {an ngspice error line fails the run} -body {
        samples::reading "offset_mv = 1.0\nError: no such vector found" offset_mv
    } -returnCodes error -result {the run failed: Error: no such vector found}

    case gather-no-log {a sample folder without its run log fails} -body {
        set folder [makeDirectory samples.nolog]
        foreach number {1 2} {
            file mkdir [file join $folder tt_m40_sample_$number]
        }
        makeFile "offset_mv = 1.5" run.log [file join $folder tt_m40_sample_1]
        samples::gather $folder offset_mv 2
    } -returnCodes error -result {sample 2 has no run log}

    case gather-short {fewer samples than asked fail} -body {
        set folder [makeDirectory samples.short]
        file mkdir [file join $folder tt_m40_sample_1]
        makeFile "offset_mv = 1.5" run.log [file join $folder tt_m40_sample_1]
        samples::gather $folder offset_mv 2
    } -returnCodes error -match glob -result {* holds 1 samples, not 2}

    case gather-garbled {a garbled sample names its number} -body {
        set folder [makeDirectory samples.garbled]
        foreach number {1 2} value {1.5 0.3.1} {
            file mkdir [file join $folder tt_m40_sample_$number]
            makeFile "offset_mv = $value" run.log [file join $folder tt_m40_sample_$number]
        }
        samples::gather $folder offset_mv 2
    } -returnCodes error -result {sample 2: offset_mv = 0.3.1 is not a number}

    case plant-no-instance {a deck without the comparator instance cannot be planted} -body {
        plant [string map {"xdut " "xother "} [bench]] inp 10m
    } -returnCodes error -result {no single xdut line to plant a source at}
}
namespace delete comparator
