bias bench: EN step at 100 ns from all nodes at 0 V, outputs into receiver diodes
* Each current output sinks into an NMOS diode sg13_lv_nmos w=2u l=1u (the receivers' input),
* through a 0 V source that reads the current. R1 is read on the loop filter cell itself, by its
* admittance at VCP at 5 MHz (an AC run before the transient), on its own source.
* icp_r1_norm = (IREF_CP R1 / vdd) / its tt value (kr1_tt, measured by this deck at tt).
.param kr1_tt = 92.62m

VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
XB vdd 0 en iv2i iugb iring icp vl vm vh bias
Vv2i iv2i dv2i 0
Vugb iugb dugb 0
Vring iring dring 0
Vicp icp dicp 0
XDv2i dv2i dv2i 0 0 sg13_lv_nmos w=2u l=1u
XDugb dugb dugb 0 0 sg13_lv_nmos w=2u l=1u
XDring dring dring 0 0 sg13_lv_nmos w=2u l=1u
XDicp dicp dicp 0 0 sg13_lv_nmos w=2u l=1u
* R1 probe: the filter at 5 MHz, where C1 (40 pF, 0.8 k) is small beside R1 and the R3-C3 branch
* (0.4 M) draws almost nothing, so 1/Re(Y) reads R1 about 0.8 % low at every corner (the row is
* against the tt value); on its own source, out of the bias power
VR1 r1p 0 dc 0 ac 1
XLF r1p r1c 0 lf
* the tt value of IREF_CP R1 / vdd, as a node so that .control can read it
VKR1 kr1tt 0 {kr1_tt}

.option method=trap
.control
set noaskquit
* EN low: every node of the cell at rest, leakage only
op
let ioff_na = -i(VDD) * 1e9
let iout_na = (abs(i(Vicp)) + abs(i(Vv2i)) + abs(i(Vugb)) + abs(i(Vring))) * 1e9
echo "bias_off_na = $&ioff_na"
echo "bias_off_out_na = $&iout_na"
ac lin 1 5meg 5meg
let r1_ac = 1 / real(-i(VR1))
set r1_ohm = "$&r1_ac"
* start from 0 V on every node
tran 1n 3.1u uic
let icp_a = i(Vicp)
meas tran icp_fin avg icp_a from=2.9u to=3.1u
let dev = abs(icp_a/icp_fin - 1)
let late = (dev gt 0.01) * time
let t_set = vecmax(late)
meas tran v2i_fin avg i(Vv2i) from=2.9u to=3.1u
meas tran ugb_fin avg i(Vugb) from=2.9u to=3.1u
meas tran ring_fin avg i(Vring) from=2.9u to=3.1u
meas tran vl_fin avg v(vl) from=2.9u to=3.1u
meas tran vm_fin avg v(vm) from=2.9u to=3.1u
meas tran vh_fin avg v(vh) from=2.9u to=3.1u
meas tran idd_fin avg i(VDD) from=2.9u to=3.1u
meas tran vicp_fin avg v(icp) from=2.9u to=3.1u
let r1 = $r1_ohm
let vdd_v = v(vdd)[length(v(vdd))-1]
let kr1 = icp_fin * r1 / vdd_v
let startup = (t_set - 100n) * 1e6
let ib_v2i = v2i_fin * 1e6
let ib_ugb = ugb_fin * 1e6
let ib_ring = ring_fin * 1e6
let iref = icp_fin * 1e6
let icpr1_mv = icp_fin * r1 * 1e3
let norm = kr1 / v(kr1tt)[0]
let pw = -idd_fin * vdd_v * 1e3
let r1_k = r1 / 1e3
echo "bias_startup_us = $&startup"
echo "ib_v2i_ua = $&ib_v2i"
echo "ib_ugb_ua = $&ib_ugb"
echo "ib_ring_ua = $&ib_ring"
echo "iref_cp_ua = $&iref"
echo "r1_kohm = $&r1_k"
echo "icp_r1_mv = $&icpr1_mv"
echo "icp_r1_per_vdd = $&kr1"
echo "icp_r1_norm = $&norm"
echo "vl_v = $&vl_fin"
echo "vm_v = $&vm_fin"
echo "vh_v = $&vh_fin"
echo "v_iref_cp_v = $&vicp_fin"
echo "bias_power_mw = $&pw"
.endc
.end
