# Eight DC inputs on transistors and on the real-number model at one corner
#
# The transistor conversion runs in the background while the block simulations give the
# model its parameters. The model then converts the same inputs and a tone near fs/10
# with the noise that .noise of the bit block gives.

set root [pwd]
source [file join $root scripts endpoint.tcl]
source [file join $root benches model_sndr.tcl]

namespace eval converter {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable tclk 833.333e-9
    variable boltzmann 1.380649e-23
    variable jobs {}
}

# A failure ends the run, and any simulation still in the background with it
proc converter::fail {message} {
    variable jobs
    foreach channel $jobs {
        catch {exec kill {*}[pid $channel]}
    }
    puts stderr "adc_dc: $message"
    exit 1
}

proc converter::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc converter::read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc converter::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice set-up of the kit, one thread a run
proc converter::write_spiceinit {folder} {
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi [file join $osdi $name.osdi]\n"
    }
    write_file [file join $folder .spiceinit] $text
}

# A deck of benches/ with the corner's header and cells in place of its title line
proc converter::deck_text {bench title} {
    global root
    set text [read_file [file join $root benches $bench.sp]]
    set body [join [lrange [split $text \n] 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    return "$title\n.include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n$body"
}

# Starts one deck in its own folder and returns the job
proc converter::start {name deck} {
    variable jobs
    set folder [file join [environment SIGNOFF_DIR] $name]
    file mkdir $folder
    write_spiceinit $folder
    write_file [file join $folder run.sp] $deck
    set ::env(SPICE_USERINIT_DIR) $folder
    set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp >run.log 2>&1}" r]
    lappend jobs $channel
    return [dict create name $name folder $folder channel $channel]
}

# Waits for a job and returns its figures
proc converter::finish {job {expected {}}} {
    variable number
    variable jobs
    set name [dict get $job name]
    set channel [dict get $job channel]
    set log [file join [dict get $job folder] run.log]
    set status [catch {close $channel} message]
    set jobs [lsearch -all -inline -not -exact $jobs $channel]
    if {$status} {
        fail "ngspice failed on $name ($message); see $log"
    }
    set text [read_file $log]
    if {[regexp -line {^.*(Error|failed!|interrupted).*$} $text line]} {
        fail "$name: $line; see $log"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp "^(\\w+) = ($number)\$" [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $figures $key]} {
            fail "$name printed no $key; see $log"
        }
    }
    return $figures
}

proc converter::simulate {name deck {expected {}}} {
    return [finish [start $name $deck] $expected]
}

# Comparator thresholds: after one period in power-down the residue climbs in 0.2 mV steps,
# one a strobe, through each threshold. A threshold is taken halfway into the step that
# first flips its comparator.
proc converter::threshold_deck {} {
    variable tclk
    set steps 51
    set levels {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {0.095 + 0.0002 * $k}]
    }
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {-0.095 - 0.0002 * $k}]
    }

    # level k is at the comparators through period k + 1, from 100 ns after its rising edge
    foreach side {p n} sign {1 -1} {
        set points "0 [format %.5f [expr {0.6 + $sign * [lindex $levels 0] / 2}]]"
        for {set k 1} {$k < [llength $levels]} {incr k} {
            set time [expr {$k * $tclk + $tclk + 100e-9}]
            set before [expr {0.6 + $sign * [lindex $levels [expr {$k - 1}]] / 2}]
            set after [expr {0.6 + $sign * [lindex $levels $k] / 2}]
            append points [format " %.6e %.5f %.6e %.5f" [expr {$time - 1e-9}] $before $time $after]
        }
        set pwl($side) $points
    }
    set stop [expr {([llength $levels] + 1) * $tclk + 10e-9}]
    set negative_from [expr {($steps + 1) * $tclk}]

    return [string map [list @P@ $pwl(p) @N@ $pwl(n) @STOP@ $stop @FROM@ $negative_from \
        @TCLK@ $tclk] {
.param tclk=@TCLK@
vavdd avdd 0 {vdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vpd pd_drive 0 pwl(0 {dvdd} {tclk-11n} {dvdd} {tclk-9n} 0)
rpd pd_drive pd 100

* strobe as the clock generator gives it, from 2.3 ns after a falling edge to 1.8 ns after
* the next rising one
vstrobe strobe_drive 0 pulse(0 {dvdd} {1.5*tclk+2.175n} 0.25n 0.25n {tclk/2-0.75n} {tclk})
rstrobe strobe_drive strobe 1k

* OTA outputs around 0.6 V, 100 Ohm a side
voutp outp_drive 0 pwl(@P@)
voutn outn_drive 0 pwl(@N@)
routp outp_drive outp 100
routn outn_drive outn 100

xladder avdd 0 pd vrefp vrefn tap_hi tap_lo ladder
xcmphi avdd 0 pd strobe outp outn tap_hi tap_lo cmp_hi comparator
xcmplo avdd 0 pd strobe outn outp tap_hi tap_lo cmp_lo comparator
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.save v(cmp_hi) v(cmp_lo) v(outp_drive) v(outn_drive) v(avdd)

.control
tran 0.5n @STOP@ 0 10n
let residue = v(outp_drive) - v(outn_drive)
meas tran vhigh find v(avdd) at=@TCLK@
let half = vhigh/2
meas tran thi when v(cmp_hi)=$&half rise=1
meas tran tlo when v(cmp_lo)=$&half rise=1 from=@FROM@

* a decision shows a few ns after its strobe, while its level still stands
let at_hi = thi - 10n
let at_lo = tlo - 10n
meas tran rhi find residue at=$&at_hi
meas tran rlo find residue at=$&at_lo
let threshold_hi = 1000*(rhi - 0.0001)
let threshold_lo = 1000*(rlo + 0.0001)
echo "threshold_hi_mv = $&threshold_hi"
echo "threshold_lo_mv = $&threshold_lo"
.endc

.end
}]
}

