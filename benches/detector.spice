* ============================================================================
* detector.spice  Detector, clock and sequencer models for channel benches
* ============================================================================

* ----------------------------------------------------------------------------
* Gas detector: 30 pF anode with 10 Ohm series resistance
* ----------------------------------------------------------------------------

* arosh_charge draws its charge out of the anode as a 2 ns current pulse, which
* is negative charge (collected electrons) arriving on IN.
.subckt arosh_detector ANODE OUT
Cdetector ANODE 0   30p
Rseries   ANODE OUT 10  noisy=0
.ends arosh_detector

.subckt arosh_charge ANODE params: charge_fc=1 arrival_ns=100
Ipulse ANODE 0 pulse(0 {charge_fc*1e-15/2e-9} {arrival_ns*1e-9} 0.2n 0.2n 1.8n 1)
.ends arosh_charge

* ----------------------------------------------------------------------------
* 100 MHz clock with 200 ps edges through a kit clock buffer
* ----------------------------------------------------------------------------

.subckt arosh_clock VDD VSS CLK params: vdd=1.8 start_ns=2
Vclock source VSS pulse(0 {vdd} {start_ns*1e-9} 0.2n 0.2n 4.8n 10n)
Rclock source clk_in 50
xclkbuf clk_in VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4
.ends arosh_clock

* ----------------------------------------------------------------------------
* Sequencer RTL in Icarus, behind kit buffers
* ----------------------------------------------------------------------------

* The deck defines the d_cosim model arosh_seq_rtl, because the path of the
* compiled sequencer is resolved in the deck itself. Configuration words are
* split into bits by the supply-level sources below.
.subckt arosh_sequencer VDD VSS CLK RST_N PD DISC SHD FAST SHIFT GATE
+ params: vdd=1.8 fast_cycles=200 settle_cycles=100 lockout_cycles=10

.func bit(word, k) {floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1))}

Vf8 f8 VSS {vdd*bit(fast_cycles, 8)}
Vf7 f7 VSS {vdd*bit(fast_cycles, 7)}
Vf6 f6 VSS {vdd*bit(fast_cycles, 6)}
Vf5 f5 VSS {vdd*bit(fast_cycles, 5)}
Vf4 f4 VSS {vdd*bit(fast_cycles, 4)}
Vf3 f3 VSS {vdd*bit(fast_cycles, 3)}
Vf2 f2 VSS {vdd*bit(fast_cycles, 2)}
Vf1 f1 VSS {vdd*bit(fast_cycles, 1)}
Vf0 f0 VSS {vdd*bit(fast_cycles, 0)}
Vs8 s8 VSS {vdd*bit(settle_cycles, 8)}
Vs7 s7 VSS {vdd*bit(settle_cycles, 7)}
Vs6 s6 VSS {vdd*bit(settle_cycles, 6)}
Vs5 s5 VSS {vdd*bit(settle_cycles, 5)}
Vs4 s4 VSS {vdd*bit(settle_cycles, 4)}
Vs3 s3 VSS {vdd*bit(settle_cycles, 3)}
Vs2 s2 VSS {vdd*bit(settle_cycles, 2)}
Vs1 s1 VSS {vdd*bit(settle_cycles, 1)}
Vs0 s0 VSS {vdd*bit(settle_cycles, 0)}
Vl5 l5 VSS {vdd*bit(lockout_cycles, 5)}
Vl4 l4 VSS {vdd*bit(lockout_cycles, 4)}
Vl3 l3 VSS {vdd*bit(lockout_cycles, 3)}
Vl2 l2 VSS {vdd*bit(lockout_cycles, 2)}
Vl1 l1 VSS {vdd*bit(lockout_cycles, 1)}
Vl0 l0 VSS {vdd*bit(lockout_cycles, 0)}

* Both thresholds at half the supply: a band between them reads as X, and
* Verilog counts 0 to X and X to 1 as two rising clock edges.
.model arosh_to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model arosh_to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

abridge_in [CLK RST_N PD DISC f8 f7 f6 f5 f4 f3 f2 f1 f0 s8 s7 s6 s5 s4 s3 s2 s1 s0
+          l5 l4 l3 l2 l1 l0 SHD]
+         [d_clk d_rst d_pd d_disc d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+          d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_shd] arosh_to_logic
aseq [d_clk d_rst d_pd d_disc d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_shd]
+    [d_fast d_shift d_gate] arosh_seq_rtl
abridge_out [d_fast d_shift d_gate] [fast_level shift_level gate_level] arosh_to_level

