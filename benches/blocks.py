"""blocks: the filter, pump, oscillator and divider measured at the corner, then the loop's model.

By hand:  .venv/bin/python benches/blocks.py --corner tt
"""
import argparse
import heapq
import itertools
import math
import multiprocessing
import os
import resource
import sys
import threading
import time
from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402
from model import control  # noqa: E402
from model import linear  # noqa: E402
from corner import (lf_devices, probe_devices, loaded_filter, v2i_fit, pump_charges,  # noqa: E402
                    divider_delay, probe_pump, v2i_transfers, V2iTable)

FREF = 100e6
TREF = 1 / FREF
F_LO, F_HI = 700e6, 1000e6
WORDS = np.round(np.linspace(7.0, 10.0, 31), 6)
REACH_STEP = 0.05          # word step over a band's guarded window (channels reached by changes)
POINTS = [0.25, 0.375, 0.5, 0.625, 0.75]   # VCTRL as fractions of vdd, VL..VH
OVERDRIVE = 0.1            # the pump's range past VH, V
START_BAND = 8
GUARD = 1.03               # the band plan's guard to VL and VH, for the walk over bands
SKIP, CYCLES, STEPS = 1, 6, 40   # the oscillator's points: cycles skipped, measured, steps a cycle
# a band's six points in two decks of three: a deck's start-up (models, netlist) costs about one point
BAND_DECKS = 2
DELAY_WORD = 8.5
HOP = 0.10
PRE_CYCLES = 150           # reference cycles locked at the old word before the request
HANDSHAKE = 4              # reference cycles from the request to the ramp's first word
AFTER_RAMP = 450           # reference cycles run after the ramp's last word
SETTLE_PPM = 100
SETTLE_CYCLES = 100        # the 1 us centred mean
OVERSHOOT_CYCLES = 10      # the 100 ns mean
RELOCK_CYCLES = 1200
INT_WORD = 10.0            # the reference spur's integer channel
CODE_STEP = (31, 32)       # the pump code step whose charge every step of a ramp takes (the most units switched)
# the bands first (every stage waits for them), then the long chains that follow them
PRIORITY = {"bands": 0, "frac_spur": 1, "ref_spur": 1, "noise": 1, "divider": 1, "pump": 2, "filter": 2}


# ---------------------------------------------------------------- runs side by side

def _timed(fn, args, kwargs):
    t0 = time.time()
    return fn(*args, **kwargs), time.time() - t0


class Inline:
    """The runs one after another in the caller's thread, with Runs' interface."""

    def __init__(self):
        self.cost = {}
        self.lock = threading.Lock()

    def _charge(self, stage, seconds):
        with self.lock:
            self.cost[stage] = self.cost.get(stage, 0.0) + seconds

    def submit(self, stage, fn, *args, **kwargs):
        out = Future()
        try:
            value, seconds = _timed(fn, args, kwargs)
        except Exception as e:
            out.set_exception(e)
            return out
        self._charge(stage, seconds)
        out.set_result(value)
        return out

    def run_all(self, stage, calls):
        """Each call (a picklable function of no arguments) run, the results in the calls' order."""
        futures = [self.submit(stage, c) for c in calls]
        return [f.result() for f in futures]

    def stage(self, name):
        return partial(self.run_all, name)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


class Runs(Inline):
    """A pool of worker processes, each running one ngspice job (one thread) at a time. Waiting
    runs start by their stage's PRIORITY, then in the order given, and results are read in the
    order the bench asks for them, never in the order they finish."""

    def __init__(self, workers):
        super().__init__()
        self.workers, self.busy, self.closed = workers, 0, False
        self.waiting, self.order = [], itertools.count()
        self.pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))
        # every worker is forked at the first submit; do it here, before the bench starts threads
        self.pool.submit(os.getpid).result()

    def submit(self, stage, fn, *args, **kwargs):
        out = Future()
        with self.lock:
            if self.closed:
                raise SpiceError(f"a {stage} run was asked for after the pool closed")
            heapq.heappush(self.waiting, (PRIORITY.get(stage, len(PRIORITY)), next(self.order),
                                          stage, fn, args, kwargs, out))
        self._start()
        return out

    def _start(self):
        while True:
            with self.lock:
                if self.closed or self.busy >= self.workers or not self.waiting:
                    return
                _, _, stage, fn, args, kwargs, out = heapq.heappop(self.waiting)
                self.busy += 1
            self.pool.submit(_timed, fn, args, kwargs).add_done_callback(partial(self._done, stage, out))

    def _done(self, stage, out, f):
        with self.lock:
            self.busy -= 1
        try:
            value, seconds = f.result()
        except BaseException as e:
            out.set_exception(e)
        else:
            self._charge(stage, seconds)
            out.set_result(value)
        self._start()

    def __exit__(self, *exc):
        with self.lock:
            self.closed = True
            left, self.waiting = self.waiting, []
        for item in left:
            item[-1].set_exception(SpiceError(f"the {item[2]} run never started: the bench stopped"))
        self.pool.shutdown(wait=True, cancel_futures=True)
        return False


