namespace eval figures {
    namespace import ::tcltest::*

    variable script [file join $::root doc figures timing.py]

    # two cycles of 1 us on four pins, c1_sum opening 50 ns early and the
    # latch a tick into the gap after phase 2
    variable vectors {
        "* small sequence"
        "* time c1_sum ph1 ph2 latch"
        "0 0s 1s 0s 0s"
        "4e-07 0s 0s 0s 0s"
        "5e-07 1s 0s 1s 0s"
        "8.5e-07 0s 0s 1s 0s"
        "9e-07 0s 0s 0s 0s"
        "9.5e-07 0s 0s 0s 1s"
        "1e-06 0s 1s 0s 0s"
        "1.4e-06 0s 0s 0s 0s"
        "1.5e-06 1s 0s 1s 0s"
        "1.85e-06 0s 0s 1s 0s"
        "1.9e-06 0s 0s 0s 0s"
        "1.95e-06 0s 0s 0s 1s"
        "2e-06 0s 0s 0s 0s"
    }
    variable times {
        "# small cycles: index, kind, start and end of phase 2 in seconds, digit"
        "0 A 0 9e-07 -"
        "1 B 1e-06 1.9e-06 p"
    }

    # a run of the script on the files given by name and lines, in a folder
    # of its own: status, the lines it wrote to stderr and its figure
    proc run {name files args} {
        variable script
        set folder [makeDirectory figures_$name]
        file delete -force {*}[glob -nocomplain -directory $folder *]
        dict for {file lines} $files {
            tables::writefile [file join $folder $file] [join $lines \n]\n
        }
        set figure [file join $folder figure.svg]
        set errors [file join $folder stderr]
        set code [catch {exec python3 $script [file join $folder small] $figure {*}$args 2> $errors}]
        set text ""
        if {[file exists $figure]} {
            set text [readfile $figure]
        }
        return [list $code [string trimright [readfile $errors] \n] $text]
    }

    proc labels {text class} {
        lmap {whole label} [regexp -all -inline "<text class=\"$class\"\[^>\]*>(\[^<\]*)</text>" $text] {
            set label
        }
    }

    proc drawn {result} {
        lassign $result code errors text
        list $code $errors [labels $text pin] [labels $text cycle]
    }

    # a run that should fail: its status, the lines it wrote to stderr,
    # whether it left a figure and its message
    proc refused {result} {
        lassign $result code errors text
        return "status $code, lines [llength [split $errors \n]], figure [expr {$text ne ""}]: $errors"
    }

    case figures-rows {the figure holds one row label per column in their order and one cycle label per cycle} -body {
        variable vectors
        variable times
        drawn [run rows [dict create small.vec $vectors small.times $times]]
    } -result {0 {} {c1_sum ph1 ph2 latch} {A B}}

    case figures-cycles {a figure of the second cycle alone holds every row and that cycle's label} -body {
        variable vectors
        variable times
        drawn [run cycles [dict create small.vec $vectors small.times $times] --cycles 1 1]
    } -result {0 {} {c1_sum ph1 ph2 latch} B}

    case figures-garbled {a state other than 0s or 1s is refused} -body {
        variable vectors
        variable times
        refused [run garbled [dict create small.vec [lreplace $vectors 4 4 "5e-07 1s 0s 1x 0s"] small.times $times]]
    } -match glob -result {status 1, lines 1, figure 0: timing: *small.vec line 5: state 1x is not 0s or 1s}

    case figures-columns {a vector line with a state missing is refused} -body {
        variable vectors
        variable times
        refused [run columns [dict create small.vec [lreplace $vectors 3 3 "4e-07 0s 0s 0s"] small.times $times]]
    } -match glob -result {status 1, lines 1, figure 0: timing: *small.vec line 4 has 3 states for 4 columns}

    case figures-missing {a missing times file is refused} -body {
        variable vectors
        refused [run missing [dict create small.vec $vectors]]
    } -match glob -result {status 1, lines 1, figure 0: timing: *small.times cannot be read: No such file or directory}

    case figures-range {cycles beyond the program are refused} -body {
        variable vectors
        variable times
        refused [run range [dict create small.vec $vectors small.times $times] --cycles 1 2]
    } -match glob -result {status 1, lines 1, figure 0: timing: cycles 1 to 2 are outside cycles 0 to 1 of *small}
}
