* ============================================================================
* threshold.spice  Threshold placement against the baseline reference
* ============================================================================

* THR ramps from TOP to BOTTOM (mV about the BASELINE pin) between
* DOWN_START and DOWN_END, and back up to RETURN by UP_END. The offset at the
* first DISC rise after DOWN_START is held, and from PLACE on THR is BASELINE
* plus that offset plus ABOVE mV, which puts the upper trip point ABOVE mV
* over the shaper's baseline. THR follows the BASELINE pin, as the threshold
* DAC of the chip does. The d_cosim sequencer allows one analysis a run, so
* the placement is done inside the transient rather than by a second run.
* Between STUCK_START and STUCK_END THR is pulled 100 mV under the baseline,
* which holds the comparator high as a stuck one would.
.subckt arosh_threshold REF DISC THR
+ params: vdd=1.8 down_start_ns=600 down_end_ns=2600
+         up_end_ns=3600 top_mv=10 bottom_mv=-50 return_mv=50
+         place_ns=2700 above_mv=12 stuck_start_ns=1e9 stuck_end_ns=1e9

.model arosh_bench_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
.model arosh_bench_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model arosh_bench_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
.model arosh_bench_latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p)

Voffset offset 0 pwl(0 {top_mv*1e-3} {down_start_ns*1e-9} {top_mv*1e-3}
+                    {down_end_ns*1e-9} {bottom_mv*1e-3} {down_end_ns*1e-9+100e-9} {bottom_mv*1e-3}
+                    {up_end_ns*1e-9} {return_mv*1e-3})

Varm arm 0 pwl(0 {vdd} {down_start_ns*1e-9} {vdd} {down_start_ns*1e-9+1e-9} 0)
Vone one 0 {vdd}
abridge [DISC arm one] [disc_logic arm_logic one_logic] arosh_bench_logic
alatch one_logic disc_logic null arm_logic fired_logic tracking_logic arosh_bench_latch
alevel [tracking_logic] [tracking] arosh_bench_level
Shold offset held tracking 0 arosh_bench_switch
Cheld held 0 10p

Bthreshold source 0 v = v(REF) + (time < place_ns*1e-9 ? v(offset) : v(held) + above_mv*1e-3)
+                       - (time > stuck_start_ns*1e-9 && time < stuck_end_ns*1e-9 ? 0.1 : 0)
Rthreshold source THR 1k
.ends arosh_threshold
