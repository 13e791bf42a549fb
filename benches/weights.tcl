# usage: tclsh benches/weights.tcl ?log? ?times? ?weights?
# Prints idd_ua, the average of the cycles' supply currents in the log,
# in uA, each kind weighted by its count in a conversion.

proc fail {message} {
    puts stderr "weights: $message"
    exit 1
}

proc lines {file} {
    if {![file isfile $file] || [catch {open $file} fd]} {
        fail "$file cannot be read"
    }
    set text [read $fd]
    close $fd
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match {[#*]*} $line]} {
            lappend rows $line
        }
    }
    return $rows
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign $argv log times weights
if {$log eq ""} {set log [file join $folder run.log]}
if {$times eq ""} {set times build/seq/supply.times}
if {$weights eq ""} {set weights build/seq/supply.weights}

# cycle kinds
set kinds {}
foreach row [lines $times] {
    if {[llength $row] != 5 || ![string is integer -strict [lindex $row 0]]} {
        fail "$times: garbled line: $row"
    }
    dict set kinds [lindex $row 0] [lindex $row 1]
}

# counts in a conversion
set counts {}
foreach row [lines $weights] {
    lassign $row kind count
    if {[llength $row] != 2 || ![string is integer -strict $count] || $count < 1} {
        fail "$weights: garbled line: $row"
    }
    dict set counts $kind $count
}
if {![dict size $counts]} {
    fail "$weights holds no counts"
}

# measured cycles
set currents {}
if {![file isfile $log] || [catch {open $log} fd]} {
    fail "$log cannot be read"
}
set text [read $fd]
close $fd
foreach line [split $text \n] {
    if {![string match cycle* $line]} {
        continue
    }
    if {![regexp {^cycle(\d+) = (\S+)$} [string trim $line] -> index value]
        || ![string is double -strict $value]} {
        fail "$log: garbled line: $line"
    }
    if {![dict exists $kinds $index]} {
        fail "$log: cycle $index is not in $times"
    }
    dict lappend currents [dict get $kinds $index] $value
}

# weighted average
set sum 0.0
set total 0
dict for {kind count} $counts {
    if {![dict exists $currents $kind]} {
        fail "$log measures no cycle of kind $kind"
    }
    set values [dict get $currents $kind]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum [expr {$sum + $count * $mean}]
    incr total $count
}
puts [format "idd_ua = %.4g" [expr {$sum / $total}]]
