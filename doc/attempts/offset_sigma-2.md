# offset_sigma, attempt 2

**Change.** With the servo of attempt 1 (so the row's figure below carries
its 1.15 mV baseline offset), the comparator's diode loads and
cross-coupled sections go from L = 0.6 um to L = 0.8 um at the same W/L
(unit 0.8 x 0.8 um), which is 1.78 times their gate area. Linear
sensitivities of the upper trip point (standalone comparator on arosh_bias,
tt) put XMD1 first (2.4 mV), then the floor follower XMC2 (1.4 mV), the
input pair (1.7 mV together) and the five sections (0.9 mV each).

**Figure.** The row: 3.73 mV at tt over the 50 samples (met). The
standalone comparator's trip sigma went from 2.96 to 2.51 mV over 48 seeds.
But the larger gate capacitance on X1 and X2 slowed the regeneration: the
delay difference between 10 mV and 500 mV overdrive went from 2.43 to
3.29 ns at ss_cold (disc_window_delay, at most 2.5 ns), 3.39 ns at tt and
3.89 ns at ff_hot. Not kept.

**Run.** `signoff sim signoff/arosh.toml disc_offset --corner tt --samples 50`
and `signoff sim signoff/arosh.toml disc_window` on a scratch copy,
schematic.
