disc_offset: threshold spread at SHO for a fixed THR, mismatch in bias, shaper and comparator
* ============================================================================
* disc_offset.sp  Threshold offset at the shaper output before trim
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.options noinit

* THR is set against the channel's BASELINE pin, so the threshold above the
* shaper's own baseline spreads with the comparator offset, the servo's
* offset and the pin buffer's offset. INP is the transistor shaper, fed by
* the transistor bias.

Vdd   vdd 0 {vdd}
Vlow  low 0 0

* THR ramps down through the upper trip point at 30 mV/us, about the
* BASELINE pin that the threshold DAC takes as its reference
Vramp ramp 0 pwl(0 0.1 0.2u 0.1 0.3u 0.02 3.3u -0.07)
Bthr  thr_source 0 v = v(baseline) + v(ramp)
Rthr  thr_source thr 1k
Cload_baseline baseline 0 5p

xdetector anode in arosh_detector
xch vdd 0 low in thr baseline low low low low low low low low low disc hit arosh_channel

.control
save v(thr) v(xch.disc_raw) v(xch.sho) v(baseline)
tran 2n 3.3u
meas tran sho_rest avg v(xch.sho) from=0.1u to=0.3u
meas tran pin_rest avg v(baseline) from=0.1u to=0.3u
meas tran fire_time when v(xch.disc_raw)=0.9 rise=1
meas tran thr_fire find v(thr) at=$&fire_time
meas tran ref_fire find v(baseline) at=$&fire_time

* Upper trip point above this channel's baseline with THR at the reference
let trip_mv = 1000 * (ref_fire - thr_fire)
let baseline_mv = 1000 * sho_rest
echo "baseline_mv = $&baseline_mv"
echo "trip_mv = $&trip_mv"
* Its two parts: the shaper's baseline against the BASELINE pin (the
* servo's offset), and the upper trip point above the shaper's baseline
* (the comparator's); trip_mv = trip_sho_mv - pin_offset_mv
let pin_offset_mv = 1000 * (sho_rest - pin_rest)
let trip_sho_mv = trip_mv + pin_offset_mv
echo "pin_offset_mv = $&pin_offset_mv"
echo "trip_sho_mv = $&trip_sho_mv"
.endc
.end
