# walk_threshold, attempt 1

**Change.** First cut of the whole channel, with the threshold placed as in
the double-pulse bench.

**Figure.** 12.63 mV at tt, 12.91 mV at ff_hot and 17.90 mV at ss_cold,
where the baseline fell by 5.9 mV between the sample and the pulses.

**Run.** `signoff run signoff/arosh.toml` on the tree of commit c347ea3,
schematic. The sequencer in that run counted extra clock edges (section 1.9
of the design failure notes).
