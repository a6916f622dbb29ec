ring alone: the drawn ring at the currents of a 1000 MHz channel, band 8
* ITUNE and IB_RING as the v2i and bias gave them at tt to the schematic ring with its 64 fF wire
* loads, band 8, VCTRL 0.61 V (999.7 MHz): 431 uA and 10.0 uA. Held at every corner, so the
* figure shows the ring's own spread and not the v2i's.
.param itune_a=431u ibring_a=10u

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VB3 b3 0 {vdd}
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
IIT vdd itune {itune_a}
IIB vdd ibr {ibring_a}
Xr vdd 0 en itune ibr b3 b2 b1 b0 vco ring
* VCO's loads: MMD cell 0, retime and outbuf
CL vco 0 28f
.ic v(xr.n1)=0
.option method=trap

.control
set noaskquit
tran 20p 80n 0 20p
meas tran t_a when v(vco)={vdd/2} rise=1 from=40n
meas tran t_b when v(vco)={vdd/2} rise=31 from=40n
let f_mhz = 30 / (t_b - t_a) / 1e6
echo "f_mhz = $&f_mhz"
.endc
.end
