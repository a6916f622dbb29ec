"""outbuf bench: the transistor ring drives the outbuf at 700, 1000 and 1400 MHz, one corner."""
import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

TARGETS = (700e6, 1000e6, 1400e6)
F_TOLERANCE = 0.02      # search stops within 2 % of the target
F_ACCEPT = 0.05         # a target the ring can't reach within 5 % fails the bench
VC_RANGE = (0.25, 0.75)  # VCTRL kept inside VL..VH, as fractions of vdd
# The top band may go past VH up to the rail, as the loop's VCTRL can before the VHI watch acts:
# at ss_hot band 15 tops near 1320 MHz at VH, so 1400 MHz lies above VH there.
VC_TOP_BAND = 1.0
C_SEARCH = 28e-15       # the VCO port's real load, measured against the loaded ring (0.05 % in f)
C_TILE = 200e-15
C_CLKDIV = 30e-15
STEPS = 40              # largest time step: T / STEPS
SEARCH_SKIP = 3         # rising edges skipped in a search run; edge 3 is period 0 of the schedule
SEARCH_CYCLES = 6
F_BAND8 = 1060e6        # band 8 at VM, tt: the first guess only
RUNT_WIDTH = 0.4        # a pulse narrower than this many periods is a runt
DUTY_WINDOW = (5, 9)    # periods of the schedule with OE high: duty, edges, delay and power

MODULUS = 5             # P = 5: cell 0 swallows once a cycle, its MODIN loop closing at the VCO rate
COSTS = []              # (run, wall seconds), for the log

# OE events as (period, level): the fraction is the phase in IN's cycle, 0 at IN's rise and 0.5
# at its fall, stretched to the ring's own duty. OE stays low 2.1..2.9 periods, so at 700 MHz the
# backstop reset (3.3 ns at ff_cold) fires while IN runs.
OE_EVENTS = (
    (3.31, 1),     # IN high
    (9.83, 0),     # IN low
    (12.52, 1),    # at IN's fall: the flop's window
    (14.07, 0),    # just after a rise: must not cut that pulse
    (17.005, 1),   # at IN's rise
    (18.515, 0),   # at IN's fall
    (20.66, 1),    # IN low
    (22.49, 0),    # just before a fall
    (24.97, 1),    # just before a rise
    (26.37, 0),    # IN low: every output ends low
)
SCHEDULE_PERIODS = 28
OE_STOP_RISE = 0.325e-9   # OE's instants in the stop run (50 % of the PWL)
OE_STOP_FALL = 5.525e-9
T_OE_EDGE = 50e-12


# ---------------------------------------------------------------- measurement

def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ValueError("waveform: time and value must be 1-D arrays of the same length (>= 3)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform time is not increasing")
    return t, v


def crossings(t, v, level, rising=True):
    t, v = _check_wave(t, v)
    return spicelib.crossings(t, v, level, rising)


def duty_cycle(t, v, level, t0=-math.inf, t1=math.inf):
    """Mean duty (%) and period (s) over whole periods whose rising edges lie in [t0, t1]."""
    rise = crossings(t, v, level, True)
    fall = crossings(t, v, level, False)
    rise = rise[(rise >= t0) & (rise <= t1)]
    if len(rise) < 2:
        raise ValueError(f"{len(rise)} rising edges in the window: no whole period")
    highs = []
    for a, b in zip(rise, rise[1:]):
        f = fall[(fall > a) & (fall < b)]
        if len(f) != 1:
            raise ValueError(f"period at {a:.4g} s holds {len(f)} falling edges")
        highs.append(f[0] - a)
    period = (rise[-1] - rise[0]) / (len(rise) - 1)
    return 100 * float(np.mean(highs)) / period, period


def edge_times(t, v, vdd, t0=-math.inf, t1=math.inf):
    """Mean 20-80 % rise and fall times (s) of the edges that start in [t0, t1]."""
    out = []
    for rising in (True, False):
        a = crossings(t, v, (0.2 if rising else 0.8) * vdd, rising)
        b = crossings(t, v, (0.8 if rising else 0.2) * vdd, rising)
        a = a[(a >= t0) & (a <= t1)]
        spans = [b[b > x][0] - x for x in a if np.any(b > x)]
        if not spans:
            raise ValueError("no whole edge in the window")
        out.append(float(np.mean(spans)))
    return tuple(out)


