v2i AC bench: ITUNE/VCTRL into the ring's tuning input, bands 7 and 8, VCTRL at VL, VM and VH
* IB_V2I and IB_RING come from the bias block. ITUNE reaches the ring through a 0 V source that
* reads the current. Each point is an operating point and an AC sweep to 200 MHz against the
* transfer at 10 kHz; the worst of the six points is printed: v2i_peaking_db (highest gain over
* 10 kHz..200 MHz), v2i_lag_deg (largest phase shift at 2.5 MHz, lag or lead) and v2i_h100_db
* (gain at 100 MHz, the highest of the six); then ITUNE at VCTRL = vdd over ITUNE at VH in band 8
* (v2i_itune_rail_ratio). About 20 s a corner.

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCT vctrl 0 dc {0.5*vdd} ac 1
VB3 b3 0 0
VB2 b2 0 {vdd}
VB1 b1 0 {vdd}
VB0 b0 0 {vdd}
XB vdd 0 en ibv2i ibugb ibring icp vl vm vh bias
XDugb ibugb ibugb 0 0 sg13_lv_nmos w=2u l=1u
XDicp icp icp 0 0 sg13_lv_nmos w=2u l=1u
XV vdd 0 en vctrl ibv2i b3 b2 b1 b0 itune v2i
VIT itune itr 0
XR vdd 0 en itr ibring b3 b2 b1 b0 vco ring
CL vco 0 20f
* the bias loop's ladder is singular at the zero-current start without a nodeset
.nodeset v(xb.x)=0.6 v(xb.vbn)=0.25 v(xb.vbp)=0.71 v(xb.g)=0.71 v(xb.vpc)=0.62

.control
set noaskquit
op
set vddv = $&v(vdd)
set pkmax = -100
set lagmax = -100
set m100max = -100
foreach band 7 8
  if $band = 7
    alter vb3 dc = 0
    alter vb2 dc = $vddv
    alter vb1 dc = $vddv
    alter vb0 dc = $vddv
  else
    alter vb3 dc = $vddv
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  foreach frac 0.25 0.5 0.75
    let vc = $frac * $vddv
    alter vct dc = $&vc
    set vcs = $&vc
    ac dec 20 10k 200meg
    let h = i(vit) / i(vit)[0]
    let hdb = db(h)
    let hph = 180 / pi * cph(h)
    let pk = vecmax(hdb)
    meas ac lag find hph at=2.5meg
    meas ac m100 find hdb at=100meg
    let lagp = abs(lag)
    let g0 = abs(i(vit)[0]) * 1e6
    echo "point band $band vctrl $vcs: $&g0 uA/V at 10 kHz, peak $&pk dB, lag $&lagp deg at 2.5 MHz (phase $&lag), $&m100 dB at 100 MHz"
    let acc = pk
    if pk < $pkmax
      let acc = $pkmax
    end
    set pkmax = $&acc
    let acc = lagp
    if lagp < $lagmax
      let acc = $lagmax
    end
    set lagmax = $&acc
    let acc = m100
    if m100 < $m100max
      let acc = $m100max
    end
    set m100max = $&acc
  end
end
* ITUNE at VCTRL = vdd against VH, band 8 (still selected): the bound of L1
let vc = 0.75 * $vddv
alter vct dc = $&vc
op
let ivh_ua = i(vit) * 1e6
set ivhs = $&ivh_ua
echo "itune_vh_ua = $ivhs"
alter vct dc = $vddv
op
let irail_ua = i(vit) * 1e6
let ratio = irail_ua / $ivhs
echo "itune_vdd_ua = $&irail_ua"
echo "v2i_itune_rail_ratio = $&ratio"
echo "v2i_peaking_db = $pkmax"
echo "v2i_lag_deg = $lagmax"
echo "v2i_h100_db = $m100max"
.endc
.end