# ---------------------------------------------------------------- measurements

def points_run(band, vdd, points, rundir):
    """Some VCTRL points of a band, one after another in one deck: the vco bench's figures ta_, tb_."""
    import vco
    figs, _ = vco._run(vco._points_deck(band, vdd, points, skip=SKIP, cycles=CYCLES), Path(rundir),
                       f"band{band}")
    return figs


def band_points(band, vlist, hints, rundir, runs=None):
    """f (Hz) of one band at each VCTRL: the vco bench's deck (v2i and ring, ideal bias) with
    6 cycles after 1 at >= 38 steps a cycle, the points split over BAND_DECKS decks. A point far
    from its hint is run again on its measured frequency, a point that did not oscillate within
    the run on a lower hint; each try runs every point again."""
    runs = Inline() if runs is None else runs
    v = spicelib.vdd()
    hints = np.asarray(hints, float)
    for _ in range(4):
        points = [(f"p{k}", vc, v, 1 / (STEPS * 1.05 * h), (SKIP + CYCLES + 1) * 1.15 / h)
                  for k, (vc, h) in enumerate(zip(vlist, hints))]
        parts = [x for x in np.array_split(np.arange(len(points)), BAND_DECKS) if x.size]
        figs = {}
        for x in runs.run_all("bands", [partial(points_run, band, v, [points[k] for k in part],
                                                Path(rundir) / f"p{part[0]}_{part[-1]}")
                                        for part in parts]):
            figs.update(x)
        ta = np.array([figs.get(f"ta_p{k}", np.nan) for k in range(len(points))])
        tb = np.array([figs.get(f"tb_p{k}", np.nan) for k in range(len(points))])
        f = CYCLES / (tb - ta)
        dead = ~(np.isfinite(f) & (f > 0))
        if dead.any():
            hints = np.where(dead, hints * 0.7, f)
            continue
        if np.all(f < 1.1 * hints):
            return f
        hints = np.maximum(f, hints)
    raise SpiceError(f"band {band}: no settled frequency at {np.round(np.asarray(vlist), 3)} V")


def oscillator_bands(rundir, runs=None, on_band=None):
    """f at VL..VH (five points) and VH + 0.1 V of every band that may hold a word of
    700..1000 MHz, walking out from START_BAND, down and up side by side: {band: f array (Hz)},
    and the VCTRL points. on_band(vlist, curves, ended) is called after each band and at each
    walk's end, with the bands measured so far and the walks that have ended ({"down", "up"})."""
    import vco
    runs = Inline() if runs is None else runs
    v = spicelib.vdd()
    vlist = [p * v for p in POINTS] + [POINTS[-1] * v + OVERDRIVE]
    curves, ended = {}, set()
    lock = threading.Lock()

    def tell():
        if on_band is not None:
            with lock:
                seen, done = dict(curves), set(ended)
            on_band(np.array(vlist), seen, done)

    def measure(b, hints):
        f = band_points(b, vlist, hints, Path(rundir) / f"band{b}", runs)
        if np.any(np.diff(f) <= 0):
            raise SpiceError(f"band {b}: frequency does not rise with VCTRL: {f / 1e6}")
        with lock:
            curves[b] = f
        tell()

    def walk(way):
        b = START_BAND
        if way == "down":
            while b > 0 and curves[b][4] / GUARD >= F_LO:
                # one leg unit less over 3 + b, f ~ I^0.7 (as benches/vco.py)
                measure(b - 1, curves[b] * ((2 + b) / (3 + b)) ** 0.7)
                b -= 1
        else:
            while b < 15 and curves[b][0] * GUARD <= F_HI:
                measure(b + 1, curves[b] * ((4 + b) / (3 + b)) ** 0.7)
                b += 1
        with lock:
            ended.add(way)
        tell()

    top = runs.submit("bands", vco._band_fmax, START_BAND, vlist[-1], Path(rundir) / "coarse", v).result() * 1e6
    measure(START_BAND, top * 1.45 ** (-(vlist[-1] - np.array(vlist)) / (0.5 * v)))
    with ThreadPoolExecutor(2) as walks:
        legs = [walks.submit(walk, "down"), walks.submit(walk, "up")]
        for leg in legs:
            leg.result()
    return np.array(vlist), {b: curves[b] for b in sorted(curves)}


