=======================
AROSH design failures
=======================

Each note gives a failure met while the channel was designed, its cause and
its fix. Every figure is from the schematic. Figures marked as scratch come
from designers' own decks of the block (signoff's model set-up, one corner);
the others name the bench of `signoff sim signoff/arosh.toml` or the whole
`signoff run` that showed them.

1. Design failures
==================

1.1 CSA loop polarity
---------------------
A PMOS input with PMOS cascodes inverts, and so does the planned output
stage, so the amplifier as planned was non-inverting and the loop through Cf
was positive. A degenerated 1:1 NMOS mirror now folds the signal current at
the second cascode's drain, which makes the first stage non-inverting. It
costs 0.15 mA, and its noise has no line of its own in the noise budget.

1.2 Bias start-up stuck at ss_cold
----------------------------------
The first start-up device joined the PMOS and NMOS gate lines. At ss_cold
(pfet threshold about 1.16 V) both diodes then sat below threshold and the
multiplier stayed at 0.1 uA (scratch operating point). The start-up device now pulls the PMOS gate line
to VSS alone.

1.3 Kit model bins
------------------
A pfet_01v8 wider than 100 um, and an nfet_01v8 of 0.42/20 at ss, find no
model bin. The input device is drawn as 60 um fingers (nf 4, m 100), and the
start-up pull-up as 1/20.

1.4 Reset MOS without gate room
-------------------------------
With a standard PMOS the reset device's replica drove its gate to 0.02 V,
because IN rests near 1.0 V at tt and the pfet threshold is about 0.9 V
(scratch operating point). The
reset device and its replica are pfet_01v8_lvt with the well on the feedback
node.

1.5 Op-amp mirrors below the IB compliance
------------------------------------------
Op-amp mirrors on standard pfet at L 0.5 put IB at 0.59 V, under the 0.6 V
compliance, and gave 20 to 25 % less current than the finger ratio
(scratch). They are
now low-threshold PMOS at L 1 with one finger width throughout.

1.6 Op-amp bandwidth
--------------------
A W 48 L 1 input pair in strong inversion had gm 0.54 mS and left the GBW at
130 MHz (scratch). The pair is now W 120 L 0.75 with Cc 0.3 pF.

1.7 Shaper peaking time
-----------------------
With the ideal pole values the shaper peaked 30 ns after a clean step instead
of 23 ns (scratch), because of the op-amps' delay and the wiring. All shaper resistors
were scaled by 0.7 and Cf1 trimmed for the gain.

1.8 d_cosim runs once a process
-------------------------------
The Icarus engine behind d_cosim refuses a second analysis in the same
ngspice process ("This VVP simulation has already run"), and a second d_cosim
instance of the same image fails the same way. A bench that first found the
trip point in one run and then placed the threshold in a second run lost its
sequencer, so every channel bench now runs one transient: a bench-side
sample-and-hold places THR at the trip point found earlier in the same run,
and the wake-up bench runs both starting levels of IN at once, as two
channels on one sequencer.

1.9 Sequencer counting extra clock edges
----------------------------------------
With the d_cosim input bridge reading X between 40 % and 60 % of the supply,
every clock edge that ngspice sampled inside that band reached the Verilog as
two rising edges (0 to X, then X to 1). With time steps of 0.5 ns or more the
sequencer ended FAST after 116 real cycles instead of 200, and at ss_cold
the CSA was left railed at arming (wakeup at ss_cold in the whole run of
commit c347ea3, and a scratch deck of the sequencer alone). Both bridge thresholds are now at half the
supply, so the logic never sees X.

1.10 CSA loop with the real shaper load
---------------------------------------
Loaded by a capacitor to a stiff source the CSA showed 50 degrees
(csa_loop at tt), but the shaper's input capacitor into the virtual ground
of its first op-amp left a 25 % overshoot on a 10 fC step (scratch). The
shaper's CR passed the overshoot and the chain gain came out 9.16 mV/fC
instead of 7.9 (gain at tt). The cascode gates VC1 and VC2
and the NMOS reference VNB followed the signal through the cascode
capacitances. They are now decoupled and filtered, the output stage is wider
with a smaller Cc and a larger nulling resistor, and csa_loop is loaded by the
real shaper. The step overshoots 2.2 % at tt (csa_loop).

