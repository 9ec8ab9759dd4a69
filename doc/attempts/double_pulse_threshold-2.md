# double_pulse_threshold, attempt 2

**Change.** The d_cosim bridges read both thresholds at half the supply, so
FAST and SETTLE last their programmed cycles.

**Figure.** 14.28 mV at ss_cold, the baseline still drifting by 2.3 mV
between the sample and the pulses after the short FAST window.

**Run.** `signoff sim signoff/arosh.toml double_pulse --corner ss_cold` on
the tree of commit 78f256d, schematic.

The whole run on the tree of commit 3bdcf2a gave the same 14.28 mV at
ss_cold, with 12.18 mV at tt and 13.31 mV at ff_hot.
