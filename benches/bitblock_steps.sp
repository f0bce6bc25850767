DEMICA bit block lines, slopes, offsets and sub-DAC steps for the model at one corner
* The bit block runs inside the analog core with the sequencer lines from the bench, each
* line_delay after its rising clock edge. Four samples each run cycle 1, cycle 2 on pair B
* and cycle 3 on pair A. The sub-DAC goes up or down in the pair A cycle of the first two and
* in the pair B cycle of the last two, and stays at mid in the others.

.include "$ROOT/spice/adc_analog.spice"

* benches/adc_dc.tcl sets line_delay to the converter's own
.param tclk=833.333n t0=100n line_delay=2.5n
.param early={line_delay-0.5n} late={line_delay+0.5n}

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

* sequencer lines with 1 ns edges
vrun run 0 pwl(0 0 {t0+6*tclk+early} 0 {t0+6*tclk+late} {dvdd})
vsmp smp 0 pwl(0 0 {t0+6*tclk+early} 0 {t0+6*tclk+late} {dvdd} {t0+8*tclk+early} {dvdd} {t0+8*tclk+late} 0
+ {t0+11*tclk+early} 0 {t0+11*tclk+late} {dvdd} {t0+13*tclk+early} {dvdd} {t0+13*tclk+late} 0
+ {t0+16*tclk+early} 0 {t0+16*tclk+late} {dvdd} {t0+18*tclk+early} {dvdd} {t0+18*tclk+late} 0
+ {t0+21*tclk+early} 0 {t0+21*tclk+late} {dvdd} {t0+23*tclk+early} {dvdd} {t0+23*tclk+late} 0)
vxfer xfer 0 pwl(0 0 {t0+8*tclk+early} 0 {t0+8*tclk+late} {dvdd} {t0+9*tclk+early} {dvdd} {t0+9*tclk+late} 0
+ {t0+13*tclk+early} 0 {t0+13*tclk+late} {dvdd} {t0+14*tclk+early} {dvdd} {t0+14*tclk+late} 0
+ {t0+18*tclk+early} 0 {t0+18*tclk+late} {dvdd} {t0+19*tclk+early} {dvdd} {t0+19*tclk+late} 0
+ {t0+23*tclk+early} 0 {t0+23*tclk+late} {dvdd} {t0+24*tclk+early} {dvdd} {t0+24*tclk+late} 0)
vsela sel_a 0 pwl(0 0 {t0+8*tclk+early} 0 {t0+8*tclk+late} {dvdd} {t0+9*tclk+early} {dvdd} {t0+9*tclk+late} 0
+ {t0+10*tclk+early} 0 {t0+10*tclk+late} {dvdd} {t0+11*tclk+early} {dvdd} {t0+11*tclk+late} 0
+ {t0+13*tclk+early} 0 {t0+13*tclk+late} {dvdd} {t0+14*tclk+early} {dvdd} {t0+14*tclk+late} 0
+ {t0+15*tclk+early} 0 {t0+15*tclk+late} {dvdd} {t0+16*tclk+early} {dvdd} {t0+16*tclk+late} 0
+ {t0+18*tclk+early} 0 {t0+18*tclk+late} {dvdd} {t0+19*tclk+early} {dvdd} {t0+19*tclk+late} 0
+ {t0+20*tclk+early} 0 {t0+20*tclk+late} {dvdd} {t0+21*tclk+early} {dvdd} {t0+21*tclk+late} 0
+ {t0+23*tclk+early} 0 {t0+23*tclk+late} {dvdd} {t0+24*tclk+early} {dvdd} {t0+24*tclk+late} 0
+ {t0+25*tclk+early} 0 {t0+25*tclk+late} {dvdd} {t0+26*tclk+early} {dvdd} {t0+26*tclk+late} 0)
vup dac_up 0 pwl(0 0 {t0+10*tclk+early} 0 {t0+10*tclk+late} {dvdd} {t0+11*tclk+early} {dvdd} {t0+11*tclk+late} 0
+ {t0+19*tclk+early} 0 {t0+19*tclk+late} {dvdd} {t0+20*tclk+early} {dvdd} {t0+20*tclk+late} 0)
vdn dac_dn 0 pwl(0 0 {t0+15*tclk+early} 0 {t0+15*tclk+late} {dvdd} {t0+16*tclk+early} {dvdd} {t0+16*tclk+late} 0
+ {t0+24*tclk+early} 0 {t0+24*tclk+late} {dvdd} {t0+25*tclk+early} {dvdd} {t0+25*tclk+late} 0)

