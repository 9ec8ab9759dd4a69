wakeup: from a long power-down to armed, beside a channel that never sleeps
* ============================================================================
* wakeup.sp  Wake-up from power-down against a settled reference channel
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice
.include benches/clock.spice
.include benches/sequencer.spice

.model arosh_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arosh_seq.vvp"]
.options noinit

* The d_cosim sequencer allows one analysis a run, so both starts run at
* once on one sequencer, which sees the OR of their comparators. Channel low
* starts with IN at 0 V and draws 20 nA of detector leakage out of its anode
* through the whole run, channel high starts with IN at VDD. Channel ref
* never powers down and holds both FAST inputs low, so its SHO is the
* settled baseline and its IN the settled operating point at every instant.

Vdd    vdd 0 {vdd}
Vshd   shd 0 {vdd}
Vlow   low 0 0
Vreset rst_n 0 pwl(0 0 20n 0 20.2n {vdd})

* PD released at 0.5 us with a 1 ns edge through 1 kOhm
Vpd    pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rpd    pd_source pd 1k

* THR is held well above the baseline: this bench judges arming, not hits
Vthr   thr_source 0 0.6
Rthr   thr_source thr 1k

xclock vdd 0 clk arosh_clock vdd={vdd}
xor_disc disc_low disc_high 0 0 vdd vdd disc sky130_fd_sc_hd__or2_1
xseq   vdd 0 clk rst_n pd disc shd fast_csa fast_shaper shift gate arosh_sequencer
+      vdd={vdd} fast_cycles=200 settle_cycles=100 lockout_cycles=10

* 5 fC in every channel 250 ns after the expected GATE edge
xdet_low  anode_low  in_low  arosh_detector
xdet_high anode_high in_high arosh_detector
xdet_ref  anode_ref  in_ref  arosh_detector
xq_low    anode_low  arosh_charge charge_fc=5 arrival_ns=4800
xq_high   anode_high arosh_charge charge_fc=5 arrival_ns=4800
xq_ref    anode_ref  arosh_charge charge_fc=5 arrival_ns=4800
Ileak     anode_low  0 dc 20n

xlow  vdd 0 pd  in_low  thr baseline_low  0 0 0 0 0 fast_csa fast_shaper shift gate disc_low  hit_low  arosh_channel
xhigh vdd 0 pd  in_high thr baseline_high 0 0 0 0 0 fast_csa fast_shaper shift gate disc_high hit_high arosh_channel
xref  vdd 0 low in_ref  thr baseline_ref  0 0 0 0 0 low      low         low   low  disc_ref  hit_ref  arosh_channel

Cload_low      baseline_low  0 5p
Cload_high     baseline_high 0 5p
Cload_ref      baseline_ref  0 5p
Cwire_hit_low  hit_low       0 50f
Cwire_hit_high hit_high      0 50f
Cwire_hit_ref  hit_ref       0 50f

.ic v(in_low)=0 v(in_high)={vdd}

.control
save v(pd) v(gate) v(fast_csa) v(fast_shaper)
+    v(in_low) v(in_high) v(in_ref) v(xlow.sho) v(xhigh.sho) v(xref.sho)
tran 2n 5u

* Waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt v(pd) v(fast_csa) v(gate) v(in_low) v(in_high) v(xlow.sho) v(xhigh.sho) v(xref.sho)

meas tran pd_release when v(pd)=0.9 fall=1
meas tran gate_rise when v(gate)=0.9 rise=1
meas tran fast_open when v(fast_csa)=0.9 fall=1
meas tran handover when v(fast_shaper)=0.9 fall=1
let wake = 1e6 * (gate_rise - pd_release)
let pulse_after_gate_ns = 1e9 * (4.8e-6 - gate_rise)
let handover_us = 1e6 * (handover - pd_release)
echo "pulse_after_gate_ns = $&pulse_after_gate_ns"
echo "handover_us = $&handover_us"

* Reference pulse from its own baseline
meas tran base_ref avg v(xref.sho) from=4.7u to=4.79u
meas tran peak_ref max v(xref.sho) from=4.8u to=4.95u
meas tran sho_ref_gate find v(xref.sho) at=$&gate_rise
meas tran sho_ref_handover find v(xref.sho) at=$&handover
meas tran in_ref_fast find v(in_ref) at=$&fast_open
let height_ref = peak_ref - base_ref

* Each start against the reference. Armed but dead is not awake, so the
* figures are printed only when the early pulse is whole.

* IN from 0 V, with 20 nA of leakage
meas tran sho_gate_low find v(xlow.sho) at=$&gate_rise
meas tran sho_handover_low find v(xlow.sho) at=$&handover
meas tran in_fast_low find v(in_low) at=$&fast_open
meas tran base_low avg v(xlow.sho) from=4.7u to=4.79u
meas tran peak_low max v(xlow.sho) from=4.8u to=4.95u
let baseline_error_mv_low = 1000 * abs(sho_gate_low - sho_ref_gate)
let handover_error_mv_low = 1000 * (sho_handover_low - sho_ref_handover)
let in_error_fast_mv_low = 1000 * (in_fast_low - in_ref_fast)
let peak_ratio_low = (peak_low - base_low) / height_ref
echo "in_error_fast_mv = $&in_error_fast_mv_low"
echo "handover_error_mv = $&handover_error_mv_low"
echo "peak_ratio = $&peak_ratio_low"

if abs(peak_ratio_low - 1) < 0.05
  echo "wake_us = $&wake"
  echo "baseline_error_mv = $&baseline_error_mv_low"
else
  echo "wakeup: IN from 0 V, early pulse $&peak_ratio_low of the reference, wake_us not printed"
end

* IN from VDD
meas tran sho_gate_high find v(xhigh.sho) at=$&gate_rise
meas tran sho_handover_high find v(xhigh.sho) at=$&handover
meas tran in_fast_high find v(in_high) at=$&fast_open
meas tran base_high avg v(xhigh.sho) from=4.7u to=4.79u
meas tran peak_high max v(xhigh.sho) from=4.8u to=4.95u
let baseline_error_mv_high = 1000 * abs(sho_gate_high - sho_ref_gate)
let handover_error_mv_high = 1000 * (sho_handover_high - sho_ref_handover)
let in_error_fast_mv_high = 1000 * (in_fast_high - in_ref_fast)
let peak_ratio_high = (peak_high - base_high) / height_ref
echo "in_error_fast_mv = $&in_error_fast_mv_high"
echo "handover_error_mv = $&handover_error_mv_high"
echo "peak_ratio = $&peak_ratio_high"

if abs(peak_ratio_high - 1) < 0.05
  echo "wake_us = $&wake"
  echo "baseline_error_mv = $&baseline_error_mv_high"
else
  echo "wakeup: IN from VDD, early pulse $&peak_ratio_high of the reference, wake_us not printed"
end
.endc
.end
