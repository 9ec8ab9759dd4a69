===========================
AROSH readout channel
===========================

1. Description
==============

AROSH is one readout channel for a gas-filled detector, delivered as a hard
macro in SKY130 for a supply of 1.7 to 1.9 V and -40 to 105 C. Negative
charge from a 30 pF detector is integrated by a charge-sensitive amplifier
(CSA), shaped by a third-order semi-Gaussian shaper with a 25 ns peaking
time and compared with a threshold by a sub-hysteresis discriminator. The
leading edge of HIT carries the time of the hit. A sequencer clocked at
100 MHz wakes the channel from power-down, keeps it disarmed until the
baseline has settled, moves the comparator's window up after each hit and
re-arms it after a programmable lockout.

The discriminator counts pulses smaller than its own hysteresis. Its
cross-coupled load is split into six equal sections, three on each side
while armed. After a hit SHIFT moves one section across (4:2), which lifts
the lower trip point above the baseline, so the comparator resets as soon
as the pulse falls back and a second small pulse 500 ns later is seen.

The blocks are shown in Figure 1. The bias generator (arosh_bias) sinks
10 uA from each block's IB pin, and every block mirrors it locally. The CSA
(arosh_csa) has a current-limited transconductor reset whose scaled copy
cancels the reset's pole at the shaper input. The shaper (arosh_shaper) is
an active CR-RC stage and a multiple-feedback biquad on two Miller op-amps
(arosh_opamp), with a baseline servo that holds SHO at the BASELINE pin. THR
is set against BASELINE, so a supply change moves both together.

.. figure:: block_diagram.png

   Figure 1. Blocks and signals of the channel

2. Pin description
==================

The analog top, arosh_channel, has the ports below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 18 10 26 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
     - Supply and ground
   * - PD
     - in
     - logic
     - Power-down, active high, also the sequencer's pd
   * - IN
     - in
     - about VDD - 0.8 V
     - Detector anode, 30 pF, negative charge
   * - THR
     - in
     - under BASELINE
     - Threshold voltage, referred to BASELINE. The threshold is the armed
       upper trip point above the shaper's baseline, and that trip point
       lies about half the comparator's window above THR (18.6 mV at tt),
       so for the specified 12 mV threshold at tt THR sits 9.0 mV under
       BASELINE, SHO resting 2.4 mV under BASELINE (double_pulse by
       `signoff sim` at tt on the tree of commit 30a13e7, discriminator
       extracted, other blocks schematic). Trip point and servo offset
       differ from die to die, so on the chip THR is found by a threshold
       scan
   * - BASELINE
     - out
     - 0.195 VDD, up to about 10 pF
     - Buffered baseline reference, equal to the rest level of SHO within
       the servo's offset
   * - TRIM0 to TRIM4
     - in
     - logic
     - Threshold trim, sign and magnitude, TRIM4 the sign, about 1.2 mV a
       step at tt (+18.0 and -18.1 mV at full scale; disc_window by
       `signoff sim` at tt on the tree of commit 30a13e7, schematic bias,
       extracted discriminator)
   * - FAST_CSA
     - in
     - logic
     - Closes the CSA's switch after power-down (sequencer's fast_csa)
   * - FAST_SHAPER
     - in
     - logic
     - Servo's fast path and the reference filter bypass (fast_shaper)
   * - SHIFT
     - in
     - logic
     - Moves the comparator window from 3:3 to 4:2 (shift)
   * - GATE
     - in
     - logic
     - Arms HIT (gate)
   * - DISC
     - out
     - logic
     - Raw comparator output, to the sequencer's disc
   * - HIT
     - out
     - logic
     - DISC and GATE, asynchronous to the clock

