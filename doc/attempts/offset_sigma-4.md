# offset_sigma, attempt 4

**Change.** Two more comparator variants, each from the current design:
(a) the floor followers XMC1/XMC2 at four times their area (W 4, L 1 um,
now equal to the replica XMKF), with the replica load XMKL widened from 1.18
to 2.2 um to put the window back; (b) attempt 2 with the diode loads cut
from 15 to 13 units, a section-to-diode ratio of 1.6, for faster
regeneration.

**Figure.** (a) trip sigma 2.89 mV against 2.96 mV, window 27.9 mV at
ss_cold, delay difference 2.41 ns: too small a gain to carry the row.
(b) trip sigma 2.62 mV, but the window rose to 45.9 / 65.3 / 75.8 mV, the
lift margin went negative at ss_cold and tt, and the delay difference was
still 3.11 ns at ss_cold. Neither kept.

**Run.** `signoff sim signoff/arosh.toml disc_window` on scratch copies,
schematic, with the standalone 48-seed Monte Carlo deck of the comparator.

**Where this leaves the row.** In this comparator the same load devices set
the offset and the regeneration time: a larger gate area lowers their
threshold spread and raises the capacitance of X1 and X2 in the same
proportion, and more current buys little speed. The row and
disc_window_delay can both hold only with another structure, for example a
preamplifier ahead of the latch, which the drawn comparator can take up.
