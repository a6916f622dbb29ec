"""vco: the oscillator bench (v2i + ring, transistors), one corner.

Run by hand:  POISE_CORNER=tt .venv/bin/python benches/vco.py
Under signoff it is a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER and
$SIGNOFF_DIR are set, and spicelib reads them. It exits non-zero when a simulation fails.

For each of the 16 bands, one deck holds VCTRL at five points from VL to VH (0.25, 0.375,
0.5, 0.625, 0.75 of vdd) and runs one transient per point: the ring starts from a kicked
operating point, 6 cycles are skipped, and the frequency is 20 cycles over their time, with the
time step held to 1/50 of the band's shortest period (a short coarse run per band finds it).
Bias: IB_V2I = 20 uA and IB_RING = 10 uA are ideal sources (the bias block is not used here).

Prints, as `name = number`: cover_lo_mhz cover_hi_mhz overlap_min_pct ratio_min ratio_max
half_ratio_min slope_dev_max_pct vco_power_mw (ring + v2i at 1000 MHz) drift_pct_max, and a
plain-text table of the bands with kvco at VM. Other benches import measure_band() and
band_table() (benches share no results: they call them again).
"""
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

BANDS = range(16)
POINTS = [0.25, 0.375, 0.5, 0.625, 0.75]   # VCTRL as fractions of vdd: VL .. VH
SKIP = 2            # start-up cycles skipped (the ring starts from a kicked operating point)
CYCLES = 20         # cycles measured
STEPS = 50          # time steps a cycle (at the band's highest frequency)
IB_V2I = 20e-6
IB_RING = 10e-6
C_LOAD = 20e-15     # VCO port load: MMD input, retiming flop and outbuf


