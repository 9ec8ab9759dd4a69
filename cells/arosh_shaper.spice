* ============================================================================
* arosh_shaper.spice  Third-order semi-Gaussian shaper with baseline servo
* ============================================================================

* ----------------------------------------------------------------------------
* Servo output stack
* ----------------------------------------------------------------------------

* Five unit devices in series, the servo's slow current divider. The body
* effect of the upper units lowers the ratio by a few percent, unequally in
* the PMOS and NMOS stacks, which the fast output's sink unit is sized to
* match at the middle corner.
.subckt arosh_servo_stack_p SUPPLY BULK GATE OUT
XM1    OUT   GATE  n1     BULK  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit of the servo's PMOS load
XM2    n1    GATE  n2     BULK  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM3    n2    GATE  n3     BULK  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM4    n3    GATE  n4     BULK  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM5    n4    GATE  SUPPLY BULK  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
.ends arosh_servo_stack_p

.subckt arosh_servo_stack_n SUPPLY BULK GATE OUT
XM1    OUT   GATE  n1     BULK  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit of the servo's NMOS loads
XM2    n1    GATE  n2     BULK  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM3    n2    GATE  n3     BULK  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM4    n3    GATE  n4     BULK  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
XM5    n4    GATE  SUPPLY BULK  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ unit
.ends arosh_servo_stack_n

* ----------------------------------------------------------------------------
* Baseline servo
* ----------------------------------------------------------------------------

* One amplifier integrates SHO - BASELINE into VR2, the reference of the
* second op-amp. Two outputs share its pair and loads: a slow one divided by
* 20, and a quarter one that joins in the hand-over (FAST high, PRESET low)
* while the tail takes five times its current. Both see the same pair and
* load offsets, so SHO steps at the end of the hand-over only by the two
* outputs' ratio errors, and the boosted loads keep their poles above the
* fast loop's crossover.

.subckt arosh_shaper_servo VDD VSS PD IB SHO BASELINE VR2 VCL FAST PRESET

* control logic
XMpdp  pdb     PD      VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMpdn  pdb     PD      VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMpsp  presetb PRESET  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMpsn  presetb PRESET  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size

* Hold window, from FAST rising to about 1 us after it falls. The slow
* output is parked meanwhile, so the loads can return from the boosted
* current without the fold's longer delay dumping charge into VR2.
XMhfp  fastb   FAST    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMhfn  fastb   FAST    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMhp   hc      fastb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ charges hc while FAST, min size
XRh    hc      VSS     VSS  sky130_fd_pr__res_high_po w=0.35 l=1076   $ 1.07 MOhm, discharges hc after FAST
XCh    hc      VSS     sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4   $ 1.4 pF, 1 us with XRh to the inverter's threshold
XMh1p  holdb   hc      VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMh1n  holdb   hc      VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMh2p  hold    holdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMh2n  hold    holdb   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size

* join = FAST and not PRESET, the fast output's window
XMjp1  joinb   FAST    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ NAND, min size
XMjp2  joinb   presetb VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ NAND, min size
XMjn1  joinb   FAST    jn    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ NAND, min size
XMjn2  jn      presetb VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ NAND, min size
XMjip  join    joinb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMjin  join    joinb   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size

* sense isolation
XRsn   SHO   sns   VSS  sky130_fd_pr__res_high_po w=1 l=17   $ 5 kOhm, keeps the pair's 2 pF off the op-amp output, pole above 10 MHz

* input pair
XMst   stail IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.6 l=8 as=0.464 ad=0.464 ps=3.78 pd=3.78   $ 1 uA tail, a tenth of XMpb
XMsbt  sbt   IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 as=1.86 ad=1.86 ps=13.4 pd=13.4   $ 4 uA more in the hand-over
XMsbs  stail joinb sbt  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ boost switch
XMsa   sbn   BASELINE stail VDD  sky130_fd_pr__pfet_01v8_lvt w=60 l=5 nf=4 as=13 ad=8.7 ps=91.7 pd=61.2   $ weak inversion, 300 um2 for offset
XMsb   san   sns      stail VDD  sky130_fd_pr__pfet_01v8_lvt w=60 l=5 nf=4 as=13 ad=8.7 ps=91.7 pd=61.2   $ matched to XMsa

* NMOS loads, unit 1.5/10 low Vt
XMsc   san   san   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=10 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ 0.5 uA diode, four units
XMsm   skm   san   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=10 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ folds the sense side to PMOS
XMsk   spm   stail skm  VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=2  nf=2 as=1.74 ad=0.87 ps=13.2 pd=6.58   $ cascode, holds XMsm's drain near san
XMsd   sbn   sbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=10 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ 0.5 uA diode, four units

* PMOS load, unit 1.5/10 low Vt
XMsp   spm   spm   vddl VDD  sky130_fd_pr__pfet_01v8_lvt w=6 l=10 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ 0.5 uA diode, four units

