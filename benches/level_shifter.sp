DEMICA PD level shifter at one corner
* Two copies see the two supply orders with PD following DVDD, then PD falls and rises again.

* AVDD first for the first copy, DVDD first for the second
vavdd avdd 0 pwl(0 0 0.2u 0 2.2u {vdd})
vdvdd dvdd 0 pwl(0 0 3u 0 5u {dvdd})
vavdd_late avdd_late 0 pwl(0 0 3u 0 5u {vdd})
vdvdd_early dvdd_early 0 pwl(0 0 0.2u 0 2.2u {dvdd})

* PD follows DVDD, falls at 6 us and rises at 7 us
vpd pd 0 pwl(0 0 3u 0 5u {dvdd} 6u {dvdd} 6.0005u 0 7u 0 7.0005u {dvdd})
vpd_early pd_early 0 pwl(0 0 0.2u 0 2.2u {dvdd} 6u {dvdd} 6.0005u 0 7u 0 7.0005u {dvdd})

xshift avdd dvdd 0 pd pd_avdd level_shifter
xshift_late avdd_late dvdd_early 0 pd_early pd_avdd_late level_shifter

* The first copy drives the first PD inverters of the bias, OTA, ladder and two comparators,
* and the gates of the bit block's 14 pull-downs of 0.3 by 1 um as one device. The inverters
* have a supply of their own, so that the AVDD current is the shifter's and the loads' gate
* leakage.
vavdd_load avdd_load 0 pwl(0 0 0.2u 0 2.2u {vdd})
xlp1 load1 pd_avdd avdd_load avdd_load sg13_lv_pmos w=1u l=0.13u ng=1
xln1 load1 pd_avdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp2 load2 pd_avdd avdd_load avdd_load sg13_lv_pmos w=1u l=0.13u ng=1
xln2 load2 pd_avdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp3 load3 pd_avdd avdd_load avdd_load sg13_lv_pmos w=0.6u l=0.13u ng=1
xln3 load3 pd_avdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xlp4 load4 pd_avdd avdd_load avdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1
xln4 load4 pd_avdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xlp5 load5 pd_avdd avdd_load avdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1
xln5 load5 pd_avdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xlpd 0 pd_avdd 0 0 sg13_lv_nmos w=4.2u l=1u ng=14
* the estimated wire to every AVDD cell, as in spice/adc_analog.spice
xcw pd_avdd 0 cparasitic C=30f

.save v(avdd) v(dvdd) v(pd) v(pd_avdd) v(avdd_late) v(pd_avdd_late) i(vavdd) i(vdvdd)

.control
tran 0.1n 8u 0 1n

* output while PD is high: AVDD alone, through the DVDD ramp, and how far it trails a late
* AVDD once that is past 0.7 V
meas tran out_no_dvdd find v(pd_avdd) at=2.9u
meas tran out_both min v(pd_avdd) from=2.3u to=6u
meas tran out_late_both min v(pd_avdd_late) from=5u to=6u
let late_gap = v(avdd_late) - v(pd_avdd_late)
meas tran late_on when v(avdd_late)=0.7 rise=1
meas tran late_ramp_gap max late_gap from=$&late_on to=6u
let late_ramp_gap_mv = 1000*late_ramp_gap
echo "avdd_first_no_dvdd_out_v = $&out_no_dvdd"
echo "avdd_first_out_v = $&out_both"
echo "dvdd_first_out_v = $&out_late_both"
echo "dvdd_first_ramp_gap_mv = $&late_ramp_gap_mv"

* the lowest of the three PD-high outputs as a share of AVDD
meas tran avdd_full find v(avdd) at=5.9u
let parked = out_no_dvdd
if out_both < parked
  let parked = out_both
end
if out_late_both < parked
  let parked = out_late_both
end
let parked_share = parked / avdd_full
echo "pd_high_out_share = $&parked_share"

* output with PD low
meas tran out_run max v(pd_avdd) from=6.5u to=7u
let out_run_mv = 1000*out_run
echo "run_out_mv = $&out_run_mv"

* delays from the middle of the PD edge to the middle of the output edge
meas tran vav find v(avdd) at=5.9u
meas tran vdv find v(dvdd) at=5.9u
let av_half = vav/2
let dv_half = vdv/2
meas tran fall_delay trig v(pd) val=$&dv_half fall=1 targ v(pd_avdd) val=$&av_half fall=1
meas tran rise_delay trig v(pd) val=$&dv_half rise=2 targ v(pd_avdd) val=$&av_half rise=2
let fall_ns = 1e9*fall_delay
let rise_ns = 1e9*rise_delay
echo "pd_fall_delay_ns = $&fall_ns"
echo "pd_rise_delay_ns = $&rise_ns"

* the shifter's own supply currents with PD low and with PD high
meas tran irun avg i(vavdd) from=6.5u to=7u
meas tran ipd avg i(vavdd) from=7.5u to=8u
meas tran idrun avg i(vdvdd) from=6.5u to=7u
meas tran idpd avg i(vdvdd) from=7.5u to=8u
let avdd_run_na = -1e9*irun
let avdd_pd_na = -1e9*ipd
let dvdd_run_na = -1e9*idrun
let dvdd_pd_na = -1e9*idpd
echo "avdd_run_na = $&avdd_run_na"
echo "avdd_pd_na = $&avdd_pd_na"
echo "dvdd_run_na = $&dvdd_run_na"
echo "dvdd_pd_na = $&dvdd_pd_na"
.endc

.end