1.11 Phase margin with FAST closed
----------------------------------
With a 5 kOhm switch the zero 1/(2 pi Rsw Cf) sat near the loop crossover,
and the follower loop kept 22 degrees at tt and 5 degrees at ff_hot
(csa_loop, phase_margin_fast_deg). The
switch resistance is now about 17 kOhm, which puts the zero near 18 MHz and
still settles IN within 0.9 us.

1.12 Bias-line noise in the CSA
-------------------------------
The unfiltered cascode gates carried the reference current noise to the
input drain, and through the input device's Cgd and output conductance to IN.
Bias devices made 75 % of the output noise and the ENC was 3558 e- at tt
(noise). The
cascode gates now have 43 kHz filters, bypassed while FAST is high, and the
bias generator's mirrors are four times larger in area. The input device's
share is now about 60 % (noise at tt).

1.13 Transient stall at ss_cold
-------------------------------
An nfet 0.42/20 in the reset replica and a pfet 1/20 in the bias start-up
have a negative Pclm in the ss model, which ngspice's model check would
refuse. The transient stopped with "timestep too small". Each is now a
series stack of shorter devices.

1.14 Shaper baseline spread
---------------------------
Op-amp offsets of 1.6 to 1.8 mV passed the biquad's DC gain, and the SHO
baseline had a sigma of 17 mV over 20 mismatch samples (scratch), far
beyond the 4 mV threshold budget. A slow servo now integrates SHO against a matched divider
reference onto the second op-amp's reference, and the sigma is 1.0 mV over
the 50 samples of disc_offset at tt.

1.15 Shaper gain against amplitude and op-amp latch-up
------------------------------------------------------
A high-overdrive second-stage NMOS sat at the edge of triode with SHO at its
baseline, and the gain was 3.21 at 5 mV against 3.66 at 230 mV (scratch). A wide
low-overdrive device fixed it. A high-overdrive load mirror then cut the
input pair off at ff_hot and both op-amps latched low, so the mirror went
back to 24/1.5.

1.16 Comparator window collapse
-------------------------------
With the planned cross-coupled ratio of 1.2 the window was only 8.6 mV with
regular-threshold loads at L 1 (scratch), because the two sides sit at very different
drain voltages and the output conductance eats the positive feedback. The
loads are now low-threshold devices, the ratio is 1.36 and later 1.5, and the
input pair's bulk is tied to VDD so that it stays saturated at ff_hot.

1.17 Comparator slow at small overdrive
---------------------------------------
In the reset state the low output node sat at 0.15 V, held by a
cross-coupled device in triode, and a 10 mV overdrive needed 9 ns to lift it
(disc_window at tt).
Scaling the core or adding a pre-amplifier did not help, because the window
referred to INP fixes the current available at a given overdrive. Two small
follower clamps now hold the low node near 0.43 V, and the delay difference
between 10 mV and 500 mV overdrive is 2.0 ns at ss_cold (disc_window).

1.18 Power testbench too slow
-----------------------------
The whole channel with 180 kit cells of synthesised sequencer ran past 30
minutes for 3 us at a 50 ps step (the whole run of commit c347ea3). The sequencer was rewritten with one
down-counter for all states (143 cells), the bench starts at its operating
point with short FAST and SETTLE counts, and it runs 1.9 us at a 1 ns step,
about 13 minutes at tt (power).

