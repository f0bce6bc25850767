DEMICA bit block noise for the model, estimates from .noise at one corner
* ngspice has no periodic noise analysis, so both figures are estimates from .noise on
* stand-ins built of the kit's capacitors, and the switches' own noise is left out.

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
vpd pd_source 0 0
rpd pd_source pd 1k

* CMFB phases as in ota_ac, ph1 high at time zero so that the operating point is the
* amplify state
vph1 ph1_source 0 pulse({dvdd} 0 404.67n 2n 2n 426.66n 833.33n)
vph1b ph1b_source 0 pulse(0 {dvdd} 404.67n 2n 2n 426.66n 833.33n)
vph2 ph2_source 0 pulse(0 {dvdd} 414.67n 2n 2n 406.66n 833.33n)
vph2b ph2b_source 0 pulse({dvdd} 0 414.67n 2n 2n 406.66n 833.33n)
rph1 ph1_source ph1 100
rph1b ph1b_source ph1_b 100
rph2 ph2_source ph2 100
rph2b ph2b_source ph2_b 100

* Gain-2 feedback, beta about 0.45: one unit of the feedback pair from the top plates to the
* output and one to VCM (the sub-DAC at mid), the tracking pair and the comparators' and wiring
* load on the output. The output current sources only measure beta.
xbias avdd 0 pd vbn vbp bias
xota avdd 0 pd vbn vbp vcm ph1 ph1_b ph2 ph2_b topn topp outp outn ota
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
xcfp topp outp cap_cmim w=23u l=23u m=1
xcip topp vcm cap_cmim w=23u l=23u m=1
xcfn topn outn cap_cmim w=23u l=23u m=1
xcin topn vcm cap_cmim w=23u l=23u m=1
xctpa outp vcm cap_cmim w=23u l=23u m=1
xctpb outp vcm cap_cmim w=23u l=23u m=1
xctna outn vcm cap_cmim w=23u l=23u m=1
xctnb outn vcm cap_cmim w=23u l=23u m=1
xclp outp 0 cap_cmim w=14u l=14u m=1
xcln outn 0 cap_cmim w=14u l=14u m=1

* The bench's DC paths make no noise, since the switched circuit has none of them. Below
* about 20 kHz the 10 MOhm top-plate paths lower the noise gain from 1/beta towards 1.
rdcp outp topp 10Meg noisy=0
rdcn outn topn 10Meg noisy=0
rsensep outp sense 1k noisy=0
rsensen outn sense 1k noisy=0
csense sense 0 1p
ehold track 0 sense 0 1
vhold hold track dc -0.1 ac 0
rhold hold xota.vcmfb 10Meg noisy=0

* Cycle 1, beta about 0.9: both units of pair A flipped around the OTA, with the same
* output load and hold
xota1 avdd 0 pd vbn vbp vcm ph1 ph1_b ph2 ph2_b top1n top1p out1p out1n ota
xcf1p top1p out1p cap_cmim w=23u l=23u m=1
xci1p top1p out1p cap_cmim w=23u l=23u m=1
xcf1n top1n out1n cap_cmim w=23u l=23u m=1
xci1n top1n out1n cap_cmim w=23u l=23u m=1
xct1pa out1p vcm cap_cmim w=23u l=23u m=1
xct1pb out1p vcm cap_cmim w=23u l=23u m=1
xct1na out1n vcm cap_cmim w=23u l=23u m=1
xct1nb out1n vcm cap_cmim w=23u l=23u m=1
xcl1p out1p 0 cap_cmim w=14u l=14u m=1
xcl1n out1n 0 cap_cmim w=14u l=14u m=1
rdc1p out1p top1p 10Meg noisy=0
rdc1n out1n top1n 10Meg noisy=0
rsense1p out1p sense1 1k noisy=0
rsense1n out1n sense1 1k noisy=0
csense1 sense1 0 1p
ehold1 track1 0 sense1 0 1
vhold1 hold1 track1 dc -0.1 ac 0
rhold1 hold1 xota1.vcmfb 10Meg noisy=0

* pair A tracking, 1 kOhm of source and switches a side
vsample sample_source 0 dc 0.6 ac 0
rsamplep sample_source bottomp 1k
xsampleap bottomp vcm_sample cap_cmim w=23u l=23u m=1
xsamplebp bottomp vcm_sample cap_cmim w=23u l=23u m=1
vvcmsample vcm_sample 0 0.6

.control
set num_threads=1
save outp outn topp topn xota.vcmfb out1p xota1.vcmfb

* the CMFB gate node settles in a transient and is then held at that level
tran 1n 10.3u
meas tran cmfb find v(xota.vcmfb) at=10.3u
meas tran outcm find v(outp) at=10.3u
let hold = cmfb - outcm
alter rsensep = 1G
alter rsensen = 1G
alter csense = 1m
alter vhold dc = $&hold
meas tran cmfb1 find v(xota1.vcmfb) at=10.3u
meas tran outcm1 find v(out1p) at=10.3u
let hold1 = cmfb1 - outcm1
alter rsense1p = 1G
alter rsense1n = 1G
alter csense1 = 1m
alter vhold1 dc = $&hold1

* beta at 1 MHz, with the OTA's input capacitance
alter iinjp acmag = 1
alter iinjn acmag = -1
ac lin 1 1meg 1meg
let beta = mag((v(topp) - v(topn)) / (v(outp) - v(outn)))
set feedback_factor = $&beta
alter iinjp acmag = 0
alter iinjn acmag = 0

* the noise runs keep every vector, which the save list above would withhold
delete all

* residue_noise_uv, an estimate from .noise: the OTA's differential output noise, which the
* residue of every gain-2 cycle carries, from 10 Hz (about the reciprocal of a 4096-point
* record) to 1 GHz. Above 1 GHz the stand-in keeps a tail from parasitic resistance that
* falls more slowly than first order and adds about 1 % of the noise power a decade, which the
* sampling pair's own switches would cut off.
noise v(outp,outn) iinjn dec 20 10 1g
let residue_noise_uv = 1e6*onoise_total
set residue_noise_uv = $&residue_noise_uv

* cycle1_noise_uv, an estimate from .noise: the same for cycle 1, whose output carries it to
* the first gain-2 cycle
noise v(out1p,out1n) iinjn dec 20 10 1g
let cycle1_noise_uv = 1e6*onoise_total
set cycle1_noise_uv = $&cycle1_noise_uv

* sample_noise_uv, an estimate from .noise: the kT/C across one side of the tracking pair,
* doubled in power for the two sides
noise v(bottomp,vcm_sample) vsample dec 20 1k 100g
let sample_noise_uv = 1e6*sqrt(2)*onoise_total
set sample_noise_uv = $&sample_noise_uv

echo "feedback_factor = $feedback_factor"
echo "residue_noise_uv = $residue_noise_uv"
echo "cycle1_noise_uv = $cycle1_noise_uv"
echo "sample_noise_uv = $sample_noise_uv"
.endc

.end
