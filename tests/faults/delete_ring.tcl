# Deliberate test bug: this build step deletes the p-tap ring and tap column
# of a built pair, so that the layout check has a missing guard ring to find.
set file build/mag/diffpair_n_w5l1x8.mag
if {![file readable $file]} {
    puts stderr "$file cannot be read"
    exit 1
}
set fd [open $file]
set lines [split [read $fd] \n]
close $fd

set kept {}
set skip 0
set deleted 0
foreach line $lines {
    if {[regexp {^<< (\S+) >>$} $line -> layer]} {
        set skip [expr {$layer in {psubdiff psubdiffcont}}]
    }
    if {$skip} {
        incr deleted
        continue
    }
    lappend kept $line
}
if {$deleted == 0} {
    puts stderr "$file holds no p-tap to delete"
    exit 1
}
set fd [open $file w]
puts -nonewline $fd [join $kept \n]
close $fd
