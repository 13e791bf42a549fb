namespace eval capacitors {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# a spice number with an optional scale factor and farad unit
proc capacitors::number {text where} {
    variable scales
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?(f)?$}
    if {![regexp -nocase $pattern $text -> mantissa scale unit]
            || ($unit ne "" && $scale eq "")} {
        error "$where: value $text cannot be read"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# statements of a netlist, continuation lines joined, with their line numbers
proc capacitors::statements {netlist} {
    if {![file isfile $netlist] || ![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set fd [open $netlist]
    set text [read $fd]
    close $fd

    set result {}
    set number 0
    set start 0
    set statement ""
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$statement eq ""} {
                error "$netlist:$number: continuation line with nothing to continue"
            }
            append statement " " [string range $line 1 end]
            continue
        }
        if {$statement ne ""} {lappend result $start $statement}
        set start $number
        set statement $line
    }
    if {$statement ne ""} {lappend result $start $statement}
    return $result
}

# element parameters as a dict, refusing anything that is not name=value
proc capacitors::parameters {words where} {
    set found {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            error "$where: parameter $word cannot be read"
        }
        dict set found [string tolower $name] $value
    }
    return $found
}

# MiM devices, capacitors and subcircuit names of one cell of the netlist
proc capacitors::contents {netlist cell} {
    variable model
    set statements [statements $netlist]
    if {[llength $statements] == 0} {
        error "netlist $netlist is empty"
    }

    set cells {}
    foreach {number statement} $statements {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $statement -> name]} {
            lappend cells [string tolower $name]
        }
    }
    if {$cell eq ""} {
        if {[llength $cells] > 1} {
            error "netlist $netlist holds [llength $cells] subcircuits; name the cell to read"
        }
        set cell [lindex $cells 0]
    } elseif {[string tolower $cell] ni $cells} {
        error "netlist $netlist has no subcircuit $cell"
    }
    set cell [string tolower $cell]

    set devices {}
    set wiring {}
    set others {}
    set inside [expr {$cell eq ""}]
    foreach {number statement} $statements {
        set where "$netlist:$number"
        regsub -all {\s*=\s*} $statement = statement
        set words [regexp -all -inline {\S+} [string tolower $statement]]
        set head [lindex $words 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$head eq ".ends"} {
            set inside [expr {$cell eq ""}]
            continue
        }
        if {!$inside} continue

        switch -glob -- $head {
            x* {
                set last [lsearch -regexp $words =]
                if {$last < 0} {set last [llength $words]}
                set device [lindex $words $last-1]
                set nets [lrange $words 1 $last-2]
                if {$device in $cells} {
                    error "$where: instance of subcircuit $device; the netlist must be flat"
                }
                if {$device eq $model} {
                    if {[llength $nets] != 2} {
                        error "$where: $model with [llength $nets] terminals"
                    }
                    set given [parameters [lrange $words $last end] $where]
                    foreach name {w l} {
                        if {![dict exists $given $name]} {
                            error "$where: $model without $name"
                        }
                    }
                    set size {}
                    foreach name {w l m mf} {
                        set value 1
                        if {[dict exists $given $name]} {
                            set value [number [dict get $given $name] $where]
                        }
                        if {$value <= 0} {
                            error [format "%s: %s with %s = %g" $where $model $name $value]
                        }
                        dict set size $name $value
                    }
                    # only m multiplies in simulation, mf scales the model's mismatch alone
                    if {[dict exists $given mf] && [dict get $size mf] != [dict get $size m]} {
                        error [format "%s: %s with mf = %g but m = %g; only m multiplies" \
                            $where $model [dict get $size mf] [dict get $size m]]
                    }
                    lappend devices [list {*}$nets [dict get $size w] [dict get $size l] [dict get $size m] $where]
                } elseif {[string match *cap_* $device]} {
                    lappend others [list {*}[lrange $nets 0 1] $device $where]
                }
            }
            c* {
                if {[llength $words] < 4} {
                    error "$where: capacitor line cannot be read"
                }
                lassign $words name top bottom text
                set value [number $text $where]
                set given [parameters [lrange $words 4 end] $where]
                if {[dict exists $given m]} {
                    set value [expr {$value * [number [dict get $given m] $where]}]
                }
                lappend wiring [list $top $bottom $value $where]
            }
        }
    }
    return [list $devices $wiring $others]
}

# unit values of the distinct MiM sizes from the model in the header
proc capacitors::units {sizes header folder} {
    variable model
    if {![file isfile $header] || ![file readable $header]} {
        error "model header $header cannot be read"
    }
    file mkdir $folder
    set folder [file normalize $folder]

    set deck [list "capacitor values of [llength $sizes] MiM sizes" \
        ".include [file normalize $header]"]
    set index 0
    foreach size $sizes {
        lassign $size w l
        lappend deck "x[incr index] 0 0 $model w=$w l=$l"
    }
    lappend deck .control op
    for {set index 1} {$index <= [llength $sizes]} {incr index} {
        lappend deck "let unit$index = @c.x$index.c1\[capacitance\]" "print unit$index"
    }
    lappend deck .endc .end
    set fd [open [file join $folder capacitors.sp] w]
    puts $fd [join $deck \n]
    close $fd
    set fd [open [file join $folder .spiceinit] w]
    puts $fd "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $fd

    # ngspice reads .spiceinit from the folder it starts in
    set saved [pwd]
    cd $folder
    set code [catch {exec ngspice -b capacitors.sp 2>@1} output options]
    cd $saved
    set fd [open [file join $folder capacitors.log] w]
    puts $fd $output
    close $fd
    if {$code} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
            error "ngspice cannot be found on the PATH"
        }
        error "ngspice failed on the MiM sizes, see [file join $folder capacitors.log]: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reports an error on the MiM sizes: [string trim $line]"
        }
    }

    set values {}
    set index 0
    foreach size $sizes {
        incr index
        if {![regexp -line "^unit$index = (\\S+)\\s*$" $output -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "ngspice gave no capacitance for MiM size $size, see [file join $folder capacitors.log]"
        }
        lappend values $value
    }
    return $values
}

