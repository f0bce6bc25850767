DEMICA power-down currents at one corner
* PD is held high with the supplies, references, input and clock all present. Currents are
* averaged over the last 2 us of a transient, since a failed operating point would leave the
* latches undefined. The AVDD current is steady from the first microsecond at every corner.
* Every device's drain current at the end goes to branches.txt for the post script.

.include "$ROOT/spice/adc_analog.spice"
.include "$ROOT/spice/demica.spice"
.model sequencer_model d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/sequencer.vvp"]

.param tclk=833.333n t0=100n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* the clock keeps running in power-down
vclk clk_src 0 pulse(0 {dvdd} {t0-1n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 100
vpd pd_src 0 {dvdd}
rpd pd_src pd 100

* full-scale input, 1 kOhm a side
vinp vinp_src 0 0.7875
vinn vinn_src 0 0.4125
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xdut avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready demica

.save i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vcm) i(vinp) i(vinn)

.control
tran 1n 4u 0 10n
meas tran iavdd avg i(vavdd) from=2u to=4u
meas tran idvdd avg i(vdvdd) from=2u to=4u
meas tran ivrefp avg i(vrefp) from=2u to=4u
meas tran ivrefn avg i(vrefn) from=2u to=4u
meas tran ivcm avg i(vcm) from=2u to=4u
meas tran ivinp avg i(vinp) from=2u to=4u
meas tran ivinn avg i(vinn) from=2u to=4u

* a source delivering current shows a negative branch current
let avdd_ua = -1e6*iavdd
let dvdd_ua = -1e6*idvdd
let vrefp_ua = -1e6*ivrefp
let vrefn_ua = -1e6*ivrefn
let vcm_ua = -1e6*ivcm
let vinp_ua = -1e6*ivinp
let vinn_ua = -1e6*ivinn
echo "avdd_pd_ua = $&avdd_ua"
echo "dvdd_pd_ua = $&dvdd_ua"
echo "vrefp_pd_ua = $&vrefp_ua"
echo "vrefn_pd_ua = $&vrefn_ua"
echo "vcm_pd_ua = $&vcm_ua"
echo "vinp_pd_ua = $&vinp_ua"
echo "vinn_pd_ua = $&vinn_ua"

show all : ids > branches.txt
.endc

.end
