* ============================================================================
* arosh_shaper.spice  Third-order semi-Gaussian shaper with baseline servo
* ============================================================================

* Poles from the complex-shaper table for n = 3 (real 1.263, pair 1.149 +-
* j0.786), scaled for a 23.5 ns peak after a clean CSO step and trimmed in
* simulation for the op-amp delay. Capacitors are twice and resistors half
* the values a 0.9 mA shaper would use, which halves the resistor noise.

* ----------------------------------------------------------------------------
* Core with each op-amp output split from its feedback and load network
* ----------------------------------------------------------------------------

.subckt arosh_shaper_core VDD VSS PD IB IN PZ OUT FAST BASELINE A1 F1 A2 F2

* power-down and FAST inverters
XMpdp  pdb   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMpdn  pdb   PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMfsp  fastb FAST  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMfsn  fastb FAST  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMoffp IB    pdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ pulls PMOS bias gate to VDD
XMoffn nb    PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pulls NMOS bias gate to VSS
XMoffs bsp   pdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pulls slow-servo bias gate to VDD

* local mirror
XMpb   IB    IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6   $ large area, 10 uA diode
XMpr   vr1   IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6   $ matched to XMpb, feeds the reference string
XMpn   nb    IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6   $ same unit as XMpb
XMnb   nb    nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA diode
XMn1   ib1   nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4 l=2  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA into stage-1 op-amp IB
XMn2   ib2   nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4 l=2  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA into stage-2 op-amp IB

* reference string
* The string current noise reaches SHO at DC gain 5 through vr1 and at gain 6
* through vr2. The integrator sits on vtap at 5/6 of vr1, with the divider
* compensated by capacitors, so the two paths cancel.
XRs0   vr1   vcl   VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit 6.4 kOhm, vr1 = 0.77 V
XRs1   vcl   vtap  VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, vcl = 11/12 vr1 clamps the idle switch
XRs2   vtap  s2    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, vtap = 10/12 vr1
XRs3   s2    s3    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs4   s3    s4    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs5   s4    s5    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs6   s5    s6    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs7   s6    s7    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs8   s7    s8    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs9   s8    s9    VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs10  s9    s10   VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XRs11  s10   VSS   VSS  sky130_fd_pr__res_high_po w=2 l=38.1   $ unit, string current sets the taps
XCsa   vr1   vtap  sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5   $ 12 pF, with XCsb a compensated 2:10 divider
XCsb   vtap  VSS   sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6   $ 2.4 pF, ratio 1:5 to XCsa as the resistors

* stage 1, active CR-RC, real pole
XCin   IN    PZ    sky130_fd_pr__cap_mim_m3_1 w=44.51 l=44.51   $ 4 pF, the CR, a low Rf1 for low noise
XCf1   PZ    F1    sky130_fd_pr__cap_mim_m3_1 w=28.94 l=28.94   $ 1.7 pF, gain Cin/Cf1, the one trim for the shaper gain
XRf1   PZ    F1    VSS  sky130_fd_pr__res_high_po w=2 l=34.98   $ 4.9 kOhm, with Cf1 the real pole
Cwire_n1 PZ  VSS   10f   $ estimated wire load
XCb1   ib1   VDD   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, filters the op-amp bias gate
XOp1   VDD   VSS   PD   ib1  vr1  PZ  A1  arosh_opamp

* stage 2, multiple-feedback biquad, complex pair
XR1    F1    x     VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ one unit 1.9 kOhm, sets DC gain with R2
XR2a   x     r2a   VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ R2 is five units in series
XR2b   r2a   r2b   VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ unit
XR2c   r2b   r2c   VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ unit
XR2d   r2c   r2d   VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ unit
XR2e   r2d   F2    VSS  sky130_fd_pr__res_high_po w=4 l=25.04   $ unit
XR3    x     n2    VSS  sky130_fd_pr__res_high_po w=4 l=5.68   $ sets the pole frequency
XC1    x     VSS   sky130_fd_pr__cap_mim_m3_1 w=77.24 l=77.24   $ 12 pF, C1/C2 above 4 Q^2 (1 + G)
XC2    n2    F2    sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15   $ 1 pF feedback capacitor
Cwire_n2 n2  VSS   10f   $ estimated wire load
XCb2   ib2   VDD   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, filters the op-amp bias gate
XOp2   VDD   VSS   PD   ib2  vr2  n2  A2  arosh_opamp