1.19 Baseline servo dead after power-down
-----------------------------------------
The shaper's slow servo ran on 5 to 24 nA, and its internal nodes carry
about 1 pF each, so after power-down they needed tens of us to reach their
operating points while the servo output floated. At ss_cold SHO stayed at
0.64 to 0.88 V after the wake-up, the comparator stayed high and the channel
never armed (wakeup at ss_cold, commit 78f256d). A short FAST window from
the operating point left 1.7 to 2.3 mV of drift at ss_cold, which moved
the placed threshold in double_pulse and walk (whole run of commit
3bdcf2a). The servo was rebuilt on one microamp amplifier with a slow and a
fast output (notes 1.25 to 1.31).

1.20 Comparator trim asymmetry
------------------------------
Sinking the trim current from one side acted through the cross-coupled gain,
and the trip point moved +15.4 mV at +15 LSB but -18.7 mV at -15 LSB
(scratch). Both signs now act on the same side, sinking for one sign and
sourcing for the other, and disc_window gives +15.5 and -15.4 mV at tt.

1.21 Noise testbench saved no noise
-----------------------------------
A `save` of the shaper output placed before the .noise analysis suppressed
the per-device noise vectors, and the noise bench failed with "no data saved
for Noise analysis". The save now follows the noise analysis.

1.22 Lost pulse at ff_hot in the re-arming testbench
----------------------------------------------------
The re-arming sweep sends a 20 fC and a 3 fC pulse every 450 ns. At ff_hot
no pulse reached SHO after 11 us and the last check pulse gave no hit
(rearm at ff_hot, whole run of commit 3bdcf2a). This was first put down to
the bench's rate. The cause was the CSA reset: a lone weak-inversion device
whose current levels off at a few nA, so the train held CSO at its rail. The
reset is now a transconductor with a current limit of 84 to 180 nA (note
1.23), and the same bench gives the last hit at every corner.

