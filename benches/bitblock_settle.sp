DEMICA bit block settling at one corner
* The cycle-1 step (idle to 0.4 V differential) and the largest gain-2 step (0.1015 V input,
* decision +1, residue -0.197 V) are each compared with the same cycle run with its amplify
* phase stretched by 5 us. The bit block runs inside the analog core, sequencer lines from the
* bench, and samples for one period and then for two, as in the converter's first two
* conversions after READY.

.include "$ROOT/spice/adc_analog.spice"

.param tclk=833.333n t0=100n ext1=0 ext2=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* clock through 100 Ohm with 2 ns edges, PD falls 10 ns before edge 2
vclk clk_src 0 pwl(0 0 {t0+0*tclk-1n} 0 {t0+0*tclk+1n} {dvdd} {t0+0*tclk+tclk/2-1n} {dvdd}
+ {t0+0*tclk+tclk/2+1n} 0 {t0+1*tclk-1n} 0 {t0+1*tclk+1n} {dvdd} {t0+1*tclk+tclk/2-1n} {dvdd}
+ {t0+1*tclk+tclk/2+1n} 0 {t0+2*tclk-1n} 0 {t0+2*tclk+1n} {dvdd} {t0+2*tclk+tclk/2-1n} {dvdd}
+ {t0+2*tclk+tclk/2+1n} 0 {t0+3*tclk-1n} 0 {t0+3*tclk+1n} {dvdd} {t0+3*tclk+tclk/2-1n} {dvdd}
+ {t0+3*tclk+tclk/2+1n} 0 {t0+4*tclk-1n} 0 {t0+4*tclk+1n} {dvdd} {t0+4*tclk+tclk/2-1n} {dvdd}
+ {t0+4*tclk+tclk/2+1n} 0 {t0+5*tclk-1n} 0 {t0+5*tclk+1n} {dvdd} {t0+5*tclk+tclk/2-1n} {dvdd}
+ {t0+5*tclk+tclk/2+1n} 0 {t0+6*tclk-1n} 0 {t0+6*tclk+1n} {dvdd} {t0+6*tclk+tclk/2-1n} {dvdd}
+ {t0+6*tclk+tclk/2+1n} 0 {t0+7*tclk-1n} 0 {t0+7*tclk+1n} {dvdd} {t0+7*tclk+ext1+tclk/2-1n} {dvdd}
+ {t0+7*tclk+ext1+tclk/2+1n} 0 {t0+8*tclk+ext1-1n} 0 {t0+8*tclk+ext1+1n} {dvdd}
+ {t0+8*tclk+ext1+tclk/2-1n} {dvdd} {t0+8*tclk+ext1+tclk/2+1n} 0 {t0+9*tclk+ext1-1n} 0
+ {t0+9*tclk+ext1+1n} {dvdd} {t0+9*tclk+ext1+tclk/2-1n} {dvdd} {t0+9*tclk+ext1+tclk/2+1n} 0
+ {t0+10*tclk+ext1-1n} 0 {t0+10*tclk+ext1+1n} {dvdd} {t0+10*tclk+ext1+tclk/2-1n} {dvdd}
+ {t0+10*tclk+ext1+tclk/2+1n} 0 {t0+11*tclk+ext1-1n} 0 {t0+11*tclk+ext1+1n} {dvdd}
+ {t0+11*tclk+ext1+tclk/2-1n} {dvdd} {t0+11*tclk+ext1+tclk/2+1n} 0 {t0+12*tclk+ext1-1n} 0
+ {t0+12*tclk+ext1+1n} {dvdd} {t0+12*tclk+ext1+ext2+tclk/2-1n} {dvdd} {t0+12*tclk+ext1+ext2+tclk/2+1n}
+ 0 {t0+13*tclk+ext1+ext2-1n} 0)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {dvdd} {t0+2*tclk-11n} {dvdd} {t0+2*tclk-9n} 0)
rpd pd_src pd 100

