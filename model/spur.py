"""Fractional spurs of the loop: the edge model over a sweep of words, read in the output's phase spectrum."""
import math
import time
from functools import partial

import numpy as np

from . import edge, mash
from .linear import FREF, T_LATENCY, ICP_UNIT, LoopFilter

M = mash.M
LSB_HZ = FREF / M                      # one step of F moves the fractional spur by 95.37 Hz
OFFSETS_HZ = (10e3, 30e3, 100e3, 300e3, 1e6, 3e6)
INNER_OFFSETS_HZ = (10e3, FREF / 2**10)  # beside 8 and 9: the nearest offset and 2^-10 (97.7 kHz)
BAND_HZ = (10e3, 50e6)                 # spurs counted over this offset range
RESOLUTION_BINS = 8                    # the band's lowest offset sits this many bins above DC
SETTLE_CYCLES = 4000                   # 40 us: the loop's start and the modulator's fill are over
NYQUIST_GUARD = 5                      # the flat-top lobe's half width, bins
LIMIT_DBC = -35.0
STRETCH_DBC = -40.0
CURVE_SPAN = 20e-9                     # the measured curve is carried on by its end slopes to here
KNOTS_NS = (-3.0, -2.0, -1.0, -0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0)
FLATTOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


# ---------------------------------------------------------------- words

def word_offset_hz(frac, fref=FREF):
    """Offset of a word's fractional spur from the carrier: min(F, 2^20 - F) x fref / 2^20."""
    f = np.asarray(frac)
    if not np.all(np.equal(np.mod(f, 1), 0)) or np.any(f < 1) or np.any(f >= M):
        raise ValueError(f"F = {frac}: a fractional word has an integer F in 1..2^20 - 1")
    return np.minimum(f, M - f) * fref / M


def frac_for_offset(offset_hz, fref=FREF):
    """F whose fractional spur sits nearest offset_hz (1..2^19)."""
    if not (np.isfinite(offset_hz) and fref / M <= offset_hz <= fref / 2):
        raise ValueError(f"offset {offset_hz} Hz is outside {fref / M:.4g}..{fref / 2:.4g} Hz")
    return int(round(offset_hz * M / fref))


