namespace eval leaf {
    namespace import ::tcltest::*

    # one finger beside its body tap, extracted
    proc probe {device w l} {
        set well [expr {$device eq "pfet_01v8" ? {thetra::rect nwell -2.5 -1 2 3} : ""}]
        set tap [expr {$device eq "pfet_01v8" ? "ntap" : "ptap"}]
        return [magic [string map [list @device $device @width $w @length $l @tap $tap @nwell $well] {
            thetra::build probe {
                thetra::finger @device 0 0 @width @length
                thetra::tap @tap -2 0 -1.59 2
                @nwell
            } .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice lvs
            ext2spice
        }]]
    }

    proc devices {folder} {
        set file [file join $folder mag probe.spice]
        if {![file readable $file]} {return "no netlist"}
        set fd [open $file]
        set found {}
        foreach line [split [read $fd] \n] {
            if {[regexp {(sky130_fd_pr__\w+).*\mw=([0-9.]+).*\ml=([0-9.]+)} $line -> model w l]} {
                lappend found $model $w $l
            }
        }
        close $fd
        return $found
    }

    case finger-minimum-width {a finger at the kit's minimum width is drawn clean} -body {
        lassign [probe nfet_01v8 0.42 0.15] code output folder
        list $code [regexp {DRC 0} $output] [regexp {ERROR} $output] [devices $folder]
    } -result {0 1 0 {sky130_fd_pr__nfet_01v8 0.42 0.15}}

    case finger-under-width {a finger one grid step under the minimum width is refused} -body {
        lassign [probe nfet_01v8 0.415 0.15] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: nfet_01v8 w = 0.415 is under the kit's minimum 0.42}}

    case finger-under-length {a pfet one grid step under the minimum length is refused} -body {
        lassign [probe pfet_01v8 1 0.145] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: pfet_01v8 l = 0.145 is under the kit's minimum 0.15}}

    case finger-off-grid {a width off the manufacturing grid is refused} -body {
        lassign [probe nfet_01v8 0.5025 0.15] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: nfet_01v8 w = 0.5025, l = 0.15 is off the 0.005 um grid}}

    case finger-unknown-device {a device outside the library is refused} -body {
        lassign [probe nfet_01v8_lvt 1 0.5] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: no rule nfet_01v8_lvt.wmin loaded}}
}
namespace delete leaf
