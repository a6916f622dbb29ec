"""vco: the oscillator bench (v2i + ring, transistors), one corner.

Run by hand:  POISE_CORNER=tt .venv/bin/python benches/vco.py
Under signoff it is a command bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER and
$SIGNOFF_DIR are set, and spicelib reads them. It exits non-zero when a simulation fails.

For each of the 16 bands, one deck holds VCTRL at five points from VL to VH (0.25, 0.375,
0.5, 0.625, 0.75 of vdd) and runs one transient per point: the ring starts from a kicked
operating point, 4 cycles are skipped, and the frequency is 12 cycles over their time, with the
time step held to 1/50 of the band's shortest period (short coarse runs of four bands find it).
The bands, and the runs after the table, go side by side on POISE_JOBS workers (default 4).
The bias block feeds IB_V2I and IB_RING, and VCTRL is set from its VL and VH taps.

The divider's top is measured on transistors too: MMD and retime at P = 15 (P from kit buffers),
clocked through a copy of the ring's output stage by a VCO chirp from half the highest f(VH) to
1.7 times it; the last division
cycle of the right length gives div_top_mhz. The bands calibration may select (code order, up
to the first whose f(VL) exceeds that top) set f_vdd_max_mhz, f at VCTRL = vdd of the two
highest of them and of band 7 (f there rises with the code).

Prints, as `name = number`: cover_lo_mhz cover_hi_mhz overlap_min_pct ratio_min ratio_max
half_ratio_min slope_dev_max_pct vco_power_mw (ring + v2i at 1000 MHz) band_step_min
(f(b+1)/f(b) in code order at VL, VM and VH) f_vdd_max_mhz div_top_mhz div_top_margin,
drift_pct_max (band 8 at VM of each supply 1.14, 1.2 and 1.26 V, over -40 C, the corner's
temperature and 125 C, against the corner's temperature at the same supply), kvdd_mhz_per_v
(a 50 mV supply step at the corner's VM, both supplies inside 1.14..1.26 V), held_vctrl_min
and held_vctrl_max (the VCTRL a band-8 channel locked at VM at -40 C or at 125 C needs over
the range, at the corner's vdd) with held_margin_vl_mv and held_margin_vh_mv (its least
distance to VL and to VH at any of the three supplies), and plain-text tables of the bands (kvco at VM) and of the steps.

The band table is measured once a corner: shared_table() keeps it in build/bands/, keyed by the
header and the bias, v2i and ring netlists, and the loop benches read it from there (the first
bench to ask measures it while the others wait).
"""
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import held  # noqa: E402

BANDS = range(16)
POINTS = [0.25, 0.375, 0.5, 0.625, 0.75]   # VCTRL as fractions of vdd: VL .. VH
SKIP = 4            # start-up cycles skipped (the ring starts from a kicked operating point)
CYCLES = 12         # cycles measured: within 0.1 % of 20 cycles once 4 are skipped, at 0.7 the cost
STEPS = 50          # time steps a cycle (at the band's highest frequency)
C_LOAD = 28e-15     # VCO port load: MMD input, retiming flop, outbuf and 40 um of wire


