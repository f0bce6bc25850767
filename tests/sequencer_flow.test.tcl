# Tests of benches/sequencer_flow.tcl on typed reports, without running the flow

set sequencer_flow_script [file join $root benches sequencer_flow.tcl]
source $sequencer_flow_script

proc flow_case {name} {
    global cases
    return [file join $cases $name]
}

# The error that a parse raises, which must match pattern
proc check_flow_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, got \"$message\""
    }
    check_match $pattern $message error
}

proc check_flow_fails {arguments pattern {environment {}}} {
    global sequencer_flow_script
    lassign [run_script $sequencer_flow_script $arguments $environment] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

# Route DRC report
test sequencer_flow_drc_three {
    check_equal [sequencer_flow::route_violations [flow_case sequencer_flow_reports/5_route_drc.rpt]] 3 violations
}

test sequencer_flow_drc_clean {
    check_equal [sequencer_flow::route_violations [flow_case sequencer_flow_drc_clean.rpt]] 0 violations
}

test sequencer_flow_drc_garbled {
    check_flow_error "*line 4: not part of a violation entry*" {
        sequencer_flow::route_violations [flow_case sequencer_flow_drc_garbled.rpt]
    }
}

test sequencer_flow_drc_cut {
    check_flow_error "*2 violations but 1 boxes*" {
        sequencer_flow::route_violations [flow_case sequencer_flow_drc_cut.rpt]
    }
}

test sequencer_flow_drc_missing {
    check_flow_error "*route DRC report*does not exist*" {
        sequencer_flow::route_violations [flow_case sequencer_flow_no_such_drc.rpt]
    }
}

# Final timing report
# The worst setup path is at the fast corner in the second path group, and the hold
# section comes first, so a section that ran on would give the setup slack as hold.
test sequencer_flow_timing_known {
    set slacks [sequencer_flow::worst_slacks [flow_case sequencer_flow_reports/6_finish.rpt]]
    check_equal [dict get $slacks setup] 0.12 setup
    check_equal [dict get $slacks hold] 0.31 hold
}

test sequencer_flow_timing_violated {
    set slacks [sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_violated.rpt]]
    check_equal [dict get $slacks setup] -0.42 setup
    check_equal [dict get $slacks hold] -0.03 hold
}

test sequencer_flow_timing_garbled {
    check_flow_error "*unreadable slack line*0.3l   slack (MET)*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_garbled.rpt]
    }
}

test sequencer_flow_timing_rounded {
    check_flow_error "*slack -0.00*is marked VIOLATED*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_rounded.rpt]
    }
}

# A flow given only the slow corner, and one given none
test sequencer_flow_timing_one_corner {
    check_flow_error "*no corner fast*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_one_corner.rpt]
    }
}

test sequencer_flow_timing_no_corners {
    check_flow_error "*names no corner*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_no_corners.rpt]
    }
}

test sequencer_flow_timing_summary {
    check_flow_error "*slack 0.12 but the summary gives 0.50*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_summary.rpt]
    }
}

test sequencer_flow_timing_cut {
    check_flow_error "*no section \"finish report_checks -path_delay max\"*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_finish_cut.rpt]
    }
}

test sequencer_flow_timing_missing {
    check_flow_error "*final timing report*does not exist*" {
        sequencer_flow::worst_slacks [flow_case sequencer_flow_no_such_finish.rpt]
    }
}

# The whole script, on a finished run's reports and on stand-ins for the flow
test sequencer_flow_reports_folder {
    lassign [run_script $sequencer_flow_script [list [flow_case sequencer_flow_reports]]] code output errors
    check_equal $code 0 "exit code"
    check_equal $output "route_violations = 3\nsetup_slack_ns = 0.12\nhold_slack_ns = 0.31" stdout
}

test sequencer_flow_missing_folder {
    check_flow_fails [list [flow_case sequencer_flow_no_such_run]] "*route DRC report*does not exist*"
}

test sequencer_flow_no_flow_home {
    check_flow_fails {} "*FLOW_HOME is not set*" {FLOW_HOME {}}
}

test sequencer_flow_bad_flow_home {
    check_flow_fails {} "*FLOW_HOME has no Makefile*" [list FLOW_HOME [flow_case sequencer_flow_no_such_flow]]
}

# A stand-in Makefile in place of the flow's, whose finish target runs recipe
proc stand_in_flow {name recipe} {
    global root
    set folder [file join $root build tests sequencer_flow $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder Makefile] w]
    puts $channel "finish:\n\t$recipe"
    close $channel
    return [list FLOW_HOME $folder SIGNOFF_DIR [file join $folder work]]
}

test sequencer_flow_step_fails {
    set environment [stand_in_flow failing {@echo "[ERROR GRT-0116] planted"; exit 3}]
    check_flow_fails {} {*flow failed*make exited with 2*\[ERROR GRT-0116\] planted*} $environment
}

test sequencer_flow_no_reports {
    set environment [stand_in_flow silent @true]
    check_flow_fails {} "*route DRC report*does not exist*" $environment
}

test sequencer_flow_usage {
    lassign [run_script $sequencer_flow_script {one two}] code output errors
    check_equal $code 2 "exit code"
    check_match "usage:*" $errors stderr
}
