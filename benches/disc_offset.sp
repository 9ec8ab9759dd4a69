disc_offset: threshold spread at SHO for a fixed THR, mismatch in bias, shaper and comparator
* ============================================================================
* disc_offset.sp  Threshold offset at the shaper output before trim
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.options noinit

* THR is one bench voltage for every channel, so the threshold above a
* channel's own baseline spreads with the comparator offset and with the
* shaper baseline. INP is the transistor shaper, fed by the transistor bias.

Vdd   vdd 0 {vdd}
Vlow  low 0 0

* THR ramps down through the upper trip point at 30 mV/us
Vthr  thr_source 0 pwl(0 0.45 0.2u 0.45 0.3u 0.37 3.3u 0.28)
Rthr  thr_source thr 1k

xdetector anode in arosh_detector
xch vdd 0 low in thr low low low low low low low low disc hit arosh_channel

.control
save v(thr) v(xch.disc_raw) v(xch.sho)
tran 2n 3.3u
meas tran baseline avg v(xch.sho) from=0.1u to=0.3u
meas tran thr_fire find v(thr) when v(xch.disc_raw)=0.9 rise=1

* Upper trip point above this channel's baseline with THR at 0.35 V
let trip_mv = 1000 * (0.35 - thr_fire)
let baseline_mv = 1000 * baseline
echo "baseline_mv = $&baseline_mv"
echo "trip_mv = $&trip_mv"
.endc
.end
