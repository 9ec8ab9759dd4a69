CSA loop gain by two injections with the shaper as load
* ============================================================================
* csa_loop.sp  CSA loop gain, phase margin and step response
* ============================================================================

.include cells/arosh_shaper.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDD  vdd   0     {vdd}
VPDS pds   0     0
RPD  pds   pd    1k
VFS  fasts 0     0
RFS  fasts fast  1k

* ----------------------------------------------------------------------------
* Bias, amplifier and shaper
* ----------------------------------------------------------------------------
XBIAS vdd 0 pd ib_csa ib_shp ib_disc arosh_bias
* discriminator input stands in as its PMOS reference diode
XLDISC ib_disc ib_disc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

XCSA vdd 0 pd ib_csa in out fast fb pz arosh_csa_core

* Signoff loads a cell file only for an instance of the cell itself, so one
* arosh_csa sits here powered down with its pins grounded.
XCSA_IDLE vdd 0 vdd idle_ib 0 0 0 idle_pz arosh_csa

* detector, 30 pF with 10 Ohm in series, and a 2 ns charge pulse
RDET  in   det   10
CDET  det  0     30p
IQ    det  0     dc 0 pulse(0 {10e-15/2e-9} 100n 0.2n 0.2n 1.8n 1)

* shaper with the discriminator and its wiring as a 1.3 pF load
Cwire_cso out 0  30f
XSHP  vdd 0 pd ib_shp out pz sho fast fast baseline arosh_shaper
CSHO  sho  0     1.3p

* ----------------------------------------------------------------------------
* Injection between the amplifier output and the feedback node
* ----------------------------------------------------------------------------
VINJ fb  out dc 0 ac 0
IINJ 0   fb  dc 0 ac 0

.control
save out fb in vdd vinj#branch

* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2). The unwrapped phase can
* start a turn away, so margins are folded into -180 to 180 degrees.
define loopgain(tv, ti) (tv*ti - 1)/(tv + ti + 2)

op
let vdd_op = v(vdd)
set fast_high = "$&vdd_op"

* 10 fC step at the amplifier output, FAST open. The settled level is
* taken 25 ns after the pulse, where the ringing has ended and the reset,
* whose current builds up over about 100 ns, has taken under 1 %.
tran 0.05n 300n
meas tran out_rest   find v(out) at=99n
meas tran out_settle find v(out) at=125n
meas tran out_peak   max  v(out) from=100n to=200n
let step_10 = out_rest + 0.1*(out_settle - out_rest)
let step_90 = out_rest + 0.9*(out_settle - out_rest)
meas tran t10 when v(out)=step_10 rise=1
meas tran t90 when v(out)=step_90 rise=1
let csa_rise_ns = (t90 - t10)*1e9
let csa_overshoot_pct = 100*(out_peak - out_settle)/(out_settle - out_rest)
let csa_step_mv_per_fc = (out_settle - out_rest)*1e3/10
print csa_rise_ns csa_overshoot_pct csa_step_mv_per_fc

* FAST open
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 100 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 10g
let tv = -ac1.v(out)/ac1.v(fb)
let ti = ac2.vinj#branch/(1 - ac2.vinj#branch)
let t  = loopgain(tv, ti)
let tdb = db(t)
let tph = 180/pi*cph(t)
let amp = db(ac1.v(out)/ac1.v(in))
meas ac unity_hz when tdb=0 fall=1
meas ac phase_at find tph when tdb=0 fall=1
meas ac gain_at find amp at=100
let margin_raw = 180 + phase_at
let phase_margin_deg = margin_raw - 360*floor((margin_raw + 180)/360)
let unity_gain_mhz = unity_hz/1e6
let open_loop_gain_db = gain_at
print phase_margin_deg unity_gain_mhz open_loop_gain_db

* FAST closed
alter vfs dc = $fast_high
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 100 10g
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100 10g
let tvf = -ac3.v(out)/ac3.v(fb)
let tif = ac4.vinj#branch/(1 - ac4.vinj#branch)
let tf  = loopgain(tvf, tif)
let tfdb = db(tf)
let tfph = 180/pi*cph(tf)
meas ac unity_fast_hz when tfdb=0 fall=1
meas ac phase_fast_at find tfph when tfdb=0 fall=1
let margin_fast_raw = 180 + phase_fast_at
let phase_margin_fast_deg = margin_fast_raw - 360*floor((margin_fast_raw + 180)/360)
print phase_margin_fast_deg
.endc
.end
