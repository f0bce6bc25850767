DEMICA bit block residue slope and offset at one corner
* The bit block runs inside the analog core with the sequencer lines from the bench and both
* sub-DACs at mid. Each measurement samples one input for one period, as the converter's first
* conversion does, and runs cycle 1, then cycle 2 on pair B and, for the last two, cycle 3 on
* pair A, each over a +/-0.4 V residue.

.include "$ROOT/spice/adc_analog.spice"

* KLU needs a third of the default solver's factor time and moves no slope error by
* 0.0002 points (README, Sign-off time)
.option klu

.param tclk=833.333n t0=100n

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* clock through 100 Ohm with 2 ns edges, PD falls 10 ns before edge 2
vclk clk_src 0 pulse(0 {dvdd} {t0-1n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {dvdd} {t0+2*tclk-11n} {dvdd} {t0+2*tclk-9n} 0)
rpd pd_src pd 100

* sequencer lines as the sequencer registers them, 2 ns after each rising edge
vrun run 0 pwl(0 0 {t0+6*tclk+2n} 0 {t0+6*tclk+3n} {dvdd})
vsmp smp 0 pwl(0 0 {t0+6*tclk+2n} 0 {t0+6*tclk+3n} {dvdd} {t0+7*tclk+2n} {dvdd} {t0+7*tclk+3n} 0
+ {t0+9*tclk+2n} 0 {t0+9*tclk+3n} {dvdd} {t0+10*tclk+2n} {dvdd} {t0+10*tclk+3n} 0 {t0+12*tclk+2n} 0
+ {t0+12*tclk+3n} {dvdd} {t0+13*tclk+2n} {dvdd} {t0+13*tclk+3n} 0 {t0+16*tclk+2n} 0 {t0+16*tclk+3n}
+ {dvdd} {t0+17*tclk+2n} {dvdd} {t0+17*tclk+3n} 0)
vxfer xfer 0 pwl(0 0 {t0+7*tclk+2n} 0 {t0+7*tclk+3n} {dvdd} {t0+8*tclk+2n} {dvdd} {t0+8*tclk+3n} 0
+ {t0+10*tclk+2n} 0 {t0+10*tclk+3n} {dvdd} {t0+11*tclk+2n} {dvdd} {t0+11*tclk+3n} 0 {t0+13*tclk+2n}
+ 0 {t0+13*tclk+3n} {dvdd} {t0+14*tclk+2n} {dvdd} {t0+14*tclk+3n} 0 {t0+17*tclk+2n} 0
+ {t0+17*tclk+3n} {dvdd} {t0+18*tclk+2n} {dvdd} {t0+18*tclk+3n} 0)
vsela sel_a 0 pwl(0 0 {t0+7*tclk+2n} 0 {t0+7*tclk+3n} {dvdd} {t0+8*tclk+2n} {dvdd} {t0+8*tclk+3n} 0
+ {t0+10*tclk+2n} 0 {t0+10*tclk+3n} {dvdd} {t0+11*tclk+2n} {dvdd} {t0+11*tclk+3n} 0 {t0+13*tclk+2n}
+ 0 {t0+13*tclk+3n} {dvdd} {t0+14*tclk+2n} {dvdd} {t0+14*tclk+3n} 0 {t0+15*tclk+2n} 0
+ {t0+15*tclk+3n} {dvdd} {t0+16*tclk+2n} {dvdd} {t0+16*tclk+3n} 0 {t0+17*tclk+2n} 0 {t0+17*tclk+3n}
+ {dvdd} {t0+18*tclk+2n} {dvdd} {t0+18*tclk+3n} 0 {t0+19*tclk+2n} 0 {t0+19*tclk+3n} {dvdd}
+ {t0+20*tclk+2n} {dvdd} {t0+20*tclk+3n} 0)
vup dac_up 0 0
vdn dac_dn 0 0

* inputs +0.2, -0.2, +0.1 and -0.1 V differential, 1 kOhm a side, each changed early in a
* cycle 2, while pair A is not tracking
vinp vinp_src 0 pwl(0 {0.6+0.1} {t0+8*tclk+50n} {0.6+0.1} {t0+8*tclk+60n} {0.6-0.1} {t0+11*tclk+50n}
+ {0.6-0.1} {t0+11*tclk+60n} {0.6+0.05} {t0+14*tclk+50n} {0.6+0.05} {t0+14*tclk+60n} {0.6-0.05})
vinn vinn_src 0 pwl(0 {0.6-0.1} {t0+8*tclk+50n} {0.6-0.1} {t0+8*tclk+60n} {0.6+0.1} {t0+11*tclk+50n}
+ {0.6+0.1} {t0+11*tclk+60n} {0.6-0.05} {t0+14*tclk+50n} {0.6-0.05} {t0+14*tclk+60n} {0.6+0.05})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xcore avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn cmp_hi cmp_lo adc_analog
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.save v(xcore.outp) v(xcore.outn)

.control
let tc = 833.333n
let tstop = 100n + 19*tc + tc/2 + 10n
tran 0.5n $&tstop 0 10n
let residue = v(xcore.outp) - v(xcore.outn)

* residue 2 ns before the falling edge that ends a cycle, in the periods of the schedule
foreach k 7 8 10 11 14 15 18 19
  let t = 100n + $k*tc + tc/2 - 2n
  meas tran o_$k find residue at=$&t
end

let o1_0 = o_7
let o2_0 = o_8
let o1_1 = o_10
let o2_1 = o_11
let o2_2 = o_14
let o3_2 = o_15
let o2_3 = o_18
let o3_3 = o_19

let slope_b = (o2_0 - o2_1)/(o1_0 - o1_1)
let slope_a = (o3_2 - o3_3)/(o2_2 - o2_3)
let error_b = 100*abs(slope_b/2 - 1)
let error_a = 100*abs(slope_a/2 - 1)
let worst = error_a
if error_b gt error_a
  let worst = error_b
end
echo "slope_pair_a = $&slope_a"
echo "slope_pair_b = $&slope_b"
echo "slope_error_pair_a_pct = $&error_a"
echo "slope_error_pair_b_pct = $&error_b"
echo "slope_error_pct = $&worst"

* Zero input lies halfway between the two opposite inputs, on the line through them.
* A gain-2 cycle adds about 2.2 times the OTA offset to twice its input.
let zero1 = 1000*(o1_0 + o1_1)/2
let zero2 = 1000*((o2_0 + o2_1)/2 - (o1_0 + o1_1))
echo "cycle1_output_zero_mv = $&zero1"
echo "residue_zero_mv = $&zero2"

* each cycle as a line, output = gain * input + offset, for the model, whose cycle-1
* offset is cycle1_output_zero_mv
let gain1 = (o1_0 - o1_1)/0.4
let offset_b = 1000*((o2_0 + o2_1)/2 - slope_b*(o1_0 + o1_1)/2)
let offset_a = 1000*((o3_2 + o3_3)/2 - slope_a*(o2_2 + o2_3)/2)
echo "gain_cycle1 = $&gain1"
echo "offset_pair_a_mv = $&offset_a"
echo "offset_pair_b_mv = $&offset_b"
.endc

.end
