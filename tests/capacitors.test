namespace eval netlists {
    namespace import ::tcltest::*
    source [file join $::root model capacitors.tcl]

    set kit [file join $::env(PDK_ROOT) sky130A libs.tech ngspice]

    # the kit's model library at tt
    set library [makeFile ".lib [file join $kit sky130.lib.spice] tt" library_tt.spice]

    # only the kit's capacitor models at tt, which load in seconds
    set models [makeFile [join [list \
        ".param mc_mm_switch=0 mc_pr_switch=0" \
        ".include [file join $kit r+c res_typical__cap_typical.spice]" \
        ".include [file join $kit r+c res_typical__cap_typical__lin.spice]" \
        ".include [file join $kit capacitors sky130_fd_pr__model__cap_mim.model.spice]"] \n] models_tt.spice]

    proc netlist {name lines} {
        return [makeFile [join $lines \n] $name]
    }

    proc measure {netlist pairs args} {
        variable models
        set folder [makeDirectory capacitors.[incr ::capacitorruns]]
        return [capacitors::measure $netlist $pairs -header $models -folder $folder {*}$args]
    }

    set pairs {C1p {sump c1p_bottom} C3p {sump c3p_bottom}}

    set complete [netlist complete.spice {
        "* two capacitors on one summing node"
        "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
        "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
        "C0 c1p_bottom sump 2.5f"
        "C1 c3p_bottom vss 1.2f"
    }]

    case mim-area {a unit drawn and extracted reads within 5 % of the model's area formula at tt} -body {
        lassign [magic {
            thetra::build mimunit {
                thetra::mimunit 0 0 11.0
                thetra::pin top metal4 5 5 6 6
                thetra::pin bottom metal3 -[thetra::rule m3.capm] 0 0 11.0
            } .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice cthresh 0
            ext2spice
        }] code output folder
        set unit [dict get [capacitors::values [file join $folder mag mimunit.spice] {Cu {top bottom}} \
            -header $library -folder [file join $folder capacitors]] Cu]

        # the netlist stays in build/ for reading at other corners
        file copy -force [file join $folder mag mimunit.spice] [file join $::root build mimunit.spice]

        set formula [expr {2e-15 * (11.0 + 0.15) * (11.0 + 0.15)}]
        list $code [regexp -inline {DRC \d+} $output] [regexp -inline {ERROR[^\n]*} $output] \
            [expr {abs($unit / $formula - 1) < 0.05}]
    } -result {0 {{DRC 0}} {} 1}

    case reader-missing {a netlist that lacks one capacitor fails} -body {
        set file [netlist missing.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "C0 c3p_bottom sump 2.5f"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {capacitor C3p: no sky130_fd_pr__cap_mim_m3_1 from sump to c3p_bottom in *missing.spice}

    case reader-garbled-value {a capacitance that cannot be read fails} -body {
        set file [netlist garbled.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "C0 c1p_bottom sump 2.5.1f"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {*garbled.spice:3: value 2.5.1f cannot be read}

    case reader-garbled-width {a device width that cannot be read fails} -body {
        set file [netlist width.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11"
            "+ w=1l"
            "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {*width.spice:1: value 1l cannot be read}

    case reader-garbled-line {a capacitor line without its value fails} -body {
        set file [netlist short.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "C0 c1p_bottom sump"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {*short.spice:3: capacitor line cannot be read}

    case reader-no-netlist {a netlist that is not there fails} -body {
        measure [file join [temporaryDirectory] absent.spice] $pairs
    } -returnCodes error -match glob -result {netlist *absent.spice cannot be read}

    case reader-reversed {a device with its plates reversed fails} -body {
        set file [netlist reversed.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            "X1 c3p_bottom sump sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
        }]
        measure $file $pairs
    } -returnCodes error -result {capacitor C3p: 1 sky130_fd_pr__cap_mim_m3_1 devices have their top plate on c3p_bottom}

    case reader-multiplier {mf without the same m fails, since only m multiplies} -body {
        set file [netlist multiplier.spice {
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11 mf=6"
            "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {*multiplier.spice:1: * with mf = 6 but m = 1; only m multiplies}

    case reader-cells {a netlist of two subcircuits needs the cell named} -body {
        set file [netlist cells.spice {
            ".subckt one sump c1p_bottom c3p_bottom"
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            ".ends"
            ".subckt two sump c1p_bottom c3p_bottom"
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11"
            ".ends"
        }]
        measure $file $pairs
    } -returnCodes error -match glob -result {netlist *cells.spice holds 2 subcircuits; name the cell to read}

    case reader-no-header {a model header that is not there fails} -body {
        capacitors::values $complete $pairs -header [file join [temporaryDirectory] absent_header.spice] \
            -folder [makeDirectory capacitors.[incr ::capacitorruns]]
    } -returnCodes error -match glob -result {model header *absent_header.spice cannot be read}

    case reader-ngspice-fails {a header whose library is not there fails in ngspice} -body {
        set header [makeFile ".lib [file join [temporaryDirectory] absent.lib.spice] tt" broken_header.spice]
        capacitors::values $complete $pairs -header $header -folder [makeDirectory capacitors.[incr ::capacitorruns]]
    } -returnCodes error -match glob -result {ngspice failed on the MiM sizes*}

    case reader-no-ngspice {a machine without ngspice on the PATH fails} -setup {
        set saved $::env(PATH)
        set ::env(PATH) [makeDirectory emptypath]
    } -body {
        measure $complete $pairs
    } -cleanup {
        set ::env(PATH) $saved
    } -returnCodes error -result {ngspice cannot be found on the PATH}

    # unequal capacitors both ways round, each with its own wiring
    proc unequal {first second} {
        set file [netlist unequal_$first.spice [list \
            ".subckt core sump c1p_bottom c3p_bottom vss" \
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=$first" \
            "X1 sump c3p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11 mf=$second m=$second" \
            "C0 c1p_bottom sump 2.5f" \
            "C1 sump c3p_bottom 7.5e-16" \
            "C2 c3p_bottom vss 1.2f" \
            ".ends" \
            ".subckt other sump c1p_bottom c3p_bottom" \
            "X0 sump c1p_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=7" \
            ".ends"]]
        set order [expr {$first > $second ? {C1p {sump c1p_bottom} C3p {sump c3p_bottom}}
                                           : {C3p {sump c3p_bottom} C1p {sump c1p_bottom}}}]
        set records [measure $file $order -cell core]
        set unit [expr {[dict get $records C1p mim] / $first}]

        # the kit's area and perimeter terms at tt, with the metal3 bias of -0.025 um
        set side [expr {11.0 - 0.025}]
        set formula [expr {2.00e-15 * $side * $side + 0.19e-15 * 4 * $side}]

        set result [list {*}[dict keys $records] [expr {abs($unit / $formula - 1) < 1e-6}]]
        foreach name {C1p C3p} units [list $first $second] wiring {2.5e-15 0.75e-15} {
            set record [dict get $records $name]
            lappend result [expr {[dict get $record units] == $units}] \
                [expr {abs([dict get $record mim] - $units * $unit) < 1e-9 * $unit}] \
                [expr {abs([dict get $record wiring] - $wiring) < 1e-21}] \
                [expr {abs([dict get $record value] - $units * $unit - $wiring) < 1e-9 * $unit}]
        }
        return $result
    }

    case reader-unequal-first {C1p three units and C3p one read each on its own} -body {
        unequal 3 1
    } -result {C1p C3p 1 1 1 1 1 1 1 1 1}

    case reader-unequal-second {C1p one unit and C3p three read each on its own} -body {
        unequal 1 3
    } -result {C3p C1p 1 1 1 1 1 1 1 1 1}
}
namespace delete netlists
