# run one layout script in batch magic, failing on any error
lappend auto_path [file dirname [file normalize [info script]]]
set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
if {![info exists ::env(THETRA_SCRIPT)]} {
    puts stderr "THETRA_SCRIPT is not set"
    exit 2
}
if {[catch {
    package require thetra
    thetra::rules::load $kit
    source $::env(THETRA_SCRIPT)
} message]} {
    puts stderr "$::env(THETRA_SCRIPT): $message"
    exit 1
}
quit -noprompt