1.23 CSA reset stopping at a few nA
-----------------------------------
The reset device ran in weak inversion at 1/19 of its replica's W/L, and CSO
railed at 1.7, 4.7 and 12.5 nA of detector current (ss_cold, tt, ff_hot,
DC sweeps of the first landing's schematic). The replica did not track it
over corners, and a pull-up leaked 10.6 nA into its sink at ff_hot. The
reset is now a symmetric PMOS transconductor comparing the output with IN,
whose tail (84, 121 and 180 nA) is its current limit, with a copy of eight
units that sources the pole-zero cancellation current into the shaper's
summing node.

1.24 Transconductor reset details
---------------------------------
Four things were met while the reset was sized (csa_loop, gain and rate at
the three corners, and scratch decks of the CSA).

* With the pair's wells on their common source, the copy's gate-to-bulk
  capacitance coupled the output to IN, which added about 7 % to Cf and
  moved the gain by 1.6 % at 50 nA. The wells are on VDD.
* The common source moves with half the output swing and injected charge
  into IN through the IN-side devices' Cgs. At L 4 this cost 7 % of gain;
  the pair is now L 1.
* A plain five-transistor OTA, with one drain on a diode and the other on
  IN, had 9 to 17 mV of systematic offset. Both drains now sit on NMOS
  diodes (about 1 mV).
* Minimum-length pull-ups on the filtered bias gates leaked 20 to 45 nA at
  ff_hot, 24 to 48 mV across 1.07 MOhm, which stepped IN by 1.3 mV when
  FAST opened. They are L 1. The cascode gates, pulled to VDD in
  power-down, slewed on 6.6 uA into 5.5 pF and left IN unsettled until
  1.3 us after release at ss_cold; their filters are now 4.3 MOhm with
  1 pF. Less degeneration on the fold mirror, tried for headroom, raised
  its noise by 60 %, so the mirror became low-threshold devices instead.

1.25 Integrator on the reference string
---------------------------------------
The servo's integrator sat on the string tap vtap, so that the string's
noise cancelled at SHO. A charge of 10 fC into vr2 moved vr1 by twice as
much as vr2 in the same direction, because the string restores vtap and
vr1 only through tens of kOhm, and SHO = 6 vr2 - 5 vr1 then moved against
the servo. The loop recovered with about 3.5 us, and a woken channel sat
3.4 mV off the settled one at GATE (scratch deck of a charge step into vr2,
and wakeup at tt). The same coupling lifted small pulses by about 6 % and
made the first landing's gain fall with amplitude (2.7 % at 115 fC). The
integrator is now on VSS, and vr1 is filtered by 1 MOhm and 5 pF instead of
being cancelled, with the filter bypassed while FAST is high.

1.26 Servo integrator starting from zero
----------------------------------------
With the integrator on VSS, vr2 starts at zero after power-down and the
servo's microamp cannot charge it to 0.68 V within the FAST window. PRESET,
driven by FAST_CSA, now holds vr2 at a divider tap set at its operating
point. The divider was raised to 26 uA, because at 9.7 uA it charged vr1
and the preset 20 pF with 0.46 us at ss_cold and was still 10 mV short
when the CSA switch opened (scratch wake-up decks at ss_cold).

1.27 Servo loads slow out of power-down
---------------------------------------
The servo's PMOS load gate was pulled to VDD in power-down and its 0.5 uA
needed about 3 us at ss_cold to pull it to its operating point, so the
servo could only sink at the hand-over and SHO sat 20 mV low (scratch
wake-up deck at ss_cold). Parking every load gate at its far rail fixed the
wake-up but drew 129 uA in power-down at tt, through the parked diodes and
the fold into the parked PMOS gate (operating point of each block with PD
high). The PMOS load gate is now parked at VSS with the PMOS loads on a
rail that power-down switches off, and the NMOS load gates at VSS, which
leaves 11 nA in the shaper at tt.

1.28 Tail boost at the hand-over
--------------------------------
Raising the servo's tail current during PRESET, and later during the
hand-over, sped up the loads, but on return to 1 uA the PMOS load gate
swung 100 to 560 mV back. The fold's longer delay dumped charge into vr2
through the slow output, and SHO moved 10 to 20 mV after FAST fell (scratch
wake-up decks at tt and ff_hot). A kick device on the same gate overdrove
the preset instead, and a servo without boost, on a smaller integrator,
rang and settled too slowly. The boost (five times, in the hand-over only)
was kept, and the slow output is parked for about 1 us after FAST falls
(the hold window), while the loads return.

1.29 Separate fast and slow servo amplifiers
--------------------------------------------
A fast servo amplifier of its own, beside the slow one, left SHO stepping by
4.2 mV sigma at FAST fall under mismatch, because the two offsets differ; a
correction pair sensing the slow output current cut the step to 6.6 mV sigma
only after an integrating version ran away during the wake-up (scratch
mismatch decks at tt). Both outputs now share one pair and its loads, so
only their mirrors' ratio errors separate their balance points (note 1.34).

1.30 Fast output ringing and charge dumps
-----------------------------------------
A fast output of the loads' full size put the loop crossover near 2.4 MHz at
ff_hot, above the loads' poles on 0.5 uA, and SHO rang by 80 mV at the
hand-over. Its drains, switched open while idle, floated to the rails and
dumped their charge into vr2 when they joined (SHO +250 mV at ff_hot). A
fast output of five slow stacks matched the slow output's ratio error but
loaded the load gates so much that the loop rang again. The fast output is
now one unit, a quarter of the loads, parked on a divider tap while idle,
and the sense resistor was cut from 20 to 5 kOhm (scratch wake-up decks).

1.31 Baseline pin buffer
------------------------
The first pin buffer latched at VDD, its output mirrors being on the wrong
sides, and after power-down the pin took 2.5 us to slew down from VDD.
The source output now comes from the pin side through the fold, and the pin
is pulled to VSS in power-down. The servo compares SHO with the pin itself,
so the buffer's offset and its VDD drift cancel in the threshold.

1.32 Shaper undershoot
----------------------
After 100 fC the shaper alone undershot by 1.2 to 1.5 % about 70 ns after
the peak, which the rate row holds under 1 % (rate, first run of the
transconductor reset, and an ideal 200 mV step into the shaper). The
biquad's Q was lowered from 0.60 to 0.55 by C2 of 1.1 pF and C1 of 10.9 pF;
the undershoot after 100 fC fell to 0.3 to 0.5 % (scratch pulse deck at tt).

1.33 Comparator offset and lift margin
--------------------------------------
Eight attempts were met while the comparator was resized on the real bias
(disc_window and disc_lift at the three corners, and scratch sweeps).

* Wider loads at the same L and current sat in moderate inversion, so the
  offset stayed at 3.8 mV and the delay grew by 0.7 ns. Longer or narrower
  loads pushed the high side above the pair's saturation limit at ff_hot
  (about 0.77 V) and the window collapsed to 1 to 22 mV. The loads stay at
  L 0.6 with W/L 15.
* Without the floor clamps the delay difference reached 3.9 ns at ss_cold.
  A floor replica at another L than its partner broke corner tracking (ss
  window 44 mV, ff window 24 to 27 mV), so the replicas keep their
  partner's L.
* Regular-threshold loads were 1.5 ns slower, and a regular PMOS pair needs
  about 1.3 V of Vsg, so only low-threshold devices are used.
* Trimming negative codes on X1 was asymmetric (+12.5 and -16.3 mV). Both
  signs now act on X2.
* The first lift bench clipped the lift at ff_hot at the end of its ramp; it
  now reads the lifted trip only after SHIFT settles, so a lift beyond the
  ramp fails.

1.34 Fast and slow balance points
---------------------------------
The five-unit stack of the slow output loses a few percent of its ratio to
the body effect of its upper units, unequally in PMOS and NMOS, so the fast
output settled SHO 0 to 2.4 mV above the slow output's balance point (ss_cold
the most), and SHO moved by that much after the hand-over (scratch wake-up
decks). The fast output's sink unit is 2 % wider than a quarter, which
centres the difference at -1.9 to +1.2 mV over the corners.

