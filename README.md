# AROSH readout channel

AROSH is one readout channel for a gas-filled detector, delivered as a hard
macro in SKY130 for 1.7 to 1.9 V and -40 to 105 C. Negative charge from a
30 pF detector enters a charge-sensitive amplifier (CSA). A third-order
semi-Gaussian shaper with a 25 ns peaking time forms the pulse, and a
sub-hysteresis discriminator compares it with the threshold on THR. A hit
leaves on HIT, whose leading edge carries the time. A sequencer clocked at
100 MHz keeps the channel disarmed after wake-up until the baseline has
settled, moves the comparator's window up after a hit so that it can reset
below its own hysteresis, and re-arms it after a programmable lockout.

```
  VDD VSS PD                                          CLK RST_N CFG_*
   |   |   |                                            |    |    |
 +------------+  IB_CSA IB_SHP IB_DISC               +--------------+
 | arosh_bias |------------------------------+       |  arosh_seq   |
 +------------+                              |       +--------------+
                                             v    FAST_CSA FAST_SHAPER SHIFT GATE  ^ DISC
 IN   +-----------+  CSO  +--------------+  SHO  +------------+   |   |   |      |
 ---->| arosh_csa |------>| arosh_shaper |------>| arosh_disc |---+---+---+------+
 30pF +-----------+  PZ   | 2 x          |       +------------+        |
      ^ FAST_CSA  ------->| arosh_opamp  |        ^ THR  ^ TRIM[4:0]   +--> latch, AND3 --> HIT
                          +--------------+
                           ^ FAST_SHAPER  |
                                          +--> BASELINE (reference of THR)
```

The CSA's reset is a current-limited transconductor, and a copy of it
eight times larger feeds the shaper's summing node (PZ), which cancels the
reset's pole. A baseline servo holds SHO at the BASELINE pin, and the
threshold is set on THR against that pin, so the supply moves both
together. After power-down the sequencer closes the CSA's switch for
cfg_fast cycles (FAST_CSA) and keeps the servo's fast output for half as
long again (FAST_SHAPER), so that the servo absorbs the step of the reset
taking over the detector's leakage.

The analog blocks are hand-written SPICE on the kit's devices in `cells/`,
the sequencer is SystemVerilog in `rtl/`, and the testbenches are plain
ngspice decks in `benches/`. In the channel testbenches the sequencer runs as
RTL in Icarus through ngspice's d_cosim, and in the power testbench as its
synthesised netlist of sky130_fd_sc_hd cells.

## 1 Ports

The analog top `arosh_channel` has the ports below, in subcircuit order.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | Supply and ground |
| PD | in | logic | Power-down, high active; also to the sequencer's pd |
| IN | in | about VDD - 0.8 V | Detector anode, 30 pF; negative charge |
| THR | in | under BASELINE | Comparator threshold, set by a DAC referred to BASELINE. The threshold is the armed upper trip point above the shaper's baseline, and that trip point lies about half the comparator's window above THR (18.6 mV at tt), so for the specified 12 mV threshold at tt THR sits 9.0 mV under BASELINE, SHO resting 2.4 mV under BASELINE (double_pulse by `signoff sim` at tt on the tree of commit 30a13e7, discriminator extracted, other blocks schematic). Trip point and servo offset differ from die to die, so on the chip THR is found by a threshold scan |
| BASELINE | out | 0.195 VDD, buffered, up to about 10 pF | Baseline reference, equal to the shaper's rest level within the servo's offset |
| TRIM0 to TRIM4 | in | logic | Threshold trim, sign and magnitude, TRIM4 the sign, about 1.2 mV a step at tt (+18.0 and -18.1 mV at full scale; disc_window by `signoff sim` at tt on the tree of commit 30a13e7, schematic bias, extracted discriminator) |
| FAST_CSA | in | logic, from fast_csa | Closes the CSA's switch and presets the servo after power-down |
| FAST_SHAPER | in | logic, from fast_shaper | The servo's fast output, and the bypass of the reference filter |
| SHIFT | in | logic, from shift | Moves the comparator window from 3:3 to 4:2 |
| GATE | in | logic, from gate | Arms HIT |
| DISC | out | logic | Raw comparator output, to the sequencer's disc |
| HIT | out | logic | DISC and GATE, leading edge carries the time |

