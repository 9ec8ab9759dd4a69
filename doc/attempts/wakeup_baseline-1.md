# wakeup_baseline, attempt 1

**Change.** First cut of the whole channel: bias, CSA with FAST switch and
bypassed bias filters, shaper with a slow baseline servo and a fast path
during FAST, comparator, and the RTL sequencer through d_cosim with the
default cfg_fast 200 and cfg_settle 100. The wake-up bench runs IN from 0 V
and from VDD at once, as two channels on one sequencer.

**Figure.** At tt the channel started from 0 V armed in 2.89 us with a
baseline error of 0.46 mV; the one started from VDD had a 5 fC pulse 16.5 %
larger than the later one, so wake_us was not printed for it. At ss_cold
GATE never rose. At ff_hot the baseline errors were 23 and 29 mV.

**Run.** `signoff run signoff/arosh.toml` on the tree of commit c347ea3,
schematic. That run also carried a testbench fault (section 1.9 of the
design failure notes): the sequencer counted extra clock edges and ended
FAST after 116 cycles at ss_cold.
