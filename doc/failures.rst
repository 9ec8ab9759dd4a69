=======================
AROSH design failures
=======================

Each note gives a failure met while the channel was designed, its cause and
its fix. Figures name the run that showed them.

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
multiplier stayed at 0.1 uA. The start-up device now pulls the PMOS gate line
to VSS alone.

1.3 Kit model bins
------------------
A pfet_01v8 wider than 100 um, and an nfet_01v8 of 0.42/20 at ss, find no
model bin. The input device is drawn as 60 um fingers (nf 4, m 100), and the
start-up pull-up as 1/20.

1.4 Reset MOS without gate room
-------------------------------
With a standard PMOS the reset device's replica drove its gate to 0.02 V,
because IN rests near 1.0 V at tt and the pfet threshold is about 0.9 V. The
reset device and its replica are pfet_01v8_lvt with the well on the feedback
node.

1.5 Op-amp mirrors below the IB compliance
------------------------------------------
Op-amp mirrors on standard pfet at L 0.5 put IB at 0.59 V, under the 0.6 V
compliance, and gave 20 to 25 % less current than the finger ratio. They are
now low-threshold PMOS at L 1 with one finger width throughout.

1.6 Op-amp bandwidth
--------------------
A W 48 L 1 input pair in strong inversion had gm 0.54 mS and left the GBW at
130 MHz. The pair is now W 120 L 0.75 with Cc 0.3 pF.

1.7 Shaper peaking time
-----------------------
With the ideal pole values the shaper peaked 30 ns after a clean step instead
of 23 ns, because of the op-amps' delay and the wiring. All shaper resistors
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
the CSA was left railed at arming. Both bridge thresholds are now at half the
supply, so the logic never sees X.
