"""ref_spur: the reference spur from the transistor detector, pump and filter, one corner.

By hand:  .venv/bin/python benches/ref_spur.py --corner tt [--word 10] [--frac]
"""
import argparse
import math
import os
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402

FREF = 100e6
TREF = 1.0 / FREF
WORD = 10.0                # the integer channel: 1000 MHz, the highest Icp x Kvco product
HARMONICS = 3              # ripple harmonics of the reference read and turned into spurs
MAX_STEP = 20e-12
EDGE = 50e-12              # source edges into the kit-inverter drivers
HIGH = 3e-9                # a source pulse's width: the curve's +3 ns and -3 ns cycles put edges 4 ns apart
T_FIRST = 5e-9             # the first REF edge at the source
PROBE_CYCLES = 12          # cycles a run of the phase-offset search
PROBE_SKIP = 6             # cycles left out before the search reads its charge
SPUR_CYCLES = 16           # cycles of the spur run
# settling cycles before the ripple window (R3 C3 and R1 C2 are ~10 ns); in a 26-cycle run at tt
# the 9-cycle windows from cycle 4 to 16 read every harmonic within 0.02 dB of each other
SPUR_SKIP = 6
# either side of the bleed's lock point (FB about 0.25 Tref late), both on the UP side's straight line
PROBE_OFFSETS = (2.2e-9, 2.8e-9)
# the modulator's +-3 ns, alternating in sign, then the UP side out to 7 ns for a bleed's lock point
CURVE_DT_NS = (0.0, 3.0, -3.0, 2.0, -2.0, 1.0, -1.0, 0.5, -0.5, 0.2, -0.2, 0.1, -0.1, 0.05, -0.05,
               4.0, 5.0, 6.0, 7.0)
CURVE_SKIP = 4             # cycles at zero offset before the curve's sequence


# ---------------------------------------------------------------- measurement

