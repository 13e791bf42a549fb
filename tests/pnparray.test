namespace eval pnparray {
    namespace import ::tcltest::*
    package require thetra
    thetra::rules::load sky130A

    proc models {folder} {
        set file [file join $folder mag unit.spice]
        if {![file readable $file]} {return "no netlist"}
        set fd [open $file]
        set found {}
        foreach line [split [read $fd] \n] {
            if {[regexp {^X\S*\s+(.*)\s(sky130_fd_pr__\w+)} $line -> nodes model]} {
                lappend found $model [llength $nodes]
            }
        }
        close $fd
        return $found
    }

    case window-kit {the emitter window of the 3.40 um unit comes from the kit} -body {
        list [thetra::rule pnp_05v5_W3p40L3p40.amin] [thetra::rule pnp_05v5_W3p40L3p40.amax]
    } -result {11.55 11.57}

    case window-missing {a rule file without the device fails} -body {
        thetra::rules::emitter [file join $::root tests cases garbled.tech] pnp_05v5_W3p40L3p40
    } -returnCodes error -match glob -result {device pnp_05v5_W3p40L3p40: 0 emitter area windows in *}

    case window-ambiguous {two windows for one device fail} -body {
        thetra::rules::emitter [file join $::root tests cases windows.tech] pnp_05v5_W3p40L3p40
    } -returnCodes error -match glob -result {device pnp_05v5_W3p40L3p40: 2 emitter area windows in *}

    case emitter-under {an emitter one grid step under 3.40 um is refused} -body {
        thetra::pnpunit 0 0 3.395
    } -returnCodes error -result {emitter 3.395 x 3.395 = 11.526 um2 is outside the window 11.55 to 11.57 of pnp_05v5_W3p40L3p40}

    case emitter-over {an emitter one grid step over 3.40 um is refused} -body {
        thetra::pnpunit 0 0 3.405
    } -returnCodes error -result {emitter 3.405 x 3.405 = 11.594 um2 is outside the window 11.55 to 11.57 of pnp_05v5_W3p40L3p40}

    case emitter-off-grid {an emitter side off the grid is refused} -body {
        thetra::pnpunit 0 0 3.4025
    } -returnCodes error -result {emitter side 3.4025 is off the 0.005 um grid}

    case emitter-edge-off-grid {a unit whose emitter edges fall off the grid is refused} -body {
        thetra::pnpunit 0.0025 0 3.4
    } -returnCodes error -result {emitter edge -1.6975 is off the 0.005 um grid}

    case unit-clean {a unit is drawn clean and extracts as one kit pnp} -body {
        lassign [magic {
            thetra::build unit {thetra::pnpunit 0 0 3.4} .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice lvs
            ext2spice
        }] code output folder
        list $code [regexp -inline {DRC \d+} $output] [regexp -inline {ERROR[^\n]*} $output] [models $folder]
    } -result {0 {{DRC 0}} {} {sky130_fd_pr__pnp_05v5_W3p40L3p40 3}}

    case centroids {QA and QB have their centroids on the centre unit} -body {
        set places [thetra::pnpplaces $thetra::pnproles]
        list [thetra::pnpcentroid $places A] [thetra::pnpcentroid $places B] [thetra::pnpcentroid $places D]
    } -result {{1.0 1.0} {1.0 1.0} {1.0 1.0}}

    case centroid-off {an assignment with QA off the centre is refused} -body {
        thetra::pnpplaces {A A B B D B A B A}
    } -returnCodes error -result {roles A A B B D B A B A put the centroid of A at 0.75 1.0, off the centre}

    case centroid-off-b {an assignment with QA centred and QB off the centre is refused} -body {
        thetra::pnpplaces {A D A B B B A B A}
    } -returnCodes error -result {roles A D A B B B A B A put the centroid of B at 1.0 1.25, off the centre}

    case roles-short {an assignment of eight units is refused} -body {
        thetra::pnpplaces {A B A B D B A B}
    } -returnCodes error -result {a 3 x 3 array needs 9 roles, not 8}

    case centroid-empty {an assignment without QB is refused} -body {
        thetra::pnpplaces {A A A A D A A A A}
    } -returnCodes error -result {no unit has role B}

    case roles-unknown {an unknown role is refused} -body {
        thetra::pnpplaces {A B A B C B A B A}
    } -returnCodes error -result {unit role C is not A, B or D}
}
namespace delete pnparray
