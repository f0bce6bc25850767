# Tests of scripts/branches.tcl

set branches_script [file join $root scripts branches.tcl]

proc branch_lines {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^branch (\S+) (\S+) nA$} $line -> name value]} {
            lappend rows [list $name $value]
        }
    }
    return $rows
}

proc check_branches_fail {arguments pattern {environment {}}} {
    global branches_script
    lassign [run_script $branches_script $arguments $environment] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

# Two of four transistors exceed 10 nA in size, one of them negative, and 9 nA stays out.
# Resistors and sources print question marks and are not counted.
test branches_known_answer {
    lassign [run_script $branches_script [list [file join $cases branches_known.txt]]] code output errors
    check_equal $code 0 "exit code"
    set rows [branch_lines $output]
    check_equal [llength $rows] 3 "branch count"
    check_equal [lindex $rows 0 0] n.xn3.nsg13_lv_nmos "largest branch"
    check_near [lindex $rows 0 1] 200.0 0.05 "largest branch current"
    check_equal [lindex $rows 1 0] n.xp1.nsg13_lv_pmos "second branch"
    check_near [lindex $rows 1 1] -35.0 0.05 "second branch current"
    check_near [lindex $rows 2 1] 12.0 0.05 "third branch current"
    check_match "*devices_read = 4*" $output devices_read
    check_match "*branches_over_10na = 3*" $output branches_over_10na
}

# The larger current leads whichever order the listing has
test branches_order_first {
    lassign [run_script $branches_script [list [file join $cases branches_order_a.txt]]] code output errors
    check_equal $code 0 "exit code"
    check_equal [lindex [branch_lines $output] 0 0] n.xb.nsg13_lv_pmos "largest branch"
}

test branches_order_second {
    lassign [run_script $branches_script [list [file join $cases branches_order_b.txt]]] code output errors
    check_equal $code 0 "exit code"
    check_equal [lindex [branch_lines $output] 0 0] n.xb.nsg13_lv_pmos "largest branch"
    check_near [lindex [branch_lines $output] 1 1] 50.0 0.05 "smaller branch current"
}

# Two devices whose names ngspice cut to the same text are both counted
test branches_same_name {
    lassign [run_script $branches_script [list [file join $cases branches_same_name.txt]]] code output errors
    check_equal $code 0 "exit code"
    set rows [branch_lines $output]
    check_equal [llength $rows] 2 "branch count"
    check_near [lindex $rows 0 1] 30.0 0.05 "larger branch current"
    check_near [lindex $rows 1 1] -25.0 0.05 "smaller branch current"
    check_match "*devices_read = 3*" $output devices_read
}

test branches_missing_file {
    check_branches_fail [list [file join $cases no_such_listing.txt]] "*cannot read the device listing*"
}

test branches_no_listing_named {
    check_branches_fail {} "*SIGNOFF_DIR is not set*" {SIGNOFF_DIR {}}
}

test branches_garbled_count {
    check_branches_fail [list [file join $cases branches_garbled_count.txt]] "*1 values for 2 devices*"
}

test branches_garbled_value {
    check_branches_fail [list [file join $cases branches_garbled_value.txt]] "*n.xb.nsg13_lv_pmos has no numeric ids*"
}

test branches_no_devices {
    check_branches_fail [list [file join $cases branches_no_devices.txt]] "*no device currents*"
}