The sequencer `arosh_seq` has the ports below.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 MHz clock, asynchronous active-low reset |
| pd | in | Power-down; forces SLEEP at once, release synchronised |
| disc | in | Comparator output, through two flip-flops |
| cfg_fast[8:0] | in | Cycles of FAST after PD release (default 200); the hand-over lasts half as many more |
| cfg_settle[8:0] | in | Cycles of low DISC before arming (default 100) |
| cfg_lockout[5:0] | in | Cycles of low DISC between reset and re-arming (default 10) |
| cfg_shd | in | 1 moves the window after a hit (default) |
| fast_csa, fast_shaper | out | FAST and FAST plus the hand-over |
| shift, gate | out | Window shift and HIT enable; gate falls after 100 cycles of high disc in FIRED |

## 2 Set-up

Two commands do all the set-up on a machine with the tools listed in
section 5. The first builds everything and runs the channel at the typical
corner, printing its hits. The second runs the tests and the sign-off.

```
make channel
make test
```

`make test` runs pytest on the measurement code, draws the discriminator,
and then runs `signoff run` on signoff/arosh.toml, on
signoff/arosh_disc.toml and on signoff/arosh_crossed.toml, which holds the
wake-up rows at fast transistors, 1.9 V and -40 C. `.ci/run` calls it on
every landing.

## 3 Sign-off

`signoff` is a tool the project needs: it runs every testbench at the
corners of the specification and holds each figure to its limit. Only a
verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in `signoff/pending`, which also names every part of the
specification that is not built yet. A release is not cut while it is open.

Records too long for CI are make targets whose results are committed:
`make oppoint` writes the saturation margins of the signal path at every
corner to doc/operating_points.rst, and `make crossed` runs each block's
shortest bench at eight corners that cross the locked ones (slow and cold at
the high supply, fast and hot at the low supply, passives against
transistors, skewed process) and writes the verdicts to
doc/crossed_corners.rst. `make wakeup_corners` runs the wake-up bench at
the twelve crossings of 1.7 and 1.9 V and -40 and 105 C with tt, ss and ff
transistors and writes doc/wakeup_corners.rst. `make model_records` runs the model bench at tt and
writes the model's threshold scans, pile-up at rate and ENC against the
detector capacitance to doc/model_records.rst. `make plots` runs the gain, walk, wakeup and rate
testbenches at tt and draws the datasheet's curves into doc/ with
arosh/plots.py, and `make flow` runs the sequencer through the stock
OpenROAD flow into build/flow.

The datasheet is doc/datasheet.rst. The sequencer's states, registers and
verification are described in doc/sequencer.rst, and its physical flow in
doc/sequencer_flow.rst.

The channel model (arosh/model.py, described in doc/model.rst) takes its
parameters from the block runs of the command bench `model`, which also
compares the model's charge gain with a transistor run of the chain at
every corner (row model_gain) and prints the model's nonlinearity (stretch
row nonlinearity).

## 4 Results

