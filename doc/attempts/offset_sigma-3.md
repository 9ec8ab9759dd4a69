# offset_sigma, attempt 3

**Change.** Attempt 2 with the comparator's tail raised from 23 to 31 units
(about 310 uA at tt), to win back the regeneration speed with more current
in the same load capacitance.

**Figure.** Standalone comparator trip sigma 2.44 mV (48 seeds, tt). The
delay difference only fell to 3.07 ns at ss_cold and rose to 4.16 ns at
ff_hot, the window grew to 34.6 / 48.0 / 43.1 mV (ss_cold / tt / ff_hot)
and the comparator's current to 377 uA at tt. Not kept.

**Run.** `signoff sim signoff/arosh.toml disc_window` on a scratch copy,
schematic, with a standalone 48-seed Monte Carlo deck of the comparator on
arosh_bias.