def ripple(t, v, f0, t0, cycles, harmonics=HARMONICS, points=64):
    """Peak amplitudes of v's harmonics 1..harmonics of f0 over `cycles` whole periods from t0.

    v is resampled on a uniform grid and fitted by least squares with a constant, a slope (the
    filter's residual drift) and the harmonics' cosines and sines, so that a drift does not leak
    into the harmonics. Returns (amplitudes, slope in V/s)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("ripple needs a finite waveform of two or more points")
    if not (f0 > 0 and cycles >= 1 and harmonics >= 1):
        raise ValueError("ripple needs f0 > 0, one cycle or more and one harmonic or more")
    t1 = t0 + cycles / f0
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise ValueError(f"the window {t0:.4g}..{t1:.4g} s is outside the waveform")
    n = int(cycles * points * max(harmonics, 2))
    tu = t0 + (np.arange(n) + 0.5) * (t1 - t0) / n
    vu = np.interp(tu, t, v)
    x = 2 * np.pi * f0 * (tu - t0)
    cols = [np.ones(n), tu - tu.mean()]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    coef = np.linalg.lstsq(np.column_stack(cols), vu, rcond=None)[0]
    amps = np.hypot(coef[2::2], coef[3::2])
    return amps, float(coef[1])


def spur_dbc(kvco, amplitude, h_rel, harmonic=1, fref=FREF):
    """Spur of a VCTRL tone at harmonic x fref: narrowband FM with index Kvco v |H| / (k fref);
    each sideband is half the index: 20 log10(Kvco v |H| / (2 k fref))."""
    for name, x in (("kvco", kvco), ("amplitude", amplitude), ("h_rel", h_rel), ("fref", fref)):
        if not (np.isfinite(x) and x > 0):
            raise ValueError(f"spur_dbc: {name} must be finite and positive, got {x}")
    if harmonic < 1:
        raise ValueError("spur_dbc: the harmonic is 1 or more")
    return 20 * math.log10(kvco * amplitude * h_rel / (2 * harmonic * fref))


def window_charges(t, i, bounds):
    """Charge (C) of i between each pair of neighbouring bounds: trapezoids on the run's points."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.size < 2 or t.size != i.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("window_charges needs a finite waveform of two or more points")
    bounds = np.asarray(bounds, float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("the charge windows' bounds must rise")
    if bounds[0] < t[0] or bounds[-1] > t[-1] * (1 + 1e-12):
        raise ValueError("a charge window is outside the waveform")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.diff(np.interp(bounds, t, q))


def cycle_charges(t, i, starts, period=TREF):
    """Charge (C) of i over each window [start, start + period)."""
    starts = np.asarray(starts, float)
    if starts.size == 0:
        raise ValueError("no charge windows")
    return np.array([window_charges(t, i, [s, s + period])[0] for s in starts])


def zero_crossing(x, y):
    """x where the line through two points (x0, y0), (x1, y1) crosses zero."""
    (x0, x1), (y0, y1) = x, y
    if not np.all(np.isfinite([x0, x1, y0, y1])) or y1 == y0:
        raise ValueError(f"no zero crossing through ({x0}, {y0}) and ({x1}, {y1})")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


# ---------------------------------------------------------------- decks

def edge_pwl(edges, vdd, high=HIGH):
    edges = np.asarray(edges, float)
    if edges.size == 0 or edges[0] < EDGE or np.any(np.diff(edges) <= high + EDGE):
        raise ValueError(f"source edges must start after {EDGE:g} s and be over {high + EDGE:g} s apart")
    pts = ["0 0"]
    for e in edges:
        pts.append(f"{e - EDGE / 2:.6e} 0 {e + EDGE / 2:.6e} {vdd:g} "
                   f"{e + high - EDGE / 2:.6e} {vdd:g} {e + high + EDGE / 2:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def pump_deck(vdd, code, band, vctrl, ref_edges, fb_edges, tstop, raw="pump.raw"):
    """Bias, detector, pump, filter and v2i (into the ring's tuning input) as transistors; REF and FB
    from pwl edges through kit-inverter drivers; a 0 V meter between the pump and the filter."""
    from corner import BIAS_NODESET, LF_INNER, bits, ring_input
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    band_nodes = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L = ["ref spur pump run", f".include {ROOT}/benches/drivers.sp",
         "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         f"vrefs REFS 0 {edge_pwl(ref_edges, vdd)}",
         f"vfbs FBS 0 {edge_pwl(fb_edges, vdd)}",
         "xdref VDD 0 REFS REF clock_driver",
         "xdfb VDD 0 FBS FB clock_driver",
         "xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias",
         "xpfd VDD 0 REF FB UP UPB DN DNB pfd",
         f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCPP VHI VLO cp",
         "vmeter VCPP VCP 0",
         "xlf VCP VCTRL 0 lf",
         f"xv2i VDD 0 EN VCTRL IB_V2I {band_nodes} ITUNE v2i",
         "xring VDD 0 ITUNE IB_RING ring_input",
         "vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}"]
    L += [f"v{n} {n} 0 {'{vdd}' if b else 0}" for n, b in bits("ICP", code, 6) + bits("BAND", band, 4)]
    L += ring_input(spicelib.cells(), band)
    # operating point with the filter at the channel's VCTRL: bias, servos and replica start settled
    L.append(".ic " + " ".join(f"v({n})={vctrl:.6g}" for n in
                               ["VCTRL", "VCP"] + [f"xlf.{n}" for n in LF_INNER]))
    L += [BIAS_NODESET, ".option method=trap", ".control",
          "save v(vctrl) v(vcp) i(vmeter) v(ref) v(fb)",
          f"tran {MAX_STEP / 2:g} {tstop:.6e} 0 {MAX_STEP:g}",
          "set filetype=binary", f"write {raw}", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_pump(rundir, vdd, code, band, vctrl, ref_edges, fb_edges, tstop, name):
    body = pump_deck(vdd, code, band, vctrl, ref_edges, fb_edges, tstop, f"{name}.raw")
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    t0 = time.time()
    spicelib.run(text, Path(rundir), name)
    w = spicelib.read_raw(Path(rundir) / f"{name}.raw")
    w["cpu_s"] = time.time() - t0
    # ngspice's i(vmeter) runs into the meter's + terminal, from the pump: charge into VCP
    w["i_pump"] = w["i(vmeter)"]
    return w


def v2i_transfer(rundir, band, vctrl, freqs=tuple(k * FREF for k in range(1, HARMONICS + 1)),
                 f_dc=1e3):
    """|ITUNE / VCTRL| at each of freqs over its value at f_dc: the v2i (with the bias block) into
    the whole ring's tuning input, from the operating point at vctrl (AC runs)."""
    from corner import BIAS_NODESET, bits
    band_nodes = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L = ["v2i transfer", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         "xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias",
         f"vc VCTRL 0 dc {vctrl:.6g} ac 1",
         f"xv2i VDD 0 EN VCTRL IB_V2I {band_nodes} ITUNE v2i",
         "vmeter ITUNE ITUNE_R 0",
         f"xring VDD 0 EN ITUNE_R IB_RING {band_nodes} VCO ring",
         "cl VCO 0 20f"]
    L += [f"v{n} {n} 0 {'{vdd}' if b else 0}" for n, b in bits("BAND", band, 4)]
    L += [BIAS_NODESET, ".control", f"ac lin 1 {f_dc:g} {f_dc:g}", "let h_0 = mag(vmeter#branch)",
          "print h_0"]
    for k, f in enumerate(freqs, 1):
        L += [f"ac lin 1 {f:g} {f:g}", f"let h_{k} = mag(vmeter#branch)", f"print h_{k}"]
    L += [".endc", ".end"]
    body = "\n".join(L) + "\n"
    text = "v2i transfer\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(L[1:]) + "\n"
    figs, _ = spicelib.run(text, Path(rundir), "v2i_ac")
    h0 = figs.get("h_0")
    if not h0 or not math.isfinite(h0):
        raise SpiceError("v2i transfer: no DC gain")
    return [figs[f"h_{k}"] / h0 for k in range(1, len(freqs) + 1)], h0


# ---------------------------------------------------------------- the bench

def channel(word):
    """Band, VCTRL and Kvco of an integer channel: from the corner's shared band table, the band
    that holds the target with 3 % guard."""
    from corner import corner_bands, choose_band
    table, pts = corner_bands()
    band, vctrl, kvco = choose_band(table, pts, word * FREF)
    return dict(band=band, vctrl=vctrl, kvco=kvco, table=table, pts=pts)


def one_by_one(calls):
    return [c() for c in calls]


def static_offset(rundir, vdd, code, band, vctrl, run_all=one_by_one):
    """FB's lateness at the source for zero net charge a cycle (the loop's static phase offset),
    from two runs at PROBE_OFFSETS through the line of their mean charge. run_all takes the runs
    as a list of calls and returns their results in order (the blocks bench runs them side by side)."""
    ref = [T_FIRST + k * TREF for k in range(PROBE_CYCLES)]
    tstop = T_FIRST + PROBE_CYCLES * TREF
    runs = run_all([partial(run_pump, Path(rundir) / f"probe{k}", vdd, code, band, vctrl, ref,
                            [e + off for e in ref], tstop, f"probe{k}")
                    for k, off in enumerate(PROBE_OFFSETS)])
    q, cpu = [], 0.0
    for w in runs:
        starts = np.array(ref[PROBE_SKIP:-1]) - 2e-9
        q.append(float(np.mean(cycle_charges(w["time"], w["i_pump"], starts))))
        cpu += w["cpu_s"]
    return zero_crossing(PROBE_OFFSETS, q), q, cpu


def ref_spur(rundir, word=WORD, band=None, vctrl=None, kvco=None, code=None, offset=None,
             run_all=one_by_one):
    """ref_spur_dbc and what it measured, on the integer channel `word` at the corner in force.

    band, vctrl (V) and kvco (Hz/V) default to this bench's own band measurement; code (ICP, 1 uA
    units) to the trim formula; offset (FB's lateness, s) to the zero-charge search. The spur is
    the worst of the ripple's harmonics 1..HARMONICS, each through the v2i's transfer at its
    frequency: 20 log10(Kvco v_k |H(k fref) / H(0)| / (2 k fref))."""
    from corner import icp_code
    rundir = Path(rundir)
    vdd = spicelib.vdd()
    t_cpu = time.time()
    out = {}
    if band is None or vctrl is None or kvco is None:
        ch = channel(word)
        band = ch["band"] if band is None else band
        vctrl = ch["vctrl"] if vctrl is None else vctrl
        kvco = ch["kvco"] if kvco is None else kvco
    code = icp_code(word, kvco) if code is None else code
    out.update(ref_spur_band=band, ref_spur_vctrl_v=vctrl, ref_spur_kvco_mhz_per_v=kvco / 1e6,
               ref_spur_icp_code=code)
    if offset is None:
        offset, q, _ = static_offset(rundir / "probe", vdd, code, band, vctrl, run_all)
        out.update(ref_spur_q_lo_fc=q[0] * 1e15, ref_spur_q_hi_fc=q[1] * 1e15)
    out["ref_spur_offset_ps"] = offset * 1e12

    ref = [T_FIRST + k * TREF for k in range(SPUR_CYCLES)]
    tstop = T_FIRST + SPUR_CYCLES * TREF
    w, (h, h0) = run_all([partial(run_pump, rundir / "spur", vdd, code, band, vctrl, ref,
                                  [e + offset for e in ref], tstop, "spur"),
                          partial(v2i_transfer, rundir / "v2i", band, vctrl)])
    t0 = ref[SPUR_SKIP] - 2e-9
    cycles = SPUR_CYCLES - SPUR_SKIP - 1
    amps, slope = ripple(w["time"], w["v(vctrl)"], FREF, t0, cycles)
    q = cycle_charges(w["time"], w["i_pump"], t0 + np.arange(cycles) * TREF)
    spurs = [spur_dbc(kvco, a, hk, k + 1) for k, (a, hk) in enumerate(zip(amps, h))]
    out["ref_spur_dbc"] = max(spurs)
    for k, (s, a, hk) in enumerate(zip(spurs, amps, h), 1):
        out[f"ref_spur_h{k}_dbc"] = s
        out[f"vctrl_ripple_h{k}_uv"] = a * 1e6
        out[f"v2i_h{k}_rel"] = hk
    out.update(v2i_dc_ua_per_v=h0 * 1e6, vctrl_drift_mv_per_us=slope * 1e-3,
               ref_spur_net_charge_fc=float(np.mean(q)) * 1e15,
               ref_spur_run_points=len(w["time"]), ref_spur_cpu_min=(time.time() - t_cpu) / 60)
    return out


def curve_edges(dt_ns=CURVE_DT_NS):
    """REF and FB source edges of the curve's run: CURVE_SKIP cycles at zero, then one cycle at each
    offset of dt_ns, and one more REF edge (FB at the last offset) to close the last cycle."""
    dts = [0.0] * CURVE_SKIP + [x * 1e-9 for x in dt_ns]
    ref = [T_FIRST + k * TREF for k in range(len(dts) + 1)]
    fb = [r + d for r, d in zip(ref, dts + dts[-1:])]
    return ref, fb, dts


def charge_curve_interim(rundir, code, band, vctrl, dt_ns=CURVE_DT_NS):
    """Charge per cycle (C) against phase error (s, FB late positive: UP first) with the real filter:
    one run whose cycles take the offsets of dt_ns in turn (over +-3 ns alternating in sign, as the
    modulator's do, then out to +7 ns) through the transistor detector and pump. Returns (dt, q)
    sorted by dt."""
    vdd = spicelib.vdd()
    ref, fb, dts = curve_edges(dt_ns)
    tstop = ref[-1] + TREF
    w = run_pump(rundir, vdd, code, band, vctrl, ref, fb, tstop, "curve")
    # each cycle's window opens half a nanosecond before its first edge and closes at the next one's
    bounds = [r + min(d, 0.0) - 0.5e-9 for r, d in zip(ref[CURVE_SKIP:], dts[CURVE_SKIP:] + dts[-1:])]
    q = window_charges(w["time"], w["i_pump"], bounds)
    dt = np.array(dts[CURVE_SKIP:])
    order = np.argsort(dt)
    dt, q = dt[order], q[order]
    keep = np.concatenate([[True], np.diff(dt) > 0])
    return dt[keep], q[keep]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--word", type=float, default=WORD)
    ap.add_argument("--frac", action="store_true",
                    help="also the pump's interim charge curve and the model's fractional spur sweep")
    ap.add_argument("--bleed", type=float, default=None,
                    help="with --frac: the sweep again with this further constant current drawn "
                         "from VCP (x Icp), beside the pump's own bleed")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        if a.word != round(a.word) or not 7 <= a.word <= 10:
            raise ValueError(f"word {a.word}: the reference spur is read on an integer channel 7..10")
        rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ref_spur" / spicelib.corner_name())
        ch = channel(a.word)
        table, pts, band, vctrl, kvco = ch["table"], ch["pts"], ch["band"], ch["vctrl"], ch["kvco"]
        out = ref_spur(rundir, a.word, band, vctrl, kvco)
        if a.frac:
            out.update(frac_from_bench(rundir, out, table, pts, a.bleed))
        for k, val in out.items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


def frac_from_bench(rundir, ref, table, pts, bleed=None):
    """The model's fractional spur sweep on this corner's blocks: the filter probed, the band
    table, ICP by the trim formula, the interim charge curve at the reference channel's code."""
    from corner import choose_band, icp_code, probe_filter
    from model import spur
    from model.linear import LoopFilter
    t0 = time.time()
    flt = probe_filter(rundir)
    filt = LoopFilter(flt["r1"], flt["c1"], flt["c2"], flt["r3"], flt["c3"])
    code = int(ref["ref_spur_icp_code"])
    dt, q = charge_curve_interim(rundir / "curve", code, int(ref["ref_spur_band"]), ref["ref_spur_vctrl_v"])
    big = abs(dt) >= 0.5e-9
    out = {"curve_q0_fc": float(np.interp(0.0, dt, q)) * 1e15,
           "curve_kpd_ua": float(np.polyfit(dt[big], q[big], 1)[0]) * 1e6,
           "curve_updn_pct": 100 * float((np.interp(3e-9, dt, q) + np.interp(-3e-9, dt, q))
                                         / (0.5 * (np.interp(3e-9, dt, q) - np.interp(-3e-9, dt, q)))),
           "curve_cpu_min": (time.time() - t0) / 60}

    def chan(n):
        b, vc, kv = choose_band(table, pts, n * FREF)
        c = icp_code(n, kv)
        return dict(kvco=kv, icp=c * 1e-6, vctrl=vc, band=b, code=c)
    res = spur.frac_spur(filt, chan, curve=(dt, q), curve_code=code)
    print("word        offset kHz   worst dBc   at kHz   floor dBc  band  code  Kvco MHz/V  phase error ns")
    for r in res.rows:
        print(f"{r['N']:.7f} {r['offset_hz'] / 1e3:10.2f} {r['dbc']:10.2f} {r['f_hz'] / 1e3:10.2f} "
              f"{r['floor_dbc']:9.2f} {r['band']:5d} {r['icp'] * 1e6:5.0f} {r['kvco'] / 1e6:10.1f}  "
              f"{r['dt_min_ns']:.2f}..{r['dt_max_ns']:.2f}")
    out.update(res)
    if bleed:
        b = spur.frac_spur(filt, chan, curve=(dt, q), curve_code=code, bleed=bleed)
        out.update(frac_spur_bleed_dbc=b["frac_spur_dbc"], frac_spur_bleed_word=b["frac_spur_word"],
                   frac_spur_bleed_dt_min_ns=min(r["dt_min_ns"] for r in b.rows),
                   frac_spur_bleed_outside_pct=b["frac_spur_outside_pct"],
                   ref_spur_bleed_dbc=spur.bleed_ref_spur_dbc(
                       filt, code * 1e-6, ref["ref_spur_kvco_mhz_per_v"] * 1e6, bleed, ref["v2i_h1_rel"]))
    return out


if __name__ == "__main__":
    sys.exit(main())
