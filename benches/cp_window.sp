cp window comparators on the bias block's live taps (second review, case 1)
* EN high, FORCE low (the loop running): VL/VH come from the bias block's divider taps, which
* stay on whenever EN is high. VCP is driven by a slow triangle from 0.1 V above the rail's
* bottom to 0.1 V under the top and back; VHI must rise where VCP crosses VH and VLO where it
* crosses VL. Prints each trip against its tap (mV) and the taps against 0.25 / 0.75 vdd.
vsup VDD 0 {vdd}
ven EN 0 {vdd}
xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias
xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp
vup UP 0 0
vupb UPB 0 {vdd}
vdn DN 0 0
vdnb DNB 0 {vdd}
vicp5 ICP5 0 {vdd}
vicp4 ICP4 0 0
vicp3 ICP3 0 0
vicp2 ICP2 0 0
vicp1 ICP1 0 0
vicp0 ICP0 0 0
vforce FORCE 0 0
vfsel1 FSEL1 0 0
vfsel0 FSEL0 0 {vdd}
* VCP: held low while the bias starts (3 us), up to vdd - 0.1 by 13 us, back down by 23 us
vvcp VCP 0 pwl(0 0.1 3u 0.1 13u {vdd-0.1} 23u 0.1)
.option method=trap
.control
tran 2n 23u 0 10n uic
meas tran vh_tap avg v(VH) from=3u to=23u
meas tran vl_tap avg v(VL) from=3u to=23u
meas tran vhi_up when v(VHI)={vdd/2} rise=1 from=3u
meas tran vlo_dn when v(VLO)={vdd/2} fall=1 from=3u
meas tran vhi_dn when v(VHI)={vdd/2} fall=1 from=13u
meas tran vlo_up when v(VLO)={vdd/2} rise=1 from=13u
let vdd_now = v(VDD)[0]
let slope = (vdd_now - 0.2) / 10u
let trip_hi_up = 0.1 + (vhi_up - 3u) * slope
let trip_lo_dn = 0.1 + (vlo_dn - 3u) * slope
let trip_hi_dn = (vdd_now - 0.1) - (vhi_dn - 13u) * slope
let trip_lo_up = (vdd_now - 0.1) - (vlo_up - 13u) * slope
* the worst of the two crossings, each against its tap
let e1 = abs(trip_hi_up - vh_tap)
let e2 = abs(trip_hi_dn - vh_tap)
let e3 = abs(trip_lo_dn - vl_tap)
let e4 = abs(trip_lo_up - vl_tap)
let window_vhi_err_mv = 1000 * (e1 + e2 + abs(e1 - e2)) / 2
let window_vlo_err_mv = 1000 * (e3 + e4 + abs(e3 - e4)) / 2
echo "window_trip_hi_up_v = $&trip_hi_up"
echo "window_trip_hi_dn_v = $&trip_hi_dn"
echo "window_trip_lo_dn_v = $&trip_lo_dn"
echo "window_trip_lo_up_v = $&trip_lo_up"
let window_vh_tap_err_pct = 100 * (vh_tap / (0.75 * vdd_now) - 1)
let window_vl_tap_err_pct = 100 * (vl_tap / (0.25 * vdd_now) - 1)
echo "window_vhi_err_mv = $&window_vhi_err_mv"
echo "window_vlo_err_mv = $&window_vlo_err_mv"
echo "window_vh_tap_err_pct = $&window_vh_tap_err_pct"
echo "window_vl_tap_err_pct = $&window_vl_tap_err_pct"
.endc
.end
