# Runs every tests/*.test.tcl and counts the results

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0

# A test body fails by raising an error, normally through one of the checks below
proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc check_equal {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is \"$actual\", expected \"$expected\""
    }
}

proc check_near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc check_match {pattern text {what text}} {
    if {![string match $pattern $text]} {
        error "$what \"$text\" does not match \"$pattern\""
    }
}

# Runs a Tcl script in its own tclsh and returns {exit_code stdout stderr}
# An empty value in environment removes that variable for the run.
proc run_script {script arguments {environment {}}} {
    lassign [chan pipe] output_read output_write
    lassign [chan pipe] error_read error_write
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }

    set status [catch {
        exec [info nameofexecutable] $script {*}$arguments >@ $output_write 2>@ $error_write
    } message options]

    # Unsetting the whole env array would cut its link to the process environment
    foreach {name value} $environment {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    close $output_write
    close $error_write
    set output [string trim [read $output_read]]
    set errors [string trim [read $error_read]]
    close $output_read
    close $error_read

    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "cannot run $script: $message"
        }
        set code [lindex $error_code 2]
    }
    return [list $code $output $errors]
}

foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
