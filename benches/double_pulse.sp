double_pulse: two 3 fC pulses 500 ns apart below the hysteresis
* ============================================================================
* double_pulse.sp  Sub-hysteresis re-arming with two 3 fC pulses
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.model arosh_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arosh_seq.vvp"]
.options noinit

Vdd  vdd 0 {vdd}
Vpd  pd 0 0

* cfg_shd is 0 for the trip-point ramps, 1 for the first pair of pulses and
* 0 again for the second pair
Vshd shd 0 pwl(0 0 3.7u 0 3.701u {vdd} 5.2u {vdd} 5.201u 0)

* Armed at 0.5 us. THR falls through the upper trip point, rises through the
* lower one, and is placed at 3.7 us. Pairs of 3 fC at 4.2 us and 5.7 us.
xthreshold xtb.xch.sho disc thr arosh_threshold vdd={vdd} place_ns=3700
xq1 anode arosh_charge charge_fc=3 arrival_ns=4200
xq2 anode arosh_charge charge_fc=3 arrival_ns=4700
xq3 anode arosh_charge charge_fc=3 arrival_ns=5700
xq4 anode arosh_charge charge_fc=3 arrival_ns=6200

xtb vdd pd thr anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

.control
save v(xtb.xch.sho) v(thr) v(disc) v(hit) v(xthreshold.baseline)
tran 1n 7u

* Trip points from the ramps with the window held at 3:3
meas tran thr_fire find v(thr) when v(disc)=0.9 rise=1 from=0.6u to=2.6u
meas tran thr_reset find v(thr) when v(disc)=0.9 fall=1 from=2.6u to=3.6u
let hysteresis_mv = 1000 * (thr_reset - thr_fire)
echo "hysteresis_mv = $&hysteresis_mv"

meas tran baseline_sampled find v(xthreshold.baseline) at=3.6u
meas tran baseline_armed avg v(xtb.xch.sho) from=4.0u to=4.19u
let threshold_mv = 12 + 1000 * (baseline_sampled - baseline_armed)
echo "threshold_mv = $&threshold_mv"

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
