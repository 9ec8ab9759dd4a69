# double_pulse_threshold, attempt 1

**Change.** First cut of the whole channel. The bench starts at the
operating point with cfg_fast 20 and cfg_settle 20, samples the SHO
baseline at 0.55 us, places THR 12 mV above the trip point found on a slow
ramp, and reports the threshold above the baseline measured just before the
pulses.

**Figure.** 12.18 mV at tt, 13.31 mV at ff_hot and 21.72 mV at ss_cold,
where the baseline fell by 9.7 mV between the sample and the pulses.

**Run.** `signoff run signoff/arosh.toml` on the tree of commit c347ea3,
schematic. The sequencer in that run counted extra clock edges (section 1.9
of the design failure notes).
