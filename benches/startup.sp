Bias start-up from power-down release and from a supply ramp
* ============================================================================
* startup.sp  Bias start-up with its real loads
* ============================================================================

.include cells/arosh_shaper.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* supply steady for case 1, ramped from 0 over 10 us for case 2
VDD  vdd  0 dc {vdd} pwl(0 {vdd})
* PD falls at 2 us with a 1 ns edge through 1 kOhm
VPDS pds  0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0)
RPD  pds  pd 1k
VFS  fasts 0 0
RFS  fasts fast 1k

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
* bias supply through its own meter
VMBIAS vdd vbias 0
XBIAS vbias 0 pd ib_csa ib_shp ib_disc arosh_bias

* meters in series with each IB pin
VMCSA  ib_csa_l  ib_csa  0
VMSHP  ib_shp_l  ib_shp  0
VMDISC ib_disc_l ib_disc 0

XCSA vdd 0 pd ib_csa_l in out fast pz arosh_csa
RDET in  det 10
CDET det 0   30p
XSHP vdd 0 pd ib_shp_l out pz sho fast fast baseline arosh_shaper
XDSC vdd 0 pd ib_disc_l sho thr 0 0 0 0 0 0 disc arosh_disc
VTHR thr 0 0.6
Cwire_sho  sho  0 30f
Cwire_disc disc 0 10f

.control
save vdd vmbias#branch vmcsa#branch vmshp#branch vmdisc#branch

* case 1, PD released at 2 us
tran 2n 6u
let vnom = v(vdd)[0]
set vnom_s = "$&vnom"
let ic = vmcsa#branch
let is = vmshp#branch
let id = vmdisc#branch
let errc = abs(ic/ic[length(ic)-1] - 1)
let errs = abs(is/is[length(is)-1] - 1)
let errd = abs(id/id[length(id)-1] - 1)
let err = errc
let err = err + (errs - err)*(errs gt err)
let err = err + (errd - err)*(errd gt err)
let final_min = abs(ic[length(ic)-1])
let final_min = final_min + (abs(is[length(is)-1]) - final_min)*(abs(is[length(is)-1]) lt final_min)
let final_min = final_min + (abs(id[length(id)-1]) - final_min)*(abs(id[length(id)-1]) lt final_min)
meas tran settle_pd when err=0.05 fall=last
meas tran pd_amp avg vmbias#branch from=0.5u to=1.9u
let pd_current_ua = pd_amp*1e6
* a start that ends below half the nominal 10 uA is no start
if final_min gt 5e-6
  let start_ns = (settle_pd - 2u)*1e9
  print start_ns
end
print pd_current_ua

* case 2, supply ramp over 10 us with PD low
alter vpds dc = 0
alter @vpds[pwl] = [ 0 0 1 0 ]
alter vdd dc = 0
alter @vdd[pwl] = [ 0 0 10u $vnom_s ]
tran 2n 20u
let ic = vmcsa#branch
let is = vmshp#branch
let id = vmdisc#branch
let errc = abs(ic/ic[length(ic)-1] - 1)
let errs = abs(is/is[length(is)-1] - 1)
let errd = abs(id/id[length(id)-1] - 1)
let err = errc
let err = err + (errs - err)*(errs gt err)
let err = err + (errd - err)*(errd gt err)
let final_min = abs(ic[length(ic)-1])
let final_min = final_min + (abs(is[length(is)-1]) - final_min)*(abs(is[length(is)-1]) lt final_min)
let final_min = final_min + (abs(id[length(id)-1]) - final_min)*(abs(id[length(id)-1]) lt final_min)
let v95 = 0.95*$vnom_s
meas tran ramp95 when v(vdd)=v95 rise=1
meas tran settle_ramp when err=0.05 fall=last
if final_min gt 5e-6
  let start_ns = (settle_ramp - ramp95)*1e9
  print start_ns
end
.endc
.end
