cp quick deck: UP/DN match over VL-0.1..VH+0.1, pump current, dummy-node offset and the bleed, code 32
* The pump with its bias block (taps and currents live); VCP is held by the bench's source. Used by
* the mismatch samples and planted faults. The full characterisation over codes, steps, forcing and
* phase is benches/cp_meas.py.
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_v2i iugb ib_ring iref vl vm vh bias
vcp vcp 0 {0.5*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vf force 0 0
vs1 fs1 0 0
vs0 fs0 0 {vdd}
xcp vdd 0 up upb dn dnb iref iugb b5 b4 b3 b2 b1 b0 force fs1 fs0 vl vm vh vcp vhi vlo cp
.nodeset v(xcp.dum)=0.6 v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71 v(xbias.g)=0.71 v(xbias.vpc)=0.62
.control
op
let vs = v(vdd)
let lo = 0.25*vs - 0.1
let hi = 0.75*vs + 0.1001
set vsv = $&vs
set lov = $&lo
set hiv = $&hi
let off = 1e3*(v(xcp.dum)-v(vcp))
let pw = -1e6*vs*i(vsup)
echo cp_ugb_offset_vm_mv = $&off
echo cp_power_idle_uw = $&pw
* dummy-node offset over the range, pump idle
dc vcp $lov $hiv 0.01
let offr = 1e3*vecmax(abs(v(xcp.dum)-v(vcp)))
echo cp_ugb_offset_mv = $&offr
let iidle = vcp#branch
let bleed = -1e6*iidle[length(iidle)/2]
echo cp_bleed_ua_32 = $&bleed
* UP on, then DN on, over the range; each against the idle sweep, so that the bleed's current
* (drawn in every state) is in neither
alter vup dc=$vsv
alter vupb dc=0
dc vcp $lov $hiv 0.01
let iu = vcp#branch - dc1.iidle
alter vup dc=0
alter vupb dc=$vsv
alter vdn dc=$vsv
alter vdnb dc=0
dc vcp $lov $hiv 0.01
let idn = dc1.iidle - vcp#branch
let mm = 200*(dc2.iu - idn)/(dc2.iu + idn)
let mmax = vecmax(abs(mm))
let mid = 1e6*dc2.iu[length(idn)/2]
let mlo = mm[0]
let mhi = mm[length(mm)-1]
echo cp_mismatch_max_pct = $&mmax
echo cp_mismatch_low_end_pct = $&mlo
echo cp_mismatch_high_end_pct = $&mhi
let bratio = dc1.bleed/mid
echo cp_icp_up_ua_32 = $&mid
echo cp_bleed_ratio = $&bratio
quit
.endc
.end
