ring start bench: bias, v2i and ring parked with EN low, then EN rises and the ring must start
* The operating point is taken with EN low (every ring node at a rail). EN rises at 20 ns through
* a kit-inverter driver; band 8 at VCTRL = VM, VCO into its 28 fF of MMD, retime and outbuf.

VDD vdd 0 {vdd}
VDR vdr 0 {vdd}
VENS ens 0 pwl(0 0 20n 0 20.05n {vdd})
EHALF half 0 vdd 0 0.5
XDEN vdr 0 ens en clock_driver
VC vc 0 {0.5*vdd}
VB3 b3 0 {vdd}
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
Xbias vdd 0 en ibv ibu ibr iref vl vm vh bias
Xv2i vdd 0 en vc ibv b3 b2 b1 b0 itune v2i
Xr vdd 0 en itune ibr b3 b2 b1 b0 vco ring
RU ibu 0 10k
RI iref 0 10k
CL vco 0 28f
.include benches/drivers.sp

.option method=trap
.control
set noaskquit
tran 20p 820n 0 20p
let n2_gap = v(vdd) - v(xr.n2)
meas tran vco_hi max v(vco) from=0 to=20n
meas tran n1_hi max v(xr.n1) from=0 to=20n
meas tran n2_lo max n2_gap from=0 to=20n
meas tran t_en when v(en)=v(half) rise=1
meas tran t_first when v(vco)=v(half) rise=1
meas tran t_a when v(vco)=v(half) fall=1 from=620n
meas tran t_a20 when v(vco)=v(half) fall=21 from=620n
meas tran t_b when v(vco)=v(half) fall=1 from=720n
meas tran t_b20 when v(vco)=v(half) fall=21 from=720n

* parked levels before EN, first edge after it, then f over 20 cycles twice near the end
let vco_parked_mv = vco_hi * 1e3
let n1_parked_mv = n1_hi * 1e3
let n2_parked_mv = n2_lo * 1e3
let first_edge_ns = (t_first - t_en) * 1e9
let f_a = 20 / (t_a20 - t_a)
let f_b = 20 / (t_b20 - t_b)
let f_end_mhz = f_b * 1e-6
let settle_pct = 100 * abs(f_b / f_a - 1)
echo "vco_parked_mv = $&vco_parked_mv"
echo "n1_parked_mv = $&n1_parked_mv"
echo "n2_below_vdd_mv = $&n2_parked_mv"
echo "first_edge_ns = $&first_edge_ns"
echo "f_end_mhz = $&f_end_mhz"
echo "settle_pct = $&settle_pct"
.endc
.end
