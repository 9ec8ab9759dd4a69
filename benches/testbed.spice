* ============================================================================
* testbed.spice  Channel with detector, clock and sequencer
* ============================================================================

* TRIM is held at 0. Decks probe the shaper output as xtb.xch.sho. Reset is
* released at 20 ns, so a deck that starts powered up arms after 1.5
* cfg_fast + cfg_settle + 6 cycles. SHD is the cfg_shd level, so a deck can
* change it during the run. BASELINE carries an estimated 5 pF of routing
* and threshold DAC reference input.
*
* A deck starts from the channel's operating point, awake, so FAST_CSA and
* FAST_SHAPER, which the sequencer raises after its reset, are not passed
* to the channel. Raising them here for a few cycles would pull the
* baseline off a settled operating point, which the wake-up bench, and not
* these decks, judges.
.subckt arosh_testbed VDD PD THR BASELINE ANODE SHD HIT DISC
+ params: vdd=1.8 fast_cycles=200 settle_cycles=100 lockout_cycles=10
Vreset  rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
xdetector ANODE in arosh_detector
xch VDD 0 PD in THR BASELINE 0 0 0 0 0 0 0 shift gate DISC HIT
+   arosh_channel
xclock VDD 0 clk arosh_clock vdd={vdd}
xseq   VDD 0 clk rst_n PD DISC SHD fast_csa fast_shaper shift gate arosh_sequencer
+      vdd={vdd} fast_cycles={fast_cycles} settle_cycles={settle_cycles}
+      lockout_cycles={lockout_cycles}
Cwire_hit      HIT      0 50f
Cload_baseline BASELINE 0 5p
.ends arosh_testbed
