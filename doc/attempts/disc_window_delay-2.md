# disc_window_delay, attempt 2

**Change.** Load fingers with the same gate share their gate contacts, the
input pair's drains carry less metal, the X1 and X2 tracks sit nearest the
load array's devices, and the trim mirror and its switch moved beside the
second stage, so that no trim net passes the core.

**Figure.** 4.33 ns at ss_cold, 4.43 ns at tt and 5.00 ns at ff_hot on the
extracted netlist. The extraction puts about 42 fF of wiring on X1, 51 fF
on X2 and 8.6 fF between them. Window 29.2, 37.3 and 35.8 mV.

**Run.** `signoff sim signoff/arosh.toml disc_window` on the tree of commit
bfaa19b with arosh_disc given its layout in signoff/arosh.toml, extracted
layout (capacitance only).
An earlier variant that ran the metal 3 links along the guard ring was
slower and was not kept.