def sweep_words(offsets=OFFSETS_HZ, inner=INNER_OFFSETS_HZ):
    """(nint, F) of the sweep: near 700 MHz (7 + F) and near 1000 MHz (10 - F, as 9 + 2^20 - F) at
    each offset, the quarter and half fractions at both ends (725, 750, 950, 975 MHz), then words
    within 2^-10 above and below 8 and 9 at the inner offsets."""
    words = []
    for off in offsets:
        f = frac_for_offset(off)
        words += [(7, f), (9, M - f)]
    words += [(7, M // 4), (7, M // 2), (9, M // 2), (9, 3 * M // 4)]
    for off in inner:
        f = frac_for_offset(off)
        words += [(8, f), (7, M - f), (9, f), (8, M - f)]
    return words


def record_cycles(f_lo=BAND_HZ[0], fref=FREF, bins=RESOLUTION_BINS):
    """Reference cycles of a record whose bin is f_lo / bins (80 000 for 10 kHz)."""
    return int(math.ceil(bins * fref / f_lo))


# ---------------------------------------------------------------- spectrum

def tone_dbc(a_rad):
    """A phase tone of amplitude a (rad) is narrowband FM: each sideband a / 2 of the carrier."""
    a = np.asarray(a_rad, float)
    if np.any(~np.isfinite(a)) or np.any(a <= 0):
        raise ValueError(f"a tone's amplitude must be finite and positive, got {a_rad}")
    return 20 * np.log10(a / 2)


def flattop(n):
    k = np.arange(n)
    return sum(c * (-1) ** j * np.cos(2 * np.pi * j * k / n) for j, c in enumerate(FLATTOP))


def _detrended(phase):
    x = np.asarray(phase, float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError("a phase record needs 64 samples or more")
    if not np.all(np.isfinite(x)):
        raise ValueError("the phase record holds a NaN or inf")
    k = np.arange(x.size) - 0.5 * (x.size - 1)
    return x - x.mean() - k * (k @ x) / (k @ k)


def phase_spectrum(phase, fs):
    """One-sided tone amplitudes (rad) of a phase record sampled at fs: the mean and slope removed,
    a flat-top window (amplitude within 0.01 dB wherever a tone falls in its bin)."""
    x = _detrended(phase)
    w = flattop(x.size)
    amp = 2 * np.abs(np.fft.rfft(x * w)) / w.sum()
    return np.fft.rfftfreq(x.size, 1.0 / fs), amp


def nyquist_tone(phase):
    """Amplitude (rad) of the tone at exactly fs / 2 (the half fraction's spur), by the sum of
    (-1)^k x: a window would merge it with its own image."""
    x = _detrended(phase)
    return abs(float(np.mean(x * (-1.0) ** np.arange(x.size))))


def worst_tone(phase, fs, band=BAND_HZ, bins=RESOLUTION_BINS):
    """The largest phase tone with offset in band: dict(dbc, f_hz, floor_dbc).

    The windowed scan stops NYQUIST_GUARD bins below fs / 2, where a tone would merge with its
    image; a band that reaches fs / 2 gets that one frequency from nyquist_tone. floor_dbc is the
    median bin over the band (noise), so that a reader sees how far the worst stands above it."""
    f, amp = phase_spectrum(phase, fs)
    df = f[1]
    if band[0] < bins * df:
        raise ValueError(f"a {len(phase)}-sample record resolves {df:.4g} Hz: {band[0]:.4g} Hz "
                         f"needs {bins} bins, so {int(math.ceil(bins * fs / band[0]))} samples")
    top = min(band[1], fs / 2 - NYQUIST_GUARD * df)
    sel = (f >= band[0]) & (f <= top)
    k = int(np.argmax(np.where(sel, amp, -1.0)))
    a, fa = float(amp[k]), float(f[k])
    if band[1] >= fs / 2:
        an = nyquist_tone(phase)
        if an > a:
            a, fa = an, fs / 2
    return {"dbc": float(tone_dbc(a)), "f_hz": fa, "floor_dbc": float(tone_dbc(np.median(amp[sel])))}


# ---------------------------------------------------------------- the pump's curve

def curve_table(dt, q, knots_ns=KNOTS_NS, span=CURVE_SPAN):
    """A strictly rising table (dt, q) for the edge model from measured points.

    Points that rise with phase are kept as they are; scattered ones (several cycles at one phase,
    or a modulator's sequence with the pump's memory) become a least-squares piecewise-linear curve on the knots inside their
    range, so that the kink at zero phase (UP's and DN's gains) survives. Both ends are carried on
    by their last slope out to +-span."""
    dt, q = np.asarray(dt, float), np.asarray(q, float)
    if dt.ndim != 1 or dt.size != q.size or dt.size < 3:
        raise ValueError("a charge curve needs three or more (phase, charge) points")
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(q))):
        raise ValueError("the charge curve holds a NaN or inf")
    order = np.argsort(dt, kind="stable")
    dt, q = dt[order], q[order]
    if not (dt[0] < 0 < dt[-1]):
        raise ValueError("the charge curve must span both signs of phase error")
    if np.any(np.diff(dt) <= 0) or np.any(np.diff(q) <= 0):
        x = np.array([k * 1e-9 for k in knots_ns if dt[0] <= k * 1e-9 <= dt[-1]])
        x = np.unique(np.concatenate([[dt[0]], x, [dt[-1]]]))
        while True:
            basis = np.column_stack([np.interp(dt, x, np.eye(x.size)[j]) for j in range(x.size)])
            if np.linalg.matrix_rank(basis) < x.size:
                raise ValueError("the charge curve's points leave a knot interval empty")
            y = np.linalg.lstsq(basis, q, rcond=None)[0]
            # a flat stretch that the scatter tips over: its inner knot goes, the ends stay
            fall = np.nonzero(np.diff(y) <= 0)[0]
            inner = [j for j in np.concatenate([fall, fall + 1]) if 0 < j < x.size - 1]
            if not fall.size or not inner or x.size <= 3:
                break
            x = np.delete(x, inner[0])
    else:
        x, y = dt, q
    if np.any(np.diff(y) <= 0):
        raise ValueError("the charge curve does not rise with phase error")
    lo = y[0] - (x[0] + span) * (y[1] - y[0]) / (x[1] - x[0])
    hi = y[-1] + (span - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.concatenate([[-span], x, [span]]), np.concatenate([[lo], y, [hi]]), (dt[0], dt[-1])


# ---------------------------------------------------------------- the sweep

class Figures(dict):
    """Figures by name, every value a number; the sweep's rows ride along as .rows."""
    rows = ()


def _filter(filt):
    if isinstance(filt, LoopFilter):
        return filt
    return LoopFilter(*(float(filt[k]) for k in ("r1", "c1", "c2", "r3", "c3")))


def spur_of_word(filt, nint, frac, kvco, icp, vctrl=0.6, table=None, mismatch=0.0, t_rst=0.0,
                 t_lat=T_LATENCY, bleed=0.0, n_cycles=None, settle=SETTLE_CYCLES, band=BAND_HZ,
                 ref_offset=None):
    """One word through the edge model (linear oscillator of gain kvco at vctrl) with the bit-exact
    MASH; the output phase at the reference edges after `settle` cycles, its worst tone in band.

    table: (dt, q) from curve_table, already scaled to this word's pump; bleed: a constant current
    drawn from VCP as a fraction of Icp (the detector then works on the UP side); ref_offset: each
    reference edge's displacement (s), a phase modulation of the reference."""
    n_cycles = record_cycles(band[0]) if n_cycles is None else n_cycles
    N = nint + frac / M
    n_ref = settle + n_cycles
    p, _ = mash.mash111(nint, frac, n=n_ref + 64 + mash.LATENCY)
    P = p[mash.LATENCY:]
    loop = edge.EdgeLoop(filt=filt, icp=icp, kvco=kvco, f0=N * FREF, v0=vctrl, mismatch=mismatch,
                         i_leak=bleed * icp, t_rst=t_rst, t_lat=t_lat,
                         cp_table=None if table is None else (table[0], table[1]))
    run = edge.simulate(loop, P, n_ref, ref_offset=ref_offset)
    phase = 2 * np.pi * (run.theta[settle:] - N * FREF * run.t_ref[settle:])
    res = worst_tone(phase, FREF, band)
    m = min(run.t_div.size, n_ref)
    dt = (run.t_div[:m] - run.t_ref[:m])[settle:]
    res.update(N=N, nint=nint, frac=frac, offset_hz=float(word_offset_hz(frac)),
               dt_min_ns=float(dt.min() * 1e9), dt_max_ns=float(dt.max() * 1e9),
               dt_mean_ns=float(dt.mean() * 1e9), dn_side_pct=float(100 * np.mean(dt < 0)))
    if table is not None:
        lo, hi = table[2]
        res["outside_pct"] = float(100 * np.mean((dt < lo) | (dt > hi)))
    return res


def frac_spur(filt, channel, curve=None, curve_code=None, mismatch=0.0, t_rst=0.0,
              t_lat=T_LATENCY, bleed=0.0, words=None, n_cycles=None, settle=SETTLE_CYCLES,
              band=BAND_HZ, run_all=None):
    """frac_spur_dbc over the sweep of words, the worst word, and the count of words swept.

    filt: LoopFilter, or the blocks bench's dict r1 c1 c2 r3 c3 (ohm, F).
    channel: N -> dict(kvco (Hz/V), icp (A), and optionally vctrl (V), band, code), or one such
      dict for every word: what the bench measured for the band and the trim code holding N.
    curve: (dt, q), the pump's measured charge per cycle (C) against phase error (s, FB late
      positive), measured at ICP code curve_code; each word's curve is scaled by its code over
      curve_code. Without a curve the pump is ideal with the given mismatch ((Iup - Idn) / Icp).
    t_rst: the detector's reset delay (s); t_lat: the divider's latency (s).
    bleed: a constant current drawn from VCP, as a fraction of Icp (the one-sided fix).
    run_all: takes the words' runs as a list of calls and returns their results in order (the
      blocks bench runs them side by side); by default they run one after another.
    Returns Figures (frac_spur_dbc, frac_spur_word, frac_spur_offset_khz, frac_spur_words, ...),
    with .rows, one dict a word."""
    t0 = time.time()
    filt = _filter(filt)
    words = sweep_words() if words is None else list(words)
    if not words:
        raise ValueError("no words to sweep")
    base = curve_table(*curve) if curve is not None else None
    calls, extra = [], []
    for nint, frac in words:
        N = nint + frac / M
        ch = channel(N) if callable(channel) else channel
        kvco, icp = float(ch["kvco"]), float(ch["icp"])
        if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(icp) and icp > 0):
            raise ValueError(f"word {N}: Kvco {kvco} and Icp {icp} must be finite and positive")
        table = None
        if base is not None:
            code = ch.get("code", icp / ICP_UNIT)
            scale = code / curve_code if curve_code else 1.0
            table = (base[0], base[1] * scale, base[2])
        calls.append(partial(spur_of_word, filt, nint, frac, kvco, icp, ch.get("vctrl", 0.6), table,
                             mismatch, t_rst, t_lat, bleed, n_cycles, settle, band))
        extra.append(dict(kvco=kvco, icp=icp, band=ch.get("band", -1)))
    rows = run_all(calls) if run_all is not None else [c() for c in calls]
    for r, x in zip(rows, extra):
        r.update(x)
    worst = worst_row(rows)
    out = Figures({"frac_spur_dbc": worst["dbc"], "frac_spur_word": worst["N"],
           "frac_spur_word_offset_khz": worst["offset_hz"] / 1e3,
           "frac_spur_offset_khz": worst["f_hz"] / 1e3,
           "frac_spur_words": len(rows), "frac_spur_cycles": settle + (n_cycles or record_cycles(band[0])),
           "frac_spur_floor_dbc": max(r["floor_dbc"] for r in rows),
           "frac_spur_dt_max_ns": max(max(abs(r["dt_min_ns"]), abs(r["dt_max_ns"])) for r in rows),
           "frac_spur_dt_min_ns": min(r["dt_min_ns"] for r in rows),
           "frac_spur_lock_ns_min": min(r["dt_mean_ns"] for r in rows),
           "frac_spur_lock_ns_max": max(r["dt_mean_ns"] for r in rows),
           "frac_spur_dn_side_pct": max(r["dn_side_pct"] for r in rows),
           "frac_spur_bleed_pct": 100 * bleed, "frac_spur_cpu_s": time.time() - t0})
    if base is not None:
        out["frac_spur_outside_pct"] = max(r["outside_pct"] for r in rows)
    out.rows = rows
    return out


def worst_row(rows):
    """The row of the largest spur (dBc)."""
    if not rows:
        raise ValueError("no rows")
    dbc = [r["dbc"] for r in rows]
    if not np.all(np.isfinite(dbc)):
        raise ValueError("a word's spur is NaN or inf")
    return rows[int(np.argmax(dbc))]


def bleed_sweep(filt, channel, bleeds=(0.0, 0.05, 0.1, 0.2, 0.3), limit=LIMIT_DBC, **kw):
    """frac_spur at each bleed (fraction of Icp) in turn: [(bleed, figures)], and the smallest
    bleed that meets limit (None if none does)."""
    out, first = [], None
    for b in bleeds:
        r = frac_spur(filt, channel, bleed=b, **kw)
        out.append((b, r))
        if first is None and r["frac_spur_dbc"] <= limit:
            first = b
    return out, first


def bleed_ref_spur_dbc(filt, icp, kvco, bleed, h_rel=1.0, fref=FREF):
    """The reference spur a bleed adds: each cycle the pump gives back bleed x Icp x Tref in one
    pulse of bleed x Tref, so the current's fundamental is 2 Icp sin(pi bleed) / pi, on VCTRL
    through Z(j 2 pi fref), through the v2i (h_rel) and the oscillator's gain."""
    if not (0 < bleed < 1):
        raise ValueError("the bleed is a fraction of Icp in (0, 1)")
    i1 = 2 * icp * math.sin(math.pi * bleed) / math.pi
    v1 = i1 * abs(_filter(filt).z(2j * math.pi * fref))
    return 20 * math.log10(kvco * v1 * h_rel / (2 * fref))
