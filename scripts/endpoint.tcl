# Converter error after endpoint removal, from the adc_dc codes

namespace eval endpoint {
    variable code_max 1023
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read "vin code" lines, skipping blank lines and comments
proc endpoint::read_codes {path} {
    variable code_max
    variable number_pattern

    if {![file exists $path]} {
        error "codes file $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read codes file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set inputs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected \"vin code\", got \"$line\""
        }
        lassign $fields vin code
        if {![regexp $number_pattern $vin]} {
            error "$path line $number: input \"$vin\" is not a number"
        }
        # Decimal digits only, so that a leading zero is never read as octal
        if {![regexp {^[0-9]+$} $code]} {
            error "$path line $number: code \"$code\" is not an integer in 0..$code_max"
        }
        scan $code %d code
        if {$code > $code_max} {
            error "$path line $number: code $code is outside 0..$code_max"
        }
        lappend inputs [list [scan $vin %g] $code]
    }
    return $inputs
}

# Errors in LSB against the line through the codes at the lowest and highest input
proc endpoint::analyse {inputs} {
    if {[llength $inputs] < 3} {
        error "need at least three inputs, got [llength $inputs]"
    }

    set low 0
    set high 0
    set index 0
    foreach input $inputs {
        set vin [lindex $input 0]
        if {$vin < [lindex $inputs $low 0]} {
            set low $index
        }
        if {$vin > [lindex $inputs $high 0]} {
            set high $index
        }
        incr index
    }
    lassign [lindex $inputs $low] vin_low code_low
    lassign [lindex $inputs $high] vin_high code_high
    if {$vin_low == $vin_high} {
        error "the lowest and highest inputs are the same ($vin_low V), so no line can be drawn"
    }
    set index 0
    foreach input $inputs {
        set vin [lindex $input 0]
        if {($vin == $vin_low && $index != $low) || ($vin == $vin_high && $index != $high)} {
            error "input $vin V appears twice at an end of the range"
        }
        incr index
    }

    set slope [expr {double($code_high - $code_low) / ($vin_high - $vin_low)}]
    set errors {}
    set worst 0.0
    foreach input $inputs {
        lassign $input vin code
        set error_lsb [expr {$code - ($code_low + $slope * ($vin - $vin_low))}]
        lappend errors $error_lsb
        if {abs($error_lsb) > $worst} {
            set worst [expr {abs($error_lsb)}]
        }
    }
    return [dict create end_code_low $code_low end_code_high $code_high \
        errors $errors worst $worst]
}

# Worst difference between the errors of two conversions of the same inputs, each after
# its own endpoint removal
proc endpoint::agreement {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] codes against [llength $second]"
    }
    foreach a $first b $second {
        if {[lindex $a 0] != [lindex $b 0]} {
            error "input [lindex $a 0] V stands against input [lindex $b 0] V"
        }
    }
    set worst 0.0
    foreach a [dict get [analyse $first] errors] b [dict get [analyse $second] errors] {
        if {abs($a - $b) > $worst} {
            set worst [expr {abs($a - $b)}]
        }
    }
    return $worst
}

# Three decimals, without a negative zero
proc endpoint::format_lsb {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc endpoint::report {result} {
    set lines {}
    lappend lines "end_code_low = [dict get $result end_code_low]"
    lappend lines "end_code_high = [dict get $result end_code_high]"
    set index 0
    foreach error_lsb [dict get $result errors] {
        incr index
        lappend lines "error_lsb_$index = [format_lsb $error_lsb]"
    }
    lappend lines "worst_error_lsb = [format_lsb [dict get $result worst]]"
    return [join $lines \n]
}

proc endpoint::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: endpoint.tcl ?codes_file?"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) codes.txt]
    } else {
        puts stderr "endpoint: no codes file given and SIGNOFF_DIR is not set"
        exit 1
    }

    # Everything is checked before the first figure is printed
    if {[catch {report [analyse [read_codes $path]]} text]} {
        puts stderr "endpoint: $text"
        exit 1
    }
    puts $text
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    endpoint::main $argv
}
