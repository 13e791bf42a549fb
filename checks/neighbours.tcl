#!/usr/bin/env tclsh
# neighbours of every C4 unit in a MiM assignment table, and the edges each C4 shares per net
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require thetra

if {$argc != 1} {
    puts stderr "usage: tclsh checks/neighbours.tcl TABLE"
    exit 2
}
if {[catch {thetra::mimtable::load [lindex $argv 0]} grid]} {
    puts stderr $grid
    exit 1
}

foreach net {c4p c4n} {
    set edges [dict create]
    foreach unit [thetra::mimtable::neighbours $grid $net] {
        lassign $unit row column up down left right
        puts "$net row $row column $column: up $up, down $down, left $left, right $right"
        foreach other [list $up $down $left $right] {
            dict incr edges $other
        }
    }
    set shared {}
    foreach other [lsort [dict keys $edges]] {
        lappend shared "$other [dict get $edges $other]"
    }
    puts "$net shared edges: [join $shared {, }]"
}
