# walk_threshold, attempt 2

**Change.** The d_cosim bridges read both thresholds at half the supply, so
FAST and SETTLE last their programmed cycles.

**Figure.** 11.76 mV at tt, 12.91 mV at ff_hot and 13.67 mV at ss_cold,
where the baseline still drifts by 1.7 mV between the sample and the pulses
after the short FAST window.

**Run.** `signoff run signoff/arosh.toml` on the tree of commit 3bdcf2a,
schematic.
