pfd bench: reset delay, dead zone, gain and power at 100 MHz
* Five copies of the PFD share REF (100 MHz, edges at 2 ns + k 10 ns) and each sees FB at
* its own offset: aligned, FB lagging (REF leads) by 50 and 500 ps, FB leading by 50 and
* 500 ps. Every output drives 10 fF, the pump's switch pair. Widths are read at mid-rail
* in cycles 3 and 4 (edges at 32 and 42 ns), after the flops have left their power-up state.
* Prints: pfd_reset_delay_ps (UP/DN overlap, aligned), pfd_up_min_ps, pfd_dn_min_ps
* (shortest pulses, aligned), pfd_net_*_ps (UP - DN width at each offset), pfd_gain_ok,
* pfd_up_skew_ps / pfd_dn_skew_ps (UP against UPB crossing times, aligned), pfd_power_uw.

VDD0 vdd0 0 {vdd}
VDDS vdds 0 {vdd}
VMID vmid 0 {vdd/2}
VREF ref 0 PULSE(0 {vdd} 2n 40p 40p 4.96n 10n)
VFB0 fb0 0 PULSE(0 {vdd} 2n 40p 40p 4.96n 10n)
VFBP1 fbp1 0 PULSE(0 {vdd} 2.05n 40p 40p 4.96n 10n)
VFBM1 fbm1 0 PULSE(0 {vdd} 1.95n 40p 40p 4.96n 10n)
VFBP2 fbp2 0 PULSE(0 {vdd} 2.5n 40p 40p 4.96n 10n)
VFBM2 fbm2 0 PULSE(0 {vdd} 1.5n 40p 40p 4.96n 10n)

X0 vdd0 0 ref fb0 up0 upb0 dn0 dnb0 pfd
XP1 vdds 0 ref fbp1 upp1 upbp1 dnp1 dnbp1 pfd
XM1 vdds 0 ref fbm1 upm1 upbm1 dnm1 dnbm1 pfd
XP2 vdds 0 ref fbp2 upp2 upbp2 dnp2 dnbp2 pfd
XM2 vdds 0 ref fbm2 upm2 upbm2 dnm2 dnbm2 pfd

C0a up0 0 10f
C0b upb0 0 10f
C0c dn0 0 10f
C0d dnb0 0 10f
CP1a upp1 0 10f
CP1b upbp1 0 10f
CP1c dnp1 0 10f
CP1d dnbp1 0 10f
CM1a upm1 0 10f
CM1b upbm1 0 10f
CM1c dnm1 0 10f
CM1d dnbm1 0 10f
CP2a upp2 0 10f
CP2b upbp2 0 10f
CP2c dnp2 0 10f
CP2d dnbp2 0 10f
CM2a upm2 0 10f
CM2b upbm2 0 10f
CM2c dnm2 0 10f
CM2d dnbm2 0 10f

.option method=trap
.tran 1p 52n 0 1p

.control
set noaskquit
run
* pulse widths in cycles 3 and 4: first mid-rail rise after edge - 1 ns, first fall after it
foreach s 0 p1 m1 p2 m2
  foreach k 3 4
    let t0 = 10n*$k + 0.5n
    meas tran ur$s$k when v(up$s)=v(vmid) rise=1 td=$&t0
    meas tran uf$s$k when v(up$s)=v(vmid) fall=1 td=$&t0
    meas tran dr$s$k when v(dn$s)=v(vmid) rise=1 td=$&t0
    meas tran df$s$k when v(dn$s)=v(vmid) fall=1 td=$&t0
  end
end
* a pulse that does not reach mid-rail within 2 ns of its edge counts as width 0
foreach s 0 p1 m1 p2 m2
  foreach k 3 4
    let lim = 10n*$k + 4n
    let wu$s$k = (uf$s$k - ur$s$k) * (ur$s$k < lim)
    let wd$s$k = (df$s$k - dr$s$k) * (dr$s$k < lim)
  end
end
let overlap = min(uf04, df04) - max(ur04, dr04)
let pfd_reset_delay_ps = overlap * 1e12
let pfd_up_min_ps = min(wu03, wu04) * 1e12
let pfd_dn_min_ps = min(wd03, wd04) * 1e12
let pfd_net_p50_ps = (wup14 - wdp14) * 1e12
let pfd_net_m50_ps = (wum14 - wdm14) * 1e12
let pfd_net_p500_ps = (wup24 - wdp24) * 1e12
let pfd_net_m500_ps = (wum24 - wdm24) * 1e12
let e1 = abs(pfd_net_p50_ps - 50) / 50
let e2 = abs(pfd_net_m50_ps + 50) / 50
let e3 = abs(pfd_net_p500_ps - 500) / 500
let e4 = abs(pfd_net_m500_ps + 500) / 500
let pfd_gain_ok = (e1 < 0.1) * (e2 < 0.1) * (e3 < 0.1) * (e4 < 0.1)
* UP against UPB (and DN against DNB) at mid-rail, both edges, aligned case, cycle 4
meas tran sur when v(upb0)=v(vmid) fall=1 td=40.5n
meas tran suf when v(upb0)=v(vmid) rise=1 td=40.5n
meas tran sdr when v(dnb0)=v(vmid) fall=1 td=40.5n
meas tran sdf when v(dnb0)=v(vmid) rise=1 td=40.5n
let pfd_up_skew_ps = max(abs(sur - ur04), abs(suf - uf04)) * 1e12
let pfd_dn_skew_ps = max(abs(sdr - dr04), abs(sdf - df04)) * 1e12
* power of the aligned copy over four whole cycles
meas tran idd avg i(vdd0) from=12n to=52n
meas tran vdd avg v(vdd0) from=12n to=52n
let pfd_power_uw = -idd * vdd * 1e6
echo "pfd_reset_delay_ps = $&pfd_reset_delay_ps"
echo "pfd_up_min_ps = $&pfd_up_min_ps"
echo "pfd_dn_min_ps = $&pfd_dn_min_ps"
echo "pfd_net_p50_ps = $&pfd_net_p50_ps"
echo "pfd_net_m50_ps = $&pfd_net_m50_ps"
echo "pfd_net_p500_ps = $&pfd_net_p500_ps"
echo "pfd_net_m500_ps = $&pfd_net_m500_ps"
echo "pfd_gain_ok = $&pfd_gain_ok"
echo "pfd_up_skew_ps = $&pfd_up_skew_ps"
echo "pfd_dn_skew_ps = $&pfd_dn_skew_ps"
echo "pfd_power_uw = $&pfd_power_uw"
.endc
.end
