=====================
AROSH sequencer logic
=====================

The sequencer `arosh_seq` (rtl/arosh_seq.sv) holds the channel disarmed
after power-down until the baseline has settled, moves the comparator's
window after a hit and re-arms the channel after a lockout. It runs from the
100 MHz clock. DISC reaches the state machine through two flip-flops, so the
state follows a DISC level from the third rising clock edge after it
changes. PD forces SLEEP at once, and its release passes two flip-flops, so
the state leaves SLEEP on the third rising edge after PD falls. Every output
is taken from a flip-flop.

1. States and outputs
=====================

The states follow in the order of the table below, which gives how long each
lasts, where it goes next and the level of each output.

.. list-table::
   :header-rows: 1
   :widths: 12 40 8 8 10 22

   * - State
     - Duration and next state
     - fast_csa
     - fast_shaper
     - shift
     - gate
   * - SLEEP
     - While PD is high or rst_n is low, then FAST
     - 0
     - 0
     - 1
     - 0
   * - FAST
     - cfg_fast cycles, then HANDOVER
     - 1
     - 1
     - 1
     - 0
   * - HANDOVER
     - Half of cfg_fast, rounded down, then SETTLE
     - 0
     - 1
     - 1
     - 0
   * - SETTLE
     - cfg_settle cycles with DISC low, then REARM
     - 0
     - 0
     - 1
     - 0
   * - REARM
     - 4 cycles, then ARMED if DISC stayed low throughout, else FIRED
     - 0
     - 0
     - 0
     - 0
   * - ARMED
     - Until DISC is high, then FIRED
     - 0
     - 0
     - 0
     - 1
   * - FIRED
     - Until DISC is low, then LOCKOUT
     - 0
     - 0
     - cfg_shd
     - 1 for 100 cycles after a hit in ARMED, then 0. Always 0 after REARM
   * - LOCKOUT
     - cfg_lockout cycles with DISC low, then REARM
     - 0
     - 0
     - cfg_shd
     - 0

Counts pause while DISC is high, so a comparator that is still high when a
count ends holds the state. A count set to 0 gives one cycle, because every
state lasts at least one clock once it is entered. With the default
configuration GATE rises on the 407th rising clock edge after PD falls,
4.06 to 4.07 us later at 100 MHz, if DISC stays low.

2. Registers
============

The configuration inputs are static words set by the channel's controller.
The table below gives their widths, defaults and effect.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 10 54

   * - Input
     - Bits
     - Range
     - Default
     - Effect
   * - cfg_fast
     - 9
     - 0 to 511
     - 200
     - Cycles of FAST after PD release. The hand-over lasts half as many
       more
   * - cfg_settle
     - 9
     - 0 to 511
     - 100
     - Cycles of low DISC in SETTLE before REARM
   * - cfg_lockout
     - 6
     - 0 to 63
     - 10
     - Cycles of low DISC in LOCKOUT before REARM
   * - cfg_shd
     - 1
     - 0 or 1
     - 1
     - 1 raises SHIFT in FIRED and LOCKOUT, 0 keeps the window at 3:3

The benches change the configuration only while PD is high. A change while
the channel is awake was not simulated.

3. Verification
===============

Two Icarus benches simulate the RTL. Their figures below come from
`signoff sim signoff/arosh.toml seq_bench --corner tt` and
`signoff sim signoff/arosh.toml seq_reset --corner tt`, which compile
rtl/arosh_seq.sv with Icarus 13.0. No corner bears on them, and neither
simulates the synthesised netlist or metastability.

3.1 seq_bench
-------------

benches/seq_bench.sv runs the sequencer beside a behavioural model written
from the state description in section 1. The four outputs of both are
compared at every falling clock edge, half a cycle after each rising edge,
and also at three instants of every power-down with the clock stopped. Each
comparison of one output is a check, and so is each directed count held to
its expected value.

The directed cases run at the default configuration and again at five
others that set every input to 0, to its maximum and to 1. They cover the
following cases.

* DISC pulses shorter than a clock period, between two edges and across one.
* DISC high across the end of SETTLE and across the end of LOCKOUT.
* DISC high from the first and second cycle of REARM, short and long. The
  state goes to FIRED, and GATE stays 0 until LOCKOUT.
* DISC held high for 150 cycles in ARMED. GATE must stay high for exactly
  the 2 synchroniser cycles and the 100 cycles of the FIRED time-out.
* PD with the clock running, and PD raised in the cycle in which the clock
  stops and released in the cycle in which it restarts, from ARMED and from
  LOCKOUT. After each release FAST must last cfg_fast cycles, and GATE must
  rise after the hand-over, cfg_settle cycles of SETTLE and 4 of REARM.

A random phase with a fixed seed (7) then runs for 100 000 cycles. It draws
DISC pulses and gaps from under one cycle to 150 cycles, and powers the
sequencer down in about three events of a hundred, with the clock running
or stopped and with a new configuration whose counts are each 0, the
maximum or a random value up to 40. The bench stops with an error if it makes no check or if a case of
the stimulus is never reached. The table below gives the figures of the run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Figure
     - Value
     - Meaning
   * - failures
     - 0
     - Checks that disagreed (row logic_bench, at most 0)
   * - checks
     - 474 294
     - Output comparisons and directed counts
   * - cycles
     - 118 454
     - Rising clock edges in the run
   * - hits
     - 459
     - DISC seen in ARMED
   * - timeouts
     - 96
     - GATE dropped by the FIRED time-out
   * - spoiled_rearms
     - 56
     - DISC seen in REARM, leading to FIRED
   * - settle_pauses
     - 7 832
     - Cycles of SETTLE paused by DISC
   * - lockout_pauses
     - 13 917
     - Cycles of LOCKOUT paused by DISC
   * - sleeps
     - 82
     - Entries into SLEEP from another state
   * - stopped_clock_sleeps
     - 34
     - Power-downs with the clock stopped

The planted fault tests/faults/rearm_one_cycle.patch cuts REARM to one
cycle. Applied by hand to a copy of the project, it made seq_bench report
2554 failures in 474 294 checks. Signoff's own fault run was not made for
this record.

3.2 seq_reset
-------------

benches/seq_reset.sv drives rst_n low with the clock running and every
other input known, and then checks each output bit for X or Z. The check
points are 3 cycles in reset and 450 cycles after its release, PD with the
clock running (at its rising edge, 5 cycles in it and 450 cycles after it),
PD with the clock stopped (at its rising edge, 500 ns later, at its release
and 450 cycles after the restart), and a reset with the clock stopped
followed by 450 cycles. The run gave unknown_outputs = 0 (row logic_reset,
at most 0) in 7252 checks.
