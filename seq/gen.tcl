namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tick 50e-9
    # ticks of phase 1, the gap after it, phase 2 and the gap after it
    variable slots {48 2 48 2}
    # slot of each closure phase
    variable phases {1 0 2 2 g 3}
    variable digits {p m z}
    variable cells {tgate_w0p42l0p3x2 tgate_w10l0p15x2 cmfb comparator}
    variable references {c3_ref c3_refx c3_short}
    # steps whose reference closures each window stands for
    variable windows {window_inc {B D} window_rsd {E F}}
    # range of k and n
    variable least 2
    variable greatest 12
    # the supply bench weights each cycle by the count of its kind in a conversion
    variable weighted supply
}

# rows of a table with their places, comments and blank lines left out
proc seq::rows {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "table $file cannot be read"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $file:$number $line
        }
    }
    if {![llength $rows]} {
        error "table $file holds no rows"
    }
    return $rows
}

proc seq::words {text} {
    return [regexp -all -inline {\S+} $text]
}

# fields of a row between bars
proc seq::fields {where line count} {
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] != $count} {
        error "$where has [llength $fields] fields, not $count: $line"
    }
    if {"" in $fields} {
        error "$where has an empty field: $line"
    }
    return $fields
}

proc seq::name {where what text} {
    if {![regexp {^[A-Za-z]\w*$} $text]} {
        error "$where: $what $text is not a name"
    }
}

# steps.txt, and the step of each cycle kind
proc seq::steps {file} {
    set steps {}
    set kinds {}
    foreach {where line} [rows $file] {
        set fields [words $line]
        if {[llength $fields] != 5} {
            error "$where has [llength $fields] fields, not 5: $line"
        }
        lassign $fields step count first middle last
        name $where step $step
        if {[dict exists $steps $step]} {
            error "$where repeats step $step"
        }
        if {![regexp {^[0-9kn+*/^()-]+$} $count]} {
            error "$where: cycle count $count of step $step is not an expression in k and n"
        }
        foreach kind [list $first $middle $last] {
            name $where "cycle kind" $kind
            if {[dict exists $kinds $kind] && [dict get $kinds $kind] ne $step} {
                error "$where: cycle kind $kind belongs to steps [dict get $kinds $kind] and $step"
            }
            dict set kinds $kind $step
        }
        dict set steps $step [dict create where $where count $count first $first middle $middle last $last]
    }
    return [list $steps $kinds]
}

# groups.txt, each pin with its closures keyed by cycle kind and slot, each
# closure the digit that selects it or empty
proc seq::groups {file kinds} {
    variable cells
    variable phases
    variable digits
    variable references
    set groups {}
    foreach {where line} [rows $file] {
        lassign [fields $where $line 5] pin cell opens switches closes
        name $where pin $pin
        if {[dict exists $groups $pin]} {
            error "$where repeats pin $pin"
        }
        if {$cell ni $cells} {
            error "$where: cell $cell of pin $pin is not one of $cells"
        }
        if {$opens ni {early late}} {
            error "$where: pin $pin opens $opens, not early or late"
        }
        if {$switches ne "-"} {
            foreach switch [words $switches] {
                if {![regexp {^\w+:\w+$} $switch]} {
                    error "$where: switch $switch of pin $pin is not of the form node:node"
                }
            }
        }
        set closures {}
        foreach closure [words $closes] {
            if {![regexp {^([^./]+)\.([^./]+)(/.*)?$} $closure -> kind phase suffix]} {
                error "$where: closure $closure of pin $pin is not KIND.PHASE or KIND.PHASE/DIGIT"
            }
            if {![dict exists $kinds $kind]} {
                error "$where: closure $closure of pin $pin names cycle kind $kind, which no step holds"
            }
            if {![dict exists $phases $phase]} {
                error "$where: closure $closure of pin $pin names phase $phase, not 1, 2 or g"
            }
            set digit [string range $suffix 1 end]
            if {$suffix ne ""} {
                if {$digit ni $digits} {
                    error "$where: closure $closure of pin $pin carries digit $digit, not p, m or z"
                }
                if {$pin ni $references} {
                    error "$where: closure $closure carries a digit, but $pin is not a reference pin ([join $references {, }])"
                }
            }
            dict lappend closures [list $kind [dict get $phases $phase]] $digit
        }
        dict set groups $pin [dict create cell $cell opens $opens closures $closures]
    }
    return $groups
}

