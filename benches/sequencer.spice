* ============================================================================
* sequencer.spice  Sequencer RTL in Icarus behind kit buffers
* ============================================================================

* The deck defines the d_cosim model arosh_seq_rtl, because the path of the
* compiled sequencer is resolved in the deck itself. Configuration words are
* split into bits by the supply-level sources below.
.subckt arosh_sequencer VDD VSS CLK RST_N PD DISC SHD FAST_CSA FAST_SHAPER SHIFT GATE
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
+    [d_fast_csa d_fast_shaper d_shift d_gate] arosh_seq_rtl
abridge_out [d_fast_csa d_fast_shaper d_shift d_gate]
+           [fast_csa_level fast_shaper_level shift_level gate_level] arosh_to_level

xbuf_fast_csa    fast_csa_level    VSS VSS VDD VDD FAST_CSA    sky130_fd_sc_hd__buf_2
xbuf_fast_shaper fast_shaper_level VSS VSS VDD VDD FAST_SHAPER sky130_fd_sc_hd__buf_2
xbuf_shift       shift_level       VSS VSS VDD VDD SHIFT       sky130_fd_sc_hd__buf_2
xbuf_gate        gate_level        VSS VSS VDD VDD GATE        sky130_fd_sc_hd__buf_2
.ends arosh_sequencer
