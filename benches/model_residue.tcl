# Compiles and runs the model's residue test and passes its two figures through

set root [pwd]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {message} {
    puts stderr "model_residue: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build model_residue]
}
file mkdir $folder
set image [file join $folder model_residue.vvp]
set sources [list [file join $root benches model_residue.sv] [file join $root rtl adc_model.sv]]

if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed: $output"
}

foreach figure {below_plus_mv above_minus_mv} {
    set lines [regexp -all -inline -line "^$figure = .*\$" $output]
    if {[llength $lines] != 1} {
        fail "expected one $figure line, got [llength $lines]\n$output"
    }
    if {![regexp "^$figure = ($number)\$" [lindex $lines 0] -> value]} {
        fail "garbled line \"[lindex $lines 0]\""
    }
    puts "$figure = $value"
}