xbuf_fast  fast_level  VSS VSS VDD VDD FAST  sky130_fd_sc_hd__buf_2
xbuf_shift shift_level VSS VSS VDD VDD SHIFT sky130_fd_sc_hd__buf_2
xbuf_gate  gate_level  VSS VSS VDD VDD GATE  sky130_fd_sc_hd__buf_2
.ends arosh_sequencer

* ----------------------------------------------------------------------------
* Channel testbed: detector, channel, clock and sequencer
* ----------------------------------------------------------------------------

* TRIM is held at 0. Decks probe the shaper output as xtb.xch.sho. Reset is released at 20 ns, so a deck that starts
* powered up arms after cfg_fast + cfg_settle + 6 cycles. SHD is the cfg_shd
* level, so a deck can change it during the run.
.subckt arosh_testbed VDD PD THR ANODE SHD HIT DISC
+ params: vdd=1.8 fast_cycles=200 settle_cycles=100 lockout_cycles=10
Vreset  rst_n 0 pwl(0 0 20n 0 20.2n {vdd})
xdetector ANODE in arosh_detector
xch VDD 0 PD in THR 0 0 0 0 0 fast shift gate DISC HIT arosh_channel
xclock VDD 0 clk arosh_clock vdd={vdd}
xseq   VDD 0 clk rst_n PD DISC SHD fast shift gate arosh_sequencer
+      vdd={vdd} fast_cycles={fast_cycles} settle_cycles={settle_cycles}
+      lockout_cycles={lockout_cycles}
Cwire_hit HIT 0 50f
.ends arosh_testbed

* ----------------------------------------------------------------------------
* Threshold placement
* ----------------------------------------------------------------------------

* Bench-side threshold source. The SHO baseline is sampled until SAMPLE, THR
* ramps from TOP to BOTTOM (mV about that baseline) between DOWN_START and
* DOWN_END, and back up to RETURN by UP_END. The THR value at the first DISC
* rise after DOWN_START is held, and from PLACE on THR is that value plus
* ABOVE mV, which puts the upper trip point ABOVE mV over the baseline.
* The d_cosim sequencer allows one analysis a run, so the placement is done
* inside the transient rather than by a second run.
.subckt arosh_threshold SHO DISC THR
+ params: vdd=1.8 sample_ns=550 down_start_ns=600 down_end_ns=2600
+         up_end_ns=3600 top_mv=10 bottom_mv=-50 return_mv=50
+         place_ns=2700 above_mv=12

.model arosh_bench_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
.model arosh_bench_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model arosh_bench_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
.model arosh_bench_latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p)

Vsample sample 0 pwl(0 1 {sample_ns*1e-9} 1 {sample_ns*1e-9+1e-9} 0)
Bcopy sho_copy 0 v = v(SHO)
Ssample sho_copy baseline sample 0 arosh_bench_switch
Cbaseline baseline 0 10p

Voffset offset 0 pwl(0 {top_mv*1e-3} {down_start_ns*1e-9} {top_mv*1e-3}
+                    {down_end_ns*1e-9} {bottom_mv*1e-3} {down_end_ns*1e-9+100e-9} {bottom_mv*1e-3}
+                    {up_end_ns*1e-9} {return_mv*1e-3})
Bramp ramp 0 v = v(baseline) + v(offset)

Varm arm 0 pwl(0 {vdd} {down_start_ns*1e-9} {vdd} {down_start_ns*1e-9+1e-9} 0)
Vone one 0 {vdd}
abridge [DISC arm one] [disc_logic arm_logic one_logic] arosh_bench_logic
alatch one_logic disc_logic null arm_logic fired_logic tracking_logic arosh_bench_latch
alevel [tracking_logic] [tracking] arosh_bench_level
Shold ramp held tracking 0 arosh_bench_switch
Cheld held 0 10p

Bthreshold source 0 v = time < place_ns*1e-9 ? v(ramp) : v(held) + above_mv*1e-3
Rthreshold source THR 1k
.ends arosh_threshold
