* ============================================================================
* arosh_channel.spice  Analog top of the AROSH readout channel
* ============================================================================

.subckt arosh_channel VDD VSS PD IN THR BASELINE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ FAST_CSA FAST_SHAPER SHIFT GATE DISC HIT

* ----------------------------------------------------------------------------
* Analog chain
* ----------------------------------------------------------------------------

xbias   VDD VSS PD ib_csa ib_shp ib_disc             arosh_bias
xcsa    VDD VSS PD ib_csa IN cso fast_csa_int pz     arosh_csa
xshaper VDD VSS PD ib_shp cso pz sho fast_shaper_int
+       fast_csa_int BASELINE                        arosh_shaper
xdisc   VDD VSS PD ib_disc sho THR shift_int
+       TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 disc_raw       arosh_disc

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------

xbuf_fast_csa    FAST_CSA    VSS VSS VDD VDD fast_csa_int    sky130_fd_sc_hd__buf_2
xbuf_fast_shaper FAST_SHAPER VSS VSS VDD VDD fast_shaper_int sky130_fd_sc_hd__buf_2
xbuf_shift       SHIFT       VSS VSS VDD VDD shift_int       sky130_fd_sc_hd__buf_2
xbuf_gate        GATE        VSS VSS VDD VDD gate_int        sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* HIT path
* ----------------------------------------------------------------------------

* GATE passes only while the raw comparator output is low. A GATE that rises
* while DISC is already high is held off, so HIT never takes a clock edge.
* GATE is also a direct input of the AND, because the latch is closed while
* DISC is high and would hold HIT up after the sequencer's stuck-comparator
* time-out drops GATE.
xlatch_gate gate_int disc_raw VSS VSS VDD VDD gate_held         sky130_fd_sc_hd__dlxtn_1
xand_hit    disc_raw gate_held gate_int VSS VSS VDD VDD hit_int sky130_fd_sc_hd__and3_1
xbuf_hit    hit_int  VSS VSS VDD VDD HIT                          sky130_fd_sc_hd__buf_4
xbuf_disc   disc_raw VSS VSS VDD VDD DISC                         sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cwire_cso         cso             VSS 30f  $ CSA to shaper, 60 um on metal 2
Cwire_pz          pz              VSS 10f  $ cancellation current into the shaper
Cwire_sho         sho             VSS 30f  $ shaper to comparator, 60 um
Cwire_disc_raw    disc_raw        VSS 10f  $ comparator to latch, AND and buffer
Cwire_fast_csa    fast_csa_int    VSS 20f  $ buffer to CSA switches
Cwire_fast_shaper fast_shaper_int VSS 20f  $ buffer to shaper servo switches
Cwire_shift_int   shift_int       VSS 20f  $ buffer to comparator sections
Cwire_gate_int    gate_int        VSS 5f
Cwire_ib_csa      ib_csa          VSS 20f
Cwire_ib_shp      ib_shp          VSS 20f
Cwire_ib_disc     ib_disc         VSS 20f

.ends arosh_channel
