DEMICA bit block settling at one corner, the bit block alone
* Bias and switch lines come from the bench, so that only the drawn core is simulated. The
* cycle-1 step (idle to 0.4 V differential) and the largest gain-2 step (0.1015 V input,
* decision +1, residue -0.197 V) are each compared with the same cycle run with its
* amplify phase stretched by 5 us.

.param tclk=833.333n ext1=0 ext2=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* 4 uA reference into a diode of each mirror's unit, as the bias cell makes it
ibn avdd vbn 4u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2
ibp vbp 0 4u
xbp vbp vbp avdd avdd sg13_lv_pmos w=7.2u l=1u ng=2

.include "$ROOT/benches/bitblock_alone_settle_lines.inc"

* 0.4 V then 0.1015 V differential, 1 kOhm a side, changed early in the first gain-2 cycle
vinp vinp_src 0 pwl(0 {0.6+0.2} {8*tclk+ext1+50n} {0.6+0.2} {8*tclk+ext1+60n} {0.6+0.05075})
vinn vinn_src 0 pwl(0 {0.6-0.2} {8*tclk+ext1+50n} {0.6-0.2} {8*tclk+ext1+60n} {0.6-0.05075})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xbit avdd 0 pd vbn vbp vcm vrefp vrefn vinp vinn ph1 ph1_b ph2 ph2_b
+ a_tv a_tv_b a_ta a_ta_b a_b1o a_b1o_b a_b2o a_b2o_b a_bi a_bi_b a_up a_up_b a_dn a_dn_b a_mid
+ a_mid_b b_tv b_tv_b b_ta b_ta_b b_b1o b_b1o_b b_b2o b_b2o_b b_up b_up_b b_dn b_dn_b b_mid b_mid_b
+ clr clr_b eq
+ outp outn bitblock

* each output drives one 4 by 2 um input gate of each comparator in the core
xcmpp1 0 outp 0 0 sg13_lv_nmos w=4u l=2u
xcmpp2 0 outp 0 0 sg13_lv_nmos w=4u l=2u
xcmpn1 0 outn 0 0 sg13_lv_nmos w=4u l=2u
xcmpn2 0 outn 0 0 sg13_lv_nmos w=4u l=2u

.save v(outp) v(outn)

.control
let tc = 833.333n
foreach stretch 0 5u
  alterparam ext1 = $stretch
  alterparam ext2 = $stretch
  reset
  let ext = $stretch
  let tstop = 12*tc + tc/2 + 2*ext + 10n
  tran 0.5n $&tstop 0 2n
  let residue = v(outp) - v(outn)

  * 2 ns before the falling edge that ends each amplify phase
  let tidle = 6*tc + tc/2 - 2n
  let tcycle1 = 7*tc + tc/2 + ext - 2n
  let tgain1 = 11*tc + ext + tc/2 - 2n
  let tgain2 = 12*tc + ext + tc/2 + ext - 2n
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
