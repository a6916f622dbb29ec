pfd bench: reset delay, dead zone, gain and power at 100 MHz
* Five copies of the PFD share REF (100 MHz, edges at 2 ns + k 10 ns) and each sees FB at
* its own offset: aligned, FB lagging (REF leads) by 50 and 500 ps, FB leading by 50 and
* 500 ps. Every output drives 10 fF, the pump's switch pair. Widths are read at mid-rail
* in cycles 2 and 3 (edges at 22 and 32 ns), after the flops have left their power-up state;
* a runt that never reaches mid-rail (a dead zone) counts as width 0. Steps of 5 ps agree
* with 2 ps to 0.1 ps on every width.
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
.tran 5p 35n

.control
set noaskquit
run
let vh = mean(v(vmid))
* Pulse widths in cycles 2 and 3 (REF edges at 22 and 32 ns). A pulse is timed at mid-rail
* only if it reaches mid-rail between 1.5 ns before and 2.5 ns after its edge; a runt that
* does not (a dead zone) counts as width 0.
foreach s 0 p1 m1 p2 m2
  foreach k 2 3
    let t0 = 10n*$k + 0.5n
    let t1 = 10n*$k + 4.5n
    meas tran mu$s$k max v(up$s) from=$&t0 to=$&t1
    meas tran md$s$k max v(dn$s) from=$&t0 to=$&t1
    let ur$s$k = 0
    let uf$s$k = 0
    let dr$s$k = 0
    let df$s$k = 0
    if mu$s$k gt vh
      meas tran ur$s$k when v(up$s)=v(vmid) rise=1 td=$&t0
      meas tran uf$s$k when v(up$s)=v(vmid) fall=1 td=$&t0
    end
    if md$s$k gt vh
      meas tran dr$s$k when v(dn$s)=v(vmid) rise=1 td=$&t0
      meas tran df$s$k when v(dn$s)=v(vmid) fall=1 td=$&t0
    end
    let wu$s$k = uf$s$k - ur$s$k
    let wd$s$k = df$s$k - dr$s$k
  end
end
* reset delay: UP and DN both high, aligned inputs, cycle 3 (0 when either pulse is missing)
let both = (mu03 gt vh) * (md03 gt vh)
let pfd_reset_delay_ps = (min(uf03, df03) - max(ur03, dr03)) * both * 1e12
let pfd_up_min_ps = min(wu02, wu03) * 1e12
let pfd_dn_min_ps = min(wd02, wd03) * 1e12
* net width UP - DN at each offset, cycle 3; REF leads by +50/+500 ps, lags by 50/500 ps
let pfd_net_p50_ps = (wup13 - wdp13) * 1e12
let pfd_net_m50_ps = (wum13 - wdm13) * 1e12
let pfd_net_p500_ps = (wup23 - wdp23) * 1e12
let pfd_net_m500_ps = (wum23 - wdm23) * 1e12
let e1 = abs(pfd_net_p50_ps - 50) / 50
let e2 = abs(pfd_net_m50_ps + 50) / 50
let e3 = abs(pfd_net_p500_ps - 500) / 500
let e4 = abs(pfd_net_m500_ps + 500) / 500
let pfd_gain_ok = (e1 lt 0.1) * (e2 lt 0.1) * (e3 lt 0.1) * (e4 lt 0.1)
* UP against UPB (and DN against DNB) at mid-rail, both edges, aligned, cycle 3
let pfd_up_skew_ps = 0
let pfd_dn_skew_ps = 0
if both gt 0
  meas tran sur when v(upb0)=v(vmid) fall=1 td=30.5n
  meas tran suf when v(upb0)=v(vmid) rise=1 td=30.5n
  meas tran sdr when v(dnb0)=v(vmid) fall=1 td=30.5n
  meas tran sdf when v(dnb0)=v(vmid) rise=1 td=30.5n
  let pfd_up_skew_ps = max(abs(sur - ur03), abs(suf - uf03)) * 1e12
  let pfd_dn_skew_ps = max(abs(sdr - dr03), abs(sdf - df03)) * 1e12
end
* power of the aligned copy over two whole cycles
meas tran idd avg i(vdd0) from=15n to=35n
meas tran vdd avg v(vdd0) from=15n to=35n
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
