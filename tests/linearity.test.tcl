# Tests of scripts/linearity.tcl

set linearity_script [file join $root scripts linearity.tcl]
source $linearity_script

proc linearity_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Expected failure: a message on stderr and no figure on stdout
proc linearity_fails {arguments pattern {expected_code 1}} {
    global linearity_script
    lassign [run_script $linearity_script $arguments] code output errors
    check_equal $code $expected_code "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

# Known answers
# Four bits with the transition into code 5 half an LSB high and that into code 11 one LSB
# low, which leaves code 10 empty. The count of a coherent sine is exact to about 1/170 LSB.
set linearity_known_dnl {0 0 0 0.5 -0.5 0 0 0 0 -1 1 0 0 0}
set linearity_known_inl {0 0 0 0 0.5 0 0 0 0 0 -1 0 0 0}

test linearity_known_answer {
    set table [file join $root build tests linearity known_table.txt]
    file mkdir [file dirname $table]
    lassign [run_script $linearity_script [list -bits 4 [file join $cases linearity_known.txt] $table]] \
        code output errors
    check_equal $code 0 "exit code"
    set figures [linearity_figures $output]
    check_equal [dict get $figures points] 4096 points
    check_equal [dict get $figures missing_codes] 1 missing_codes
    check_near [dict get $figures worst_dnl_lsb] 1.0 0.01 worst_dnl_lsb
    check_near [dict get $figures worst_inl_lsb] 1.0 0.01 worst_inl_lsb
    check_near [dict get $figures dnl_min_lsb] -1.0 0.01 dnl_min_lsb
    check_near [dict get $figures inl_max_lsb] 0.5 0.01 inl_max_lsb

    set channel [open $table r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    check_equal [llength $lines] 14 "table rows"
    foreach line $lines dnl $linearity_known_dnl inl $linearity_known_inl {
        lassign $line code hits measured_dnl measured_inl
        check_near $measured_dnl $dnl 0.01 "DNL of code $code"
        check_near $measured_inl $inl 0.01 "INL of code $code"
    }
}

test linearity_ideal_ten_bits {
    set codes {}
    set pi 3.14159265358979323846
    for {set k 0} {$k < 1 << 17} {incr k} {
        set x [expr {512 + 530 * sin(2 * $pi * 409 * $k / (1 << 17))}]
        lappend codes [expr {min(1023, max(0, int(floor($x))))}]
    }
    set result [linearity::analyse $codes 10]
    check_equal [dict get $result missing_codes] 0 missing_codes
    check_near [dict get $result worst_dnl] 0.0 0.05 worst_dnl
    check_near [dict get $result worst_inl] 0.0 0.05 worst_inl
}

# Inputs that must fail
test linearity_word {
    linearity_fails [list -bits 4 [file join $cases linearity_word.txt]] "*line 102: \"seven\" is not a code in 0..15*"
}

test linearity_code_outside {
    linearity_fails [list -bits 4 [file join $cases linearity_outside.txt]] "*line 52: code 16 is outside 0..15*"
}

test linearity_short_of_the_ends {
    linearity_fails [list -bits 4 [file join $cases linearity_short.txt]] "*does not reach both code 0 and code 15*"
}

test linearity_too_few {
    linearity_fails [list -bits 4 [file join $cases linearity_few.txt]] "*fewer than the 8 needed*"
}

test linearity_ten_bits_by_default {
    linearity_fails [list [file join $cases linearity_known.txt]] "*does not reach both code 0 and code 1023*"
}

test linearity_missing_file {
    linearity_fails [list [file join $cases linearity_no_such_file.txt]] "*does not exist*"
}

test linearity_bad_bits {
    linearity_fails [list -bits four [file join $cases linearity_known.txt]] "*-bits \"four\"*" 2
}
