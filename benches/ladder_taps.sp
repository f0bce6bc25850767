Ladder thresholds against Vref/4 at the first comparator decision after PD falls and in the steady state
* PD falls 10 ns before a clock rising edge, as in the wake-up bench, and the first strobe
* follows the next falling edge, so the first decision is taken half a clock period and 10 ns
* after PD falls. The strobe comes a few ns later still, so that instant errs on the early side.

.param tclk=833.333n tpd=0.5u

vavdd avdd 0 {vdd}

* references straight from the sources, as in the converter's benches
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4

* pd_avdd from the level shifter, which swings to AVDD
vpd pd_src 0 pwl(0 {vdd} {tpd-1n} {vdd} {tpd+1n} 0)
rpd pd_src pd 100

xladder avdd 0 pd vrefp vrefn tap_hi tap_lo ladder

* the reference pairs of both comparators, 2 by 1 um, in the decision state with their drains
* precharged to AVDD and the tail pulled to VSS
xrefp_hi avdd tap_hi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xrefn_hi avdd tap_lo 0 0 sg13_lv_nmos w=2u l=1u ng=1
xrefp_lo avdd tap_hi 0 0 sg13_lv_nmos w=2u l=1u ng=1
xrefn_lo avdd tap_lo 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
save tap_hi tap_lo
tran 1n 3u 0 5n
let tc = 833.333n
let tpd = 0.5u
let tdecide = tpd + 10n + tc/2
let quarter = (0.8 - 0.4)/4
let difference = v(tap_hi) - v(tap_lo)
meas tran first_difference find difference at=$&tdecide
meas tran steady_difference avg difference from=2.5u to=3u
let first_error = 1000*abs(first_difference - quarter)
let steady_error = 1000*abs(steady_difference - quarter)
let worst = first_error
if steady_error > first_error
  let worst = steady_error
end
meas tran tap_hi_steady avg v(tap_hi) from=2.5u to=3u
meas tran tap_lo_steady avg v(tap_lo) from=2.5u to=3u
echo "first_decision_error_mv = $&first_error"
echo "steady_error_mv = $&steady_error"
echo "threshold_error_mv = $&worst"
echo "tap_hi_v = $&tap_hi_steady"
echo "tap_lo_v = $&tap_lo_steady"
.endc

.end
