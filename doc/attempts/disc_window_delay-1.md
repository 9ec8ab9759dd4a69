# disc_window_delay, attempt 1

**Change.** First cut of the drawn discriminator: the input pair as an
ABBA array, the diode loads and the six sections in one common-centroid
array of the 0.6 x 0.6 um unit, the switches, floor clamps, second stage and
trim array in rows below, linked on metal 3.

**Figure.** Delay difference between 10 mV and 500 mV of overdrive 4.63 to
4.69 ns at tt and ss_cold on the extracted netlist (at most 2.5 ns at
ss_cold), against 2.43 ns on the schematic. The window held (at least 24 mV).

**Run.** `signoff run signoff/arosh_disc.toml` on the tree of commit 74842cf,
extracted layout (capacitance only).
