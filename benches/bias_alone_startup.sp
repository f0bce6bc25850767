Bias start-up after PD falls and after a supply ramp, the bias alone
* The locked bias_startup bench loads the bias with the OTA. Here kit MOS of the same sizes
* stand for every gate on vbn and vbp in the converter, all of them the OTA's, so that only the
* drawn bias is simulated.

* bias_loads: OTA gates on vbn (XMT, XMSP, XMSN, XMBP1) and vbp (XMTP, XMTN, XMBN1, XMLP,
* XMLN, XMRP), none a diode, with the drains at the far rail so that each channel conducts
.subckt bias_loads avdd vss vbn vbp
xtail avdd vbn vss vss sg13_lv_nmos w=20u l=2u ng=10
xsink_p avdd vbn vss vss sg13_lv_nmos w=10u l=2u ng=5
xsink_n avdd vbn vss vss sg13_lv_nmos w=10u l=2u ng=5
xcascode_bias_p avdd vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
xfold_p vss vbp avdd avdd sg13_lv_pmos w=14.4u l=1u ng=4
xfold_n vss vbp avdd avdd sg13_lv_pmos w=14.4u l=1u ng=4
xcascode_bias_n vss vbp avdd avdd sg13_lv_pmos w=3.6u l=1u ng=1
xload_p vss vbp avdd avdd sg13_lv_pmos w=79.2u l=1u ng=22
xload_n vss vbp avdd avdd sg13_lv_pmos w=79.2u l=1u ng=22
xcm_reference vss vbp avdd avdd sg13_lv_pmos w=3.6u l=1u ng=1

* estimated wiring of the bias lines, as in the analog core's SPICE level
xwire_vbn vbn vss cparasitic C=10f
xwire_vbp vbp avdd cparasitic C=10f
.ends

* supplies ramp in 10 us with PD high, PD falls at 12 us, rises at 20 us and falls again at 22 us
Vavdd avdd 0 PWL(0 0 10u {vdd})
Vpd pd_source 0 PWL(0 0 10u {vdd} 12u {vdd} 12.002u 0 20u 0 20.002u {vdd} 22u {vdd} 22.002u 0)
Rpd pd_source pd 100

* reference current taken at the bias cell's own supply pin
Vmeter avdd avdd_bias 0
XB avdd_bias 0 pd vbn vbp bias
XL avdd 0 vbn vbp bias_loads

* the same with PD low while the supplies ramp
Vmeter2 avdd avdd_bias2 0
Rpd2 0 pd_low 100
XB2 avdd_bias2 0 pd_low vbn2 vbp2 bias
XL2 avdd 0 vbn2 vbp2 bias_loads

.control
set num_threads=1
save i(vmeter) i(vmeter2) vbn vbp
tran 2n 30u 0 5n
let iref = i(vmeter)
let iref2 = i(vmeter2)
meas tran final_ramp avg iref from=18u to=19.5u
meas tran final_toggle avg iref from=28u to=29.5u
meas tran final_low avg iref2 from=18u to=19.5u
let err_ramp = abs(iref - final_ramp) / final_ramp
let err_toggle = abs(iref - final_toggle) / final_toggle
let err_low = abs(iref2 - final_low) / final_low
meas tran settle_ramp when err_ramp=0.01 cross=last from=12u to=19.5u
meas tran settle_toggle when err_toggle=0.01 cross=last from=22u to=29.5u
meas tran settle_low when err_low=0.01 cross=last from=1u to=19.5u
let after_ramp = (settle_ramp - 12.001u) * 1e6
let after_toggle = (settle_toggle - 22.001u) * 1e6
let after_low = (settle_low - 10u) * 1e6
let worst = after_ramp
if after_toggle > after_ramp
  let worst = after_toggle
end
let iref_ua = final_toggle * 1e6
echo "startup_after_ramp_us = $&after_ramp"
echo "startup_after_pd_us = $&after_toggle"
echo "startup_us = $&worst"
echo "startup_ramp_pd_low_us = $&after_low"
echo "bias_current_ua = $&iref_ua"
.endc

.end