The sequencer, arosh_seq, has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 100 MHz clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - pd
     - in
     - Power-down, forces SLEEP at once, release synchronised by two
       flip-flops
   * - disc
     - in
     - Comparator output, through a two flip-flop synchroniser
   * - cfg_fast[8:0]
     - in
     - Cycles of FAST after the release of pd
   * - cfg_settle[8:0]
     - in
     - Cycles of low disc before arming
   * - cfg_lockout[5:0]
     - in
     - Cycles of low disc between the comparator's reset and re-arming
   * - cfg_shd
     - in
     - 1 moves the window after a hit, 0 keeps 3:3
   * - fast_csa, fast_shaper
     - out
     - FAST of the CSA, and FAST of the shaper, which lasts half of
       cfg_fast longer
   * - shift, gate
     - out
     - Window shift and HIT enable

3. Functional description
=========================

3.1 Sequencer states
--------------------

The states are entered on levels, never on edges, so a comparator that is
still high when a count ends holds the state instead of hanging the
channel. The next table lists them in order with their outputs.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 56

   * - State
     - fast_csa
     - fast_shaper
     - shift
     - gate
     - Leaves when
   * - SLEEP
     - 0
     - 0
     - 1
     - 0
     - pd has been low for two clock edges
   * - FAST
     - 1
     - 1
     - 1
     - 0
     - cfg_fast cycles have passed
   * - HANDOVER
     - 0
     - 1
     - 1
     - 0
     - cfg_fast / 2 cycles have passed
   * - SETTLE
     - 0
     - 0
     - 1
     - 0
     - cfg_settle cycles of low disc have been counted
   * - REARM
     - 0
     - 0
     - 0
     - 0
     - after 4 cycles, to ARMED if disc stayed low, else to FIRED
   * - ARMED
     - 0
     - 0
     - 0
     - 1
     - disc is high (to FIRED)
   * - FIRED
     - 0
     - 0
     - cfg_shd
     - 1
     - disc is low (to LOCKOUT). gate falls after 100 cycles of high disc
   * - LOCKOUT
     - 0
     - 0
     - cfg_shd
     - 0
     - cfg_lockout cycles of low disc have been counted (to REARM)

A high pd forces SLEEP from any state, with or without a clock. A pulse
already in flight while REARM ends is dropped rather than timed late.

The configuration inputs are static and are listed below with their
defaults, which the wakeup testbench uses. The shorter channel testbenches
start at their operating point and use shorter FAST and SETTLE counts.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 46

   * - Input
     - Bits
     - Range
     - Default
     - Unit
   * - cfg_fast
     - 9
     - 0 to 511
     - 200
     - clock cycles
   * - cfg_settle
     - 9
     - 0 to 511
     - 100
     - clock cycles of low disc
   * - cfg_lockout
     - 6
     - 0 to 63
     - 10
     - clock cycles of low disc
   * - cfg_shd
     - 1
     - 0, 1
     - 1
     - window shift enable

3.2 Wake-up
-----------

