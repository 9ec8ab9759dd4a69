gain: charge gain, peaking time and swing from 5 to 115 fC
* ============================================================================
* gain.sp  Charge gain of the chain with the comparator as load
* ============================================================================

.include cells/arosh_shaper.spice
.include cells/arosh_channel.spice
.include benches/detector.spice

.options noinit
.param charge=10

Vdd   vdd 0 {vdd}
Vlow  low 0 0
Vthr  thr 0 1.2

xdetector anode in arosh_detector
xq anode arosh_charge charge_fc={charge} arrival_ns=100

* FAST, SHIFT and GATE held low, THR above every pulse
xch vdd 0 low in thr baseline low low low low low low low low low disc hit arosh_channel

.control
save v(xch.sho) v(xch.cso) v(xch.xshaper.o1)
op
let baseline = v(xch.sho)
let cso_rest = v(xch.cso)
set baseline = "$&baseline"
set cso_rest = "$&cso_rest"
echo "baseline_v = $baseline"

* Pulse shapes for the datasheet
set wr_singlescale
set wr_vecnames

foreach q 1 5 10 20 50 100 115
  alterparam charge = $q
  reset
  tran 0.1n 400n
  meas tran peak max v(xch.sho) from=100n to=400n
  meas tran peak_time max_at v(xch.sho) from=100n to=400n
  meas tran stage1_min min v(xch.xshaper.o1) from=100n to=400n
  * CSO 8 ns after the pulse, where the reset's 0.3 to 0.6 us decay has
  * taken 2 to 3 % of the step
  meas tran cso_peak find v(xch.cso) at=110n
  wrdata gain_wave_{$q}.txt v(xch.sho)
  let peak_mv = (peak - $baseline) * 1000
  set peak$q = "$&peak_mv"
  if $q = 10
    let peaking_time_ns = (peak_time - 100e-9) * 1e9
    let cf_effective_pf = 10e-3 / (cso_peak - $cso_rest)
    echo "peaking_time_ns = $&peaking_time_ns"
    echo "cf_effective_pf = $&cf_effective_pf"
  end
  if $q >= 100
    echo "stage1_min_v_$q = $&stage1_min"
  end
  echo "peak_mv_$q = $&peak_mv"
end

* Least-squares slope over 5 to 50 fC
compose x values 5 10 20 50
compose y values $peak5 $peak10 $peak20 $peak50
compose charges values 5 10 20 50 100 115
compose peaks values $peak5 $peak10 $peak20 $peak50 $peak100 $peak115
let gain_mv_per_fc = (mean(x * y) - mean(x) * mean(y)) / (mean(x * x) - mean(x) * mean(x))
echo "gain_mv_per_fc = $&gain_mv_per_fc"
let nonlinearity_pct = 100 * vecmax(abs(peaks - gain_mv_per_fc * charges)) / (gain_mv_per_fc * 100)
echo "nonlinearity_115fc_pct = $&nonlinearity_pct"
.endc
.end