* sequencer lines as the sequencer registers them, 2 ns after each rising edge
vrun run 0 pwl(0 0 {t0+6*tclk+2n} 0 {t0+6*tclk+3n} {dvdd})
vsmp smp 0 pwl(0 0 {t0+6*tclk+2n} 0 {t0+6*tclk+3n} {dvdd} {t0+7*tclk+2n} {dvdd} {t0+7*tclk+3n} 0
+ {t0+9*tclk+ext1+2n} 0 {t0+9*tclk+ext1+3n} {dvdd} {t0+11*tclk+ext1+2n} {dvdd} {t0+11*tclk+ext1+3n} 0
+ {t0+13*tclk+ext1+ext2+2n} 0 {t0+13*tclk+ext1+ext2+3n} {dvdd} {t0+14*tclk+ext1+ext2+2n} {dvdd}
+ {t0+14*tclk+ext1+ext2+3n} 0)
vxfer xfer 0 pwl(0 0 {t0+7*tclk+2n} 0 {t0+7*tclk+3n} {dvdd} {t0+8*tclk+ext1+2n} {dvdd}
+ {t0+8*tclk+ext1+3n} 0 {t0+11*tclk+ext1+2n} 0 {t0+11*tclk+ext1+3n} {dvdd} {t0+12*tclk+ext1+2n} {dvdd}
+ {t0+12*tclk+ext1+3n} 0)
vsela sel_a 0 pwl(0 0 {t0+7*tclk+2n} 0 {t0+7*tclk+3n} {dvdd} {t0+8*tclk+ext1+2n} {dvdd}
+ {t0+8*tclk+ext1+3n} 0 {t0+11*tclk+ext1+2n} 0 {t0+11*tclk+ext1+3n} {dvdd} {t0+12*tclk+ext1+2n} {dvdd}
+ {t0+12*tclk+ext1+3n} 0 {t0+13*tclk+ext1+ext2+2n} 0 {t0+13*tclk+ext1+ext2+3n} {dvdd}
+ {t0+14*tclk+ext1+ext2+2n} {dvdd} {t0+14*tclk+ext1+ext2+3n} 0)
vup dac_up 0 pwl(0 0 {t0+8*tclk+ext1+2n} 0 {t0+8*tclk+ext1+3n} {dvdd} {t0+9*tclk+ext1+2n} {dvdd}
+ {t0+9*tclk+ext1+3n} 0 {t0+12*tclk+ext1+2n} 0 {t0+12*tclk+ext1+3n} {dvdd} {t0+13*tclk+ext1+ext2+2n}
+ {dvdd} {t0+13*tclk+ext1+ext2+3n} 0)
vdn dac_dn 0 0

* 0.4 V then 0.1015 V differential, 1 kOhm a side
vinp vinp_src 0 pwl(0 {0.6+0.2} {t0+8*tclk+ext1+50n} {0.6+0.2} {t0+8*tclk+ext1+60n} {0.6+0.05075})
vinn vinn_src 0 pwl(0 {0.6-0.2} {t0+8*tclk+ext1+50n} {0.6-0.2} {t0+8*tclk+ext1+60n} {0.6-0.05075})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xcore avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn cmp_hi cmp_lo adc_analog
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.save v(xcore.outp) v(xcore.outn)

.control
let tc = 833.333n
foreach stretch 0 5u
  alterparam ext1 = $stretch
  alterparam ext2 = $stretch
  reset
  let ext = $stretch
  let tstop = 100n + 12*tc + tc/2 + 2*ext + 10n
  tran 0.5n $&tstop 0 10n
  let residue = v(xcore.outp) - v(xcore.outn)

  * 2 ns before the falling edge that ends each amplify phase
  let tidle = 100n + 6*tc + tc/2 - 2n
  let tcycle1 = 100n + 7*tc + tc/2 + ext - 2n
  let tgain1 = 100n + 11*tc + ext + tc/2 - 2n
  let tgain2 = 100n + 12*tc + ext + tc/2 + ext - 2n
  meas tran idle find residue at=$&tidle
  meas tran cycle1 find residue at=$&tcycle1
  meas tran gain1 find residue at=$&tgain1
  meas tran gain2 find residue at=$&tgain2
  let step_cycle1 = cycle1 - idle
  let step_gain2 = gain2 - gain1
  if ext eq 0
    set short_cycle1 = $&cycle1
    set short_gain2 = $&gain2
  end
end

* a new transient hides the vectors of the last one, so the short run's values are variables
let short_cycle1 = $short_cycle1
let short_gain2 = $short_gain2

let error_cycle1 = 100*abs((short_cycle1 - cycle1)/step_cycle1)
let error_gain2 = 100*abs((short_gain2 - gain2)/step_gain2)
let worst = error_cycle1
if error_gain2 gt error_cycle1
  let worst = error_gain2
end
let step_cycle1_mv = 1000*step_cycle1
echo "step_cycle1_mv = $&step_cycle1_mv"
let step_gain2_mv = 1000*step_gain2
echo "step_gain2_mv = $&step_gain2_mv"
echo "settle_error_cycle1_pct = $&error_cycle1"
echo "settle_error_gain2_pct = $&error_gain2"
echo "settle_error_pct = $&worst"
.endc

.end
