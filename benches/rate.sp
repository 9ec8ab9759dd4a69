rate: 5 fC gain at 50 nA, 3 fC hits in a 20 fC train, undershoot after 100 fC
* ============================================================================
* rate.sp  Channel under detector current and pulse rate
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

* ----------------------------------------------------------------------------
* Channel with the sequencer
* ----------------------------------------------------------------------------

* Armed at 1.0 us, threshold placed at 2.1 us on the quiet baseline
xthreshold baseline disc thr arosh_threshold vdd={vdd} down_start_ns=1000
+          down_end_ns=2000 up_end_ns=3000 place_ns=2100

* 5 fC, then 100 fC, then a 20 fC train at 1 MHz with 3 fC between
xq5    anode arosh_charge charge_fc=5   arrival_ns=2500
xq100  anode arosh_charge charge_fc=100 arrival_ns=3000
xt1    anode arosh_charge charge_fc=20  arrival_ns=4500
xs1    anode arosh_charge charge_fc=3   arrival_ns=5000
xt2    anode arosh_charge charge_fc=20  arrival_ns=5500
xs2    anode arosh_charge charge_fc=3   arrival_ns=6000
xt3    anode arosh_charge charge_fc=20  arrival_ns=6500
xs3    anode arosh_charge charge_fc=3   arrival_ns=7000

xtb vdd pd thr baseline anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

* ----------------------------------------------------------------------------
* Channel carrying 50 nA of detector current
* ----------------------------------------------------------------------------

* The current flows from the start and FAST stays low, so this channel
* begins at its operating point with the reset carrying the current. Its
* threshold is out of reach and its HIT gate closed.
Vthr_leak thr_leak 0 1.2
xdet_leak anode_leak in_leak arosh_detector
Ileak     anode_leak 0 dc 50n
xq5_leak  anode_leak arosh_charge charge_fc=5 arrival_ns=2500
xleak vdd 0 pd in_leak thr_leak baseline_leak 0 0 0 0 0 0 0 0 0 disc_leak hit_leak
+     arosh_channel
Cload_leak baseline_leak 0 5p

.control
save v(xtb.xch.sho) v(xleak.sho) v(thr) v(disc) v(hit) v(baseline)
tran 1n 7.2u

* Threshold above the quiet baseline, placed against the BASELINE pin
meas tran fire_time when v(disc)=0.9 rise=1 from=1.0u to=2.0u
meas tran sho_fire find v(xtb.xch.sho) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time
meas tran sho_quiet avg v(xtb.xch.sho) from=2.2u to=2.49u
meas tran ref_quiet avg v(baseline) from=2.2u to=2.49u
let threshold_mv = 12 + 1000 * ((sho_fire - ref_fire) - (sho_quiet - ref_quiet))
echo "threshold_mv = $&threshold_mv"

* 5 fC with and without detector current, each from its own baseline
meas tran peak_5 max v(xtb.xch.sho) from=2.5u to=2.7u
meas tran base_leak avg v(xleak.sho) from=2.2u to=2.49u
meas tran peak_leak max v(xleak.sho) from=2.5u to=2.7u
let gain_change_pct = 100 * ((peak_leak - base_leak) / (peak_5 - sho_quiet) - 1)
echo "gain_change_pct = $&gain_change_pct"

* Undershoot after 100 fC, against the baseline just before it
meas tran base_100 avg v(xtb.xch.sho) from=2.85u to=2.99u
meas tran peak_100 max v(xtb.xch.sho) from=3.0u to=3.2u
meas tran low_100 min v(xtb.xch.sho) from=3.15u to=4.45u
let undershoot_pct = 100 * (base_100 - low_100) / (peak_100 - base_100)
echo "undershoot_pct = $&undershoot_pct"

* Baseline before each 3 fC pulse, the largest move from the quiet baseline
meas tran base_s1 avg v(xtb.xch.sho) from=4.94u to=4.99u
meas tran base_s2 avg v(xtb.xch.sho) from=5.94u to=5.99u
meas tran base_s3 avg v(xtb.xch.sho) from=6.94u to=6.99u
let shifts = vector(3)
let shifts[0] = 1000 * (base_s1 - sho_quiet)
let shifts[1] = 1000 * (base_s2 - sho_quiet)
let shifts[2] = 1000 * (base_s3 - sho_quiet)
let k_worst = 0
let k = 1
while k < 3
  if abs(shifts[k]) > abs(shifts[k_worst])
    let k_worst = k
  end
  let k = k + 1
end
let baseline_shift_mv = shifts[k_worst]
echo "baseline_shift_mv = $&baseline_shift_mv"

* HIT edges within 150 ns of each 3 fC arrival, which fall on whole
* microseconds while the 20 fC pulses fall half way
linearize v(hit)
let high = v(hit) gt 0.9
let train_3fc_hits = 0
let k = 1
while k < length(high)
  if high[k] > high[k-1]
    let arrival = floor(time[k] * 1e6 + 0.5) * 1e-6
    let late = time[k] - arrival
    if arrival > 4.9e-6
      if late > 0
        if late < 150e-9
          let train_3fc_hits = train_3fc_hits + 1
        end
      end
    end
  end
  let k = k + 1
end
echo "train_3fc_hits = $&train_3fc_hits"
echo "train_3fc_pulses = 3"
.endc
.end
