DEMICA bit block residue slope and offset at one corner
* The bit block runs inside the analog core with the sequencer lines from the bench and both
* sub-DACs at mid. Each measurement samples one input and runs cycles 1 to 3, so pair B is
* measured in cycle 2 and pair A in cycle 3, each over a +/-0.4 V residue.

.include "$ROOT/spice/adc_analog.spice"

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
vsmp smp 0 pwl(0 0 {t0+6*tclk+2n} 0 {t0+6*tclk+3n} {dvdd} {t0+8*tclk+2n} {dvdd} {t0+8*tclk+3n} 0 {t0+11*tclk+2n} 0
+ {t0+11*tclk+3n} {dvdd} {t0+13*tclk+2n} {dvdd} {t0+13*tclk+3n} 0 {t0+16*tclk+2n} 0 {t0+16*tclk+3n} {dvdd}
+ {t0+18*tclk+2n} {dvdd} {t0+18*tclk+3n} 0 {t0+21*tclk+2n} 0 {t0+21*tclk+3n} {dvdd} {t0+23*tclk+2n} {dvdd}
+ {t0+23*tclk+3n} 0 {t0+26*tclk+2n} 0 {t0+26*tclk+3n} {dvdd} {t0+28*tclk+2n} {dvdd} {t0+28*tclk+3n} 0
+ {t0+31*tclk+2n} 0 {t0+31*tclk+3n} {dvdd})
vxfer xfer 0 pwl(0 0 {t0+8*tclk+2n} 0 {t0+8*tclk+3n} {dvdd} {t0+9*tclk+2n} {dvdd} {t0+9*tclk+3n} 0 {t0+13*tclk+2n} 0
+ {t0+13*tclk+3n} {dvdd} {t0+14*tclk+2n} {dvdd} {t0+14*tclk+3n} 0 {t0+18*tclk+2n} 0 {t0+18*tclk+3n} {dvdd}
+ {t0+19*tclk+2n} {dvdd} {t0+19*tclk+3n} 0 {t0+23*tclk+2n} 0 {t0+23*tclk+3n} {dvdd} {t0+24*tclk+2n} {dvdd}
+ {t0+24*tclk+3n} 0 {t0+28*tclk+2n} 0 {t0+28*tclk+3n} {dvdd} {t0+29*tclk+2n} {dvdd} {t0+29*tclk+3n} 0)
vsela sel_a 0 pwl(0 0 {t0+8*tclk+2n} 0 {t0+8*tclk+3n} {dvdd} {t0+9*tclk+2n} {dvdd} {t0+9*tclk+3n} 0 {t0+10*tclk+2n} 0
+ {t0+10*tclk+3n} {dvdd} {t0+11*tclk+2n} {dvdd} {t0+11*tclk+3n} 0 {t0+13*tclk+2n} 0 {t0+13*tclk+3n} {dvdd}
+ {t0+14*tclk+2n} {dvdd} {t0+14*tclk+3n} 0 {t0+15*tclk+2n} 0 {t0+15*tclk+3n} {dvdd} {t0+16*tclk+2n} {dvdd}
+ {t0+16*tclk+3n} 0 {t0+18*tclk+2n} 0 {t0+18*tclk+3n} {dvdd} {t0+19*tclk+2n} {dvdd} {t0+19*tclk+3n} 0
+ {t0+20*tclk+2n} 0 {t0+20*tclk+3n} {dvdd} {t0+21*tclk+2n} {dvdd} {t0+21*tclk+3n} 0 {t0+23*tclk+2n} 0
+ {t0+23*tclk+3n} {dvdd} {t0+24*tclk+2n} {dvdd} {t0+24*tclk+3n} 0 {t0+25*tclk+2n} 0 {t0+25*tclk+3n} {dvdd}
+ {t0+26*tclk+2n} {dvdd} {t0+26*tclk+3n} 0 {t0+28*tclk+2n} 0 {t0+28*tclk+3n} {dvdd} {t0+29*tclk+2n} {dvdd}
+ {t0+29*tclk+3n} 0 {t0+30*tclk+2n} 0 {t0+30*tclk+3n} {dvdd} {t0+31*tclk+2n} {dvdd} {t0+31*tclk+3n} 0)
vup dac_up 0 0
vdn dac_dn 0 0

* inputs +0.2, -0.2, +0.1, -0.1 and 0 V differential, 1 kOhm a side
vinp vinp_src 0 pwl(0 {0.6+0.1} {t0+9*tclk+50n} {0.6+0.1} {t0+9*tclk+60n} {0.6+-0.1} {t0+14*tclk+50n} {0.6+-0.1} {t0+14*tclk+60n} {0.6+0.05} {t0+19*tclk+50n} {0.6+0.05} {t0+19*tclk+60n} {0.6+-0.05} {t0+24*tclk+50n} {0.6+-0.05} {t0+24*tclk+60n} {0.6+0})
vinn vinn_src 0 pwl(0 {0.6-0.1} {t0+9*tclk+50n} {0.6-0.1} {t0+9*tclk+60n} {0.6--0.1} {t0+14*tclk+50n} {0.6--0.1} {t0+14*tclk+60n} {0.6-0.05} {t0+19*tclk+50n} {0.6-0.05} {t0+19*tclk+60n} {0.6--0.05} {t0+24*tclk+50n} {0.6--0.05} {t0+24*tclk+60n} {0.6-0})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xcore avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd run smp xfer sel_a dac_up dac_dn cmp_hi cmp_lo adc_analog
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.save v(xcore.outp) v(xcore.outn)

.control
let tstop = 100n + 32*833.333n
tran 0.5n $&tstop 0 2n
let residue = v(xcore.outp) - v(xcore.outn)

* residue 2 ns before the falling edge that ends cycles 1, 2 and 3 of measurement m
foreach m 0 1 2 3 4
  let base = 2 + 4 + 5*$m + 2
  let t1 = 100n + base*833.333n + 416.667n - 2n
  let t2 = t1 + 833.333n
  let t3 = t2 + 833.333n
  meas tran o1_$m find residue at=$&t1
  meas tran o2_$m find residue at=$&t2
  meas tran o3_$m find residue at=$&t3
end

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

* at zero input a gain-2 cycle adds about 2.2 times the OTA offset to twice its input
let zero1 = 1000*o1_4
let zero2 = 1000*(o2_4 - 2*o1_4)
echo "cycle1_output_zero_mv = $&zero1"
echo "residue_zero_mv = $&zero2"
.endc

.end
