* ============================================================================
* arosh_bias.spice  Beta-multiplier bias generator with start-up
* ============================================================================

.subckt arosh_bias VDD VSS PD IB_CSA IB_SHP IB_DISC

* ----------------------------------------------------------------------------
* Power-down control
* ----------------------------------------------------------------------------
XMPD_INV_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58    $ logic inverter, min size
XMPD_INV_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58    $ logic inverter, min size
* gate pull-downs to the off rails
XMPD_P     VP  PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VP to VDD, min L
XMPD_N     VN  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VN to VSS, min L

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------
* Area well above the minimum keeps the 1/f noise of the reference currents
* low, because the shaper takes its references straight from IB_SHP.
XMN1  VN  VN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58       $ 10 uA diode, Vov 0.2 V, 32 um2 for 1/f
XMN2  VP  VN  VR  VSS sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ K = 4, four units of XMN1
XMP1  VP  VP  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 10 uA diode, Vov 0.26 V, 64 um2 for 1/f
XMP2  VN  VP  VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ matched to XMP1
XRB   VR  VSS VSS sky130_fd_pr__res_high_po w=1 l=24                                          $ 8.2 kOhm sets 10 uA, gm of XMN1 about 1/R

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Weak pull-up of the sense node, off in power-down. It is four L 5
* devices in series, because the ss model of a single 1 x 20 device has a
* negative Pclm.
XMSU_P1  SU  PD  SU1 VDD sky130_fd_pr__pfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ about 1 uA pull-up, L 20 in all
XMSU_P2  SU1 PD  SU2 VDD sky130_fd_pr__pfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ as XMSU_P1
XMSU_P3  SU2 PD  SU3 VDD sky130_fd_pr__pfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ as XMSU_P1
XMSU_P4  SU3 PD  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58         $ as XMSU_P1
XMSU_OFF SU  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ holds SU low in power-down, min size
* sense: core running pulls SU low
XMSU_S   SU  VN  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58         $ W/L of XMN1, 10 x the pull-up current
* kick: pulls the PMOS gate line low until the core runs
XMSU_K   VP  SU  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58       $ about 120 uA kick with VP at 1 V

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* reference sinks
XMO_CSA  IB_CSA  VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ copy of XMN1, 10 uA to the CSA
XMO_SHP  IB_SHP  VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ copy of XMN1, 10 uA to the shaper
XMO_DISC IB_DISC VN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ copy of XMN1, 10 uA to the discriminator

.ends arosh_bias
