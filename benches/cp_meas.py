#!/usr/bin/env python3
"""Charge-pump bench: every figure of the cp block at one or more corners.

  .venv/bin/python benches/cp_meas.py [--corner tt|ss_hot|ff_cold|all] [-j 2] [--plots DIR]

Under signoff ($SIGNOFF_CORNER set) it measures that corner only. Four plain decks a corner,
run one after another (ngspice, one thread each):
  dc     Icp up/down at codes 20/32/50 over VCP = VL-0.1..VH+0.1 (VCP held by a source),
         UP/DN mismatch, UGB offset (DUM - VCP, pump idle), VCP leakage (FORCE low, idle),
         comparator trip points (DC sweeps up and down), idle power.
  step   90 mV VCP steps (100 ps edges) at the range's low end, middle and high end:
         time for DUM to stay within 10 % of the step (9 mV) of VCP's new level.
  force  FORCE high, FSEL VL -> VH and back into 40 pF || 1 pF: settling to 1 % of the step;
         the same with the loop filter's R1 = 11 k in series with the 40 pF (information);
         the step left on VCP when FORCE falls (release kick).
  phase  code 32, VCP at VM, 100 MHz UP/DN pulses (200 ps reset width, 30 ps edges) at 7
         phase offsets -200..+200 ps: net charge per cycle, and power at lock (offset 0).
Supplies: IREF_CP = 10 uA x vdd/1.2 and IB_UGB = 10 uA, ideal sources from VDD, so the power
figures include both bias currents. Figures print as `name = value`; any ngspice error fails.
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
CODES = [20, 32, 50]
PHASES_PS = [-200, -100, -50, 0, 50, 100, 200]
T_REF = 10e-9      # 100 MHz reference
T_RST = 200e-12    # PFD reset width: both pulses at lock
T_EDGE = 30e-12


def bits(code):
    return [(code >> k) & 1 for k in (5, 4, 3, 2, 1, 0)]


def cp_deck(title, vdd, vcp_line, code=32, force="0", fsel=("0", "0"), updn=None, extra=""):
    """The common deck: supplies, bias, taps, controls and the cp instance."""
    b = bits(code)
    updn = updn or {"up": "0", "upb": f"{vdd}", "dn": "0", "dnb": f"{vdd}"}
    lines = [title,
             "vdd vdd 0 {vdd}",
             "iref vdd iref {10u*vdd/1.2}",
             "iugb vdd iugb 10u",
             "vvl vl 0 {0.25*vdd}",
             "vvm vm 0 {0.5*vdd}",
             "vvh vh 0 {0.75*vdd}",
             vcp_line,
             f"vup up 0 {updn['up']}",
             f"vupb upb 0 {updn['upb']}",
             f"vdn dn 0 {updn['dn']}",
             f"vdnb dnb 0 {updn['dnb']}"]
    lines += [f"vb{5 - i} b{5 - i} 0 {vdd * v:g}" for i, v in enumerate(b)]
    lines += [f"vf force 0 {force}", f"vs1 fs1 0 {fsel[0]}", f"vs0 fs0 0 {fsel[1]}",
              "xcp vdd 0 up upb dn dnb iref iugb b5 b4 b3 b2 b1 b0 force fs1 fs0 vl vm vh vcp"
              " vhi vlo cp",
              ".option method=trap",
              extra]
    return "\n".join(lines) + "\n"


def run(body, rundir, name, corner):
    """Title, the corner's header (signoff's if it runs us), the cells, then the deck."""
    lines = body.splitlines()
    rest = "\n".join(lines[1:]) + "\n"
    head = spicelib.header() if os.environ.get("SIGNOFF_HEADER") else spicelib.corner_header(corner)
    text = lines[0] + "\n" + head + spicelib.cells(rest) + "\n" + rest
    return spicelib.run(text, rundir, name)


def load(path):
    """wrdata file with wr_singlescale and wr_vecnames: dict of columns."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


