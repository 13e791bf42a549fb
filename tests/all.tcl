package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
file mkdir [file join $root build tests]
tcltest::configure -verbose {} -testdir [file join $root tests] -tmpdir [file join $root build tests]
set failures {}
set current ""

# tcltest case that records its name when it fails
proc case {name description args} {
    global failures current
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend failures "test:$current:$name"
    }
}

# batch magic on a script, with the library and the kit's rules loaded
proc magic {body} {
    global root
    set kit sky130A
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    set folder [tcltest::makeDirectory magic.[pid].[incr ::magicruns]]
    set script [file join $folder run.tcl]
    set fd [open $script w]
    puts $fd [list cd $folder]
    puts $fd [list lappend auto_path [file join $root lib]]
    puts $fd "if {\[catch {package require thetra; thetra::rules::load $kit; $body} message\]} {puts \"ERROR: \$message\"}"
    puts $fd "quit -noprompt"
    close $fd
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]
    return [list $code $output $folder]
}

# text of a file the tests read, by the device tables' reader
source [file join $root design tables.tcl]
interp alias {} readfile {} tables::readfile

# model header of a signoff sim run, the lines before its cells
proc modelheader {deck} {
    set lines [split [readfile $deck] \n]
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 0} {
        error "$deck has no cells include"
    }
    set text [join [lrange $lines 0 [expr {$end - 1}]] \n]
    if {![regexp -line {^\.temp\s} $text] || ![regexp -line {^\.param vdd=} $text]} {
        error "$deck holds no model header"
    }
    return $text
}

# a header with one of its lines set to another value
proc reset {text pattern value} {
    if {[regsub -all -line "^($pattern)\\S+\[ \t\]*\$" $text "\\1$value" text] != 1} {
        error "no single line $pattern to change"
    }
    return $text
}

# a netlist with some of its .param lines set to other values
proc retune {text changes} {
    dict for {name value} $changes {
        if {[regsub -all -line "^(\\.param $name = )\\S+\$" $text "\\1$value" text] != 1} {
            error "no single .param $name line to change"
        }
    }
    return $text
}

# listed misses
proc misses {} {
    global root
    set rows {}
    set file [file join $root signoff pending]
    if {![file readable $file]} {
        error "signoff/pending cannot be read"
    }
    set fd [open $file]
    foreach line [split [read $fd] \n] {
        if {[regexp {^(test:\S+)} $line -> key]} {lappend rows $key}
    }
    close $fd
    return $rows
}

# the files named on the command line, or every one
set files [lsort [glob -directory [file join $root tests] *.test]]
if {$argc} {
    set files [lmap name $argv {file join $root tests $name}]
    foreach file $files {
        if {![file readable $file]} {
            puts "no test file $file"
            exit 1
        }
    }
}
foreach file $files {
    set current [file tail $file]
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
set listed {}
foreach key [misses] {
    if {[lindex [split $key :] 1] in [lmap file $files {file tail $file}]} {lappend listed $key}
}
set status 0
foreach key $failures {
    if {$key ni $listed} {
        puts "unlisted failure: $key"
        set status 1
    }
}
foreach key $listed {
    if {$key ni $failures} {
        puts "listed miss that no longer fails: $key"
        set status 1
    }
}
puts "$passed passed, $failed failed"
exit $status
