Channel model
=============

The model in arosh/model.py computes the channel's charge gain, peaking
time, ENC, threshold offset, time walk and nonlinearity, and carries the
threshold-scan and pile-up records. Its parameters are fitted by the
command bench ``model`` (arosh/model_bench.py) to block simulations at the
same corner, and its charge gain is compared there with a transistor run
of the chain. The bench writes the parameters to parameters.json in its run
folder. A missing or garbled file stops the model with an error.

1 Equations
-----------

1.1 Charge-sensitive amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output step for a charge ``Q`` is ``Q / (Cf (1 + (Cd + Cf) / (A0 Cf)))``.
``A0`` is the amplifier's gain at 100 Hz, measured as ``-v(cso) / v(in)``
in an AC run, and ``Cf`` is the effective feedback capacitance that gives
the measured step with that gain. The drawn capacitor is reported beside
it. The output follows the net charge through the closed loop's rise,
``(1 + s tz) / (1 + s / (w0 Q) + s^2 / w0^2)``, where a negative ``tz``
stands for the loop's delay.

The reset is a transconductor whose current is ``Ilim tanh(V / Vk)`` of
the output ``V`` above its rest, reached through a first-order lag
``tr``. Its small-signal decay time is ``Cf Vk / Ilim`` and its current
limit is ``Ilim``. The pole-zero copy carries ``k`` times the reset
current into the shaper's summing node, and cancels the decay where ``k``
equals ``Cin / Cf``.

1.2 Shaper
~~~~~~~~~~

The current into stage 1 is ``Cin dV/dt`` from the CSA output plus the
pole-zero current. Stage 1 turns it into ``-G1 tau1 / Cin / (1 + s tau1)``
(the real pole, with ``G1`` the DC gain ``Cin / Cf1``) times the op-amp's
pole pair. Stage 2 multiplies by ``-G2 w0^2 / (s^2 + s w0 / Q + w0^2)``
(the complex pair, with ``G2`` the DC gain ``R2 / R1``) and the op-amp's
lag. The baseline servo adds ``s (s + wz) / (s^2 + s ws / Qs + ws^2)``,
which removes the lowest frequencies and lifts those below its zero.
Sections are integrated by the bilinear transform on a 0.05 ns grid.

1.3 Large signal
~~~~~~~~~~~~~~~~

The CSA output is ``V (1 + c1 V + c2 V^2)`` of its linear value, fitted to
the steps of 5, 20, 50 and 100 fC. The shaper output is ``y (1 + d1 y +
d2 y^2)`` of its linear value, fitted to the shaper's peaks for steps of
the CSA's own amplitudes. The nonlinearity is the largest distance of the
model's peaks from their best straight line over 0 to 100 fC (21 charges),
in percent of the 100 fC peak.

1.4 Noise
~~~~~~~~~

The input-referred current density is
``in^2 + (2 pi f)^2 ((Cd + Ca)^2 (en^2 + Kf / f) + Xsh(f))``, where
``Xsh = w + k / f + p / f^2`` is the shaper's own noise as a charge density
at the CSA input. The ENC is ``sqrt(sum S(f) |T(f)|^2 df) / (q Vpeak)``,
with ``T`` the model's small-signal transfer from the detector current to
SHO and ``Vpeak`` its peak for one coulomb. The integrals of
``(2 pi f)^2 |T|^2``, ``(2 pi f)^2 / f |T|^2`` and ``|T|^2`` are the series,
flicker and parallel weights of the model's own shaper. Every ENC is an
estimate from .noise.

1.5 Comparator
~~~~~~~~~~~~~~

The comparator fires where SHO exceeds THR by the upper trip point and
resets below the lower trip point, one armed window lower, or the lifted
one with SHIFT high. Its delay for a step overdrive ``Vod`` is
``t0 + K / Vod``. For a pulse, the output rises ``t0`` after the overdrive
integrated since the crossing reaches ``K``, so the walk follows the pulse
shape. The offset sigma is the Pelgrom sum over the pair and the devices
on its drains, ``sqrt(sum (gm_i / gm_side)^2 (Avt_i^2 / (W_i L_i)))``, with
the kit's threshold mismatch coefficients and each device's gm 10 ns
before the comparator fires on the slow ramp.

1.6 Sequencer
~~~~~~~~~~~~~

With the release of PD passing two flip-flops, GATE rises at clock edge
``2 + 1 + cfg_fast + cfg_fast / 2 + cfg_settle + 4`` after the release, which
is 4.07 us with the defaults and a 100 MHz clock. After a hit the channel
re-arms ``2 + cfg_lockout + 4`` cycles after the comparator falls.