def _circuit(band, vdd):
    # VCTRL follows the bias block's taps: VL + (VH - VL) (2 x - 0.5), x the point as a fraction of
    # vdd (the kf node), so a point at x = 0.5 is VM and one at 1 is the rail
    bits = "\n".join(f"VB{k} b{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4))
    return f"""
VDDR vddr 0 {vdd:g}
VDDV vddv 0 {vdd:g}
VDDB vddb 0 {vdd:g}
VKF kf 0 0.5
BVC vc 0 v=v(vl)+(v(vh)-v(vl))*(2*v(kf)-0.5)
VSNK snk 0 0.5
{bits}
XBI vddb 0 vddb ibv snk ibr snk vl vm vh bias
XV vddv 0 vddv vc ibv b3 b2 b1 b0 itune v2i
XR vddr 0 vddr itune ibr b3 b2 b1 b0 vco ring
CWI itune 0 4f
CWBV ibv 0 12f
CWBR ibr 0 12f
CL vco 0 {C_LOAD:g}
.ic v(xr.n1)=0
* the bias block's operating point, as in its own bench: without it one tt run stopped on a
* singular matrix at the ladder
.nodeset v(xbi.x)=0.6 v(xbi.vbn)=0.25 v(xbi.vbp)=0.71 v(xbi.g)=0.71 v(xbi.vpc)=0.62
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
        ctl.append(f"alter vkf dc = {vc / vrun:.6g}")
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

    Each point's step is 1/50 of the period of 1.04 x its hint and its length 12 + 5 cycles at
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
    """Frequencies (MHz) of one band at each VCTRL (volts), >= 50 steps a cycle, 12 cycles.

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


ANCHORS = (0, 5, 10, 15)   # bands whose top frequency a coarse run finds
HINT_MARGIN = 1.05         # the bands between take a finer step than their geometric hint asks


def band_table(rundir):
    """{band: {'vctrl': [...], 'f': [...MHz]}} at the corner in force, VL..VH in five points.

    Coarse runs find the top frequency of the ANCHORS bands; a band between two of them takes its
    hints from their geometric mean weighted by code distance (f rises about geometrically with
    the code), HINT_MARGIN higher, so that the measured point rarely outruns its time step. The
    bands run side by side (spicelib.jobs())."""
    vdd = spicelib.vdd()
    vlist = [p * vdd for p in POINTS]
    top = dict(zip(ANCHORS, spicelib.pool_map(
        lambda b: _band_fmax(b, vlist[-1], Path(rundir) / f"b{b}", vdd), ANCHORS)))

    def hints(b):
        lo = max(a for a in ANCHORS if a <= b)
        hi = min(a for a in ANCHORS if a >= b)
        f = top[lo] if lo == hi else top[lo] * (top[hi] / top[lo]) ** ((b - lo) / (hi - lo)) * HINT_MARGIN
        # a band spans about 1.45 over VL..VH (0.5 vdd), as measure_band assumes
        return [f * 1.45 ** (-(vlist[-1] - vc) / (0.5 * vdd)) for vc in vlist]

    freqs = spicelib.pool_map(lambda b: measure_band(b, vlist, Path(rundir) / f"b{b}", hints=hints(b)), BANDS)
    return {b: {"vctrl": vlist, "f": f} for b, f in zip(BANDS, freqs)}


def table_key(vdd):
    """What a band table depends on: the header (models, temperature, vdd), the netlists of the
    three cells in the deck, the deck and the measurement's settings."""
    import corner
    text = spicelib.cells()
    cells = "\n".join("\n".join(corner.subckt_text(text, c)) for c in ("bias", "v2i", "ring"))
    what = "\n".join([spicelib.header(), cells, _circuit(0, vdd),
                      repr((POINTS, SKIP, CYCLES, STEPS, list(BANDS)))])
    return hashlib.sha256(what.encode()).hexdigest()[:20]


def shared_table():
    """band_table() at the corner in force, measured once: the first caller measures it in
    build/bands/KEY under a file lock and writes table.json there; later callers, in this bench
    or another, wait for the lock and read it. A netlist or header that differs (a planted fault's
    copy, another temperature) has another key."""
    vdd = spicelib.vdd()
    folder = spicelib.ROOT / "build" / "bands" / table_key(vdd)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "table.json"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.exists():
            spicelib.say(f"band table: measuring it in {folder}")
            # the settling run's bench waits for it
            with spicelib.priority(0):
                table = band_table(folder)
            tmp = folder / "table.json.part"
            tmp.write_text(json.dumps({str(b): t for b, t in table.items()}))
            tmp.replace(path)
        else:
            spicelib.say(f"band table: read from {folder}")
        data = json.loads(path.read_text())
    return {int(b): t for b, t in data.items()}


def table_rows(table):
    """f at VL, VM and VH (MHz) of each band of a band table, and those three VCTRL points."""
    mid = POINTS.index(0.5)
    rows = {b: [t["f"][0], t["f"][mid], t["f"][-1]] for b, t in table.items()}
    t0 = next(iter(table.values()))["vctrl"]
    return rows, [t0[0], t0[mid], t0[-1]]


def band_steps(table):
    """f(b+1)/f(b) in code order at VL, VM and VH: {b: (step_vl, step_vm, step_vh)}."""
    mid = POINTS.index(0.5)
    bands = sorted(table)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise ValueError(f"band table holds bands {bands}, not 0..n in code order")
    steps = {}
    for b in bands[:-1]:
        lo, hi = table[b]["f"], table[b + 1]["f"]
        pick = [lo[0], lo[mid], lo[-1]], [hi[0], hi[mid], hi[-1]]
        if not all(math.isfinite(x) and x > 0 for x in pick[0] + pick[1]):
            raise ValueError(f"band {b} or {b + 1}: frequency missing or not positive")
        steps[b] = tuple(h / l for l, h in zip(*pick))
    return steps


def selectable(table, div_top_mhz):
    """Bands that calibration may select: code order, up to the first whose f(VL) exceeds the
    divider's top."""
    if not (math.isfinite(div_top_mhz) and div_top_mhz > 0):
        raise ValueError(f"divider top {div_top_mhz} is not a frequency")
    chosen = []
    for b in sorted(table):
        if not (math.isfinite(table[b]["f"][0]) and table[b]["f"][0] > 0):
            raise ValueError(f"band {b}: no frequency at VL")
        if table[b]["f"][0] > div_top_mhz:
            break
        chosen.append(b)
    if not chosen:
        raise ValueError("no band starts below the divider's top")
    return chosen


def rail_margin(f_vdd, div_top_mhz):
    """Highest f at VCTRL = vdd of the bands measured there ({band: MHz}) and the divider's top
    over it: (f_vdd_max, ratio)."""
    if not f_vdd:
        raise ValueError("no band measured at VCTRL = vdd")
    if not all(math.isfinite(x) and x > 0 for x in f_vdd.values()):
        raise ValueError("a band has no frequency at VCTRL = vdd")
    if not (math.isfinite(div_top_mhz) and div_top_mhz > 0):
        raise ValueError(f"divider top {div_top_mhz} is not a frequency")
    top = max(f_vdd.values())
    return top, div_top_mhz / top


def division_top(vco_edges, div_edges, modulus, skip=2):
    """The divider's top on a rising chirp: (f_hz, failed).

    Each interval between CLK_DIV rising edges (after skip of them) must hold `modulus` VCO
    rising edges; f is the mean VCO frequency of the last interval that does. A CLK_DIV that
    stops while the VCO runs on fails the interval after its last edge. failed is False when
    every interval holds, and f is then the last interval's (the divider's top is above it)."""
    import numpy as np
    vco = np.asarray(vco_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    for name, e in (("VCO", vco), ("CLK_DIV", div)):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise ValueError(f"{name} edges are not finite and rising")
    if len(div) < skip + 2 or len(vco) < modulus * 2:
        raise ValueError(f"{len(div)} CLK_DIV and {len(vco)} VCO edges: too few to judge")
    best = None
    for a, b in zip(div[skip:], div[skip + 1:]):
        inside = vco[(vco > a) & (vco <= b)]
        if len(inside) != modulus:
            break
        span = vco[(vco >= a) & (vco <= b)]
        best = (len(span) - 1) / (span[-1] - span[0]) if len(span) > 1 else None
    else:
        if np.count_nonzero(vco > div[-1]) <= modulus + 1:
            if best is None:
                raise ValueError("no whole division cycle to judge")
            return best, False
    if best is None:
        # the first judged cycle fails: the top is below its frequency
        a = div[skip]
        near = vco[vco > a][:modulus]
        if len(near) < 2:
            raise ValueError("no VCO edges after the first judged CLK_DIV edge")
        best = (len(near) - 1) / (near[-1] - near[0])
    return best, True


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


DIV_MODULUS = 15          # every cell of the MMD in its divide-by-3 state, as in calibration
DIV_CYCLES = 28           # division cycles along the chirp: about 4 % of f(VH) a cycle
DIV_STEPS = 15            # time steps a cycle at the chirp's top
CHIRP_START = 0.5        # chirp's start over the highest f(VH): at ff, 125 C, 1.14 V the divider
#                          stops below f(VH), so a chirp from f(VH) divides no whole cycle
CHIRP_TOP = 1.7          # chirp's end over the highest f(VH): past 1.15 x f(VCTRL = vdd)


def divider_top(rundir, f_lo, f_hi):
    """MMD and retime (transistors) on a VCO chirp f_lo -> f_hi (Hz) through a copy of the ring's
    output stage, on the VCO net's wire and outbuf's input, P = 15 from kit buffers:
    division_top() of the run, and its cost."""
    import numpy as np
    vdd = spicelib.vdd()
    cycles = DIV_MODULUS * DIV_CYCLES
    tstop = 2 * cycles / (f_lo + f_hi)
    rate = (f_hi - f_lo) / tstop
    tstep = 1 / (DIV_STEPS * f_hi)
    gain = 2.197 / (2 * math.pi * f_hi * 0.8 * 40e-12)
    bits = " ".join("{vdd}" if (DIV_MODULUS >> k) & 1 else "0" for k in (3, 2, 1, 0))
    p3, p2, p1, p0 = bits.split()
    body = f"""
VDD vdd 0 {{vdd}}
VDR vddr 0 {{vdd}}
BCK ck 0 v=vdd/2*(1+tanh(-{gain:.4f}*cos(2*pi*({f_lo:.6e}*time+{0.5 * rate:.6e}*time*time))))
XDRV vddr 0 ck vco ring_output
CVCO vco 0 9.7f
VP3 ps3 0 {p3}
VP2 ps2 0 {p2}
VP1 ps1 0 {p1}
VP0 ps0 0 {p0}
XP3 vddr 0 ps3 p3 logic_driver
XP2 vddr 0 ps2 p2 logic_driver
XP1 vddr 0 ps1 p1 logic_driver
XP0 vddr 0 ps0 p0 logic_driver
Xmmd vdd 0 vco p3 p2 p1 p0 out mmd
Xrt vdd 0 vco out clkdiv retime
Cl clkdiv 0 30f
.include {spicelib.ROOT / 'benches' / 'drivers.sp'}
* uic: the TSPC cells' floating dynamic nodes made the operating point fail at ss_hot (NaN
* everywhere), so every node starts at 0 V and the first division cycles are skipped
.option method=trap
.save v(vco) v(clkdiv)
.tran {tstep:.4e} {tstop:.6e} 0 {tstep:.4e} uic
.control
set wr_singlescale
run
wrdata divtop.dat v(vco) v(clkdiv)
rusage tranpoints
.endc
"""
    _, log = _run(body, rundir, "divtop")
    data = np.loadtxt(Path(rundir) / "divtop.dat")
    t, v_vco, v_div = data[:, 0], data[:, 1], data[:, 2]
    # the P register starts from its operating point, which may hold P3 low: the first cycles
    # can run at modulus 7 until P = 15 is loaded, so four edges are skipped
    top, failed = division_top(spicelib.crossings(t, v_vco, 0.5 * vdd),
                               spicelib.crossings(t, v_div, 0.5 * vdd), DIV_MODULUS, skip=4)
    m = re.search(r"timepoints\s*=\s*(\d+)", log)
    return top / 1e6, failed, int(m.group(1)) if m else 0


def power_band(table, target_mhz):
    """The band whose VL..VH holds target_mhz nearest VM, and its VCTRL there; None if no band
    reaches it."""
    vdd = spicelib.vdd()
    best = None
    for b, t in table.items():
        f, v = t["f"], t["vctrl"]
        for k in range(len(f) - 1):
            if f[k] <= target_mhz <= f[k + 1]:
                vc = v[k] + (target_mhz - f[k]) / (f[k + 1] - f[k]) * (v[k + 1] - v[k])
                if best is None or abs(vc - 0.5 * vdd) < abs(best[1] - 0.5 * vdd):
                    best = (b, vc)
    return best


def power_at(table, target_mhz, rundir):
    """Ring and v2i power at target_mhz (band, f, ring W, v2i W), or None if no band reaches it."""
    best = power_band(table, target_mhz)
    if best is None:
        return None
    freqs, ring, v2i = _measure(best[0], [(best[1], spicelib.vdd(), target_mhz)], rundir, "power",
                                power=True)
    return best[0], freqs[0], ring[0], v2i[0]


SUPPLIES = (1.14, 1.2, 1.26)     # drift is judged at each supply on its own, never outside these
KVDD_STEP = 0.05                 # supply step for Kvdd, taken down from 1.26 V
DRIFT_BAND = 8


def drift_figures(freqs, temp0):
    """Drift at fixed VCTRL from {(temp, supply): MHz}: ({(temp, supply): % against the same
    supply at temp0}, the largest magnitude)."""
    grid = {}
    for (temp, supply), f in freqs.items():
        ref = freqs.get((temp0, supply))
        if ref is None or not (math.isfinite(ref) and ref > 0 and math.isfinite(f) and f > 0):
            raise ValueError(f"drift: no frequency at {temp0:g} C, {supply:g} V or {temp:g} C")
        grid[(temp, supply)] = 100 * (f / ref - 1)
    return grid, max(abs(d) for d in grid.values())


def kvdd_supplies(vdd):
    """The two supplies of the Kvdd step from the corner's vdd: up by KVDD_STEP, or down where
    up would leave SUPPLIES' range. Both must lie inside it."""
    low, high = min(SUPPLIES), max(SUPPLIES)
    for step in (vdd + KVDD_STEP, vdd - KVDD_STEP):
        if low - 1e-9 <= vdd <= high + 1e-9 and low - 1e-9 <= step <= high + 1e-9:
            return vdd, round(step, 6)
    raise ValueError(f"kvdd: no {KVDD_STEP:g} V step from {vdd:g} V stays inside "
                     f"{low:g}..{high:g} V")


def kvdd(vdd_a, f_a, vdd_b, f_b):
    """Supply pushing (MHz/V) of a step from vdd_a to vdd_b at fixed VCTRL."""
    if vdd_a == vdd_b:
        raise ValueError("kvdd: the step has no size")
    return (f_b - f_a) / (vdd_b - vdd_a)


def drift(table, rundir, band=DRIFT_BAND):
    """Band 8 at VCTRL = VM of each supply (1.14, 1.2, 1.26 V), at -40 C, the corner's
    temperature and 125 C, and a 50 mV supply step at the corner's vdd and VM for Kvdd.

    Returns ({(temp, supply): MHz}, temp0, (vdd_a, f_a, vdd_b, f_b))."""
    vdd = spicelib.vdd()
    mid = POINTS.index(0.5)
    ref = table[band]["f"][mid]
    temp0 = float(re.search(r"^\s*\.temp\s+(\S+)", spicelib.header(), re.M | re.I).group(1))
    temps = sorted({-40.0, temp0, 125.0})
    _, step = kvdd_supplies(vdd)

    # Kvdd's first point is the drift point at the corner's vdd where there is one, so both of
    # its points come from the same deck
    own = [] if any(abs(vdd - s) < 1e-9 for s in SUPPLIES) else [(0.5 * vdd, vdd, ref)]

    def at(temp):
        specs = [(0.5 * s, s, ref * s / vdd) for s in SUPPLIES]
        if temp == temp0:
            specs += own + [(0.5 * vdd, step, ref)]
        return _measure(band, specs, Path(rundir) / f"t{temp:g}", f"drift_t{temp:g}", temp)

    freqs, push = {}, None
    for temp, f in zip(temps, spicelib.pool_map(at, temps)):
        freqs.update({(temp, s): x for s, x in zip(SUPPLIES, f)})
        if temp == temp0:
            f_a = f[-2] if own else next(x for s, x in zip(SUPPLIES, f) if abs(s - vdd) < 1e-9)
            push = (vdd, f_a, step, f[-1])
    return freqs, temp0, push


def main():
    corner = spicelib.corner_name()
    base = Path(os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build") / "vco" / corner
    vdd = spicelib.vdd()

    def clock():
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    start, wall = clock(), time.time()
    try:
        table = shared_table()
        figs, kvco = figures(table, vdd)
        steps = band_steps(table)
        f_vh = max(t["f"][-1] for t in table.values())

        # divider top, power at 1000 MHz and drift are independent of each other
        tasks = [lambda: divider_top(base / "divtop", CHIRP_START * 1e6 * f_vh,
                                     CHIRP_TOP * 1e6 * f_vh),
                 lambda: power_at(table, 1000.0, base / "power"),
                 lambda: drift(table, base / "drift")]
        (div_mhz, div_failed, div_points), power, (dfreq, temp0, push) = spicelib.pool_map(
            lambda task: task(), tasks)
        dgrid, dmax = drift_figures(dfreq, temp0)
        kvdd_mhz_v = kvdd(*push)
        held_rows = held.held_channel(dfreq, kvco[DRIFT_BAND])
        held_min, held_max, held_vl, held_vh = held.held_summary(
            held_rows, min(SUPPLIES, key=lambda s: abs(s - vdd)))
        chosen = selectable(table, div_mhz)

        # f at VCTRL = vdd grows with the code (band_steps): the two highest selectable bands
        # and the top of the lower half are run there
        rail = sorted({chosen[-1], chosen[max(0, len(chosen) - 2)], min(7, chosen[-1])})
        f_rail = spicelib.pool_map(
            lambda b: measure_band(b, [vdd], base / "rail" / f"b{b}",
                                   hints=[1.1 * table[b]["f"][-1]])[0], rail)
        f_vdd = dict(zip(rail, f_rail))
        f_vdd_max, margin = rail_margin(f_vdd, div_mhz)
    except (spicelib.SpiceError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2

    print(f"vco bench, corner {corner}, vdd {vdd:g} V; bias block")
    print("band   f(VL)    f(.375)  f(VM)    f(.625)  f(VH)    MHz   ratio  kvco@VM MHz/V")
    for b in BANDS:
        f = table[b]["f"]
        print(f"{b:4d} " + " ".join(f"{x:8.1f}" for x in f)
              + f"   {f[-1] / f[0]:6.3f}  {kvco[b]:8.1f}")
    print("f(b+1)/f(b) in code order at VL, VM, VH")
    for b, x in steps.items():
        print(f"{b:4d}->{b + 1:<3d}" + " ".join(f"{y:7.3f}" for y in x))
    print("f at VCTRL = vdd: " + ", ".join(f"band {b} {f:.1f} MHz" for b, f in f_vdd.items()))
    print(f"divider (MMD + retime, P = {DIV_MODULUS}) on a chirp from {CHIRP_START * f_vh:.0f} "
          f"to {CHIRP_TOP * f_vh:.0f} MHz: "
          + (f"last whole division at {div_mhz:.0f} MHz" if div_failed
             else f"no division failed (top above {div_mhz:.0f} MHz)")
          + f", {div_points} points")
    print(f"bands calibration may select: {chosen[0]}..{chosen[-1]}")
    print(f"drift at VCTRL = VM, band 8, against {temp0:g} C at the same supply (temp C / vdd V): "
          + ", ".join(f"{t:g}/{x:g}: {d:+.2f} %" for (t, x), d in sorted(dgrid.items())))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"kvco_vm_min_mhz_per_v = {min(kvco.values()):.4g}")
    print(f"kvco_vm_max_mhz_per_v = {max(kvco.values()):.4g}")
    if power is None:
        # a finding, not a failed run
        print("power at 1000 MHz: no band reaches 1000 MHz, so no power figure")
    else:
        pb, pf, pring, pv2i = power
        print(f"power_band = {pb}")
        print(f"power_f_mhz = {pf:.4g}")
        print(f"ring_power_mw = {pring * 1e3:.4g}")
        print(f"v2i_power_mw = {pv2i * 1e3:.4g}")
        print(f"vco_power_mw = {(pring + pv2i) * 1e3:.4g}")
    print(f"band_step_min = {min(min(x) for x in steps.values()):.4g}")
    print(f"f_vdd_max_mhz = {f_vdd_max:.5g}")
    print(f"div_top_mhz = {div_mhz:.5g}")
    print(f"div_top_margin = {margin:.4g}")
    for s in SUPPLIES:
        print(f"drift_pct_{round(1000 * s)}mv = "
              f"{max(abs(d) for (_, x), d in dgrid.items() if x == s):.4g}")
    print(f"drift_pct_max = {dmax:.4g}")
    print(f"Kvdd at VCTRL = {0.5 * push[0]:g} V, band {DRIFT_BAND}, supply {push[0]:g} to {push[2]:g} V: "
          f"{push[1]:.1f} to {push[3]:.1f} MHz")
    print(f"kvdd_mhz_per_v = {kvdd_mhz_v:.4g}")
    print(f"kvdd_from_v = {push[0]:.4g}")
    print(f"kvdd_to_v = {push[2]:.4g}")
    print(f"held channel, band {DRIFT_BAND} locked at VM at -40 or 125 C, slope "
          f"{kvco[DRIFT_BAND]:.1f} MHz/V (locked at C / at C / vdd V: VCTRL V): "
          + ", ".join(f"{tc:g}/{t:g}/{s:g}: {v:.3f}" for tc, t, s, v, _, _ in held_rows))
    print(f"held_vctrl_min = {held_min:.4g}")
    print(f"held_vctrl_max = {held_max:.4g}")
    print(f"held_margin_vl_mv = {1000 * held_vl:.4g}")
    print(f"held_margin_vh_mv = {1000 * held_vh:.4g}")
    print(f"cost: {clock() - start:.0f} s of ngspice CPU, {time.time() - wall:.0f} s of wall time "
          f"on {spicelib.jobs()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
