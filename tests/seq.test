namespace eval sequencing {
    namespace import ::tcltest::*

    variable script [file join $::root seq gen.tcl]
    variable tick 50e-9
    variable default ""

    # a generator run into a folder of its own: status, error output and folder
    proc run {name args} {
        variable script
        set folder [file join [makeDirectory seq_$name] out]
        set errors [file join [file dirname $folder] stderr]
        set code [catch {exec [info nameofexecutable] $script -out $folder {*}$args 2> $errors}]
        return [list $code [string trimright [readfile $errors] \n] $folder]
    }

    # folder of one run of every program in mode 8-6
    proc generated {} {
        variable default
        if {$default eq ""} {
            lassign [run default] code errors folder
            if {$code} {
                error "the generator failed: $errors"
            }
            set default $folder
        }
        return $default
    }

    # a run that should fail: its status, the lines it wrote to stderr, the
    # files it left and its message
    proc refused {result} {
        lassign $result code errors folder
        set lines [llength [split $errors \n]]
        return "status $code, lines $lines, files [llength [glob -nocomplain -directory $folder *]]: $errors"
    }

    # a run on copies of the tables, the first match of one text in one of
    # them replaced
    proc altered {name table from to args} {
        set folder [makeDirectory seq_tables_$name]
        foreach file {steps.txt groups.txt programs.txt} {
            file copy -force [file join $::root seq $file] $folder
        }
        set file [file join $folder $table]
        set text [readfile $file]
        set start [string first $from $text]
        if {$start < 0} {
            error "$table holds no $from"
        }
        tables::writefile $file [string replace $text $start [expr {$start + [string length $from] - 1}] $to]
        return [run $name -steps [file join $folder steps.txt] -groups [file join $folder groups.txt] \
            -programs [file join $folder programs.txt] {*}$args]
    }

    proc ticks {seconds where} {
        variable tick
        if {![string is double -strict $seconds]} {
            error "$where: time $seconds is not a number"
        }
        set ticks [expr {round($seconds / $tick)}]
        if {abs($ticks * $tick - $seconds) > 1e-3 * $tick} {
            error "$where: time $seconds is off the 50 ns grid"
        }
        return $ticks
    }

    # columns of a program's include and the rows of its vectors, each row a
    # tick and the levels after it
    proc vectors {folder name} {
        set include [string map {"\n+" " "} [readfile [file join $folder $name.inc]]]
        if {![regexp {a_vectors\s+\[([^]]*)\]\s+vectors} $include -> sources]
                || ![regexp {a_levels\s+\[([^]]*)\]\s+\[([^]]*)\]\s+levels} $include -> inputs columns]
                || ![regexp {d_source\(input_file="([^"]*)"\)} $include -> path]} {
            error "$name.inc does not instantiate the source and the levels"
        }
        set sources [regexp -all -inline {\S+} $sources]
        set columns [regexp -all -inline {\S+} $columns]
        if {$sources ne [regexp -all -inline {\S+} $inputs] || $sources ne [lmap column $columns {set column ${column}_d}]} {
            error "$name.inc does not take each column to a node of its name"
        }
        if {$path ne [file normalize [file join $folder $name.vec]]} {
            error "$name.inc reads $path"
        }
        set ticks {}
        set rows {}
        set number 0
        foreach line [split [readfile [file join $folder $name.vec]] \n] {
            incr number
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != [llength $columns] + 1} {
                error "$name.vec line $number has [llength $fields] fields for [llength $columns] columns"
            }
            lappend ticks [ticks [lindex $fields 0] "$name.vec line $number"]
            lappend rows [lmap state [lrange $fields 1 end] {
                if {$state ni {0s 1s}} {
                    error "$name.vec line $number holds state $state"
                }
                string index $state 0
            }]
        }
        if {[lindex $ticks 0] != 0 || $ticks ne [lsort -integer -unique $ticks]} {
            error "$name.vec does not start at 0 and rise in time"
        }
        return [dict create columns $columns ticks $ticks rows $rows]
    }

    proc level {table column tick} {
        set index [lsearch -exact [dict get $table columns] $column]
        if {$index < 0} {
            error "no column $column"
        }
        set row [lsearch -integer -sorted -bisect [dict get $table ticks] $tick]
        return [lindex [dict get $table rows] $row $index]
    }

    # cycles of a program: index, kind, start and end of phase 2 in ticks, digit
    proc cycles {folder name} {
        set cycles {}
        foreach line [split [readfile [file join $folder $name.times]] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            lassign $line index kind start end digit
            lappend cycles [list $index $kind [ticks $start $name.times] [ticks $end $name.times] $digit]
        }
        return $cycles
    }

    # opening and closures of every pin of groups.txt
    proc pins {} {
        set pins {}
        foreach line [split [readfile [file join $::root seq groups.txt]] \n] {
            if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
                continue
            }
            lassign [lmap field [split $line |] {string trim $field}] pin cell opens switches closes
            dict set pins $pin [dict create opens $opens closes [regexp -all -inline {\S+} $closes]]
        }
        return $pins
    }

    # pins of a conversion: reference closures with a digit give way to windows
    proc windowed {} {
        set pins {}
        dict for {pin row} [pins] {
            if {$pin in {c3_ref c3_refx}} {
                continue
            }
            if {$pin eq "c3_short"} {
                dict set row closes [lsearch -all -inline -not [dict get $row closes] */*]
            }
            dict set pins $pin $row
        }
        dict set pins window_inc [dict create opens late closes {B.1 Bl.1 D.1 Dl.1}]
        dict set pins window_rsd [dict create opens late closes {E.1 F.1}]
        return $pins
    }

    proc closes {tokens kind phase digit} {
        return [expr {"$kind.$phase" in $tokens || ($digit ne "-" && "$kind.$phase/$digit" in $tokens)}]
    }

    # levels in the middle of each phase and gap that differ from the closures
    proc mismatches {folder name pins} {
        set table [vectors $folder $name]
        if {[dict get $table columns] ne [dict keys $pins]} {
            return [list columns [dict get $table columns]]
        }
        set cycles [cycles $folder $name]
        set found {}
        foreach cycle $cycles next [lrange $cycles 1 end] {
            lassign $cycle index kind start end digit
            dict for {pin row} $pins {
                set tokens [dict get $row closes]
                set sampling [closes $tokens $kind 1 $digit]
                set transfer [closes $tokens $kind 2 $digit]
                set following 0
                if {$next ne ""} {
                    set following [closes $tokens [lindex $next 1] 1 [lindex $next 4]]
                }
                set expected [list \
                    $sampling [expr {$start + 24}] \
                    [expr {$sampling && $transfer}] [expr {$start + 49}] \
                    $transfer [expr {($start + 50 + $end) / 2}] \
                    [expr {[closes $tokens $kind g $digit] || ($transfer && $following)}] [expr {$end + 1}]]
                foreach {level time} $expected place {phase1 gap1 phase2 gap2} {
                    if {[level $table $pin $time] != $level} {
                        lappend found "$index $kind $place $pin"
                    }
                }
            }
        }
        return $found
    }

    # offsets into their cycles of the rises and falls of early and late pins
    proc offsets {folder name} {
        set table [vectors $folder $name]
        set starts [lmap cycle [cycles $folder $name] {lindex $cycle 2}]
        set pins [pins]
        set found {}
        set previous [lindex [dict get $table rows] 0]
        foreach time [lrange [dict get $table ticks] 1 end] row [lrange [dict get $table rows] 1 end] {
            foreach pin [dict get $table columns] before $previous after $row {
                if {$before == $after} {
                    continue
                }
                set last [expr {$after ? $time : $time - 1}]
                set start [lindex $starts [lsearch -integer -sorted -bisect $starts $last]]
                set edge [expr {$after ? "rise" : "fall"}]
                dict set found "[dict get $pins $pin opens] $edge" [expr {$time - $start}] 1
            }
            set previous $row
        }
        return [lmap key {{early rise} {early fall} {late rise} {late fall}} {
            list $key [lsort -integer [dict keys [dict get $found $key]]]
        }]
    }

    # ticks at which a column rises
    proc rises {table column} {
        set index [lsearch -exact [dict get $table columns] $column]
        set rises {}
        set level 0
        foreach time [dict get $table ticks] row [dict get $table rows] {
            if {[lindex $row $index] && !$level} {
                lappend rises $time
            }
            set level [lindex $row $index]
        }
        return $rises
    }

    proc intervals {values} {
        return [lsort -integer -unique [lmap a [lrange $values 0 end-1] b [lrange $values 1 end] {expr {$b - $a}}]]
    }

    # figures of the levels deck run from a folder
    proc levels {folder from} {
        file copy -force [file join $::root tests cases seq_levels.sp] $folder
        set output [exec sh -c {cd "$1" && ngspice -b "$2" 2>&1} sh $from [file join $folder seq_levels.sp]]
        # ngspice runs on without vectors it cannot open
        if {[regexp -line {^.*cannot open.*$} $output line]} {
            error "ngspice: $line"
        }
        set found {}
        foreach name {ph1_sampling ph1_transfer ph2_transfer rst_before rst_between in_between in_after
                      latch_gap sum_before sum_between ph2_between ph2_after} {
            if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
                error "ngspice prints no $name"
            }
            lappend found $name [format %.2f $value]
        }
        return $found
    }

    variable expected {ph1_sampling 1.80 ph1_transfer 0.00 ph2_transfer 1.80 rst_before 1.80 rst_between 0.00
        in_between 1.80 in_after 0.00 latch_gap 1.80 sum_before 1.80 sum_between 0.00 ph2_between 1.80 ph2_after 0.00}

    case seq-period {conversion cycles start 5.0 us apart, end phase 2 at 4.9 us, and ph1 rises every 5.0 us} -body {
        set folder [generated]
        set cycles [cycles $folder conversion_8_6]
        list [intervals [lmap cycle $cycles {lindex $cycle 2}]] \
            [lsort -unique [lmap cycle $cycles {expr {[lindex $cycle 3] - [lindex $cycle 2]}}]] \
            [intervals [rises [vectors $folder conversion_8_6] ph1]]
    } -result {100 98 100}

    case seq-conversion-cycles {the 8-6 conversion takes 268 cycles, and the supply weights count them} -body {
        set folder [generated]
        set counts {}
        foreach cycle [cycles $folder conversion_8_6] {
            dict incr counts [lindex $cycle 1]
        }
        set weights {}
        foreach line [split [readfile [file join $folder supply.weights]] \n] {
            if {$line ne "" && [string index $line 0] ne "#"} {
                dict set weights {*}$line
            }
        }
        list [llength [cycles $folder conversion_8_6]] $counts [expr {$weights eq $counts}]
    } -result {268 {A 1 Bf 1 B 127 Bl 1 C1 1 C2 1 C3 1 Df 1 D 127 Dl 1 E 1 F 5} 1}

    case seq-modes {the least k with the greatest n and the greatest k with the least n take their cycle counts} -body {
        lassign [run modes_k2 -k 2 -n 12 conversion_2_12] code errors first
        lassign [run modes_k12 -k 12 -n 2 conversion_12_2] code errors second
        list [llength [cycles $first conversion_2_12]] [llength [cycles $second conversion_12_2]]
    } -result {22 4104}

    case seq-programs {the bench programs take their cycles and digits} -body {
        set folder [generated]
        lmap name {settle supply inversion} {
            list $name [lmap cycle [cycles $folder $name] {
                lassign $cycle index kind start end digit
                expr {$digit eq "-" ? $kind : "$kind,$digit"}
            }]
        }
    } -result {{settle {A Bf Bf}} {supply {A A Bf B,m B,p Bl,m C1 C2 C3 Df D,p Dl,m E,p F,z F,m}} {inversion {A Bf Bl,z C1 C2 C3}}}

    case seq-closures-supply {every pin of the supply sequence closes as groups.txt says, in every phase and gap of every cycle kind} -body {
        mismatches [generated] supply [pins]
    } -result {}

    case seq-closures-settle {every pin of the settle sequence closes as groups.txt says} -body {
        mismatches [generated] settle [pins]
    } -result {}

    case seq-closures-inversion {every pin of the inversion sequence closes as groups.txt says} -body {
        mismatches [generated] inversion [pins]
    } -result {}

    case seq-closures-conversion {every pin of the conversion closes as groups.txt says, the windows in place of the digits} -body {
        mismatches [generated] conversion_8_6 [windowed]
    } -result {}

    case seq-digits {each digit of the supply sequence closes its own reference switch alone} -body {
        set folder [generated]
        set table [vectors $folder supply]
        set found {}
        foreach cycle [cycles $folder supply] {
            lassign $cycle index kind start end digit
            if {$digit ne "-"} {
                lappend found $digit [lmap pin {c3_ref c3_refx c3_short} {level $table $pin [expr {$start + 24}]}]
            }
        }
        set found
    } -result {m {0 1 0} p {1 0 0} m {0 1 0} p {1 0 0} m {0 1 0} p {1 0 0} z {0 0 1} m {0 1 0}}

    case seq-early {early pins open 50 ns before late ones at the end of a phase, phase pins close at its start and the latch a tick into its gap} -body {
        offsets [generated] supply
    } -result {{{early rise} {0 50}} {{early fall} {47 97}} {{late rise} {0 50 99}} {{late fall} {48 98 100}}}

    case seq-early-c1 {in C1, c1_rst opens at 2.35 us and c1_out at 2.40 us into the cycle} -body {
        set folder [generated]
        set table [vectors $folder supply]
        set start [lindex [lsearch -index 1 -inline [cycles $folder supply] C1] 2]
        lmap pin {c1_rst c1_out} {
            lmap time {46 47 48} {level $table $pin [expr {$start + $time}]}
        }
    } -result {{1 0 0} {1 1 0}}

    case seq-transfer {the last transfer of settle lasts 8 us and ends its cycle 0.1 us later} -body {
        set folder [generated]
        lassign [lindex [cycles $folder settle] end] index kind start end
        set table [vectors $folder settle]
        list [expr {$end - $start}] [lindex [rises $table ph2] end] \
            [lmap time [list [expr {$end - 1}] $end] {level $table ph2 $time}] \
            [lmap time [list [expr {$end + 1}] [expr {$end + 2}]] {level $table latch $time}] \
            [lindex [dict get $table ticks] end]
    } -result {210 250 {1 0} {1 0} 412}

    case seq-windows {the conversion holds no reference pin, and its windows cover phase 1 of the cycles that take a digit} -body {
        set folder [generated]
        set table [vectors $folder conversion_8_6]
        set found {}
        foreach cycle [cycles $folder conversion_8_6] {
            lassign $cycle index kind start
            set levels [lmap pin {window_inc window_rsd} {level $table $pin [expr {$start + 24}]}]
            dict set found $kind $levels 1
        }
        list [lmap pin {c3_ref c3_refx c3_short} {expr {$pin in [dict get $table columns]}}] \
            [dict map {kind levels} $found {dict keys $levels}] \
            [llength [rises $table window_inc]] [llength [rises $table window_rsd]]
    } -result {{0 0 1} {A {{0 0}} Bf {{0 0}} B {{1 0}} Bl {{1 0}} C1 {{0 0}} C2 {{0 0}} C3 {{0 0}} Df {{0 0}} D {{1 0}} Dl {{1 0}} E {{0 1}} F {{0 1}}} 256 6}

    case seq-grid {every time of every vector file lies on the 50 ns grid} -body {
        set folder [generated]
        lmap name {settle supply inversion conversion_8_6} {llength [dict get [vectors $folder $name] ticks]}
    } -match regexp -result {^\d+ \d+ \d+ \d+$}

    case seq-path {the include reads the vectors from the path it is given, and from the absolute output folder by default} -body {
        lassign [run path -path vectors settle] code errors folder
        list [string first {input_file="vectors/settle.vec"} [readfile [file join $folder settle.inc]]] \
            [string first "input_file=\"[file normalize [generated]]/settle.vec\"" [readfile [file join [generated] settle.inc]]]
    } -match regexp -result {^\d+ \d+$}

    case seq-ngspice-absolute {ngspice run from another folder reads the levels through the absolute path} -body {
        set folder [makeDirectory seq_levels_absolute]
        lassign [run levels_absolute settle] code errors vectors
        file delete -force [file join $folder vectors]
        file mkdir [file join $folder vectors]
        file copy [file join $vectors settle.inc] [file join $folder vectors]
        levels $folder [temporaryDirectory]
    } -result [join $expected]

    case seq-ngspice-relative {ngspice run in the deck's folder reads the levels through a relative path} -body {
        set folder [makeDirectory seq_levels_relative]
        lassign [run levels_relative -path vectors settle] code errors vectors
        file delete -force [file join $folder vectors]
        file copy $vectors [file join $folder vectors]
        levels $folder $folder
    } -result [join $expected]

    case seq-k-below {k under 2 is refused} -body {
        refused [run k_below -k 1]
    } -result {status 1, lines 1, files 0: seq: k = 1 is not a whole number from 2 to 12}

    case seq-k-above {k over 12 is refused} -body {
        refused [run k_above -k 13]
    } -result {status 1, lines 1, files 0: seq: k = 13 is not a whole number from 2 to 12}

    case seq-n-below {n under 2 is refused} -body {
        refused [run n_below -n 1]
    } -result {status 1, lines 1, files 0: seq: n = 1 is not a whole number from 2 to 12}

    case seq-n-above {n over 12 is refused} -body {
        refused [run n_above -n 13]
    } -result {status 1, lines 1, files 0: seq: n = 13 is not a whole number from 2 to 12}

    case seq-k-fraction {a k that is not a whole number is refused} -body {
        refused [run k_fraction -k 7.5]
    } -result {status 1, lines 1, files 0: seq: k = 7.5 is not a whole number from 2 to 12}

    case seq-missing-steps {a missing step table is refused} -body {
        refused [run missing_steps -steps [file join [temporaryDirectory] no_such_steps.txt]]
    } -match glob -result {status 1, lines 1, files 0: seq: table */no_such_steps.txt cannot be read}

    case seq-missing-groups {a missing group table is refused} -body {
        refused [run missing_groups -groups [file join [temporaryDirectory] no_such_groups.txt]]
    } -match glob -result {status 1, lines 1, files 0: seq: table */no_such_groups.txt cannot be read}

    case seq-missing-programs {a missing program table is refused} -body {
        refused [run missing_programs -programs [file join [temporaryDirectory] no_such_programs.txt]]
    } -match glob -result {status 1, lines 1, files 0: seq: table */no_such_programs.txt cannot be read}

    case seq-garbled-step-fields {a step line one field short is refused} -body {
        refused [altered step_fields steps.txt "Bf     B       Bl" "Bf     B"]
    } -match glob -result {status 1, lines 1, files 0: seq: */steps.txt:3 has 4 fields, not 5: B *}

    case seq-garbled-step-count {a count that is not an expression in k and n is refused} -body {
        refused [altered step_count steps.txt "n-1" "m-1"]
    } -match glob -result {status 1, lines 1, files 0: seq: */steps.txt:7: cycle count m-1 of step F is not an expression in k and n}

    case seq-step-count-none {a step of no cycles is refused, and the same step of one cycle is not} -body {
        list [refused [altered step_none steps.txt "n-1" "n-2" -n 2]] \
            [lindex [altered step_one steps.txt "n-1" "n-2" -n 3] 0]
    } -match glob -result {{status 1, lines 1, files 0: seq: */steps.txt:7: cycle count n-2 of step F gives 0 cycles at k = 8, n = 2} 0}

    case seq-garbled-group-fields {a group line one field short is refused} -body {
        refused [altered group_fields groups.txt "| early | vcmi:c1p_top" "early | vcmi:c1p_top"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:9 has 4 fields, not 5: c1_rst*}

    case seq-garbled-cell {a group of an unknown cell is refused} -body {
        refused [altered cell groups.txt "c1_in   | tgate_w10l0p15x2" "c1_in   | tgate_w10l0p15x3"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: cell tgate_w10l0p15x3 of pin c1_in is not one of *}

    case seq-garbled-opening {a group that opens neither early nor late is refused} -body {
        refused [altered opening groups.txt "| late  | vinp:c1p_bottom" "| soon  | vinp:c1p_bottom"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: pin c1_in opens soon, not early or late}

    case seq-garbled-kind {a closure of an unknown cycle kind is refused} -body {
        refused [altered kind groups.txt "Bf.1 B.1\n" "Bx.1 B.1\n"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: closure Bx.1 of pin c1_in names cycle kind Bx, which no step holds}

    case seq-garbled-phase {a closure of an unknown phase is refused} -body {
        refused [altered phase groups.txt "Bf.1 B.1\n" "Bf.3 B.1\n"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: closure Bf.3 of pin c1_in names phase 3, not 1, 2 or g}

    case seq-garbled-digit-pin {a digit on a pin that is not a reference pin is refused} -body {
        refused [altered digit_pin groups.txt "Bf.1 B.1\n" "Bf.1 B.1/p\n"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: closure B.1/p carries a digit, but c1_in is not a reference pin (c3_ref, c3_refx, c3_short)}

    case seq-garbled-digit {a reference closure of an unknown digit is refused} -body {
        refused [altered digit groups.txt "B.1/p" "B.1/q"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:23: closure B.1/q of pin c3_ref carries digit q, not p, m or z}

    case seq-garbled-switch {a switch that is not of the form node:node is refused} -body {
        refused [altered switch groups.txt "vinp:c1p_bottom" "vinp-c1p_bottom"]
    } -match glob -result {status 1, lines 1, files 0: seq: */groups.txt:11: switch vinp-c1p_bottom of pin c1_in is not of the form node:node}

    case seq-garbled-program-kind {a program of an unknown cycle kind is refused} -body {
        refused [altered program_kind programs.txt "A Bf Bf " "A Bf Bx "]
    } -match glob -result {status 1, lines 1, files 0: seq: */programs.txt:9: program settle names cycle kind Bx, which no step holds}

    case seq-garbled-program-digits {a program with one digit too few is refused} -body {
        refused [altered program_digits programs.txt "m p m p m p z m" "m p m p m p z  "]
    } -match glob -result {status 1, lines 1, files 0: seq: */programs.txt:10: program supply gives 7 digits for 8 cycles that take one}

    case seq-garbled-transfer-grid {a transfer off the 50 ns grid is refused} -body {
        refused [altered transfer_grid programs.txt "| z               | 8" "| z               | 8.02"]
    } -match glob -result {status 1, lines 1, files 0: seq: */programs.txt:9: transfer 8.02 us of program settle is not a whole number of 50 ns steps}

    case seq-transfer-short {a transfer 50 ns shorter than phase 2 is refused, and one of phase 2 is not} -body {
        list [refused [altered transfer_short programs.txt "| z               | 8" "| z               | 2.35"]] \
            [lindex [altered transfer_phase programs.txt "| z               | 8" "| z               | 2.4" settle] 0]
    } -match glob -result {{status 1, lines 1, files 0: seq: */programs.txt:9: transfer 2.35 us of program settle is shorter than phase 2} 0}

    case seq-unknown-program {an unknown program is refused} -body {
        refused [run unknown_program settle settling]
    } -result {status 1, lines 1, files 0: seq: no program settling; the programs are settle, supply, inversion, conversion_8_6}

    case seq-unknown-option {an unknown option is refused} -body {
        refused [run unknown_option -m 8]
    } -match glob -result {status 1, lines 1, files 0: seq: unknown option -m; the options are *}
}
namespace delete sequencing