def _circuit(band, vdd):
    bits = "\n".join(f"VB{k} b{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4))
    return f"""
VDDR vddr 0 {vdd:g}
VDDV vddv 0 {vdd:g}
VDDB vddb 0 {vdd:g}
VC vc 0 {0.5 * vdd:g}
IBV vddb ibv dc {IB_V2I:g}
IBR vddb ibr dc {IB_RING:g}
{bits}
XV vddv 0 vddv vc ibv b3 b2 b1 b0 itune v2i
XR vddr 0 itune ibr b3 b2 b1 b0 vco ring
CL vco 0 {C_LOAD:g}
.ic v(xr.n1)=0
.option method=trap
"""


def _header(temp=None):
    h = spicelib.header()
    if temp is not None:
        h = re.sub(r"^\s*\.temp\b.*$", "", h, flags=re.M | re.I) + f".temp {temp:g}\n"
    return h


def _run(body, rundir, name, temp=None):
    text = f"vco {name}\n" + _header(temp) + spicelib.cells(body) + "\n" + body + "\n.end\n"
    return spicelib.run(text, rundir, name)


def _points_deck(band, vdd, runs, power=False, skip=SKIP, cycles=CYCLES):
    """runs: list of (tag, vctrl, vdd_run, tmax, tstop)."""
    ctl = []
    for tag, vc, vrun, tmax, tstop in runs:
        ctl.append(f"alter vc dc = {vc:.6g}")
        for src in ("vddr", "vddv", "vddb"):
            ctl.append(f"alter {src} dc = {vrun:.6g}")
        for k in range(4):
            ctl.append(f"alter vb{k} dc = {vrun if (band >> k) & 1 else 0:.6g}")
        ctl.append(f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}")
        th = 0.5 * vrun
        ctl.append(f"meas tran ta_{tag} when v(vco)={th:.6g} rise={skip}")
        ctl.append(f"meas tran tb_{tag} when v(vco)={th:.6g} rise={skip + cycles}")
        if power:
            ctl.append(f"meas tran ir_{tag} avg vddr#branch from=$&ta_{tag} to=$&tb_{tag}")
            ctl.append(f"meas tran iv_{tag} avg vddv#branch from=$&ta_{tag} to=$&tb_{tag}")
        ctl.append("destroy all")
    return _circuit(band, vdd) + ".control\n" + "\n".join(ctl) + "\n.endc\n"


def _freqs(figs, tags):
    out = []
    for tag in tags:
        ta, tb = figs.get(f"ta_{tag}"), figs.get(f"tb_{tag}")
        if ta is None or tb is None or tb <= ta:
            raise spicelib.SpiceError(f"no oscillation measured for {tag}")
        out.append(CYCLES / (tb - ta) / 1e6)
    return out


def _band_fmax(band, vctrl_max, rundir, vdd, temp=None):
    """Coarse run at the band's highest VCTRL: its frequency sets the time step."""
    tmax, tstop = 20e-12, 25e-9
    for _ in range(3):
        body = _points_deck(band, vdd, [("c", vctrl_max, vdd, tmax, tstop)], skip=3, cycles=5)
        try:
            figs, _ = _run(body, rundir, f"coarse_b{band}", temp)
            ta, tb = figs["ta_c"], figs["tb_c"]
            return 5 / (tb - ta) / 1e6
        except (spicelib.SpiceError, KeyError):
            tmax, tstop = tmax * 3, tstop * 3   # slower than expected: look longer
    raise spicelib.SpiceError(f"band {band}: the ring does not start")


def _measure(band, specs, rundir, name, temp=None, power=False):
    """specs: list of (vctrl, vdd_run, f_hint_mhz). Frequencies (MHz) at >= 50 steps a cycle.

    Each point's step is 1/50 of the period of 1.04 x its hint and its length 20 + 3 cycles at
    its hint / 1.12; a point that came out faster is run again on its measured frequency, and
    a deck whose points did not reach their cycles is run again longer (three tries)."""
    hints = [h * 1e6 for _, _, h in specs]
    vdd = spicelib.vdd()
    for attempt in range(3):
        runs = [(f"p{k}", vc, vr, 1 / (STEPS * h * 1.04), (SKIP + CYCLES + 1) * 1.12 / h)
                for k, ((vc, vr, _), h) in enumerate(zip(specs, hints))]
        try:
            figs, _ = _run(_points_deck(band, vdd, runs, power), rundir, name, temp)
            freqs = _freqs(figs, [r[0] for r in runs])
        except spicelib.SpiceError:
            if attempt == 2:
                raise
            hints = [h * 0.75 for h in hints]   # slower than hinted: look longer
            continue
        short = [f * 1e6 * r[3] > 1 / STEPS for f, r in zip(freqs, runs)]
        if not any(short):
            break
        hints = [f * 1e6 * 1.02 for f in freqs]
    else:
        raise spicelib.SpiceError(f"band {band}: time step did not settle")
    if power:
        ring = [-figs[f"ir_p{k}"] * r[2] for k, r in enumerate(runs)]
        v2i = [-figs[f"iv_p{k}"] * r[2] for k, r in enumerate(runs)]
        return freqs, ring, v2i
    return freqs


def measure_band(band, vctrl_list, rundir, vdd=None, temp=None, power=False, hints=None):
    """Frequencies (MHz) of one band at each VCTRL (volts), >= 50 steps a cycle, 20 cycles.

    vdd and temp default to the corner's. hints (MHz, one per point) skip the coarse run that
    otherwise finds the band's top frequency. With power=True returns (freqs, ring_w, v2i_w)."""
    vdd = spicelib.vdd() if vdd is None else vdd
    rundir = Path(rundir)
    if hints is not None:
        try:
            return _measure(band, [(vc, vdd, h) for vc, h in zip(vctrl_list, hints)], rundir,
                            f"band{band}", temp, power)
        except spicelib.SpiceError:
            hints = None    # the band is not where its neighbour put it: find it from scratch
    if hints is None:
        vtop = max(vctrl_list)
        fmax = _band_fmax(band, vtop, rundir, vdd, temp)
        # a band spans about 1.45 over VL..VH (0.5 vdd)
        hints = [fmax * 1.45 ** (-(vtop - vc) / (0.5 * vdd)) for vc in vctrl_list]
    return _measure(band, [(vc, vdd, h) for vc, h in zip(vctrl_list, hints)], rundir,
                    f"band{band}", temp, power)


def band_table(rundir):
    """{band: {'vctrl': [...], 'f': [...MHz]}} at the corner in force, VL..VH in five points."""
    vdd = spicelib.vdd()
    vlist = [p * vdd for p in POINTS]
    table, hints = {}, None
    for b in BANDS:
        f = measure_band(b, vlist, Path(rundir) / f"b{b}", hints=hints)
        table[b] = {"vctrl": vlist, "f": f}
        # next band: one more leg unit over 3 + b, f ~ I^0.7 (band 8 also widens the v2i range)
        hints = [x * ((4 + b) / (3 + b)) ** 0.7 for x in f]
    return table


def figures(table, vdd):
    """Cover, overlap, ratios and slopes of a band table."""
    rng = {b: (t["f"][0], t["f"][-1]) for b, t in table.items()}
    order = sorted(rng, key=lambda b: rng[b][0])
    overlaps = [100 * (rng[a][1] / rng[b][0] - 1) for a, b in zip(order, order[1:])]
    # contiguous runs of bands in frequency order; the cover is the widest run
    runs, cur = [], [order[0]]
    for a, b in zip(order, order[1:]):
        if rng[b][0] <= max(rng[x][1] for x in cur):
            cur.append(b)
        else:
            runs.append(cur)
            cur = [b]
    runs.append(cur)
    best = max(runs, key=lambda r: max(rng[x][1] for x in r) / min(rng[x][0] for x in r))
    ratios = [t["f"][-1] / t["f"][0] for t in table.values()]
    mid = POINTS.index(0.5)
    halves = [min(t["f"][-1] / t["f"][mid], t["f"][mid] / t["f"][0]) for t in table.values()]
    dev = 0.0
    kvco = {}
    for b, t in table.items():
        v, f = t["vctrl"], t["f"]
        mean = (f[-1] - f[0]) / (v[-1] - v[0])
        for k in range(len(v) - 1):
            s = (f[k + 1] - f[k]) / (v[k + 1] - v[k])
            dev = max(dev, abs(s / mean - 1) * 100)
        kvco[b] = (f[mid + 1] - f[mid - 1]) / (v[mid + 1] - v[mid - 1])
    return dict(cover_lo_mhz=min(rng[x][0] for x in best),
                cover_hi_mhz=max(rng[x][1] for x in best),
                overlap_min_pct=min(overlaps), ratio_min=min(ratios), ratio_max=max(ratios),
                half_ratio_min=min(halves), slope_dev_max_pct=dev), kvco


def power_at(table, target_mhz, rundir):
    """Ring and v2i power at target_mhz: the band whose VL..VH holds it nearest VM."""
    vdd = spicelib.vdd()
    best = None
    for b, t in table.items():
        f, v = t["f"], t["vctrl"]
        if f[0] <= target_mhz <= f[-1]:
            for k in range(len(f) - 1):
                if f[k] <= target_mhz <= f[k + 1]:
                    vc = v[k] + (target_mhz - f[k]) / (f[k + 1] - f[k]) * (v[k + 1] - v[k])
                    if best is None or abs(vc - 0.5 * vdd) < abs(best[1] - 0.5 * vdd):
                        best = (b, vc)
    if best is None:
        raise spicelib.SpiceError(f"no band reaches {target_mhz} MHz")
    freqs, ring, v2i = _measure(best[0], [(best[1], vdd, target_mhz)], rundir, "power",
                                power=True)
    return best[0], freqs[0], ring[0], v2i[0]


def drift(table, rundir, band=8):
    """Frequency change at fixed VCTRL = VM (this corner's vdd), -40..125 C and vdd +-5 %.

    The reference (corner temperature, corner vdd) is the band table's own VM point."""
    vdd = spicelib.vdd()
    vm = 0.5 * vdd
    mid = POINTS.index(0.5)
    ref = table[band]["f"][mid]
    temp0 = float(re.search(r"^\s*\.temp\s+(\S+)", spicelib.header(), re.M | re.I).group(1))
    grid = {(temp0, 1.0): 0.0}
    for temp in (-40.0, temp0, 125.0):
        scales = (0.95, 1.05) if temp == temp0 else (0.95, 1.0, 1.05)
        f = _measure(band, [(vm, vdd * s, ref) for s in scales],
                     Path(rundir) / f"t{temp:g}", f"drift_t{temp:g}", temp)
        grid.update({(temp, s): 100 * (x / ref - 1) for s, x in zip(scales, f)})
    return ref, grid


def main():
    corner = spicelib.corner_name()
    base = Path(os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build") / "vco" / corner
    vdd = spicelib.vdd()
    try:
        table = band_table(base / "table")
        figs, kvco = figures(table, vdd)
        pb, pf, pring, pv2i = power_at(table, 1000.0, base / "power")
        fref, dgrid = drift(table, base / "drift")
    except (spicelib.SpiceError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"vco bench, corner {corner}, vdd {vdd:g} V; ideal bias 20 uA / 10 uA")
    print("band   f(VL)    f(.375)  f(VM)    f(.625)  f(VH)    MHz   ratio  kvco@VM MHz/V")
    for b in BANDS:
        f = table[b]["f"]
        print(f"{b:4d} " + " ".join(f"{x:8.1f}" for x in f)
              + f"   {f[-1] / f[0]:6.3f}  {kvco[b]:8.1f}")
    print("drift at VM, band 8 (temp C, vdd x): "
          + ", ".join(f"{t:g}/{s:g}: {d:+.2f} %" for (t, s), d in sorted(dgrid.items())))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"kvco_vm_min_mhz_per_v = {min(kvco.values()):.4g}")
    print(f"kvco_vm_max_mhz_per_v = {max(kvco.values()):.4g}")
    print(f"power_band = {pb}")
    print(f"power_f_mhz = {pf:.4g}")
    print(f"ring_power_mw = {pring * 1e3:.4g}")
    print(f"v2i_power_mw = {pv2i * 1e3:.4g}")
    print(f"vco_power_mw = {(pring + pv2i) * 1e3:.4g}")
    print(f"drift_ref_mhz = {fref:.5g}")
    print(f"drift_pct_max = {max(abs(d) for d in dgrid.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
