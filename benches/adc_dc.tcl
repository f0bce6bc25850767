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

    # ngspice lowercases the sim_args of a .model line, so the sequencer image is copied into
    # the run folder and named there without the project's path, which may hold capitals.
    global root
    set image [file join $root build sequencer.vvp]
    if {[string first $image $deck] >= 0} {
        file copy -force $image [file join $folder sequencer.vvp]
        set deck [string map [list $image ./sequencer.vvp] $deck]
    }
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

# Comparator thresholds: after one period in power-down the residue climbs by one step a
# strobe, from first_hi upwards and then from first_lo downwards, through each threshold. A
# threshold is taken halfway into the step that first flips its comparator.
proc converter::threshold_deck {common_mode first_hi first_lo step} {
    variable tclk
    set steps 51
    set levels {}
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {$first_hi + $step * $k}]
    }
    for {set k 0} {$k < $steps} {incr k} {
        lappend levels [expr {$first_lo - $step * $k}]
    }

    # level k is at the comparators through period k + 1, from 100 ns after its rising edge
    foreach side {p n} sign {1 -1} {
        set points "0 [format %.5f [expr {$common_mode + $sign * [lindex $levels 0] / 2}]]"
        for {set k 1} {$k < [llength $levels]} {incr k} {
            set time [expr {$k * $tclk + $tclk + 100e-9}]
            set before [expr {$common_mode + $sign * [lindex $levels [expr {$k - 1}]] / 2}]
            set after [expr {$common_mode + $sign * [lindex $levels $k] / 2}]
            append points [format " %.6e %.6f %.6e %.6f" [expr {$time - 1e-9}] $before $time $after]
        }
        set pwl($side) $points
    }
    set stop [expr {([llength $levels] + 1) * $tclk + 10e-9}]
    set negative_from [expr {($steps + 1) * $tclk}]

    return [string map [list @P@ $pwl(p) @N@ $pwl(n) @STOP@ $stop @FROM@ $negative_from \
        @TCLK@ $tclk @HALF_STEP@ [expr {$step / 2}]] {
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

* OTA outputs around their common mode, 100 Ohm a side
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
let threshold_hi = 1000*(rhi - @HALF_STEP@)
let threshold_lo = 1000*(rlo + @HALF_STEP@)
echo "threshold_hi_mv = $&threshold_hi"
echo "threshold_lo_mv = $&threshold_lo"
.endc

.end
}]
}

proc converter::threshold_text {name common_mode first_hi first_lo step} {
    return "* comparator thresholds, $name\n.include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n[threshold_deck $common_mode $first_hi $first_lo $step]"
}

# Both thresholds at one common mode, first in 2.5 mV steps from 10 mV and then in 0.2 mV
# steps from 2.5 mV inside the first result
proc converter::thresholds {name common_mode} {
    set coarse [simulate ${name}_coarse [threshold_text "$name, coarse" $common_mode 0.01 -0.01 0.0025] \
        {threshold_hi_mv threshold_lo_mv}]
    set first_hi [expr {[dict get $coarse threshold_hi_mv] / 1000.0 - 0.0025}]
    set first_lo [expr {[dict get $coarse threshold_lo_mv] / 1000.0 + 0.0025}]
    return [simulate $name [threshold_text $name $common_mode $first_hi $first_lo 0.0002] \
        {threshold_hi_mv threshold_lo_mv}]
}

