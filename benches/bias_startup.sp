Bias start-up after PD falls and after a supply ramp, loaded by the OTA

* supplies ramp in 10 us with PD high, PD falls at 12 us, rises at 20 us and falls again at 22 us
Vavdd avdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 10u {dvdd})
Vpd pd_source 0 PWL(0 0 10u {dvdd} 12u {dvdd} 12.002u 0 20u 0 20.002u {dvdd} 22u {dvdd} 22.002u 0)
Rpd pd_source pd 100
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 100

* reference current taken at the bias cell's own supply pin, with the estimated loads of the
* bias wires as spice/adc_analog.spice has them
Vmeter avdd avdd_bias 0
XB avdd_bias 0 pd vbn vbp bias
XO avdd 0 pd vbn vbp vcm 0 dvdd 0 dvdd vcm vcm out_p out_n ota
XCWN vbn 0 cparasitic C=10f
XCWP vbp avdd cparasitic C=10f

* the same with PD low while the supplies ramp
Vmeter2 avdd avdd_bias2 0
Rpd2 0 pd_low 100
XB2 avdd_bias2 0 pd_low vbn2 vbp2 bias
XO2 avdd 0 pd_low vbn2 vbp2 vcm 0 dvdd 0 dvdd vcm vcm out2_p out2_n ota
XCWN2 vbn2 0 cparasitic C=10f
XCWP2 vbp2 avdd cparasitic C=10f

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
