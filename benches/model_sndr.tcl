# SNDR, SFDR and ENOB of the model on a sine near fs/10, from benches/model_tone.sv
#
# Usage: tclsh benches/model_sndr.tcl ?-folder DIR? +name=value ...
# The model's parameters are passed through as plusargs. Both noise figures must be given,
# either as the model's +sample_noise_rms and +residue_noise_rms in volts or as
# +sample_noise_uv and +residue_noise_uv in microvolts, as benches/bitblock_noise.sp prints them.
# The run goes to DIR, else to model_sndr under $SIGNOFF_DIR, else to build/model_sndr.

set root [pwd]
source [file join $root scripts spectrum.tcl]

namespace eval model_sndr {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable model_names {vref gain1 offset1 slope_a offset_a slope_b offset_b
        dac_up_a dac_down_a dac_up_b dac_down_b
        threshold_hi threshold_lo sample_noise_rms cycle1_noise_rms residue_noise_rms seed}
    variable tone_names {points cycles amplitude_dbfs}
    variable integer_names {seed points cycles}
}

# Plusargs to a dictionary of the bench's plusargs, noise figures in volts
proc model_sndr::parameters {arguments} {
    variable number
    variable model_names
    variable tone_names
    variable integer_names

    set parameters [dict create]
    foreach argument $arguments {
        if {![regexp {^\+(\w+)=(.*)$} $argument -> name value]} {
            error "argument \"$argument\" is not +name=value"
        }
        if {![regexp $number $value]} {
            error "+$name=$value is not a number"
        }
        if {$name in $integer_names && ![regexp {^[0-9]+$} $value]} {
            error "+$name=$value is not a whole number"
        }
        if {$name in {sample_noise_uv cycle1_noise_uv residue_noise_uv}} {
            set name [string map {_uv _rms} $name]
            set value [expr {$value * 1e-6}]
        } elseif {$name ni $model_names && $name ni $tone_names} {
            error "+$name is no parameter of the model or the tone bench"
        }
        if {[dict exists $parameters $name]} {
            error "+$name is given twice"
        }
        if {$name in {sample_noise_rms cycle1_noise_rms residue_noise_rms} && $value < 0} {
            error "+$name is negative"
        }
        dict set parameters $name $value
    }
    foreach name {sample_noise_rms residue_noise_rms} {
        if {![dict exists $parameters $name]} {
            error "no [string map {_noise_rms {}} $name] noise given, as +$name or +[string map {_rms _uv} $name]"
        }
    }
    return $parameters
}

# Compiles the model and the sequencer with one bench of benches/ and runs it with the
# parameters as plusargs, returning what it printed
proc model_sndr::run_model {bench image codes parameters} {
    global root
    set sources [list [file join $root rtl sequencer.sv] [file join $root rtl adc_model.sv] \
        [file join $root benches $bench.sv]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    set arguments [list +codes=$codes]
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "$bench failed: $output"
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $output line]} {
        error "$bench failed: $line"
    }
    if {![file exists $codes]} {
        error "$bench wrote no codes"
    }
    return $output
}

# Converts the tone in folder and returns the figures of spectrum::analyse
proc model_sndr::measure {parameters folder} {
    file mkdir $folder
    set codes [file join $folder tone_codes.txt]
    file delete -force $codes
    run_model model_tone [file join $folder model_tone.vvp] $codes $parameters

    set points 4096
    if {[dict exists $parameters points]} {
        set points [dict get $parameters points]
    }
    set values [spectrum::read_codes $codes]
    if {[llength $values] != $points} {
        error "the tone bench wrote [llength $values] codes, expected $points"
    }
    set result [spectrum::analyse $values]
    spectrum::write_spectrum $result [file join $folder tone_spectrum.txt]
    return $result
}

proc model_sndr::main {arguments} {
    global root
    if {[lindex $arguments 0] eq "-folder"} {
        if {[llength $arguments] < 2} {
            puts stderr "model_sndr: -folder needs a folder"
            exit 1
        }
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file join $::env(SIGNOFF_DIR) model_sndr]
    } else {
        set folder [file join $root build model_sndr]
    }
    if {[catch {measure [parameters $arguments] $folder} result]} {
        puts stderr "model_sndr: $result"
        exit 1
    }
    puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
    puts [format "sfdr_db = %.2f" [dict get $result sfdr_db]]
    puts [format "enob_bits = %.3f" [dict get $result enob_bits]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    model_sndr::main $argv
}