Cwire_out OUT VSS  20f   $ estimated wire load to the discriminator

* ----------------------------------------------------------------------------
* Baseline servo
* ----------------------------------------------------------------------------

* The servo integrates SHO - VBL into vr2, the reference of the second op-amp,
* so the baseline is VBL plus the servo offset. Its weak-inversion pair limits
* the charge a large pulse can move. A second, faster amplifier joins through
* a T-switch while FAST is high. Its middle node is held at vcl when open, so
* the switch leaks little into the 0.34 uS integrator.

* baseline reference, a VDD divider of matched long units
XMvd   vdt   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.5  as=2.32  ad=2.32  ps=16.6  pd=16.6   $ PD switch, Ron under 0.2% of the divider
XRa1   vdt   va1   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit 36 kOhm, long for matching
XRa2   va1   va2   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRa3   va2   va3   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRa4   va3   vbl   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRb    vbl   VSS   VSS  sky130_fd_pr__res_high_po w=2 l=232   $ 35 kOhm, VBL = 0.35 V at 1.8 V
XCbl   vbl   VSS   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, divider noise filter
Rbl    vbl   BASELINE 1k

* sense isolation
XRsn   OUT   sns   VSS  sky130_fd_pr__res_high_po w=1 l=67   $ 20 kOhm, keeps the servo gates off the op-amp output

* slow servo amplifier
XMbs1  bsp   nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=20   as=0.145 ad=0.145 ps=1.58  pd=1.58   $ 1/80 of nb, about 125 nA
XMbs2  bsp   bsp   VDD  VDD  sky130_fd_pr__pfet_01v8  w=4    l=4    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 125 nA diode
XMst   stail bsp   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=20 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ about 40 nA tail, servo gm 0.34 uS
XMsa   sdm   vbl   stail stail sky130_fd_pr__pfet_01v8 w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6   $ weak inversion, area for 0.5 mV offset
XMsb   vr2   sns   stail stail sky130_fd_pr__pfet_01v8 w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6   $ matched to XMsa
XMsc   sdm   sdm   VSS  VSS  sky130_fd_pr__nfet_01v8  w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6   $ area for offset, weak inversion
XMsd   vr2   sdm   VSS  VSS  sky130_fd_pr__nfet_01v8  w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6   $ matched to XMsc
XCint  vr2   vtap   sky130_fd_pr__cap_mim_m3_1 w=89 l=89   $ 16 pF, servo time constant about 8 us

* fast servo amplifier
XMft   ftl   IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 as=6.96 ad=6.96 ps=49.7 pd=49.7   $ two units, 20 uA while FAST
XMfsw  ftail fastb ftl  VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ tail switch
XMfa   fdm   vbl   ftail ftail sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 as=5.8 ad=5.8 ps=41.2 pd=41.2   $ gm about 100 uS, area for 0.6 mV offset
XMfb   fout  sns   ftail ftail sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 as=5.8 ad=5.8 ps=41.2 pd=41.2   $ matched to XMfa
XMfc   fdm   fdm   VSS  VSS  sky130_fd_pr__nfet_01v8  w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6   $ area for offset
XMfd   fout  fdm   VSS  VSS  sky130_fd_pr__nfet_01v8  w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6   $ matched to XMfc
XMfoff fdm   fastb VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ turns the mirror off with FAST low

* T-switch into the integrator
XMt1n  fout  FAST  fmid VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ switch, min L
XMt1p  fout  fastb fmid VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ switch, min L
XMt2n  fmid  FAST  vr2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMt2p  fmid  fastb vr2  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMt3n  fmid  fastb vcl  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ holds the middle node near vr2

.ends arosh_shaper_core

* ----------------------------------------------------------------------------
* Shaper with both loops closed
* ----------------------------------------------------------------------------

.subckt arosh_shaper VDD VSS PD IB IN PZ OUT FAST BASELINE
Xcore  VDD VSS PD IB IN PZ OUT FAST BASELINE o1 o1 OUT OUT arosh_shaper_core
.ends arosh_shaper
