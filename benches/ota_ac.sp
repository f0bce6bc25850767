OTA loop gain in the gain-2 and cycle-1 feedback, DC gain and CMFB loop

* supplies and references
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvcm vcm_source 0 0.6
Rvcm vcm_source vcm 100
Vpd pd_source 0 0
Rpd pd_source pd 1k

* CMFB phases, 1.2 MHz, 8 ns non-overlap, ph1 high at time zero so that the
* operating point of the AC runs is the amplify state
Vph1 ph1_source 0 PULSE({dvdd} 0 404.67n 2n 2n 426.66n 833.33n)
Vph1b ph1b_source 0 PULSE(0 {dvdd} 404.67n 2n 2n 426.66n 833.33n)
Vph2 ph2_source 0 PULSE(0 {dvdd} 414.67n 2n 2n 406.66n 833.33n)
Vph2b ph2b_source 0 PULSE({dvdd} 0 414.67n 2n 2n 406.66n 833.33n)
Rph1 ph1_source ph1 100
Rph1b ph1b_source ph1_b 100
Rph2 ph2_source ph2 100
Rph2b ph2b_source ph2_b 100

* The CMFB gate node of each OTA is held at its settled level, relative to the
* output common mode, through 10 MOhm. Junction leakage at 70 C is about 1 nA
* there, which 1 GOhm would turn into a wrong operating point. For the AC runs
* the output sense is frozen by a long time constant.

* gain-2 configuration, beta about 0.45
XB1 avdd 0 pd vbn1 vbp1 bias
XO1 avdd 0 pd vbn1 vbp1 vcm ph1 ph1_b ph2 ph2_b in1p in1n out1p out1n ota
XCWN1 vbn1 0 cparasitic C=10f
XCWP1 vbp1 avdd cparasitic C=10f
Vinj1p in1p top1n dc 0 ac 0
Vinj1n in1n top1p dc 0 ac 0
Iinj1p 0 in1p dc 0 ac 0
Iinj1n 0 in1n dc 0 ac 0
XCF1P top1p out1p cap_cmim w=23u l=23u m=1
XCI1P top1p vcm cap_cmim w=23u l=23u m=1
XCF1N top1n out1n cap_cmim w=23u l=23u m=1
XCI1N top1n vcm cap_cmim w=23u l=23u m=1
* DC feedback for the top plates. With 1 GOhm, input leakage at 70 C pulled the
* input common mode away, so 10 MOhm is used, which leaves beta unchanged above 20 kHz.
RDC1P out1p top1p 10Meg
RDC1N out1n top1n 10Meg
XCT1PA out1p vcm cap_cmim w=23u l=23u m=1
XCT1PB out1p vcm cap_cmim w=23u l=23u m=1
XCT1NA out1n vcm cap_cmim w=23u l=23u m=1
XCT1NB out1n vcm cap_cmim w=23u l=23u m=1
XCL1P out1p 0 cap_cmim w=14u l=14u m=1
XCL1N out1n 0 cap_cmim w=14u l=14u m=1
Icm1p 0 out1p dc 0 ac 0
Icm1n 0 out1n dc 0 ac 0
Rsense1p out1p sense1 1k
Rsense1n out1n sense1 1k
Csense1 sense1 0 1p
Ehold1 track1 0 sense1 0 1
Vhold1 hold1 track1 dc -0.1 ac 0
Rhold1 hold1 xo1.vcmfb 10Meg

* cycle-1 configuration, both capacitors in feedback, beta about 0.9
XB2 avdd 0 pd vbn2 vbp2 bias
XO2 avdd 0 pd vbn2 vbp2 vcm ph1 ph1_b ph2 ph2_b in2p in2n out2p out2n ota
XCWN2 vbn2 0 cparasitic C=10f
XCWP2 vbp2 avdd cparasitic C=10f
Vinj2p in2p top2n dc 0 ac 0
Vinj2n in2n top2p dc 0 ac 0
Iinj2p 0 in2p dc 0 ac 0
Iinj2n 0 in2n dc 0 ac 0
XCF2PA top2p out2p cap_cmim w=23u l=23u m=1
XCF2PB top2p out2p cap_cmim w=23u l=23u m=1
XCF2NA top2n out2n cap_cmim w=23u l=23u m=1
XCF2NB top2n out2n cap_cmim w=23u l=23u m=1
RDC2P out2p top2p 10Meg
RDC2N out2n top2n 10Meg
XCT2PA out2p vcm cap_cmim w=23u l=23u m=1
XCT2PB out2p vcm cap_cmim w=23u l=23u m=1
XCT2NA out2n vcm cap_cmim w=23u l=23u m=1
XCT2NB out2n vcm cap_cmim w=23u l=23u m=1
XCL2P out2p 0 cap_cmim w=14u l=14u m=1
XCL2N out2n 0 cap_cmim w=14u l=14u m=1
Rsense2p out2p sense2 1k
Rsense2n out2n sense2 1k
Csense2 sense2 0 1p
Ehold2 track2 0 sense2 0 1
Vhold2 hold2 track2 dc -0.1 ac 0
Rhold2 hold2 xo2.vcmfb 10Meg