1.35 Op-amp headroom and the gain at ff_hot
-------------------------------------------
With vr1 at 0.414 VDD, the op-amps' input devices had 9 to 78 mV less Vds
than Vdsat at ff_hot, and the channel's gain at ff_hot fell from 7.9 to 7.1
mV/fC as vr1 was lowered, while tt did not move (gain at ff_hot with vr1
forced to 0.815, 0.95 and 1.17 V). vr1 is now 0.465 VDD, the op-amps' tail
and output source are 50 % wider at the same current, and their mirror loads
50 % wider for a lower overdrive, so every op-amp device keeps at least 50 mV
of margin at rest at every corner (doc/operating_points.rst). The gain was
re-centred afterwards with Cf1.

1.36 Threshold offset over one sample set
-----------------------------------------
The recorded CI run of commit 4b4aee5 gave offset_sigma 4.54 mV at tt (at
most 4), after 3.93 mV for commit a66ed64 (`signoff sim` of disc_offset),
with no comparator change between them: the servo's new devices moved the
random draw of every later device. All figures in this note are from the
schematic. The bench now prints
the two parts. On that set the servo's baseline offset against the BASELINE
pin has a sigma of 1.71 mV and the comparator's trip above its input 4.27 mV;
the same comparator gave 2.95, 2.98, 3.05 and 2.84 mV on four other sets of
48 to 50 samples (disc_window, two standalone Monte Carlo decks of the
comparator on arosh_bias, and the channel deck with one more instance ahead
of it), and the row gave 3.54 mV with seed 7. A 50-sample sigma carries about
10 % of sampling error, so this comparator's spread sits at the limit rather
than below it. Linear sensitivities of the trip point (a 1 mV source in
series with each gate, tt) put the high side's diode load first (2.4 mV),
the floor follower XMC2 (1.4 mV), the input pair (1.7 mV together) and the
five fixed sections (0.9 mV each). Larger loads cut the spread by 15 % but
slowed the regeneration by 35 %, past disc_window_delay; the attempts are
recorded, and the row stayed pending until the discriminator was extracted (note
1.40).

