"""v2i AC bench: ITUNE/VCTRL into the ring's tuning input over a VCTRL grid, one corner.

Run by hand: .venv/bin/python benches/v2i_ac.py --corner ss_hot
"""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib                         # noqa: E402

BANDS = (0, 7, 8, 15)
GRID_STEP = 0.01
GRID_MARGIN = 0.1
F_LAG = 2.5e6
F_REF = 100e6
STEP_V = 5e-3
STEP_AT = 150e-9
STEP_END = 750e-9
STEP_DT = 20e-12
SETTLE_FROM = 550e-9

# IB_V2I and IB_RING come from the bias block; ITUNE reaches the ring through a 0 V source that
# reads the current.
FIXTURE = """\
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VCT vctrl vstep dc {0.5*vdd} ac 1
VST vstep 0 dc 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
XB vdd 0 en ibv2i ibugb ibring icp vl vm vh bias
XDugb ibugb ibugb 0 0 sg13_lv_nmos w=2u l=1u
XDicp icp icp 0 0 sg13_lv_nmos w=2u l=1u
XV vdd 0 en vctrl ibv2i b3 b2 b1 b0 itune v2i
VIT itune itr 0
XR vdd 0 en itr ibring b3 b2 b1 b0 vco ring
CL vco 0 20f
* the bias loop's ladder is singular at the zero-current start without a nodeset
.nodeset v(xb.x)=0.6 v(xb.vbn)=0.25 v(xb.vbp)=0.71 v(xb.g)=0.71 v(xb.vpc)=0.62
"""


def band_lines(band, vdd):
    return [f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0:g}" for bit in range(4)]


def grid(vl, vh, vdd):
    """VCTRL points from VL - 0.1 to VH + 0.1 in 10 mV steps, inside the rails."""
    lo = max(vl - GRID_MARGIN, 0.05)
    hi = min(vh + GRID_MARGIN, vdd)
    n = int(math.floor((hi - lo) / GRID_STEP + 1e-9))
    return [round(lo + k * GRID_STEP, 4) for k in range(n + 1)]


def deck(body):
    return spicelib.assemble("\n".join(body) + "\n", title="v2i AC bench")


def levels(out):
    """VL, VM, VH from the bias block, and ITUNE at VH and at VCTRL = vdd in band 8."""
    vdd = spicelib.vdd()
    body = [FIXTURE, ".control", "set noaskquit", "op",
            "echo vl_v = $&v(vl)", "echo vm_v = $&v(vm)", "echo vh_v = $&v(vh)",
            *band_lines(8, vdd), "alter vct dc = $&v(vh)", "op",
            "let ivh_ua = i(vit) * 1e6", "echo itune_vh_ua = $&ivh_ua",
            f"alter vct dc = {vdd:g}", "op",
            "let irail_ua = i(vit) * 1e6", "echo itune_vdd_ua = $&irail_ua",
            ".endc", ".end"]
    figs, _ = spicelib.run(deck(body), out, "v2i_levels")
    return figs


def sweep(out, band, points):
    """One AC sweep a grid point; the transfer written to ac_<band>_<k>.txt."""
    vdd = spicelib.vdd()
    body = [FIXTURE, ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
            *band_lines(band, vdd)]
    for k, vc in enumerate(points):
        body += [f"alter vct dc = {vc:g}", "ac dec 40 10k 200meg",
                 "let hre = real(i(vit))", "let him = imag(i(vit))",
                 f"wrdata ac_{band}_{k}.txt hre him", "destroy"]
    body += [f"echo sweep_done_{band} = 1", ".endc", ".end"]
    figs, _ = spicelib.run(deck(body), out / f"band{band}", f"v2i_ac_{band}")
    if figs.get(f"sweep_done_{band}") != 1:
        raise spicelib.SpiceError(f"band {band}: the AC deck did not reach its end")
    return [load(out / f"band{band}" / f"ac_{band}_{k}.txt") for k in range(len(points))]


