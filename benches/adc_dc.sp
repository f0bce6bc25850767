DEMICA DC inputs at one corner
* Four inputs are converted, each by the conversion that starts after it settles, and every
* code is read at the middle of its DONE pulse. benches/adc_dc.tcl runs the deck once for
* the four lower and once for the four upper inputs of the eight.

.include "$ROOT/spice/adc_analog.spice"
.include "$ROOT/spice/demica.spice"
.model sequencer_model d_cosim simulation="ivlng" delay=0.1n sim_args=["$ROOT/build/sequencer.vvp"]

.param tclk=833.333n t0=100n
.param in1=-0.375 in2=-0.1015 in3=-0.0985 in4=-0.0305
.csparam in1={in1} in2={in2} in3={in3} in4={in4}

* supplies and references from the bench
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* clock and power-down through 100 Ohm with 2 ns edges; PD falls 10 ns before a rising edge
vclk clk_src 0 pulse(0 {dvdd} {t0-1n} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {dvdd} {t0+2*tclk-11n} {dvdd} {t0+2*tclk-9n} 0)
rpd pd_src pd 100

* input source, 1 kOhm a side, changed while pair A is not tracking
vinp vinp_src 0 pwl(0 {0.6+ in1/2} {t0+11*tclk} {0.6+ in1/2} {t0+11*tclk+10n} {0.6+ in2/2} {t0+23*tclk} {0.6+ in2/2} {t0+23*tclk+10n} {0.6+ in3/2} {t0+35*tclk} {0.6+ in3/2} {t0+35*tclk+10n} {0.6+ in4/2})
vinn vinn_src 0 pwl(0 {0.6- in1/2} {t0+11*tclk} {0.6- in1/2} {t0+11*tclk+10n} {0.6- in2/2} {t0+23*tclk} {0.6- in2/2} {t0+23*tclk+10n} {0.6- in3/2} {t0+35*tclk} {0.6- in3/2} {t0+35*tclk+10n} {0.6- in4/2})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

xdut avdd dvdd 0 vinp vinn vrefp vrefn vcm clk pd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done ready demica

.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(done) v(ready) v(dvdd)

.control
* At each corner a relative tolerance of 1e-3 gave the same eight codes as 1e-4, and a step
* limit of 10 ns the same codes as 2 ns. The time points are spent on the clock edges.
option reltol=1e-3
tran 0.5n 45.8u 0 10n
shell rm -f codes.txt
foreach k 1 2 3 4
  let vin = in$k
  let t = 100n + (2 + 4 + 12*$k)*833.333n + 416.667n
  meas tran vhigh find v(dvdd) at=$&t
  meas tran vdone find v(done) at=$&t
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran vbit find v(code$bit) at=$&t
    let code = code + weight*(vbit gt vhigh/2)
    let weight = 2*weight
  end
  if vdone gt vhigh/2
    echo "$&vin $&code" >> codes.txt
  else
    echo "$&vin no-done-pulse" >> codes.txt
  end
  echo "code_$k = $&code"
end
.endc

.end
