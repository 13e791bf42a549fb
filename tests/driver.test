namespace eval driver {
    namespace import ::tcltest::*
    package require thetra
    thetra::rules::load sky130A

    case driver-narrow {an NMOS one grid step under the minimum width is refused} -body {
        thetra::driver 0.415 2 0.15
    } -returnCodes error -result {a driver's nfet_01v8 of w = 0.415 is under the kit's minimum width 0.42}

    case driver-short {a gate one grid step under the minimum length is refused} -body {
        thetra::driver 1 2 0.145
    } -returnCodes error -result {a driver of l = 0.145 is under the kit's minimum length 0.15}

    case driver-off-grid {a PMOS width off the manufacturing grid is refused} -body {
        thetra::driver 1 2.0025 0.15
    } -returnCodes error -result {a driver's pfet_01v8 of w = 2.0025 is off the 0.005 um grid}

    # the built cell's ports by name, layer and the edge they touch
    case driver-pins {the driver has its five ports, the input at the left edge and the outputs at the right} -body {
        lassign [magic {
            thetra::build driver {set ::box [thetra::driver 1 2 0.15]} .
            puts "BOX $::box"
            puts "PINS $thetra::pins"
        }] code output folder
        if {![regexp -line {^BOX (.*)$} $output -> box] || ![regexp -line {^PINS (.*)$} $output -> pins]} {
            return $output
        }
        lassign $box left bottom right top
        set found {}
        foreach pin $pins {
            lassign $pin name layer x1 y1 x2 y2
            set edge [expr {abs($x1 - $left) < 1e-6 ? "left" : abs($x2 - $right) < 1e-6 ? "right" : "inside"}]
            lappend found $name $layer $edge
        }
        list $code $found [file exists [file join $folder mag driver.mag]]
    } -result {0 {in m2 left off m2 right on m2 right vss m1 inside vdd m1 inside} 1}

    case driver-least {drivers at the least widths, with a short and a long gate, are drawn clean} -body {
        lassign [magic {
            thetra::build short {thetra::driver 0.42 0.42 0.15} .
            puts "SHORT [thetra::drccount]"
            thetra::build long {thetra::driver 0.42 0.42 0.5} .
            puts "LONG [thetra::drccount]"
        }] code output
        list $code [regexp -inline {SHORT \d+} $output] [regexp -inline {LONG \d+} $output] \
            [regexp -inline {ERROR[^\n]*} $output]
    } -result {0 {{SHORT 0}} {{LONG 0}} {}}
}
namespace delete driver
