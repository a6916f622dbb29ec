"""Loop gain of a v2i loop (servo 1, or the copy's cascode loop) in bands 7 and 8, one corner.

Run by hand: .venv/bin/python benches/v2i_loop.py --corner ss_hot [--loop copy --vctrl 0.784]
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib                         # noqa: E402

BANDS = (7, 8)
POINTS = (0.25, 0.5, 0.75)
F_LAG = 2.5e6
# loop: (devices whose gate is opened, the node they sense)
LOOPS = {"servo1": (("XMN1", "XMP1"), "Y"), "copy": (("XMA1",), "A")}


def broken(v2i_text, loop="servo1"):
    """The v2i netlist with a loop opened at the gates of the devices that sense its node.

    The injection source sits between the node (N) and those gates (NG). Servo 1 opens at the
    Y-side pair, where Y's source impedance (R1 / 2) is far below the gates' load; the copy's
    cascode loop opens at MA1, whose gate sees A through MK1C's source. -v(N)/v(NG) reads the
    loop gain."""
    devices, node = LOOPS[loop]
    out = v2i_text
    for dev in devices:
        pattern = rf"^({dev}\s+\S+\s+){node}(\s)"
        out, n = re.subn(pattern, rf"\g<1>{node}G\2", out, flags=re.M | re.I)
        if n != 1:
            raise ValueError(f"{dev} with its gate on {node} not found once in the v2i netlist")
    out, n = re.subn(r"^\.ends\b", f"VLOOP {node}G {node} 0 ac 1\n.ends", out, count=1,
                     flags=re.M | re.I)
    if n != 1:
        raise ValueError("the v2i netlist has no .ends")
    return out


def margins(f, t, f_at=F_LAG):
    """Crossover (Hz), phase margin (deg) and |T| at f_at (dB) of a loop gain T sampled at f."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 3:
        raise ValueError("loop gain: frequencies and values must be equal 1-D arrays of 3 or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("loop gain: NaN or infinite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("loop gain: frequencies must rise from above 0")
    if not f[0] <= f_at <= f[-1]:
        raise ValueError(f"loop gain: {f_at:g} Hz lies outside the sweep")
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    down = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if down.size == 0:
        raise ValueError("loop gain: |T| does not cross 1 inside the sweep")
    k = down[0]
    lf = np.log10(f)
    w = mag[k] / (mag[k] - mag[k + 1])
    fc = 10 ** (lf[k] + w * (lf[k + 1] - lf[k]))
    pm = 180 + phase[k] + w * (phase[k + 1] - phase[k])
    t_at = float(np.interp(math.log10(f_at), lf, mag))
    return float(fc), float(pm), t_at


def load(path):
    """wrdata file (wr_singlescale, wr_vecnames) of frequency, real and imaginary part."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) != 3 or data.shape[1] != 3:
        raise ValueError(f"{path}: three columns expected, found {names}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def deck(v2i_text, loop="servo1", points=None):
    """points: VCTRL in V, or None for VL, VM and VH as fractions of vdd."""
    node = LOOPS[loop][1].lower()
    lines = ["v2i loop gain", spicelib.header(),
             (spicelib.ROOT / "spice" / "bias.sp").read_text(),
             (spicelib.ROOT / "spice" / "ring.sp").read_text(), broken(v2i_text, loop),
             "VDD vdd 0 {vdd}", "VEN en 0 {vdd}", "VCT vctrl 0 dc {0.5*vdd}",
             "VB3 b3 0 0", "VB2 b2 0 {vdd}", "VB1 b1 0 {vdd}", "VB0 b0 0 {vdd}",
             "XB vdd 0 en ibv2i ibugb ibring icp vl vm vh bias",
             "XDugb ibugb ibugb 0 0 sg13_lv_nmos w=2u l=1u",
             "XDicp icp icp 0 0 sg13_lv_nmos w=2u l=1u",
             "XV vdd 0 en vctrl ibv2i b3 b2 b1 b0 itune v2i",
             "XR vdd 0 en itune ibring b3 b2 b1 b0 vco ring", "CL vco 0 20f",
             # the bias loop's ladder is singular at the zero-current start without a nodeset
             ".nodeset v(xb.x)=0.6 v(xb.vbn)=0.25 v(xb.vbp)=0.71 v(xb.g)=0.71 v(xb.vpc)=0.62",
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "op"]
    vdd = spicelib.vdd()
    volts = points or [frac * vdd for frac in POINTS]
    for band in BANDS:
        bits = (0, 1, 1, 1) if band == 7 else (1, 0, 0, 0)
        lines += [f"alter vb{3 - i} dc = {b * vdd:g}" for i, b in enumerate(bits)]
        for k, vc in enumerate(volts):
            lines += [f"alter vct dc = {vc:g}", "ac dec 40 100k 1g",
                      f"let t = -v(xv.{node}) / v(xv.{node}g)", "let tre = real(t)",
                      "let tim = imag(t)", f"wrdata loop_b{band}_{k}.txt tre tim",
                      "setplot previous"]
    lines += ["echo loop_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", volts


def main(argv=None):
    ap = argparse.ArgumentParser(description="Loop gain of one of the v2i's loops, one corner.")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=None)
    ap.add_argument("--loop", choices=sorted(LOOPS), default="servo1")
    ap.add_argument("--vctrl", default=None, help="VCTRL points in V, comma separated")
    a = ap.parse_args(argv)
    try:
        spicelib.corner(a.corner)
        os.environ["POISE_CORNER"] = a.corner
        out = Path(a.out or spicelib.ROOT / "build" / "v2i_loop" / a.loop / a.corner)
        points = [float(v) for v in a.vctrl.split(",")] if a.vctrl else None
        text, volts = deck((spicelib.ROOT / "spice" / "v2i.sp").read_text(), a.loop, points)
        figs, _ = spicelib.run(text, out, "v2i_loop")
        if figs.get("loop_done") != 1:
            raise spicelib.SpiceError("the loop-gain deck did not reach its end")
        rows = []
        for band in BANDS:
            for k, vc in enumerate(volts):
                f, t = load(out / f"loop_b{band}_{k}.txt")
                if np.max(np.abs(t)) < 1:
                    print(f"{a.loop} band {band} vctrl {vc:.3f} V: |T| under 1 over the sweep")
                    continue
                fc, pm, t_at = margins(f, t)
                rows.append((fc, pm, t_at))
                print(f"{a.loop} band {band} vctrl {vc:.3f} V: crossover {fc / 1e6:.1f} MHz, "
                      f"phase margin {pm:.1f} deg, |T| {t_at:.1f} dB at 2.5 MHz")
    except (spicelib.SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not rows:
        print("error: |T| under 1 at every point", file=sys.stderr)
        return 2
    print(f"v2i_loop_fc_min_mhz = {min(r[0] for r in rows) / 1e6:.4g}")
    print(f"v2i_loop_fc_max_mhz = {max(r[0] for r in rows) / 1e6:.4g}")
    print(f"v2i_loop_pm_min_deg = {min(r[1] for r in rows):.4g}")
    print(f"v2i_loop_t2p5_min_db = {min(r[2] for r in rows):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
