oppoint: operating point of every device of the channel at rest
* ============================================================================
* oppoint.sp  Channel operating point for the saturation table
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

Vdd   vdd 0 {vdd}
Vlow  low 0 0
Vthr  thr 0 0.6

xdetector anode in arosh_detector
xch vdd 0 low in thr baseline low low low low low low low low low disc hit arosh_channel
Cload_baseline baseline 0 5p

.control
op
set width=400
show m : vgs vds vdsat vth id gm
.endc
.end
