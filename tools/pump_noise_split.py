#!/usr/bin/env python3
"""The pump's share of the fractional jitter split by device group, white against flicker.

Run by hand, with the noise channel of the blocks bench at tt (its pump deck's VCP and code, its
printed on-time fractions, filter and gain per code; the bench prints no Kvco for that channel, so
the integer channel's ref_spur_kvco_mhz_per_v stands in):
    POISE_CORNER=tt .venv/bin/python tools/pump_noise_split.py --vcp 0.53573 --code 22
        --icp 18.405e-6 --d-up 0.260209 --d-dn 0.0210308 --kvco 570e6
        --filter 11.0147e3,40.0156e-12,1.25e-12,50.41e3,0.0777e-12 --latency 1.387e-9
It runs benches/noise.py's own pump deck (pump_noise: the pump with the bias block, VCP held, .noise
idle, with UP on and with DN on) in build/pump_noise/CORNER, or reads the three raw files of an
earlier run (--raw DIR, such as the blocks bench's noise/pump). Each group's density goes through
the bench's pump_si (idle at full duty, UP and DN excess by their on-time, flicker by its square)
and the model's loop shape, so the groups' squares add up to the pump's share for the same channel.
The filter and Kvco given here leave out the loaded filter's and the v2i's parts, so the sum lands
near the bench's figure (6.86 against 6.09 ps at tt on commit 254cfd2); --share scales every part
to the figure the bench printed.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicelib  # noqa: E402
import noise as bench  # noqa: E402
from model import linear, noise  # noqa: E402

# device groups, first match wins
GROUPS = [
    ("bleed diode NBL", r"^xcp\.xmbld$"),
    ("bleed units", r"^xcp\.xmbl[0-5]$"),
    ("bleed input (5 units on PB)", r"^xcp\.xmbli$"),
    ("bleed switches", r"^xcp\.xmk[npde][0-5]$"),
    ("source units", r"^xcp\.xmpu[0-5]$"),
    ("source switches", r"^xcp\.(xmp[npde][0-5]|xmsu[1-4])$"),
    ("sink units", r"^xcp\.xmnu[0-5]$"),
    ("sink switches", r"^xcp\.(xmn[npde][0-5]|xmsd[1-4])$"),
    ("PB diode", r"^xcp\.xmpb$"),
    ("NMOS mirror (IREF_CP to PB)", r"^xcp\.xm(rt|rb|mt|mb)$"),
    ("NBR diode and its 4 units on PB", r"^xcp\.xm(nb|i0)$"),
    ("replica units and TG", r"^xcp\.xm(pr|nr|rs[1-4])$"),
    ("RA and its VCP low-pass", r"^xcp\.(xmr(nt|n1|n2|pd1|pd2|pm1|pm2|pt|p1|p2|nd|nm)|xrlp)$"),
    ("NBR filter (R and C)", r"^xcp\.x[rc]nf$"),
    ("PB filter (R and C)", r"^xcp\.x[rc]pf$"),
    ("dummy buffer and its bias", r"^xcp\.xm(u|b[np]|bn2|bp2|urb)"),
    ("bias block (IREF_CP, IB_UGB)", r"^xb\."),
]
STATES = ("idle", "up", "dn")


def device(name):
    """'n.xcp.xmbld.nsg13_lv_nmos' -> 'xcp.xmbld'"""
    parts = name.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else name


def group_of(dev):
    for label, pattern in GROUPS:
        if re.search(pattern, dev):
            return label
    return "other"


def split(raw_dir):
    """{state: {group: (white, flicker)}} in A^2/Hz, and the frequency grid."""
    f, out = None, {}
    for state in STATES:
        plot = bench.read_raw_plots(Path(raw_dir) / f"pump_{state}.raw")[0]
        if f is None:
            f = plot["frequency"]
        elif plot["frequency"].size != f.size or not np.allclose(plot["frequency"], f):
            raise spicelib.SpiceError("the pump's noise runs have different frequency grids")
        table = {}
        for name, (total, flick) in bench.device_densities(plot).items():
            g = group_of(device(name))
            w0, f0 = table.get(g, (0.0, 0.0))
            table[g] = (w0 + total - flick, f0 + flick)
        out[state] = table
    return f, out


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--raw", help="a directory holding pump_idle.raw, pump_up.raw and pump_dn.raw")
    p.add_argument("--vcp", type=float, help="VCP of the noise channel, V (runs the deck)")
    p.add_argument("--code", type=int, help="the pump code of the noise channel (runs the deck)")
    p.add_argument("--d-up", type=float, required=True, help="UP's on-time fraction (blocks: pump_up_on_fraction)")
    p.add_argument("--d-dn", type=float, required=True, help="DN's on-time fraction")
    p.add_argument("--icp", type=float, help="the pump's gain as a current, A (default code x 1 uA)")
    p.add_argument("--kvco", type=float, required=True, help="Kvco at the channel, Hz/V")
    p.add_argument("--filter", required=True, help="r1,c1,c2,r3,c3 in ohm and F")
    p.add_argument("--word", type=float, default=bench.FRAC_WORD)
    p.add_argument("--latency", type=float, default=linear.T_LATENCY, help="divider latency, s")
    p.add_argument("--share", type=float, help="the bench's printed pump share (ps): every part is scaled to it")
    a = p.parse_args()
    corner = spicelib.corner_name()
    try:
        if a.raw:
            raw = Path(a.raw)
        else:
            if a.vcp is None or a.code is None:
                raise ValueError("give --raw, or --vcp and --code")
            raw = ROOT / "build" / "pump_noise" / corner
            _, _, cur = bench.pump_noise(raw, a.vcp, a.code)
            print(f"pump at VCP {a.vcp:g} V, code {a.code}: UP {cur['i_up'] * 1e6:.3f} uA, "
                  f"DN {cur['i_dn'] * 1e6:.3f} uA, bleed {cur['i_bleed'] * 1e6:.3f} uA")
        f_sp, table = split(raw)
        code = a.code or 0
        icp = a.icp if a.icp else code * 1e-6
        if not icp > 0:
            raise ValueError("give --icp or --code")
        filt = linear.LoopFilter(*(float(x) for x in a.filter.split(",")))
        grid = bench.GRID
        low, _ = noise.loop_shapes(grid, icp, a.kvco, a.word, filt, linear.delay(linear.T_SAMPLE, a.latency))
        gain = (a.word * 2 * np.pi / icp) ** 2 * low
        f0 = a.word * bench.FREF

        def ps(si):
            return noise.jitter(grid, si * gain, f0) * 1e12

        def rs(x):
            return noise.resample(f_sp, np.maximum(x, 1e-60), grid) if np.any(x) else np.zeros_like(grid)

        groups = sorted({g for s in table.values() for g in s})
        zero = (np.zeros_like(f_sp),) * 2
        rows = []
        for g in groups:
            iw, if_ = table["idle"].get(g, zero)
            parts = {"idle": (ps(rs(iw)) ** 2, ps(rs(if_)) ** 2)}
            for state, d in (("up", a.d_up), ("dn", a.d_dn)):
                w, fl = table[state].get(g, zero)
                parts[state] = (ps(d * rs(np.maximum(w - iw, 0.0))) ** 2,
                                ps(d * d * rs(np.maximum(fl - if_, 0.0))) ** 2)
            rows.append((g, parts))
        total = {k: sum(sum(p[k]) for _, p in rows) for k in ("idle", "up", "dn")}
        white = sum(p[k][0] for _, p in rows for k in p)
        flicker = sum(p[k][1] for _, p in rows for k in p)
        whole = white + flicker
        if a.share:
            k = a.share ** 2 / whole
            rows = [(g, {s: (x[0] * k, x[1] * k) for s, x in p.items()}) for g, p in rows]
            total = {s: x * k for s, x in total.items()}
            print(f"scaled by {np.sqrt(k):.4f} to the bench's {a.share:g} ps")
            white, flicker, whole = white * k, flicker * k, whole * k
        print(f"pump noise by group, corner {corner}, word {a.word}, d_up {a.d_up:g}, d_dn {a.d_dn:g}, "
              f"Icp {icp * 1e6:.2f} uA ({raw})")
        print("ps rms of each part; idle at full duty, UP and DN as their excess over idle by on-time")
        print(f"{'group':34s} {'idle':>6s} {'UP':>6s} {'DN':>6s} {'white':>6s} {'flick':>6s} {'rss':>6s} {'% of sq':>8s}")
        for g, p in sorted(rows, key=lambda r: -sum(sum(x) for x in r[1].values())):
            sq = sum(sum(x) for x in p.values())
            print(f"{g:34s} " + " ".join(f"{np.sqrt(sum(p[k])):6.3f}" for k in ("idle", "up", "dn")) +
                  f" {np.sqrt(sum(x[0] for x in p.values())):6.3f} {np.sqrt(sum(x[1] for x in p.values())):6.3f}"
                  f" {np.sqrt(sq):6.3f} {100 * sq / whole:8.1f}")
        print(f"{'total':34s} " + " ".join(f"{np.sqrt(total[k]):6.3f}" for k in ("idle", "up", "dn")) +
              f" {np.sqrt(white):6.3f} {np.sqrt(flicker):6.3f} {np.sqrt(whole):6.3f}")
        print(f"pump_share_ps = {np.sqrt(whole):.4g}")
    except (spicelib.SpiceError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
