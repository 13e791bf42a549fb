namespace eval otabench {
    namespace import ::tcltest::*

    variable run [file join $::root build signoff thetra.sim.tgate_ron spec tgate_ron ss_m40]

    # name = value lines, refusing a run that printed an ngspice error
    proc figures {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^Error} $line]} {
                error "the run failed: $line"
            }
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "figure $name = $value is not a number"
                }
                dict set found $name $value
            }
        }
        return $found
    }

    proc figure {found name} {
        if {![dict exists $found $name]} {
            error "the run prints no $name"
        }
        return [dict get $found $name]
    }

    # a deck and the stand-in, each with some parameters changed, after the
    # model header of a signoff sim run
    proc simulate {deck {changes {}} {standin {}} {cell {}}} {
        variable run
        if {$cell eq ""} {
            set cell [readfile [file join $::root tests cases ota_standin.spice]]
        }
        set body [lrange [split [retune [readfile [file join $::root $deck]] $changes] \n] 1 end]
        set folder [makeDirectory otabench.[incr ::otabenchruns]]
        set fd [open [file join $folder ota.spice] w]
        puts $fd [retune $cell $standin]
        close $fd
        set fd [open [file join $folder run.sp] w]
        puts $fd [modelheader [file join $run run.sp]]
        puts $fd ".include ota.spice"
        puts $fd [join $body \n]
        close $fd
        set code [catch {exec sh -c {cd "$1" && ngspice -b run.sp 2>&1} sh $folder} output]
        set found [figures $output]
        if {$code} {
            error "ngspice stopped: $output"
        }
        return $found
    }

    # the stand-in's gain at an output level, from its soft limit
    proc known {level {tilt 0}} {
        set limit [expr {$level > 0 ? 1 + $tilt : 1 - $tilt}]
        return [expr {80 + 20 * log10(1 - ($level / $limit) ** 2)}]
    }

    proc near {value reference tolerance} {
        return [expr {abs($value - $reference) <= $tolerance}]
    }

    case near-limit {figures just past the tolerance disagree in both orders} -body {
        list [near 80.09 80 0.1] [near 79.91 80 0.1] [near 80.11 80 0.1] [near 79.89 80 0.1] \
            [near 80 80.11 0.1] [near 80.11 80 0.1]
    } -result {1 1 0 0 0 0}

    case gain-known {the gain bench reads the stand-in's gain at mid level and its fall at the positive end} -body {
        set found [simulate benches/ota_gain.sp {long 1}]
        list [near [figure $found gain_0v00_db] 80 0.1] \
            [near [expr {[figure $found gain_0v00_db] - [figure $found gain_p0v80_db]}] \
                [expr {80 - [known 0.8]}] 0.1]
    } -result {1 1}

    case gain-input-capacitance {the gain does not move with the OTA's own input capacitance} -body {
        set none [figure [simulate benches/ota_gain.sp {} {cin 0}] gain_min_db]
        set large [figure [simulate benches/ota_gain.sp {} {cin 0.5p}] gain_min_db]
        list [near $none [known 0.8] 0.1] [near $large [known 0.8] 0.1]
    } -result {1 1}

    case gain-servo {a servo ten times tighter moves gain_min_db by less than 0.1 dB} -body {
        set loose [figure [simulate benches/ota_gain.sp] gain_min_db]
        set tight [figure [simulate benches/ota_gain.sp {servo 10}] gain_min_db]
        near $tight $loose 0.1
    } -result 1

    case gain-single-probe {one probe in one path reads about 6 dB high under a stiff common-mode loop} -body {
        set found [simulate tests/cases/ota_single_probe.sp]
        near [expr {[figure $found single_db] - [figure $found differential_db]}] [expr {20 * log10(2)}] 0.3
    } -result 1

    case gain-minimum-first {the least gain sits at the first level when the negative end falls further} -body {
        set found [simulate benches/ota_gain.sp {} {tilt 0.1}]
        list [near [figure $found gain_min_db] [known -0.8 0.1] 0.1] \
            [near [figure $found gain_min_055_db] [known -0.5 0.1] 0.1]
    } -result {1 1}

    case gain-minimum-last {the least gain sits at the last level when the positive end falls further} -body {
        set found [simulate benches/ota_gain.sp {} {tilt -0.1}]
        list [near [figure $found gain_min_db] [known 0.8 -0.1] 0.1] \
            [near [figure $found gain_min_055_db] [known 0.5 -0.1] 0.1]
    } -result {1 1}

    case gain-held {an output level held to 0.9 mV is measured and one missed by 1.1 mV is not} -body {
        set held [simulate benches/ota_gain.sp {} {offset 0.9}]
        set missed [simulate benches/ota_gain.sp {} {offset 1.1}]
        list [dict exists $held gain_min_db] [dict exists $missed gain_min_db]
    } -result {1 0}

    case gain-wrong-sense {an OTA with its outputs swapped gives no gain figure} -body {
        set cell [string map {"cm dm vss 0.5" "cm dm vss -0.5" "cm dm vss -0.5" "cm dm vss 0.5"} \
            [readfile [file join $::root tests cases ota_standin.spice]]]
        figure [simulate benches/ota_gain.sp {} {} $cell] gain_min_db
    } -returnCodes error -result {the run prints no gain_min_db}

    case noise-known {the noise bench reads the stand-in's input noise density within 5 %} -body {
        list [near [figure [simulate benches/ota_noise.sp] vn_100k_nv] 20 1] \
            [near [figure [simulate benches/ota_noise.sp {} {noise_nv 40}] vn_100k_nv] 40 2]
    } -result {1 1}

    case noise-held {the noise bench measures an output held to 0.9 mV and not one missed by 1.1 mV} -body {
        set held [simulate benches/ota_noise.sp {} {offset 0.9}]
        set missed [simulate benches/ota_noise.sp {} {offset 1.1}]
        list [dict exists $held vn_100k_nv] [dict exists $missed vn_100k_nv]
    } -result {1 0}

    case run-failed {a simulation that stops on an error fails} -body {
        simulate benches/ota_gain.sp {} {} [string map {".subckt ota " ".subckt other "} \
            [readfile [file join $::root tests cases ota_standin.spice]]]
    } -returnCodes error -match glob -result {the run failed: Error: unknown subckt: xdut *}

    case run-figure-garbled {a figure that is not a number fails} -body {
        figures "gain_min_db = 71.1x"
    } -returnCodes error -result {figure gain_min_db = 71.1x is not a number}

    case run-error-line {an ngspice error line fails the run} -body {
        figures "gain_min_db = 71.1\nError: no such vector gains"
    } -returnCodes error -result {the run failed: Error: no such vector gains}

    case run-parameter-missing {a parameter that the deck does not hold fails} -body {
        retune ".param long = 0\n" {servo 10}
    } -returnCodes error -result {no single .param servo line to change}

    case run-header-garbled {a header without the cells include fails} -body {
        modelheader [makeFile "* run at ss\n.temp -40\n.param vdd=1.8\n" garbled.sp]
    } -returnCodes error -match glob -result {* has no cells include}
}
namespace delete otabench