* inputs +0.2, -0.2, +0.1 and -0.1 V differential, 1 kOhm a side, each changed early in a
* cycle 2, while pair A is not tracking
vinp vinp_src 0 pwl(0 {0.6+0.1} {t0+9*tclk+50n} {0.6+0.1} {t0+9*tclk+60n} {0.6-0.1} {t0+14*tclk+50n}
+ {0.6-0.1} {t0+14*tclk+60n} {0.6+0.05} {t0+19*tclk+50n} {0.6+0.05} {t0+19*tclk+60n} {0.6-0.05})
vinn vinn_src 0 pwl(0 {0.6-0.1} {t0+9*tclk+50n} {0.6-0.1} {t0+9*tclk+60n} {0.6+0.1} {t0+14*tclk+50n}
+ {0.6+0.1} {t0+14*tclk+60n} {0.6-0.05} {t0+19*tclk+50n} {0.6-0.05} {t0+19*tclk+60n} {0.6+0.05})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xcore avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn cmp_hi cmp_lo adc_analog
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.save v(xcore.outp) v(xcore.outn)

.control
let tc = 833.333n
let tstop = 100n + 25*tc + tc/2 + 10n
tran 0.5n $&tstop 0 10n
let residue = v(xcore.outp) - v(xcore.outn)

* residue and output common mode 2 ns before the falling edge that ends a cycle
let common_mode_sum = 0
foreach k 8 9 10 13 14 15 18 19 20 23 24 25
  let t = 100n + $k*tc + tc/2 - 2n
  meas tran o_$k find residue at=$&t
  meas tran cp_$k find v(xcore.outp) at=$&t
  meas tran cn_$k find v(xcore.outn) at=$&t
  let common_mode_sum = common_mode_sum + cp_$k + cn_$k
end
let output_common_mode_mv = 1000*common_mode_sum/24
echo "output_common_mode_mv = $&output_common_mode_mv"

* each cycle as a line, output = slope * input + offset, from the cycles at mid
let gain1 = (o_8 - o_13)/0.4
let zero1 = 1000*(o_8 + o_13)/2
let slope_b = (o_9 - o_14)/(o_8 - o_13)
let offset_b = (o_9 + o_14)/2 - slope_b*(o_8 + o_13)/2
let slope_a = (o_25 - o_20)/(o_24 - o_19)
let offset_a = (o_20 + o_25)/2 - slope_a*(o_19 + o_24)/2
let offset_a_mv = 1000*offset_a
let offset_b_mv = 1000*offset_b
echo "gain_cycle1 = $&gain1"
echo "cycle1_output_zero_mv = $&zero1"
echo "slope_pair_a = $&slope_a"
echo "offset_pair_a_mv = $&offset_a_mv"
echo "slope_pair_b = $&slope_b"
echo "offset_pair_b_mv = $&offset_b_mv"

* a sub-DAC step is the departure from its pair's line at mid, so that a gain-2 cycle
* gives slope * input + offset - step, with the down step taken as positive
let up_a = slope_a*o_9 + offset_a - o_10
let down_a = o_15 - slope_a*o_14 - offset_a
let up_b = slope_b*o_18 + offset_b - o_19
let down_b = o_24 - slope_b*o_23 - offset_b
echo "dac_up_a = $&up_a"
echo "dac_down_a = $&down_a"
echo "dac_up_b = $&up_b"
echo "dac_down_b = $&down_b"
.endc

.end