# capacitance of each named top and bottom net pair, with its parts
proc capacitors::measure {netlist pairs args} {
    variable model
    set options [dict create -header "" -folder "" -cell ""]
    if {[info exists ::env(SIGNOFF_HEADER)]} {dict set options -header $::env(SIGNOFF_HEADER)}
    if {[info exists ::env(SIGNOFF_DIR)]} {dict set options -folder [file join $::env(SIGNOFF_DIR) capacitors]}
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option, expected -header, -folder or -cell"
        }
        dict set options $option $value
    }
    foreach option {-header -folder} {
        if {[dict get $options $option] eq ""} {
            error "no $option given and no signoff run to take it from"
        }
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "capacitors must be given as name {top bottom} pairs"
    }
    set seen {}
    dict for {name nets} $pairs {
        if {[llength $nets] != 2 || [lindex $nets 0] eq [lindex $nets 1]} {
            error "capacitor $name needs two distinct nets, not {$nets}"
        }
        set key [lsort [string tolower $nets]]
        if {[dict exists $seen $key]} {
            error "capacitors [dict get $seen $key] and $name name the same nets"
        }
        dict set seen $key $name
    }

    lassign [contents $netlist [dict get $options -cell]] devices wiring others

    # devices of each capacitor
    set sizes {}
    set records {}
    dict for {name nets} $pairs {
        lassign [string tolower $nets] top bottom
        set found {}
        set reversed 0
        foreach device $devices {
            lassign $device one two w l m
            if {$one eq $top && $two eq $bottom} {
                lappend found [list $w $l $m]
                if {[list $w $l] ni $sizes} {lappend sizes [list $w $l]}
            } elseif {$one eq $bottom && $two eq $top} {
                incr reversed
            }
        }
        if {$reversed} {
            error "capacitor $name: $reversed $model devices have their top plate on $bottom"
        }
        if {[llength $found] == 0} {
            error "capacitor $name: no $model from $top to $bottom in $netlist"
        }
        foreach other $others {
            lassign $other one two device where
            if {[lsort [list $one $two]] eq [lsort [list $top $bottom]]} {
                error "$where: capacitor $name also holds a $device, which is not read"
            }
        }
        set extra 0.0
        foreach capacitor $wiring {
            lassign $capacitor one two value where
            if {[lsort [list $one $two]] eq [lsort [list $top $bottom]]} {
                if {$value < 0} {
                    error "$where: negative capacitance between $top and $bottom"
                }
                set extra [expr {$extra + $value}]
            }
        }
        dict set records $name [list $found $extra]
    }

    set units {}
    foreach size $sizes value [units $sizes [dict get $options -header] [dict get $options -folder]] {
        dict set units $size $value
    }

    set result {}
    dict for {name record} $records {
        lassign $record found extra
        set mim 0.0
        set count 0
        foreach device $found {
            lassign $device w l m
            set mim [expr {$mim + $m * [dict get $units [list $w $l]]}]
            set count [expr {$count + $m}]
        }
        dict set result $name [dict create value [expr {$mim + $extra}] mim $mim wiring $extra units $count]
    }
    return $result
}

# capacitance of each named top and bottom net pair, in farads
proc capacitors::values {netlist pairs args} {
    set values {}
    dict for {name record} [measure $netlist $pairs {*}$args] {
        dict set values $name [dict get $record value]
    }
    return $values
}

proc capacitors::main {arguments} {
    set options {}
    while {[string match -* [lindex $arguments 0]]} {
        lappend options {*}[lrange $arguments 0 1]
        set arguments [lrange $arguments 2 end]
    }
    set triples [lrange $arguments 1 end]
    if {[llength $arguments] < 4 || [llength $triples] % 3} {
        error "usage: capacitors.tcl ?-header FILE? ?-folder DIR? ?-cell NAME? NETLIST NAME TOP BOTTOM ?NAME TOP BOTTOM ...?"
    }
    set pairs {}
    foreach {name top bottom} $triples {
        dict set pairs $name [list $top $bottom]
    }
    dict for {name record} [measure [lindex $arguments 0] $pairs {*}$options] {
        dict with record {
            puts [format "%s = %.6g fF (MiM %.6g fF in %g units, wiring %.6g fF)" \
                $name [expr {$value * 1e15}] [expr {$mim * 1e15}] $units [expr {$wiring * 1e15}]]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {capacitors::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
