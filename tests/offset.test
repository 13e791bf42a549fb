namespace eval offset {
    namespace import ::tcltest::*

    variable route [file join $::root build signoff thetra.sim.tgate_ron]
    variable run [file join $route spec tgate_ron ss_m40]

    # The planted source is a deliberate test bug. Its positive end faces the
    # summing node, so it reads as an offset of its own sign at inp.
    proc plant {text pin volts} {
        set ports {inp inn outp outn cmc ibias vdd vss}
        set line "xdut $ports ota"
        if {[llength [lsearch -all -exact [split $text \n] $line]] != 1} {
            error "no single xdut line to plant a source at"
        }
        set index [lsearch -exact $ports $pin]
        if {$index < 0} {
            error "$pin is no port of the ota"
        }
        set patch "* deliberate test bug: $volts V in series with $pin\n"
        append patch "xdut [lreplace $ports $index $index planted] ota\n"
        append patch "vplanted $pin planted $volts"
        return [string map [list $line $patch] $text]
    }

    # The servo target is moved as a deliberate test bug, and its gain raised
    # a thousandfold so that its own static error of about 0.2 mV drops out
    # and the output common mode sits off vcm by the given amount.
    proc unhold {text volts} {
        set servo {1000*((v(outp)+v(outn))/2-{vcm})'}
        set lines [regexp -all -inline -line {^ecommon .*$} $text]
        if {[llength $lines] != 1 || [string first $servo [lindex $lines 0]] < 0} {
            error "no single common-mode servo to move"
        }
        set line [lindex $lines 0]
        set patch "* deliberate test bug: the servo holds the common mode $volts V off vcm\n"
        append patch [string map [list $servo "1e6*((v(outp)+v(outn))/2-{vcm}-$volts)'"] $line]
        return [string map [list $line $patch] $text]
    }

    # vos_mv of a run log, refusing a run that printed an ngspice error
    proc reading {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^Error} $line]} {
                error "the run failed: $line"
            }
            if {[regexp {^vos_mv = (\S+)$} $line -> value]} {
                if {![string is double -strict $value]} {
                    error "vos_mv = $value is not a number"
                }
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "the run prints [llength $found] vos_mv figures"
        }
        return [lindex $found 0]
    }

    # a deck after the model header of a signoff sim run, with its start-up file
    proc simulate {deck cell {head {}}} {
        variable route
        variable run
        if {$head eq ""} {
            set head [modelheader [file join $run run.sp]]
        }
        set startup [file join $route spice]
        if {![file readable [file join $startup .spiceinit]]} {
            error "the signoff run left no start-up file in $startup"
        }
        set folder [makeDirectory offset.[incr ::offsetruns]]
        set fd [open [file join $folder ota.spice] w]
        puts $fd $cell
        close $fd
        set fd [open [file join $folder run.sp] w]
        puts $fd $head
        puts $fd ".include ota.spice"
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
        return [readfile [file join $::root benches ota_offset.sp]]
    }

    proc schematic {} {
        return [readfile [file join $::root spice ota.spice]]
    }

    proc standin {{changes {}}} {
        return [retune [readfile [file join $::root tests cases ota_standin.spice]] $changes]
    }

    proc near {value reference tolerance} {
        return [expr {abs($value - $reference) <= $tolerance}]
    }

    case near-limit {readings just past the tolerance disagree in both orders} -body {
        list [near 3.09 3 0.1] [near 2.91 3 0.1] [near 3.11 3 0.1] [near 2.89 3 0.1] \
            [near -3.09 -3 0.1] [near -2.89 -3 0.1]
    } -result {1 1 0 0 1 0}

    case planted-inp {a 3 mV source in series with inp reads back as +3 mV on the schematic} -body {
        set base [reading [simulate [bench] [schematic]]]
        set planted [reading [simulate [plant [bench] inp 3m] [schematic]]]
        near [expr {$planted - $base}] 3 0.1
    } -result 1

    case planted-inn {a 3 mV source in series with inn reads back as -3 mV on the schematic} -body {
        set base [reading [simulate [bench] [schematic]]]
        set planted [reading [simulate [plant [bench] inn 3m] [schematic]]]
        near [expr {$planted - $base}] -3 0.1
    } -result 1

    case standin-known {the stand-in's offset parameter reads back with its sign} -body {
        list [near [reading [simulate [bench] [standin {offset 2m}]]] 2 0.1] \
            [near [reading [simulate [bench] [standin {offset -2m}]]] -2 0.1]
    } -result {1 1}

    case common-mode-held {a common mode held to 0.9 mV gives vos_mv and one missed by 1.1 mV does not} -body {
        set held [simulate [unhold [bench] 0.0009] [schematic]]
        set missed [simulate [unhold [bench] 0.0011] [schematic]]
        if {![regexp -line {^ota_offset: output common mode (\S+) V off vcm$} $missed -> drift]} {
            error "the run names no common-mode drift"
        }
        list [regexp -line {^vos_mv = } $held] [regexp -line {^vos_mv = } $missed] \
            [near [expr {$drift * 1e3}] 1.1 0.01]
    } -result {1 0 1}

    case nominal-seedless {the nominal header draws no mismatch, so its seed leaves vos_mv as it is} -body {
        variable run
        set nominal [modelheader [file join $run run.sp]]
        set mismatch [reset $nominal {\.param MC_MM_SWITCH=} 1]
        set readings {}
        foreach head [list $nominal $mismatch] {
            set first [reading [simulate [bench] [schematic] [reset $head {\.option seed=} 1]]]
            set second [reading [simulate [bench] [schematic] [reset $head {\.option seed=} 2]]]
            lappend readings [expr {$first == $second}]
        }
        set readings
    } -result {1 0}

    case run-no-figure {a run log with no vos_mv fails} -body {
        reading "ota_offset: output common mode 0.0011 V off vcm"
    } -returnCodes error -result {the run prints 0 vos_mv figures}

    case run-figure-garbled {a vos_mv that is not a number fails} -body {
        reading "vos_mv = 2.9x"
    } -returnCodes error -result {vos_mv = 2.9x is not a number}

    case run-error-line {an ngspice error line fails the run} -body {
        reading "vos_mv = 1.0\nError: no such vector vos"
    } -returnCodes error -result {the run failed: Error: no such vector vos}

    case run-log-missing {a run log that cannot be read fails} -body {
        reading [readfile [file join [makeDirectory nolog] run.log]]
    } -returnCodes error -match glob -result {*run.log*}

    case run-failed {a simulation that stops on an error fails} -body {
        reading [simulate [bench] [string map {".subckt ota " ".subckt other "} [standin]]]
    } -returnCodes error -match glob -result {ngspice stopped: Error: unknown subckt: xdut *}

    case plant-no-instance {a deck without the ota instance cannot be planted} -body {
        plant [string map {"xdut " "xother "} [bench]] inp 3m
    } -returnCodes error -result {no single xdut line to plant a source at}

    case unhold-no-servo {a deck without the common-mode servo cannot be moved} -body {
        unhold [string map {"ecommon " "eother "} [bench]] 0.0011
    } -returnCodes error -result {no single common-mode servo to move}

    case header-garbled {a header without the cells include fails} -body {
        modelheader [makeFile "* run at ss\n.temp -40\n.param vdd=1.8\n" garbled.sp]
    } -returnCodes error -match glob -result {* has no cells include}

    case header-no-seed {a header without a seed line cannot be reseeded} -body {
        reset "* run at ss\n.temp -40\n" {\.option seed=} 2
    } -returnCodes error -result {no single line \.option seed= to change}
}
namespace delete offset
