en_low bench: the analog top with EN, REF and OE low, supply current 1.5 us after power-up
* Every digital input comes through a kit-inverter clock driver (non-inverting) on its own supply,
* so VDD carries the analog top alone. BAND = 8 and ICP = 32 (codes in use), FORCE low, P = 15
* (its reset value).
* CLK_DIV carries the pfd and the logic's clock tree (30 fF), CLK_OUT the tile's 200 fF.

* the supplies rise from 0 V over 100 ns, every node at 0 V at the start (uic): a power-up
VDD vdd 0 pwl(0 0 100n {vdd})
VDR vdr 0 pwl(0 0 100n {vdd})
VLO lo 0 0
VHI hi 0 {vdd}
XDEN vdr 0 lo en clock_driver
XDREF vdr 0 lo ref clock_driver
XDOE vdr 0 lo oe clock_driver
XDFORCE vdr 0 lo force clock_driver
XDFS1 vdr 0 lo fsel1 clock_driver
XDFS0 vdr 0 lo fsel0 clock_driver
XDB3 vdr 0 hi b3 clock_driver
XDB2 vdr 0 lo b2 clock_driver
XDB1 vdr 0 lo b1 clock_driver
XDB0 vdr 0 lo b0 clock_driver
XDI5 vdr 0 hi icp5 clock_driver
XDI4 vdr 0 lo icp4 clock_driver
XDI3 vdr 0 lo icp3 clock_driver
XDI2 vdr 0 lo icp2 clock_driver
XDI1 vdr 0 lo icp1 clock_driver
XDI0 vdr 0 lo icp0 clock_driver
XDP3 vdr 0 hi p3 clock_driver
XDP2 vdr 0 hi p2 clock_driver
XDP1 vdr 0 hi p1 clock_driver
XDP0 vdr 0 hi p0 clock_driver
XTOP vdd 0 en ref b3 b2 b1 b0 icp5 icp4 icp3 icp2 icp1 icp0 force fsel1 fsel0 oe p3 p2 p1 p0
+ clkdiv clkout vhi vlo vctrl poise_analog
CDIV clkdiv 0 30f
COUT clkout 0 200f
.include benches/drivers.sp

* the v2i alone with EN low, on its own supply, into a copy of the ring's input diode
VDDV vddv 0 pwl(0 0 100n {vdd})
VCTV vctv 0 {0.75*vdd}
XV vddv 0 en vctv ibv b3 b2 b1 b0 itv v2i
XVIB ibv ibv 0 0 sg13_lv_nmos w=2u l=1u
XVD itv itv 0 0 sg13_lv_nmos w=0.5u l=0.26u m=6

.option method=trap
.control
set noaskquit
* from 0 V on every node (the operating point of the whole top does not converge with EN low) and
* the supplies' ramp: a step to vdd at 0 s took the solver over 20 minutes of CPU, the ramp
* seconds; the pump's nodes take about 1 us to settle
tran 200p 1.5u 0 2n uic
meas tran idd avg i(vdd) from=1.4u to=1.5u
meas tran iddv avg i(vddv) from=1.4u to=1.5u
meas tran itune avg v(xtop.itune) from=1.4u to=1.5u
let idd_ua = -idd * 1e6
let iddv_ua = -iddv * 1e6
let itune_mv = itune * 1e3
echo "itune_node_mv = $&itune_mv"
echo "v2i_en_low_ua = $&iddv_ua"
echo "en_low_ua = $&idd_ua"
.endc
.end
