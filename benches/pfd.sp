pfd bench: reset delay, dead zone, gain and power at 100 MHz, loaded by the pump
* REF and FB come from kit-inverter clock drivers; UP, UPB, DN and DNB drive the transistor pump
* (code 32, with its bias block) into the loop filter. REF has edges at 2 ns + k 10 ns, and FB's
* edge in cycle k is aligned (k = 0..3), lagging by 50 ps (4), leading by 50 ps (5), lagging by
* 500 ps (6) and leading by 500 ps (7). Widths are read at mid-rail; a runt that never reaches
* mid-rail (a dead zone) counts as width 0. Cycles 2 and 3 are the aligned ones that are judged,
* after the flops have left their power-up state. A largest step of 10 ps agrees with 5 ps within
* 0.1 ps on every width.
* Prints: pfd_reset_delay_ps (UP/DN overlap, aligned), pfd_up_min_ps, pfd_dn_min_ps (shortest
* pulses, aligned), pfd_net_*_ps (UP - DN width at each offset), pfd_gain_ok, pfd_up_skew_ps /
* pfd_dn_skew_ps (UP against UPB crossing times, aligned), pfd_power_uw (the detector's own supply).
.include benches/drivers.sp

VDD0 vdd0 0 {vdd}
VDDS vdds 0 {vdd}
VEN en 0 {vdd}
VMID vmid 0 {vdd/2}
VREFS refs 0 PULSE(0 {vdd} 2n 40p 40p 4.96n 10n)
VFBS fbs 0 PWL(0 0 2n 0 2.04n {vdd} 7n {vdd} 7.04n 0
+ 12n 0 12.04n {vdd} 17n {vdd} 17.04n 0
+ 22n 0 22.04n {vdd} 27n {vdd} 27.04n 0
+ 32n 0 32.04n {vdd} 37n {vdd} 37.04n 0
+ 42.05n 0 42.09n {vdd} 47n {vdd} 47.04n 0
+ 51.95n 0 51.99n {vdd} 57n {vdd} 57.04n 0
+ 62.5n 0 62.54n {vdd} 67n {vdd} 67.04n 0
+ 71.5n 0 71.54n {vdd} 77n {vdd} 77.04n 0)

XDREF vdds 0 refs ref clock_driver
XDFB vdds 0 fbs fb clock_driver
X0 vdd0 0 ref fb up upb dn dnb pfd
* joining nets' wires, as in spice/poise_analog.sp
CWFB fb 0 6f
CWUP up 0 4f
CWUPB upb 0 4f
CWDN dn 0 4f
CWDNB dnb 0 4f

* load: the pump with its bias, into the filter
XBIAS vdds 0 en ib_v2i ib_ugb ib_ring iref_cp vl vm vh bias
XCP vdds 0 up upb dn dnb iref_cp ib_ugb icp5 icp4 icp3 icp2 icp1 icp0 force fsel1 fsel0 vl vm vh vcp vhi vlo cp
XLF vcp vctrl 0 lf
XCV vctrl 0 cap_cmim w=3.6u l=3.6u $ the v2i's gate at VCTRL, ~20 fF
VICP5 icp5 0 {vdd}
VICP4 icp4 0 0
VICP3 icp3 0 0
VICP2 icp2 0 0
VICP1 icp1 0 0
VICP0 icp0 0 0
VFORCE force 0 0
VFSEL1 fsel1 0 0
VFSEL0 fsel0 0 {vdd}
* Start from the operating point with the filter at VM, so bias and replica loop are settled.
.ic v(vcp)={vdd/2} v(vctrl)={vdd/2} v(xlf.nz)={vdd/2}
.nodeset v(xcp.dum)=0.6 v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71 v(xbias.g)=0.71 v(xbias.vpc)=0.62

.option method=trap
.tran 5p 80n 0 10p

.control
set noaskquit
run
let vh = mean(v(vmid))
* A pulse is timed at mid-rail only if it reaches mid-rail between 1.5 ns before and 2.5 ns
* after its REF edge.
foreach k 2 3 4 5 6 7
  let t0 = 10n*$k + 0.5n
  let t1 = 10n*$k + 4.5n
  meas tran mu$k max v(up) from=$&t0 to=$&t1
  meas tran md$k max v(dn) from=$&t0 to=$&t1
  let ur$k = 0
  let uf$k = 0
  let dr$k = 0
  let df$k = 0
  if mu$k gt vh
    meas tran ur$k when v(up)=v(vmid) rise=1 td=$&t0
    meas tran uf$k when v(up)=v(vmid) fall=1 td=$&t0
  end
  if md$k gt vh
    meas tran dr$k when v(dn)=v(vmid) rise=1 td=$&t0
    meas tran df$k when v(dn)=v(vmid) fall=1 td=$&t0
  end
  let wu$k = uf$k - ur$k
  let wd$k = df$k - dr$k
end
* reset delay: UP and DN both high, aligned inputs, cycle 3 (0 when either pulse is missing)
let both = (mu3 gt vh) * (md3 gt vh)
let pfd_reset_delay_ps = (min(uf3, df3) - max(ur3, dr3)) * both * 1e12
let pfd_up_min_ps = min(wu2, wu3) * 1e12
let pfd_dn_min_ps = min(wd2, wd3) * 1e12
* net width UP - DN at each offset; REF leads by +50/+500 ps, lags by 50/500 ps
let pfd_net_p50_ps = (wu4 - wd4) * 1e12
let pfd_net_m50_ps = (wu5 - wd5) * 1e12
let pfd_net_p500_ps = (wu6 - wd6) * 1e12
let pfd_net_m500_ps = (wu7 - wd7) * 1e12
let e1 = abs(pfd_net_p50_ps - 50) / 50
let e2 = abs(pfd_net_m50_ps + 50) / 50
let e3 = abs(pfd_net_p500_ps - 500) / 500
let e4 = abs(pfd_net_m500_ps + 500) / 500
let pfd_gain_ok = (e1 lt 0.1) * (e2 lt 0.1) * (e3 lt 0.1) * (e4 lt 0.1)
* UP against UPB (and DN against DNB) at mid-rail, both edges, aligned, cycle 3
let pfd_up_skew_ps = 0
let pfd_dn_skew_ps = 0
if both gt 0
  meas tran sur when v(upb)=v(vmid) fall=1 td=30.5n
  meas tran suf when v(upb)=v(vmid) rise=1 td=30.5n
  meas tran sdr when v(dnb)=v(vmid) fall=1 td=30.5n
  meas tran sdf when v(dnb)=v(vmid) rise=1 td=30.5n
  let pfd_up_skew_ps = max(abs(sur - ur3), abs(suf - uf3)) * 1e12
  let pfd_dn_skew_ps = max(abs(sdr - dr3), abs(sdf - df3)) * 1e12
end
* the detector's power over the two aligned cycles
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
