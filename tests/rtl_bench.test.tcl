# Tests of benches/rtl_bench.tcl

set rtl_bench_script [file join $root benches rtl_bench.tcl]
set rtl_bench_folder [file join $root build tests rtl_bench]
file delete -force $rtl_bench_folder
file mkdir $rtl_bench_folder

proc rtl_bench_run {name {figure failures}} {
    global rtl_bench_script rtl_bench_folder cases
    return [run_script $rtl_bench_script [list $figure [file join $cases $name.sv]] \
        [list SIGNOFF_DIR $rtl_bench_folder]]
}

# Expected failure: exit code 1, a message on stderr and nothing on stdout
proc check_rtl_bench_fails {name pattern {figure failures}} {
    lassign [rtl_bench_run $name $figure] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

test rtl_bench_known_good {
    lassign [rtl_bench_run rtl_bench_good] code output errors
    check_equal $code 0 "exit code"
    check_equal $output "failures = 0" stdout
    check_equal $errors "all checks done" stderr
    check_equal [file isfile [file join $rtl_bench_folder rtl_bench_good.vvp]] 1 "image in SIGNOFF_DIR"
    check_equal [file isfile [file join $rtl_bench_folder rtl_bench_good.log]] 1 "log in SIGNOFF_DIR"
}

# The count is the figure, and judging it is the sign-off's part
test rtl_bench_count_passed_through {
    lassign [rtl_bench_run rtl_bench_count] code output errors
    check_equal $code 0 "exit code"
    check_equal $output "failures = 3" stdout
}

test rtl_bench_default_folder {
    set image [file join $root build rtl_bench rtl_bench_good.vvp]
    file delete $image
    lassign [run_script $rtl_bench_script [list failures [file join $cases rtl_bench_good.sv]] \
        {SIGNOFF_DIR {}}] code output errors
    check_equal $code 0 "exit code"
    check_equal $output "failures = 0" stdout
    check_equal [file isfile $image] 1 "image under build/rtl_bench"
}

# Runs that must fail
test rtl_bench_garbled_word {
    check_rtl_bench_fails rtl_bench_garbled_word "*garbled figure line \"failures = none\"*"
}

test rtl_bench_garbled_sign {
    check_rtl_bench_fails rtl_bench_garbled_sign "*garbled figure line \"failures = -1\"*"
}

test rtl_bench_garbled_tail {
    check_rtl_bench_fails rtl_bench_garbled_tail "*garbled figure line \"failures = 0 of 12\"*"
}

test rtl_bench_no_figure {
    check_rtl_bench_fails rtl_bench_no_figure "*printed no \"failures = N\" line*"
}

test rtl_bench_figure_twice {
    check_rtl_bench_fails rtl_bench_twice "*printed 2 \"failures\" lines*"
}

test rtl_bench_other_figure {
    check_rtl_bench_fails rtl_bench_other_figure "*unexpected figure line \"errors = 0\"*"
}

test rtl_bench_wrong_figure_asked {
    check_rtl_bench_fails rtl_bench_good "*unexpected figure line \"failures = 0\"*" unknown_outputs
}

test rtl_bench_vvp_fails {
    check_rtl_bench_fails rtl_bench_fatal "*vvp exited with 1 on rtl_bench_fatal*FATAL*watchdog*"
}

test rtl_bench_iverilog_fails {
    check_rtl_bench_fails rtl_bench_syntax "*iverilog failed on rtl_bench_syntax*"
}

test rtl_bench_missing_source {
    check_rtl_bench_fails rtl_bench_no_such_file "*rtl_bench_no_such_file.sv does not exist*"
}

test rtl_bench_usage {
    lassign [run_script $rtl_bench_script failures] code output errors
    check_equal $code 2 "exit code"
    check_match "usage:*" $errors stderr
}
