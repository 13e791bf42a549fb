namespace eval decks {
    namespace import ::tcltest::*

    # tables of a TOML file, each a dictionary of its plain keys
    proc tables {file kind} {
        set found {}
        set inside 0
        foreach line [split [readfile $file] \n] {
            set line [string trim $line]
            if {[regexp {^\[} $line]} {
                if {$inside} {
                    lappend found $current
                }
                set inside [expr {$line eq "\[\[$kind\]\]"}]
                set current {}
                continue
            }
            if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set current $key [string trim $value {"}]
            }
        }
        if {$inside} {
            lappend found $current
        }
        return $found
    }

    # decks behind the binding rows, with the project files they include
    proc binding {config limits} {
        set decks {}
        foreach bench [tables $config bench] {
            if {[dict exists $bench deck]} {
                dict set decks [dict get $bench name] [dict get $bench deck]
            }
        }
        set files {}
        foreach row [concat [tables $limits spec] [tables $config spec]] {
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
                continue
            }
            set bench [lindex [split [dict get $row figure] .] 0]
            if {[dict exists $decks $bench]} {
                lappend files [dict get $decks $bench]
            }
        }
        set files [lsort -unique $files]
        foreach file $files {
            foreach {-> path} [regexp -all -inline -line {^\.include\s+\$ROOT/(benches/\S+)} [readfile [file join $::root $file]]] {
                lappend files $path
            }
        }
        return [lsort -unique $files]
    }

    # files among those given whose netlist lines hold a trnoise source
    proc noisy {files} {
        set found {}
        foreach file $files {
            foreach line [split [readfile [file join $::root $file]] \n] {
                if {![string match {[*]*} [string trim $line]] && [regexp -nocase {\mtrnoise\M} $line]} {
                    lappend found $file
                    break
                }
            }
        }
        return $found
    }

    set config [file join $::root signoff thetra.toml]
    set limits [file join $::root signoff thetra.limits.toml]

    case decks-binding {the decks behind binding rows include the core's settle and supply benches and their fixture} -body {
        set files [binding $config $limits]
        list [expr {"benches/settle.sp" in $files}] [expr {"benches/supply.sp" in $files}] \
            [expr {"benches/core.inc" in $files}] [expr {"benches/ota_gain.sp" in $files}]
    } -result {1 1 1 1}

    case decks-no-trnoise {no deck behind a binding row holds a trnoise source} -body {
        noisy [binding $config $limits]
    } -result {}

    case decks-planted-trnoise {a copy of the settle bench with a trnoise source on its input is found} -body {
        set folder [makeDirectory decks.planted]
        set text [readfile [file join $::root benches settle.sp]]
        append text "\nvnoise vinp noisy trnoise(100u 10n 0 0)\n"
        set copy [makeFile $text settle.sp $folder]
        set name [file join [file tail $folder] settle.sp]
        set saved $::root
        set ::root [file dirname $folder]
        try {
            noisy [list $name]
        } finally {
            set ::root $saved
        }
    } -match glob -result {*settle.sp}

    case decks-commented-trnoise {a trnoise source in a comment line is not counted} -body {
        set folder [makeDirectory decks.comment]
        makeFile "* vnoise vinp noisy trnoise(100u 10n 0 0)\nvinput vinp 0 0.9\n" quiet.sp $folder
        set saved $::root
        set ::root $folder
        try {
            noisy quiet.sp
        } finally {
            set ::root $saved
        }
    } -result {}

    case decks-missing {a deck that cannot be read fails} -body {
        list [catch {noisy benches/absent.sp} message] [string match {*absent.sp*} $message]
    } -result {1 1}
}
namespace delete decks
