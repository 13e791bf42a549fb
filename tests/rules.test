namespace eval rules {
    namespace import ::tcltest::*
    package require thetra

    # a kit folder holding one rule file, or none
    proc fakekit {case} {
        set kit [makeDirectory fakekit.[incr ::fakekits]]
        set folder [file join $kit sky130A libs.tech magic]
        file mkdir $folder
        if {$case ne ""} {
            file copy -force [file join $::root tests cases $case] [file join $folder sky130A.tech]
        }
        return $kit
    }

    proc withroot {folder body} {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $folder
        set code [catch {uplevel 1 $body} result]
        set ::env(PDK_ROOT) $saved
        return -code $code $result
    }

    case kit-values {the kit's rules load with their names} -body {
        thetra::rules::load sky130A
        list [thetra::rules::get diff.width] [thetra::rules::get licon.width] \
            [thetra::rules::get poly.endcap] [thetra::rules::get via1.width] \
            [thetra::rules::get dnwell.nwellin] [thetra::rules::get nfet_01v8.wmin] \
            [thetra::rules::get pfet_01v8.lmin]
    } -result {0.15 0.17 0.13 0.26 1.03 0.42 0.15}

    case kit-unknown {a kit that is not installed is refused} -body {
        thetra::rules::load nokit
    } -returnCodes error -match glob -result {kit nokit is not installed*}

    case rule-file-missing {a kit without its rule file fails} -body {
        withroot [fakekit ""] {thetra::rules::load sky130A}
    } -returnCodes error -match glob -result {rule file * cannot be read}

    case rule-file-garbled {a rule file without a drc section fails} -body {
        withroot [fakekit garbled.tech] {thetra::rules::load sky130A}
    } -returnCodes error -match glob -result {rule file * has no drc section}

    case rule-missing {a rule file that lacks one rule fails} -body {
        withroot [fakekit partial.tech] {thetra::rules::load sky130A}
    } -returnCodes error -match glob -result {rule spacing diff/tap.3 on alldifflv: 0 values*}

    case device-file-missing {a kit without its device defaults fails} -body {
        set kit [fakekit ""]
        file copy [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] \
            [file join $kit sky130A libs.tech magic sky130A.tech]
        withroot $kit {thetra::rules::load sky130A}
    } -returnCodes error -match glob -result {device file * cannot be read}

    case rule-ambiguous {two values under one rule name fail} -body {
        thetra::rules::parse [file join $::root tests cases ambiguous.tech]
        thetra::rules::lookup width diff/tap.1 ndiff
    } -returnCodes error -match glob -result {rule width diff/tap.1 on ndiff: 2 values*}

    case rule-scale {rule values follow the drc scale factor} -body {
        thetra::rules::parse [file join $::root tests cases scaled.tech]
        list [thetra::rules::lookup width diff/tap.1 ndiff] [thetra::rules::lookup area li.6 li]
    } -result {0.15 0.0561}

    case rule-unknown {an unloaded rule name fails} -body {
        thetra::rules::load sky130A
        thetra::rules::get poly.nothing
    } -returnCodes error -result {no rule poly.nothing loaded}

    thetra::rules::load sky130A
}
namespace delete rules