1.37 Servo loads in strong inversion
------------------------------------
Quartering the W/L of the servo's loads, fold and output stacks at the same
area (0.75/20 um units) cut the servo's offset from 1.71 to 1.15 mV sigma,
but the fast output's quarter unit and the slow stacks no longer held their
current ratio, and the hand-over moved SHO by -98 mV at ff_hot (`signoff
sim` of wakeup and disc_offset on a scratch copy, schematic). The servo keeps its 1.5/10 um units.

1.38 Crossed corners
--------------------
Each block's shortest bench was run once at eight corners that cross the
locked ones (doc/crossed_corners.rst, `make crossed` on the schematic). Three
findings are not mended yet. At fs_hot (fast NMOS, slow PMOS, 1.9 V, 105 C)
the comparator's armed window falls to 6.6 mV, with an upper trip of only
3.0 mV above the threshold, while the channel still counts its three hits.
At the hot crossings the delay difference between 10 and 500 mV of overdrive
is 2.88 to 3.45 ns, beyond the 2.5 ns given to the comparator at ss_cold,
although the walk stays at 9.54 ns at ss_hot and 6.81 ns at ff_hot_lv
(`signoff sim` of walk at those corners). The charge gain reaches 9.33 mV/fC
with slow transistors and low passives, because it follows the capacitor
corner through Cf. The comparator's window and delay are taken up with its
drawing, and the three cases stay listed until then.

1.39 Comparator delay after extraction
--------------------------------------
With the discriminator drawn and extracted, the delay difference between 10
and 500 mV of overdrive rose from 2.43 to 4.33 ns at ss_cold (disc_window,
extracted layout), past the 2.5 ns the walk budget gives the comparator. The
extraction puts about 42 fF of wiring on X1 and 51 fF on X2, with 8.6 fF
between them, against a schematic that carried none and had 0.07 ns of
margin. Shared gate contacts and shorter drain metal gained 0.3 ns; a
narrower input pair was slower. The walk on the extracted netlist is
9.58 ns at ss_cold (at most 12), so only the comparator's own budget row is
missed. The fix needs a faster structure, and the row stays pending with
its attempts recorded.

1.40 Threshold offset with the extracted discriminator
------------------------------------------------------
On the extracted netlist the row gave 3.61 mV sigma over the 50 samples at
tt (at most 4), with the comparator's trip above its input at 3.07 mV and
the servo's offset at 1.71 mV (`signoff sim` of disc_offset, extracted
discriminator). The extracted netlist draws a new set of random values, as
in note 1.36, and the spread of the estimate between sample sets is as
large as the row's margin.

1.41 Model's open-loop gain at ss_cold
--------------------------------------
The first cut of the model took the CSA's open-loop gain from the
difference between the effective feedback capacitance and the drawn one.
At ss_cold that difference came out negative, because the drawn capacitor
and the step's own settling differ by more than the open-loop term, and
the fit failed (`signoff sim` of model at ss_cold, schematic blocks). The
model bench now measures the gain directly as -v(cso)/v(in) in an AC run at
100 Hz, 98.2, 101.4 and 87.7 dB at tt, ss_cold and ff_hot, and the model's
charge gain holds within 1.7 % of the transistors at every corner.

1.42 Power-down current at ff_hot
---------------------------------
With PD high the channel drew 5.41 uA at ff_hot, against the stretch aim of
5 uA (power, schematic). Of the 5.27 uA that a scratch operating point of
the channel without the sequencer gave, about 1.8 uA came from the two
op-amps' low-threshold tail and source devices, 216 and 192 um wide, which
leak with their gates pulled to VDD. A regular-threshold switch now cuts
their supply in power-down, with a small switch of the same current density
for the reference diode so that the mirror ratio holds. The switches drop
3.5 mV at ss_cold and 7.2 mV at ff_hot while active. The power-down current
is 3.80 uA at ff_hot, the active power 8.59 mW at tt, the gain within
0.05 % and the shaper's phase margin within 0.4 degrees of their earlier
values (`signoff sim` of power, gain and shaper_loop at the three corners,
schematic).