2 Block runs
------------

Every run is an ngspice deck that the bench writes into its run folder,
with signoff's header and cell netlist and one thread. The CSA, the
shaper, the op-amps and the bias are simulated from their schematics with
estimated wire loads, and the discriminator from its extracted layout.
The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - capacitors
     - The drawn Cf and Cin alone, AC at 1 MHz
     - Drawn Cf, Cin
   * - csa
     - Bias and CSA with the 30 pF detector, Cin and the pole-zero output
       on the summing node's voltage. AC from 100 Hz to 1 GHz, then 5, 20,
       50 and 100 fC
     - A0, rise, step per charge, copy ratio, reset limit, knee and lag
   * - shaper
     - Bias, shaper and discriminator load, CSO from a source through
       100 Ohm. Noise and AC, then steps of the CSA's amplitudes
     - Both stages and the servo, the shaper's noise, its swing
   * - chain
     - Bias, CSA, shaper and discriminator as load, as the gain bench.
       Noise at 30 and 100 pF, then 5, 10, 20, 50 and 100 fC 700 ns apart
     - Noise terms, the transistor peaks
   * - trip
     - Bias and discriminator with its channel load, a 50 mV/us ramp
     - Trip points, window, lift, gm for the offset
   * - delay
     - As trip, steps of 5 to 800 mV overdrive from 20 mV below the trip
     - Delay law

The bench prints the model's gain error against the transistors
(gain_error_pct, the worst of the five charges), its nonlinearity
(inl_pct), gain, peaking time, ENC, offset and walk, the transistor
figures of the chain run, and the CPU time of its ngspice runs, about 62
to 85 s a corner.

3 Parameters
------------

The parameters below were fitted by the model bench in ``signoff run
signoff/arosh.toml``, in ``.ci/run`` on a clean clone of commit 5e0bce3.
The flicker terms fit to zero at every corner,
because the low-frequency excess of the input noise is taken by the
parallel term.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Cf, drawn
     - pF
     - 0.499
     - 0.563
     - 0.439
   * - Cf, effective
     - pF
     - 0.503
     - 0.563
     - 0.448
   * - Open-loop gain at 100 Hz
     - dB
     - 98.2
     - 101.4
     - 87.7
   * - Rise pole pair
     - MHz
     - 154
     - 93
     - 1042
   * - Rise pole pair Q
     -
     - 0.69
     - 0.91
     - 0.09
   * - Rise zero
     - ns
     - -0.942
     - -0.824
     - -1.069
   * - Reset current limit
     - nA
     - 122
     - 85
     - 187
   * - Reset knee
     - mV
     - 100
     - 90
     - 120
   * - Reset lag
     - ns
     - 141
     - 158
     - 126
   * - Pole-zero copy ratio
     -
     - 7.935
     - 7.902
     - 7.849
   * - CSA swing c1
     - 1/V
     - 0.0327
     - -0.0178
     - 0.0483
   * - Cin
     - pF
     - 3.989
     - 4.467
     - 3.535
   * - Stage 1 gain G1
     -
     - 2.576
     - 2.598
     - 2.557
   * - Stage 1 real pole tau1
     - ns
     - 10.23
     - 12.51
     - 8.19
   * - Stage 1 op-amp pair
     - MHz
     - 168
     - 135
     - 196
   * - Stage 1 op-amp pair Q
     -
     - 1.13
     - 1.07
     - 1.15
   * - Stage 2 gain G2
     -
     - 4.880
     - 4.917
     - 4.677
   * - Complex pair f0
     - MHz
     - 16.71
     - 13.42
     - 20.70
   * - Complex pair Q
     -
     - 0.593
     - 0.593
     - 0.588
   * - Stage 2 lag
     - ns
     - 0.47
     - 0.55
     - 0.48
   * - Servo f0
     - kHz
     - 170
     - 138
     - 205
   * - Servo Q
     -
     - 0.35
     - 0.29
     - 0.43
   * - Servo zero
     - kHz
     - 515
     - 499
     - 510
   * - Shaper swing d1
     - 1/V
     - 0.0161
     - 0.0061
     - 0.0839
   * - Shaper swing d2
     - 1/V^2
     - -0.0116
     - -0.0060
     - -0.0572
   * - Series white en
     - nV/sqrt(Hz)
     - 0.650
     - 0.599
     - 0.748
   * - Parallel in
     - pA/sqrt(Hz)
     - 0.594
     - 0.541
     - 0.624
   * - Amplifier input capacitance Ca
     - pF
     - 6.46
     - 6.64
     - 6.39
   * - Upper trip above THR
     - mV
     - 18.85
     - 14.39
     - 18.74
   * - Armed window
     - mV
     - 37.38
     - 28.67
     - 38.01
   * - Lift
     - mV
     - 51.26
     - 35.44
     - 80.60
   * - Offset sigma
     - mV
     - 3.40
     - 3.33
     - 3.49
   * - Delay floor t0
     - ns
     - 2.06
     - 2.39
     - 1.75
   * - Delay volt-second K
     - mV ns
     - 33.5
     - 34.2
     - 39.8

