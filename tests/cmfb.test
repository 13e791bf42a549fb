namespace eval cmfbsizing {
    namespace import ::tcltest::*

    variable script [file join $::root design cmfb.tcl]

    # the sizing script in an interpreter of its own, with some of its
    # variables set first
    proc sized {settings body} {
        variable script
        set child [interp create]
        try {
            $child eval [list set ::argv0 sizing-test]
            $child eval [list source $script]
            dict for {name value} $settings {
                $child eval [list set $name $value]
            }
            return [$child eval $body]
        } finally {
            interp delete $child
        }
    }

    proc last {text} {
        return [lindex [split [string trim $text] \n] end]
    }

    case cmfb-chosen {the sizing takes three units of Cc and one of Cs} -body {
        variable script
        last [exec [info nameofexecutable] $script]
    } -result {chosen: Cc of 3 and Cs of 1 units, the first whose residue stays under a tenth of the 5 mV target at every corner, beside a rest offset of 2.5 mV}

    case cmfb-argument {an argument is refused} -body {
        variable script
        list [catch {exec [info nameofexecutable] $script tt_27 2>@1} output] $output
    } -match glob -result {1 {cmfb: no arguments are taken*}}

    case cmfb-dividers {the dividers of one unit each follow from the chains' gate capacitance by hand} -body {
        lassign [sized {} {
            set f [cmfb::figures {1 1} tt_27]
            list [dict get $f cmc] [dict get $f sampled] [dict get $f transferred]
        }] cmc sampled transferred
        set unit 0.25e-12
        list [expr {abs($sampled - 2 * $unit / (2 * $unit + $cmc)) < 1e-12}] \
            [expr {abs($transferred - 4 * $unit / (4 * $unit + $cmc)) < 1e-12}] \
            [expr {$cmc > 2.5e-12 && $cmc < 3.5e-12}]
    } -result {1 1 1}

    case cmfb-worst-first {the corner that leaves most is found when it comes first} -body {
        last [sized {ota::corners {ss_125 tt_27}} {cmfb::report}]
    } -result {chosen: Cc of 3 and Cs of 1 units, the first whose residue stays under a tenth of the 5 mV target at every corner, beside a rest offset of 2.5 mV}

    case cmfb-worst-last {the corner that leaves most is found when it comes last} -body {
        set text [sized {ota::corners {tt_27 ss_125}} {cmfb::report}]
        list [regexp -line {^2 u +1 u .* ss_125$} $text] [last $text]
    } -result {1 {chosen: Cc of 3 and Cs of 1 units, the first whose residue stays under a tenth of the 5 mV target at every corner, beside a rest offset of 2.5 mV}}

    case cmfb-tt-only {at tt_27 alone two units of Cc leave little enough} -body {
        last [sized {ota::corners {tt_27}} {cmfb::report}]
    } -result {chosen: Cc of 2 and Cs of 1 units, the first whose residue stays under a tenth of the 5 mV target at every corner, beside a rest offset of 2.5 mV}

    case cmfb-no-choice {a target that no choice meets fails} -body {
        list [catch {sized {cmfb::target 2e-3} {cmfb::report}} message] $message
    } -result {1 {no choice brings the output common mode within 2.0 mV of vcm by the end of a phase}}
}
namespace delete cmfbsizing
