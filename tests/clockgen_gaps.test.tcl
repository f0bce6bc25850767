# Tests of scripts/clockgen_gaps.tcl

set clockgen_gaps_script [file join $root scripts clockgen_gaps.tcl]

proc clockgen_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc clockgen_run {case} {
    global clockgen_gaps_script cases
    run_script $clockgen_gaps_script [list [file join $cases clockgen_gaps_$case.txt]]
}

# One clock cycle. a_tv opens at 10.5 ns and a_ta closes at 12.5 ns. CLK rises at
# 100.5 ns, the blank runs from 101 to 111 ns, the late blank from 103 ns and eq from
# 103 to 108 ns. The strobe falls at 102.5 ns, CLK falls at 600.5 ns, ph1 at 601 ns,
# ph1l at 603.5 ns and the strobe rises at 604.5 ns.
test clockgen_gaps_known_answer {
    lassign [clockgen_run known] code output errors
    check_equal $code 0 "exit code"
    check_equal $errors "" stderr
    set figures [clockgen_figures $output]
    foreach {name value} {bbm_gap_ns 2 blank_ns 10 late_blank_delay_ns 2 eq_width_ns 5
            eq_end_to_blank_end_ns 3 strobe_rise_delay_ns 4 strobe_fall_delay_ns 2
            strobe_fall_after_top_open_ns 2 late_open_delay_ns 2.5} {
        check_near [dict get $figures $name] $value 0.001 $name
    }
    check_match "*a_tv opening, a_ta closing*" $output "worst pair"
}

# a_ta closes at 10 ns, half a nanosecond before a_tv opens
test clockgen_gaps_overlap_is_negative {
    lassign [clockgen_run overlap] code output errors
    check_equal $code 0 "exit code"
    check_near [dict get [clockgen_figures $output] bbm_gap_ns] -0.5 0.001 bbm_gap_ns
}

# a_ta stays low until 12.5 ns, but a_ta_b falls at 9.5 ns and closes the switch
test clockgen_gaps_complement_closes {
    lassign [clockgen_run complement] code output errors
    check_equal $code 0 "exit code"
    check_near [dict get [clockgen_figures $output] bbm_gap_ns] -1 0.001 bbm_gap_ns
}

test clockgen_gaps_missing_line {
    lassign [clockgen_run missing] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match "*no wave a_mid*" $errors stderr
}

test clockgen_gaps_missing_file {
    lassign [run_script $clockgen_gaps_script [list [file join $cases clockgen_gaps_absent.txt]]] code output errors
    check_equal $code 1 "exit code"
    check_match "*does not exist*" $errors stderr
}

test clockgen_gaps_needs_a_file {
    lassign [run_script $clockgen_gaps_script {} {SIGNOFF_DIR {}}] code output errors
    check_equal $code 1 "exit code"
    check_match "*SIGNOFF_DIR is not set*" $errors stderr
}
