* ============================================================================
* arosh_csa.spice  Charge-sensitive amplifier with dual-cascode input
* ============================================================================

* ----------------------------------------------------------------------------
* Amplifier core, feedback side of the output on its own port
* ----------------------------------------------------------------------------
.subckt arosh_csa_core VDD VSS PD IB IN OUT FAST FB PZ

* control inverters
XMPDB_P  PDB   PD   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ logic inverter, min size
XMPDB_N  PDB   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58   $ logic inverter, min size
XMFB_P   FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ logic inverter, min size
XMFB_N   FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58   $ logic inverter, min size

* ----------------------------------------------------------------------------
* Bias distribution
* ----------------------------------------------------------------------------
* reference diode and mirrors
XMPB     IB    IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58       $ 10 uA diode, IB rests at VDD - 1.1 V
XMPM1    VNB   IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58       $ 10 uA into XMNB
XMPM2    VS1R  IB   VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 m=2 as=5.8 ad=5.8 ps=40.58 pd=40.58   $ 20 uA into the sink replica
* 10 uA NMOS reference
XMNB     VNB   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58        $ 10 uA diode, unit of every NMOS sink

* sink replica
XMSR     VS1R  VS1R SR  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit of XMS1, 20 uA
XRSR     SR    VSS  VSS sky130_fd_pr__res_high_po w=1 l=91.1                                      $ 30 kOhm, 0.6 V at 20 uA
* sink gate filter
XRF1     VS1R  VS1  VSS sky130_fd_pr__res_high_po w=0.35 l=1076                                   $ 1.07 MOhm, 38 kHz with XCF1
XCF1     VS1   VSS  sky130_fd_pr__cap_mim_m3_1 w=44.3 l=44.3                                      $ 4 pF, 38 kHz with XRF1
XMF1_N   VS1R  FAST  VS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ bypasses XRF1 while FAST, min L
XMF1_P   VS1R  FASTB VS1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as XMF1_N

* gain-node load reference
XMNPD    VPD   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ 10 uA, copy of XMNB
XMPD     VPD   VPD  SPD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ unit of XMPL, 10 uA, wide for XMPL room at ff_hot
XRPD     VDD   SPD  VSS sky130_fd_pr__res_high_po w=1 l=85.2                                     $ 28 kOhm, 0.28 V degeneration at 10 uA
* load gate filter
XRF2     VPD   VPL  VSS sky130_fd_pr__res_high_po w=0.35 l=1076                                   $ 1.07 MOhm, 75 kHz with XCF2
XCF2     VPL   VDD  sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3                                      $ 2 pF, 75 kHz with XRF2
XMF2_N   VPD   FAST  VPL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ bypasses XRF2 while FAST, min L
XMF2_P   VPD   FASTB VPL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as XMF2_N

* first cascode gate
XRC1     VDD   C1R  VSS sky130_fd_pr__res_high_po w=1 l=78.5                                         $ 26 kOhm, 0.14 V of XMI Vds at ss_cold
XMRC1    VC1R  VC1R C1R VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.18 as=1.62 ad=1.62 ps=11.78 pd=11.78   $ XMC1 current density, A at VDD - 0.22 V
XMNC1    VC1R  VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 10 uA, copy of XMNB
* second cascode gate
XRC2     VDD   C2R  VSS sky130_fd_pr__res_high_po w=1 l=146.5                                        $ 48 kOhm, 0.18 V of XMC1 Vds at ss_cold
XMRC2    VC2R  VC2R C2R VDD sky130_fd_pr__pfet_01v8 w=6.7 l=0.18 as=1.94 ad=1.94 ps=13.98 pd=13.98   $ XMC2 current density, B at VDD - 0.46 V
XMNC2    VC2R  VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ 10 uA, copy of XMNB

* Cascode gate filters, bypassed while FAST is high. The input drain
* follows VC1 and reaches IN through the input Cgd and gds, so the reference
* noise on these gates must stay out of the shaper band. Long resistors and
* small capacitors let the 10 uA references pull the gates down from VDD
* within the FAST window at ss_cold.
XRF3     VC1R  VC1  VSS sky130_fd_pr__res_high_po w=0.35 l=4304                                   $ 4.3 MOhm, 17 kHz with XCD1 and the XMC1 gate
XMF3_N   VC1R  FAST  VC1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ bypasses XRF3 while FAST, min L
XMF3_P   VC1R  FASTB VC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as XMF3_N
XRF4     VC2R  VC2  VSS sky130_fd_pr__res_high_po w=0.35 l=4304                                   $ 4.3 MOhm, 32 kHz with XCD2
XMF4_N   VC2R  FAST  VC2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ bypasses XRF4 while FAST, min L
XMF4_P   VC2R  FASTB VC2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as XMF4_N

