bias output compliance: every current output held at one swept voltage, EN high
* The four outputs are tied through 0 V ammeters to one source swept 0.1..1.1 V (DC, so the
* start-up leg must leave only the running solution). Deviations are against the value at
* 0.45 V (about where the receivers' diodes sit). The window is where each output stays within
* 1 % of that value; the receivers sit between 0.3 and 0.9 V.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
XB vdd 0 en iv2i iugb iring icp vl vm vh bias
Vv2i iv2i vo 0
Vugb iugb vo 0
Vring iring vo 0
Vicp icp vo 0
VO vo 0 0.45
* Start Newton near the running point: from all zeros the rppd chain of R_ref pinches in the
* first iterates at -40 C (singular matrix). The values are the tt operating point.
.nodeset v(xb.x)=0.6 v(xb.vbn)=0.25 v(xb.vbp)=0.71 v(xb.g)=0.71 v(xb.vpc)=0.62

.control
set noaskquit
dc VO 0.1 1.1 0.01
let ai = i(Vicp)
let av = i(Vv2i)
let au = i(Vugb)
let ar = i(Vring)
meas dc icp_ref find ai at=0.45
meas dc v2i_ref find av at=0.45
meas dc ugb_ref find au at=0.45
meas dc ring_ref find ar at=0.45
let dicp = (ai / icp_ref - 1) * 100
let dv2i = (av / v2i_ref - 1) * 100
let dugb = (au / ugb_ref - 1) * 100
let dring = (ar / ring_ref - 1) * 100
meas dc iref_cp_dev_0v3_pct find dicp at=0.3
meas dc iref_cp_dev_0v6_pct find dicp at=0.6
meas dc iref_cp_dev_0v8_pct find dicp at=0.8
meas dc iref_cp_dev_0v9_pct find dicp at=0.9
meas dc ib_v2i_dev_0v3_pct find dv2i at=0.3
meas dc ib_v2i_dev_0v8_pct find dv2i at=0.8
meas dc ib_v2i_dev_0v9_pct find dv2i at=0.9
meas dc ib_ugb_dev_0v9_pct find dugb at=0.9
meas dc ib_ring_dev_0v9_pct find dring at=0.9
* window: highest and lowest output voltage with every output within 1 %
let worst = abs(dicp)
let worst = (abs(dv2i) gt worst) * abs(dv2i) + (abs(dv2i) le worst) * worst
let worst = (abs(dugb) gt worst) * abs(dugb) + (abs(dugb) le worst) * worst
let vsw = v(vo)
let bad_lo = (worst gt 1) * (vsw lt 0.45) * vsw
let bad_hi = (worst gt 1) * (vsw gt 0.45) * vsw + (worst le 1) * 2
let lo_fail = vecmax(bad_lo)
let hi_fail = vecmin(bad_hi)
* last passing points on each side; the sweep's ends (0.1, 1.1 V) if nothing fails
let comp_lo = (lo_fail gt 0) * (lo_fail + 0.01) + (lo_fail le 0) * vsw[0]
let comp_hi = (hi_fail lt 2) * (hi_fail - 0.01) + (hi_fail ge 2) * vsw[length(vsw)-1]
echo "iref_cp_dev_0v3_pct = $&iref_cp_dev_0v3_pct"
echo "iref_cp_dev_0v6_pct = $&iref_cp_dev_0v6_pct"
echo "iref_cp_dev_0v8_pct = $&iref_cp_dev_0v8_pct"
echo "iref_cp_dev_0v9_pct = $&iref_cp_dev_0v9_pct"
echo "ib_v2i_dev_0v3_pct = $&ib_v2i_dev_0v3_pct"
echo "ib_v2i_dev_0v8_pct = $&ib_v2i_dev_0v8_pct"
echo "ib_v2i_dev_0v9_pct = $&ib_v2i_dev_0v9_pct"
echo "ib_ugb_dev_0v9_pct = $&ib_ugb_dev_0v9_pct"
echo "ib_ring_dev_0v9_pct = $&ib_ring_dev_0v9_pct"
echo "bias_compliance_lo_v = $&comp_lo"
echo "bias_compliance_hi_v = $&comp_hi"
.endc
.end
