* disc_window: armed hysteresis, lift and overdrive delay of arosh_disc
* ============================================================================
* disc_window.sp  Discriminator window, lift and delay
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vpd      pd     0      0

* High-impedance 10 uA sink standing in for the IB_DISC output of arosh_bias
Iib      ib     0      10u

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* INP is the shaper baseline through 100 Ohm, with a step source in series
* for the delay runs. INN ramps slowly through 1 kOhm: reset, fire, reset,
* fire again, then SHIFT rises and INN ramps back up for the lifted trip.
Vinp     inps   0      0.35
Vstep    inpx   inps   pulse(0 0 1u 0.5n 0.5n 1u 10u)
Rinp     inpx   inp    100
Vinn     inns   0      pwl(0 0.45 1u 0.45 11u 0.25 21u 0.45 22u 0.45 32u 0.25 34u 0.25 44u 0.45)
Rinn     inns   inn    1k
Vshift   shift  0      pwl(0 0 32.5u 0 32.51u {vdd})

* ----------------------------------------------------------------------------
* Discriminator and its loads
* ----------------------------------------------------------------------------
Xdisc    vdd 0 pd ib inp inn shift t0 t1 t2 t3 t4 out arosh_disc

* Trim word, zero except in the trim runs. Each bit hangs from VDD, so
* setting its source to zero drives the bit high.
Vt0      vdd    t0     {vdd}
Vt1      vdd    t1     {vdd}
Vt2      vdd    t2     {vdd}
Vt3      vdd    t3     {vdd}
Vt4      vdd    t4     {vdd}

* HIT gate, sequencer input buffer and an estimated 5 fF of routing
Xand     out vdd 0 0 vdd vdd hit sky130_fd_sc_hd__and2_1
Xbuf     out 0 0 vdd vdd disc sky130_fd_sc_hd__buf_2
Cwire_out out   0      5f

.control
save v(inp) v(inn) v(out) v(inpx) i(vdd)

* ----------------------------------------------------------------------------
* Trip points from the slow ramp
* ----------------------------------------------------------------------------
tran 10n 44u
let vin = v(inp) - v(inn)
meas tran up    find vin when v(out)=0.9 rise=1
meas tran lo    find vin when v(out)=0.9 fall=1
meas tran lo_sh find vin when v(out)=0.9 fall=2
let upper_trip_mv  = up*1000
let window_mv      = (up - lo)*1000
let lift_mv        = (lo_sh - lo)*1000
let lift_margin_mv = lift_mv - window_mv + 6
print upper_trip_mv window_mv lift_mv lift_margin_mv

* ----------------------------------------------------------------------------
* Delay at 10 mV and 500 mV overdrive
* ----------------------------------------------------------------------------
* INN is first held high to reset the comparator, then parked so that INP
* sits 20 mV below the upper trip point. The step then carries INP to the
* overdrive above it. Without a trip point the delay runs are skipped.
let vpark = 0.35 - up + 0.02
alter @vinn[pwl] = [ 0 0.45 1e-7 0.45 1.5e-7 $&vpark 1 $&vpark ]
alter @vshift[pwl] = [ 0 0 1 0 ]

alter @vstep[pulse] = [ 0 0.03 0.4u 0.5n 0.5n 1u 10u ]
tran 20p 0.43u 0.3u
meas tran idd   avg i(vdd) from=0.3u to=0.39u
meas tran t10a  when v(inpx)=0.365 rise=1
meas tran t10b  when v(out)=0.9 rise=1
let supply_ua     = -idd*1e6
let delay_10mv_ns = (t10b - t10a)*1e9
print supply_ua delay_10mv_ns

alter @vstep[pulse] = [ 0 0.52 0.4u 0.5n 0.5n 1u 10u ]
tran 20p 0.43u 0.3u
meas tran t500a when v(inpx)=0.61 rise=1
meas tran t500b when v(out)=0.9 rise=1
let delay_500mv_ns      = (t500b - t500a)*1e9
let delay_difference_ns = tran2.delay_10mv_ns - delay_500mv_ns
print delay_500mv_ns delay_difference_ns

* ----------------------------------------------------------------------------
* Trim at plus and minus 15 LSB
* ----------------------------------------------------------------------------
* The first fall of INN in the ramp above, with the trim word at full scale
alter @vstep[pulse] = [ 0 0 1u 0.5n 0.5n 1u 10u ]
alter @vinn[pwl] = [ 0 0.45 1e-6 0.45 1.1e-5 0.25 ]
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
tran 10n 11u
let vin = v(inp) - v(inn)
meas tran up_plus find vin when v(out)=0.9 rise=1
alter @vt4[dc] = 0
tran 10n 11u
let vin = v(inp) - v(inn)
meas tran up_minus find vin when v(out)=0.9 rise=1
let trim_plus15_mv  = (tran4.up_plus - tran1.up)*1000
let trim_minus15_mv = (up_minus - tran1.up)*1000
print trim_plus15_mv trim_minus15_mv
.endc
.end
