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
| THR | in | BASELINE + threshold | Comparator threshold, set by a DAC referred to BASELINE; 12 mV above the armed trip point is the specified threshold |
| BASELINE | out | 0.195 VDD, buffered, up to about 10 pF | Baseline reference, equal to the shaper's rest level within the servo's offset |
| TRIM0 to TRIM4 | in | logic | Threshold trim, sign and magnitude, TRIM4 the sign, about 1 mV a step at tt |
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

`make test` runs pytest on the measurement code and then
`signoff run signoff/arosh.toml`. `.ci/run` calls it on every landing.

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
doc/crossed_corners.rst.

## 4 Results

The table below gives every row of the specification and of the project at
each corner, from `signoff run signoff/arosh.toml` on the tree of commit
3bdcf2a. Every figure comes from the schematic: no block is drawn yet, and
the channel testbenches run the sequencer as RTL (the power testbench as its
synthesised netlist of kit cells). The ENC is an estimate from .noise. Each
cell gives the value nearest the limit at that corner. Rows marked missed or
not measured are listed with their reasons in `signoff/pending`. The table
was generated by `python -m arosh.results signoff/arosh.toml
build/signoff/arosh` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status | Netlist |
|---|---|---|---|---|---|---|---|
| ENC at 30 pF and 25 ns, estimate from .noise, schematic | at most 1500 | 1145 | 1007 | 1403 | e- | met on the schematic | schematic |
| Charge gain, 8 mV/fC within 15% | at least 6.8, at most 9.2 | 7.859 | 6.935 | 8.782 | mV/fC | met on the schematic | schematic |
| Hits from two 3 fC pulses 500 ns apart | at least 2, at most 2 | 2 | 2 | 2 | hits | met on the schematic | schematic |
| Armed hysteresis measured in the double-pulse run | at least 24 | 39.12 | 29.81 | 38.05 | mV | met on the schematic | schematic |
| Threshold above baseline in the double-pulse run | at least 11, at most 13 | 12.18 | 14.28 | 13.31 | mV | missed on the schematic | schematic |
| Time walk from 5 to 100 fC at the 12 mV threshold | at most 12 | 7.325 | 9.336 | 6.699 | ns | met on the schematic | schematic |
| Threshold above baseline in the walk run | at least 11, at most 13 | 11.76 | 13.67 | 12.91 | mV | missed on the schematic | schematic |
| Threshold offset sigma at the shaper output, before trim (50 samples, sigma) | at most 4 | 3.692 |  |  | mV | met on the schematic | schematic |
| Wake-up from power-down release to armed | at most 5 |  |  |  | us | not measured |  |
| Baseline error at the instant of arming | at most 3 |  |  |  | mV | not measured |  |
| Active power, armed and idle, clocked at 100 MHz | at most 9 | 8.503 |  |  | mW | met on the schematic | schematic |
| Hits from 1, 5, 20 and 100 fC at the 12 mV threshold, typical | at least 3, at most 3 | 3 |  |  | hits | met on the schematic | schematic |
| Hits from 1, 5, 20 and 100 fC at the 12 mV threshold | at least 3, at most 3 | 3 | 3 | 3 | hits | met on the schematic | schematic |
| CSA loop phase margin at 30 pF | at least 45 | 71.87 | 69.63 | 74.75 | deg | met on the schematic | schematic |
| Shaper op-amp loop phase margin, worst stage | at least 45 | 75.93 | 65.73 | 82.4 | deg | met on the schematic | schematic |
| Bias start-up from power-down release and from a supply ramp | at most 1000 | 217.6 | 239 | 171.8 | ns | met on the schematic | schematic |
| Model charge gain against the transistors | at most 5 |  |  |  | % | not measured |  |
| Self-checking sequencer bench | at most 0 |  |  |  | failures | not measured |  |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  | outputs | not measured |  |
| Setup slack at the slow corner, 5% derate | at least 0 |  |  |  | ns | not measured |  |
| Hold slack at the slow corner, 5% derate | at least 0 |  |  |  | ns | not measured |  |
| Setup slack at the fast corner, 5% derate | at least 0 |  |  |  | ns | not measured |  |
| Hold slack at the fast corner, 5% derate | at least 0 |  |  |  | ns | not measured |  |
| Routing violations after detailed routing | at most 0 |  |  |  | violations | not measured |  |
| Power-down current | at most 5 |  |  | 4.568 | uA | met on the schematic (stretch) | schematic |
| Nonlinearity over 0 to 100 fC, on the model | at most 1 |  |  |  | % | not measured (stretch) |  |
| HIT lag behind DISC for pulses in lockout and at re-arming | at most 2 | 0.26 | 0.381 | 0.22 | ns | met on the schematic | schematic |
| A 20 fC pulse after those still gives a hit | at least 1, at most 1 | 1 | 1 | 0 | hits | missed on the schematic | schematic |
| Armed hysteresis of the comparator alone | at least 24 | 38.48 | 33.03 | 38.8 | mV | met on the schematic | schematic |
| Lift less the armed hysteresis plus 6 mV | at least 0 | 8.07 | 5.759 | 19.12 | mV | met on the schematic | schematic |
| Delay at 10 mV less delay at 500 mV overdrive | at most 2.5 |  | 1.974 |  | ns | met on the schematic | schematic |

The budgets of the plan compare as follows at tt, from the same run unless
stated. Power is 8.5 mW against a budget of 6.05 mW, because the CSA runs
2.5 mA (2.2 mA in the input device for 35 mS of gm) and the shaper 1.2 mA
(its baseline servo and lower noise; both currents from scratch operating
points of the blocks on the schematic).
The ENC is 1145 e- at tt and 1403 e- at ff_hot, of which the input device
makes about 60 % of the mean square and the shaper's op-amps most of the
rest (the noise bench's shares). The gain is 7.86 mV/fC, 0.5 % under the planned 7.9. The walk is
9.3 ns at ss_cold against the planned 11.1 ns, of which 8.0 ns is the shaped
edge and 1.4 ns the comparator.

## 5 Tools

ngspice 45 with d_cosim and Icarus Verilog 13 (libvvp), Yosys with
read_slang, GNU Make, Python 3 with venv, and the SKY130 PDK in `$PDK_ROOT`
(default `/opt/pdk`). `make setup` creates `build/venv` with the packages of
`requirements.txt`.

## 6 Repository

The directories are listed below.

| Path | Contents |
|---|---|
| cells/ | One block a file, with the reason for each size beside the device |
| rtl/ | arosh_seq.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches, detector, clock and sequencer models |
| arosh/ | ENC and walk measurement, gate-level netlist writer, results table, operating-point and crossed-corner records |
| flow/ | Yosys synthesis script |
| tests/ | pytest, own inputs in tests/cases/ |
| signoff/ | arosh.toml, the locked arosh.limits.toml, pending |
| doc/ | design review record, design failures |