* ----------------------------------------------------------------------------
* Input branch
* ----------------------------------------------------------------------------
* input transistor
XMI      A     IN   VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=4 m=100 as=4.35 ad=4.35 ps=32.3 pd=32.3   $ 6 mm, gm 37 mS at 2.3 mA, gm/Id 16, Cg 5 pF
* first cascode
XMC1     B     VC1  A   VDD sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=2 m=20 as=7.25 ad=7.25 ps=55.8 pd=55.8    $ 1 mm, 2.3 mA, 1/gm 34 Ohm at A
* current sink
XMS1     B     VS1  S1  VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=113 as=0.58 ad=0.58 ps=4.58 pd=4.58            $ 113 x XMSR, 2.2 mA, 94 % of the input
XRS1     S1    VSS  VSS sky130_fd_pr__res_high_po w=8 l=5.61                                                 $ 280 Ohm, 0.6 V degeneration for low noise
* second cascode
XMC2     Y     VC2  B   VDD sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=2 m=2 as=7.25 ad=7.25 ps=55.8 pd=55.8     $ 100 um, 0.15 mA at the density of XMRC2

* The signal current is folded by a degenerated NMOS mirror so that the
* first stage is non-inverting and the inverting output stage closes a
* negative loop through Cf.
XMY      Y     Y    SY  VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58       $ 0.15 mA diode, LVT and wide so Y leaves XMC2 room at ff_hot
XRY      SY    VSS  VSS sky130_fd_pr__res_high_po w=2 l=8.8                                           $ 1.6 kOhm, 0.25 V degeneration at 0.15 mA
XMZ      Z     Y    SZ  VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58       $ matched to XMY
XRZ      SZ    VSS  VSS sky130_fd_pr__res_high_po w=2 l=8.8                                           $ matched to XRY, raises rout at Z
* gain-node load
XMPL     Z     VPL  SPL VDD sky130_fd_pr__pfet_01v8 w=16 l=1 m=15 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ 15 x XMPD, 0.15 mA
XRPL     VDD   SPL  VSS sky130_fd_pr__res_high_po w=2 l=10                                         $ 1.8 kOhm, XRPD / 15

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* inverting PMOS stage, L 0.18 keeps Z low enough for the load mirror at
* ff_hot
XMP2     OUT   Z    VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=6 as=17.4 ad=17.4 ps=126 pd=126   $ gm 2.2 mS at 0.15 mA
XMN2     OUT   VNB  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=14 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ 14 x XMNB, 0.15 mA
* Miller compensation. The nulling resistor puts the zero near the output
* pole that the shaper input makes, for a step overshoot under 7 %. A larger
* resistor lowers the overshoot but also the charge gain, by 1.2 % at 5 kOhm.
XCC      OUT   CC   sky130_fd_pr__cap_mim_m3_1 w=19 l=19                                              $ 0.73 pF, 69 MHz loop crossover at 30 pF
XRCC     CC    Z    VSS sky130_fd_pr__res_high_po w=1 l=10                                            $ 3.6 kOhm nulling resistor
* estimated wiring of the output
Cwire_out OUT VSS 20f

* Bias line decoupling. Without it these gates follow the signal through the
* device capacitances above 1 MHz and cost loop phase.
XCD1     VC1   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22       $ 1 pF, also the filter cap of XRF3
XCD2     VC2   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22       $ 1 pF, also the filter cap of XRF4
XCD3     VNB   VSS  sky130_fd_pr__cap_mim_m3_1 w=31.3 l=31.3   $ 2 pF on VNB

* ----------------------------------------------------------------------------
* Feedback
* ----------------------------------------------------------------------------
* feedback capacitor
XCF      FB    IN   sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65                                       $ 0.5 pF, 2 mV/fC, one square

* ----------------------------------------------------------------------------
* Reset transconductor
* ----------------------------------------------------------------------------
* tail reference
XMKN1    VKP   VNB   KN    VSS  sky130_fd_pr__nfet_01v8     w=1   l=14        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ 120 nA with XMKN2, the reset's current limit
XMKN2    KN    VNB   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=14        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ series half of XMKN1
XMKR     VKP   VKP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=10        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ unit of every tail
XCKP     VKP   VDD   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                            $ 0.2 pF, holds the tails against the pair sources

* Alone, the 120 nA reference takes about 3 us to bring VKP down from VDD
* after power-down, and a reset still short of its current when FAST opens
* lets CSO drift by tens of mV into the shaper's hand-over. While FAST is
* high a replica at ten times the current and the same density holds VKP.
XMKRR    VKPR  VKPR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=10  m=10  as=0.29  ad=0.29  ps=2.58  pd=2.58    $ 10 x XMKR
XMKNR1   VKPR  VNB   KNR   VSS  sky130_fd_pr__nfet_01v8     w=1   l=14  m=10  as=0.29  ad=0.29  ps=2.58  pd=2.58    $ 10 x XMKN1, 1.2 uA
XMKNR2   KNR   VNB   KNS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=14  m=10  as=0.29  ad=0.29  ps=2.58  pd=2.58    $ 10 x XMKN2
XMKNRS   KNS   FAST  VSS   VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15      as=0.58  ad=0.58  ps=4.58  pd=4.58    $ replica current only while FAST, drops 2 mV
XMKRS_N  VKP   FAST  VKPR  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15      as=0.29  ad=0.29  ps=2.58  pd=2.58    $ transmission gate, min size for little charge on VKP
XMKRS_P  VKP   FASTB VKPR  VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15      as=0.29  ad=0.29  ps=2.58  pd=2.58    $ as XMKRS_N

