rearm: pulses in flight at re-arming and during lockout
* ============================================================================
* rearm.sp  HIT timing for pulses near re-arming and during lockout
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.model arosh_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arosh_seq.vvp"]
.options noinit

Vdd  vdd 0 {vdd}
Vpd  pd 0 0
Vshd shd 0 {vdd}

xthreshold xtb.xch.sho disc thr arosh_threshold vdd={vdd} place_ns=2700

* 20 fC, then a second 20 fC about 60 ns after DISC falls (lockout)
xa1 anode arosh_charge charge_fc=20 arrival_ns=3200
xa2 anode arosh_charge charge_fc=20 arrival_ns=3330

* 20 fC, then 3 fC swept across the cycles where SHIFT falls (re-arming)
xb1 anode arosh_charge charge_fc=20 arrival_ns=4200
xb2 anode arosh_charge charge_fc=3  arrival_ns=4340
xc1 anode arosh_charge charge_fc=20 arrival_ns=5200
xc2 anode arosh_charge charge_fc=3  arrival_ns=5355
xd1 anode arosh_charge charge_fc=20 arrival_ns=6200
xd2 anode arosh_charge charge_fc=3  arrival_ns=6370
xe1 anode arosh_charge charge_fc=20 arrival_ns=7200
xe2 anode arosh_charge charge_fc=3  arrival_ns=7385

* A last 20 fC pulse must still give a hit
xf1 anode arosh_charge charge_fc=20 arrival_ns=8200

xtb vdd pd thr anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

.control
save v(hit) v(xtb.xch.disc_raw) v(xtb.shift)
tran 0.5n 8.6u

meas tran disc_fall when v(xtb.xch.disc_raw)=0.9 fall=1 from=3.2u to=3.33u
let second_after_fall_ns = 1e9 * (3.33e-6 - disc_fall)
echo "second_after_fall_ns = $&second_after_fall_ns"

* HIT edges after the threshold is placed
linearize v(hit)
let high = v(hit) gt 0.9
let edges = 0
let k = 1
while k < length(high)
  if high[k] > high[k-1]
    if time[k] > 3.1e-6
      let edges = edges + 1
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
meas tran last_hit max v(hit) from=8.2u to=8.5u
let final_hits = last_hit gt 0.9
echo "hit_edges = $edges"
echo "hit_lag_ns = $&hit_lag"
echo "final_hits = $&final_hits"
.endc
.end