# ---------------------------------------------------------------------------------- dc
def bench_dc(vdd, rundir, corner):
    lo, hi = 0.25 * vdd - 0.1, 0.75 * vdd + 0.1
    vl, vh = 0.25 * vdd, 0.75 * vdd
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "op",
           "let pw = v(vdd)*(-i(vdd))", "print pw",
           "echo cp_idle_ivdd_a = $&pw"]
    for code in CODES:
        for k, v in zip((5, 4, 3, 2, 1, 0), bits(code)):
            ctl.append(f"alter vb{k} dc={vdd * v:g}")
        for state, (u, ub, d, db) in {"idle": (0, 1, 0, 1), "up": (1, 0, 0, 1),
                                      "dn": (0, 1, 1, 0)}.items():
            ctl += [f"alter vup dc={u * vdd:g}", f"alter vupb dc={ub * vdd:g}",
                    f"alter vdn dc={d * vdd:g}", f"alter vdnb dc={db * vdd:g}",
                    f"dc vcp {lo:.4f} {hi + 1e-4:.4f} 0.01",
                    f"wrdata dc_{code}_{state}.txt i(vcp) v(xcp.dum) v(xcp.rep)"]
    # VCP leakage with every unit off (code 0), FORCE low: the forcing buffer and comparators
    ctl += [f"alter vb{k} dc=0" for k in range(6)]
    ctl += ["alter vup dc=0", f"alter vupb dc={vdd:g}", "alter vdn dc=0", f"alter vdnb dc={vdd:g}",
            f"dc vcp {lo:.4f} {hi + 1e-4:.4f} 0.01", "wrdata dc_0_idle.txt i(vcp)"]
    for k, v in zip((5, 4, 3, 2, 1, 0), bits(32)):
        ctl.append(f"alter vb{k} dc={vdd * v:g}")
    # comparators: code 32 idle, DC sweeps up and down through each threshold
    ctl += ["alter vup dc=0", f"alter vupb dc={vdd:g}", "alter vdn dc=0", f"alter vdnb dc={vdd:g}"]
    ctl += [f"dc vcp {vh - 0.04:.4f} {vh + 0.04:.4f} 0.0005", "wrdata cmp_hi_up.txt v(vhi)",
            f"dc vcp {vh + 0.04:.4f} {vh - 0.04:.4f} -0.0005", "wrdata cmp_hi_dn.txt v(vhi)",
            f"dc vcp {vl + 0.04:.4f} {vl - 0.04:.4f} -0.0005", "wrdata cmp_lo_dn.txt v(vlo)",
            f"dc vcp {vl - 0.04:.4f} {vl + 0.04:.4f} 0.0005", "wrdata cmp_lo_up.txt v(vlo)",
            ".endc", ".end"]
    body = cp_deck("cp dc bench", vdd, f"vcp vcp 0 {0.5 * vdd:g}", extra="\n".join(ctl))
    figs, _ = run(body, rundir, "cp_dc", corner)
    out = {}
    mism_all, off_all = [], []
    for code in CODES:
        idle = load(rundir / f"dc_{code}_idle.txt")
        up = load(rundir / f"dc_{code}_up.txt")
        dn = load(rundir / f"dc_{code}_dn.txt")
        v = idle["v-sweep"]
        # each state against idle, so that the bleed (drawn in every state) is in neither
        iup, idn = up["i(vcp)"] - idle["i(vcp)"], idle["i(vcp)"] - dn["i(vcp)"]
        out[f"cp_bleed_ua_{code}"] = -idle["i(vcp)"][np.argmin(abs(v - 0.5 * vdd))] * 1e6
        mism = 100 * (iup - idn) / (0.5 * (iup + idn))
        k = np.argmin(abs(v - 0.5 * vdd))
        out[f"cp_icp_up_ua_{code}"] = iup[k] * 1e6
        out[f"cp_icp_dn_ua_{code}"] = idn[k] * 1e6
        out[f"cp_icp_span_pct_{code}"] = 100 * (max(iup.max(), idn.max())
                                                - min(iup.min(), idn.min())) / (0.5 * (iup[k] + idn[k]))
        out[f"cp_mismatch_max_pct_{code}"] = float(np.max(abs(mism)))
        mism_all.append(np.max(abs(mism)))
        for st in (idle, up, dn):
            off_all.append(np.max(abs(st["v(xcp.dum)"] - v)) if st is idle else 0.0)
        out[f"cp_ugb_offset_mv_{code}"] = 1e3 * np.max(abs(idle["v(xcp.dum)"] - v))
    out["cp_mismatch_max_pct"] = float(max(mism_all))
    out["cp_ugb_offset_mv"] = 1e3 * float(max(off_all))
    out["cp_leak_na"] = 1e9 * float(np.max(abs(load(rundir / "dc_0_idle.txt")["i(vcp)"])))

    def trip(fname, rising_out):
        d = load(rundir / fname)
        x, y = d["v-sweep"], d[list(d)[1]]
        s = y > 0.5 * vdd
        idx = np.nonzero(s != s[0])[0]
        if len(idx) == 0 or s[0] == rising_out:
            return float("nan")
        i = idx[0]
        return float(x[i - 1] + (x[i] - x[i - 1]) * (0.5 * vdd - y[i - 1]) / (y[i] - y[i - 1]))
    out["cp_vhi_trip_v"] = trip("cmp_hi_up.txt", True)
    out["cp_vhi_release_v"] = trip("cmp_hi_dn.txt", False)
    out["cp_vlo_trip_v"] = trip("cmp_lo_dn.txt", True)
    out["cp_vlo_release_v"] = trip("cmp_lo_up.txt", False)
    out["cp_vhi_hyst_mv"] = 1e3 * (out["cp_vhi_trip_v"] - out["cp_vhi_release_v"])
    out["cp_vlo_hyst_mv"] = 1e3 * (out["cp_vlo_release_v"] - out["cp_vlo_trip_v"])
    out["cp_vhi_err_mv"] = 1e3 * (out["cp_vhi_trip_v"] - vh)
    out["cp_vlo_err_mv"] = 1e3 * (out["cp_vlo_trip_v"] - vl)
    out["cp_power_idle_uw"] = 1e6 * (figs["cp_idle_ivdd_a"] + vdd * 20e-6)
    return out


