# offset_sigma, attempt 1

**Change.** The servo's loads, fold and output stacks go from a 1.5/10 um
low-threshold unit to a 0.75/20 um unit of the same area: a quarter of the
W/L, so they run in strong inversion and their transconductance falls
against the weak-inversion input pair, while the current ratios (20 for the
slow stacks, a quarter for the fast output) stay as they were.

**Figure.** Offset of the shaper's baseline against the BASELINE pin:
sigma 1.71 mV before, 1.15 mV after. The row: 4.54 mV before, 4.43 mV after
(at most 4), at tt over the 50 samples. On this sample set the comparator's
trip point above its own input has a sigma of about 4.3 mV; the same
comparator gave 2.95 to 3.05 mV over three other sets of 48 to 50 samples
(the disc_window bench and two standalone decks), so much of the row's
excess on this sample set is the draw.

The change broke the wake-up: the wakeup bench gave baseline errors of
92.0 / 93.6 mV at ff_hot, 5.2 / 7.0 mV at tt and 2.4 / 2.6 mV at ss_cold
(at most 3), with hand-over errors of -98, -4.3 and -2.2 mV, because the
narrow 0.75 um units no longer hold the fast output's current ratio to the
slow stack. Not kept.

**Run.** `signoff sim signoff/arosh.toml disc_offset --corner tt --samples 50`
before and after, and `signoff sim signoff/arosh.toml wakeup`, schematic. Linear sensitivities of the pin offset to each
servo device's threshold (operating point with a 1 mV source in series with
each gate, scratch deck) gave 1.79 mV before, eight devices near 0.6 mV
each.
