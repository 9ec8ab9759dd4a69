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

* Armed at 1.0 us, threshold placed at 1.85 us on the quiet baseline
xthreshold baseline disc thr arosh_threshold vdd={vdd} down_start_ns=1000
+          down_end_ns=1800 up_end_ns=2800 place_ns=1850

* 5 fC, a 20 fC train at 1 MHz with 3 fC half way, then 100 fC
xq5    anode arosh_charge charge_fc=5   arrival_ns=2100
xt1    anode arosh_charge charge_fc=20  arrival_ns=2400
xs1    anode arosh_charge charge_fc=3   arrival_ns=2900
xt2    anode arosh_charge charge_fc=20  arrival_ns=3400
xs2    anode arosh_charge charge_fc=3   arrival_ns=3900
xt3    anode arosh_charge charge_fc=20  arrival_ns=4400
xs3    anode arosh_charge charge_fc=3   arrival_ns=4900
xq100  anode arosh_charge charge_fc=100 arrival_ns=5300

xtb vdd pd thr baseline anode shd hit disc arosh_testbed vdd={vdd} fast_cycles=20 settle_cycles=20

* ----------------------------------------------------------------------------
* Chain carrying 50 nA of detector current
* ----------------------------------------------------------------------------

* Bias, CSA, shaper and comparator of the channel with FAST low and the
* threshold out of reach. The current flows from the start, so the chain
* begins at its operating point with the reset carrying it. The HIT gates
* and a second sequencer are left out, because a whole second channel
* doubles the run time.
.subckt rate_chain VDD IN SHO
xbias   VDD 0 0 ib_csa ib_shp ib_disc                       arosh_bias
xcsa    VDD 0 0 ib_csa IN cso 0 pz                          arosh_csa
xshaper VDD 0 0 ib_shp cso pz SHO 0 0 baseline              arosh_shaper
xdisc   VDD 0 0 ib_disc SHO thr 0 0 0 0 0 0 disc_raw        arosh_disc
Vthr           thr      0 1.2
Cwire_cso      cso      0 30f
Cwire_pz       pz       0 10f
Cwire_sho      SHO      0 30f
Cwire_disc_raw disc_raw 0 10f
Cload_baseline baseline 0 5p
.ends rate_chain

xdet_leak anode_leak in_leak arosh_detector
Ileak     anode_leak 0 dc 50n
xq5_leak  anode_leak arosh_charge charge_fc=5 arrival_ns=2100
xleak vdd in_leak sho_leak rate_chain

.control
save v(xtb.xch.sho) v(sho_leak) v(disc) v(hit) v(baseline)
tran 1n 6.25u

* Waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata rate_wave.txt v(xtb.xch.sho) v(sho_leak) v(hit) v(baseline)

* Threshold above the quiet baseline, placed against the BASELINE pin
meas tran fire_time when v(disc)=0.9 rise=1 from=1.0u to=1.8u
meas tran sho_fire find v(xtb.xch.sho) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time
meas tran sho_quiet avg v(xtb.xch.sho) from=1.9u to=2.09u
meas tran ref_quiet avg v(baseline) from=1.9u to=2.09u
let threshold_mv = 12 + 1000 * ((sho_fire - ref_fire) - (sho_quiet - ref_quiet))
echo "threshold_mv = $&threshold_mv"

* 5 fC with and without detector current, each from its own baseline
meas tran peak_5 max v(xtb.xch.sho) from=2.1u to=2.3u
meas tran base_leak avg v(sho_leak) from=1.9u to=2.09u
meas tran peak_leak max v(sho_leak) from=2.1u to=2.3u
let gain_change_pct = 100 * ((peak_leak - base_leak) / (peak_5 - sho_quiet) - 1)
echo "gain_change_pct = $&gain_change_pct"

* Baseline before each 3 fC pulse, the largest move from the quiet baseline
meas tran base_s1 avg v(xtb.xch.sho) from=2.84u to=2.89u
meas tran base_s2 avg v(xtb.xch.sho) from=3.84u to=3.89u
meas tran base_s3 avg v(xtb.xch.sho) from=4.84u to=4.89u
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

* Undershoot after 100 fC against the baseline just before it, over the
* whole tail and from 300 ns on, where the shaper's own pulse has ended.
* The baseline recovers from the train by under 0.2 mV in this window.
meas tran base_100 avg v(xtb.xch.sho) from=5.15u to=5.29u
meas tran peak_100 max v(xtb.xch.sho) from=5.3u to=5.4u
meas tran peak_100_at max_at v(xtb.xch.sho) from=5.3u to=5.4u
meas tran low_100 min v(xtb.xch.sho) from=$&peak_100_at to=6.2u
meas tran low_100_tail min v(xtb.xch.sho) from=5.6u to=6.2u
let undershoot_pct = 100 * (base_100 - low_100) / (peak_100 - base_100)
let undershoot_tail_pct = 100 * (base_100 - low_100_tail) / (peak_100 - base_100)
echo "undershoot_pct = $&undershoot_pct"
echo "undershoot_tail_pct = $&undershoot_tail_pct"

* HIT edges within 150 ns of each 3 fC arrival
linearize v(hit)
let arrivals = vector(3)
let arrivals[0] = 2.9e-6
let arrivals[1] = 3.9e-6
let arrivals[2] = 4.9e-6
let high = v(hit) gt 0.9
let train_3fc_hits = 0
let k = 1
while k < length(high)
  if high[k] > high[k-1]
    let n = 0
    while n < 3
      let late = time[k] - arrivals[n]
      if late > 0
        if late < 150e-9
          let train_3fc_hits = train_3fc_hits + 1
        end
      end
      let n = n + 1
    end
  end
  let k = k + 1
end
echo "train_3fc_hits = $&train_3fc_hits"
echo "train_3fc_pulses = 3"
.endc
.end