# One capacitor of a pair, for the kT/C of the sample
proc converter::capacitor_deck {} {
    return {
vtest top 0 dc 0 ac 1
xunit top 0 cap_cmim w=23u l=23u

.control
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vtest)))/(2*pi*1meg)
let c_unit_ff = 1e15*c_unit
echo "c_unit_ff = $&c_unit_ff"
.endc

.end
}
}

# The model on the eight inputs of benches/model_dc.sv, codes to a file as "vin code" lines
proc converter::convert {parameters codes} {
    set folder [file join [environment SIGNOFF_DIR] model]
    file mkdir $folder
    file delete -force $codes
    if {[catch {model_sndr::run_model model_dc [file join $folder model.vvp] $codes $parameters} message]} {
        fail $message
    }
}

proc converter::print {name value} {
    if {[string is double -strict $value] && ![string is integer -strict $value]} {
        set value [format %.6g $value]
    }
    puts "$name = $value"
}

# Code of an ideal converter with the same digit correction, which rounds to the nearest code
proc converter::ideal_code {vin} {
    set code [expr {int(floor(512.5 + 1280.0 * $vin))}]
    return [expr {min(max($code, 0), 1023)}]
}

proc converter::main {} {
    variable boltzmann
    set work [environment SIGNOFF_DIR]
    set inputs {-0.375 -0.1015 -0.0985 -0.0305 0.0985 0.1015 0.2535 0.375}

    # The transistor conversions are the long runs, so they start first, four inputs each
    set conversions {}
    foreach half {lower upper} group [list [lrange $inputs 0 3] [lrange $inputs 4 7]] {
        set deck [deck_text adc_dc "* DC inputs $group on transistors"]
        set line ".param in1=[lindex $group 0] in2=[lindex $group 1] in3=[lindex $group 2] in4=[lindex $group 3]"
        set count [regsub -line {^\.param in1=.*$} $deck $line deck]
        if {$count != 1} {
            fail "benches/adc_dc.sp has no single .param line of inputs"
        }
        lappend conversions [start adc_dc_$half $deck]
    }

    # Block simulations
    set block [simulate bitblock_dc [deck_text bitblock_dc "* bit block slopes and offsets"] \
        {gain_cycle1 cycle1_output_zero_mv slope_pair_a offset_pair_a_mv slope_pair_b offset_pair_b_mv}]
    set thresholds [simulate thresholds "* comparator thresholds\n.include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n[threshold_deck]" \
        {threshold_hi_mv threshold_lo_mv}]
    set capacitor [simulate capacitor "* pair capacitor\n.include [environment SIGNOFF_HEADER]\n[capacitor_deck]" \
        {c_unit_ff}]
    set noise [simulate bitblock_noise [deck_text bitblock_noise "* bit block noise"] \
        {residue_noise_uv cycle1_noise_uv sample_noise_uv}]

    # kT/C of a pair, two capacitors a side, as a differential input noise
    set temperature [expr {[environment SIGNOFF_TEMP] + 273.15}]
    set c_unit [expr {[dict get $capacitor c_unit_ff] * 1e-15}]
    set sample_noise [expr {sqrt($boltzmann * $temperature / $c_unit)}]

    set parameters [dict create \
        vref 0.4 \
        gain1 [dict get $block gain_cycle1] \
        offset1 [expr {[dict get $block cycle1_output_zero_mv] / 1000.0}] \
        slope_a [dict get $block slope_pair_a] \
        offset_a [expr {[dict get $block offset_pair_a_mv] / 1000.0}] \
        slope_b [dict get $block slope_pair_b] \
        offset_b [expr {[dict get $block offset_pair_b_mv] / 1000.0}] \
        threshold_hi [expr {[dict get $thresholds threshold_hi_mv] / 1000.0}] \
        threshold_lo [expr {[dict get $thresholds threshold_lo_mv] / 1000.0}] \
        sample_noise_rms $sample_noise \
        seed 1]
    dict for {name value} $parameters {
        print model_$name $value
    }
    print c_unit_ff [dict get $capacitor c_unit_ff]

    # The model on the same eight inputs
    set model_codes [file join $work model_codes.txt]
    convert $parameters $model_codes

    # Tone near fs/10. Cycle 1 and every gain-2 cycle carry the OTA's output noise and the
    # kT/C of the pair that samples their output, all estimates from .noise.
    set sample [dict get $noise sample_noise_uv]
    set tone $parameters
    dict set tone sample_noise_rms [expr {1e-6 * $sample}]
    dict set tone cycle1_noise_rms [expr {1e-6 * hypot([dict get $noise cycle1_noise_uv], $sample)}]
    dict set tone residue_noise_rms [expr {1e-6 * hypot([dict get $noise residue_noise_uv], $sample)}]
    foreach name {sample_noise_rms cycle1_noise_rms residue_noise_rms} {
        print tone_$name [dict get $tone $name]
    }
    if {[catch {model_sndr::measure $tone [file join $work tone]} tone_result]} {
        fail "tone: $tone_result"
    }

    # Transistor codes
    set transistor_inputs {}
    foreach job $conversions {
        finish $job {code_1 code_2 code_3 code_4}
    }
    if {[catch {
        set model_inputs [endpoint::read_codes $model_codes]
        foreach job $conversions {
            lappend transistor_inputs {*}[endpoint::read_codes [file join [dict get $job folder] codes.txt]]
        }
        set model_result [endpoint::analyse $model_inputs]
        set transistor_result [endpoint::analyse $transistor_inputs]
        set agreement [endpoint::agreement $model_inputs $transistor_inputs]
    } message]} {
        fail $message
    }
    if {[llength $model_inputs] != [llength $inputs] || [llength $transistor_inputs] != [llength $inputs]} {
        fail "expected [llength $inputs] codes from each run"
    }

    set table [format "%-9s %7s %11s %6s\n" input ideal transistors model]
    foreach model_input $model_inputs transistor_input $transistor_inputs vin $inputs \
            transistor_error [dict get $transistor_result errors] index {1 2 3 4 5 6 7 8} {
        if {[lindex $model_input 0] != $vin || [lindex $transistor_input 0] != $vin} {
            fail "the two runs converted other inputs than $inputs"
        }
        print code_$index [lindex $transistor_input 1]
        print model_code_$index [lindex $model_input 1]
        print error_lsb_$index [endpoint::format_lsb $transistor_error]
        append table [format "%-9s %7d %11d %6d\n" $vin [ideal_code $vin] \
            [lindex $transistor_input 1] [lindex $model_input 1]]
    }
    write_file [file join $work codes_side_by_side.txt] $table
    print end_code_low [dict get $transistor_result end_code_low]
    print end_code_high [dict get $transistor_result end_code_high]
    print worst_error_lsb [endpoint::format_lsb [dict get $transistor_result worst]]
    print model_worst_error_lsb [endpoint::format_lsb [dict get $model_result worst]]
    print model_error_lsb [endpoint::format_lsb $agreement]
    print sndr_db [format %.2f [dict get $tone_result sndr_db]]
    print sfdr_db [format %.2f [dict get $tone_result sfdr_db]]
    print enob_bits [format %.3f [dict get $tone_result enob_bits]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    converter::main
}
