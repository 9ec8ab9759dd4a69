supply: threshold above the baseline at VDD less and more 0.1 V, THR fixed against the BASELINE pin
* ============================================================================
* supply.sp  Threshold movement with the supply for a fixed THR
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.options noinit

* Two channels at 0.1 V under and over the corner's supply, each with THR
* set by the same offset ramp against its own BASELINE pin, as a threshold
* DAC referred to that pin would set it. The trip offset of each is where
* its comparator fires. For a fixed DAC word the threshold above the
* baseline moves by the difference of the two.

Vlow_supply  vdd_low  0 {vdd - 0.1}
Vhigh_supply vdd_high 0 {vdd + 0.1}
Vzero        zero     0 0

Vramp ramp 0 pwl(0 0.02 0.2u 0.02 2.2u -0.06)

Bthr_low  thr_source_low  0 v = v(baseline_low) + v(ramp)
Rthr_low  thr_source_low  thr_low 1k
Bthr_high thr_source_high 0 v = v(baseline_high) + v(ramp)
Rthr_high thr_source_high thr_high 1k

xdetector_low  anode_low  in_low  arosh_detector
xdetector_high anode_high in_high arosh_detector
xlow  vdd_low  0 zero in_low  thr_low  baseline_low  zero zero zero zero zero
+     zero zero zero zero disc_low  hit_low  arosh_channel
xhigh vdd_high 0 zero in_high thr_high baseline_high zero zero zero zero zero
+     zero zero zero zero disc_high hit_high arosh_channel
Cload_low  baseline_low  0 5p
Cload_high baseline_high 0 5p

.control
save v(thr_low) v(thr_high) v(baseline_low) v(baseline_high) v(xlow.disc_raw) v(xhigh.disc_raw)
+    v(xlow.sho) v(xhigh.sho)
tran 2n 2.2u

meas tran fire_low  when v(xlow.disc_raw)=0.8 rise=1 from=0.2u
meas tran fire_high when v(xhigh.disc_raw)=0.8 rise=1 from=0.2u
meas tran thr_fire_low  find v(thr_low) at=$&fire_low
meas tran ref_fire_low  find v(baseline_low) at=$&fire_low
meas tran thr_fire_high find v(thr_high) at=$&fire_high
meas tran ref_fire_high find v(baseline_high) at=$&fire_high
meas tran baseline_low_v  avg v(baseline_low) from=0.1u to=0.2u
meas tran baseline_high_v avg v(baseline_high) from=0.1u to=0.2u

let trip_low_mv  = 1000 * (thr_fire_low - ref_fire_low)
let trip_high_mv = 1000 * (thr_fire_high - ref_fire_high)
let threshold_shift_mv = abs(trip_high_mv - trip_low_mv)
let baseline_shift_mv = 1000 * (baseline_high_v - baseline_low_v)
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "threshold_shift_mv = $&threshold_shift_mv"
.endc
.end
