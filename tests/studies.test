namespace eval studies {
    namespace import ::tcltest::*

    # figures a deck prints as name = value
    proc figures {deck} {
        set output [exec ngspice -b [file join $::root $deck] 2>@1]
        set found {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "$deck prints $name = $value"
                }
                dict set found $name $value
            }
        }
        return $found
    }

    case input-common-mode {the summing-node common mode follows the closed form and the shorted plates remove it} -body {
        set figure [figures design/input_common_mode.sp]
        set result {}
        foreach level {0v5 0v9} {
            lappend result [expr {abs([dict get $figure cm_tied_$level] - [dict get $figure cm_formula_$level]) < 1e-4}]
            lappend result [expr {abs([dict get $figure cm_shorted_$level] - 0.3) < 1e-4}]
        }
        lappend result [expr {abs([dict get $figure vout_diff_tied] - [dict get $figure vout_diff_shorted]) < 1e-5}]
        lappend result [expr {abs([dict get $figure vout_diff_tied] - [dict get $figure vout_diff_formula]) < 1e-3}]
    } -result {1 1 1 1 1 1}
}
namespace delete studies
