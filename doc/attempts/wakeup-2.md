# wakeup, attempt 2

**Change.** The d_cosim input bridges read both thresholds at half the
supply, so the sequencer counts every clock edge once and FAST lasts its
200 cycles.

**Figure.** At ss_cold IN was within 0.70 mV (from 0 V) and 0.45 mV (from
VDD) of its operating point when FAST opened, and the CSA sink current was
within 1 % of its final value. SHO still sat at 0.877 V and 0.640 V 11 us
after the release, against a baseline of 0.329 V, so the comparator stayed
high through SETTLE and GATE never rose. wake_us and baseline_error_mv could
not be measured.

**Run.** `signoff sim signoff/arosh.toml wakeup --corner ss_cold` on the tree
of commit 78f256d, schematic.
