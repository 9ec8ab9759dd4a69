# wakeup_baseline, attempt 3

**Change.** Three reworks of the shaper's baseline servo, tried in a
scratch copy of the wake-up bench (the real bias, CSA, shaper and comparator
in two channels, PD and FAST from sources with the sequencer's timing, IN
from 0 V and VDD, 12 us at a 0.5 ns step):
(a) a reset of stage 1 through a transmission gate while FAST is high;
(b) a bias branch of about 1 uA for the slow servo, its tail boosted while
FAST is high and a follower on its mirror gate;
(c) as (b) with the input pair's bulk on VDD.

**Figure.** (a) put SHO at 0.437 V and 0.426 V at GATE at ss_cold, which
would arm the channel but on a stored error of about 100 mV from the true
baseline, and gave 6.4 and 8.9 mV at tt. (b) left the servo's tail node far
from its operating point (SHO at 0.662 V and 0.440 V at ss_cold). (c) drove
the follower node to -0.4 V and moved SHO by 300 mV after GATE. None was
kept.

**Run.** Scratch decks of the wake-up bench at tt and ss_cold, schematic;
not a signoff run, because no cell was changed.
