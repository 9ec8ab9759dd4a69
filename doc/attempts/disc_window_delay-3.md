# disc_window_delay, attempt 3

**Change.** The input pair at half its width (W 35 um, L 1.1 um, eight
fingers), to halve its drain capacitance on X1 and X2, drawn and extracted
in the same arrays.

**Figure.** 4.89 ns at ss_cold, 4.97 ns at tt and 5.53 ns at ff_hot:
slower, because the pair moves toward strong inversion and the window grows
to 40.2 mV at ss_cold (51.6 mV at tt), so the latch starts its regeneration
further from the fold. Not kept.

**Run.** `signoff sim signoff/arosh.toml disc_window` on a scratch copy of
the tree of commit bfaa19b with the narrower pair in cells/arosh_disc.spice
and layout/arosh_disc.py, extracted layout (capacitance only).

**Where this leaves the row.** The schematic had 0.07 ns of margin, and no
placement removes the tens of femtofarads that X1 and X2 need to reach the
loads, the pair and the second stage. The walk on the extracted netlist is
9.58 ns at ss_cold against 12 ns, so the channel's own row holds; the
comparator's share of the walk budget needs a faster structure, for example
a preamplifier ahead of a smaller latch.
