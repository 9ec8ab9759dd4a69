* disc_lift: armed window and lift of arosh_disc for mismatch samples
* ============================================================================
* disc_lift.sp  Discriminator window and lift, short ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vpd      pd     0      0

Xbias    vdd 0 pd ib_csa ib_shp ib arosh_bias
Cwire_ib ib     0      20f

* reference diodes of the CSA and the shaper on the other two outputs
XLCSA    ib_csa ib_csa vdd    vdd  sky130_fd_pr__pfet_01v8     w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XLSHP    ib_shp ib_shp vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* INN ramps at 50 mV/us between 80 mV below and 80 mV above INP: fire,
* reset, then fire again on a ramp to 150 mV below, where SHIFT rises, and
* ramp up to the lifted trip. The lifted trip is read only after SHIFT has
* settled, so a lift beyond the ramp fails instead of reading short. Each
* trip reads about 0.4 mV late against a 10 mV/us ramp, so the window reads
* 0.8 mV wide and the lift margin 0.8 mV narrow, which errs on the safe side.
Vinp     inps   0      0.35
Rinp     inps   inp    100
Cwire_inp inp   0      30f
Vinn     inns   0      pwl(0 0.43 0.2u 0.43 3.4u 0.27 6.6u 0.43 11.2u 0.2 11.5u 0.2 16.1u 0.43)
Rinn     inns   inn    1k
Vshift   shift  0      pwl(0 0 11.3u 0 11.31u {vdd})

* ----------------------------------------------------------------------------
* Discriminator and its loads
* ----------------------------------------------------------------------------
Xdisc    vdd 0 pd ib inp inn shift 0 0 0 0 0 out arosh_disc
Xand     out vdd 0 0 vdd vdd hit sky130_fd_sc_hd__and2_1
Xbuf     out 0 0 vdd vdd disc sky130_fd_sc_hd__buf_2
Cwire_out out   0      5f

.control
save v(inp) v(inn) v(out)
tran 5n 16.1u
let vin = v(inp) - v(inn)
meas tran up    find vin when v(out)=0.9 rise=1
meas tran lo    find vin when v(out)=0.9 fall=1
meas tran lo_sh find vin when v(out)=0.9 fall=1 from=11.4u
let upper_trip_mv  = up*1000
let window_mv      = (up - lo)*1000
let lift_mv        = (lo_sh - lo)*1000
let lift_margin_mv = lift_mv - window_mv + 6
print upper_trip_mv window_mv lift_mv lift_margin_mv
.endc
.end
