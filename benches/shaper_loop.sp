shaper_loop: shaper op-amp loop gains in the armed channel by two injections
* ============================================================================
* shaper_loop.sp  Loop gain of both shaper op-amps in the channel
* ============================================================================

.include cells/arosh_shaper.spice
.include benches/detector.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vzero   zero    0       0
Vhigh   high    0       {vdd}
Rpd     zero    pd      1k
Rfcsa   zero    fcsa    1k
Rfshp   zero    fshp    1k
Rshift  zero    shift   1k
Rgate   high    gate    1k

* THR at the 12 mV threshold. The armed upper trip point lies about 18.9 mV
* over THR at tt, so THR sits 6.9 mV under BASELINE.
Bthr    thr_source 0 v = v(baseline) - 6.9m
Rthr    thr_source thr 1k
Cbl     baseline 0 10p

* ----------------------------------------------------------------------------
* Channel, with both shaper loops open for injection
* ----------------------------------------------------------------------------

xdetector anode in arosh_detector

xbias   vdd 0 pd ib_csa ib_shp ib_disc                      arosh_bias
xcsa    vdd 0 pd ib_csa in cso fast_csa pz                  arosh_csa
xshaper vdd 0 pd ib_shp cso pz sho fast_shaper fast_csa baseline
+       a1 f1 a2 sho                                        arosh_shaper_core
xdisc   vdd 0 pd ib_disc sho thr shift_int
+       zero zero zero zero zero disc_raw                   arosh_disc

xbuf_fast_csa    fcsa    0 0 vdd vdd fast_csa    sky130_fd_sc_hd__buf_2
xbuf_fast_shaper fshp    0 0 vdd vdd fast_shaper sky130_fd_sc_hd__buf_2
xbuf_shift       shift   0 0 vdd vdd shift_int   sky130_fd_sc_hd__buf_2
xbuf_gate        gate    0 0 vdd vdd gate_int    sky130_fd_sc_hd__buf_2

xlatch_gate gate_int disc_raw 0 0 vdd vdd gate_held         sky130_fd_sc_hd__dlxtn_1
xand_hit    disc_raw gate_held gate_int 0 0 vdd vdd hit_int sky130_fd_sc_hd__and3_1
xbuf_hit    hit_int  0 0 vdd vdd hit                        sky130_fd_sc_hd__buf_4
xbuf_disc   disc_raw 0 0 vdd vdd disc                       sky130_fd_sc_hd__buf_2
Chit    hit     0       20f

* estimated wire loads, as in the channel
Cwire_cso      cso      0 30f
Cwire_pz       pz       0 10f
Cwire_sho      sho      0 30f
Cwire_disc_raw disc_raw 0 10f
Cwire_ib_csa   ib_csa   0 20f
Cwire_ib_shp   ib_shp   0 20f
Cwire_ib_disc  ib_disc  0 20f

* ----------------------------------------------------------------------------
* Injections between each op-amp output and its feedback and load network
* ----------------------------------------------------------------------------

Vinj1   f1      a1      dc 0 ac 0
Iinj1   0       f1      dc 0 ac 0
Vinj2   sho     a2      dc 0 ac 0
Iinj2   0       sho     dc 0 ac 0

.control
save a1 f1 a2 sho vinj1#branch vinj2#branch

* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), from a voltage and a current
* injection at the same break. Margins are folded into -180 to 180 degrees,
* because the unwrapped phase can start a turn away.
define loopgain(tv, ti) (tv*ti - 1)/(tv + ti + 2)

op

* op-amp 1
alter vinj1 acmag = 1
ac dec 40 1k 5g
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 1k 5g
alter iinj1 acmag = 0

* op-amp 2
alter vinj2 acmag = 1
ac dec 40 1k 5g
alter vinj2 acmag = 0
alter iinj2 acmag = 1
ac dec 40 1k 5g

let t1   = loopgain(-ac1.v(a1)/ac1.v(f1), ac2.vinj1#branch/(1 - ac2.vinj1#branch))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t2   = loopgain(-ac3.v(a2)/ac3.v(sho), ac4.vinj2#branch/(1 - ac4.vinj2#branch))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
meas ac f180_1 when t1ph=-180 cross=1
meas ac gm1 find t1db at=f180_1
meas ac f180_2 when t2ph=-180 cross=1
meas ac gm2 find t2db at=f180_2

let margin1 = 180 + ph1
let margin2 = 180 + ph2
let phase_margin_deg   = margin1 - 360*floor((margin1 + 180)/360)
let phase_margin_2_deg = margin2 - 360*floor((margin2 + 180)/360)
let gbw_stage1_mhz = fc1/1e6
let gbw_stage2_mhz = fc2/1e6
let gain_margin_1_db = -gm1
let gain_margin_2_db = -gm2
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_deg = $&phase_margin_2_deg"
echo "gbw_stage1_mhz = $&gbw_stage1_mhz"
echo "gbw_stage2_mhz = $&gbw_stage2_mhz"
echo "gain_margin_stage1_db = $&gain_margin_1_db"
echo "gain_margin_stage2_db = $&gain_margin_2_db"
.endc
.end
