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
                                             v        FAST SHIFT GATE    ^ DISC
 IN   +-----------+  CSO  +--------------+  SHO  +------------+   |   |   |      |
 ---->| arosh_csa |------>| arosh_shaper |------>| arosh_disc |---+---+---+------+
 30pF +-----------+       | 2 x          |       +------------+        |
      ^ FAST              | arosh_opamp  |        ^ THR  ^ TRIM[4:0]   +--> latch, AND2 --> HIT
                          +--------------+
```

The analog blocks are hand-written SPICE on the kit's devices in `cells/`,
the sequencer is SystemVerilog in `rtl/`, and the testbenches are plain
ngspice decks in `benches/`. In the channel testbenches the sequencer runs as
RTL in Icarus through ngspice's d_cosim, and in the power testbench as its
synthesised netlist of sky130_fd_sc_hd cells.

## 1 Set-up

Two commands do all the set-up on a machine with the tools listed in
section 4. The first builds everything and runs the channel at the typical
corner, printing its hits. The second runs the tests and the sign-off.

```
make channel
make test
```

`make test` runs pytest on the measurement code and then
`signoff run signoff/arosh.toml`. `.ci/run` calls it on every landing.

## 2 Sign-off

`signoff` is a tool the project needs: it runs every testbench at the
corners of the specification and holds each figure to its limit. Only a
verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
is on the list in `signoff/pending`, which also names every part of the
specification that is not built yet. A release is not cut while it is open.

## 3 Results

RESULTS_TABLE

## 4 Tools

ngspice 45 with d_cosim and Icarus Verilog 13 (libvvp), Yosys with
read_slang, GNU Make, Python 3 with venv, and the SKY130 PDK in `$PDK_ROOT`
(default `/opt/pdk`). `make setup` creates `build/venv` with the packages of
`requirements.txt`.

## 5 Repository

The directories are listed below.

| Path | Contents |
|---|---|
| cells/ | One block a file, with the reason for each size beside the device |
| rtl/ | arosh_seq.sv and its d_cosim wrapper |
| benches/ | ngspice testbenches, detector, clock and sequencer models |
| arosh/ | ENC and walk measurement, gate-level netlist writer |
| flow/ | Yosys synthesis script |
| tests/ | pytest, own inputs in tests/cases/ |
| signoff/ | arosh.toml, the locked arosh.limits.toml, pending |
| doc/ | design review record, design failures |
