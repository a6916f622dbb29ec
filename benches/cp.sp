cp quick deck: pump current, UP/DN mismatch, UGB offset and VCP leakage at VM, code 32
* Plain deck for tools/ngrun (and planted faults). The full characterisation over VCP, codes,
* steps, forcing and phase is benches/cp_meas.py.
vdd vdd 0 {vdd}
iref vdd iref {10u*vdd/1.2}
iugb vdd iugb 10u
vvl vl 0 {0.25*vdd}
vvm vm 0 {0.5*vdd}
vvh vh 0 {0.75*vdd}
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
vs0 fs0 0 0
xcp vdd 0 up upb dn dnb iref iugb b5 b4 b3 b2 b1 b0 force fs1 fs0 vl vm vh vcp vhi vlo cp
.control
op
let leak = 1e9*i(vcp)
let off = 1e3*(v(xcp.dum)-v(vcp))
let pw = 1e6*v(vdd)*(-i(vdd)+20e-6)
echo cp_leak_vm_na = $&leak
echo cp_ugb_offset_vm_mv = $&off
echo cp_power_idle_uw = $&pw
echo cp_vhi_at_vm = $&v(vhi)
echo cp_vlo_at_vm = $&v(vlo)
alter vup dc=$&v(vdd)
alter vupb dc=0
op
let iu = 1e6*i(vcp)
echo cp_icp_up_ua_32 = $&iu
set iuv = $&iu
alter vup dc=0
alter vupb dc=$&v(vdd)
alter vdn dc=$&v(vdd)
alter vdnb dc=0
op
let idn = -1e6*i(vcp)
echo cp_icp_dn_ua_32 = $&idn
let mm = 200*($iuv - idn)/($iuv + idn)
echo cp_mismatch_vm_pct = $&mm
.endc
.end