def settled_channel(vlist, curves, ended, word):
    """The word's channel on the bands measured so far, once both neighbours of its band are
    measured or beyond a walk's end (None before): the bands further out are then taken to
    hold the word no better. The bench checks this against the whole table."""
    try:
        ch = word_channel(vlist, curves, word)
    except ValueError:
        return None
    b = ch[0]
    below = b - 1 in curves or b == 0 or "down" in ended
    above = b + 1 in curves or b == 15 or "up" in ended
    return ch if below and above else None


# ---------------------------------------------------------------- the model on the measured blocks

class Oscillator:
    """One band's measured f(VCTRL): monotone interpolation, local gain by its derivative."""

    def __init__(self, vlist, f):
        from scipy.interpolate import PchipInterpolator
        self.v, self.f = np.asarray(vlist, float), np.asarray(f, float)
        if np.any(np.diff(self.f) <= 0) or np.any(np.diff(self.v) <= 0):
            raise ValueError("the oscillator's table must rise with VCTRL")
        self.curve = PchipInterpolator(self.v, self.f)
        self.slope = self.curve.derivative()

    def vctrl(self, freq):
        from scipy.optimize import brentq
        if not self.f[0] <= freq <= self.f[-1]:
            raise ValueError(f"{freq / 1e6:.1f} MHz is outside the band's table")
        return brentq(lambda x: float(self.curve(x)) - freq, self.v[0], self.v[-1], xtol=1e-9)

    def kvco(self, vc):
        return float(self.slope(vc))


