# paint a cell from a script and write its views
proc thetra::build {name script outdir} {
    cellname create $name
    load $name
    drc off
    box values 0 0 0 0
    uplevel #0 $script
    select top cell
    file mkdir [file join $outdir mag] [file join $outdir gds]
    save [file join $outdir mag $name.mag]
    gds write [file join $outdir gds $name.gds]
}

# drc of the loaded cell in the kit's full rules
proc thetra::drccount {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc: $why ([llength $boxes])"
    }
    return $count
}
