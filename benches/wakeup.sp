DEMICA wake-up, first conversion and active power at one corner
* The supplies ramp with PD high, the clock starts, and PD falls 10 ns before a rising edge.
* The first conversion is compared with the second of the same input, and active power is
* taken over the second conversion.

.include "$ROOT/spice/adc_analog.spice"
.include "$ROOT/spice/demica.spice"
.model sequencer_model d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/sequencer.vvp"]

.param tclk=833.333n t0=2.5u tpd={t0+2*tclk-10n}

* supplies ramp from 0.2 to 2.2 us, PD follows DVDD until it is released
vavdd avdd 0 pwl(0 0 0.2u 0 2.2u {vdd})
vdvdd dvdd 0 pwl(0 0 0.2u 0 2.2u {dvdd})
vrefp vrefp 0 pwl(0 0 0.2u 0 2.2u 0.8)
vrefn vrefn 0 pwl(0 0 0.2u 0 2.2u 0.4)
vcm vcm 0 pwl(0 0 0.2u 0 2.2u 0.6)
vpd pd_src 0 pwl(0 0 0.2u 0 2.2u {dvdd} {tpd-1n} {dvdd} {tpd+1n} 0)
rpd pd_src pd 100

* clock from 2.5 us through 100 Ohm with 2 ns edges
vclk clk_src 0 pulse(0 {dvdd} {t0-1n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 100

* 0.2535 V differential, 1 kOhm a side
vinp vinp_src 0 pwl(0 0 0.2u 0 2.2u 0.726750)
vinn vinn_src 0 pwl(0 0 0.2u 0 2.2u 0.473250)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xdut avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready demica

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(ready) v(avdd) v(dvdd) v(pd) v(xdut.cmp_hi) v(xdut.cmp_lo)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xbit.ota_inp) v(xdut.xcore.xbit.ota_inn)
+ i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vcm)

.control
* A relative tolerance of 1e-3 and a 10 ns step limit gave the same READY and first-code
* times within 0.1 ns, the same codes and the same power within 0.01% as 1e-4 and 2 ns at
* each corner, in half the time.
option reltol=1e-3
tran 0.5n 28u 0 10n
* the waveform for the datasheet plot, from PD release to the second code
wrdata wakeup_wave.txt v(pd) v(ready) v(done) v(xdut.xcore.outp) v(xdut.xcore.outn)
let tc = 833.333n
let t0 = 2.5u
let tpd = t0 + 2*tc - 10n
meas tran vhigh find v(dvdd) at=3u
let half = vhigh/2

* comparator flags in power-down and up to the first strobe
meas tran cmp_hi_pd_max max v(xdut.cmp_hi) from=2.2u to=$&tpd
meas tran cmp_lo_pd_max max v(xdut.cmp_lo) from=2.2u to=$&tpd
let tstrobe = t0 + 2*tc + tc/2
meas tran cmp_hi_release_max max v(xdut.cmp_hi) from=$&tpd to=$&tstrobe
meas tran cmp_lo_release_max max v(xdut.cmp_lo) from=$&tpd to=$&tstrobe
let flags_high = (cmp_hi_pd_max gt half) + (cmp_lo_pd_max gt half) + (cmp_hi_release_max gt half) + (cmp_lo_release_max gt half)
echo "cmp_hi_pd_max_v = $&cmp_hi_pd_max"
echo "cmp_lo_pd_max_v = $&cmp_lo_pd_max"
echo "cmp_flags_high_in_pd = $&flags_high"

* READY and the first code
meas tran tready when v(ready)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
let ready_us = 1e6*(tready - tpd)
let first_code_us = 1e6*(tdone - tpd)
echo "ready_us = $&ready_us"
echo "first_code_us = $&first_code_us"

* OTA common modes at run and at each falling edge of the first conversion
meas tran outp_run find v(xdut.xcore.outp) at=$&tready
meas tran outn_run find v(xdut.xcore.outn) at=$&tready
meas tran inp_run find v(xdut.xcore.xbit.ota_inp) at=$&tready
meas tran inn_run find v(xdut.xcore.xbit.ota_inn) at=$&tready
let out_cm = (outp_run + outn_run)/2
let in_cm = (inp_run + inn_run)/2
echo "ota_out_cm_run_v = $&out_cm"
echo "ota_in_cm_run_v = $&in_cm"
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11
  let tfall = t0 + (6 + $cycle)*tc + tc/2
  meas tran outp_fall find v(xdut.xcore.outp) at=$&tfall
  meas tran outn_fall find v(xdut.xcore.outn) at=$&tfall
  meas tran inp_fall find v(xdut.xcore.xbit.ota_inp) at=$&tfall
  meas tran inn_fall find v(xdut.xcore.xbit.ota_inn) at=$&tfall
  let out_cm = (outp_fall + outn_fall)/2
  let in_cm = (inp_fall + inn_fall)/2
  let out_diff = outp_fall - outn_fall
  echo "ota_out_cm_v_cycle$cycle = $&out_cm"
  echo "ota_in_cm_v_cycle$cycle = $&in_cm"
  echo "ota_out_diff_v_cycle$cycle = $&out_diff"
end

* codes of conversions 1 and 2, read in the middle of each DONE pulse. At each corner the
* third conversion gave the same code as the second and its power was within 0.003 uW.
foreach conversion 1 2
  let tread = t0 + (6 + 12*$conversion)*tc + tc/2
  meas tran vdone find v(done) at=$&tread
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran vbit find v(code$bit) at=$&tread
    let code = code + weight*(vbit gt half)
    let weight = 2*weight
  end
  let code_$conversion = code
  let done_$conversion = vdone gt half
  echo "code_$conversion = $&code"
end
let dones = done_1 + done_2
echo "done_pulses_read = $&dones"
let first_code_error_lsb = abs(code_1 - code_2)
if dones eq 2
  echo "first_code_error_lsb = $&first_code_error_lsb"
else
  echo "no first_code_error_lsb: a DONE pulse is missing where a code was read"
end

* active power over the second conversion, references included
let tstart = t0 + 18*tc
let tend = t0 + 30*tc
meas tran iavdd avg i(vavdd) from=$&tstart to=$&tend
meas tran idvdd avg i(vdvdd) from=$&tstart to=$&tend
meas tran ivrefp avg i(vrefp) from=$&tstart to=$&tend
meas tran ivrefn avg i(vrefn) from=$&tstart to=$&tend
meas tran ivcm avg i(vcm) from=$&tstart to=$&tend
meas tran vavdd_v find v(avdd) at=$&tend
let avdd_uw = -1e6*iavdd*vavdd_v
let dvdd_uw = -1e6*idvdd*vhigh
let ref_uw = -1e6*(ivrefp*0.8 + ivrefn*0.4 + ivcm*0.6)
let active_power_uw = avdd_uw + dvdd_uw + ref_uw
echo "avdd_power_uw = $&avdd_uw"
echo "dvdd_power_uw = $&dvdd_uw"
echo "reference_power_uw = $&ref_uw"
echo "active_power_uw = $&active_power_uw"
.endc

.end
