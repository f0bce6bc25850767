DEMICA comparator trip point at +Vref/4, found by bisection from both sides
* Each pass strobes four times, 1 us apart: far below the threshold, at the rising test
* level, far above it, and at the falling test level. The far strobes leave the output latch
* and the StrongARM's nodes as a staircase would leave them just before it crosses.

* The signal inputs sit at the OTA's output common mode at each corner (596.2, 588.4 and
* 609.7 mV from the converter's DC deck), picked by the corner's supply, since the threshold
* follows the difference between that and the taps' 0.6 V.
.param cm={vdd < 1.14 ? 0.5884 : (vdd > 1.26 ? 0.6097 : 0.5962)}
.param reference=0.1 span=0.06 rise=0.1 fall=0.1

vavdd avdd 0 {vdd}
vpd pd 0 0

* strobe as the clock generator gives it, high for the second half of each microsecond
vstrobe strobe_source 0 pulse(0 {dvdd} 0.3u 2n 2n 0.5u 1u)
rstrobe strobe_source strobe 100

* ladder taps three and five eighths of the way down from VREFP (0.8 V) to VREFN (0.4 V), behind the string's 9.4 kOhm and the 2.4 pF decoupling
vrefp tap_hi_source 0 0.65
vrefn tap_lo_source 0 0.55
rrefp tap_hi_source tap_hi 9.4k
rrefn tap_lo_source tap_lo 9.4k
crefp tap_hi 0 2.4p
crefn tap_lo 0 2.4p

* OTA outputs, each step 0.3 us before the strobe rises
vinp outp_source 0 pwl(0 {cm + (reference - span)/2} 1u {cm + (reference - span)/2}
+ 1.002u {cm + rise/2} 2u {cm + rise/2} 2.002u {cm + (reference + span)/2}
+ 3u {cm + (reference + span)/2} 3.002u {cm + fall/2})
vinn outn_source 0 pwl(0 {cm - (reference - span)/2} 1u {cm - (reference - span)/2}
+ 1.002u {cm - rise/2} 2u {cm - rise/2} 2.002u {cm - (reference + span)/2}
+ 3u {cm - (reference + span)/2} 3.002u {cm - fall/2})
rinp outp_source outp 1k
rinn outn_source outn 1k
coutp outp 0 1p
coutn outn 0 1p

xcmp avdd 0 pd strobe outp outn tap_hi tap_lo out comparator

* the sequencer's input buffer and its wire
cout out 0 10f

.save v(out) v(avdd)

.control
set num_threads=1

* the trip point lies within 60 mV of the 0.1 V reference, so each bracket starts there
set rise_low = 0.04
set rise_high = 0.16
set fall_low = 0.04
set fall_high = 0.16
set bracket = 1

repeat 10
  let rise = ($rise_low + $rise_high)/2
  let fall = ($fall_low + $fall_high)/2
  alterparam rise = $&rise
  alterparam fall = $&fall
  reset
  tran 1n 3.8u 0 5n
  meas tran below find v(out) at=0.78u
  meas tran rising find v(out) at=1.78u
  meas tran above find v(out) at=2.78u
  meas tran falling find v(out) at=3.78u
  meas tran supply find v(avdd) at=3.78u
  let half = supply/2
  if below gt half
    set bracket = 0
  end
  if above lt half
    set bracket = 0
  end
  let rise = ($rise_low + $rise_high)/2
  let fall = ($fall_low + $fall_high)/2
  if rising gt half
    set rise_high = $&rise
  else
    set rise_low = $&rise
  end
  if falling gt half
    set fall_high = $&fall
  else
    set fall_low = $&fall
  end
end

let trip_rising = ($rise_low + $rise_high)/2
let trip_falling = ($fall_low + $fall_high)/2
let error_rising = 1000*abs(trip_rising - 0.1)
let error_falling = 1000*abs(trip_falling - 0.1)
let worst = error_rising
if error_falling gt error_rising
  let worst = error_falling
end

* a trip point outside the first bracket is reported as the bracket's edge
if $bracket eq 0
  let worst = 60
end
let trip_rising_mv = 1000*trip_rising
let trip_falling_mv = 1000*trip_falling
let resolution_mv = 1000*($rise_high - $rise_low)
echo "trip_rising_mv = $&trip_rising_mv"
echo "trip_falling_mv = $&trip_falling_mv"
echo "resolution_mv = $&resolution_mv"
echo "threshold_error_mv = $&worst"
.endc

.end
