# Tests of scripts/switch_lines.tcl and the line files it wrote

set switch_lines_script [file join $root scripts switch_lines.tcl]

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# The PWL points of one source in a line file, continuation lines joined
proc pwl_points {text source} {
    set joined [regsub -all {\n\+ } $text { }]
    if {![regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $joined -> points]} {
        error "no source $source"
    }
    return $points
}

set generated [file join $root build tests switch_lines]
file delete -force $generated
file mkdir $generated
lassign [run_script $switch_lines_script [list $generated]] code output errors

test switch_lines_runs {
    check_equal $code 0 "exit code"
    check_equal $errors "" stderr
}

test switch_lines_committed_files_are_current {
    foreach name {bitblock_alone_settle} {
        set committed [read_text [file join $root benches ${name}_lines.inc]]
        set fresh [read_text [file join $generated ${name}_lines.inc]]
        check_equal [expr {$committed eq $fresh}] 1 "benches/${name}_lines.inc matches the generator"
    }
}

# Known answers, by hand from the decode in doc/core.rst and the settle schedule
# (pd, six idle periods, cycle 1 stretched by ext1, cycle 2 up, two idle, cycle 1, cycle 2 up
# stretched by ext2)
set settle [read_text [file join $generated bitblock_alone_settle_lines.inc]]

test switch_lines_pd_release {
    check_equal [pwl_points $settle vpd] {0 {dvdd} {1*tclk-11n} {dvdd} {1*tclk-9n} 0}
}

test switch_lines_top_plates_of_pair_a {
    set expected "0 0 {7*tclk+9.175n} 0 {7*tclk+9.425n} {dvdd} {8*tclk+ext1+0.575n} {dvdd}"
    append expected " {8*tclk+ext1+0.825n} 0 {11*tclk+ext1+9.175n} 0 {11*tclk+ext1+9.425n} {dvdd}"
    append expected " {12*tclk+ext1+0.575n} {dvdd} {12*tclk+ext1+0.825n} 0"
    check_equal [pwl_points $settle va_ta] $expected
}

test switch_lines_complement_inverts {
    set true [pwl_points $settle vb_up]
    set complement [pwl_points $settle vb_up_b]
    check_equal [string map {{ 0} { LOW} {{dvdd}} HIGH} $true] \
        [string map {{ 0} { HIGH} {{dvdd}} LOW} $complement] "b_up_b against b_up"
}

test switch_lines_sub_dac_idle_in_settle {
    foreach source {va_up va_dn va_mid vb_dn vb_mid} {
        check_equal [pwl_points $settle $source] {0 0} $source
    }
}