# programs.txt, with phase 2 of the last cycle in ticks
proc seq::programs {file kinds} {
    variable tick
    variable slots
    variable digits
    set programs {}
    foreach {where line} [rows $file] {
        lassign [fields $where $line 4] program cycles choice transfer
        name $where program $program
        if {[dict exists $programs $program]} {
            error "$where repeats program $program"
        }
        set cycles [words $cycles]
        if {$cycles ne "steps"} {
            foreach kind $cycles {
                if {![dict exists $kinds $kind]} {
                    error "$where: program $program names cycle kind $kind, which no step holds"
                }
            }
        }
        set choice [words $choice]
        if {$choice ne "window"} {
            foreach digit $choice {
                if {$digit ni $digits} {
                    error "$where: program $program gives digit $digit, not p, m or z"
                }
            }
        }
        set length [lindex $slots 2]
        if {$transfer ne "-"} {
            if {![string is double -strict $transfer]} {
                error "$where: transfer $transfer of program $program is not a number of microseconds"
            }
            set length [expr {round($transfer * 1e-6 / $tick)}]
            if {abs($length * $tick - $transfer * 1e-6) > 1e-3 * $tick} {
                error "$where: transfer $transfer us of program $program is not a whole number of 50 ns steps"
            }
            if {$length < [lindex $slots 2]} {
                error "$where: transfer $transfer us of program $program is shorter than phase 2"
            }
        }
        dict set programs $program [dict create where $where cycles $cycles digits $choice length $length]
    }
    return $programs
}

# cycles of one step in mode k-n
proc seq::count {step row k n} {
    set text [dict get $row count]
    set expression [string map [list k ($k) n ($n) ^ **] $text]
    if {[catch {expr $expression} count] || ![string is integer -strict $count]} {
        error "[dict get $row where]: cycle count $text of step $step cannot be evaluated"
    }
    if {$count < 1} {
        error "[dict get $row where]: cycle count $text of step $step gives $count cycles at k = $k, n = $n"
    }
    return $count
}

# cycle kinds of a conversion in mode k-n
proc seq::conversion {steps k n} {
    set kinds {}
    dict for {step row} $steps {
        set count [count $step $row $k $n]
        lappend kinds [dict get $row first]
        for {set index 2} {$index < $count} {incr index} {
            lappend kinds [dict get $row middle]
        }
        if {$count > 1} {
            lappend kinds [dict get $row last]
        }
    }
    return $kinds
}

# kinds whose cycles take a digit
proc seq::digital {groups} {
    set kinds {}
    dict for {pin group} $groups {
        dict for {key selections} [dict get $group closures] {
            if {[lsearch -exact -not $selections ""] >= 0} {
                dict set kinds [lindex $key 0] 1
            }
        }
    }
    return [dict keys $kinds]
}

# cycles of a program, each with its kind, digit and phase 2 in ticks
proc seq::cycles {tables program k n} {
    variable slots
    set row [dict get $tables programs $program]
    set kinds [dict get $row cycles]
    if {$kinds eq "steps"} {
        set kinds [conversion [dict get $tables steps] $k $n]
    }
    set digital [digital [dict get $tables groups]]
    set taking [llength [lmap kind $kinds {if {$kind ni $digital} continue; set kind}]]
    set choice [dict get $row digits]
    if {$choice eq "window"} {
        set choice {}
    } elseif {[llength $choice] == 1} {
        set choice [lrepeat $taking $choice]
    } elseif {[llength $choice] != $taking} {
        error "[dict get $row where]: program $program gives [llength $choice] digits for $taking cycles that take one"
    }
    set cycles {}
    set index 0
    foreach kind $kinds {
        set digit ""
        if {$kind in $digital && [llength $choice]} {
            set digit [lindex $choice $index]
            incr index
        }
        lappend cycles [dict create kind $kind digit $digit length [lindex $slots 2]]
    }
    lset cycles end [dict replace [lindex $cycles end] length [dict get $row length]]
    return $cycles
}