After PD falls the bias starts within 0.18 to 0.25 us. The CSA's switch
holds IN at its operating point while the bias filters settle, and opens
after cfg_fast cycles. The servo's fast path stays on for half as long
again to absorb the step of the reset taking over the detector's leakage.
GATE rises after cfg_settle more cycles and REARM. The next table gives the
events at tt with the default configuration, from the wakeup testbench
(`make plots` on the tree of commit 5c2d408, sequencer as RTL,
discriminator extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Event
     - Clock cycles
     - Time after PD falls
   * - Bias currents up (startup testbench)
     -
     - 0.21 us
   * - FAST_CSA falls, the CSA's switch opens
     - 202
     - 2.02 us
   * - FAST_SHAPER falls, the servo's fast path lets go
     - 302
     - 3.02 us
   * - GATE rises, the channel is armed
     - 407
     - 4.06 us

Figure 2 shows the wake-up at tt with IN starting at 0 V and at VDD. PD
falls at 0.5 us. SHO is shown against a reference channel in the same run
that never powers down. At GATE it is within 0.43 mV (from 0 V) and
0.45 mV (from VDD) of the reference. Over the twelve crossings of 1.7 and
1.9 V and -40 and 105 C with tt, ss and ff transistors the error at GATE
stays within 1.71 mV (`make wakeup_corners`, doc/wakeup_corners.rst).

.. figure:: wakeup.png

   Figure 2. Wake-up at tt, wakeup testbench

3.3 Hit timing
--------------

A hit raises DISC and, through a three-input AND gate with GATE and a latch
that is transparent only while DISC is low, HIT. The sequencer sees DISC
two clock edges later, enters FIRED and raises SHIFT, which lifts the
comparator's lower trip point. When SHO falls below it, DISC and HIT fall,
and after cfg_lockout cycles and REARM the channel is armed again. Figure 3
shows the 100 fC hit of the walk testbench at tt.

.. figure:: hit_timing.png

   Figure 3. A 100 fC hit at tt, walk testbench

4. Electrical characteristics
=============================

4.1 Conditions
--------------

Every figure is measured at the three corners below. The detector is 30 pF
with 10 Ohm in series, the charge a current pulse 2 ns wide, and the clock
100 MHz with 200 ps edges through a kit clock buffer.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 105 C
     - low

4.2 Characteristics
-------------------

The table gives the smallest and largest figure over the three corners and
the figure at tt, for every row of the specification and of the project.
It was generated by arosh/results.py from `signoff run signoff/arosh.toml`
in `.ci/run` on a clean clone of commit 5e0bce3 (`make characteristics`).
In every testbench that contains it the discriminator is simulated from
its extracted layout (capacitance only), and every other block from its
schematic. The source column gives E for a testbench that contains the
extracted discriminator, S for one on schematics alone, M for the model's
command bench and L for the logic's. The ENC is an estimate from .noise,
because ngspice's devices are silent in transient.

.. include:: characteristics.rst

4.3 Model and logic
-------------------

The sequencer's rows in the table above come from Icarus simulations of
the RTL and from the stock OpenROAD flow on sky130hd. seq_bench makes
474294 checks against its reference model, and seq_reset 7252. The flow
times the routed layout in OpenSTA with a 5% derate at the kit's slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views, with the parasitics that
the flow extracts.

The channel model (arosh/model.py) takes its parameters from block runs at
each corner and is compared with a transistor run of the chain in the same
bench. The next table gives its figures from the same run of `.ci/run`. The
block runs simulate the discriminator from its extracted layout and the
other blocks from their schematics. The model's offset counts the
comparator's threshold mismatch alone, from the kit's coefficients.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Gain, model
     - 8.028
     - 7.173
     - 8.591
     -
     - mV/fC
   * - Gain, transistor chain in the same bench
     - 7.936
     - 7.064
     - 8.602
     -
     - mV/fC
   * - Gain error of the model, worst of 5 to 100 fC
     - 1.46
     - 1.66
     - 0.66
     - at most 5
     - %
   * - Nonlinearity over 0 to 100 fC, model (stretch)
     - 0.10
     - 0.08
     - 0.46
     - at most 1
     - %
   * - Peaking time, model
     - 24.2
     - 29.4
     - 20.7
     -
     - ns
   * - ENC at 30 pF, model
     - 1143
     - 1004
     - 1359
     -
     - e- rms
   * - Walk from 5 to 100 fC, model
     - 7.24
     - 9.10
     - 6.60
     -
     - ns
   * - Comparator offset sigma, model
     - 3.40
     - 3.33
     - 3.49
     -
     - mV

5. Typical performance curves
=============================

The curves below come from `signoff sim signoff/arosh.toml gain walk
wakeup rate --corner tt` (`make plots`) on the tree of commit 5c2d408,
whose circuits and testbenches are those of this release, with the
discriminator extracted
and every other block from its schematic, and are drawn by arosh/plots.py.
Figure 4 shows the shaped pulses from 1 to 100 fC, absolute and normalised
to their peaks.

.. figure:: pulse_shapes.png

   Figure 4. SHO above its baseline at tt, gain testbench

Figure 5 shows the peak against charge and its deviation from the line
fitted from 5 to 50 fC, in percent of the 100 fC peak.

.. figure:: gain_linearity.png

   Figure 5. Gain and linearity at tt, gain testbench

Figure 6 shows when the shaped edge crosses 12 mV against charge, and the
HIT edges of the walk testbench at 5 and 100 fC with the SHO crossings at
the threshold placed in that run. The gap between a HIT edge and its SHO
crossing is the comparator's delay, which is longer at the small overdrive
of 5 fC.

.. figure:: walk.png

   Figure 6. Walk against charge at tt

Figure 7 shows SHO during a 20 fC train at 1 MHz with 3 fC pulses between
the large ones, and the 5 fC pulse of a second channel that carries 50 nA of
detector current, from the rate testbench.

.. figure:: rate.png

   Figure 7. Rate behaviour at tt, rate testbench

The last three curves come from the model with its parameters at tt
(`make model_records`). Figure 8 shows the hit probability against THR at
1, 2, 3 and 5 fC, with the noise of the ENC alone and with the untrimmed
threshold offset added.

.. figure:: model_scurves.png

   Figure 8. Threshold scans at tt, model

Figure 9 shows the ENC against the detector capacitance at the designed
peaking time.

.. figure:: model_enc_cd.png

   Figure 9. ENC against detector capacitance at tt, model, estimate from
   .noise

Figure 10 shows the hit efficiency and the gain shift against a Poisson
rate from 10 kHz to 5 MHz. The reset carries at most 122 nA at tt, so a
mean detector current above it drives the CSA out of its range, and those
points are marked saturated.

.. figure:: model_pileup.png

   Figure 10. Pile-up at rate, tt, model

6. Layout
=========

The discriminator is drawn by layout/arosh_disc.py with klayout.db and
signed off by signoff/arosh_disc.toml with zero DRC errors in the kit's
KLayout deck and in Magic, an LVS match by netgen and its capacitance
extracted. The input pair is an ABBA array with dummies, the diode loads
and the six cross-coupled sections share one common-centroid array, and the
trim current units form a unit array with dummies. The cell measures
54.2 x 101.1 um (5474.6 um2) with 539.4 fF of wiring capacitance, from
`.ci/run` of commit 5e0bce3. The bias generator, the CSA, the shaper and
the HIT gates are not drawn yet.

.. figure:: arosh_disc_layout.png

   Figure 11. Layout of arosh_disc

The sequencer is placed and routed by the stock flow in a core of 72.7 x
70.7 um, with 208 cells and 70 tap cells (2157 um2 of cells), from
`signoff sim signoff/arosh.toml flow` on the tree of commit 01d8fd7, whose
RTL and flow settings are those of this release. The picture is drawn from
the GDS of that run by flow/arosh_seq_png.py. The GDS is not committed.

.. figure:: arosh_seq_layout.png

   Figure 12. Routed arosh_seq

7. Limitations
==============

The following figures are not met or were not run. Each stays listed in
signoff/pending with its reason.

* The comparator's delay difference between 10 and 500 mV of overdrive is
  4.33 ns at ss_cold on the extracted discriminator against 2.5 ns (2.43 ns
  on the schematic). The wiring of the two regenerating nodes, about 45 fF
  each, sets it. Three layout and sizing attempts gave 4.33 to 4.89 ns. The
  channel's walk, which includes this delay, is 10.09 ns at ss_cold against
  12 ns (`.ci/run` of commit 286f098, discriminator extracted, other blocks
  schematic).
* At corners that cross the locked ones (`make crossed`, discriminator
  extracted) the comparator's window is 5.2 mV at fs_hot and 23.0 mV at
  sf_cold, and its delay difference 3.40 to 6.41 ns at the eight
  crossings.
* The drawn discriminator's own sign-off stays open because its testbench
  needs arosh_bias, which is not drawn. The bias generator, CSA, shaper and
  HIT gates are simulated from their schematics with estimated wire loads.
* The ENC is an estimate from .noise, and the noise of the clocked parts is
  not simulated. The detector's 10 Ohm series resistance is noiseless in
  the noise testbench.
* The sequencer's slow timing view is the kit's ss at 1.60 V and 100 C,
  below the channel's lowest supply. A change of the configuration inputs
  while the channel is awake was not simulated. The flow's layout was not
  checked by LVS.
