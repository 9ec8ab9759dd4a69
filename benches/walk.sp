walk: HIT timing of 5 and 100 fC at the 12 mV threshold
* ============================================================================
* walk.sp  Time walk between 5 and 100 fC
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
Vshd shd 0 {vdd}

* Armed at 0.5 us, threshold placed at 2.7 us, 5 fC at 3.2 us, 100 fC 2 us later
xthreshold baseline disc thr arosh_threshold vdd={vdd} place_ns=2700
xq5   anode arosh_charge charge_fc=5   arrival_ns=3200
xq100 anode arosh_charge charge_fc=100 arrival_ns=5200

xtb vdd pd thr baseline anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

.control
save v(xtb.xch.sho) v(thr) v(disc) v(hit) v(vdd) v(baseline) v(xtb.shift) v(xtb.gate)
tran 0.2n 5.5u

* Threshold above the armed baseline. THR is placed against the BASELINE
* pin, so the threshold is the trip level found on the ramp, carried by the
* pin's drift and less the shaper's own drift since then.
meas tran fire_time when v(disc)=0.9 rise=1 from=0.6u to=2.6u
meas tran sho_fire find v(xtb.xch.sho) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time
meas tran sho_armed avg v(xtb.xch.sho) from=3.0u to=3.19u
meas tran ref_armed avg v(baseline) from=3.0u to=3.19u
let threshold_mv = 12 + 1000 * ((sho_fire - ref_fire) - (sho_armed - ref_armed))
let sho_drift_mv = 1000 * (sho_armed - sho_fire)
echo "threshold_mv = $&threshold_mv"
echo "sho_drift_mv = $&sho_drift_mv"
let sho_level = sho_armed + threshold_mv / 1000
let supply = v(vdd)[0]

* Crossing times and walk come from arosh.walk
echo "vdd = $&supply" > walk_setup.txt
echo "sho_level_v = $&sho_level" >> walk_setup.txt
echo "inject_5fc_ns = 3200" >> walk_setup.txt
echo "inject_100fc_ns = 5200" >> walk_setup.txt
let sho = v(xtb.xch.sho)
set wr_singlescale
set wr_vecnames
wrdata walk_wave.txt hit sho

* Hit timing for the datasheet
wrdata walk_timing.txt v(disc) v(xtb.shift) v(xtb.gate) v(hit) sho
.endc
.end
