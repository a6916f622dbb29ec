divider_cell: one tspc23 cell at 1.4 GHz, divide by 2 (P low) and by 3 (P high), MODIN high
* Short plain deck for the cell alone (faults aim here). Each instance drives a copy of itself
* as its CKOUT load (the next cell's clock pins); MODOUT loads are a third cell's MODIN pins.
* Prints cell_div2 and cell_div3 (CKOUT period in VCO periods), cell_mod_high_ps (MODOUT high
* time at P high, one VCO period expected) and cell_power_uw (both cells and their loads).
VDD vdd 0 {vdd}
VCK ck 0 pulse(0 {vdd} 0.2n 40p 40p 317.1p 714.3p)
VPH ph 0 {vdd}
X2 vdd 0 ck ck2 vdd mo2 0 tspc23
X3 vdd 0 ck ck3 vdd mo3 ph tspc23
XL2 vdd 0 ck2 n2 vdd mo2l 0 tspc23
XL3 vdd 0 ck3 n3 vdd mo3l 0 tspc23
XM2 vdd 0 0 n4 mo2 mo4 0 tspc23
XM3 vdd 0 0 n5 mo3 mo5 0 tspc23
.option method=trap
.tran 14p 30n
.control
run
meas tran a2 when v(ck2)={vdd/2} rise=5
meas tran b2 when v(ck2)={vdd/2} rise=9
meas tran a3 when v(ck3)={vdd/2} rise=4
meas tran b3 when v(ck3)={vdd/2} rise=8
meas tran m3r when v(mo3)={vdd/2} rise=4
meas tran m3f when v(mo3)={vdd/2} fall=4
meas tran iavg avg i(vdd) from=10n to=28.57n
let cell_div2 = (b2-a2)/4/714.3e-12
let cell_div3 = (b3-a3)/4/714.3e-12
let cell_mod_high_ps = (m3f-m3r)*1e12
let cell_power_uw = -iavg*vecmax(v(vdd))*1e6
echo "cell_div2 = $&cell_div2"
echo "cell_div3 = $&cell_div3"
echo "cell_mod_high_ps = $&cell_mod_high_ps"
echo "cell_power_uw = $&cell_power_uw"
.endc
.end
