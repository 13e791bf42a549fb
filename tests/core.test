namespace eval core {
    namespace import ::tcltest::*
    source [file join $::root seq gen.tcl]

    variable route [file join $::root build signoff thetra.sim.tgate_ron]
    variable run [file join $route spec tgate_ron ss_m40 run.sp]
    variable script [file join $::root benches weights.tcl]
    variable generated {}
    variable results {}

    # runs that share a pass, at most two ngspice runs at a time, the
    # longest two together
    variable pairs {
        settle settle
        repeat settle
        long long
        supply long
        transfer short
        charges short
        first orders
        last orders
        continuous continuous
    }

    # groups held closed for the transfer state
    variable transfer {c1_in c1_sum c2_sum c2_out c3_short c3_sum ph2}

    # level of the switches that each cell serves, for the charge deck
    variable levels {tgate_w0p42l0p3x2 vcmi tgate_w10l0p15x2 vcm}

    # the ss_m40 header of the switch route, moved to 125 C
    proc header {} {
        variable run
        return [reset [modelheader $run] {\.temp } 125]
    }

    proc netlists {} {
        set files [lsort [glob -directory [file join $::root spice] *.spice]]
        return [join [lmap file $files {list .include $file}] \n]
    }

    proc deck {title body} {
        return [join [list $title [header] [netlists] $body] \n]
    }

    # a generator run into a folder of the test's own
    proc generate {name args} {
        variable generated
        if {![dict exists $generated $name]} {
            set folder [makeDirectory core.seq.$name]
            set code [catch {exec [info nameofexecutable] [file join $::root seq gen.tcl] \
                -out $folder {*}$args 2>@1} output]
            if {$code} {
                error "the generator failed: $output"
            }
            dict set generated $name $folder
        }
        return [dict get $generated $name]
    }

    # programs.txt with the settle program's transfer lengthened
    proc lengthened {microseconds} {
        set rows {}
        foreach line [split [readfile [file join $::root seq programs.txt]] \n] {
            if {[regexp {^settle\s*\|} $line]} {
                set fields [split $line |]
                lappend rows [join [lreplace $fields end end " $microseconds"] |]
            }
        }
        if {[llength $rows] != 1} {
            error "seq/programs.txt has [llength $rows] settle programs"
        }
        return [makeFile [lindex $rows 0] programs.$microseconds [makeDirectory core.programs]]
    }

    # a bench's text after its title, its includes taken to the project and
    # to a generated folder, and some of its times moved
    proc bench {name sequences {moves {}}} {
        set lines [lrange [split [readfile [file join $::root benches $name]] \n] 1 end]
        set text [string map [list {$ROOT/build/seq/} $sequences/ {$ROOT} $::root] [join $lines \n]]
        foreach {from to} $moves {
            set count [regsub -all "\\m[string map {. \\.} $from]" $text $to text]
            if {!$count} {
                error "$name holds no time $from"
            }
        }
        return $text
    }

    # the control section of a bench as it stands
    proc control {name} {
        set text [readfile [file join $::root benches $name]]
        if {![regexp {(?w)^\.control$.*?^\.endc$} $text section]} {
            error "$name has no control section"
        }
        return $section
    }

    # name = value lines, refusing a run that printed an ngspice error
    proc figures {text} {
        set found {}
        foreach line [split $text \n] {
            if {[regexp {^Error} $line]} {
                error "the run failed: $line"
            }
            if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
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

    proc near {value reference tolerance} {
        return [expr {abs($value - $reference) <= $tolerance}]
    }

    proc within {value reference fraction} {
        return [expr {abs($value / $reference - 1) <= $fraction}]
    }

    # the decks of a pass, each in its own folder, run side by side; each
    # result holds the log, the figures and the CPU seconds
    proc simulate {decks} {
        variable route
        set startup [file join $route spice]
        if {![file readable [file join $startup .spiceinit]]} {
            error "the signoff run left no start-up file in $startup"
        }
        set folders {}
        dict for {name text} $decks {
            set folder [makeDirectory core.run.$name]
            tables::writefile [file join $folder run.sp] $text
            foreach file {run.log status cpu} {
                file delete [file join $folder $file]
            }
            dict set folders $name $folder
        }
        set launcher {
            run() {
                cd "$2" || exit 1
                SPICE_USERINIT_DIR="$1" ngspice -b run.sp > run.log 2>&1
                echo $? > status
                times > cpu
            }
            startup="$1"
            shift
            for folder; do run "$startup" "$folder" & done
            wait
        }
        if {[dict size $decks] > 2} {
            error "a pass of [dict size $decks] runs"
        }
        exec sh -c $launcher sh [file normalize $startup] {*}[dict values $folders]
        set found {}
        dict for {name folder} $folders {
            set log [readfile [file join $folder run.log]]
            set status [string trim [readfile [file join $folder status]]]
            if {$status ne "0"} {
                error "ngspice stopped on $name with status $status: [string range $log end-2000 end]"
            }
            set lines [split [string trim [readfile [file join $folder cpu]]] \n]
            if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> \
                    userminutes userseconds systemminutes systemseconds]} {
                error "no CPU time for $name"
            }
            set seconds [expr {60 * ($userminutes + $systemminutes) + $userseconds + $systemseconds}]
            dict set found $name [dict create log $log figures [figures $log] cpu $seconds folder $folder]
        }
        return $found
    }

    # a run's result, with the other run of its pass
    proc result {name} {
        variable results
        variable pairs
        if {![dict exists $results $name]} {
            set pass [dict get $pairs $name]
            set decks {}
            dict for {member group} $pairs {
                if {$group eq $pass} {
                    dict set decks $member [prepare $member]
                }
            }
            set results [dict merge $results [simulate $decks]]
        }
        return [dict get $results $name]
    }

    proc prepare {name} {
        switch -- $name {
            settle - repeat {
                return [deck "Core settling at ss, 125 C" [bench settle.sp [generate default]]]
            }
            long {
                set sequences [generate long -programs [lengthened 16] settle]
                set text [bench settle.sp $sequences {20.44u 28.44u 20.6u 28.6u}]
                return [deck "Core settling with the timed transfer lengthened to 16 us" $text]
            }
            transfer {
                return [deck "Core held in the transfer state of an integration cycle" [held]]
            }
            supply {
                return [deck "Core supply current at ss, 125 C" [bench supply.sp [generate default]]]
            }
            charges {
                return [deck "Charge drawn from vdd by each driver load and the comparators" [charges]]
            }
            first - last {
                return [synthetic $name]
            }
            continuous {
                return [continuous]
            }
        }
        error "no run $name"
    }

    # settle with a continuous common-mode control of unit gain in the
    # CMFB's place, which drives cmc, so that the fixture leaves cmc free
    proc continuous {} {
        set folder [makeDirectory core.continuous]
        set cell [join {
            {.subckt cmfb outp outn cmc vcm ibias ph1_on ph1_off ph2_on ph2_off vdd vss}
            {econtrol cmc 0 vol='v(ibias)+(v(outp)+v(outn))/2-v(vcm)'}
            {.ends}
        } \n]
        set control [makeFile $cell cmfb.spice $folder]
        set fixture [readfile [file join $::root benches core.inc]]
        if {[regsub {\.ic v\(xdut\.cmc\)=\{[^\}]*\}} $fixture .ic fixture] != 1} {
            error "benches/core.inc holds no .ic of cmc"
        }
        set fixture [makeFile $fixture core.inc $folder]
        set text [bench settle.sp [generate default]]
        set include [file join $::root benches core.inc]
        if {[string first $include $text] < 0} {
            error "settle.sp does not include benches/core.inc"
        }
        set text [string map [list $include $fixture] $text]
        set netlists [string map [list [file join $::root spice cmfb.spice] $control] [netlists]]
        return [join [list "Core settling at ss, 125 C, with a continuous common-mode control" [header] $netlists $text] \n]
    }

    # core with static control levels, ties of 1 Gohm and the servo of the
    # start-up fixture
    proc held {} {
        variable transfer
        set parameters [regexp -all -inline -line {^\.param \w+ = \S+$} [readfile [file join $::root benches settle.sp]]]
        set fixture [retune [readfile [file join $::root benches core.inc]] {rstart 1g}]
        set pins [dict keys [loads]]
        foreach pin $transfer {
            if {$pin ni $pins} {
                error "$pin is no switch group"
            }
        }
        set lines [list {*}$parameters $fixture]

        # The comparators' set-reset latches have a balanced operating point
        # that draws 7 uA each and that a nodeset does not avoid, so each
        # output is held at 0 V, one of its latched states.
        foreach output {c_inc c_hi c_lo} {
            lappend lines "vheld$output $output 0 0"
        }

        foreach pin $pins {
            lappend lines "v$pin $pin 0 [expr {$pin in $transfer ? {{vdd}} : 0}]"
        }
        lappend lines {vinputp vinp 0 dc {incm} ac 0.5} {vinputn vinn 0 dc {incm} ac 0.5 180} \
            {iinjectp 0 voutp dc 0 ac 0} {iinjectn 0 voutn dc 0 ac 0}
        lappend lines .control {set num_threads=1} op \
            {let static_ua = -i(vsupply)*1e6} \
            {let branch_ua = abs(@m.xdut.xota.xua.msky130_fd_pr__pfet_01v8[id])*1e6} \
            {echo "static_ua = $&static_ua"} {echo "branch_ua = $&branch_ua"}

        # closed-loop bandwidth of the differential output
        lappend lines {ac dec 50 1k 100meg} {let gain = mag(v(voutp)-v(voutn))} \
            {meas ac low find gain at=1e3} {let level = low/sqrt(2)} \
            {meas ac bandwidth when gain=level fall=1} {meas ac peak max gain}

        # The load per side is the imaginary part of the output admittance
        # under a differential current at 1 MHz, below the loop's bandwidth,
        # where the OTA's transconductance is still real.
        lappend lines {alter @vinputp[acmag] = 0} {alter @vinputn[acmag] = 0} \
            {alter @iinjectp[acmag] = 0.5} {alter @iinjectn[acmag] = 0.5} {alter @iinjectn[acphase] = 180} \
            {ac lin 1 1meg 1meg} {let admittance = 1/(v(voutp)-v(voutn))} \
            {let load_pf = imag(admittance)/(2*pi*1e6)*1e12} {echo "load_pf = $&load_pf"} .endc .end
        return [join $lines \n]
    }

    # load of each switch-group pin: its cell, with the number of switches
    # for a switch cell
    proc loads {} {
        set loads {}
        foreach {where line} [seq::rows [file join $::root seq groups.txt]] {
            lassign [seq::fields $where $line 5] pin cell opens switches
            set key $cell
            if {[string match tgate_* $cell]} {
                set key [list $cell [llength [seq::words $switches]]]
            }
            dict set loads $pin $key
        }
        return $loads
    }

    proc kinds {} {
        return [lsort -unique [dict values [loads]]]
    }

    # one driver for each kind of load, all on one supply, each input pulsed
    # twice
    proc charges {} {
        variable levels
        set lines {
            {vsupply vdd 0 {vdd}}
            {vcommon vcm 0 0.9}
            {vsumming vcmi 0 0.3}
            {vthresholdp vthp 0 0.93125}
            {vthresholdn vthn 0 0.86875}
        }

        # outputs 0.1 V apart, so that every comparator decides alike at
        # each pulse
        lappend lines {voutputp voutp 0 0.95} {voutputn voutn 0 0.85}

        # cmc and ibias sit near 0.75 V in the core
        lappend lines {vcontrol cmc 0 0.74} {vbias ibias 0 0.75}

        # the core's comparators with their inputs
        set comparators {}
        foreach line [split [readfile [file join $::root spice adc_core.spice]] \n] {
            if {[regexp {^X(\w+) (\S+ \S+ \S+ \S+) \S+ \S+ \S+ vdd vss comparator$} $line -> name inputs]} {
                lappend comparators [string tolower $name] $inputs
            }
        }
        if {![llength $comparators]} {
            error "adc_core holds no comparator"
        }

        set measures {}
        set reports {}
        set start 1
        set index 0
        foreach kind [kinds] {
            incr index
            lassign $kind cell count
            lappend lines "xdriver$index in$index on$index off$index vdd 0 driver_n1p2l0p3"
            switch -glob -- $cell {
                tgate_* {
                    set level [dict get $levels $cell]
                    for {set switch 1} {$switch <= $count} {incr switch} {
                        lappend lines "xswitch${index}_$switch $level $level on$index off$index vdd 0 $cell"
                    }
                }
                cmfb {
                    lappend lines "xcmfb$index voutp voutn cmc vcm ibias on$index off$index 0 vdd vdd 0 cmfb"
                }
                comparator {
                    foreach {name inputs} $comparators {
                        lappend lines "x$name $inputs on$index ${name}_p ${name}_n vdd 0 comparator"
                    }
                }
                default {
                    error "no load for cell $cell"
                }
            }

            # The first pulse sets the comparators' latches, so the
            # second is measured.
            set points {0 0}
            foreach edge [list $start [expr {$start + 2}]] {
                lappend points ${edge}u 0 [expr {$edge + 0.001}]u {{vdd}} \
                    [expr {$edge + 1}]u {{vdd}} [expr {$edge + 1.001}]u 0
            }
            lappend lines "vinput$index in$index 0 pwl([join $points])"
            set edge [expr {$start + 2}]
            foreach {name from to} [list rise [expr {$edge - 0.2}] [expr {$edge + 0.8}] \
                    fall [expr {$edge + 0.8}] [expr {$edge + 1.8}]] {
                lappend measures "meas tran $name$index integ i(vsupply) from=${from}u to=${to}u"
                lappend reports "let ${name}${index}_fc = -($name$index-quiet*1e-6)*1e15" \
                    "echo \"${name}${index}_fc = \$&${name}${index}_fc\""
            }
            incr start 4
        }
        lappend lines .control {set num_threads=1} "tran 0.2n ${start}u 0 5n" \
            "meas tran quiet avg i(vsupply) from=[expr {$start - 0.5}]u to=${start}u" \
            {*}$measures {*}$reports .endc .end
        return [join $lines \n]
    }

    # a waveform as time and value pairs, its value at a time, and a second
    # one added to it with a weight
    proc at {points time} {
        foreach {earlier before} [lrange $points 0 end-2] {later after} [lrange $points 2 end] {
            if {$time >= $earlier && $time <= $later} {
                return [expr {$before + ($after - $before) * ($time - $earlier) / ($later - $earlier)}]
            }
        }
        error "time $time is outside the waveform"
    }

    proc shifted {base other weight} {
        set times [lsort -real -unique [concat [dict keys $base] [dict keys $other]]]
        return [concat {*}[lmap time $times {
            list $time [expr {[at $base $time] + $weight * [at $other $time]}]
        }]]
    }

    proc pwl {points} {
        return "pwl([join [lmap {time value} $points {format "%.6gu %.6g" [expr {$time * 1e6}] $value}]])"
    }

    # synthetic outputs and summing nodes for the settle bench's control
    # section: common-mode errors at the four phase ends, a rise, and a
    # departure of the summing nodes above and below vcmi
    variable orders {
        first {ends {3.0e-3 -1.0e-3 0.5e-3 -2.0e-3} rise 0.2 above 0.25 below 0.1}
        last {ends {-2.0e-3 0.5e-3 -1.0e-3 4.0e-3} rise 0.15 above 0.08 below 0.2}
    }

    proc synthetic {order} {
        variable orders
        set vcm 0.9
        set vcmi 0.3
        dict with orders $order {}
        lassign $ends first second third fourth
        set differential {0 0 5.5e-6 0.4 12.5e-6 0.4 13.0e-6 -0.4 20.6e-6 -0.4}
        set common [list 0 $vcm 6.9e-6 [expr {$vcm + $first}] 7.7e-6 [expr {$vcm + $first}] \
            9.5e-6 [expr {$vcm + $second}] 10.1e-6 [expr {$vcm + $second}] 12.0e-6 [expr {$vcm + $third}] \
            12.45e-6 [expr {$vcm + $third}] 13.2e-6 [expr {$vcm + $rise}] 14.0e-6 [expr {$vcm + $fourth}] \
            20.6e-6 [expr {$vcm + $fourth}]]

        # The spike at 2 us lies before the bench's window and must not count.
        set summing [list 0 $vcmi 2e-6 [expr {$vcmi + 0.6}] 3e-6 $vcmi 9e-6 $vcmi \
            10e-6 [expr {$vcmi - $below}] 11e-6 $vcmi 12.5e-6 $vcmi 13e-6 [expr {$vcmi + $above}] \
            14e-6 $vcmi 20.6e-6 $vcmi]
        set split {0 0.02 20.6e-6 0.02}
        set lines [list "Synthetic outputs and summing nodes, worst $order" \
            {.param rstart = 1k} {.param cmccoarse = 0.74} {.param cmcfine = 0} \
            "vcommon vcm 0 $vcm" "vsumming vcmi 0 $vcmi" {vcontrol xdut.cmc 0 0.74} \
            "voutputp voutp 0 [pwl [shifted $common $differential 0.5]]" \
            "voutputn voutn 0 [pwl [shifted $common $differential -0.5]]" \
            "vsummingp xdut.sump 0 [pwl [shifted $summing $split 0.5]]" \
            "vsummingn xdut.sumn 0 [pwl [shifted $summing $split -0.5]]" \
            [control settle.sp] .end]
        return [join $lines \n]
    }

    # cycles of a times file: index, kind, start and stop, which is the end
    # of phase 2 and the gap after it
    proc cycles {file} {
        set gap [expr {[lindex $seq::slots 3] * $seq::tick}]
        set found {}
        foreach line [split [readfile $file] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            lassign $line index kind start end
            dict set found $index [list $kind $start [expr {$end + $gap}]]
        }
        return $found
    }

    # edges of every column of a vector file, as time, column and level
    proc edges {file} {
        set columns {}
        set levels {}
        set found {}
        foreach line [split [readfile $file] \n] {
            if {[regexp {^\* time (.*)$} $line -> names]} {
                set columns $names
                set levels [lrepeat [llength $columns] 0s]
                continue
            }
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set states [lassign $line time]
            if {[llength $states] != [llength $columns]} {
                error "$file: garbled row: $line"
            }
            foreach column $columns before $levels after $states {
                if {$after ne $before} {
                    lappend found [list $time $column [expr {$after eq "1s"}]]
                }
            }
            set levels $states
        }
        if {![llength $columns]} {
            error "$file names no columns"
        }
        return $found
    }

    # supply current of each measured cycle from the static current and the
    # charges of the edges inside it
    proc estimate {static charges sequences measured} {
        set loads [loads]
        set kinds [kinds]
        set cycles [cycles [file join $sequences supply.times]]
        set edges [edges [file join $sequences supply.vec]]
        if {![llength $measured]} {
            error "the supply run measures no cycle"
        }
        set found {}
        foreach index $measured {
            if {![dict exists $cycles $index]} {
                error "the supply run measures cycle $index, which the times file does not hold"
            }
            lassign [dict get $cycles $index] kind start stop
            set charge 0.0
            foreach edge $edges {
                lassign $edge time column rising
                if {$time < $start - 1e-12 || $time >= $stop - 1e-12} {
                    continue
                }
                set number [expr {[lsearch -exact $kinds [dict get $loads $column]] + 1}]
                set name [expr {$rising ? "rise" : "fall"}]${number}_fc
                set charge [expr {$charge + [figure $charges $name]}]
            }
            dict set found $index [expr {$static + $charge * 1e-15 / ($stop - $start) * 1e6}]
        }
        return $found
    }

    # mean of each kind's cycles, weighted by its count in a conversion
    proc average {estimates sequences} {
        set cycles [cycles [file join $sequences supply.times]]
        set means {}
        dict for {index value} $estimates {
            dict lappend means [lindex [dict get $cycles $index] 0] $value
        }
        set sum 0.0
        set total 0
        foreach line [split [readfile [file join $sequences supply.weights]] \n] {
            if {[regexp {^(\w+) (\d+)$} $line -> kind count]} {
                if {![dict exists $means $kind]} {
                    error "no estimate for a cycle of kind $kind"
                }
                set values [dict get $means $kind]
                set sum [expr {$sum + $count * [tcl::mathop::+ {*}$values] / [llength $values]}]
                incr total $count
            }
        }
        if {!$total} {
            error "supply.weights holds no counts"
        }
        return [expr {$sum / $total}]
    }

    # weights.tcl on three files: its exit status, and what it printed on
    # standard output or, when it failed, on standard error
    proc weigh {log times weights} {
        variable script
        set errors [file join [makeDirectory core.weights] stderr]
        if {[catch {exec [info nameofexecutable] $script $log $times $weights 2> $errors} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "weights.tcl did not run: $output"
            }
            return [list [lindex $code 2] [string trim [readfile $errors]]]
        }
        return [list 0 $output]
    }

    variable folder [makeDirectory core.weights]
    variable times [makeFile "# synthetic cycles\n0 A 0 4.9e-06 -\n1 A 5e-06 9.9e-06 -\n2 B 1e-05 1.49e-05 m\n3 C 1.5e-05 1.99e-05 -\n4 B 2e-05 2.49e-05 p" times $folder]
    variable counts [makeFile "# counts\nA 1\nB 2\nC 5" counts $folder]
    variable log [makeFile "cycle1 = 30\ncycle2 = 31\ncycle3 = 36\ncycle4 = 35" log $folder]

    case weights-average {A once at 30, B twice at 31 and 35 and C once at 36 uA, counted 1, 2 and 5, average (30 + 2 x 33 + 5 x 36)/8 = 34.5 uA} -body {
        weigh $log $times $counts
    } -result {0 {idd_ua = 34.5}}

    case weights-no-log {a missing log fails} -body {
        weigh [file join $folder missing.log] $times $counts
    } -match glob -result "1 {weights: */missing.log cannot be read}"

    case weights-no-times {a missing times file fails} -body {
        weigh $log [file join $folder missing.times] $counts
    } -match glob -result "1 {weights: */missing.times cannot be read}"

    case weights-no-weights {a missing weights file fails} -body {
        weigh $log $times [file join $folder missing.weights]
    } -match glob -result "1 {weights: */missing.weights cannot be read}"

    case weights-garbled {a cycle line whose value is not a number fails} -body {
        weigh [makeFile "cycle1 = 30\ncycle2 = 31.0x" garbled.log $folder] $times $counts
    } -match glob -result "1 {weights: *garbled.log: garbled line: cycle2 = 31.0x}"

    case weights-unknown-cycle {a cycle that the times file does not hold fails} -body {
        weigh [makeFile "cycle1 = 30\ncycle9 = 31" unknown.log $folder] $times $counts
    } -match glob -result "1 {weights: *unknown.log: cycle 9 is not in *times}"

    case weights-unmeasured-kind {a kind of the weights without a measured cycle fails} -body {
        weigh $log $times [makeFile "A 1\nB 2\nC 5\nD 4" unmeasured $folder]
    } -match glob -result "1 {weights: *log measures no cycle of kind D}"

    case weights-empty {a weights file without counts fails} -body {
        weigh $log $times [makeFile "# no counts" empty $folder]
    } -match glob -result "1 {weights: *empty holds no counts}"

    case settle-worst-first {the settle bench's control section takes the largest common-mode error at the first phase end and the summing nodes' departure above vcmi} -body {
        set found [dict get [result first] figures]
        list [near [figure $found cm_error_mv] 3.0 1e-3] [near [figure $found sum_departure_mv] 250 1e-3] \
            [near [figure $found cm_rise_mv] 200 1e-3] [near [figure $found step_v] 0.8 1e-6] \
            [near [figure $found settle_us] [expr {0.5 - 48.8e-6 / 1.6}] 1e-4]
    } -result {1 1 1 1 1}

    case settle-worst-last {the settle bench's control section takes the largest common-mode error at the last phase end and the summing nodes' departure below vcmi} -body {
        set found [dict get [result last] figures]
        list [near [figure $found cm_error_mv] 4.0 1e-3] [near [figure $found sum_departure_mv] 200 1e-3] \
            [near [figure $found cm_rise_mv] 150 1e-3]
    } -result {1 1 1}

    case settle-repeat {settle at ss_125 run twice prints the same settle_us} -body {
        set first [figure [dict get [result settle] figures] settle_us]
        set second [figure [dict get [result repeat] figures] settle_us]
        puts [format "core settle, ss_125: settle_us %s and %s, %.1f CPU seconds a run" $first $second \
            [dict get [result settle] cpu]]
        expr {$first eq $second}
    } -result 1

    case settle-final {the final value of the timed transfer lengthened to 8 us lies within 5 uV of one lengthened to 16 us} -body {
        set short [figure [dict get [result settle] figures] final]
        set long [figure [dict get [result long] figures] final]
        puts [format "core settle, ss_125: final value %.7f V at 8 us, %.7f V at 16 us" $short $long]
        near $short $long 5e-6
    } -result 1

    case settle-estimate {9.7 time constants of the closed-loop bandwidth plus slewing 0.4 V per side lie within 30 % of settle_us} -body {
        set found [dict get [result transfer] figures]
        set settled [figure [dict get [result settle] figures] settle_us]
        set bandwidth [figure $found bandwidth]
        set load [figure $found load_pf]
        set branch [figure $found branch_ua]
        set linear [expr {9.7 / (2 * acos(-1) * $bandwidth) * 1e6}]

        # The whole 0.4 V per side counts as slewing, which leaves out the
        # part that the pair's linear range carries.
        set slewing [expr {0.4 * $load / $branch}]
        set estimate [expr {$linear + $slewing}]
        puts [format "core settle, ss_125: beta x GBW %.3f MHz, peak gain %.4f of %.4f, load %.3f pF a side, branch %.3f uA; 9.7 tau %.3f us, slewing %.3f us, estimate %.3f us against settle_us %s (%+.1f %%)" \
            [expr {$bandwidth / 1e6}] [figure $found peak] [figure $found low] $load $branch \
            $linear $slewing $estimate $settled [expr {100 * ($estimate / $settled - 1)}]]
        within $estimate $settled 0.3
    } -result 1

    case cmfb-cost {a continuous common-mode control of unit gain in the CMFB's place settles the step within the 1.2 us target and no later than the switched-capacitor CMFB} -body {
        set switched [figure [dict get [result settle] figures] settle_us]
        set continuous [figure [dict get [result continuous] figures] settle_us]
        puts [format "core settle, ss_125: settle_us %s with the CMFB, %s with a continuous control, the CMFB %+.1f %%" \
            $switched $continuous [expr {100 * ($switched / $continuous - 1)}]]
        expr {$continuous <= $switched && $switched < 1.2}
    } -result 1

    case supply-sum {supply at ss_125 against the operating point's current plus the drivers' and comparators' switched charge, within 5 %} -body {
        set supply [result supply]
        set sequences [generate default]
        lassign [weigh [file join [dict get $supply folder] run.log] [file join $sequences supply.times] \
            [file join $sequences supply.weights]] code output
        if {$code || ![regexp {^idd_ua = (\S+)$} $output -> measured]} {
            error "weights.tcl failed: $output"
        }
        set static [figure [dict get [result transfer] figures] static_ua]
        set charges [dict get [result charges] figures]
        set measures [lmap name [dict keys [dict get $supply figures]] {
            if {![regexp {^cycle(\d+)$} $name -> index]} continue
            set index
        }]
        set predicted [average [estimate $static $charges $sequences $measures] $sequences]
        set edges {}
        set number 0
        foreach kind [kinds] {
            incr number
            lappend edges [format "%s %.1f and %.1f fC" $kind [figure $charges rise${number}_fc] [figure $charges fall${number}_fc]]
        }
        puts [format "core supply, ss_125: idd_ua %s, static %.3f uA and switched charge %.3f uA, sum %.3f uA (%+.1f %%), %.1f CPU seconds a run" \
            $measured $static [expr {$predicted - $static}] $predicted [expr {100 * ($predicted / $measured - 1)}] [dict get $supply cpu]]
        puts "core supply, ss_125: charge of a rising and a falling edge, [join $edges {, }]"
        within $predicted $measured 0.05
    } -result 1
}
namespace delete core
