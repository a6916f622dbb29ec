outbuf block deck: duty at 0.7/1.0/1.4 GHz, edges, delay, power, input load, runts, stopped-clock clear
* The outbuf alone, by hand (tools/ngrun). The signoff bench outbuf runs benches/ring_duty.py,
* where the transistor ring drives it; this deck keeps the OE events on exact phases of IN.
* Four copies of outbuf, each into the tile's 200 fF clock load:
*   _1  IN 1.0 GHz, own supply (power), OE toggled at odd phases of IN
*   _7  IN 0.7 GHz, the same OE schedule scaled to its period
*   _14 IN 1.4 GHz, the same (top of the calibrated ring's range)
*   _s  IN 1.0 GHz for five cycles, then stuck high; OE falls after the stop (backstop clear)
* IN and OE: 50 % pulses and PWLs with 40..50 ps ramps, each through a kit-inverter clock driver;
* the drivers' equal delays keep OE's phases against IN.
* OE events, in periods of IN (IN's 50 % rise at k*T + 20 ps, fall at (k + 0.5)*T + 20 ps;
* OE ramps 50 ps, its 50 % point 25 ps after the listed instant):
*   3.31 up (IN high)       12.83 down (IN low)        15.52 up (at IN's fall: flop window)
*   19.07 down (IN high, just after a rise: must not cut that pulse)
*   22.005 up (at IN's rise)  26.515 down (at IN's fall)  28.66 up (IN low)
*   33.49 down (IN high, just before its fall)  35.97 up (IN low, just before a rise)
*   41.37 down (IN low): every output ends low, so no edge is cut by the end of the run
* Steady window for duty and power: OE high from 5 T to 12 T.
* Runts: every output pulse (high or low) between 50 % crossings narrower than 0.4 T counts,
* and so does every excursion that crosses 20 % but not 80 % of vdd (or the reverse).
* Figures: outbuf_duty_pct (1 GHz), outbuf_duty_pct_700, outbuf_duty_pct_1400 in the steady
* window, outbuf_duty_err_pct (worst |duty - 50|); outbuf_rise_ps, outbuf_fall_ps (20-80 %),
* outbuf_rise_10_90_ps; outbuf_delay_ps (IN rise to OUT rise at 50 %), outbuf_delay_fall_ps;
* outbuf_power_mw (the 1 GHz copy's supply over the steady window, 200 fF load included);
* outbuf_cin_ff (charge IN delivers on one rising edge / vdd); outbuf_stop_clear_ns (OE fall
* to OUT fall with IN stopped high); outbuf_runts (all four copies, 0 required) and per copy
* outbuf_runts_N; outbuf_min_width_t_* (narrowest pulse, high or low, in periods of IN).
* About 2 minutes a corner on one thread.
.param t1=1n t7={1/0.7e9} t14={1/1.4e9} tr=40p toe=50p
.option method=trap

VDD1 vdd_1 0 {vdd}
VDD7 vdd_7 0 {vdd}
VDD14 vdd_14 0 {vdd}
VDDS vdd_s 0 {vdd}

VDDR vddr 0 {vdd}

VIN1 inl_1 0 PULSE(0 {vdd} 0 {tr} {tr} {t1/2-tr} {t1})
VIN7 inl_7 0 PULSE(0 {vdd} 0 {tr} {tr} {t7/2-tr} {t7})
VIN14 inl_14 0 PULSE(0 {vdd} 0 {tr} {tr} {t14/2-tr} {t14})
VINS inl_s 0 PWL(0 0 40p {vdd} 0.5n {vdd} 0.54n 0 1n 0 1.04n {vdd} 1.5n {vdd} 1.54n 0
+ 2n 0 2.04n {vdd} 2.5n {vdd} 2.54n 0 3n 0 3.04n {vdd} 3.5n {vdd} 3.54n 0
+ 4n 0 4.04n {vdd} 4.5n {vdd} 4.54n 0 5n 0 5.04n {vdd})

VOE1 oel_1 0 PWL(0 0
+ {3.31*t1} 0 {3.31*t1+toe} {vdd} {12.83*t1} {vdd} {12.83*t1+toe} 0
+ {15.52*t1} 0 {15.52*t1+toe} {vdd} {19.07*t1} {vdd} {19.07*t1+toe} 0
+ {22.005*t1} 0 {22.005*t1+toe} {vdd} {26.515*t1} {vdd} {26.515*t1+toe} 0
+ {28.66*t1} 0 {28.66*t1+toe} {vdd} {33.49*t1} {vdd} {33.49*t1+toe} 0
+ {35.97*t1} 0 {35.97*t1+toe} {vdd} {41.37*t1} {vdd} {41.37*t1+toe} 0)
VOE7 oel_7 0 PWL(0 0
+ {3.31*t7} 0 {3.31*t7+toe} {vdd} {12.83*t7} {vdd} {12.83*t7+toe} 0
+ {15.52*t7} 0 {15.52*t7+toe} {vdd} {19.07*t7} {vdd} {19.07*t7+toe} 0
+ {22.005*t7} 0 {22.005*t7+toe} {vdd} {26.515*t7} {vdd} {26.515*t7+toe} 0
+ {28.66*t7} 0 {28.66*t7+toe} {vdd} {33.49*t7} {vdd} {33.49*t7+toe} 0
+ {35.97*t7} 0 {35.97*t7+toe} {vdd} {41.37*t7} {vdd} {41.37*t7+toe} 0)
VOE14 oel_14 0 PWL(0 0
+ {3.31*t14} 0 {3.31*t14+toe} {vdd} {12.83*t14} {vdd} {12.83*t14+toe} 0
+ {15.52*t14} 0 {15.52*t14+toe} {vdd} {19.07*t14} {vdd} {19.07*t14+toe} 0
+ {22.005*t14} 0 {22.005*t14+toe} {vdd} {26.515*t14} {vdd} {26.515*t14+toe} 0
+ {28.66*t14} 0 {28.66*t14+toe} {vdd} {33.49*t14} {vdd} {33.49*t14+toe} 0
+ {35.97*t14} 0 {35.97*t14+toe} {vdd} {41.37*t14} {vdd} {41.37*t14+toe} 0)
VOES oel_s 0 PWL(0 0 0.3n 0 0.35n {vdd} 5.5n {vdd} 5.55n 0)

* drivers; VAM1 reads the charge the 1 GHz copy's IN takes
XID1 vddr 0 inl_1 ind_1 clock_driver
VAM1 ind_1 in_1 0
XID7 vddr 0 inl_7 in_7 clock_driver
XID14 vddr 0 inl_14 in_14 clock_driver
XIDS vddr 0 inl_s in_s clock_driver
XOD1 vddr 0 oel_1 oe_1 clock_driver
XOD7 vddr 0 oel_7 oe_7 clock_driver
XOD14 vddr 0 oel_14 oe_14 clock_driver
XODS vddr 0 oel_s oe_s clock_driver
.include benches/drivers.sp

X1 vdd_1 0 in_1 oe_1 out_1 outbuf
X7 vdd_7 0 in_7 oe_7 out_7 outbuf
X14 vdd_14 0 in_14 oe_14 out_14 outbuf
XS vdd_s 0 in_s oe_s out_s outbuf
CL1 out_1 0 200f
CL7 out_7 0 200f
CL14 out_14 0 200f
CLS out_s 0 200f

.control
tran 2p 62n 0 5p
rusage time
let vd = mean(v(vdd_1))
let vh = 0.5*vd
let v20 = 0.2*vd
let v80 = 0.8*vd
let v10 = 0.1*vd
let v90 = 0.9*vd
let tp_1 = 1e-9
let tp_7 = 1/0.7e9
let tp_14 = 1/1.4e9
let tp_s = 1e-9
let runts = 0
foreach n 1 7 14 s
  let tp = tp_$n
  let ta = 5*tp
  let tb = 12*tp
  * count crossings at 50 %, 20 % and 80 % from the sampled waveform
  let npt = length(v(out_$n))
  let h50 = v(out_$n) gt vh
  let h20 = v(out_$n) gt v20
  let h80 = v(out_$n) gt v80
  let e50 = h50[1,npt-1] - h50[0,npt-2]
  let e20 = h20[1,npt-1] - h20[0,npt-2]
  let e80 = h80[1,npt-1] - h80[0,npt-2]
  let nr = mean(e50 gt 0)*(npt-1)
  let nf = mean(e50 lt 0)*(npt-1)
  let partial = abs(mean(e20 gt 0)*(npt-1) - mean(e80 gt 0)*(npt-1))
  let partial = partial + abs(mean(e20 lt 0)*(npt-1) - mean(e80 lt 0)*(npt-1))
  let nrun = partial
  let hsum = 0
  let psum = 1e-30
  let wmin = 1
  let k = 1
  while k <= nr
    meas tran tr_k when v(out_$n)=$&vh rise=$&k
    if k <= nf
      meas tran tf_k when v(out_$n)=$&vh fall=$&k
      let wh = tf_k - tr_k
      if wh < wmin
        let wmin = wh
      end
      if wh < 0.4*tp
        let nrun = nrun + 1
      end
      if k < nr
        let kk = k + 1
        meas tran tr_kk when v(out_$n)=$&vh rise=$&kk
        let wl = tr_kk - tf_k
        if wl < wmin
          let wmin = wl
        end
        if wl < 0.4*tp
          let nrun = nrun + 1
        end
        if tr_k >= ta
          if tr_kk <= tb
            let hsum = hsum + wh
            let psum = psum + tr_kk - tr_k
          end
        end
      end
    end
    let k = k + 1
  end
  let runts = runts + nrun
  let duty_$n = 100*hsum/psum
  let pulses_$n = nr
  let runts_$n = nrun
  echo "outbuf_runts_$n = $&nrun"
  let wmin_$n = wmin/tp
end
* 1 GHz copy: edges, delay, power, input load in the steady window
* each edge timed from its own start, so an edge in progress at 8 ns is not paired with the next
meas tran tr20 when v(out_1)=$&v20 td=8n rise=1
meas tran tr80 when v(out_1)=$&v80 td=$&tr20 rise=1
meas tran tf80 when v(out_1)=$&v80 td=8n fall=1
meas tran tf20 when v(out_1)=$&v20 td=$&tf80 fall=1
meas tran tr10 when v(out_1)=$&v10 td=8n rise=1
meas tran tr90 when v(out_1)=$&v90 td=$&tr10 rise=1
meas tran tinr when v(in_1)=$&vh td=8n rise=1
meas tran toutr when v(out_1)=$&vh td=$&tinr rise=1
meas tran tinf when v(in_1)=$&vh td=8n fall=1
meas tran toutf when v(out_1)=$&vh td=$&tinf fall=1
meas tran iavg avg i(VDD1) from=5n to=12n
meas tran qin integ i(VAM1) from=8n to=8.3n
* stopped clock: OE falls at 5.525 ns (PWL) with IN stuck high since 5.02 ns
meas tran toes when v(oe_s)=$&vh fall=1
meas tran tclr when v(out_s)=$&vh fall=1 td=5.2n
let duty_err = max(abs(duty_1 - 50), max(abs(duty_7 - 50), abs(duty_14 - 50)))
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12
let rise1090_ps = (tr90 - tr10)*1e12
let delay_ps = (toutr - tinr)*1e12
let delayf_ps = (toutf - tinf)*1e12
let power_mw = -iavg*vd*1e3
let cin_ff = qin/vd*1e15
let clr_ns = (tclr - toes)*1e9
echo "outbuf_duty_pct = $&duty_1"
echo "outbuf_duty_pct_700 = $&duty_7"
echo "outbuf_duty_pct_1400 = $&duty_14"
echo "outbuf_duty_err_pct = $&duty_err"
echo "outbuf_rise_ps = $&rise_ps"
echo "outbuf_fall_ps = $&fall_ps"
echo "outbuf_rise_10_90_ps = $&rise1090_ps"
echo "outbuf_delay_ps = $&delay_ps"
echo "outbuf_delay_fall_ps = $&delayf_ps"
echo "outbuf_power_mw = $&power_mw"
echo "outbuf_cin_ff = $&cin_ff"
echo "outbuf_stop_clear_ns = $&clr_ns"
echo "outbuf_pulses_1000 = $&pulses_1"
echo "outbuf_pulses_700 = $&pulses_7"
echo "outbuf_pulses_1400 = $&pulses_14"
echo "outbuf_min_width_t_1000 = $&wmin_1"
echo "outbuf_min_width_t_700 = $&wmin_7"
echo "outbuf_min_width_t_1400 = $&wmin_14"
echo "outbuf_runts = $&runts"
.endc
.end
