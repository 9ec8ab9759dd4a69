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
XISGN    SIGNB  TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter, min size
XISGP    SIGNB  TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter, min size

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* lvt devices throughout the analog path: the regular pfet_01v8 needs over 1 V
* of Vsg at L >= 0.5 um, which the 0.35 V input common mode cannot give.
XMB      IB     IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 10 uA reference diode, one tail unit
XMBPD    IB     PDB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XMT      TAIL   IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=92   l=1    nf=23 as=13.92 ad=13.92 ps=103   pd=103   $ 230 uA tail, 23 units of XMB

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The pair's bulk sits at VDD. Body effect raises its threshold by about
* 0.15 V, which keeps it saturated with X1 or X2 high at ff_hot. With the
* bulk at TAIL the pair fell into triode there and the window shrank to 6 mV.
XM1      X1     INP    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=70   l=1.1  nf=8  as=12.69 ad=10.15 ps=92.33 pd=74.32 $ Id/gm sets the lift, 77 um2 for offset
XM2      X2     INN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=70   l=1.1  nf=8  as=12.69 ad=10.15 ps=92.33 pd=74.32 $ matches XM1

* ----------------------------------------------------------------------------
* Diode loads and cross-coupled sections
* ----------------------------------------------------------------------------
* All eight devices are fingers of one 0.6 x 0.6 um unit, 15 for a diode and
* 7 for a section, so the cross-coupled to diode ratio is 1.4 a side at 3:3.
* L stays at 0.6 because a longer load raises the high side above the pair's
* saturation limit (INP plus its threshold, about 0.77 V) at ff_hot, where
* the window then collapses.
XMD1     X1     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=9    l=0.6  nf=15 as=1.392 ad=1.392 ps=14.24 pd=14.24 $ 15 units, Vov about 0.2 V at tt
XMD2     X2     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=9    l=0.6  nf=15 as=1.392 ad=1.392 ps=14.24 pd=14.24 $ matches XMD1
XMH1     X1     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ section, 7 units
XMH2     X1     X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ section
XMH3     DM     GM     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ moving section
XMH4     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ section
XMH5     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ section
XMH6     X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2  l=0.6  nf=7  as=0.696 ad=0.696 ps=7.12  pd=7.12  $ section

* Moving section switches. SHIFT high hands XMH3 to the X2 side (4:2),
* which lifts the lower trip point by Id/gm of the pair times ln 1.5.
XSD1     X1     SHIFTB DM     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ 15 mV drop at 60 uA, small junction on X1
XSD2     X2     SHIFT  DM     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ as XSD1
XSG1     X2     SHIFTB GM     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ gate switch, carries no DC
XSG2     X1     SHIFT  GM     VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ as XSG1

* ----------------------------------------------------------------------------
* Floor clamps
* ----------------------------------------------------------------------------
* Followers from VDD keep the low side from collapsing to 0.15 V. Their gate
* sits one replica Vgs above VFL, where a diode load would carry about 30 uA,
* so a follower lets go just as the low side's own devices start to conduct,
* and a 10 mV overdrive needs only a short climb before the latch regenerates.
* The follower still sources some current at the fold, which narrows the
* window below what the 1.4 ratio alone gives, so the floor and the ratio set
* the window together. XMKL's width trims it: a wider XMKL lowers the floor
* and widens the window.
XMK      VBC    IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=4    as=2.32  ad=2.32  ps=16.58 pd=16.58 $ about 4 uA, long for matching
XMKF     VBC    VBC    VFL    VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ W/L of XMC1 at four times its area
XMKL     VFL    VFL    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.18 l=0.6  as=0.342 ad=0.342 ps=2.94  pd=2.94  $ load replica, its 4 uA is 30 uA in XMD2
XMKPD    VBC    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only
XMC1     VDD    VBC    X1     VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ small, its Cgs loads X1
XMC2     VDD    VBC    X2     VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ matches XMC1

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* The output mirror has a gain of two, so OUTA flips when the X2 side carries
* half the current of the X1 side. That is past the fold in both directions,
* and it saves part of the slow end of a small-overdrive regeneration.
XM6      Y      X2     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ about a quarter of a diode
XM7      OUTA   X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  as=0.58  ad=0.58  ps=4.58  pd=4.58  $ matches XM6
XM8      Y      Y      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  as=1.16  ad=1.16  ps=8.58  pd=8.58  $ mirror diode, small for speed
XM9      OUTA   Y      VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  as=2.32  ad=2.32  ps=16.58 pd=16.58 $ mirror output, twice XM8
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
* The unit current is a fixed fraction of IB, as is the tail, so the step in
* millivolts follows the pair's Id/gm over corners and bias. Both signs act
* on X2: sinking from it raises the trip point and sourcing into it through
* the XMP1/XMP2 mirror lowers it by the same amount. Sinking from X1 instead
* would step 1.4 times further, because the sections multiply the high side's
* current. Every unit is its own instance, so each bit weight carries its own
* mismatch.
XMR      VBN    IB     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=3.2  as=1.16  ad=1.16  ps=8.58  pd=8.58  $ about 2.8 uA, long for matching
XMRD0    VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ reference unit
XMRD1    VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ reference unit
XMRPD    VBN    PD     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ off switch only

* bit 0, one unit of about 1.4 uA
XMU0     U0     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XSU0     TRM    TRIM0  U0     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size

* bit 1, two units
XMU1     U1     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU2     U1     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XSU1     TRM    TRIM1  U1     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size

* bit 2, four units
XMU3     U2     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU4     U2     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU5     U2     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU6     U2     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XSU2     TRM    TRIM2  U2     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size

* bit 3, eight units
XMU7     U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU8     U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU9     U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU10    U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU11    U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU12    U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU13    U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XMU14    U3     VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ unit
XSU3     TRM    TRIM3  U3     VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ bit switch, min size

* sign
XSS1     TRP    TRIM4  TRM    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ sign high, sources into X2
XSS2     X2     SIGNB  TRM    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ sign low, sinks from X2
XMP1     TRP    TRP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 21 uA full scale, L 2 for matching
XMP2     X2     TRP    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ matches XMP1
XMPOFF   TRP    TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ keeps XMP2 off for a positive sign

.ends arosh_disc
