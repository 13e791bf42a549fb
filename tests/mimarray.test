namespace eval mimarray {
    namespace import ::tcltest::*
    package require thetra
    thetra::rules::load sky130A

    variable table [file join $::root layout mimarray_w11_5x8.txt]

    # the representative table with units exchanged, rows and columns counted from 1
    proc exchanged {name swaps} {
        variable table
        set grid [thetra::mimtable::load $table]
        foreach {r1 c1 r2 c2} $swaps {
            set first [lindex $grid $r1-1 $c1-1]
            lset grid $r1-1 $c1-1 [lindex $grid $r2-1 $c2-1]
            lset grid $r2-1 $c2-1 $first
        }
        return [written $name $grid]
    }

    proc written {name grid} {
        return [makeFile [join [lmap row $grid {join $row " "}] \n] $name]
    }

    proc report {file} {
        set code [catch {exec tclsh [file join $::root checks neighbours.tcl] $file 2>@1} output]
        return [list $code [split $output \n]]
    }

    case table-representative {the representative table holds every capacitor centred} -body {
        set grid [thetra::mimtable::load $table]
        set centroids [thetra::mimtable::centroids $grid]
        thetra::mimtable::centred $grid $table
        thetra::mimtable::mirrored $grid $table
        list [llength $grid] [llength [lindex $grid 0]] [dict keys $centroids] \
            [lsort -unique [concat {*}[dict values $centroids]]]
    } -result {7 10 {c1n c1p c2n c2p c3n c3p c4n c4p} 0.0}

    case centroid-moved {a C3 unit moved one pitch puts C3 half a pitch off the centre} -body {
        set file [exchanged moved.txt {2 3 2 4}]
        thetra::mimtable::centred [thetra::mimtable::load $file] moved.txt
    } -returnCodes error -result {assignment table moved.txt: c3p centroid is +0.5 columns and +0 rows off the array centre}

    case centroid-worst-later {the larger error is reported when its net comes later} -body {
        set file [exchanged later.txt {2 3 2 4}]
        lrange [thetra::mimtable::worst [thetra::mimtable::centroids [thetra::mimtable::load $file]]] 0 2
    } -result {c3p 0.5 0.0}

    case centroid-worst-earlier {the larger error is reported when its net comes earlier} -body {
        set file [exchanged earlier.txt {2 3 2 5}]
        set centroids [thetra::mimtable::centroids [thetra::mimtable::load $file]]
        list [format %.4f [lindex [dict get $centroids c4p] 0]] \
            [lrange [thetra::mimtable::worst $centroids] 0 2]
    } -result {-0.3333 {c3p 1.0 0.0}}

    case centroid-worst-orders {a worst of two offsets does not depend on their order} -body {
        list [lindex [thetra::mimtable::worst {c1p {0.0 0.25} c2p {0.5 0.0}}] 0] \
            [lindex [thetra::mimtable::worst {c1p {0.5 0.0} c2p {0.0 0.25}}] 0]
    } -result {c2p c1p}

    case centroid-rows {a unit moved one row is caught in the row offset} -body {
        set file [exchanged rows.txt {2 3 3 3}]
        thetra::mimtable::centred [thetra::mimtable::load $file] rows.txt
    } -returnCodes error -result {assignment table rows.txt: c3p centroid is +0 columns and -0.5 rows off the array centre}

    case table-short-row {a row one unit short is refused} -body {
        set grid [thetra::mimtable::load $table]
        lset grid 2 [lrange [lindex $grid 2] 0 end-1]
        thetra::mimtable::load [written short.txt $grid]
    } -returnCodes error -match glob -result {assignment table *short.txt: row 3 has 9 units, row 1 has 10}

    case table-unknown-net {an unknown net name is refused} -body {
        set grid [thetra::mimtable::load $table]
        lset grid 1 1 c5p
        thetra::mimtable::load [written unknown.txt $grid]
    } -returnCodes error -match glob -result {assignment table *unknown.txt: row 2 holds unknown net c5p}

    case table-unit-count {a capacitor one unit short is refused} -body {
        set grid [thetra::mimtable::load $table]
        lset grid 1 1 c2p
        thetra::mimtable::load [written count.txt $grid]
    } -returnCodes error -match glob -result {assignment table *count.txt: c1p has 5 units, not 6}

    case table-ring {a capacitor unit on the ring is refused} -body {
        thetra::mimtable::load [exchanged ring.txt {1 2 2 2}]
    } -returnCodes error -match glob -result {assignment table *ring.txt: row 1, column 2 is on the ring and holds c1p}

    case table-missing {a missing table fails} -body {
        thetra::mimtable::load [file join [temporaryDirectory] nothing.txt]
    } -returnCodes error -match glob -result {assignment table *nothing.txt cannot be read}

    case table-empty {an empty table fails} -body {
        thetra::mimtable::load [makeFile "" empty.txt]
    } -returnCodes error -match glob -result {assignment table *empty.txt holds no unit inside a ring}

    case table-mirror {p and n units that are not mirror images are refused} -body {
        set file [exchanged mirror.txt {2 2 3 2}]
        thetra::mimtable::mirrored [thetra::mimtable::load $file] mirror.txt
    } -returnCodes error -result {assignment table mirror.txt: row 2 holds c1n in column 2 and c1n in its mirror column}

    case array-size {a table of another size than the cell's name is refused} -body {
        thetra::mimarray $table 11 5 7
    } -returnCodes error -match glob -result {assignment table * is 5 x 8 inside its ring, not 5 x 7}

    case array-odd-columns {an array of an odd number of columns is refused} -body {
        set units {}
        foreach {net number} {c1p 6 c1n 6 c2p 6 c2n 6 c3p 2 c3n 2 c4p 6 c4n 6} {
            lappend units {*}[lrepeat $number $net]
        }
        set grid [list [lrepeat 7 dummy]]
        for {set r 0} {$r < 8} {incr r} {
            lappend grid [list dummy {*}[lrange $units [expr {5 * $r}] [expr {5 * $r + 4}]] dummy]
        }
        lappend grid [lrepeat 7 dummy]
        thetra::mimarray [written odd.txt $grid] 11 8 5
    } -returnCodes error -result {a mirrored array needs an even number of columns, not 5}

    case neighbours-known-units {the report for two C4 units matches the table} -body {
        lassign [report $table] code lines
        list $code [lsearch -inline $lines {c4p row 2 column 5:*}] [lsearch -inline $lines {c4n row 6 column 5:*}]
    } -result {0 {c4p row 2 column 5: up dummy, down c1n, left c2p, right c4n} {c4n row 6 column 5: up c1p, down dummy, left c2n, right c4p}}

    case neighbours-edges {each side's shared edges add up to four per unit} -body {
        lassign [report $table] code lines
        set totals {}
        foreach line [lsearch -all -inline $lines {* shared edges: *}] {
            set sum 0
            foreach {net count} [string map {, ""} [lrange $line 3 end]] {
                incr sum $count
            }
            lappend totals [lindex $line 0] $sum
        }
        set totals
    } -result {c4p 24 c4n 24}

    case neighbours-missing {the report fails on a missing table} -body {
        report [file join [temporaryDirectory] nothing.txt]
    } -match glob -result {1 {{assignment table *nothing.txt cannot be read} *}}

    case neighbours-garbled {the report fails on a garbled table} -body {
        set grid [thetra::mimtable::load $table]
        lset grid 4 4 c9n
        lindex [report [written garbled.txt $grid]] 0
    } -result 1

    # one unit, drawn and extracted
    proc probe {side} {
        return [magic [string map [list @side $side] {
            thetra::build probe {thetra::mimunit 0 0 @side} .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice lvs
            ext2spice
        }]]
    }

    proc devices {folder} {
        set file [file join $folder mag probe.spice]
        if {![file readable $file]} {return "no netlist"}
        set fd [open $file]
        set found {}
        foreach line [split [read $fd] \n] {
            if {[regexp {(sky130_fd_pr__cap_mim_m3_1).*\ml=([0-9.]+).*\mw=([0-9.]+)} $line -> model l w]} {
                lappend found $model $w $l
            }
        }
        close $fd
        return $found
    }

    case unit-minimum {a unit at the kit's minimum size is drawn clean and extracts as one MiM} -body {
        lassign [probe 1.0] code output folder
        list $code [regexp {DRC 0} $output] [regexp {ERROR} $output] [devices $folder]
    } -result {0 1 0 {sky130_fd_pr__cap_mim_m3_1 1 1}}

    case unit-under-minimum {a unit one grid step under the minimum is refused} -body {
        lassign [probe 0.995] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: mim unit side 0.995 is under the kit's minimum 1.0}}

    case unit-off-grid {a unit off the grid is refused} -body {
        lassign [probe 11.0025] code output
        regexp -inline {ERROR: [^\n]*} $output
    } -result {{ERROR: mim unit side 11.0025 is off the 0.005 um grid}}

    # top and bottom nets of each MiM device in a netlist
    proc plates {file} {
        if {![file readable $file]} {return "no netlist"}
        set fd [open $file]
        set found {}
        foreach line [split [read $fd] \n] {
            if {[regexp {^\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1} $line -> top bottom]} {
                lappend found $top $bottom
            }
        }
        close $fd
        return $found
    }

    case plates-column {a plate column that would take the riser off the metal4 patch is refused} -body {
        thetra::mimplates 0 0 11 top bottom 10.9
    } -returnCodes error -result {plate column 10.9 um leaves the metal4 patch of the unit from 0 to 11 um}

    case plates-wired {a unit wired from both plates is drawn clean and extracts top over bottom} -body {
        lassign [magic {
            thetra::build plates {
                lassign [thetra::mimplates 0 0 11 top bottom] upper lower
                thetra::wire top 13 [list $upper]
                thetra::name top m3 5 12.85 5.6 13.15
                thetra::wire bottom -2 [list $lower]
                thetra::name bottom m3 5 -2.15 5.6 -1.85
            } .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice lvs
            ext2spice
        }] code output folder
        list $code [regexp {DRC 0} $output] [regexp {ERROR} $output] [plates [file join $folder mag plates.spice]]
    } -result {0 1 0 {top bottom}}

    case plates-edge {a bottom plate that leaves above its unit is refused} -body {
        thetra::mimplates 0 0 11 top bottom 5.5 above
    } -returnCodes error -result {a bottom plate leaves below, left or right of its unit, not above}

    case group-twice {a place given twice is refused} -body {
        thetra::mimgroup 0 0 11 12.48 {{0 0} {1 0} {0 0}} top bottom 5.5
    } -returnCodes error -result {the unit at column 0, row 0 is given twice}

    case group-apart {a unit with no neighbour in the group is refused} -body {
        thetra::mimgroup 0 0 11 12.48 {{0 0} {1 0} {1 2}} top bottom 5.5
    } -returnCodes error -result {the unit at column 1, row 2 has no neighbour joining it to the group}

    case group-pitch {a pitch under the capm spacing is refused} -body {
        thetra::mimgroup 0 0 11 11.835 {{0 0} {1 0}} top bottom 5.5
    } -returnCodes error -result {a pitch of 11.835 um brings units of side 11 closer than the capm spacing of 0.84 um}

    case group-column {a plate column over no unit of the group is refused} -body {
        thetra::mimgroup 0 0 11 12.48 {{0 0} {1 0}} top bottom 11.7
    } -returnCodes error -result {plate column 11.7 um lies over no unit of the group}

    case group-wired {an L of three units in parallel beside a unit with its tab on the left, all wired, is drawn clean and extracts top over bottom} -body {
        lassign [magic {
            thetra::build group {
                lassign [thetra::mimgroup 0 0 11 12.48 {{0 0} {1 0} {1 1}} top bottom 18] upper lower
                lassign [thetra::mimplates 0 12.48 11 lone base 5.5 left] single foot
                thetra::wire top 26 [list $upper]
                thetra::name top m3 18 25.85 18.6 26.15
                thetra::wire bottom -2 [list $lower]
                thetra::name bottom m3 18 -2.15 18.6 -1.85
                thetra::wire lone 26 [list $single]
                thetra::name lone m3 5 25.85 5.6 26.15
                thetra::wire base -2 [list $foot]
                thetra::name base m3 -1 -2.15 -0.4 -1.85
            } .
            puts "DRC [thetra::drccount]"
            extract all
            ext2spice lvs
            ext2spice
        }] code output folder
        set devices [lsort [lmap {upper lower} [plates [file join $folder mag group.spice]] {list $upper $lower}]]
        list $code [regexp {DRC 0} $output] [regexp {ERROR} $output] $devices
    } -result {0 1 0 {{lone base} {top bottom} {top bottom} {top bottom}}}
}
namespace delete mimarray