* The pair compares FB with IN and its tail limits the current. Both pair
* drains sit on NMOS diodes, so that a short pair with a high output
* conductance adds no offset. The IN side is mirrored twice and sources
* into IN, the FB side once and sinks from it, so OUT above IN returns
* charge to IN. The pair wells sit on VDD, because wells on the common
* source couple FB to IN and add about 7 % to Cf.
XMKT     KS    VKP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=10        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ tail, one unit of XMKR
XMKA     KA    FB    KS    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1         as=1.16  ad=1.16  ps=8.58  pd=8.58   $ weak inversion, L 1 for little gate charge on IN, 4 um2 for 10 mV offset
XMKB     KB    IN    KS    VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1         as=1.16  ad=1.16  ps=8.58  pd=8.58   $ matched to XMKA
XMKDA    KA    KA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=8         as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pair load
XMKDB    KB    KB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=8         as=0.29  ad=0.29  ps=2.58  pd=2.58   $ matched to XMKDA
XMKSA    IN    KA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=8         as=0.29  ad=0.29  ps=2.58  pd=2.58   $ sinks the FB side current from IN
XMKSB    KP    KB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=8         as=0.29  ad=0.29  ps=2.58  pd=2.58   $ IN side current into XMKPD
XMKPD    KP    KP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=10        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ PMOS mirror diode
XMKPO    IN    KP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=10        as=0.29  ad=0.29  ps=2.58  pd=2.58   $ sources the IN side current into IN

* Pole-zero copy, eight units of every reset device on the same gates. It
* sources Cin/Cf of the shaper times the reset current into PZ.
XMPT     PS    VKP   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=10  nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKT
XMPA     PA    FB    PS    VDD  sky130_fd_pr__pfet_01v8_lvt w=32  l=1   nf=8  as=5.8   ad=5.8   ps=42.9  pd=42.9   $ 8 x XMKA
XMPB     PB    IN    PS    VDD  sky130_fd_pr__pfet_01v8_lvt w=32  l=1   nf=8  as=5.8   ad=5.8   ps=42.9  pd=42.9   $ 8 x XMKB
XMPDA    PA    PA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKDA
XMPDB    PB    PB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKDB
XMPSA    PZ    PA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKSA
XMPSB    PP    PB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=8   l=8   nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKSB
XMPPD    PP    PP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=10  nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKPD
XMPPO    PZ    PP    VDD   VDD  sky130_fd_pr__pfet_01v8     w=8   l=10  nf=8  as=1.45  ad=1.45  ps=12.9  pd=12.9   $ 8 x XMKPO

* FAST switch. The feedback zero sits well below the loop crossover, and
* IN settles from either rail within 1.5 us of PD release at ss_cold.
XMSW_N   FB    FAST  SW VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ transmission gate, Ron small against XRSW
XMSW_P   FB    FASTB SW VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ as XMSW_N
XRSW     SW    IN   VSS sky130_fd_pr__res_high_po w=1 l=52                                       $ 17 kOhm, zero at 18 MHz with XCF

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The pull-ups of the filtered gates have L 1. A minimum-length device leaks
* about 40 nA at ff_hot, which drops tens of millivolts across a filter
* resistor and moves the gates when FAST opens.
XMOFF1   IB    PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls IB to VDD, min L
XMOFF2   VPD   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VPD to VDD, min L
XMOFF3   VPL   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VPL to VDD, L 1 for low leakage
XMOFF4   VC1   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VC1 to VDD, L 1 for low leakage
XMOFF5   VC2   PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VC2 to VDD, L 1 for low leakage
XMOFF12  VC1R  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VC1R to VDD, min L
XMOFF13  VC2R  PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VC2R to VDD, min L
XMOFF6   Z     PDB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls Z to VDD, min L
XMOFF8   VNB   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VNB to VSS, min L
XMOFF9   VS1R  PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VS1R to VSS, min L
XMOFF10  VS1   PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls VS1 to VSS, min L
XMOFF11  Y     PD   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ pulls Y to VSS, min L

.ends arosh_csa_core

* ----------------------------------------------------------------------------
* Charge-sensitive amplifier
* ----------------------------------------------------------------------------
.subckt arosh_csa VDD VSS PD IB IN OUT FAST PZ
XCORE VDD VSS PD IB IN OUT FAST OUT PZ arosh_csa_core
.ends arosh_csa