* Slow output, one stack against the loads' four units in parallel, a ratio
* of 20 at the loads' current density
Xslowp vddl  VDD   spm   sout arosh_servo_stack_p
Xslown VSS   VSS   sbn   sout arosh_servo_stack_n

* fast output, one unit against the loads' four
XMfq   fout  spm   vddl VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=10 as=0.435 ad=0.435 ps=3.58 pd=3.58   $ quarter of XMsp
XMfe   fout  sbn   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1.52 l=10 as=0.441 ad=0.441 ps=3.62 pd=3.62   $ 1.3 % over a quarter, centres the hand-over error between -40 and 105 C

* Power-down. The PMOS load gate is parked at VSS, where its diode conducts
* hard at wake-up and returns it within 0.2 us. Parked at VDD, the 0.5 uA of
* the fold took about 3 us at ss_cold to pull it down. The PMOS loads'
* sources sit on a rail switched off in power-down, so the parked gate draws
* no current. The NMOS load gates are parked at VSS.
XMsoffa san  PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ parks the NMOS load gates at VSS
XMsoffb sbn  PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ as XMsoffa
XMsoffp spm  PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ parks the PMOS load gate at VSS
XMvddl vddl  PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58   $ PMOS loads' rail, under 0.1 mV at 0.5 uA

* Integrator. While the CSA switch is closed, PRESET holds VR2 at vcl,
* within a few mV of its operating point, because the servo's current
* could not charge it from zero within the FAST window.
XCint  VR2   VSS   sky130_fd_pr__cap_mim_m3_1 w=63 l=63   $ 8 pF, about 2 us slow and 0.1 us fast
XMpre  VR2   PRESET VCL VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ preset switch, min L

* slow output switch, parked on VCL in the hold window
XMs2n  sout  holdb VR2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMs2p  sout  hold  VR2  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMs3n  sout  hold  VCL  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ parks the slow output near VR2

* Switch into the integrator, closed in the hand-over while FAST is high
* and PRESET low. Open, it parks the fast output on VCL, whose divider
* takes its net current, so the output's drain does not float to a rail
* and dump its charge into VR2 when the switch closes.
XMt2n  fout  join  VR2  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMt2p  fout  joinb VR2  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ small, little charge on the integrator
XMt3n  fout  joinb fpk  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ parks the output near vr2
XMt3m  fpk   pdb   VCL  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ open in power-down, when the divider is off

.ends arosh_shaper_servo

* ----------------------------------------------------------------------------
* Core with each op-amp output split from its feedback and load network
* ----------------------------------------------------------------------------

* Poles from the complex-shaper table for n = 3 (real 1.263, pair 1.149 +-
* j0.786), scaled for a 23.5 ns peak after a clean CSO step and trimmed in
* simulation for the op-amp delay. Capacitors are twice and resistors half
* the values a 0.9 mA shaper would use, which halves the resistor noise.

.subckt arosh_shaper_core VDD VSS PD IB IN PZ OUT FAST PRESET BASELINE A1 F1 A2 F2

* power-down and FAST inverters
XMpdp  pdb   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMpdn  pdb   PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMfsp  fastb FAST  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter, min size
XMfsn  fastb FAST  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter, min size
XMoffp IB    pdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58   $ pulls PMOS bias gate to VDD
XMoffn nb    PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ pulls NMOS bias gate to VSS

* local mirror
XMpb   IB    IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6   $ large area, 10 uA diode
XMpn   nb    IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6   $ same unit as XMpb
XMnb   nb    nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4    l=2    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA diode
XMn1   ib1   nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4 l=2  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA into stage-1 op-amp IB
XMn2   ib2   nb    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4 l=2  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA into stage-2 op-amp IB

* reference string
* vr1 is a VDD divider, so it holds its ratio over process and temperature.
* Its 26 uA settle vr1 and the preset of vr2 within the FAST window. At
* 0.465 VDD the op-amps' input pairs keep their Vds at ff_hot and op-amp 1's
* tail at ss_cold.
* A 1 MOhm filter with 5 pF keeps the divider's noise out of the shaper
* band. It is bypassed while FAST is high, so vr1 has settled by the
* hand-over.
XMvr   vtop  PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.15 as=4.64  ad=4.64  ps=32.6  pd=32.6   $ PD switch, Ron about 0.3% of the divider
XRt1   vtop  vt1   VSS  sky130_fd_pr__res_high_po w=2 l=71.2  $ 12 kOhm, three in series set vd = 0.465 VDD
XRt2   vt1   vt2   VSS  sky130_fd_pr__res_high_po w=2 l=71.2  $ as XRt1
XRt3   vt2   vd    VSS  sky130_fd_pr__res_high_po w=2 l=71.2  $ as XRt1
XRs0   vd    vcl   VSS  sky130_fd_pr__res_high_po w=2 l=17.92  $ 1.176 units, puts vcl at the operating point of vr2
XRs1   vcl   s1    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit 2.6 kOhm, vd = 0.85 V at 1.8 V
XRs2   s1    s2    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs3   s2    s3    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs4   s3    s4    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs5   s4    s5    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs6   s5    s6    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs7   s6    s7    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs8   s7    s8    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs9   s8    s9    VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs10  s9    s10   VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit
XRs11  s10   VSS   VSS  sky130_fd_pr__res_high_po w=2 l=15.24  $ unit

