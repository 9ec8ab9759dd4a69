* disc_window: armed window, lift, trim and overdrive delay of arosh_disc on arosh_bias
* ============================================================================
* disc_window.sp  Discriminator window, lift, trim and delay
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The comparator has its own supply source, so that its current is read alone.
Vdd      vdd    0      {vdd}
Vdisc    vdisc  0      {vdd}
Vpd      pd     0      0

Xbias    vdd 0 pd ib_csa ib_shp ib arosh_bias
Cwire_ib ib     0      20f

* reference diodes of the CSA and the shaper on the other two outputs
XLCSA    ib_csa ib_csa vdd    vdd  sky130_fd_pr__pfet_01v8     w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XLSHP    ib_shp ib_shp vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 as=3.5 ad=2.3 ps=23 pd=16.6

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* INP is the shaper baseline through 100 Ohm, with a step source in series
* for the delay runs. INN ramps at 50 mV/us through 1 kOhm: fire, reset,
* fire again on a ramp to 150 mV below INP, where SHIFT rises, and ramp up
* to the lifted trip, which is read only after SHIFT has settled. Against
* a 10 mV/us ramp each trip reads about 0.4 mV late, so the window reads
* 0.8 mV wide and the lift margin 0.8 mV narrow.
Vinp     inps   0      0.35
Vstep    inpx   inps   pwl(0 0 1 0)
Rinp     inpx   inp    100
Cwire_inp inp   0      30f
Vinn     inns   0      pwl(0 0.45 0.2u 0.45 4.2u 0.25 8.2u 0.45 13.2u 0.2 13.5u 0.2 18.5u 0.45)
Rinn     inns   inn    1k
Vshift   shift  0      pwl(0 0 13.3u 0 13.31u {vdd})

* ----------------------------------------------------------------------------
* Discriminator and its loads
* ----------------------------------------------------------------------------
Xdisc    vdisc 0 pd ib inp inn shift t0 t1 t2 t3 t4 out arosh_disc

* Trim word. Each bit hangs from VDD, so a source at zero drives its bit high.
Vt0      vdd    t0     pwl(0 {vdd} 1 {vdd})
Vt1      vdd    t1     pwl(0 {vdd} 1 {vdd})
Vt2      vdd    t2     pwl(0 {vdd} 1 {vdd})
Vt3      vdd    t3     pwl(0 {vdd} 1 {vdd})
Vt4      vdd    t4     pwl(0 {vdd} 1 {vdd})

* HIT gate, sequencer input buffer and an estimated 5 fF of routing
Xand     out vdd 0 0 vdd vdd hit sky130_fd_sc_hd__and2_1
Xbuf     out 0 0 vdd vdd disc sky130_fd_sc_hd__buf_2
Cwire_out out   0      5f

.control
save v(vdd) v(inp) v(inn) v(out) v(inpx) i(vdisc)

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
tran 5n 18.5u
let vin = v(inp) - v(inn)
meas tran up    find vin when v(out)=0.9 rise=1
meas tran lo    find vin when v(out)=0.9 fall=1
meas tran lo_sh find vin when v(out)=0.9 fall=1 from=13.4u
let upper_trip_mv  = up*1000
let window_mv      = (up - lo)*1000
let lift_mv        = (lo_sh - lo)*1000
let lift_margin_mv = lift_mv - window_mv + 6
print upper_trip_mv window_mv lift_mv lift_margin_mv

* ----------------------------------------------------------------------------
* Trim at plus 1, plus 15 and minus 15 LSB
* ----------------------------------------------------------------------------
* One run steps the trim word while the comparator is reset (INN high) and
* fires it three times, so the upper trip is read at each code.
let vsup = v(vdd)[0]
set supply = "$&vsup"
alter @vshift[pwl] = [ 0 0 1 0 ]
alter @vinn[pwl] = [ 0 0.45 0.2u 0.45 4.2u 0.25 8.2u 0.45 12.2u 0.25 16.2u 0.45 20.2u 0.25 ]
alter @vt0[pwl] = [ 0 0 8.2u 0 8.21u 0 ]
alter @vt1[pwl] = [ 0 $supply 8.2u $supply 8.21u 0 ]
alter @vt2[pwl] = [ 0 $supply 8.2u $supply 8.21u 0 ]
alter @vt3[pwl] = [ 0 $supply 8.2u $supply 8.21u 0 ]
alter @vt4[pwl] = [ 0 $supply 16.2u $supply 16.21u 0 ]
tran 5n 20.2u
let vin = v(inp) - v(inn)
meas tran up_p1  find vin when v(out)=0.9 rise=1
meas tran up_p15 find vin when v(out)=0.9 rise=2
meas tran up_m15 find vin when v(out)=0.9 rise=3
let trim_plus1_mv   = (up_p1 - tran1.up)*1000
let trim_plus15_mv  = (up_p15 - tran1.up)*1000
let trim_minus15_mv = (up_m15 - tran1.up)*1000
let trim_lsb_mv     = (trim_plus15_mv - trim_minus15_mv)/30
print trim_plus1_mv trim_plus15_mv trim_minus15_mv trim_lsb_mv

* ----------------------------------------------------------------------------
* Supply current and delay at 10 mV and 500 mV overdrive
* ----------------------------------------------------------------------------
* INN first resets the comparator, then rests so that INP sits 12 mV below
* the trip point, as in the armed channel, and the current is read there.
* INP then parks 20 mV below it, and the step carries it to the overdrive.
alter @vt0[pwl] = [ 0 $supply 1 $supply ]
alter @vt1[pwl] = [ 0 $supply 1 $supply ]
alter @vt2[pwl] = [ 0 $supply 1 $supply ]
alter @vt3[pwl] = [ 0 $supply 1 $supply ]
alter @vt4[pwl] = [ 0 $supply 1 $supply ]
let vrest = 0.35 - tran1.up + 0.012
let vpark = 0.35 - tran1.up + 0.02
alter @vinn[pwl] = [ 0 0.45 0.05u 0.45 0.06u $&vrest 0.3u $&vrest 0.31u $&vpark ]
alter @vstep[pwl] = [ 0 0 0.4u 0 0.4005u 0.03 ]
tran 20p 0.43u
meas tran idd   avg i(vdisc) from=0.2u to=0.3u
meas tran t10a  when v(inpx)=0.365 rise=1
meas tran t10b  when v(out)=0.9 rise=1
let supply_ua     = -idd*1e6
let delay_10mv_ns = (t10b - t10a)*1e9
print supply_ua delay_10mv_ns

alter @vstep[pwl] = [ 0 0 0.4u 0 0.4005u 0.52 ]
tran 20p 0.43u
meas tran t500a when v(inpx)=0.61 rise=1
meas tran t500b when v(out)=0.9 rise=1
let delay_500mv_ns      = (t500b - t500a)*1e9
let delay_difference_ns = tran3.delay_10mv_ns - delay_500mv_ns
print delay_500mv_ns delay_difference_ns
.endc
.end
