namespace eval otasizing {
    namespace import ::tcltest::*
    namespace eval :: [list source [file join $::root design ota.tcl]]

    variable tables [file join $::root design tables]
    variable config [file join $::root signoff thetra.toml]
    variable sims [file join $::root build signoff]


    # the sizing with its tables read from another folder
    proc sizing {folder} {
        set saved $::tables::folder
        set ::tables::folder $folder
        set ::tables::cache {}
        set code [catch {ota::report} result]
        set ::tables::folder $saved
        set ::tables::cache {}
        return -code $code $result
    }

    # a bench of signoff on the schematic at one corner, as its run log
    proc bench {name corner args} {
        variable config
        variable sims
        set at [expr {[llength $args] ? [list --at [join $args ,]] : {}}]
        if {[catch {exec signoff sim $config $name --schematic --corner $corner {*}$at 2>@1} output]} {
            error "signoff sim of $name failed: $output"
        }
        set runs [glob -nocomplain -directory [file join $sims thetra.sim.$name spec $name] ${corner}*]
        if {[llength $runs] != 1} {
            error "signoff sim of $name left [llength $runs] runs at $corner"
        }
        return [lindex $runs 0]
    }

    proc figures {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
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

    # a deck of tests/cases run with the header, cells and start-up of a bench run
    proc deck {run name} {
        variable sims
        set folder [makeDirectory $name]
        set fd [open [file join $folder header.spice] w]
        puts $fd [modelheader [file join $run run.sp]]
        close $fd
        file copy -force [file join $run cells.spice] [file join $folder cells.spice]
        file copy -force [file join $::root tests cases $name.sp] $folder
        set startup [file join $sims thetra.sim.ota_noise spice]
        if {![file readable [file join $startup .spiceinit]]} {
            error "the signoff run left no start-up file in $startup"
        }
        if {[catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$2" ngspice -b "$3" 2>&1} sh \
                $folder [file normalize $startup] $name.sp} output]} {
            error "ngspice on $name failed: $output"
        }
        if {[regexp -line {^Error.*$} $output line]} {
            error "ngspice on $name: $line"
        }
        return [figures $output]
    }

    proc near {value reference tolerance} {
        return [expr {abs($value / $reference - 1) <= $tolerance}]
    }

    case headroom-at-limit {a stack exactly 50 mV over its saturation voltage passes} -body {
        format %.3f [ota::headroom tail 0.25 0.2]
    } -result 0.050

    case headroom-past-limit {a stack one millivolt under the margin fails} -body {
        ota::headroom tail 0.249 0.2
    } -returnCodes error -result {tail has 49 mV over its saturation voltage of 200 mV, under the 50 mV margin}

    case table-missing {the sizing fails when a table is missing} -body {
        sizing [makeDirectory notables]
    } -returnCodes error -match glob -result {*cannot be read}

    case table-garbled {the sizing fails on a garbled table} -body {
        variable tables
        set folder [makeDirectory garbledtables]
        foreach file [glob -directory $tables *.txt] {
            file copy -force $file $folder
        }
        set file [file join $folder pfet_tt_27.txt]
        set text [readfile $file]
        set fd [open $file w]
        puts -nonewline $fd [regsub {\n1 0.90 1.00 } $text "\n1 0.90 one "]
        close $fd
        sizing $folder
    } -returnCodes error -match glob -result {*pfet_tt_27.txt*}

    case sizes-current {the committed sizes are what the sizing writes now} -body {
        lassign [ota::report] sizes text
        expr {[ota::sizes $sizes] eq [string trimright [readfile [file join $::root design ota_sizes.txt]] \n]}
    } -result 1

    case sizes-schematic {every device of the schematic has the size that the sizing writes} -body {
        set wanted {}
        foreach line [split [readfile [file join $::root design ota_sizes.txt]] \n] {
            if {[regexp {^(\S+) (nfet|pfet) (\S+) (\S+) (\d+)$} $line -> name type w l m]} {
                dict set wanted $name [list $type $w $l $m]
            }
        }
        set found {}
        set unmatched {}
        set cell ""
        foreach line [split [readfile [file join $::root spice ota.spice]] \n] {
            if {[regexp {^\.subckt (\S+)} $line -> cell]} continue
            if {![regexp {^(X\S+) .* sky130_fd_pr__(nfet|pfet)_01v8 w=(\S+) l=(\S+) nf=1 m=(\d+) mult=(\d+)$} \
                    $line -> name type w l m mult]} continue
            if {[string match XDUM* $name]} continue
            if {$mult != $m} {
                lappend unmatched $name
            }
            set key [expr {$cell eq "ota" ? $name : "$cell.$name"}]
            dict set found $key [list $type [expr {double($w)}] [expr {double($l)}] $m]
        }
        set differ {}
        dict for {name size} $wanted {
            lassign $size type w l m
            set size [list $type [expr {double($w)}] [expr {double($l)}] $m]
            if {![dict exists $found $name] || [dict get $found $name] ne $size} {
                lappend differ $name
            }
        }
        list [dict size $found] [dict size $wanted] $differ $unmatched
    } -result {52 52 {} {}}

    case noise-shares {the sizing's noise shares at tt_27 agree with the .noise contributions within 20 %} -body {
        set run [bench ota_noise tt_27 long=1]
        set found [figures [readfile [file join $run run.log]]]
        set shares [dict get [ota::figures tt_27] shares]
        set result {}
        foreach {name devices} {XPA {xpa.msky130_fd_pr__pfet_01v8}
                                XSA {xsa1.msky130_fd_pr__nfet_01v8 xsa2.msky130_fd_pr__nfet_01v8
                                     xka1.msky130_fd_pr__nfet_01v8 xka2.msky130_fd_pr__nfet_01v8}
                                XUA {xua.msky130_fd_pr__pfet_01v8}} {
            set power 0.0
            foreach device $devices {
                set power [expr {$power + [figure $found onoise.m.xdut.$device] ** 2}]
            }
            lappend result $name [near [lindex [dict get $shares $name] 0] [expr {sqrt($power) * 1e9}] 0.2]
        }
        set result
    } -result {XPA 1 XSA 1 XUA 1}

    case gain-servo {tightening the bench servo tenfold moves gain_min_db by under 0.1 dB} -body {
        set loose [figure [figures [readfile [file join [bench ota_gain tt_27 servo=1] run.log]]] gain_min_db]
        set stiff [figure [figures [readfile [file join [bench ota_gain tt_27 servo=10] run.log]]] gain_min_db]
        expr {abs($loose - $stiff) < 0.1}
    } -result 1

    case gain-second-routes {the gain at zero output against the dc slope within 1 dB and gm Rout within 6 dB} -body {
        set gain [figure [figures [readfile [file join [bench ota_gain tt_27 long=1] run.log]]] gain_0v00_db]
        set slope [deck [bench ota_noise tt_27] ota_slope]
        set slopegain [figure $slope slope_db]
        set point {}
        foreach {rule device} {XPA xpa XCA xca XQA xqa XUA xua XBNP xbna_xi XBNS xbna_xsi XBNC xbna_xci
                               XBNM xbna_xmi XBPP xbpa_xi XBPS xbpa_xsi XBPC xbpa_xci XBPM xbpa_xmi} {
            foreach key {gm gds} {
                dict set point $rule $key [figure $slope ${key}_$device]
            }
        }

        # each sink is two stacks in parallel, the chains on ibias and on cmc
        set sink {gm 0.0 gds 0.0}
        foreach chains {xsa xka} {
            set parts {}
            foreach half {1 2} {
                foreach key {gm gds gmb} {
                    dict set parts $half $key [figure $slope ${key}_$chains$half]
                }
            }
            set stack [tables::series [dict get $parts 2] [dict get $parts 1]]
            foreach key {gm gds} {
                dict set sink $key [expr {[dict get $sink $key] + [dict get $stack $key]}]
            }
        }
        dict set point XSA $sink
        set estimate [lindex [ota::gain $point] 0]
        list [expr {abs($slopegain - $gain) <= 1.0}] [expr {abs($estimate - $gain) <= 6.0}]
    } -result {1 1}
    case supply-at-ceiling {a cell current at its 35 uA ceiling passes} -body {
        format %.2f [expr {[ota::drawn 35e-6 tt_27] * 1e6}]
    } -result 35.00

    case supply-past-ceiling {a cell current 0.1 uA past its ceiling fails} -body {
        ota::drawn 35.1e-6 ss_125
    } -returnCodes error -result {the cell draws 35.10 uA at ss_125, over its ceiling of 35.00 uA}

    case control-range {the chains on cmc fail with no share of the sink or past twice their own} -body {
        set sizes [ota::size]
        set equal [expr {$ota::control / double([lindex [dict get $sizes XSA] 5])}]
        list [catch {ota::range $sizes $equal tt_27}] [catch {ota::range $sizes [expr {2.01 * $equal}] tt_27}] \
            [catch {ota::range $sizes 0 tt_27}]
    } -result {0 1 1}

    case judge-orders {the worst corner of a target is found with the corners in both orders} -body {
        set low {noise 20 settle 1.1 inner 110 outer 100 phase 80}
        set high {noise 28 settle 0.9 inner 90 outer 105 phase 70}
        set one [ota::judge [dict create a $low b $high]]
        set two [ota::judge [dict create b $high a $low]]
        list [expr {$one eq $two}] [dict get $one noise] [dict get $one settle] [dict get $one inner]
    } -result {1 {28 b 0} {1.1 a 1} {90 b 0}}

    case attempt-garbled {a sizing attempt with a garbled current fails} -body {
        list [catch {exec tclsh [file join $::root design ota.tcl] tail=x} message] $message
    } -result {1 {sizing: tail=x is not tail=UA or branch=UA}}

    case supply-branches {the supply of ota_noise at tt_27 is the sum of the operating point's branches within 2 %} -body {
        set run [bench ota_noise tt_27]
        set supply [figure [figures [readfile [file join $run run.log]]] idd_ua]
        set branches [deck $run ota_branches]
        set sum 0.0
        dict for {name value} $branches {
            if {[string match branch_* $name]} {
                set sum [expr {$sum + $value}]
            }
        }
        list [expr {[dict size $branches] > 20}] [near $sum $supply 0.02]
    } -result {1 1}
}
namespace delete otasizing