# ---------------------------------------------------------------------------------- step
def bench_step(vdd, rundir, corner):
    lo, mid, hi = 0.25 * vdd - 0.1, 0.5 * vdd, 0.75 * vdd + 0.1
    tr = 100e-12
    # (time, from, to): steps of 90 mV at the low end (up), middle (up, down), high end (down)
    steps = [(20e-9, lo, lo + 0.09), (100e-9, mid, mid + 0.09), (140e-9, mid + 0.09, mid),
             (220e-9, hi, hi - 0.09)]
    pts = [(0.0, lo)]
    level = lo
    for t, a, b in steps:
        if abs(a - level) > 1e-9:         # move to the next level 40 ns ahead, slowly
            pts += [(t - 40e-9, level), (t - 30e-9, a)]
        pts += [(t, a), (t + tr, b)]
        level = b
    pts.append((260e-9, level))
    pwl = " ".join(f"{t:.4g} {v:.5f}" for t, v in pts)
    ctl = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                     "tran 5p 260n 0 20p", "wrdata step.txt v(vcp) v(xcp.dum)", ".endc", ".end"])
    body = cp_deck("cp step bench", vdd, f"vcp vcp 0 pwl({pwl})", extra=ctl)
    run(body, rundir, "cp_step", corner)
    d = load(rundir / "step.txt")
    t, dum = d["time"], d["v(xcp.dum)"]
    worst = 0.0
    out = {}
    for n, (t0, a, b) in enumerate(steps):
        tf = follow_time(t, dum, t0 + tr / 2, a, b, 30e-9)
        out[f"cp_ugb_step_ns_{n}"] = tf * 1e9
        worst = max(worst, tf)
    out["cp_ugb_step_ns"] = worst * 1e9
    return out, d


def follow_time(t, dum, t0, a, b, window):
    """Time from t0 until DUM stays within 10 % of the step (b - a) of VCP's new level b.

    A buffer that never gets there scores the whole window. The target is VCP itself, not DUM's
    own final value, so a dead or offset buffer cannot pass."""
    t = np.asarray(t, float)
    dum = np.asarray(dum, float)
    if t.size != dum.size or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(dum))):
        raise ValueError("the step's waveform is missing, short or holds a NaN")
    if a == b or not (t[0] <= t0 and t0 + window <= t[-1]):
        raise ValueError("the step has no size, or its window reaches outside the waveform")
    m = (t >= t0) & (t <= t0 + window)
    bad = t[m][np.abs(dum[m] - b) > 0.1 * abs(b - a)]
    if len(bad) and bad[-1] >= t[m][-1]:
        return window
    return float(bad[-1] - t0) if len(bad) else 0.0