The table below gives every row of the specification and of the project at
each corner, from `signoff run signoff/arosh.toml` in `.ci/run` on a clean
clone of commit 5e0bce3. The discriminator is simulated from its extracted
layout (capacitance only) in every bench that contains it, which is every
analog row below except the two loop phase margins (csa_loop and
shaper_loop). Every other block is simulated from its schematic, which is
why signoff labels each row "on the schematic". The channel testbenches run
the sequencer as RTL (the power testbench as its synthesised netlist of kit
cells). The logic rows come from Icarus simulations of the RTL and from the
stock OpenROAD flow, which signoff labels "configured". The ENC is an
estimate from .noise. Each cell gives the value nearest the limit at that
corner. Rows marked missed are listed with their reasons in
`signoff/pending`. The table was generated by `python -m arosh.results
signoff/arosh.toml build/signoff/arosh` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status | Netlist |
|---|---|---|---|---|---|---|---|
| ENC at 30 pF and 25 ns, estimate from .noise, schematic | at most 1500 | 1140 | 988.9 | 1374 | e- | met on the schematic | schematic |
| Charge gain, 8 mV/fC within 15% | at least 6.8, at most 9.2 | 7.911 | 7.05 | 8.571 | mV/fC | met on the schematic | schematic |
| Hits from two 3 fC pulses 500 ns apart | at least 2, at most 2 | 2 | 2 | 2 | hits | met on the schematic | schematic |
| Armed hysteresis measured in the double-pulse run | at least 24 | 38.64 | 30.67 | 39.32 | mV | met on the schematic | schematic |
| Threshold above baseline in the double-pulse run | at least 11, at most 13 | 11.75 | 11.86 | 11.91 | mV | met on the schematic | schematic |
| Time walk from 5 to 100 fC at the 12 mV threshold | at most 12 | 7.779 | 9.786 | 6.891 | ns | met on the schematic | schematic |
| Threshold above baseline in the walk run | at least 11, at most 13 | 11.75 | 11.86 | 11.91 | mV | met on the schematic | schematic |
| Threshold offset sigma at the shaper output, before trim (50 samples, sigma) | at most 4 | 3.726 |  |  | mV | met on the schematic | schematic |
| Wake-up from power-down release to armed | at most 5 | 4.061 | 4.062 | 4.061 | us | met on the schematic | schematic |
| Baseline error at the instant of arming | at most 3 | 2.489 | 0.6111 | 0.5868 | mV | met on the schematic | schematic |
| Active power, armed and idle, clocked at 100 MHz | at most 9 | 8.589 |  |  | mW | met on the schematic | schematic |
| Hits from 1, 5, 20 and 100 fC at the 12 mV threshold, typical | at least 3, at most 3 | 3 |  |  | hits | met on the schematic | schematic |
| Hits from 1, 5, 20 and 100 fC at the 12 mV threshold | at least 3, at most 3 | 3 | 3 | 3 | hits | met on the schematic | schematic |
| CSA loop phase margin at 30 pF | at least 45 | 65.17 | 63.17 | 71.48 | deg | met on the schematic | schematic |
| Shaper op-amp loop phase margin, worst stage | at least 45 | 71.73 | 60.56 | 68.16 | deg | met on the schematic | schematic |
| Bias start-up from power-down release and from a supply ramp | at most 1000 | 210.8 | 253.2 | 179.9 | ns | met on the schematic | schematic |
| Model charge gain against the transistors | at most 5 | 1.455 | 1.659 | 0.6622 | % | met on the schematic | schematic |
| Self-checking sequencer bench | at most 0 | 0 |  |  | failures | met | configured |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  |  | outputs | met | configured |
| Setup slack at the slow corner, 5% derate | at least 0 | 3.792 |  |  | ns | met | configured |
| Hold slack at the slow corner, 5% derate | at least 0 | 0.113 |  |  | ns | met | configured |
| Setup slack at the fast corner, 5% derate | at least 0 | 5.213 |  |  | ns | met | configured |
| Hold slack at the fast corner, 5% derate | at least 0 | 0.165 |  |  | ns | met | configured |
| Routing violations after detailed routing | at most 0 | 0 |  |  | violations | met | configured |
| Power-down current | at most 5 |  |  | 3.801 | uA | met on the schematic (stretch) | schematic |
| Nonlinearity over 0 to 100 fC, on the model | at most 1 | 0.1039 | 0.07818 | 0.4582 | % | met on the schematic (stretch) | schematic |
| HIT lag behind DISC for pulses in lockout and at re-arming | at most 2 | 0.31 | 0.44 | 0.26 | ns | met on the schematic | schematic |
| A 20 fC pulse after those still gives a hit | at least 1, at most 1 | 1 | 1 | 1 | hits | met on the schematic | schematic |
| HIT held by a stuck comparator, ended by the FIRED time-out | at most 1500 | 1031 | 1031 | 1031 | ns | met on the schematic | schematic |
| Armed hysteresis of the comparator alone | at least 24 | 37.25 | 29.15 | 35.77 | mV | met on the schematic | schematic |
| Lift less the armed hysteresis plus 6 mV | at least 0 | 19.87 | 12.05 | 51.16 | mV | met on the schematic | schematic |
| Lift less the armed hysteresis plus 6 mV, mean less 3 sigma (20 samples, 3sigma) | at least 0 |  | 3.118 |  | mV | met on the schematic | schematic |
| Delay at 10 mV less delay at 500 mV overdrive | at most 2.5 |  | 4.331 |  | ns | missed on the schematic | schematic |
| Change of the 5 fC peak with 50 nA of detector current | at least -5, at most 5 | 0.1838 | 0.1089 | 0.2293 | % | met on the schematic | schematic |
| 3 fC hits between 20 fC pulses at 1 MHz, 12 mV threshold | at least 3, at most 3 | 3 | 3 | 3 | hits | met on the schematic | schematic |
| Largest undershoot after 100 fC, in percent of its peak | at most 1 | 0.1755 | 0.09548 | 0.2121 | % | met on the schematic | schematic |
| Threshold above the baseline over VDD 1.7 to 1.9 V, THR fixed against BASELINE | at most 1 | 0.1859 |  |  | mV | met on the schematic | schematic |

