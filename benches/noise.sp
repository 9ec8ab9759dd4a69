noise: output noise of the chain and a 1 fC pulse for the ENC
* ============================================================================
* noise.sp  Chain noise at 30 pF, estimate from .noise
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

Vdd   vdd 0 {vdd}
Vlow  low 0 0
Vthr  thr 0 1.2

* The detector's 10 Ohm is noiseless here, so the ENC is the channel's own.
* Ipulse is both the noise input and the 1 fC injection.
xdetector anode in arosh_detector
Ipulse anode 0 dc 0 ac 1 pulse(0 0.5u 100n 0.2n 0.2n 1.8n 1)

xch vdd 0 low in thr baseline low low low low low low low low low disc hit arosh_channel

.control
set sqrnoise
noise v(xch.sho) Ipulse dec 20 1k 1G 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt all

save v(xch.sho)
tran 0.05n 400n
let sho = v(xch.sho)
wrdata noise_pulse.txt sho
echo "charge_fc = 1" > noise_setup.txt
echo "inject_ns = 100" >> noise_setup.txt
.endc
.end
