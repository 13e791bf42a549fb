namespace eval tgate {
    namespace import ::tcltest::*
    package require thetra
    thetra::rules::load sky130A

    variable run [file join $::root build signoff thetra.sim.tgate_ron spec tgate_ron ss_m40]

    # model header of a signoff sim run, the lines before its cells
    proc header {deck} {
        if {![file readable $deck]} {
            error "model header $deck cannot be read"
        }
        set fd [open $deck]
        set lines [split [read $fd] \n]
        close $fd
        set end [lsearch -exact $lines ".include cells.spice"]
        if {$end < 0} {
            error "$deck has no cells include"
        }
        set text [join [lrange $lines 0 [expr {$end - 1}]] \n]
        if {![regexp -line {^\.temp\s} $text] || ![regexp -line {^\.include\s} $text]} {
            error "$deck holds no model header"
        }
        return $text
    }

    # name = value lines
    proc figures {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "figure $name = $value is not a number"
                }
                dict set found $name $value
            }
        }
        return $found
    }

    proc figure {found name source} {
        if {![dict exists $found $name]} {
            error "$source prints no $name"
        }
        return [dict get $found $name]
    }

    proc agree {value reference tolerance} {
        if {$reference <= 0} {
            error "reference $reference is not positive"
        }
        return [expr {abs($value / $reference - 1) <= $tolerance}]
    }

    proc under {value limit} {
        return [expr {$value <= $limit}]
    }


    # bench figure and both second routes at 0.95 V
    proc routes {run} {
        set folder [makeDirectory tgate_route]
        set fd [open [file join $folder header.spice] w]
        puts $fd [header [file join $run run.sp]]
        close $fd
        file copy -force [file join $::root spice tgate_w10l0p15x2.spice] [file join $folder switch.spice]
        file copy -force [file join $::root tests cases tgate_second_route.sp] $folder
        set startup [file join [file dirname [file dirname [file dirname $run]]] spice]
        if {![file readable [file join $startup .spiceinit]]} {
            error "the signoff run left no start-up file in $startup"
        }
        set output [exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$2" ngspice -b tgate_second_route.sp 2>&1} \
            sh $folder [file normalize $startup]]
        set bench [figures [readfile [file join $run run.log]]]
        set routes [figures $output]
        return [list \
            [figure $bench ron_0v95_kohm "the tgate_ron run"] \
            [figure $routes ron_sweep_kohm "the second-route deck"] \
            [figure $routes ron_op_kohm "the second-route deck"]]
    }

    case tgate-fingers-odd {a switch of an odd finger count is refused} -body {
        thetra::tgate 1 0.15 3
    } -returnCodes error -result {a switch needs an even number of fingers, not 3}

    case tgate-fingers-none {a switch of no fingers is refused} -body {
        thetra::tgate 1 0.15 0
    } -returnCodes error -result {a switch needs an even number of fingers, not 0}

    case tgate-dummy-under-width {a dummy one grid step under the minimum width is refused} -body {
        thetra::tgate 0.415 0.15 2
    } -returnCodes error -result {a dummy of w = 0.415 is under the kit's minimum width 0.42}

    case tgate-under-length {a switch one grid step under the minimum length is refused} -body {
        thetra::tgate 1 0.145 2
    } -returnCodes error -result {a switch of l = 0.145 is under the kit's minimum length 0.15}

    case tgate-off-grid {a width off the manufacturing grid is refused} -body {
        thetra::tgate 1.0025 0.15 2
    } -returnCodes error -result {a switch of w = 1.0025, l = 0.15 is off the 0.005 um grid}

    case tgate-at-least {switches at the least width and length are drawn clean, with one and two dummy fingers} -body {
        lassign [magic {
            thetra::build two {thetra::tgate 0.42 0.15 2} .
            puts "TWO [thetra::drccount]"
            thetra::build four {thetra::tgate 0.42 0.15 4} .
            puts "FOUR [thetra::drccount]"
        }] code output
        list $code [regexp -inline {TWO \d+} $output] [regexp -inline {FOUR \d+} $output] \
            [regexp -inline {ERROR[^\n]*} $output]
    } -result {0 {{TWO 0}} {{FOUR 0}} {}}

    case route-header-missing {a run without its deck fails} -body {
        header [file join [temporaryDirectory] no_such_run run.sp]
    } -returnCodes error -match glob -result {model header * cannot be read}

    case route-header-garbled {a deck without the cells include fails} -body {
        header [makeFile "* run at ss\n.temp -40\n.include models.spice\n" garbled.sp]
    } -returnCodes error -match glob -result {* has no cells include}

    case route-header-empty {a deck whose header holds no models fails} -body {
        header [makeFile "* run at ss\n.include cells.spice\n" empty.sp]
    } -returnCodes error -match glob -result {* holds no model header}

    case route-figure-garbled {a figure that is not a number fails} -body {
        figures "ron_0v95_kohm = 2.8x"
    } -returnCodes error -result {figure ron_0v95_kohm = 2.8x is not a number}

    case route-figure-missing {a figure that is not printed fails} -body {
        figure [figures "ron_0v80_kohm = 0.27"] ron_0v95_kohm "the run"
    } -returnCodes error -result {the run prints no ron_0v95_kohm}

    case route-agree-limit {figures just past five percent disagree in both orders} -body {
        list [agree 1.049 1 0.05] [agree 0.951 1 0.05] [agree 1.051 1 0.05] [agree 0.949 1 0.05] \
            [agree 1 1.06 0.05] [agree 1.06 1 0.05]
    } -result {1 1 0 0 0 0}

    case route-agree-sense {a figure of the wrong sign disagrees} -body {
        agree -2.8 2.8 0.05
    } -result 0

    case route-under-limit {a figure just past its limit fails} -body {
        list [under 9.99 10] [under 10.01 10]
    } -result {1 0}

    case tgate-target {the driven-node switch stays at or under 10 kOhm from 0.8 to 1.1 V at ss_m40} -body {
        under [figure [figures [readfile [file join $run run.log]]] ron_max_kohm "the tgate_ron run"] 10
    } -result 1

    case tgate-resistance {switch resistance at 0.95 V at ss_m40 agrees with a DC sweep and with the operating point} -body {
        lassign [routes $run] bench sweep op
        list [agree $sweep $bench 0.05] [agree $op $bench 0.05]
    } -result {1 1}
}
namespace delete tgate
