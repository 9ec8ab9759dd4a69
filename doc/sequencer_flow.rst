=========================================
AROSH sequencer through the OpenROAD flow
=========================================

1. Flow
=======

The sequencer arosh_seq is synthesised, placed and routed by the stock
OpenROAD-flow-scripts flow of this machine ($FLOW_HOME, platform sky130hd),
from rtl/arosh_seq.sv up to detailed routing and the flow's final report.
flow/run.sh runs it with flow/config.mk and flow/arosh_seq.sdc. Its output
goes to the signoff run folder, or to build/flow for `make flow`, and nothing
is written into the flow's installation. After routing, flow/slack.tcl times
the routed netlist in OpenSTA with one corner loaded at a time, using the
project's SDC with its 5% derate and the parasitics that the flow's OpenRCX
extracts after routing. The routing violations are read from the detailed
router's report by flow/route_violations.sh and checked against its log.

The bench flow in signoff/arosh.toml runs the script once, with no_corners,
and the rows logic_setup_slow, logic_hold_slow, logic_setup_fast,
logic_hold_fast and logic_routing judge what it prints. The project's own
synthesis for ngspice (flow/synth.ys) is separate and is not used here.
tests/test_flow.py runs flow/slack.tcl on a small hand-written case whose
wire path has a known slack of 0.8 ns for setup and 0.05 ns for hold, and
flow/route_violations.sh on hand-written router reports, and checks that
missing or garbled inputs fail.

2. Settings
===========

The settings of the run are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Clock
     - clk at 10 ns (100 MHz), uncertainty 0.20 ns for setup and 0.05 ns for hold
   * - Slow corner
     - sky130_fd_sc_hd__ss_100C_1v60
   * - Fast corner
     - sky130_fd_sc_hd__ff_n40C_1v95
   * - Synthesis view
     - sky130_fd_sc_hd__tt_025C_1v80, ABC target 10000 ps
   * - Derate
     - 5% early and late on cells and nets (set_timing_derate 0.95 and 1.05)
   * - Repair margins
     - 0.2 ns for setup and 0.1 ns for hold
   * - Chip inputs
     - rst_n, pd and cfg_*, input delay 0.5 to 4.0 ns, driven by sky130_fd_sc_hd__buf_2
   * - Comparator input
     - disc, input delay 0.2 to 2.0 ns, driven by sky130_fd_sc_hd__buf_2
   * - Outputs
     - fast_csa, fast_shaper, shift and gate, output delay 0.0 to 2.0 ns, 20 fF each
   * - Utilisation
     - 30% set for the floorplan, 42% after placement and repair
   * - Core
     - 72.7 x 70.7 um (5140 um2) in a die of 81.0 x 81.0 um
   * - Cell area
     - 2157 um2, with 208 cells and 70 tap cells
   * - Threads
     - NUM_CORES = 2

DISC has no fixed phase to the clock. Its input delay only bounds the kit
buffer and the wire up to the first stage of its synchroniser. The slow view
at 1.60 V lies below the channel's lowest supply of 1.7 V, because the kit
has no hot slow view nearer to it. The 208 cells are 26 flip-flops, 131
logic cells and inverters, 28 input and 4 output buffers, 13 buffers and 2
hold delays from timing repair, and 4 cells of the clock tree.

3. Results
==========

The figures below come from `signoff sim signoff/arosh.toml flow --corner tt`
on the tree of commit 01d8fd7, which ran the whole flow once. They are taken
from the routed layout with the flow's extracted parasitics, with each corner
timed alone. Recovery and removal checks on the asynchronous clears are
included in the setup and hold slack.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Figure
     - Value
     - Limit
     - Worst path
   * - setup_slack_slow_ns
     - 3.792
     - at least 0
     - cfg_fast[3] to count[2]
   * - hold_slack_slow_ns
     - 0.113
     - at least 0
     - pd to the clear of count[2] (removal)
   * - setup_slack_fast_ns
     - 5.213
     - at least 0
     - rst_n to the set of shift (recovery)
   * - hold_slack_fast_ns
     - 0.165
     - at least 0
     - disc_meta to disc_sync
   * - route_violations
     - 0
     - at most 0
     - none

All five rows are met. The run took 5.4 core-minutes of user and system time
in 4.1 minutes of wall time on two cores. About half of it is the router's
pin access, which both global and detailed routing compute. The flow's
KLayout deck and the kit's KLayout deck with its front-end rules were run by
hand on the GDS of the same run and found no violation. The latter includes
the npc.2 spacing that the block's one tie cell, sky130_fd_sc_hd__conb_1,
can break beside some cells. Magic's rules, LVS
and the flow's own `make lvs`, which fails as installed, were not run.

4. Layout
=========

The picture below shows the routed block from the GDS of the same run, with
the layers up to metal 4. It is drawn by flow/arosh_seq_png.py, which
`make flow_png` runs on the output of `make flow`. The flow's GDS is not
committed.

.. image:: arosh_seq_layout.png
   :width: 60%
   :alt: Routed arosh_seq
