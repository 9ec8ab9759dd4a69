# wakeup_baseline, attempt 4

**Change.** A new slow servo with every internal node driven by microamps:
a degenerated PMOS pair on 0.25 uA a side (gm about 1.8 uS) integrating onto
50 pF at the second op-amp's reference, the degeneration shorted while FAST
is high, the integrator off the reference string, and PD precharging the
integrator.

**Figure.** Baseline error 1 us after FAST falls: -0.41 and -0.60 mV at tt,
+2.18 mV (IN from VDD) and -19 mV (IN from 0 V) at ss_cold, -2.2 mV at
ff_hot with a further drift of 2.8 mV. The shaper's output noise rose from
0.65 to 3.55 mV rms, because the reference string's noise no longer cancels
at SHO, so the change was not kept.

**Run.** Scratch decks of the wake-up bench at tt, ss_cold and ff_hot, and a
.noise run of bias and shaper at tt, schematic; not a signoff run.
