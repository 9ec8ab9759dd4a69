* ============================================================================
* detector.spice  Gas detector and its charge pulses
* ============================================================================

* arosh_charge draws its charge out of the anode as a 2 ns current pulse, which
* is negative charge (collected electrons) arriving on IN.
.subckt arosh_detector ANODE OUT
Cdetector ANODE 0   30p
Rseries   ANODE OUT 10  noisy=0
.ends arosh_detector

.subckt arosh_charge ANODE params: charge_fc=1 arrival_ns=100
Ipulse ANODE 0 pulse(0 {charge_fc*1e-15/2e-9} {arrival_ns*1e-9} 0.2n 0.2n 1.8n 1)
.ends arosh_charge
