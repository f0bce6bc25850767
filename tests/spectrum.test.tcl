# Tests of scripts/spectrum.tcl

set spectrum_script [file join $root scripts spectrum.tcl]
source $spectrum_script

proc spectrum_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Expected failure: exit code 1, a message on stderr and no figure on stdout
proc spectrum_fails {arguments pattern} {
    global spectrum_script
    lassign [run_script $spectrum_script $arguments] code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

# Known answers
# An ideal 10-bit quantiser on a full-scale sine gives 6.02 * 10 + 1.76 dB.
test spectrum_ideal_sine {
    lassign [run_script $spectrum_script [list [file join $cases spectrum_ideal.txt]]] code output errors
    check_equal $code 0 "exit code"
    set figures [spectrum_figures $output]
    check_equal [dict get $figures points] 4096 points
    check_equal [dict get $figures signal_bin] 409 signal_bin
    check_near [dict get $figures sndr_db] 61.96 0.2 sndr_db
    check_near [dict get $figures enob_bits] 10.0 0.04 enob_bits
}

# 400 LSB with 2 LSB at twice the frequency: SFDR 20 log10(200) = 46.02 dB, and SNDR
# 10 log10((400^2 / 2) / (2^2 / 2 + 1/12)) = 45.84 dB with the quantisation noise of 1/12 LSB^2.
test spectrum_second_harmonic {
    lassign [run_script $spectrum_script [list [file join $cases spectrum_harmonic.txt]]] code output errors
    check_equal $code 0 "exit code"
    set figures [spectrum_figures $output]
    check_equal [dict get $figures signal_bin] 101 signal_bin
    check_equal [dict get $figures spur_bin] 202 spur_bin
    check_near [dict get $figures sfdr_db] 46.02 0.1 sfdr_db
    check_near [dict get $figures sndr_db] 45.84 0.1 sndr_db
}

test spectrum_fast_enough {
    set codes [spectrum::read_codes [file join $cases spectrum_ideal.txt]]
    set start [clock milliseconds]
    spectrum::analyse $codes
    set elapsed [expr {[clock milliseconds] - $start}]
    if {$elapsed > 5000} {
        error "4096 points took $elapsed ms"
    }
}

test spectrum_file_of_bins {
    set result [spectrum::analyse [spectrum::read_codes [file join $cases spectrum_harmonic.txt]]]
    set path [file join $root build tests spectrum harmonic_bins.txt]
    file mkdir [file dirname $path]
    spectrum::write_spectrum $result $path
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    check_equal [llength $lines] 513 "lines with the header"
    check_equal [lindex $lines 101] "101 0.098633 0.00" "signal line"
    check_match "202 0.197266 -46.*" [lindex $lines 202] "harmonic line"
}

# Inputs that must fail
test spectrum_word {
    spectrum_fails [list [file join $cases spectrum_word.txt]] "*line 22: \"five\" is not an integer code*"
}

test spectrum_too_few {
    spectrum_fails [list [file join $cases spectrum_too_few.txt]] "*need at least 64 codes, got 32*"
}

test spectrum_not_power_of_two {
    spectrum_fails [list [file join $cases spectrum_not_power.txt]] "*100, is not a power of two*"
}

test spectrum_no_tone {
    spectrum_fails [list [file join $cases spectrum_flat.txt]] "*no tone above DC*"
}

test spectrum_missing_file {
    spectrum_fails [list [file join $cases spectrum_no_such_file.txt]] "*does not exist*"
}

test spectrum_no_arguments {
    lassign [run_script $spectrum_script {}] code output errors
    check_equal $code 2 "exit code"
    check_match "usage:*" $errors stderr
}

# benches/model_sndr.tcl on the ideal model: the tone at -1 dBFS gives 1 dB less than full scale
set model_sndr_script [file join $root benches model_sndr.tcl]
set model_sndr_folder [file join $root build tests spectrum model_sndr]

test model_sndr_ideal {
    lassign [run_script $model_sndr_script [list -folder $model_sndr_folder \
        +sample_noise_uv=0 +residue_noise_uv=0]] code output errors
    check_equal $code 0 "exit code"
    set figures [spectrum_figures $output]
    check_equal [lsort [dict keys $figures]] {enob_bits sfdr_db sndr_db} figures
    check_near [dict get $figures sndr_db] 60.96 0.2 sndr_db
}

proc model_sndr_fails {arguments pattern} {
    global model_sndr_script model_sndr_folder
    lassign [run_script $model_sndr_script [list -folder $model_sndr_folder {*}$arguments]] \
        code output errors
    check_equal $code 1 "exit code"
    check_equal $output "" stdout
    check_match $pattern $errors stderr
}

test model_sndr_needs_both_noise_figures {
    model_sndr_fails {+sample_noise_uv=72} "*no residue noise given*"
}

test model_sndr_unknown_parameter {
    model_sndr_fails {+sample_noise_uv=0 +residue_noise_uv=0 +slope=2} "*+slope is no parameter*"
}

test model_sndr_garbled_value {
    model_sndr_fails {+sample_noise_uv=0 +residue_noise_uv=0 +gain1=one} "*+gain1=one is not a number*"
}

test model_sndr_bench_fails {
    model_sndr_fails {+sample_noise_uv=0 +residue_noise_uv=0 +cycles=408} "*model_tone failed*must be odd*"
}
