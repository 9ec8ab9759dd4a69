power: armed and idle at 100 MHz, then power-down with the clock stopped
* ============================================================================
* power.sp  Supply power with the synthesised sequencer as kit cells
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice
.include build/synth/arosh_seq.spice

.options noinit

Vdd    vdd 0 {vdd}
Vreset rst_n 0 pwl(0 0 20n 0 20.2n {vdd})

* PD rises at 0.6 us, the clock stops 50 ns later while low
Vpd    pd_source 0 pwl(0 0 0.6u 0 0.601u {vdd})
Rpd    pd_source pd 1k
Vclock clock_pulse 0 pulse(0 {vdd} 2n 0.2n 0.2n 4.8n 10n)
Bclock clock_source 0 v = v(clock_pulse) * (time < 0.65e-6 ? 1 : 0)
Rclock clock_source clock_in 50
xclkbuf clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

Vthr   thr_source 0 0.6
Rthr   thr_source thr 1k

xdetector anode in arosh_detector
xch vdd 0 pd in thr baseline 0 0 0 0 0 fast_csa fast_shaper shift gate disc hit arosh_channel
Cwire_hit hit 0 50f
Cload_baseline baseline 0 5p

* cfg_fast 4, cfg_settle 4, cfg_lockout 10, cfg_shd 1, least significant first.
* The deck starts at its operating point, so short FAST and SETTLE suffice.
xseq vdd 0 clk rst_n pd disc
+    0 0 vdd 0 0 0 0 0 0
+    0 0 vdd 0 0 0 0 0 0
+    0 vdd 0 vdd 0 0
+    vdd
+    fast_csa_level fast_shaper_level shift_level gate_level arosh_seq
xbuf_fast_csa    fast_csa_level    0 0 vdd vdd fast_csa    sky130_fd_sc_hd__buf_2
xbuf_fast_shaper fast_shaper_level 0 0 vdd vdd fast_shaper sky130_fd_sc_hd__buf_2
xbuf_shift       shift_level       0 0 vdd vdd shift       sky130_fd_sc_hd__buf_2
xbuf_gate        gate_level        0 0 vdd vdd gate        sky130_fd_sc_hd__buf_2

.control
save v(vdd) i(vdd) v(gate) v(pd)
tran 1n 1.1u
meas tran gate_rise when v(gate)=0.9 rise=1
meas tran supply_active avg i(vdd) from=0.25u to=0.55u
meas tran supply_down avg i(vdd) from=1.0u to=1.1u
let active_mw = -1000 * supply_active * v(vdd)[0]
let pd_early_ua = -1e6 * supply_down
let gate_ns = gate_rise * 1e9
let supply = v(vdd)[0]
set supply = "$&supply"
echo "armed_at_ns = $&gate_ns"
echo "active_mw = $&active_mw"
echo "pd_early_ua = $&pd_early_ua"

* The filtered reference and bias nodes discharge over microseconds after
* PD rises, so the power-down current is the operating point with PD held
* high, which this all-transistor deck, free of d_cosim, allows as a second
* analysis.
alter @vpd[pwl] = [ 0 $supply 1 $supply ]
op
let pd_ua = -1e6 * i(vdd)
echo "pd_ua = $&pd_ua"
.endc
.end