.control
set num_threads=1
save out1p out1n out2p out2n xo1.vcmfb xo2.vcmfb top1p top1n in1n in2n vinj1n#branch vinj2n#branch
tran 1n 10.3u
meas tran cmfb1 find v(xo1.vcmfb) at=10.3u
meas tran cmfb2 find v(xo2.vcmfb) at=10.3u
meas tran outcm1 find v(out1p) at=10.3u
meas tran outcm2 find v(out2p) at=10.3u
let hold1 = cmfb1 - outcm1
let hold2 = cmfb2 - outcm2
set settled_cm1 = $&outcm1
alter rsense1p = 1G
alter rsense1n = 1G
alter csense1 = 1m
alter rsense2p = 1G
alter rsense2n = 1G
alter csense2 = 1m
alter vhold1 dc = $&hold1
alter vhold2 dc = $&hold2

* Tian injection at the OTA inputs, differential
alter vinj1p acmag = -1
alter vinj1n acmag = 1
alter vinj2p acmag = -1
alter vinj2n acmag = 1
ac dec 20 0.01 1g
let v1a = v(in1n)
let i1a = i(vinj1n)
let v2a = v(in2n)
let i2a = i(vinj2n)
let beta1 = (v(top1p) - v(top1n)) / (v(out1p) - v(out1n))
alter vinj1p acmag = 0
alter vinj1n acmag = 0
alter vinj2p acmag = 0
alter vinj2n acmag = 0
alter iinj1p acmag = -1
alter iinj1n acmag = 1
alter iinj2p acmag = -1
alter iinj2n acmag = 1
ac dec 20 0.01 1g
let v1b = v(in1n)
let i1b = i(vinj1n)
let v2b = v(in2n)
let i2b = i(vinj2n)
let loop1 = -1/(1-1/(2*(ac1.i1a*v1b-ac1.v1a*i1b)+ac1.v1a+i1b))
let loop2 = -1/(1-1/(2*(ac1.i2a*v2b-ac1.v2a*i2b)+ac1.v2a+i2b))
let loop1_db = db(loop1)
let loop2_db = db(loop2)
let loop1_deg = 180/pi*cph(loop1)
let loop2_deg = 180/pi*cph(loop2)
let open1_db = db(loop1/ac1.beta1)
* loop gain of both feedback configurations for the datasheet plot
wrdata ota_loop.txt loop1_db loop1_deg loop2_db loop2_deg
meas ac gain_at_dc find loop1_db at=0.01
meas ac cross1 when loop1_db=0
meas ac phase1 find loop1_deg at=cross1
meas ac cross2 when loop2_db=0
meas ac phase2 find loop2_deg at=cross2
meas ac unity when open1_db=0
let pm1 = 180 + phase1
let pm2 = 180 + phase2
let pm_worst = pm1
if pm2 < pm1
  let pm_worst = pm2
end
let fu = unity/1e6
let cross1_mhz = cross1/1e6
let cross2_mhz = cross2/1e6
set gain_at_dc = $&gain_at_dc
set pm1 = $&pm1
set pm2 = $&pm2
set pm_worst = $&pm_worst
set fu = $&fu
set cross1 = $&cross1_mhz
set cross2 = $&cross2_mhz
alter iinj1p acmag = 0
alter iinj1n acmag = 0
alter iinj2p acmag = 0
alter iinj2n acmag = 0

* Common-mode loop, broken at the CMFB gate node, which only capacitors drive.
* Below about 100 kHz the bench's 10 MOhm paths close the loop, so the
* crossover is taken at the last falling crossing.
alter rhold1 = 1m
alter vhold1 acmag = 1
ac dec 20 1 1g
let forward_cm = (v(out1p) + v(out1n)) / 2
alter rhold1 = 10Meg
alter vhold1 acmag = 0
alter icm1p acmag = 1
alter icm1n acmag = 1
ac dec 20 1 1g
let beta_cm = v(xo1.vcmfb) / ((v(out1p) + v(out1n)) / 2)
let loop_cm = -ac3.forward_cm * beta_cm
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
meas ac gain_cm find loop_cm_db at=100k
meas ac cross_cm when loop_cm_db=0 fall=last
meas ac phase_cm find loop_cm_deg at=cross_cm
let pm_cm = 180 + phase_cm
set gain_cm = $&gain_cm
set cross_cm = $&cross_cm
set pm_cm = $&pm_cm

echo "dc_gain_db = $gain_at_dc"
echo "pm_gain2_deg = $pm1"
echo "pm_cycle1_deg = $pm2"
echo "phase_margin_deg = $pm_worst"
echo "unity_mhz = $fu"
echo "crossover_gain2_mhz = $cross1"
echo "crossover_cycle1_mhz = $cross2"
echo "cmfb_loop_gain_100khz_db = $gain_cm"
echo "cmfb_crossover_hz = $cross_cm"
echo "cmfb_phase_margin_deg = $pm_cm"
echo "output_cm_v = $settled_cm1"
.endc

.end