seq_bench makes 474294 checks against its reference model, and seq_reset
7252. The drawn discriminator's own row, from `signoff run
signoff/arosh_disc.toml` in the same run, is 37.25, 29.03 and 36.20 mV (at least 24) at tt,
ss_cold and ff_hot. It stays open because the bench's bias generator,
arosh_bias, is not drawn.

The budgets of the plan compare as follows at tt, from the same run unless
stated. Power is 8.59 mW against a budget of 6.05 mW, because the CSA runs
about 2.7 mA (a scratch operating point of the channel, schematic), most of
it in the input device for its transconductance, and the comparator
0.29 mA (disc_window). The ENC is 1140 e- at tt and 1374 e- at ff_hot, of
which the input device makes about 60 % of the mean square (the noise
bench's shares). The gain is 7.91 mV/fC at tt, 7.05 at ss_cold and 8.57 at
ff_hot, centred on the plan's 7.9 mV/fC so that it also holds at the
crossed corners. The walk is 9.79 ns at ss_cold against the planned
11.1 ns, with the comparator's delay difference at 4.33 ns against its
planned 2.5 ns. The threshold offset over the 50 samples is 3.73 mV sigma.
Its estimate moves by about 1 mV between sample sets (4.54 mV on the
schematic with the default seed in `.ci/run` of commit e26a633, 3.54 mV
with seed 7), so the row's margin is smaller than that spread.

## 5 Layout

The discriminator is drawn by layout/arosh_disc.py with klayout.db (`make
gds` writes build/gds/arosh_disc.gds, never committed) and signed off by
signoff/arosh_disc.toml: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match by netgen, and capacitance extracted. The
input pair is an ABBA array with dummies, the diode loads and all six
cross-coupled sections share one common-centroid array, and the trim units
form a unit array with dummies. In signoff/arosh.toml the channel benches
simulate the extracted discriminator. The drawn cell measures 54.2 x 101.1
um (arosh_disc.area_um2 = 5474.6) with 539.4 fF of wiring capacitance
(arosh_disc.wiring_fF), from `signoff run signoff/arosh_disc.toml` in
`.ci/run` of commit 5e0bce3. The picture below is drawn from the GDS by
layout/arosh_disc_png.py (`make layout_png`).

![Discriminator layout](doc/arosh_disc_layout.png)

## 6 Tools

ngspice 45 with d_cosim and Icarus Verilog 13 (libvvp), Yosys with
read_slang, OpenROAD with OpenSTA and OpenROAD-flow-scripts in `$FLOW_HOME`
(default `/opt/orfs/flow`), GNU Make, Python 3 with venv, KLayout's Python module (in
`$PYTHON_EXE`), Magic and Netgen, and the SKY130 PDK in `$PDK_ROOT` (default
`/opt/pdk`). `make setup` creates `build/venv` with the packages of
`requirements.txt`.

## 7 Repository

The directories are listed below.

| Path | Contents |
|---|---|
| cells/ | One block a file, with the reason for each size beside the device |
| rtl/ | arosh_seq.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches, detector, clock and sequencer models, the sequencer's Icarus testbenches |
| arosh/ | ENC and walk measurement, channel model and its bench, gate-level netlist writer, results table, operating-point, crossed-corner and model records, datasheet curves |
| flow/ | Yosys synthesis script for the ngspice netlist, and the stock OpenROAD flow's script, configuration and constraints |
| tests/ | pytest, own inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | The discriminator's drawing script and its picture |
| signoff/ | arosh.toml, arosh_disc.toml, arosh_crossed.toml, the locked limits, pending |
| doc/ | datasheet and its curves, channel model and its records, sequencer records, design review record, design failures, attempts at missed rows |