1.43 Charge gain at the crossed corners
---------------------------------------
At slow transistors with low resistors and capacitors the gain was
9.33 mV/fC against at most 9.2, while fast transistors with high passives
gave 7.02 mV/fC (`make crossed`, schematic). The gain follows the capacitor
corner through Cf, so the spread over all corners is fixed and only its
centre can move, which sat at 8.10 mV/fC at tt instead of the 7.9 mV/fC
that the plan set. Cf1 of the shaper's first stage went from 27.14 um
square to 27.97 um. Over the three locked and eight crossed corners the
gain runs from 6.87 mV/fC (ff_hot_rhigh) to 9.11 mV/fC (ss_cold_rlow), with
7.91 mV/fC at tt (`signoff sim` of gain on the crossed-corner configuration
that `make crossed` writes, schematic). At ss_cold the walk is 9.79 ns and
double_pulse, rate, noise and shaper_loop hold (`signoff sim`, schematic).

1.44 Recovery pulse at re-arming
--------------------------------
After the shaper's gain was centred (note 1.43), rearm gave no hit for its
last 20 fC pulse at tt (`.ci/run` of commit b3bddf5, schematic). The last
3 fC pulse of the sweep, 220 ns earlier, now gave a hit 0.4 ns later than
before, one clock edge later through the synchroniser, so the channel
re-armed while the last pulse was above the threshold and dropped it, as
the sequencer is designed to do. The channel was not stuck, so the
testbench was at fault: its last pulse sat on the re-arming edge. It now
comes 320 ns after the last 3 fC pulse, and gives its hit at every corner,
with the HIT lag at most 0.44 ns and the stuck comparator's HIT ended after
1031 ns (`signoff sim` of rearm at the three corners, schematic).

1.45 Shaper op-amp 1 in the channel
-----------------------------------
With the CSA driving the shaper, op-amp 1's loop had 33.6, 41.7 and
34.8 degrees of phase margin at tt, ss_cold and ff_hot, crossing at 325 to
451 MHz (shaper_loop in the armed channel, extracted discriminator). Above
about 100 MHz the CSA's output impedance no longer holds Cin's far end, so
the feedback factor at PZ rose towards Cf1 over the op-amp's own input
capacitance. A 5 pF capacitor from PZ to VSS now sets that factor, and Cf1
went from 27.97 to 28.56 um square to keep the charge gain at 7.9 mV/fC.
Op-amp 1 has 79 to 83 degrees at 60 to 115 MHz, and the ENC at ff_hot rose
from 1374 to 1408 e- (`signoff sim` of shaper_loop, gain and noise,
discriminator extracted).

1.46 Wake-up baseline at fast, cold and high supply
---------------------------------------------------
At ff, 1.9 V and -40 C with low passives SHO was 3.64 mV (IN from 0 V with
20 nA of leakage) and 4.07 mV (IN from VDD) off the reference channel at
GATE (wakeup on signoff/arosh_crossed.toml, discriminator extracted). The
reset's tail reference VKP, 120 nA into about 0.8 pF of gates, was still
88 mV off when the CSA's switch opened and 13 mV off when the hand-over
ended, so the reset carried a few percent of its current and CSO rose by
44 mV and fell back during the hand-over. The servo's fast path cancelled
the first stage's share of that slope, which left SHO 3.5 mV high once CSO
had settled. While FAST_CSA is high a replica of the reference at ten times
its current now holds VKP. With VKP settled the servo's fast and slow
outputs balanced 2.6 mV apart at ff_hot, so XMfe went from 1.53 to 1.52 um
to centre the hand-over between -40 and 105 C. The baseline error at GATE
is then 0.45, 0.95, 1.66 and 1.04 mV at tt, ss_cold, ff_hot and ff, 1.9 V,
-40 C, the wake-up 4.06 us (`signoff sim` of wakeup, discriminator
extracted).