4 Model against transistors
---------------------------

The model's figures are compared below with transistor figures from the
same run of ``.ci/run``. The transistor gain, peaking time and nonlinearity
come from the chain run of the model bench (5 to 100 fC, 700 ns apart),
and its ENC is the chain's integrated .noise over the 5 fC peak of that
run. The walk and offset on transistors are those of the walk and
disc_offset benches (discriminator extracted; the offset there also holds
the shaper's baseline spread, 50 samples at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Charge gain (mV/fC)
     - model
     - 8.028
     - 7.173
     - 8.591
   * -
     - transistors, chain run
     - 7.936
     - 7.064
     - 8.602
   * - Gain error, worst of 5 to 100 fC (%)
     - model against transistors
     - 1.46
     - 1.66
     - 0.66
   * - Peaking time (ns)
     - model
     - 24.2
     - 29.4
     - 20.7
   * -
     - transistors, chain run
     - 24.4
     - 29.7
     - 20.9
   * - Nonlinearity, 0 to 100 fC (%)
     - model
     - 0.10
     - 0.08
     - 0.46
   * -
     - transistors, chain run, five charges
     - 0.07
     - 0.13
     - 0.18
   * - ENC at 30 pF (e- rms)
     - model, estimate from .noise
     - 1143
     - 1004
     - 1359
   * -
     - chain .noise, schematic
     - 1133
     - 985
     - 1351
   * - Time walk, 5 to 100 fC (ns)
     - model
     - 7.24
     - 9.10
     - 6.60
   * -
     - walk bench
     - 7.78
     - 9.79
     - 6.89
   * - Threshold offset sigma (mV)
     - model, comparator alone
     - 3.40
     - 3.33
     - 3.49
   * -
     - disc_offset bench, 50 samples
     - 3.73
     -
     -

The model's gain lies 0.2 to 1.5 % above the transistors' from 5 to
100 fC at tt. The blocks measured apart expand slightly at large charges,
while the chain compresses by about 0.5 %, so the gain error is largest at
100 fC. The model's walk is 0.3 to 0.7 ns shorter than the walk bench's.

5 Planted fault
---------------

tests/faults/half_feedback_cap.patch draws the CSA's feedback capacitor
11.07 um square, half the area of the 15.65 um square of the design, and
the [[fault]] in signoff/arosh.toml holds it to the charge_gain row. In a
patched copy of the tree of commit 9ca822c,
``signoff sim signoff/arosh.toml gain model --corner tt -j 2`` gave a charge
gain of 15.40 mV/fC (at most 9.2), so the row is missed. The model shows
the fault in its CSA parameters: the drawn Cf reads 0.252 pF and the
effective Cf 0.254 pF, against 0.499 and 0.503 pF, the reset's decay time
falls from 411 to 182 ns, and the model's gain is 16.24 mV/fC against
15.45 mV/fC on transistors (gain error 4.73 %). With twice the gain, SHO
reaches 1.40 V at 100 fC on transistors, near the end of its range, and
the model's nonlinearity rises to 6.1 %, against 3.3 % for the five
charges of the chain run. The fault was run at tt alone by hand, and
signoff runs it at every corner.

6 Records
---------

The threshold scans, pile-up at rate and the ENC against the detector
capacitance are made by ``make model_records`` from the model at tt and
are written to doc/model_records.rst with their plots.

7 Limits
--------

The model is linear in its sections, with static swing terms on the CSA
and shaper outputs, so it does not follow slewing or the summing node's
excursion at large charges. The comparator's delay law is fitted to steps
and applied to the pulse's integrated overdrive, and its noise is not
modelled. The offset takes threshold mismatch alone. The pile-up record
superposes the model's pulse response and treats the sequencer's lockout
as a fixed delay after the comparator falls.
