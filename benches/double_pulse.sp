double_pulse: two 3 fC pulses 500 ns apart below the hysteresis
* ============================================================================
* double_pulse.sp  Sub-hysteresis re-arming with two 3 fC pulses
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice
.include benches/clock.spice
.include benches/sequencer.spice
.include benches/testbed.spice
.include benches/threshold.spice

.model arosh_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arosh_seq.vvp"]
.options noinit

Vdd  vdd 0 {vdd}
Vpd  pd 0 0

* cfg_shd is 0 for the trip-point ramps, 1 for the first pair of pulses and
* 0 again for the second pair
Vshd shd 0 pwl(0 0 3.7u 0 3.701u {vdd} 5.2u {vdd} 5.201u 0)

* Armed at 0.5 us. THR falls through the upper trip point, rises through the
* lower one, and is placed at 3.7 us. Pairs of 3 fC at 4.2 us and 5.7 us.
xthreshold baseline disc thr arosh_threshold vdd={vdd} place_ns=3700
xq1 anode arosh_charge charge_fc=3 arrival_ns=4200
xq2 anode arosh_charge charge_fc=3 arrival_ns=4700
xq3 anode arosh_charge charge_fc=3 arrival_ns=5700
xq4 anode arosh_charge charge_fc=3 arrival_ns=6200

xtb vdd pd thr baseline anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

.control
save v(xtb.xch.sho) v(thr) v(disc) v(hit) v(baseline)
tran 1n 7u

* Trip points from the ramps with the window held at 3:3
meas tran thr_fire find v(thr) when v(disc)=0.9 rise=1 from=0.6u to=2.6u
meas tran thr_reset find v(thr) when v(disc)=0.9 fall=1 from=2.6u to=3.6u
let hysteresis_mv = 1000 * (thr_reset - thr_fire)
echo "hysteresis_mv = $&hysteresis_mv"

* Threshold above the armed baseline. THR is placed against the BASELINE
* pin, so the threshold is the trip level found on the ramp, carried by the
* pin's drift and less the shaper's own drift since then.
meas tran fire_time when v(disc)=0.9 rise=1 from=0.6u to=2.6u
meas tran sho_fire find v(xtb.xch.sho) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time
meas tran sho_armed avg v(xtb.xch.sho) from=4.0u to=4.19u
meas tran ref_armed avg v(baseline) from=4.0u to=4.19u
let threshold_mv = 12 + 1000 * ((sho_fire - ref_fire) - (sho_armed - ref_armed))
let sho_drift_mv = 1000 * (sho_armed - sho_fire)
echo "threshold_mv = $&threshold_mv"
echo "sho_drift_mv = $&sho_drift_mv"

* Rising HIT edges with the window moved, then held
linearize v(hit)
let high = v(hit) gt 0.9
let hits = 0
let hits_no_shd = 0
let k = 1
while k < length(high)
  if high[k] > high[k-1]
    if time[k] > 4.1e-6
      if time[k] < 5.6e-6
        let hits = hits + 1
      else
        let hits_no_shd = hits_no_shd + 1
      end
    end
  end
  let k = k + 1
end
echo "hits = $&hits"
echo "hits_no_shd = $&hits_no_shd"
.endc
.end