# columns of a program: name, opening and closures; a window stands for the
# reference closures that carry a digit
proc seq::columns {tables window} {
    variable references
    variable windows
    set columns {}
    dict for {pin group} [dict get $tables groups] {
        set closures [dict get $group closures]
        if {$window && $pin in $references} {
            set kept {}
            dict for {key selections} $closures {
                if {"" in $selections} {
                    dict set kept $key {{}}
                }
            }
            if {![dict size $kept]} {
                continue
            }
            set closures $kept
        }
        lappend columns [list $pin [dict get $group opens] $closures]
    }
    if {$window} {
        foreach {name steps} $windows {
            set closures {}
            foreach pin $references {
                if {![dict exists $tables groups $pin]} {
                    continue
                }
                dict for {key selections} [dict get $tables groups $pin closures] {
                    set step [dict get $tables kinds [lindex $key 0]]
                    if {$step in $steps && [lsearch -exact -not $selections ""] >= 0} {
                        dict set closures $key {{}}
                    }
                }
            }
            lappend columns [list $name late $closures]
        }
    }
    return $columns
}

# slot lengths in ticks over the cycles
proc seq::lengths {cycles} {
    variable slots
    set lengths {}
    foreach cycle $cycles {
        lappend lengths {*}[lreplace $slots 2 2 [dict get $cycle length]]
    }
    return $lengths
}

# edges of a column as ticks and levels
proc seq::edges {column cycles lengths} {
    lassign $column name opens closures
    set closed {}
    foreach cycle $cycles {
        set kind [dict get $cycle kind]
        set digit [dict get $cycle digit]
        foreach slot {0 1 2 3} {
            set state 0
            if {[dict exists $closures [list $kind $slot]]} {
                set selections [dict get $closures [list $kind $slot]]
                set state [expr {"" in $selections || ($digit ne "" && $digit in $selections)}]
            }
            lappend closed $state
        }
    }

    # gaps between closed phases
    set last [expr {[llength $closed] - 1}]
    for {set slot 1} {$slot < $last} {incr slot 2} {
        if {[lindex $closed $slot-1] && [lindex $closed $slot+1]} {
            lset closed $slot 1
        }
    }

    # early pins open a tick sooner
    # A pin that closes in the gap after phase 2 closes a tick into it, after
    # the CMFB's transfer switches have opened, so that the comparators'
    # kickback leaves no charge on cmc.
    set lead [expr {$opens eq "early"}]
    set edges {}
    set level 0
    set time 0
    set slot 0
    foreach state $closed length $lengths {
        if {$state != $level} {
            set delay [expr {$slot % 4 == 3}]
            lappend edges [expr {$state ? $time + $delay : $time - $lead}] $state
            set level $state
        }
        incr time $length
        incr slot
    }
    if {$level} {
        lappend edges [expr {$time - $lead}] 0
    }
    return $edges
}

proc seq::seconds {ticks} {
    variable tick
    return [format %.9g [expr {$ticks * $tick}]]
}

proc seq::wrap {words} {
    set lines {}
    for {set index 0} {$index < [llength $words]} {incr index 6} {
        lappend lines [join [lrange $words $index $index+5]]
    }
    return [join $lines "\n+ "]
}

# d_source vectors, one row per change
proc seq::vectors {name columns cycles} {
    set lengths [lengths $cycles]
    set changes {}
    set index 0
    foreach column $columns {
        foreach {time level} [edges $column $cycles $lengths] {
            dict lappend changes $time $index $level
        }
        incr index
    }
    set states [lrepeat [llength $columns] 0s]
    set lines [list "* $name sequence, generated by seq/gen.tcl" "* time [join [lmap column $columns {lindex $column 0}]]"]
    foreach time [lsort -integer -unique [concat 0 [dict keys $changes]]] {
        if {[dict exists $changes $time]} {
            foreach {index level} [dict get $changes $time] {
                lset states $index ${level}s
            }
        }
        lappend lines "[seconds $time] [join $states]"
    }
    return [join $lines \n]\n
}

# include of the source, one level on a node of each column's name. ngspice
# takes a relative path from its working folder or the deck's folder, never
# from the include's, and a file it cannot open only leaves a message in the
# log while the source holds its initial state.
proc seq::include {name columns path} {
    set names [lmap column $columns {lindex $column 0}]
    set digital [lmap pin $names {set pin ${pin}_d}]
    set file [file join $path $name.vec]
    return [join [list \
        "* $name sequence, generated by seq/gen.tcl" \
        "a_vectors \[[wrap $digital]\] vectors" \
        ".model vectors d_source(input_file=\"$file\")" \
        "a_levels \[[wrap $digital]\]\n+ \[[wrap $names]\] levels" \
        ".model levels dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)"] \n]\n
}