def load(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: three columns expected")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure(f, h):
    """Gain at 10 kHz (uA/V), peak over it (dB) and its frequency, phase shift at 2.5 MHz
    (deg, lag or lead), gain at 100 MHz (dB)."""
    if not (np.all(np.isfinite(h)) and abs(h[0]) > 0):
        raise ValueError("the transfer has no finite gain at 10 kHz")
    rel = h / h[0]
    db = 20 * np.log10(np.abs(rel))
    k = int(np.argmax(db))
    phase = np.degrees(np.unwrap(np.angle(rel)))
    lf = np.log10(f)
    lag = float(np.interp(math.log10(F_LAG), lf, phase))
    h100 = float(np.interp(math.log10(F_REF), lf, db))
    return abs(h[0]) * 1e6, float(db[k]), float(f[k]), abs(lag), h100


def period_means(t, vco, i, level):
    """ITUNE averaged over each VCO period (rising crossings of level): (mid-times, means)."""
    up = np.nonzero((vco[:-1] < level) & (vco[1:] >= level))[0]
    if up.size < 3:
        raise ValueError("the ring did not run in the step's transient")
    edges = t[up] + (level - vco[up]) / (vco[up + 1] - vco[up]) * (t[up + 1] - t[up])
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    charge = np.interp(edges, t, area)
    return (edges[1:] + edges[:-1]) / 2, np.diff(charge) / np.diff(edges)


def step(out, band, vc):
    """A 5 mV VCTRL step at one point with the ring running: ITUNE averaged over each ring
    period, so that its kickback drops out and only the v2i's own response is left."""
    vdd = spicelib.vdd()
    fixture = FIXTURE.replace("VST vstep 0 dc 0",
                              f"VST vstep 0 dc 0 pulse(0 {STEP_V:g} {STEP_AT:g} 10p 10p 1 2)")
    body = [fixture, ".ic v(xr.n1)=0", ".option method=trap", ".control", "set noaskquit",
            *band_lines(band, vdd), f"alter vct dc = {vc:g}",
            f"tran {STEP_DT:g} {STEP_END:g} 0 {STEP_DT:g}", "set wr_singlescale", "set wr_vecnames",
            "let it = i(vit)", "let vout = v(vco)", "wrdata step.txt vout it", ".endc", ".end"]
    spicelib.run(deck(body), out / "step", "v2i_step")
    data = np.loadtxt(out / "step" / "step.txt", skiprows=1, ndmin=2)
    t, i = period_means(data[:, 0], data[:, 1], data[:, 2], vdd / 2)
    before = float(np.mean(i[(t > STEP_AT - 50e-9) & (t < STEP_AT)]))
    after = float(np.mean(i[t >= SETTLE_FROM]))
    size = after - before
    if size == 0:
        raise ValueError("the step left ITUNE unchanged")
    post = i[t > STEP_AT] - after
    overshoot = max(0.0, float(np.max(post / size)))
    ringing = float(np.ptp(i[t >= SETTLE_FROM])) / abs(size)
    return size * 1e6, overshoot * 100, ringing * 100


def main(argv=None):
    ap = argparse.ArgumentParser(description="ITUNE/VCTRL of the v2i over a VCTRL grid, one corner.")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--bands", default=",".join(map(str, BANDS)))
    ap.add_argument("--span", default=None, help="LO,HI in V: a part of the grid")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        name = spicelib.corner_name()
        out = Path(a.out or os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build" / "v2i_ac" / name)
        bands = [int(b) for b in a.bands.split(",")]
        vdd = spicelib.vdd()
        lv = levels(out)
        points = grid(lv["vl_v"], lv["vh_v"], vdd)
        if a.span:
            lo, hi = (float(x) for x in a.span.split(","))
            points = [p for p in points if lo <= p <= hi]
        print(f"grid {points[0]:.3f}..{points[-1]:.3f} V in {GRID_STEP * 1e3:g} mV steps "
              f"(VL {lv['vl_v']:.3f}, VM {lv['vm_v']:.3f}, VH {lv['vh_v']:.3f} V), bands "
              + " ".join(map(str, bands)))
        results = spicelib.pool_map(lambda b: sweep(out, b, points), bands)
        rows = []
        for band, curves in zip(bands, results):
            for vc, (f, h) in zip(points, curves):
                g0, pk, fpk, lag, h100 = measure(f, h)
                rows.append((band, vc, g0, pk, fpk, lag, h100))
                print(f"point band {band} vctrl {vc:.3f}: {g0:.1f} uA/V, peak {pk:.2f} dB at "
                      f"{fpk / 1e6:.3g} MHz, shift {lag:.2f} deg at 2.5 MHz, {h100:.2f} dB at 100 MHz")
        worst = max(rows, key=lambda r: r[3])
        lagw = max(rows, key=lambda r: r[5])
        print(f"worst peak: band {worst[0]}, vctrl {worst[1]:.3f} V, {worst[3]:.2f} dB at "
              f"{worst[4] / 1e6:.3g} MHz")
        print(f"worst shift: band {lagw[0]}, vctrl {lagw[1]:.3f} V, {lagw[5]:.2f} deg")
        size, overshoot, ringing = step(out, worst[0], worst[1])
        print(f"step of {STEP_V * 1e3:g} mV at band {worst[0]}, vctrl {worst[1]:.3f} V: ITUNE "
              f"{size:.3f} uA, overshoot {overshoot:.1f} %, peak to peak after "
              f"{(SETTLE_FROM - STEP_AT) * 1e9:.0f} ns {ringing:.2f} % of the step")
    except (spicelib.SpiceError, ValueError, OSError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"v2i_peaking_db = {worst[3]:.4g}")
    print(f"v2i_peak_mhz = {worst[4] / 1e6:.4g}")
    print(f"v2i_lag_deg = {lagw[5]:.4g}")
    print(f"v2i_h100_db = {max(r[6] for r in rows):.4g}")
    print(f"v2i_step_overshoot_pct = {overshoot:.4g}")
    print(f"v2i_step_ring_pct = {ringing:.4g}")
    print(f"itune_vh_ua = {lv['itune_vh_ua']:.4g}")
    print(f"v2i_itune_rail_ratio = {lv['itune_vdd_ua'] / lv['itune_vh_ua']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