# ---------------------------------------------------------------------------------- force
def bench_force(vdd, rundir, corner, r1=False):
    vl, vh = 0.25 * vdd, 0.75 * vdd
    t1, t2, t3 = 2e-6, 5e-6, 8e-6
    if r1:
        lf = "rr1 vcp vc1 11k\ncc1 vc1 0 40p\ncc2 vcp 0 1p\n.ic v(vcp)={0.25*vdd} v(vc1)={0.25*vdd}"
    else:
        lf = "cc1 vcp 0 40p\ncc2 vcp 0 1p\n.ic v(vcp)={0.25*vdd}"
    # FSEL1 goes high at t1 (VL -> VH) and low at t2 (VH -> VL); FORCE falls at t3
    fs1 = f"pwl(0 0 {t1:.4g} 0 {t1 + 100e-12:.4g} {vdd:g} {t2:.4g} {vdd:g} {t2 + 100e-12:.4g} 0)"
    force = f"pwl(0 {vdd:g} {t3:.4g} {vdd:g} {t3 + 100e-12:.4g} 0)"
    fname = "force_r1.txt" if r1 else "force.txt"
    ctl = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                     f"tran 1n {t3 + 1e-6:.4g} 0 2n", f"wrdata {fname} v(vcp)", ".endc", ".end"])
    body = cp_deck("cp force bench", vdd, lf, force=force, fsel=(fs1, "0"),
                   extra=ctl)
    run(body, rundir, "cp_force_r1" if r1 else "cp_force", corner)
    d = load(rundir / fname)
    t, v = d["time"], d["v(vcp)"]
    out = {}
    res = []
    for t0, t_end, target in ((t1, t2, vh), (t2, t3, vl)):
        m = (t >= t0) & (t <= t_end)
        final = v[m][-1]
        step = abs(vh - vl)
        bad = t[m][np.abs(v[m] - final) > 0.01 * step]
        res.append(((bad[-1] - t0) if len(bad) else 0.0, final - target))
    tag = "_r1" if r1 else ""
    out[f"cp_force_settle_us{tag}"] = res[0][0] * 1e6
    out[f"cp_force_settle_dn_us{tag}"] = res[1][0] * 1e6
    if not r1:
        out["cp_force_err_vh_mv"] = res[0][1] * 1e3
        out["cp_force_err_vl_mv"] = res[1][1] * 1e3
        before = v[np.argmin(abs(t - (t3 - 50e-9)))]
        out["cp_release_kick_mv"] = 1e3 * float(v[-1] - before)   # FORCE falls: charge left on VCP
    else:
        before = v[np.argmin(abs(t - (t3 - 50e-9)))]
        out["cp_release_kick_mv_r1"] = 1e3 * float(v[-1] - before)
    return out, d


# ---------------------------------------------------------------------------------- phase
def bench_phase(vdd, rundir, corner):
    n_cyc, n_meas = 6, 3
    t0 = 2e-9
    ta, tb = (n_cyc - n_meas) * T_REF + 1e-9, n_cyc * T_REF + 1e-9   # whole cycles
    out = {}
    curve = []
    ivdd0 = None
    for ph in PHASES_PS:
        p = ph * 1e-12
        tup, tdn = (t0, t0 + p) if p >= 0 else (t0 - p, t0)
        wup = T_RST + max(p, 0.0)       # the leading pulse starts first, both end together
        wdn = T_RST + max(-p, 0.0)

        def pulse(v1, v2, td, w):
            return (f"pulse({v1:g} {v2:g} {td:.5g} {T_EDGE:.3g} {T_EDGE:.3g} "
                    f"{w - T_EDGE:.5g} {T_REF:.5g})")
        updn = {"up": pulse(0, vdd, tup, wup), "upb": pulse(vdd, 0, tup, wup),
                "dn": pulse(0, vdd, tdn, wdn), "dnb": pulse(vdd, 0, tdn, wdn)}
        tag = f"{ph:+d}".replace("+", "p").replace("-", "m")
        ctl = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {tb + 0.37e-9:.5g} 0 10p",   # some end/step pairs stall ngspice on its last step
               f"meas tran q integ i(vcp) from={ta:.5g} to={tb:.5g}",
               f"meas tran iv avg i(vdd) from={ta:.5g} to={tb:.5g}",
               "echo cp_q_c = $&q", "echo cp_ivdd_a = $&iv"]
        if ph in (0, 200):
            ctl.append(f"wrdata lock_{tag}.txt v(vcp) i(vcp) v(xcp.dum) v(xcp.ns) v(xcp.ps) v(up) v(dn)")
        ctl += [".endc", ".end"]
        body = cp_deck("cp phase bench", vdd, f"vcp vcp 0 {0.5 * vdd:g}", updn=updn,
                       extra="\n".join(ctl))
        tag = f"{ph:+d}".replace("+", "p").replace("-", "m")
        figs, _ = run(body, rundir, f"cp_phase_{tag}", corner)
        q = figs["cp_q_c"] / n_meas * 1e15            # fC per cycle, into VCP positive
        out[f"cp_q_fc_{tag}"] = q
        curve.append((ph, q))
        if ph == 0:
            ivdd0 = figs["cp_ivdd_a"]
    out["cp_power_uw"] = 1e6 * vdd * (-ivdd0 + 20e-6)
    ph = np.array([c[0] for c in curve], float)
    q = np.array([c[1] for c in curve])
    sel = np.abs(ph) >= 50
    slope = np.polyfit(ph[sel], q[sel], 1)[0]         # fC/ps = mA; x1e3 -> uA
    out["cp_kpd_ua"] = slope * 1e3
    out["cp_q0_fc"] = float(q[ph == 0][0])
    out["cp_phase_offset_ps"] = float(-q[ph == 0][0] / slope)
    return out, curve


