wakeup: from a long power-down to armed, IN starting at 0 V and at VDD
* ============================================================================
* wakeup.sp  Wake-up from power-down with the default sequencer settings
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice
.include benches/clock.spice
.include benches/sequencer.spice

.model arosh_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arosh_seq.vvp"]
.options noinit

* The d_cosim sequencer allows one analysis a run, so both starts run at
* once: channel low starts with IN at 0 V, channel high with IN at VDD, and
* one sequencer drives both and sees either comparator.

Vdd    vdd 0 {vdd}
Vshd   shd 0 {vdd}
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

* 5 fC 200 ns after the expected GATE edge, and again 8 us later
xdet_low  anode_low  in_low  arosh_detector
xdet_high anode_high in_high arosh_detector
xq1_low   anode_low  arosh_charge charge_fc=5 arrival_ns=3780
xq2_low   anode_low  arosh_charge charge_fc=5 arrival_ns=11780
xq1_high  anode_high arosh_charge charge_fc=5 arrival_ns=3780
xq2_high  anode_high arosh_charge charge_fc=5 arrival_ns=11780

xlow  vdd 0 pd in_low  thr baseline_low  0 0 0 0 0 fast_csa fast_shaper shift gate disc_low  hit_low  arosh_channel
xhigh vdd 0 pd in_high thr baseline_high 0 0 0 0 0 fast_csa fast_shaper shift gate disc_high hit_high arosh_channel
Cwire_hit_low  hit_low  0 50f
Cwire_hit_high hit_high 0 50f

.ic v(in_low)=0 v(in_high)={vdd}

.control
save v(pd) v(gate) v(fast_csa) v(in_low) v(in_high) v(xlow.sho) v(xhigh.sho)
+    v(xlow.xcsa.xcore.s1) v(xhigh.xcsa.xcore.s1)
tran 2n 12u

meas tran pd_release when v(pd)=0.9 fall=1
meas tran gate_rise when v(gate)=0.9 rise=1
meas tran fast_open when v(fast_csa)=0.9 fall=1
let pulse_after_gate_ns = 1e9 * (3.78e-6 - gate_rise)
let wake = 1e6 * (gate_rise - pd_release)
echo "pulse_after_gate_ns = $&pulse_after_gate_ns"

* IN starting at 0 V
meas tran sho_at_gate_low find v(xlow.sho) at=$&gate_rise
meas tran sho_final_low avg v(xlow.sho) from=11.3u to=11.7u
meas tran in_at_fast_low find v(in_low) at=$&fast_open
meas tran in_final_low avg v(in_low) from=11.3u to=11.7u
meas tran sink_at_fast_low find v(xlow.xcsa.xcore.s1) at=$&fast_open
meas tran sink_final_low avg v(xlow.xcsa.xcore.s1) from=11.3u to=11.7u
meas tran peak_early_low max v(xlow.sho) from=3.78u to=3.95u
meas tran peak_late_low max v(xlow.sho) from=11.78u to=11.95u

let baseline_error_mv_low = 1000 * abs(sho_at_gate_low - sho_final_low)
let in_error_fast_mv_low = 1000 * (in_at_fast_low - in_final_low)
let sink_error_fast_pct_low = 100 * (sink_at_fast_low / sink_final_low - 1)
let peak_ratio_low = (peak_early_low - sho_final_low) / (peak_late_low - sho_final_low)
echo "baseline_error_mv = $&baseline_error_mv_low"
echo "in_error_fast_mv = $&in_error_fast_mv_low"
echo "sink_error_fast_pct = $&sink_error_fast_pct_low"
echo "peak_ratio = $&peak_ratio_low"

* Armed but dead is not awake: wake_us only when the early pulse is whole
if abs(peak_ratio_low - 1) < 0.05
  echo "wake_us = $&wake"
else
  echo "wakeup: IN from 0 V, early pulse $&peak_ratio_low of the late one, wake_us not printed"
end

* IN starting at VDD
meas tran sho_at_gate_high find v(xhigh.sho) at=$&gate_rise
meas tran sho_final_high avg v(xhigh.sho) from=11.3u to=11.7u
meas tran in_at_fast_high find v(in_high) at=$&fast_open
meas tran in_final_high avg v(in_high) from=11.3u to=11.7u
meas tran sink_at_fast_high find v(xhigh.xcsa.xcore.s1) at=$&fast_open
meas tran sink_final_high avg v(xhigh.xcsa.xcore.s1) from=11.3u to=11.7u
meas tran peak_early_high max v(xhigh.sho) from=3.78u to=3.95u
meas tran peak_late_high max v(xhigh.sho) from=11.78u to=11.95u

let baseline_error_mv_high = 1000 * abs(sho_at_gate_high - sho_final_high)
let in_error_fast_mv_high = 1000 * (in_at_fast_high - in_final_high)
let sink_error_fast_pct_high = 100 * (sink_at_fast_high / sink_final_high - 1)
let peak_ratio_high = (peak_early_high - sho_final_high) / (peak_late_high - sho_final_high)
echo "baseline_error_mv = $&baseline_error_mv_high"
echo "in_error_fast_mv = $&in_error_fast_mv_high"
echo "sink_error_fast_pct = $&sink_error_fast_pct_high"
echo "peak_ratio = $&peak_ratio_high"

* Armed but dead is not awake: wake_us only when the early pulse is whole
if abs(peak_ratio_high - 1) < 0.05
  echo "wake_us = $&wake"
else
  echo "wakeup: IN from VDD, early pulse $&peak_ratio_high of the late one, wake_us not printed"
end
.endc
.end