* vr1 filter
XRvf   vd    vr1   VSS  sky130_fd_pr__res_high_po w=0.35 l=1076   $ 1.07 MOhm, 30 kHz with XCvr
XCvr   vr1   VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, settles through the bypass within the FAST window
XMvfn  vd    FAST  vr1  VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ bypasses XRvf while FAST, min L
XMvfp  vd    fastb vr1  VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ as XMvfn

* stage 1, active CR-RC, real pole
XCin   IN    PZ    sky130_fd_pr__cap_mim_m3_1 w=44.51 l=44.51   $ 4 pF, the CR, a low Rf1 for low noise
XCf1   PZ    F1    sky130_fd_pr__cap_mim_m3_1 w=28.56 l=28.56   $ 1.65 pF, gain Cin/Cf1, the one trim for the shaper gain, centres the charge gain at 7.9 mV/fC
XRf1   PZ    F1    VSS  sky130_fd_pr__res_high_po w=2 l=39.8    $ 5.6 kOhm, with Cf1 the real pole
* Above about 100 MHz the CSA's output impedance no longer holds Cin's far
* end, and with Cin alone at PZ op-amp 1's loop would cross near 400 MHz
* with 34 degrees. XCp sets the feedback factor whatever drives Cin.
XCp    PZ    VSS   sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, loop crossover under 120 MHz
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
XC1    x     VSS   sky130_fd_pr__cap_mim_m3_1 w=73.61 l=73.61   $ 12 pF, C1/C2 above 4 Q^2 (1 + G)
XC2    n2    F2    sky130_fd_pr__cap_mim_m3_1 w=23.23 l=23.23   $ 1 pF feedback capacitor
Cwire_n2 n2  VSS   10f   $ estimated wire load
XCb2   ib2   VDD   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, filters the op-amp bias gate
XOp2   VDD   VSS   PD   ib2  vr2  n2  A2  arosh_opamp

Cwire_out OUT VSS  20f   $ estimated wire load to the discriminator

* ----------------------------------------------------------------------------
* Baseline reference and pin buffer
* ----------------------------------------------------------------------------

* The servo holds SHO at the BASELINE pin itself, which the threshold DAC
* also takes as its reference, so the buffer's offset and its drift with VDD
* cancel in the threshold.

* VDD divider of matched long units
XMvd   vdt   PD    VDD  VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.5  as=2.32  ad=2.32  ps=16.6  pd=16.6   $ PD switch, Ron under 0.2% of the divider
XRa1   vdt   va1   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit 36 kOhm, long for matching
XRa2   va1   va2   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRa3   va2   va3   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRa4   va3   vbl   VSS  sky130_fd_pr__res_high_po w=2 l=240   $ unit
XRb    vbl   VSS   VSS  sky130_fd_pr__res_high_po w=2 l=232   $ 35 kOhm, VBL = 0.35 V at 1.8 V
XCbl   vbl   VSS   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, divider noise filter

* buffer, a mirrored transconductor in unity feedback with 4 uA outputs
XMbt   btail IB    VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=3.2 l=8 as=0.928 ad=0.928 ps=6.98 pd=6.98   $ 2 uA tail
XMba   bna   vbl      btail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6   $ low Vt for the 0.35 V input
XMbb   bnb   BASELINE btail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6   $ matched to XMba
XMbc   bna   bna   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ 1 uA diode
XMbm   bpm   bnb   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ folds the pin side to PMOS
XMbp   bpm   bpm   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ 1 uA diode
XMbq   BASELINE bpm VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ 4 uA source, four units
XMbd   bnb   bnb   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   $ 1 uA diode
XMbe   BASELINE bna VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=4 as=1.3 ad=0.87 ps=10.7 pd=7.16   $ 4 uA sink, four units
XCbo   BASELINE VSS  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47   $ 2 pF, dominant pole without an external load
XMboffa bna  PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ load gates off in power-down
XMboffb bnb  PD    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ as XMboffa
XMboffp bpm  pdb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ PMOS load gate off in power-down
XMboffo BASELINE PD VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42   $ starts the pin from VSS, 0.35 V up at 4 uA

* ----------------------------------------------------------------------------
* Baseline servo
* ----------------------------------------------------------------------------

Xservo VDD   VSS   PD   IB   OUT  BASELINE vr2 vcl FAST PRESET arosh_shaper_servo

.ends arosh_shaper_core

* ----------------------------------------------------------------------------
* Shaper with both loops closed
* ----------------------------------------------------------------------------

.subckt arosh_shaper VDD VSS PD IB IN PZ OUT FAST PRESET BASELINE
Xcore  VDD VSS PD IB IN PZ OUT FAST PRESET BASELINE o1 o1 OUT OUT arosh_shaper_core
.ends arosh_shaper
