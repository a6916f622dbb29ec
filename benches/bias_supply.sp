bias supply bench: EN tied to VDD, VDD ramps from 0 V in 1 us, then a 30 mV supply step
* Every node starts at 0 V (uic) and the supply itself rises, so the start-up leg must bring
* the beta multiplier and the R_ref loop up with no EN edge to help. At 4 us VDD steps up by
* 30 mV in 1 ns: the R_ref loop's ringing shows its phase margin, and IREF_CP must settle to
* the new vdd/(10.8 R_u) within 1 %.

.param vstep = 0.03
VDD vdd 0 pwl(0 0 1u {vdd} 4u {vdd} 4.001u {vdd+vstep})
XB vdd 0 vdd iv2i iugb iring icp vl vm vh bias
Vv2i iv2i dv2i 0
Vugb iugb dugb 0
Vring iring dring 0
Vicp icp dicp 0
XDv2i dv2i dv2i 0 0 sg13_lv_nmos w=2u l=1u
XDugb dugb dugb 0 0 sg13_lv_nmos w=2u l=1u
XDring dring dring 0 0 sg13_lv_nmos w=2u l=1u
XDicp dicp dicp 0 0 sg13_lv_nmos w=2u l=1u

.option method=trap
.control
set noaskquit
tran 1n 6u uic
let ai = i(Vicp)
let av = i(Vv2i)
meas tran icp_a avg ai from=3.8u to=4u
meas tran icp_b avg ai from=5.8u to=6u
meas tran v2i_a avg av from=3.8u to=4u
meas tran vdd_a avg v(vdd) from=3.8u to=4u
meas tran vdd_b avg v(vdd) from=5.8u to=6u
* start-up: last time before 4 us that IREF_CP was more than 1 % from its settled value,
* counted from the end of the supply ramp (1 us)
let pre = (time lt 4u)
let late_a = (abs(ai / icp_a - 1) gt 0.01) * pre * time
let t_up = vecmax(late_a)
let ramp_startup = (t_up - 1u) * 1e6
* supply step: overshoot and settling to 1 % of the new value
let post = (time gt 4u)
let dev_b = (ai / icp_b - 1) * post
let ovs = vecmax(abs(dev_b)) * 100
let late_b = (abs(dev_b) gt 0.01) * post * time
let t_b = vecmax(late_b)
let settle_ns = (t_b - 4u) * 1e9
let settle_ns = (t_b gt 4u) * settle_ns
let ratio_pct = ((icp_b / vdd_b) / (icp_a / vdd_a) - 1) * 100
let iref_ua = icp_a * 1e6
let v2i_ua = v2i_a * 1e6
echo "bias_ramp_startup_us = $&ramp_startup"
echo "iref_cp_ua = $&iref_ua"
echo "ib_v2i_ua = $&v2i_ua"
echo "vdd_step_peak_dev_pct = $&ovs"
echo "vdd_step_settle_ns = $&settle_ns"
echo "iref_per_vdd_step_pct = $&ratio_pct"
.endc
.end