def runts(t, v, vdd, period):
    """Runts of a logic waveform: (count, narrowest pulse in periods).

    A pulse, high or low, between 50 % crossings narrower than RUNT_WIDTH periods is a runt, and
    so is every excursion that leaves one rail band (below 20 % or above 80 %) and returns to it
    without reaching the other."""
    t, v = _check_wave(t, v)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} is not a time")
    edges = np.sort(np.concatenate([crossings(t, v, 0.5 * vdd, True),
                                    crossings(t, v, 0.5 * vdd, False)]))
    widths = np.diff(edges) / period
    count = int(np.count_nonzero(widths < RUNT_WIDTH))
    state = "low" if v[0] < 0.2 * vdd else "high" if v[0] > 0.8 * vdd else "mid"
    left = state
    for x in v[1:]:
        now = "low" if x < 0.2 * vdd else "high" if x > 0.8 * vdd else "mid"
        if now == state:
            continue
        if now == "mid":
            left = state
        elif state == "mid" and now == left:
            count += 1
        state = now
    return count, float(widths.min()) if len(widths) else math.inf


def worst_error(values, center=50.0):
    """Largest |x - center| of the values; NaN, inf or no value at all fails."""
    x = np.asarray(list(values), dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError(f"values {x} are empty or not finite")
    return float(np.max(np.abs(x - center)))


def division_errors(vco_rise, div_rise, modulus, skip=1):
    """Division cycles after the first `skip` CLK_DIV edges whose VCO edge count is not the
    modulus: (errors, cycles judged)."""
    vco = np.asarray(vco_rise, dtype=float)
    div = np.asarray(div_rise, dtype=float)
    for name, e in (("VCO", vco), ("CLK_DIV", div)):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise ValueError(f"{name} edges are not finite and rising")
    div = div[skip:]
    if len(div) < 2:
        raise ValueError(f"{len(div)} CLK_DIV edges after the first {skip}: nothing to judge")
    counts = [np.count_nonzero((vco > a) & (vco <= b)) for a, b in zip(div, div[1:])]
    return sum(c != modulus for c in counts), len(counts)


def oe_times(rise, fall, events=OE_EVENTS):
    """Instants of the OE events on IN's own edges: period k + phase p falls between rise k and
    fall k for p < 0.5, and between fall k and rise k+1 after, in proportion."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    out = []
    for x, level in events:
        k = int(math.floor(x))
        p = x - k
        if k + 1 >= len(rise):
            raise ValueError(f"event at period {x} lies beyond the {len(rise)} edges given")
        f = fall[(fall > rise[k]) & (fall < rise[k + 1])]
        if len(f) != 1:
            raise ValueError(f"period {k} holds {len(f)} falling edges")
        if p < 0.5:
            t = rise[k] + p / 0.5 * (f[0] - rise[k])
        else:
            t = f[0] + (p - 0.5) / 0.5 * (rise[k + 1] - f[0])
        out.append((t, level))
    return out


def phases(rise, fall, instants):
    """Each instant as a period index plus phase (0 at a rise, 0.5 at the fall), for the log."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    out = []
    for t in instants:
        k = int(np.searchsorted(rise, t, side="right")) - 1
        if k < 0 or k + 1 >= len(rise):
            out.append(math.nan)
            continue
        f = fall[(fall > rise[k]) & (fall < rise[k + 1])][0]
        p = (0.5 * (t - rise[k]) / (f - rise[k]) if t < f
             else 0.5 + 0.5 * (t - f) / (rise[k + 1] - f))
        out.append(k + p)
    return out


def itune_rel(vc, band, vdd):
    """The v2i's ITUNE against its value at VM: (VCTRL + 0.469 vdd) below band 8 and
    (VCTRL + 0.352 vdd) from band 8 (the same ITUNE at VM either side)."""
    offset = (0.352 if band >= 8 else 0.469) * vdd
    return (vc + offset) / (0.5 * vdd + offset)


def next_setting(band, vc, f, target, vdd):
    """One search step from a measured point: the (band, VCTRL) that the ring's law
    f ~ ((3 + band) x ITUNE)^0.7 puts on the target, with the band chosen to bring VCTRL nearest
    VM and VCTRL kept inside VC_RANGE (band 15 up to VC_TOP_BAND). None when that is the point
    already measured."""
    if not (all(math.isfinite(x) for x in (f, target, vc)) and f > 0 and target > 0):
        raise ValueError(f"frequency {f}, target {target} or VCTRL {vc} is not usable")
    want = (3 + band) * itune_rel(vc, band, vdd) * (target / f) ** (1 / 0.7)
    b_new = min(15, max(0, int(round(want - 3))))
    vc_new = vctrl_for(b_new, want, vdd)
    if b_new == band and abs(vc_new - vc) < 1e-6:
        return None
    return b_new, vc_new


def vctrl_for(band, want, vdd):
    """The VCTRL at which band carries the law's (3 + band) x ITUNE of want, inside VC_RANGE, or
    up to VC_TOP_BAND in band 15."""
    offset = (0.352 if band >= 8 else 0.469) * vdd
    vc = want / (3 + band) * (0.5 * vdd + offset) - offset
    top = VC_TOP_BAND if band == 15 else VC_RANGE[1]
    return min(top * vdd, max(VC_RANGE[0] * vdd, vc))


def between(band, step, tried, f, target, vc, vdd):
    """A step that returns to a band already measured means the target lies between the two
    bands' reaches under the law: take the untried band between them, or else stay and move
    VCTRL alone."""
    b_new, _ = step
    if b_new == band or b_new not in tried:
        return step
    want = (3 + band) * itune_rel(vc, band, vdd) * (target / f) ** (1 / 0.7)
    inner = [b for b in range(min(band, b_new) + 1, max(band, b_new)) if b not in tried]
    b_use = min(inner, key=lambda b: abs(b - (want - 3))) if inner else band
    return b_use, vctrl_for(b_use, want, vdd)


# ---------------------------------------------------------------- decks

def _bits(band, vdd):
    return "\n".join(f"VB{k} b{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4))


def _ring_lines(band, vc, vdd):
    return f"""VDD vdd 0 {vdd:g}
VEN en 0 {vdd:g}
VC vc 0 {vc:.6g}
{_bits(band, vdd)}
Xbias vdd 0 en ibv ibu ibr iref vl vm vh bias
Xv2i vdd 0 en vc ibv b3 b2 b1 b0 itune v2i
Xr vdd 0 en itune ibr b3 b2 b1 b0 vco ring
RU ibu 0 10k
RI iref 0 10k
.ic v(xr.n1)=0
* the bias block's ladder is singular at the zero-current start without it (at the crossings)
.nodeset v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71 v(xbias.g)=0.71 v(xbias.vpc)=0.62
.option method=trap
"""


def _run(body, rundir, name):
    text = f"outbuf {name}\n" + spicelib.header() + spicelib.cells(body) + "\n" + body + "\n.end\n"
    start = time.perf_counter()
    # no time-out of its own: every deck has a fixed span, and signoff's time-out bounds the
    # bench (a 120 s limit on the search run stopped the bench at every corner under CI's load)
    _, log = spicelib.run(text, rundir, name)
    COSTS.append((f"{Path(rundir).parent.name}/{Path(rundir).name}", time.perf_counter() - start))
    data = np.loadtxt(Path(rundir) / f"{name}.dat", skiprows=1, ndmin=2)
    if data.shape[0] < 3:
        raise spicelib.SpiceError(f"{name}: no waveform written")
    return data


def search_run(band, vc, f_lo, f_hi, rundir):
    """The ring alone (VCO into C_SEARCH), long enough at f_lo and stepped for f_hi (Hz):
    (frequency, rising edges, falling edges)."""
    vdd = spicelib.vdd()
    tstop = (SEARCH_SKIP + SEARCH_CYCLES + 1.5) / f_lo
    step = 1 / (STEPS * f_hi)
    body = _ring_lines(band, vc, vdd) + f"""CL vco 0 {C_SEARCH:g}
.save v(vco)
.tran {step:.4e} {tstop:.4e} 0 {step:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata search.dat v(vco)
.endc
"""
    d = _run(body, rundir, "search")
    t, v = d[:, 0], d[:, 1]
    rise = crossings(t, v, 0.5 * vdd, True)
    fall = crossings(t, v, 0.5 * vdd, False)
    if len(rise) < SEARCH_SKIP + 3:
        raise spicelib.SpiceError(f"band {band}, VCTRL {vc:.3f} V: {len(rise)} edges, no steady run")
    use = rise[SEARCH_SKIP:]
    return (len(use) - 1) / (use[-1] - use[0]), rise, fall


def find_setting(target, rundir, log, start=None):
    """Band and VCTRL for the target, from a measured (band, vc, f) if given:
    (band, vc, f, rise, fall) of the nearest search run."""
    vdd = spicelib.vdd()
    band, vc = next_setting(*(start or (8, 0.5 * vdd, F_BAND8)), target, vdd)
    f_lo, f_hi, best, tried = 0.75 * target, 1.25 * target, None, set()
    for k in range(6):
        f, rise, fall = search_run(band, vc, f_lo, f_hi, Path(rundir) / f"s{k}")
        tried.add(band)
        log.append(f"  search {target / 1e6:.0f} MHz: band {band}, VCTRL {vc:.3f} V: {f / 1e6:.1f} MHz")
        if best is None or abs(f / target - 1) < abs(best[2] / target - 1):
            best = (band, vc, f, rise, fall)
        if abs(f / target - 1) <= F_TOLERANCE:
            break
        step = next_setting(band, vc, f, target, vdd)
        if step is None:
            break
        band, vc = between(band, step, tried, f, target, vc, vdd)
        f_lo, f_hi = 0.8 * min(f, target), 1.2 * max(f, target)
    if abs(best[2] / target - 1) > F_ACCEPT:
        raise spicelib.SpiceError(f"the ring reaches {best[2] / 1e6:.0f} MHz at best, "
                                  f"against {target / 1e6:.0f} MHz")
    return best


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def loaded_run(band, vc, period, events, tstop, rundir, lead=0.0):
    """Ring with its real loads and the outbuf under OE events [(t, level)] at the outbuf's pin,
    the PWL set `lead` seconds early for the driver: the waveforms."""
    vdd = spicelib.vdd()
    pts = [(0.0, 0.0)]
    for t, level in events:
        pts += [(t - lead - 0.5 * T_OE_EDGE, (1 - level) * vdd),
                (t - lead + 0.5 * T_OE_EDGE, level * vdd)]
    step = period / STEPS
    body = _ring_lines(band, vc, vdd) + f"""VDDO vddo 0 {vdd:g}
VDDL vddl 0 {vdd:g}
{chr(10).join(f"VP{k} p{k} 0 {vdd if (MODULUS >> k) & 1 else 0:g}" for k in range(4))}
VOE oel 0 PWL({_pwl(pts)})
XOED vddl 0 oel oe clock_driver
Xmmd vdd 0 vco p3 p2 p1 p0 mout mmd
Xrt vdd 0 vco mout clkdiv retime
Xob vddo 0 vco oe out outbuf
CT out 0 {C_TILE:g}
CD clkdiv 0 {C_CLKDIV:g}
.include {spicelib.ROOT / 'benches' / 'drivers.sp'}
.save v(vco) v(oe) v(out) v(clkdiv) i(vddo)
.tran {step:.4e} {tstop:.4e} 0 {step:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata loaded.dat v(vco) v(oe) v(out) v(clkdiv) i(vddo)
rusage tranpoints
.endc
"""
    d = _run(body, rundir, "loaded")
    return dict(t=d[:, 0], vco=d[:, 1], oe=d[:, 2], out=d[:, 3], clkdiv=d[:, 4], i=d[:, 5])


def stop_run(rundir):
    """Backstop clear and input load: the outbuf alone, IN from the kit clock driver at 1 GHz for
    five cycles and then stuck high; OE falls 0.5 ns after the stop, and the backstop (up to
    7.5 ns at ss_hot) must clear OUT within the run."""
    vdd = spicelib.vdd()
    pts = [(0.0, 0.0), (40e-12, vdd)]
    for k in range(5):
        pts += [(k * 1e-9 + 0.5e-9, vdd), (k * 1e-9 + 0.54e-9, 0.0),
                (k * 1e-9 + 1e-9, 0.0), (k * 1e-9 + 1.04e-9, vdd)]
    body = f"""VDD vdd 0 {vdd:g}
VDDD vddd 0 {vdd:g}
VINL inl 0 PWL({_pwl(pts)})
XIND vddd 0 inl inm clock_driver
VIN inm in 0
VOE oel 0 PWL(0 0 {OE_STOP_RISE - 0.5 * T_OE_EDGE:.4e} 0 {OE_STOP_RISE + 0.5 * T_OE_EDGE:.4e} {vdd:g}
+ {OE_STOP_FALL - 0.5 * T_OE_EDGE:.4e} {vdd:g} {OE_STOP_FALL + 0.5 * T_OE_EDGE:.4e} 0)
XOED vddd 0 oel oe clock_driver
Xob vdd 0 in oe out outbuf
CT out 0 {C_TILE:g}
.include {spicelib.ROOT / 'benches' / 'drivers.sp'}
.option method=trap
.save v(in) v(oe) v(out) i(vin)
.tran 5p 16n 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata stop.dat v(in) v(oe) v(out) i(vin)
.endc
"""
    d = _run(body, rundir, "stop")
    return dict(t=d[:, 0], inp=d[:, 1], oe=d[:, 2], out=d[:, 3], i=d[:, 4])


# ---------------------------------------------------------------- the bench

def target_figures(target, rundir, log, lead, start=None):
    vdd = spicelib.vdd()
    band, vc, f, rise, fall = find_setting(target, rundir / "search", log, start)
    period = 1 / f
    # The OE events go on the search run's edges, carried forward: the loaded ring starts the same
    # way and runs 0.05..0.1 % slower, so the events land within about 0.02 periods of their phase.
    r0 = rise[SEARCH_SKIP]
    ks = np.arange(SCHEDULE_PERIODS + 2)
    fall0 = fall[fall > r0][0]
    pred_rise = r0 + ks * period
    pred_fall = fall0 + ks * period
    events = oe_times(pred_rise, pred_fall)
    tstop = pred_rise[SCHEDULE_PERIODS] + 0.5 * period
    w = loaded_run(band, vc, period, events, tstop, rundir / "loaded", lead)
    t = w["t"]
    vrise = crossings(t, w["vco"], 0.5 * vdd, True)
    vfall = crossings(t, w["vco"], 0.5 * vdd, False)
    k0 = int(np.argmin(abs(vrise - r0)))
    vrise, vfall = vrise[k0:], vfall[vfall > vrise[k0]]
    ta, tb = vrise[DUTY_WINDOW[0]], vrise[DUTY_WINDOW[1]]
    ring_duty, ring_period = duty_cycle(t, w["vco"], 0.5 * vdd, vrise[1], vrise[-1])
    ring_rise, ring_fall = edge_times(t, w["vco"], vdd, vrise[1], vrise[-2])
    orise = crossings(t, w["out"], 0.5 * vdd, True)
    delay = np.mean([orise[orise > x][0] - x for x in vrise[DUTY_WINDOW[0]:DUTY_WINDOW[1]]])
    out_duty, _ = duty_cycle(t, w["out"], 0.5 * vdd, ta + delay - 0.25 * ring_period,
                             tb + delay - 0.25 * ring_period)
    out_rise, out_fall = edge_times(t, w["out"], vdd, ta, tb)
    n_runts, width = runts(t, w["out"], vdd, ring_period)
    sel = (t >= ta) & (t <= tb)
    power = -np.trapezoid(w["i"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    div_err, div_cycles = division_errors(vrise, crossings(t, w["clkdiv"], 0.5 * vdd, True), MODULUS)
    oe_at = np.sort(np.concatenate([crossings(t, w["oe"], 0.5 * vdd, True),
                                    crossings(t, w["oe"], 0.5 * vdd, False)]))
    hit = phases(vrise, vfall, oe_at)
    log.append(f"  {target / 1e6:.0f} MHz: band {band}, VCTRL {vc:.3f} V, ring {1e-6 / ring_period:.1f} MHz"
               f" (search {f / 1e6:.1f}); OE at periods " + " ".join(f"{x:.3f}" for x in hit))
    return dict(f_mhz=1e-6 / ring_period, f_search=f, band=band, vctrl=vc, ring_duty=ring_duty,
                ring_rise_ps=ring_rise * 1e12, ring_fall_ps=ring_fall * 1e12, duty=out_duty,
                rise_ps=out_rise * 1e12, fall_ps=out_fall * 1e12, delay_ps=delay * 1e12,
                runts=n_runts, min_width=width, power_mw=power * 1e3, div_errors=div_err,
                div_cycles=div_cycles)


def stop_figures(rundir):
    vdd = spicelib.vdd()
    w = stop_run(rundir)
    t = w["t"]
    oe_fall = crossings(t, w["oe"], 0.5 * vdd, False)
    out_fall = crossings(t, w["out"], 0.5 * vdd, False)
    if len(oe_fall) != 1:
        raise spicelib.SpiceError(f"stop run: {len(oe_fall)} OE falls")
    late = out_fall[out_fall > oe_fall[0]]
    if len(late) == 0:
        raise spicelib.SpiceError("stop run: OUT never falls after OE with IN stopped high")
    oe_rise = crossings(t, w["oe"], 0.5 * vdd, True)
    if len(oe_rise) != 1:
        raise spicelib.SpiceError(f"stop run: {len(oe_rise)} OE rises")
    lead = 0.5 * (oe_rise[0] - OE_STOP_RISE + oe_fall[0] - OE_STOP_FALL)
    in_rise = crossings(t, w["inp"], 0.5 * vdd, True)
    a = in_rise[2] - 0.1e-9
    sel = (t >= a) & (t <= a + 0.35e-9)
    charge = np.trapezoid(w["i"][sel], t[sel])
    stop_runts, _ = runts(t, w["out"], vdd, 1e-9)
    return (late[0] - oe_fall[0]) * 1e9, charge / vdd * 1e15, lead, stop_runts


def _child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="by hand: the corner (default tt)")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["POISE_CORNER"] = a.corner
    try:
        corner = spicelib.corner_name()
        spicelib.corner(corner)
        base = Path(os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build") / "outbuf" / corner
        cpu = -_child_cpu()
        log, figs = [], {}
        clear_ns, cin_ff, lead, stop_runts = stop_figures(base / "stop")
        log.append(f"  OE driver delay {lead * 1e12:.0f} ps: the OE PWL leads by it")
        start = None
        for target in TARGETS:
            g = target_figures(target, base / f"f{target / 1e6:.0f}", log, lead, start)
            figs[round(target / 1e6)] = g
            start = (g["band"], g["vctrl"], g["f_search"])
        cpu += _child_cpu()
        ring_err = worst_error(x["ring_duty"] for x in figs.values())
        out_err = worst_error(x["duty"] for x in figs.values())
    except (spicelib.SpiceError, OSError, ValueError, IndexError,
            subprocess.TimeoutExpired) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"outbuf bench, ring driving, corner {corner}, vdd {spicelib.vdd():g} V")
    print("\n".join(log))
    for mhz, g in figs.items():
        print(f"ring_f_mhz_{mhz} = {g['f_mhz']:.5g}")
        print(f"ring_band_{mhz} = {g['band']}")
        print(f"ring_vctrl_{mhz} = {g['vctrl']:.4g}")
        print(f"ring_duty_pct_{mhz} = {g['ring_duty']:.4g}")
        print(f"ring_rise_ps_{mhz} = {g['ring_rise_ps']:.4g}")
        print(f"ring_fall_ps_{mhz} = {g['ring_fall_ps']:.4g}")
        print(f"outbuf_duty_pct_{mhz} = {g['duty']:.4g}")
        print(f"outbuf_runts_{mhz} = {g['runts']}")
        print(f"outbuf_min_width_t_{mhz} = {g['min_width']:.4g}")
        print(f"div_errors_{mhz} = {g['div_errors']}")
        print(f"div_cycles_{mhz} = {g['div_cycles']}")
    g = figs[1000]
    print(f"outbuf_duty_pct = {g['duty']:.4g}")
    print(f"outbuf_rise_ps = {g['rise_ps']:.4g}")
    print(f"outbuf_fall_ps = {g['fall_ps']:.4g}")
    print(f"outbuf_delay_ps = {g['delay_ps']:.4g}")
    print(f"outbuf_power_mw = {g['power_mw']:.4g}")
    print(f"outbuf_stop_clear_ns = {clear_ns:.4g}")
    print(f"outbuf_cin_ff = {cin_ff:.4g}")
    print(f"ring_duty_err_pct = {ring_err:.4g}")
    print(f"outbuf_duty_err_pct = {out_err:.4g}")
    print(f"outbuf_runts_stop = {stop_runts}")
    print(f"outbuf_runts = {sum(x['runts'] for x in figs.values()) + stop_runts}")
    print(f"div_errors = {sum(x['div_errors'] for x in figs.values())}")
    print("runs (wall s): " + ", ".join(f"{n} {c:.0f}" for n, c in COSTS))
    print(f"outbuf_bench_cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