# Delay from CLK at the core to the sequencer lines at the core, in the converter deck's own
# sequencer model, bridges and buffers, from READY into the first cycle 2
proc converter::line_delay_deck {} {
    global root
    set converter [read_file [file join $root benches adc_dc.sp]]
    set sources [regexp -all -inline -line {^\.(?:include|model sequencer_model) .*$} $converter]
    if {[llength $sources] != 3} {
        fail "benches/adc_dc.sp no longer has two .include lines and the sequencer model"
    }
    return "[string map [list {$ROOT} $root] [join $sources \n]]\n[string trimleft {
.param tclk=833.333n t0=100n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6
vinp vinp 0 0.6
vinn vinn 0 0.6

vclk clk_src 0 pulse(0 {dvdd} {t0-1n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {dvdd} {t0+2*tclk-11n} {dvdd} {t0+2*tclk-9n} 0)
rpd pd_src pd 100

xdut avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready demica

.save v(clk) v(xdut.run) v(xdut.smp) v(xdut.xfer) v(xdut.sel_a) v(dvdd)

.control
option reltol=1e-3
tran 0.5n 7.6u 0 10n
meas tran vhigh find v(dvdd) at=1u
let half = vhigh/2

* READY's edge raises run and smp, the next starts cycle 1 and the one after cycle 2
foreach edge 6 7 8
  let from = 100n + ($edge - 0.5)*833.333n
  meas tran clock_$edge when v(clk)=$&half rise=1 from=$&from
end
meas tran run_rise when v(xdut.run)=$&half rise=1 from=4.7u
meas tran smp_rise when v(xdut.smp)=$&half rise=1 from=4.7u
meas tran smp_fall when v(xdut.smp)=$&half fall=1 from=5.5u
meas tran xfer_rise when v(xdut.xfer)=$&half rise=1 from=5.5u
meas tran sel_rise when v(xdut.sel_a)=$&half rise=1 from=5.5u
meas tran xfer_fall when v(xdut.xfer)=$&half fall=1 from=6.4u
meas tran sel_fall when v(xdut.sel_a)=$&half fall=1 from=6.4u
let delays = vector(7)
let delays[0] = run_rise - clock_6
let delays[1] = smp_rise - clock_6
let delays[2] = smp_fall - clock_7
let delays[3] = xfer_rise - clock_7
let delays[4] = sel_rise - clock_7
let delays[5] = xfer_fall - clock_8
let delays[6] = sel_fall - clock_8
let line_delay_ns = 1e9*mean(delays)
let line_delay_min_ns = 1e9*vecmin(delays)
let line_delay_max_ns = 1e9*vecmax(delays)
echo "line_delay_ns = $&line_delay_ns"
echo "line_delay_min_ns = $&line_delay_min_ns"
echo "line_delay_max_ns = $&line_delay_max_ns"
.endc

.end
}]"
}

