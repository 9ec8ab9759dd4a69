* ============================================================================
* arosh_csa.spice  Charge-sensitive amplifier with dual-cascode input
* ============================================================================

* ----------------------------------------------------------------------------
* Amplifier core, feedback side of the output on its own port
* ----------------------------------------------------------------------------
.subckt arosh_csa_core VDD VSS PD IB IN OUT FAST FB

* control inverters
XMPDB_P  PDB   PD   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPDB_N  PDB   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
XMFB_P   FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMFB_N   FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* ----------------------------------------------------------------------------
* Bias distribution
* ----------------------------------------------------------------------------
* reference diode, weak inversion so that IB sits near VDD - 0.6 V
XMPB     IB    IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPM1    VNB   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPM2    VS1R  IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 10 uA NMOS reference
XMNB     VNB   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sink replica, 20 uA with 0.6 V across 30 kOhm
XMSR     VS1R  VS1R SR  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRSR     SR    VSS  VSS sky130_fd_pr__res_high_po w=1 l=91.1
* sink gate filter, 40 kHz, bypassed while FAST is high
XRF1     VS1R  VS1  VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XCF1     VS1   VSS  sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
XMF1_N   VS1R  FAST  VS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF1_P   VS1R  FASTB VS1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* degenerated PMOS reference for the gain-node load, 10 uA
XMNPD    VPD   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPD     VPD   VPD  SPD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRPD     VDD   SPD  VSS sky130_fd_pr__res_high_po w=1 l=113.7
* load gate filter, 80 kHz, bypassed while FAST is high
XRF2     VPD   VPL  VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XCF2     VPL   VDD  sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3
XMF2_N   VPD   FAST  VPL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF2_P   VPD   FASTB VPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first cascode gate, sets the input drain at VDD - 0.2 V
XRC1     VDD   C1R  VSS sky130_fd_pr__res_high_po w=1 l=60.4
XMRC1    VC1R  VC1R C1R VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.18 as=1.62 ad=1.62 ps=11.78 pd=11.78
XMNC1    VC1R  VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* second cascode gate, sets the sink node at VDD - 0.45 V
XRC2     VDD   C2R  VSS sky130_fd_pr__res_high_po w=1 l=137.3
XMRC2    VC2R  VC2R C2R VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.18 as=1.94 ad=1.94 ps=13.98 pd=13.98
XMNC2    VC2R  VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Cascode gate filters, 40 kHz, bypassed while FAST is high. The input
* drain follows VC1 and reaches IN through the input Cgd and gds, so the
* reference noise on these gates must stay out of the shaper band.
XRF3     VC1R  VC1  VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XMF3_N   VC1R  FAST  VC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF3_P   VC1R  FASTB VC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRF4     VC2R  VC2  VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XMF4_N   VC2R  FAST  VC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMF4_P   VC2R  FASTB VC2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Input branch
* ----------------------------------------------------------------------------
* input: 6 mm, L 0.18, 2.2 mA for gm 35 mS at gm/Id 16
XMI      A     IN   VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=4 m=100 as=4.35 ad=4.35 ps=32.3 pd=32.3
* first cascode carries the whole input current, keeps A low in impedance
XMC1     B     VC1  A   VDD sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=2 m=20 as=7.25 ad=7.25 ps=55.8 pd=55.8
* sink, 113 x replica, 2.26 mA, 0.6 V degeneration for low noise
XMS1     B     VS1  S1  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=113 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRS1     S1    VSS  VSS sky130_fd_pr__res_high_po w=8 l=5.61
* second cascode carries the remaining 0.15 mA
XMC2     Y     VC2  B   VDD sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=2 m=2 as=7.25 ad=7.25 ps=55.8 pd=55.8

* The signal current is folded by a degenerated NMOS mirror so that the
* first stage is non-inverting and the inverting output stage closes a
* negative loop through Cf.
XMY      Y     Y    SY  VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRY      SY    VSS  VSS sky130_fd_pr__res_high_po w=2 l=11
XMZ      Z     Y    SZ  VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XRZ      SZ    VSS  VSS sky130_fd_pr__res_high_po w=2 l=11
* gain-node load, 15 x reference, 0.15 mA
XMPL     Z     VPL  SPL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRPL     VDD   SPL  VSS sky130_fd_pr__res_high_po w=2 l=13.4

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* inverting PMOS stage, wide for gm over 2 mS at 0.16 mA, L 0.18 keeps Z
* low enough for the load mirror at ff_hot
XMP2     OUT   Z    VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=6 as=17.4 ad=17.4 ps=126 pd=126
XMN2     OUT   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Miller compensation, 0.72 pF for a 72 MHz loop crossover at 30 pF. The
* 3 kOhm nulling resistor puts the zero near the output pole that the
* shaper input makes, for a step overshoot under 5 %.
XCC      OUT   CC   sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRCC     CC    Z    VSS sky130_fd_pr__res_high_po w=1 l=10
* estimated wiring of the output
Cwire_out OUT VSS 20f

* Bias line decoupling, 4 pF on the filtered cascode gates and 2 pF on VNB.
* Without it these gates follow the signal through the device capacitances
* above 1 MHz and cost about 20 degrees of loop phase.
XCD1     VC1   VDD  sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
XCD2     VC2   VDD  sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3
XCD3     VNB   VSS  sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
* Cf 0.5 pF, one square
XCF      FB    IN   sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* Reset replica sink, 50 nA, as two L 10 devices in series, because the ss
* model of a single 0.42 x 20 device has a negative Pclm and stalls the
* transient.
XMNR1    VGR   VNB  NR  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNR2    NR    VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
* reset MOS, about 10 MOhm set by the replica biased from FB. LVT with
* the well on FB, because the standard PMOS threshold leaves no gate room
* below an input that rests near 1 V
XMRR     VGR   VGR  FB  FB  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMR      IN    VGR  FB  FB  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* FAST switch. 15.6 kOhm puts the feedback zero at 20 MHz, well below the
* loop crossover, and still settles IN from either rail within 0.9 us.
XMSW_N   FB    FAST  SW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSW_P   FB    FASTB SW VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRSW     SW    IN   VSS sky130_fd_pr__res_high_po w=1 l=52

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMOFF1   IB    PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF2   VPD   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF3   VPL   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF4   VC1   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF5   VC2   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF12  VC1R  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF13  VC2R  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF6   Z     PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF7   VGR   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF8   VNB   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF9   VS1R  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF10  VS1   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOFF11  Y     PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends arosh_csa_core

* ----------------------------------------------------------------------------
* Charge-sensitive amplifier
* ----------------------------------------------------------------------------
.subckt arosh_csa VDD VSS PD IB IN OUT FAST
XCORE VDD VSS PD IB IN OUT FAST OUT arosh_csa_core
.ends arosh_csa
