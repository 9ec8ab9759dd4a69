* ============================================================================
* arosh_disc.spice  Sub-hysteresis discriminator with trim
* ============================================================================
.subckt arosh_disc VDD VSS PD IB INP INN SHIFT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XIPDN    PDB    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter, min size
XIPDP    PDB    PD     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter, min size
XISHN    SHIFTB SHIFT  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter, min size
XISHP    SHIFTB SHIFT  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter, min size

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* lvt devices throughout the analog path: the regular pfet_01v8 needs over 1 V
* of Vsg at L >= 0.5 um, which the 0.35 V input common mode cannot give.
XMB      IB     IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 10 uA reference diode, Vsg about 0.75 V
XMBPD    IB     PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XMT      TAIL   IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    m=20 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 200 uA tail, 20 copies of the reference

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The pair's bulk sits at VDD. Body effect raises its threshold by about
* 0.15 V, which keeps it saturated with X1 or X2 high at ff_hot. With the
* bulk at TAIL the pair fell into triode there and the window shrank to 6 mV.
XM1      X1     INP    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=100  l=1    nf=10 as=8.7  ad=8.7  ps=44.2  pd=44.2  $ Id/gm 100 mV at 100 uA, 100 um2 for offset
XM2      X2     INN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=100  l=1    nf=10 as=8.7  ad=8.7  ps=44.2  pd=44.2  $ matches XM1

* ----------------------------------------------------------------------------
* Diode loads and cross-coupled sections
* ----------------------------------------------------------------------------
* Speed at small overdrive is set by the load capacitance against the side
* current, so the loads run at L 0.5 and 100 uA a side.
XMD1     X1     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  nf=2 as=0.87  ad=0.87  ps=6.8   pd=6.8   $ 40 uA at balance, Vov about 0.2 V
XMD2     X2     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  nf=2 as=0.87  ad=0.87  ps=6.8   pd=6.8   $ matches XMD1

* Three sections per side give a cross-coupled to diode ratio of 1.5. The
* ideal 1.2 loses window to the output conductance of the pair and loads
* (the two sides sit at unequal drain voltages) and to the floor clamps.
XMH1     X1     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ section, 0.5 x diode
XMH2     X1     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ section
XMH3     DM     GM     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ moving section
XMH4     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ section
XMH5     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ section
XMH6     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5  as=0.87  ad=0.87  ps=6.58  pd=6.58  $ section

* Moving section switches. SHIFT high hands XMH3 to the X2 side (4:2),
* which lifts the lower trip point by about the window width.
XSD1     X1     SHIFTB DM     VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ under 10 mV drop at 60 uA
XSD2     X2     SHIFT  DM     VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ as XSD1
XSG1     X2     SHIFTB GM     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ gate switch, carries no DC
XSG2     X1     SHIFT  GM     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as XSG1

* ----------------------------------------------------------------------------
* Floor clamps
* ----------------------------------------------------------------------------
* Without a floor the low side collapses to about 0.15 V and has to climb
* 0.4 V on the small excess current of a 10 mV overdrive. Followers from VDD
* hold it near VFL, below the trip region, so they are off during a decision.
XMK      VBC    IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 10 uA copy of the reference
XMKF     VBC    VBC    VFL    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ replica of XMC1
XMKL     VFL    VFL    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=9    l=0.75 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ floor about 0.1 V under the trip region
XMKPD    VBC    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XMC1     VDD    VBC    X1     VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ small, its Cgs loads X1
XMC2     VDD    VBC    X2     VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ matches XMC1

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XM6      Y      X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ third of a diode, mirrors the X2 side
XM7      OUTA   X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ third of a diode, mirrors the X1 side
XM8      Y      Y      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  as=2.32  ad=2.32  ps=16.6  pd=16.6  $ mirror diode
XM9      OUTA   Y      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  as=2.32  ad=2.32  ps=16.6  pd=16.6  $ mirror output
XM8PD    Y      PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XM7PD    OUTA   PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ holds OUT low in power-down

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XIO1N    OUTB   OUTA   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter, min size
XIO1P    OUTB   OUTA   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter, min size
XIO2N    OUT    OUTB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ about 10 fF load
XIO2P    OUT    OUTB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ about 10 fF load

* ----------------------------------------------------------------------------
* Trim current DAC
* ----------------------------------------------------------------------------
* Both signs act on X2: sinking from it raises the trip point and sourcing
* into it through the XMP1/XMP2 mirror lowers it by the same amount.
XMR      VBN    IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 10 uA copy of the reference
XMRD     VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    m=8  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 8 units, 1.25 uA a unit
XMRPD    VBN    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XMU0     U0     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    m=1  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 1 unit
XMU1     U1     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    m=2  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 2 units
XMU2     U2     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    m=4  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 4 units
XMU3     U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    m=8  as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 8 units
XSU0     TRM    TRIM0  U0     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size, 1.25 uA
XSU1     TRM    TRIM1  U1     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size, 2.5 uA
XSU2     TRM    TRIM2  U2     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size, 5 uA
XSU3     TRM    TRIM3  U3     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size, 10 uA
XSS1     TRP    TRIM4  TRM    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ sign high, sources into X2
XSS2     X2     SIGNB  TRM    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ sign low, sinks from X2
XISGN    SIGNB  TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter, min size
XISGP    SIGNB  TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter, min size
XMP1     TRP    TRP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 19 uA full scale, L 2 for matching
XMP2     X2     TRP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ matches XMP1
XMPOFF   TRP    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ keeps XMP2 off for a positive sign

.ends arosh_disc
