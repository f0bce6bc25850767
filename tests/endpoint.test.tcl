# Tests of scripts/endpoint.tcl

set endpoint_script [file join $root scripts endpoint.tcl]
source $endpoint_script

proc figures_of {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc check_errors {figures expected} {
    set index 0
    foreach value $expected {
        incr index
        check_near [dict get $figures error_lsb_$index] $value 0.0005 error_lsb_$index
    }
    if {[dict exists $figures error_lsb_[incr index]]} {
        error "more errors printed than inputs"
    }
}

# Expected failure: exit code 1, a message on stderr and no figure on stdout
proc check_fails {arguments pattern {environment {}}} {
    global endpoint_script
    lassign [run_script $endpoint_script $arguments $environment] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

# Known answers
# Line through (-0.375 V, 40) and (0.375 V, 980), inner codes off by up to 1.787 LSB.
set known_errors {0 1.21333 -1.54667 0.22667 -0.45333 1.78667 -0.72 0}

test endpoint_known_answer {
    lassign [run_script $endpoint_script [list [file join $cases endpoint_known.txt]]] code output errors
    check_equal $code 0 "exit code"
    set figures [figures_of $output]
    check_equal [dict get $figures end_code_low] 40 end_code_low
    check_equal [dict get $figures end_code_high] 980 end_code_high
    check_errors $figures $known_errors
    check_equal [dict get $figures worst_error_lsb] 1.787 worst_error_lsb
}

test endpoint_swapped_ends {
    set result [endpoint::analyse [endpoint::read_codes [file join $cases endpoint_reversed.txt]]]
    check_equal [dict get $result end_code_low] 40 end_code_low
    check_equal [dict get $result end_code_high] 980 end_code_high
    set index 0
    foreach value [dict get $result errors] expected [lreverse $known_errors] {
        check_near $value $expected 0.0005 "error [incr index]"
    }
    check_near [dict get $result worst] 1.78667 0.0005 worst
}

test endpoint_sign {
    lassign [run_script $endpoint_script [list [file join $cases endpoint_sign.txt]]] code output errors
    set figures [figures_of $output]
    check_errors $figures {0 2.5 0}
    check_equal [dict get $figures worst_error_lsb] 2.500 worst_error_lsb
}

test endpoint_default_path {
    lassign [run_script $endpoint_script {} [list SIGNOFF_DIR [file join $cases endpoint_signoff]]] code output errors
    check_equal $code 0 "exit code"
    check_equal [dict get [figures_of $output] worst_error_lsb] 1.000 worst_error_lsb
}

# Worst picks
test endpoint_worst_early {
    set result [endpoint::analyse [endpoint::read_codes [file join $cases endpoint_worst_early.txt]]]
    check_near [dict get $result worst] 3.0 0.0005 worst
}

test endpoint_worst_late {
    set result [endpoint::analyse [endpoint::read_codes [file join $cases endpoint_worst_late.txt]]]
    check_near [dict get $result worst] 4.0 0.0005 worst
}

test endpoint_worst_negative {
    lassign [run_script $endpoint_script [list [file join $cases endpoint_worst_negative.txt]]] code output errors
    set figures [figures_of $output]
    check_equal [dict get $figures error_lsb_3] -3.000 error_lsb_3
    check_equal [dict get $figures worst_error_lsb] 3.000 worst_error_lsb
}

test endpoint_worst_positive {
    lassign [run_script $endpoint_script [list [file join $cases endpoint_worst_positive.txt]]] code output errors
    set figures [figures_of $output]
    check_equal [dict get $figures error_lsb_3] -2.000 error_lsb_3
    check_equal [dict get $figures worst_error_lsb] 3.000 worst_error_lsb
}

# Inputs that must fail
test endpoint_missing_file {
    check_fails [list [file join $cases endpoint_no_such_file.txt]] "*does not exist*"
}

test endpoint_no_path {
    check_fails {} "*SIGNOFF_DIR is not set*" {SIGNOFF_DIR {}}
}

test endpoint_garbled_fields {
    check_fails [list [file join $cases endpoint_garbled_fields.txt]] "*line 2: expected \"vin code\"*"
}

test endpoint_garbled_input {
    check_fails [list [file join $cases endpoint_garbled_input.txt]] "*line 2: input \"half\" is not a number*"
}

test endpoint_garbled_code {
    check_fails [list [file join $cases endpoint_garbled_words.txt]] "*line 2: code \"five\" is not an integer*"
}

test endpoint_code_fraction {
    check_fails [list [file join $cases endpoint_garbled_fraction.txt]] "*line 2: code \"512.5\" is not an integer*"
}

test endpoint_code_range {
    check_fails [list [file join $cases endpoint_garbled_range.txt]] "*line 3: code 1024 is outside 0..1023*"
}

test endpoint_too_few_inputs {
    check_fails [list [file join $cases endpoint_too_few.txt]] "*at least three inputs*"
}

test endpoint_equal_ends {
    check_fails [list [file join $cases endpoint_equal_ends.txt]] "*lowest and highest inputs are the same*"
}

test endpoint_duplicate_end {
    check_fails [list [file join $cases endpoint_duplicate_end.txt]] "*appears twice at an end*"
}

# Agreement of two conversions of the same inputs
proc agreement_of {first second} {
    global cases
    return [endpoint::agreement [endpoint::read_codes [file join $cases $first]] \
        [endpoint::read_codes [file join $cases $second]]]
}

test agreement_same_codes {
    check_near [agreement_of endpoint_known.txt endpoint_known.txt] 0 1e-9 agreement
}

test agreement_worst_early {
    check_near [agreement_of endpoint_known.txt agreement_early.txt] 3.0 0.0005 agreement
    check_near [agreement_of agreement_early.txt endpoint_known.txt] 3.0 0.0005 "agreement, swapped"
}

test agreement_worst_late {
    check_near [agreement_of endpoint_known.txt agreement_late.txt] 4.0 0.0005 agreement
    check_near [agreement_of agreement_late.txt endpoint_known.txt] 4.0 0.0005 "agreement, swapped"
}

# Each side is taken after its own endpoint line, so a moved end code tilts the other errors
test agreement_own_endpoints {
    check_near [agreement_of endpoint_known.txt agreement_end_moved.txt] 6.704 0.0005 agreement
}

test agreement_other_input {
    if {![catch {agreement_of endpoint_known.txt agreement_other_input.txt} message]} {
        error "codes of other inputs were compared"
    }
    check_match "*input -0.0305 V stands against input -0.0295 V*" $message message
}

test agreement_count {
    if {![catch {agreement_of endpoint_known.txt agreement_short.txt} message]} {
        error "seven codes were compared with eight"
    }
    check_match "*8 codes against 7*" $message message
}