def measure(corner, plots=None):
    vdd = spicelib.vdd() if os.environ.get("SIGNOFF_CORNER") else spicelib.corner(corner)["vdd"]
    base = Path(os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build") / "cp_meas" / corner
    base.mkdir(parents=True, exist_ok=True)
    out = {}
    out.update(bench_dc(vdd, base, corner))
    o, step = bench_step(vdd, base, corner)
    out.update(o)
    o, force = bench_force(vdd, base, corner)
    out.update(o)
    o, force_r1 = bench_force(vdd, base, corner, r1=True)
    out.update(o)
    o, curve = bench_phase(vdd, base, corner)
    out.update(o)
    if plots:
        make_plots(corner, vdd, base, step, force, force_r1, curve, Path(plots))
    return out


def make_plots(corner, vdd, base, step, force, force_r1, curve, pdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pdir.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    for code in CODES:
        up = load(base / f"dc_{code}_up.txt")
        dn = load(base / f"dc_{code}_dn.txt")
        idle = load(base / f"dc_{code}_idle.txt")["i(vcp)"]
        v = up["v-sweep"]
        iu, idn = up["i(vcp)"] - idle, idle - dn["i(vcp)"]
        ax[0].plot(v, iu * 1e6, label=f"up {code}")
        ax[0].plot(v, idn * 1e6, "--", label=f"down {code}")
        ax[1].plot(v, 200 * (iu - idn) / (iu + idn), label=f"code {code}")
    ax[0].set_xlabel("VCP (V)"); ax[0].set_ylabel("Icp (uA)"); ax[0].legend(fontsize=7, ncol=3)
    ax[1].set_xlabel("VCP (V)"); ax[1].set_ylabel("up - down (%)"); ax[1].legend(fontsize=7)
    ax[1].axhline(3, color="k", lw=0.5); ax[1].axhline(-3, color="k", lw=0.5)
    fig.suptitle(f"cp pump currents, {corner}")
    fig.tight_layout(); fig.savefig(pdir / f"cp_icp_{corner}.png", dpi=90); plt.close(fig)
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.6))
    ph = [c[0] for c in curve]; q = [c[1] for c in curve]
    ax[0].plot(ph, q, "o-"); ax[0].set_xlabel("phase offset, UP leading (ps)")
    ax[0].set_ylabel("net charge per cycle (fC)"); ax[0].grid(True)
    ax[0].set_title("current versus phase, code 32")
    t, v = force["time"], force["v(vcp)"]
    ax[1].plot(t * 1e6, v, label="40 pF || 1 pF")
    ax[1].plot(force_r1["time"] * 1e6, force_r1["v(vcp)"], label="1 pF || (11 k + 40 pF)")
    ax[1].set_xlabel("time (us)"); ax[1].set_ylabel("VCP (V)"); ax[1].legend(fontsize=7)
    ax[1].set_title("FORCE: FSEL VL -> VH -> VL, release")
    fig.suptitle(f"cp, {corner}")
    fig.tight_layout(); fig.savefig(pdir / f"cp_phase_force_{corner}.png", dpi=90); plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, ss_hot, ff_cold or all (default all)")
    ap.add_argument("-j", type=int, default=1, help="corners at once (at most 2)")
    ap.add_argument("--plots", default=None, help="folder for PNG plots")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER"):
        corners = [spicelib.corner_name()]
    elif a.corner in (None, "all"):
        corners = CORNERS
    else:
        corners = [a.corner]
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(a.j, 2))) as pool:
            results = list(pool.map(lambda c: measure(c, a.plots), corners))
    except spicelib.SpiceError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for c, r in zip(corners, results):
        if len(corners) > 1:
            print(f"# corner {c}")
        for k, v in r.items():
            print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