# index, kind, start and end of phase 2 of each cycle
proc seq::times {name cycles} {
    variable slots
    set lines [list "# $name cycles: index, kind, start and end of phase 2 in seconds, digit"]
    set start 0
    set index 0
    foreach cycle $cycles {
        set length [dict get $cycle length]
        set end [expr {$start + [lindex $slots 0] + [lindex $slots 1] + $length}]
        set digit [dict get $cycle digit]
        if {$digit eq ""} {
            set digit -
        }
        lappend lines "$index [dict get $cycle kind] [seconds $start] [seconds $end] $digit"
        set start [expr {$end + [lindex $slots 3]}]
        incr index
    }
    return [join $lines \n]\n
}

# cycles of each kind in a conversion
proc seq::weights {steps k n} {
    set kinds [conversion $steps $k $n]
    set counts {}
    foreach kind $kinds {
        dict incr counts $kind
    }
    set lines [list "# cycles of each kind in a conversion of k = $k, n = $n, [llength $kinds] in all"]
    dict for {kind count} $counts {
        lappend lines "$kind $count"
    }
    return [join $lines \n]\n
}

proc seq::writefile {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
}

proc seq::main {arguments} {
    variable root
    variable least
    variable greatest
    variable weighted
    set options [dict create -k 8 -n 6 -out [file join $root build seq] -path "" \
        -steps [file join $root seq steps.txt] -groups [file join $root seq groups.txt] \
        -programs [file join $root seq programs.txt]]
    set given {}
    set names {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {![string match -* $argument]} {
            lappend names $argument
            continue
        }
        if {![dict exists $options $argument]} {
            error "unknown option $argument; the options are [join [dict keys $options] {, }]"
        }
        if {$index + 1 == [llength $arguments]} {
            error "option $argument has no value"
        }
        dict set options $argument [lindex $arguments [incr index]]
        lappend given $argument
    }
    foreach option {-k -n} {
        set value [dict get $options $option]
        if {![regexp {^[0-9]+$} $value] || [scan $value %d] < $least || [scan $value %d] > $greatest} {
            error "[string range $option 1 end] = $value is not a whole number from $least to $greatest"
        }
    }
    set k [scan [dict get $options -k] %d]
    set n [scan [dict get $options -n] %d]
    set out [dict get $options -out]
    set path [dict get $options -path]
    if {"-path" ni $given} {
        set path [file normalize $out]
    }

    lassign [steps [dict get $options -steps]] steps kinds
    set groups [groups [dict get $options -groups] $kinds]
    set tables [dict create steps $steps kinds $kinds groups $groups \
        programs [programs [dict get $options -programs] $kinds]]

    # file names of the programs, a conversion's with its mode
    set files {}
    dict for {program row} [dict get $tables programs] {
        set file $program
        if {[dict get $row cycles] eq "steps"} {
            set file ${program}_${k}_$n
        }
        dict set files $file $program
    }
    if {![llength $names]} {
        set names [dict keys $files]
    }
    foreach name $names {
        if {![dict exists $files $name]} {
            error "no program $name; the programs are [join [dict keys $files] {, }]"
        }
    }

    set texts {}
    foreach name $names {
        set program [dict get $files $name]
        set cycles [cycles $tables $program $k $n]
        set columns [columns $tables [expr {[dict get $tables programs $program digits] eq "window"}]]
        dict set texts $name.vec [vectors $name $columns $cycles]
        dict set texts $name.inc [include $name $columns $path]
        dict set texts $name.times [times $name $cycles]
        puts "$name: [llength $cycles] cycles, [llength $columns] columns"
    }

    # the weights come last, so that make can take them for the whole set
    if {$weighted in $names} {
        dict set texts $weighted.weights [weights $steps $k $n]
    }
    file mkdir $out
    dict for {file text} $texts {
        writefile [file join $out $file] $text
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {seq::main $::argv} message]} {
        puts stderr "seq: $message"
        exit 1
    }
}