def channels(counts):
    """Words from start-up (7.0..10.0, with the band chosen for each) and every word that a band
    chosen at start-up holds (reached by in-band changes), on a 0.05 grid with the window's ends."""
    out = [(float(w), control.choose_band(counts, w), "start") for w in WORDS]
    for b in sorted({b for _, b, _ in out}):
        lo, _, hi = counts[b]
        t_lo = -(-1545 * lo // 100)
        t_hi = 1455 * hi // 100
        w_lo = max(7.0, (t_lo << 10) / 2**20)
        w_hi = min(10.0, ((t_hi << 10) + 1023) / 2**20)
        # the grid by integer steps: np.arange's float steps gave 10.000000000000023 past w_hi
        k0, k1 = math.ceil(w_lo / REACH_STEP - 1e-9), math.floor(w_hi / REACH_STEP + 1e-9)
        grid = [round(k * REACH_STEP, 10) for k in range(k0, k1 + 1)]
        ws = [w_lo] + [w for w in grid if w_lo < w < w_hi] + [w_hi]
        out += [(float(w), b, "reached") for w in ws if control.holds(counts[b], w)]
    return out


class Loop:
    """The corner's measured blocks in one place, with the logic's calibration, for the models."""

    def __init__(self, vlist, curves, dev, loaded, v2i, kpd_unit, mismatch, delay):
        self.osc = {b: Oscillator(vlist, f) for b, f in curves.items()}
        self.tables = {b: (np.asarray(vlist), f) for b, f in curves.items()}
        self.f3 = {b: (f[0], f[2], f[4]) for b, f in curves.items()}
        self.counts = control.calibrate(self.f3)
        self.dev, self.loaded, self.v2i = dev, loaded, v2i
        self.kpd_unit, self.mismatch = kpd_unit, mismatch
        self.q_step = 0.0          # a code step's charge into the filter (C), measured by the bench
        self.t_cq = delay - 1 / (DELAY_WORD * FREF)

    def latency(self, word):
        return 1 / (word * FREF) + self.t_cq

    def acquire(self, word, band=None):
        """The band (chosen, or kept) and its recount for an acquisition at word."""
        band = control.choose_band(self.counts, word) if band is None else band
        return band, control.recount(self.f3[band], self.counts[band], word)

    def code(self, word, band, rec):
        return control.trim_code(word, control.count_difference(self.counts[band], rec, word))

    def filter_at(self, vc, loaded=True):
        d = self.dev
        if not loaded:
            return linear.LoopFilter(d["r1"], d["c1"], d["c2"], d["r3"], d["c3"])
        x = self.loaded["vctrl"]
        c2 = float(np.interp(vc, x, [flt.C2 for flt in self.loaded["filter"]]))
        c3 = float(np.interp(vc, x, [flt.C3 for flt in self.loaded["filter"]]))
        return linear.LoopFilter(d["r1"], d["c1"], c2, d["r3"], c3)

    def point(self, word, band, code, loaded=True):
        """(fc, pm, vctrl, kvco) of a channel on a band at a pump code."""
        vc = self.osc[band].vctrl(word * FREF)
        kv = self.osc[band].kvco(vc)
        fc, pm = linear.crossover(code * self.kpd_unit, kv, word, self.filter_at(vc, loaded),
                                  linear.delay(TREF / 2, self.latency(word)),
                                  v2i=self.v2i.at(band, vc) if loaded else None)
        return fc, pm, vc, kv

    def edge_loop(self, word, band, code):
        from model import edge
        vc = self.osc[band].vctrl(word * FREF)
        return edge.EdgeLoop(filt=self.filter_at(vc), icp=code * self.kpd_unit, mismatch=self.mismatch,
                             t_lat=self.latency(word), f_table=self.tables[band])


def sweep(model):
    """fc and PM over every channel: from start-up with its own recount; reached by changes with
    either trim source (the recount when the word is in the recounted half, else the table)."""
    rows = []
    for w, b, kind in channels(model.counts):
        codes = {}
        if kind == "start":
            codes[model.code(w, b, model.acquire(w, b)[1])] = "start"
        else:
            codes.setdefault(model.code(w, b, model.acquire(w, b)[1]), "reached")
            codes.setdefault(model.code(w, b, None), "reached (table)")
        for code, how in codes.items():
            fc, pm, vc, kv = model.point(w, b, code)
            _, pm_bare, _, _ = model.point(w, b, code, loaded=False)
            rows.append(dict(word=w, band=b, kind=how, fc=fc, pm=pm, pm_bare=pm_bare, code=code,
                             vc=vc, kv=kv))
    worst = min(rows, key=lambda r: r["pm"])
    return rows, worst


def modulus_sequence(words):
    """P for each division cycle from the words handed (Nint, F) on each, through the modulator's
    bit-exact model; the first two handed words fill its pipeline."""
    from model import mash
    nint = np.array([words[0][0]] * 2 + [w[0] for w in words], dtype=np.int64)
    frac = np.array([words[0][1]] * 2 + [w[1] for w in words], dtype=np.int64)
    p, _ = mash.mash111(nint, frac, True, False)
    return p[2:].astype(float)


def window_means(run, cycles):
    """Mean VCO frequency over `cycles` reference cycles, sliding one cycle, at each window's middle."""
    th, tr = run.theta, run.t_ref
    return (th[cycles:] - th[:-cycles]) / (tr[cycles:] - tr[:-cycles]), 0.5 * (tr[cycles:] + tr[:-cycles])


def settle_time(t, f, f_final, t_request, ppm=SETTLE_PPM):
    """Time from the request until the windowed frequency stays within ppm of f_final for good
    (inf if it never does, or is outside at the last window)."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    if t.size == 0 or t.size != f.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise ValueError("the frequency record is empty, ragged or not finite")
    if not (np.isfinite(f_final) and f_final > 0):
        raise ValueError(f"final frequency {f_final!r}")
    sel = t >= t_request
    out = np.abs(f[sel] / f_final - 1) > ppm * 1e-6
    if not sel.any() or out[-1]:
        return math.inf
    k = np.nonzero(out)[0]
    return 0.0 if k.size == 0 else float(t[sel][k[-1] + 1] - t_request)


def overshoot_pct(t, f, f_start, f_final, t_request):
    """Frequency beyond the final one, in the change's direction, as % of the final frequency."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    if t.size == 0 or t.size != f.size or not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
        raise ValueError("the frequency record is empty, ragged or not finite")
    if f_final == f_start:
        raise ValueError("a change needs a new frequency")
    sign = 1.0 if f_final > f_start else -1.0
    after = f[t >= t_request]
    if after.size == 0:
        raise ValueError("no frequency after the request")
    return max(0.0, 100 * float(np.max(sign * (after - f_final))) / f_final)


def step_kicks(codes, n_req, n_ref, q_step):
    """The charge each of the ramp's code steps puts into the filter beside the pump's pulses, at
    the reference edge it lands on: q_step (C, measured for a step up) with the step's sign."""
    q = np.zeros(n_ref)
    if not np.isfinite(q_step):
        raise ValueError("the code step's charge is not a number")
    for (_, before), (k, code) in zip(codes, codes[1:]):
        if code != before:
            q[min(n_req + k, n_ref - 1)] += q_step * np.sign(code - before)
    return q


def hop(model, w1, w2, band, rec):
    """A change w1 -> w2 on one band through the logic's ramp and re-trims, on the edge model,
    with the recount of the band's acquisition and each code step's measured charge:
    (settle us, overshoot %, (lowest, highest code))."""
    from model import edge
    steps = control.ramp(w1, w2)
    codes = control.ramp_codes(steps, w1, lambda w: control.count_difference(model.counts[band], rec, w))
    hold1, hold2 = control.handed(control.word_bits(w1)), control.handed(control.word_bits(w2))
    n_req = PRE_CYCLES + HANDSHAKE
    n_ref = n_req + len(steps) + AFTER_RAMP
    words = [hold1] * n_req + [x[:2] for x in steps] + [hold2] * (n_ref - n_req - len(steps) + 64)
    icp = np.empty(n_ref)
    for k, code in codes:
        icp[min(n_req + k, n_ref):] = code * model.kpd_unit
    icp[:n_req] = codes[0][1] * model.kpd_unit
    lp = model.edge_loop(w1, band, codes[0][1])
    run = edge.simulate(lp, modulus_sequence(words), n_ref, v_init=lp.v_of_f(w1 * FREF), icp_steps=icp,
                        q_extra=step_kicks(codes, n_req, n_ref, model.q_step))
    t_request = run.t_ref[PRE_CYCLES]
    f1, t1 = window_means(run, SETTLE_CYCLES)
    f0, t0 = window_means(run, OVERSHOOT_CYCLES)
    settle = settle_time(t1, f1, w2 * FREF, t_request)
    over = overshoot_pct(t0, f0, w1 * FREF, w2 * FREF, t_request)
    used = [c for _, c in codes]
    return settle * 1e6, over, (min(used), max(used))


def hop_cases(counts):
    """The changes run: a 10 % change up and down inside 8..9 with the most guard, and ones across
    8.0 and 9.0 (the integer part changes on the way): (label, w1, w2, band), w1 < w2."""
    cases = []
    for label, lo, hi, cross in (("mid", 8.0, 9.0 / (1 + HOP), None),
                                 ("x8", 8.0 / (1 + HOP), 8.0, 8.0),
                                 ("x9", 9.0 / (1 + HOP), 9.0, 9.0)):
        best = None
        for w1 in np.arange(math.ceil(lo * 100) / 100, hi, 0.01):
            w1 = round(float(w1), 6)
            w2 = round(w1 * (1 + HOP), 6)
            if w2 > 10.0 or (cross and not w1 < cross < w2):
                continue
            try:
                b = control.choose_band(counts, w1)
            except ValueError:
                continue
            if not control.in_band(counts[b], w1, w2):
                continue
            c = counts[b]
            margin = min(control.target(w1) / (15.45 * c[0]), 14.55 * c[2] / control.target(w2))
            if best is None or margin > best[0]:
                best = (margin, w1, w2, b)
        if best is None:
            raise ValueError(f"no band holds a 10 % change for case {label}")
        cases.append((label,) + best[1:])
    return cases


def relock(model, band):
    """A relock whose VCTRL overshot to VH + 0.1 V: the loop started there with the band's VM
    word and its trim; (time to the 100 ppm settle in us, the highest VCTRL seen, the word)."""
    from model import edge
    v = model.tables[band][0]
    word = round(float(np.clip(model.osc[band].curve(v[2]) / FREF, 7.0, 10.0)), 6)
    code = model.code(word, band, model.acquire(word, band)[1])
    words = [control.handed(control.word_bits(word))] * (RELOCK_CYCLES + 64)
    lp = model.edge_loop(word, band, code)
    run = edge.simulate(lp, modulus_sequence(words), RELOCK_CYCLES, v_init=float(v[-1]))
    f1, t1 = window_means(run, SETTLE_CYCLES)
    return settle_time(t1, f1, word * FREF, 0.0) * 1e6, float(np.nanmax(run.vctrl)), word


# ---------------------------------------------------------------- the bench

def lf_probe(rundir):
    return probe_devices(lf_devices(spicelib.cells()), rundir)


def word_channel(vlist, curves, word):
    """Band, VCTRL, Kvco and trim code of a word's acquisition on the measured bands (as
    Loop.acquire, code and point)."""
    f3 = {b: (f[0], f[2], f[4]) for b, f in curves.items()}
    counts = control.calibrate(f3)
    band = control.choose_band(counts, word)
    rec = control.recount(f3[band], counts[band], word)
    code = control.trim_code(word, control.count_difference(counts[band], rec, word))
    osc = Oscillator(vlist, curves[band])
    vc = osc.vctrl(word * FREF)
    return band, vc, osc.kvco(vc), code


class Channel:
    """A word's band, VCTRL, Kvco and pump current on the model, as the spur sweep asks for them."""

    def __init__(self, model):
        self.model = model

    def __call__(self, word):
        m = self.model
        b, rec = m.acquire(word)
        c = m.code(word, b, rec)
        _, _, vc, kv = m.point(word, b, c)
        return dict(kvco=kv, icp=c * m.kpd_unit, vctrl=vc, band=b, code=c)


def noise_channels(model, rows):
    """Every channel of the sweep once, as the jitter sweep takes it."""
    out = {}
    for r in rows:
        key = (r["word"], r["band"], r["code"])
        if key not in out:
            out[key] = dict(word=r["word"], band=r["band"], code=r["code"], icp=r["code"] * model.kpd_unit,
                            kvco=r["kv"], filt=model.filter_at(r["vc"]), t_latency=model.latency(r["word"]),
                            v2i=model.v2i.at(r["band"], r["vc"]))
    return list(out.values())


def frac_spur_sweep(model, curve, code, vcp, run_all):
    from model import spur
    return dict(spur.frac_spur(model.filter_at(vcp), Channel(model), curve=curve, curve_code=code,
                               t_lat=model.latency(DELAY_WORD), run_all=run_all))


def ref_spur_integer(rundir, channel, run_all):
    import ref_spur
    band, vc, kv, code = channel
    return ref_spur.ref_spur(rundir, word=INT_WORD, band=band, vctrl=vc, kvco=kv, code=code,
                             run_all=run_all)


def bench_blocks(rundir, plot=None, jobs=None):
    """blocks: the blocks measured at the corner, then the model with the RTL's calibration and trim.

    Independent runs go side by side on `jobs` workers (POISE_JOBS). The reference spur starts
    as soon as the integer channel's band and its neighbours are measured; it is run again if the
    whole table chooses another channel. The noise runs start
    once the bands are measured, since they need only the channel's band, VCTRL and code."""
    import cp_charge
    import cp_step
    import noise
    rundir = Path(rundir)
    v = spicelib.vdd()
    jobs = spicelib.jobs() if jobs is None else jobs
    wall0 = time.time()
    with Runs(jobs) as runs, ThreadPoolExecutor(4) as branches:
        delay_job = runs.submit("divider", divider_delay, DELAY_WORD * FREF, int(DELAY_WORD),
                                rundir / "delay")
        dev_job = runs.submit("filter", lf_probe, rundir / "lf_devices")
        early, once = {}, threading.Lock()

        def on_band(vlist, seen, ended):
            ch = settled_channel(vlist, seen, ended, INT_WORD)
            with once:
                if ch is None or "job" in early:
                    return
                early["channel"] = ch
                early["job"] = branches.submit(ref_spur_integer, rundir / "ref_spur", ch, runs.stage("ref_spur"))

        vlist, curves = oscillator_bands(rundir / "bands", runs, on_band)

        f3 = {b: (f[0], f[2], f[4]) for b, f in curves.items()}
        counts = control.calibrate(f3)
        start = []
        for w in WORDS:
            b = control.choose_band(counts, w)
            rec = control.recount(f3[b], counts[b], w)
            start.append((b, control.trim_code(w, control.count_difference(counts[b], rec, w))))
        code = int(np.median([c for _, c in start]))
        band = int(np.median([b for b, _ in start]))

        # the charge curve for the fractional spur, then the pump and filter at the median code
        curve_job = runs.submit("frac_spur", cp_charge.charge_curve, rundir / "charge", code=code,
                                phases=cp_charge.model_phases())

        # jitter, at the typical corner only (the rows are stated there)
        noise_job = None
        if spicelib.corner_name() == "tt":
            noise_channel = word_channel(vlist, curves, noise.FRAC_WORD)
            b, vc, _, c = noise_channel
            noise_job = branches.submit(noise.transistor_runs, rundir / "noise", b, vc, noise.FRAC_WORD, c,
                                        runs.stage("noise"))

        # the v2i's transfer in every band a channel may use, at five points and past VH
        used = sorted({b for _, b, _ in channels(counts)})
        v2i_jobs = {b: runs.submit("filter", v2i_transfers, v, b, rundir / f"v2i_band{b}") for b in used}

        probe_job = runs.submit("pump", probe_pump, rundir / "pump", 0.5 * v, code)
        step_job = runs.submit("pump", cp_step.step_charge, rundir / "code_step", *CODE_STEP)
        charge_job = runs.submit("pump", pump_charges, code, rundir / "pump")
        dev = dev_job.result()
        loaded_job = runs.submit("filter", loaded_filter, v, code, band, dev, rundir / "lf_loaded")

        channel = word_channel(vlist, curves, INT_WORD)
        if early.get("channel") == channel:
            ref_job = early["job"]
        else:
            ref_job = branches.submit(ref_spur_integer, rundir / "ref_spur_all_bands", channel,
                                      runs.stage("ref_spur"))

        loaded = loaded_job.result()
        v2i_fits, v2i_rows = {}, []
        for b, job in v2i_jobs.items():
            vpts, items = job.result()
            fits = []
            for vc, (f_ac, h_ac) in zip(vpts, items):
                fit, lag, peak, err = v2i_fit(f_ac, h_ac)
                fits.append(fit)
                v2i_rows.append(dict(band=b, vc=vc, lag=lag, peak=peak, err=err, fit=fit))
            v2i_fits[b] = (vpts, fits)
        v2i = V2iTable(v2i_fits)
        worst_lag = max(v2i_rows, key=lambda r: r["lag"])
        iup, idn = probe_job.result()
        pump = dict(charge_job.result(), iup=iup, idn=idn)
        delay = delay_job.result()
        dc = 0.5 * (pump["iup"] + pump["idn"])
        model = Loop(vlist, curves, dev, loaded, v2i, pump["kpd"] / code, (pump["iup"] - pump["idn"]) / dc, delay)
        q_step = step_job.result()
        model.q_step = q_step[max(q_step)]
        frac_job = branches.submit(frac_spur_sweep, model, curve_job.result(), code, 0.5 * v,
                                   runs.stage("frac_spur"))

        t0 = time.time()
        rows, worst = sweep(model)
        out = {"bw_min_mhz": min(r["fc"] for r in rows) / 1e6,
               "bw_max_mhz": max(r["fc"] for r in rows) / 1e6,
               "pm_min_deg": worst["pm"],
               "pm_min_word": worst["word"], "pm_min_band": worst["band"],
               "pm_min_bare_deg": min(r["pm_bare"] for r in rows),
               "icp_code_min": min(r["code"] for r in rows), "icp_code_max": max(r["code"] for r in rows),
               "channels": len(rows),
               "bands_measured": len(curves), "band_lo": min(curves), "band_hi": max(curves)}
        for kind in ("start", "reached"):
            sel = [r for r in rows if r["kind"].startswith(kind)]
            out[f"pm_min_{kind}_deg"] = min(r["pm"] for r in sel)
            out[f"bw_min_{kind}_mhz"] = min(r["fc"] for r in sel) / 1e6
            out[f"bw_max_{kind}_mhz"] = max(r["fc"] for r in sel) / 1e6

        settles, overs = [], []
        cases = hop_cases(model.counts)
        for label, w1, w2, b in cases:
            _, rec = model.acquire(w1, b)
            for way, a, z in (("up", w1, w2), ("dn", w2, w1)):
                s, o, (c_lo, c_hi) = hop(model, a, z, b, rec)
                settles.append(s)
                overs.append(o)
                out[f"hop_{label}_{way}_settle_us"] = s
                out[f"hop_{label}_{way}_overshoot_pct"] = o
                out["icp_code_min"] = min(out["icp_code_min"], c_lo)
                out["icp_code_max"] = max(out["icp_code_max"], c_hi)
            out[f"hop_{label}_from"], out[f"hop_{label}_to"], out[f"hop_{label}_band"] = w1, w2, b
        out["hop_settle_us"] = max(settles)
        out["hop_overshoot_pct"] = max(overs)
        out["relock_recover_us"], out["relock_vctrl_max_v"], out["relock_word"] = relock(model, cases[0][3])
        out["relock_vctrl_start_v"] = float(vlist[-1])
        runs._charge("model", time.time() - t0)

        # spurs: the reference spur on an integer channel in transistors, the fractional sweep on
        # the edge model with the pump's charge curve
        out.update(ref_job.result())
        out.update(frac_job.result())
        if noise_job is not None:
            w = noise.FRAC_WORD
            b, vc, kv, c = noise_channel
            b7, rec7 = model.acquire(noise.INT_WORD)
            c7 = model.code(noise.INT_WORD, b7, rec7)
            kv7 = model.point(noise.INT_WORD, b7, c7)[3]
            out.update(noise.jitter_figures(rundir / "noise", band=b, vctrl=vc, kvco=kv, icp=c * model.kpd_unit,
                                            filt=model.filter_at(vc), word=w, int_word=noise.INT_WORD,
                                            int_icp=c7 * model.kpd_unit, int_kvco=kv7,
                                            pump_unit=model.kpd_unit, mismatch=model.mismatch,
                                            t_latency=model.latency(w), v2i=model.v2i.at(b, vc), plot=plot,
                                            measured=noise_job.result(), channels=noise_channels(model, rows)))
    wall = time.time() - wall0

    out.update({"r1_kohm": dev["r1"] / 1e3, "c1_pf": dev["c1"] * 1e12, "c2_pf": dev["c2"] * 1e12,
                "r3_kohm": dev["r3"] / 1e3, "c3_pf": dev["c3"] * 1e12,
                "c_pump_ff_min": min(loaded["c_pump"]) * 1e15, "c_pump_ff_max": max(loaded["c_pump"]) * 1e15,
                "c_v2i_ff_min": min(loaded["c_v2i"]) * 1e15, "c_v2i_ff_max": max(loaded["c_v2i"]) * 1e15,
                "z_model_err_pct": max(loaded["z_err_pct"]),
                "v2i_lag_deg_2p5mhz": worst_lag["lag"], "v2i_lag_band": worst_lag["band"],
                "v2i_lag_vctrl_v": worst_lag["vc"], "v2i_peak_db": max(r["peak"] for r in v2i_rows),
                "v2i_fit_err_pct": max(r["err"] for r in v2i_rows), "v2i_points": len(v2i_rows),
                "v2i_pole_mhz": min(float(np.min(np.abs(r["fit"][1]))) for r in v2i_rows) / (2 * np.pi * 1e6),
                "v2i_zero_mhz": min(float(np.min(np.abs(r["fit"][0]), initial=np.inf)) for r in v2i_rows)
                / (2 * np.pi * 1e6),
                "pump_code": code, "pump_unit_dc_ua": dc / code * 1e6,
                "pump_kpd_ua_per_code": pump["kpd"] / code * 1e6, "pump_kpd_over_dc": pump["kpd"] / dc,
                "pump_kpd_alt_ua_per_code": pump["kpd_alt"] / code * 1e6,
                "pump_kpd_alt_over_dc": pump["kpd_alt"] / dc, "pump_kpd_drift_pct": pump["kpd_drift_pct"],
                "pump_trim_err_pct": 100 * (pump["kpd"] / code * dev["r1"] / (control.TRIM_UNIT * control.TRIM_R1) - 1),
                "pump_updn_mismatch_pct": 100 * model.mismatch, "pump_q0_fc": pump["q0"] * 1e15,
                "pump_code_step_fc": model.q_step * 1e15,
                "divider_latency_ps": delay * 1e12, "divider_t_cq_ps": model.t_cq * 1e12})
    # each stage's cost is the sum of its runs' times, as on one core
    out.update({f"cost_{k}_s": runs.cost[k] for k in sorted(runs.cost)})
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    out["cost_total_s"] = sum(runs.cost.values())
    out["cost_jobs"] = jobs
    out["cost_wall_s"] = wall
    out["cost_cpu_s"] = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
    return out, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--rows", action="store_true", help="also print every channel of the sweep")
    ap.add_argument("--plot", default=None, help="at tt: the phase noise by source's PNG")
    a = ap.parse_args(argv)
    try:
        if a.corner and not os.environ.get("SIGNOFF_CORNER"):
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / spicelib.corner_name())
        figs, rows = bench_blocks(rundir, a.plot, spicelib.jobs())
        if a.rows:
            for r in rows:
                print(f"# {r['kind']:7s} N {r['word']:.4f} band {r['band']:2d} code {r['code']:2d} "
                      f"VCTRL {r['vc']:.3f} Kvco {r['kv'] / 1e6:6.1f} MHz/V fc {r['fc'] / 1e6:.3f} MHz "
                      f"pm {r['pm']:.2f} (bare {r['pm_bare']:.2f})")
        for k, val in figs.items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