# The bit block with the sequencer lines at the converter's delay
proc converter::steps_text {line_delay} {
    set text [deck_text bitblock_steps "* bit block slopes, offsets and sub-DAC steps"]
    set line ".param tclk=833.333n t0=100n line_delay=[format %.4f [expr {1e9 * $line_delay}]]n"
    if {[regsub -line {^\.param tclk=.* line_delay=.*$} $text $line text] != 1} {
        fail "benches/bitblock_steps.sp has no single .param line with line_delay"
    }
    return $text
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

# Code of an ideal core, where S is the integer nearest to 2560 Vin and halving rounds down
proc converter::ideal_code {vin} {
    set code [expr {int(floor(512.25 + 1280.0 * $vin))}]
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

    # Block simulations. The bit block takes its lines at the converter's delay from CLK,
    # since that delay moves its gains and sub-DAC steps by some 0.2 %, and the thresholds
    # are taken at the OTA's output common mode, which moves them by 30 mV and more.
    set lines [simulate line_delay "* sequencer line delay\n.include [environment SIGNOFF_HEADER]\n.include [environment SIGNOFF_NETLIST]\n[line_delay_deck]" \
        {line_delay_ns}]
    set block [simulate bitblock_steps [steps_text [expr {[dict get $lines line_delay_ns] * 1e-9}]] \
        {gain_cycle1 cycle1_output_zero_mv slope_pair_a offset_pair_a_mv slope_pair_b offset_pair_b_mv
        dac_up_a dac_down_a dac_up_b dac_down_b output_common_mode_mv}]
    set thresholds [thresholds thresholds [expr {[dict get $block output_common_mode_mv] / 1000.0}]]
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
        dac_up_a [dict get $block dac_up_a] \
        dac_down_a [dict get $block dac_down_a] \
        dac_up_b [dict get $block dac_up_b] \
        dac_down_b [dict get $block dac_down_b] \
        threshold_hi [expr {[dict get $thresholds threshold_hi_mv] / 1000.0}] \
        threshold_lo [expr {[dict get $thresholds threshold_lo_mv] / 1000.0}] \
        sample_noise_rms $sample_noise \
        seed 1]
    dict for {name value} $parameters {
        print model_$name $value
    }
    print c_unit_ff [dict get $capacitor c_unit_ff]
    print line_delay_ns [dict get $lines line_delay_ns]
    print output_common_mode_mv [dict get $block output_common_mode_mv]

    # The model on the same eight inputs. The one held to the transistors has no sample noise,
    # as the transient has none, since one noise draw near a code edge moves the endpoint line.
    # The same comparison with the kT/C of the sample (seed 1) is printed beside it.
    set quiet $parameters
    dict set quiet sample_noise_rms 0
    set model_codes [file join $work model_codes.txt]
    convert $quiet $model_codes
    set noisy_codes [file join $work model_noise_codes.txt]
    convert $parameters $noisy_codes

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
        set noisy_inputs [endpoint::read_codes $noisy_codes]
        foreach job $conversions {
            lappend transistor_inputs {*}[endpoint::read_codes [file join [dict get $job folder] codes.txt]]
        }
        set model_result [endpoint::analyse $model_inputs]
        set transistor_result [endpoint::analyse $transistor_inputs]
        set agreement [endpoint::agreement $model_inputs $transistor_inputs]
        set noisy_agreement [endpoint::agreement $noisy_inputs $transistor_inputs]
    } message]} {
        fail $message
    }
    if {[llength $model_inputs] != [llength $inputs] || [llength $noisy_inputs] != [llength $inputs]
            || [llength $transistor_inputs] != [llength $inputs]} {
        fail "expected [llength $inputs] codes from each run"
    }

    set table [format "%-9s %7s %11s %6s %12s\n" input ideal transistors model "model_noise"]
    foreach model_input $model_inputs noisy_input $noisy_inputs transistor_input $transistor_inputs \
            vin $inputs transistor_error [dict get $transistor_result errors] index {1 2 3 4 5 6 7 8} {
        if {[lindex $model_input 0] != $vin || [lindex $noisy_input 0] != $vin
                || [lindex $transistor_input 0] != $vin} {
            fail "the runs converted other inputs than $inputs"
        }
        print code_$index [lindex $transistor_input 1]
        print model_code_$index [lindex $model_input 1]
        print model_noise_code_$index [lindex $noisy_input 1]
        print error_lsb_$index [endpoint::format_lsb $transistor_error]
        append table [format "%-9s %7d %11d %6d %12d\n" $vin [ideal_code $vin] \
            [lindex $transistor_input 1] [lindex $model_input 1] [lindex $noisy_input 1]]
    }
    write_file [file join $work codes_side_by_side.txt] $table
    print end_code_low [dict get $transistor_result end_code_low]
    print end_code_high [dict get $transistor_result end_code_high]
    print worst_error_lsb [endpoint::format_lsb [dict get $transistor_result worst]]
    print model_worst_error_lsb [endpoint::format_lsb [dict get $model_result worst]]
    print model_error_lsb [endpoint::format_lsb $agreement]
    print model_noise_error_lsb [endpoint::format_lsb $noisy_agreement]
    print sndr_db [format %.2f [dict get $tone_result sndr_db]]
    print sfdr_db [format %.2f [dict get $tone_result sfdr_db]]
    print enob_bits [format %.3f [dict get $tone_result enob_bits]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    converter::main
}
