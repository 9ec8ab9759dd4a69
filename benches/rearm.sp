rearm: pulses in flight at re-arming and during lockout
* ============================================================================
* rearm.sp  HIT timing for pulses near re-arming and during lockout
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

* From 12.3 us THR is held under the baseline for 2 us, and the FIRED
* time-out must end HIT
xthreshold baseline disc thr arosh_threshold vdd={vdd} place_ns=2700
+          stuck_start_ns=12300 stuck_end_ns=14300

* 20 fC, then a second 20 fC about 60 ns after DISC falls (lockout)
xa1 anode arosh_charge charge_fc=20 arrival_ns=3200
xa2 anode arosh_charge charge_fc=20 arrival_ns=3330

* 20 fC, then 3 fC swept in 10 ns steps across the cycles where SHIFT
* falls at re-arming, one pair every 450 ns
xs00 anode arosh_charge charge_fc=20 arrival_ns=4200
xt00 anode arosh_charge charge_fc=3  arrival_ns=4270
xs01 anode arosh_charge charge_fc=20 arrival_ns=4650
xt01 anode arosh_charge charge_fc=3  arrival_ns=4730
xs02 anode arosh_charge charge_fc=20 arrival_ns=5100
xt02 anode arosh_charge charge_fc=3  arrival_ns=5190
xs03 anode arosh_charge charge_fc=20 arrival_ns=5550
xt03 anode arosh_charge charge_fc=3  arrival_ns=5650
xs04 anode arosh_charge charge_fc=20 arrival_ns=6000
xt04 anode arosh_charge charge_fc=3  arrival_ns=6110
xs05 anode arosh_charge charge_fc=20 arrival_ns=6450
xt05 anode arosh_charge charge_fc=3  arrival_ns=6570
xs06 anode arosh_charge charge_fc=20 arrival_ns=6900
xt06 anode arosh_charge charge_fc=3  arrival_ns=7030
xs07 anode arosh_charge charge_fc=20 arrival_ns=7350
xt07 anode arosh_charge charge_fc=3  arrival_ns=7490
xs08 anode arosh_charge charge_fc=20 arrival_ns=7800
xt08 anode arosh_charge charge_fc=3  arrival_ns=7950
xs09 anode arosh_charge charge_fc=20 arrival_ns=8250
xt09 anode arosh_charge charge_fc=3  arrival_ns=8410
xs10 anode arosh_charge charge_fc=20 arrival_ns=8700
xt10 anode arosh_charge charge_fc=3  arrival_ns=8870
xs11 anode arosh_charge charge_fc=20 arrival_ns=9150
xt11 anode arosh_charge charge_fc=3  arrival_ns=9330
xs12 anode arosh_charge charge_fc=20 arrival_ns=9600
xt12 anode arosh_charge charge_fc=3  arrival_ns=9790
xs13 anode arosh_charge charge_fc=20 arrival_ns=10050
xt13 anode arosh_charge charge_fc=3  arrival_ns=10250
xs14 anode arosh_charge charge_fc=20 arrival_ns=10500
xt14 anode arosh_charge charge_fc=3  arrival_ns=10710
xs15 anode arosh_charge charge_fc=20 arrival_ns=10950
xt15 anode arosh_charge charge_fc=3  arrival_ns=11170
xs16 anode arosh_charge charge_fc=20 arrival_ns=11400
xt16 anode arosh_charge charge_fc=3  arrival_ns=11630

* A last 20 fC pulse must still give a hit. It comes 320 ns after the last
* 3 fC pulse, because a hit from that pulse re-arms the channel about 230 ns
* after it arrives at tt, and a pulse in flight at re-arming is dropped.
xlast anode arosh_charge charge_fc=20 arrival_ns=11950

xtb vdd pd thr baseline anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

.control
save v(hit) v(xtb.xch.disc_raw) v(xtb.shift) v(xtb.xch.sho) v(disc) v(baseline)
tran 1n 14.6u

* Threshold above the armed baseline, placed against the BASELINE pin
meas tran fire_time when v(disc)=0.9 rise=1 from=0.6u to=2.6u
meas tran sho_fire find v(xtb.xch.sho) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time
meas tran sho_armed avg v(xtb.xch.sho) from=3.0u to=3.19u
meas tran ref_armed avg v(baseline) from=3.0u to=3.19u
let threshold_mv = 12 + 1000 * ((sho_fire - ref_fire) - (sho_armed - ref_armed))
let sho_drift_mv = 1000 * (sho_armed - sho_fire)
echo "threshold_mv = $&threshold_mv"
echo "sho_drift_mv = $&sho_drift_mv"

meas tran disc_fall when v(xtb.xch.disc_raw)=0.9 fall=1 from=3.2u to=3.33u
let second_after_fall_ns = 1e9 * (3.33e-6 - disc_fall)
echo "second_after_fall_ns = $&second_after_fall_ns"

* HIT edges after the threshold is placed, up to the stuck comparator
linearize v(hit)
let high = v(hit) gt 0.9
let edges = 0
let k = 1
while k < length(high)
  if high[k] > high[k-1]
    if time[k] > 3.1e-6
      if time[k] < 12.3e-6
        let edges = edges + 1
      end
    end
  end
  let k = k + 1
end
set edges = "$&edges"
setplot tran1

* Lag of every HIT edge behind the comparator edge before it. A HIT that
* waits for GATE lags by up to a clock period.
let hit_lag = 0
let k = 1
while k <= $edges
  meas tran hit_edge when v(hit)=0.9 rise=$&k from=3.1u
  meas tran disc_edge when v(xtb.xch.disc_raw)=0.9 rise=last from=3.1u to=$&hit_edge
  let lag = 1e9 * (hit_edge - disc_edge)
  if lag > hit_lag
    let hit_lag = lag
  end
  let k = k + 1
end
meas tran last_hit max v(hit) from=11.95u to=12.25u
let final_hits = last_hit gt 0.9
echo "hit_edges = $edges"
echo "hit_lag_ns = $&hit_lag"
echo "final_hits = $&final_hits"

* HIT held by a stuck comparator
meas tran stuck_rise when v(hit)=0.9 rise=1 from=12.3u
meas tran stuck_fall when v(hit)=0.9 fall=1 from=12.3u
let stuck_hit_ns = 1e9 * (stuck_fall - stuck_rise)
echo "stuck_hit_ns = $&stuck_hit_ns"
.endc
.end
