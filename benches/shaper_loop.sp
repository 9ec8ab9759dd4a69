shaper_loop: shaper op-amp loop gains by two-injection method
* ============================================================================
* shaper_loop.sp  Loop gain of both shaper op-amps
* ============================================================================

* Each loop is broken between the op-amp output pin and its feedback and
* load network. Voltage and current injections run on separate copies of
* the shaper in one AC analysis, so each copy stays a linear circuit of its
* own. The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2).

.include cells/arosh_shaper.spice

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vpd    pd    0     0
Vcso   cso   0     1.3
Vfast  fast  0     0

* Ideal 10 uA sinks of high output impedance stand in for IB_SHP of
* arosh_bias, one for each copy, until the bias cell is placed here.
Iv1    ibv1  0     10u
Ii1    ibi1  0     10u
Iv2    ibv2  0     10u
Ii2    ibi2  0     10u

* ----------------------------------------------------------------------------
* Stage 1 loop
* ----------------------------------------------------------------------------

* voltage injection
Rcv1   cso   inv1  200              $ CSA output impedance
Xv1    vdd 0 pd ibv1 inv1 pzv1 outv1 fast fast blv1 av1 fv1 outv1 outv1 arosh_shaper_core
Vinjv1 fv1   av1   dc 0 ac 1
Clv1   outv1 0     1p               $ next-stage input
Cdv1   outv1 0     0.3p             $ discriminator PMOS gate

* current injection
Rci1   cso   ini1  200
Xi1    vdd 0 pd ibi1 ini1 pzi1 outi1 fast fast bli1 ai1 fi1 outi1 outi1 arosh_shaper_core
Vinji1 fi1   ai1   dc 0 ac 0
Iinji1 0     ai1   dc 0 ac 1
Cli1   outi1 0     1p
Cdi1   outi1 0     0.3p

* ----------------------------------------------------------------------------
* Stage 2 loop
* ----------------------------------------------------------------------------

* voltage injection
Rcv2   cso   inv2  200
Xv2    vdd 0 pd ibv2 inv2 pzv2 outv2 fast fast blv2 o1v2 o1v2 av2 outv2 arosh_shaper_core
Vinjv2 outv2 av2   dc 0 ac 1
Clv2   outv2 0     1p
Cdv2   outv2 0     0.3p

* current injection
Rci2   cso   ini2  200
Xi2    vdd 0 pd ibi2 ini2 pzi2 outi2 fast fast bli2 o1i2 o1i2 ai2 outi2 arosh_shaper_core
Vinji2 outi2 ai2   dc 0 ac 0
Iinji2 0     ai2   dc 0 ac 1
Cli2   outi2 0     1p
Cdi2   outi2 0     0.3p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save v(av1) v(fv1) i(Vinji1) v(av2) v(outv2) i(Vinji2)
ac dec 50 10 2G

* Tv = -v(amp)/v(network), Ti = current into the amplifier over current into the network
let tv1 = -v(av1)/v(fv1)
let ti1 = (1 + i(Vinji1))/(-i(Vinji1))
let t1  = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -v(av2)/v(outv2)
let ti2 = (1 + i(Vinji2))/(-i(Vinji2))
let t2  = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)

meas ac fc1 when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1

* a loop with no unity-gain crossing prints no margin
if ph1 > -1e9
  let pm1 = 180 + ph1
  echo "phase_margin_deg = $&pm1"
end
if ph2 > -1e9
  let pm2 = 180 + ph2
  echo "phase_margin_deg = $&pm2"
end

* loop unity-gain frequency of each stage
if fc1 > 0
  let gbw1 = fc1/1e6
  echo "gbw_stage1_mhz = $&gbw1"
end
if fc2 > 0
  let gbw2 = fc2/1e6
  echo "gbw_stage2_mhz = $&gbw2"
end
.endc

.end
