* ============================================================================
* arosh_opamp.spice  Two-stage Miller op-amp for the shaper
* ============================================================================

.subckt arosh_opamp VDD VSS PD IB INP INN OUT

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XMpdp  pdb   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMpdn  pdb   PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMoffb IB    pdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ pulls PMOS bias gate to VDD
XMoffm mir   PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pulls load mirror gate to VSS
XMoffo n1    PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pulls second-stage gate to VSS
* The low-threshold tail and source leak about 1 uA each at ff_hot with
* their gates at VDD, so regular-threshold switches cut their supply. The
* reference diode has its own switch at the same current density, so the
* mirror ratio holds, and in power-down the sources sag below the gates.
XMsw   vsw   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=480  l=0.15 nf=48 as=69.6 ad=69.6 ps=499 pd=499   $ 3 mV drop at ss_cold, 7 mV at ff_hot
XMswb  vswb  PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=8.5  l=0.15 as=2.47 ad=2.47 ps=18.6 pd=18.6   $ 10 uA of 565, same drop as XMsw

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

XMb    IB    IB    vswb VDD  sky130_fd_pr__pfet_01v8_lvt w=6   l=1   nf=3  as=1.16 ad=0.87 ps=9.16 pd=6.87   $ 10 uA diode, low Vt keeps IB above 0.6 V
XMtail tail  IB    vsw  VDD  sky130_fd_pr__pfet_01v8_lvt w=216 l=1   nf=108 as=31.6 ad=31.3 ps=248 pd=247   $ 108 fingers, about 285 uA, wide for Vds room at ss_cold
XMsrc  OUT   IB    vsw  VDD  sky130_fd_pr__pfet_01v8_lvt w=192 l=1   nf=96 as=28.1 ad=27.8 ps=221 pd=220    $ 96 fingers, about 280 uA, pulls OUT up into 1.3 pF

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* The shaper servo removes the offset, so the pair is sized for gm. A higher
* mirror overdrive would cut its noise further, but then the pair cuts off
* with INN near 0 V and the op-amp latches low at ff_hot.
XM1    mir   INN   tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=16 as=39.1 ad=34.8 ps=275 pd=245  $ near weak inversion, gm about 1.85 mS at 143 uA
XM2    n1    INP   tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=16 as=39.1 ad=34.8 ps=275 pd=245  $ matched to XM1
XM3    mir   mir   VSS  VSS  sky130_fd_pr__nfet_01v8  w=36   l=1.5  nf=3 as=6.96 ad=6.96 ps=49.2 pd=49.2   $ overdrive about 0.2 V, low enough for the pair's Vds at ff_hot
XM4    n1    mir   VSS  VSS  sky130_fd_pr__nfet_01v8  w=36   l=1.5  nf=3 as=6.96 ad=6.96 ps=49.2 pd=49.2   $ matched to XM3

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------

* XM6 has a low overdrive so that OUT stays linear down to 0.15 V. Its gate
* sits below the mirror diode, which costs under 1 mV of offset.
XM6    OUT   n1    VSS  VSS  sky130_fd_pr__nfet_01v8  w=60   l=1    nf=6 as=11.6 ad=8.7 ps=82.3 pd=61.7   $ low overdrive for the 0.15 V floor
XRz    n1    nz    VSS       sky130_fd_pr__res_high_po w=1 l=3   $ 1.3 kOhm, zero moved into the left half-plane
XCc    nz    OUT             sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF, GBW about 1 GHz with the pair gm

.ends arosh_opamp
