# Device drain currents above a floor, from an ngspice "show all : ids" listing

proc read_branches {path} {
    if {![file readable $path]} {
        error "cannot read the device listing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # ngspice cuts long device names to its column width, so two devices can
    # print the same name. Keep a list, not a dictionary, to lose neither.
    set currents {}
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set key [lindex $words 0]
        if {[string match *: $key] && [llength $words] > 1} {
            set names {}
        } elseif {$key eq "device"} {
            set names [lrange $words 1 end]
        } elseif {$key eq "ids"} {
            set values [lrange $words 1 end]
            if {[llength $values] != [llength $names]} {
                error "ids line with [llength $values] values for [llength $names] devices: $line"
            }
            foreach name $names value $values {
                # ngspice prints question marks for a device kind without a drain current
                if {[regexp {^\?+$} $value]} continue
                if {![string is double -strict $value]} {
                    error "device $name has no numeric ids: $value"
                }
                lappend currents [list $name $value]
            }
        }
    }
    if {[llength $currents] == 0} {
        error "no device currents in $path"
    }
    return $currents
}

proc branches_over {currents floor} {
    set rows {}
    foreach row $currents {
        lassign $row name value
        if {abs($value) > $floor} {
            lappend rows [list $name $value]
        }
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : abs([lindex $a 1]) > abs([lindex $b 1]) ? 1 : 0}
    }}} $rows]
}

proc main {argv} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) branches.txt]
    } else {
        puts stderr "branches: no listing given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {read_branches $path} currents]} {
        puts stderr "branches: $currents"
        exit 1
    }
    set rows [branches_over $currents 10e-9]
    foreach row $rows {
        puts [format "branch %s %.1f nA" [lindex $row 0] [expr {1e9 * [lindex $row 1]}]]
    }
    puts "devices_read = [llength $currents]"
    puts "branches_over_10na = [llength $rows]"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    main $argv
}
