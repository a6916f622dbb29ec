"""Phase noise of the loop by source, and its rms jitter."""
import numpy as np

from . import linear

F_LO = 1e4
F_HI = 50e6


def _finite(name, *arrays):
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise ValueError(f"{name}: NaN or infinite input")


def integrate_phase(f, s_phi, f_lo=F_LO, f_hi=F_HI):
    """rms phase (rad) of a one-sided S_phi(f) over f_lo..f_hi, segment by segment as power laws
    (exact for a flat or a 1/f^n density); f rising and covering the band."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise ValueError("integrate_phase: f and s_phi must be equal 1-d arrays of two or more")
    _finite("integrate_phase", f, s)
    if np.any(np.diff(f) <= 0) or np.any(s < 0) or f[0] <= 0:
        raise ValueError("integrate_phase: f must rise from above 0 and S_phi must not be negative")
    if not (f[0] <= f_lo * (1 + 1e-9) and f[-1] >= f_hi * (1 - 1e-9) and f_lo < f_hi):
        raise ValueError(f"integrate_phase: the density covers {f[0]:.3g}..{f[-1]:.3g} Hz, "
                         f"not {f_lo:.3g}..{f_hi:.3g}")
    edges = np.unique(np.concatenate([[f_lo, f_hi], f[(f > f_lo) & (f < f_hi)]]))
    sv = _loglog(f, s, edges)
    total = 0.0
    for (f1, f2), (s1, s2) in zip(zip(edges[:-1], edges[1:]), zip(sv[:-1], sv[1:])):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        a = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(a + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)
    return float(np.sqrt(total))


def _loglog(f, s, fx):
    """S at fx, interpolated in log-log where both ends are positive, else linearly."""
    out = np.interp(fx, f, s)
    pos = s > 0
    if np.all(pos):
        out = np.exp(np.interp(np.log(fx), np.log(f), np.log(s)))
    return out


def jitter(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a carrier at f0 with one-sided S_phi(f)."""
    if not f0 > 0:
        raise ValueError("jitter: the carrier frequency must be positive")
    return integrate_phase(f, s_phi, f_lo, f_hi) / (2 * np.pi * f0)


def dbc(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def resample(f_from, s_from, f_to):
    """A density on another frequency grid (log-log), held flat beyond its ends."""
    f_from = np.asarray(f_from, float)
    s_from = np.asarray(s_from, float)
    _finite("resample", f_from, s_from)
    x = np.clip(np.log(f_to), np.log(f_from[0]), np.log(f_from[-1]))
    return np.exp(np.interp(x, np.log(f_from), np.log(np.maximum(s_from, 1e-300))))


# ---------------------------------------------------------------- ring: ISF

def isf_points(ref_edges, kick_edges, node_rises, kick_times, charge, settle=1.5, window=2.0):
    """Phase points and ISF values from one transient with a free and a kicked copy of the ring.

    ref_edges, kick_edges: output rising edges of the free and the kicked copy (s);
    node_rises: the kicked copy's rising crossings of the kicked node; kick_times: centres of the
    kicks; charge: each kick's charge (C). The phase shift of kick k is the settled change of the
    kicked copy's edge times against the free copy's, from the window before the kick to the
    window from settle periods after it, neither reaching another kick (an edge later is a
    phase lag). Returns (phases 0..1 after the
    node's rising crossing, h in rad/C, period)."""
    er = np.asarray(ref_edges, float)
    ek = np.asarray(kick_edges, float)
    nr = np.asarray(node_rises, float)
    kt = np.asarray(kick_times, float)
    _finite("isf_points", er, ek, nr, kt)
    if not charge > 0:
        raise ValueError("isf_points: the kick charge must be positive")
    if er.size < 8 or ek.size < 8 or kt.size < 4:
        raise ValueError("isf_points: too few edges or kicks")
    n = min(er.size, ek.size)
    er, ek = er[:n], ek[:n]
    period = float(np.median(np.diff(er)))
    d = ek - er
    if np.any(np.abs(d) > 0.25 * period):
        raise ValueError("isf_points: the kicked copy lost step with the free one")
    phases, h = [], []
    if np.any(np.diff(kt) <= (settle + 1) * period):
        raise ValueError("isf_points: kicks closer than the settling time")
    for k, t in enumerate(kt):
        lo = max(t - (window + 0.5) * period, kt[k - 1] + settle * period if k else 0.0)
        hi = min(t + (settle + window) * period, kt[k + 1] - 0.5 * period if k + 1 < kt.size else np.inf)
        before = d[(er > lo) & (er < t - 0.5 * period)]
        after = d[(er > t + settle * period) & (er < hi)]
        rises = nr[nr < t]
        if before.size == 0 or after.size == 0 or rises.size == 0:
            raise ValueError(f"isf_points: no settled edges around the kick at {t:.4g} s")
        shift = after.mean() - before.mean()
        phases.append(((t - rises[-1]) / period) % 1.0)
        h.append(-2 * np.pi * shift / period / charge)
    return np.array(phases), np.array(h), period


def fourier_fit(x, y, harmonics):
    """Least-squares Fourier series of y(x), x in periods: [a0, a1, b1, a2, b2, ...]."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    _finite("fourier_fit", x, y)
    if x.size < 2 * harmonics + 1:
        raise ValueError(f"fourier_fit: {x.size} points for {harmonics} harmonics")
    return np.linalg.lstsq(_fourier_basis(x, harmonics), y, rcond=None)[0]


def fourier_eval(coef, x):
    harmonics = (len(coef) - 1) // 2
    return _fourier_basis(np.asarray(x, float), harmonics) @ np.asarray(coef)


def _fourier_basis(x, harmonics):
    cols = [np.ones_like(x)]
    for m in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * m * x), np.sin(2 * np.pi * m * x)]
    return np.stack(cols, axis=-1)


def ring_frequency_noise(h, stage_white, stage_flicker, shared_white, shared_flicker, stages=3):
    """One-sided densities of dphi/dt (rad^2/s^2/Hz) from the ISF at the frozen instants: (stage
    white, stage flicker, shared).

    h: (J,) rad/C at J instants equally spaced over the period (J a multiple of stages);
    stage_white, stage_flicker: (D, J, F) A^2/Hz of each device of one stage into its node;
    shared_white, shared_flicker: (C, J, F) the same for the devices every stage shares (the
    tuning mirror), which reach stage k's node a k/stages period later; their white part adds
    stage by stage at each instant, their flicker part coherently."""
    h = np.asarray(h, float)
    arrays = [np.asarray(a, float) for a in (stage_white, stage_flicker, shared_white, shared_flicker)]
    _finite("ring_frequency_noise", h, *arrays)
    if any(np.any(a < 0) for a in arrays):
        raise ValueError("ring_frequency_noise: negative density")
    if h.size % stages:
        raise ValueError(f"ring_frequency_noise: {h.size} instants are not a multiple of {stages}")
    sw, sf, cw, cf = arrays
    hj = h[None, :, None]
    white = stages * (hj ** 2 * sw).mean(axis=1).sum(axis=0)
    flicker = stages * ((hj * np.sqrt(sf)).mean(axis=1) ** 2).sum(axis=0)
    lag = h.size // stages
    amp = hj * np.sqrt(cw)
    summed = sum(np.roll(amp, k * lag, axis=1) for k in range(stages))
    shared = (summed ** 2).mean(axis=1).sum(axis=0)
    shared += ((stages * (hj * np.sqrt(cf)).mean(axis=1)) ** 2).sum(axis=0)
    return white, flicker, shared


# ---------------------------------------------------------------- modulator

def mash_sphi(f, fref=linear.FREF, order=3):
    """VCO-referred S_phi of a MASH of the given order (one-sided, rad^2/Hz), before the loop."""
    f = np.asarray(f, float)
    return (2 * np.pi) ** 2 / (6 * fref) * (2 * np.sin(np.pi * f / fref)) ** (2 * (order - 1))


def mash_phase(p, nint, frac, modulus, skip=64):
    """The divider's accumulated phase error in VCO cycles from the moduli P the modulator gave:
    sum of (P - N), N = nint + frac / modulus, after skip edges of start-up, mean removed."""
    p = np.asarray(p, float)[skip:]
    if p.size < 16:
        raise ValueError("mash_phase: too short a sequence")
    c = np.cumsum(p - (nint + frac / modulus))
    return c - c.mean()


def psd(x, fs, segment=4096):
    """One-sided Welch density of a sequence sampled at fs: (f, S) without the DC bin."""
    from scipy import signal
    x = np.asarray(x, float)
    _finite("psd", x)
    if x.size < 2 * segment:
        raise ValueError(f"psd: {x.size} samples for segments of {segment}")
    f, s = signal.welch(x, fs=fs, nperseg=segment, window="hann", detrend="constant",
                        scaling="density")
    return f[1:], s[1:]


def folding_current(theta, delta_i, fref=linear.FREF, segment=4096):
    """The pump's folded noise current (f, S_i in A^2/Hz): the mismatch's charge (Iup - Idn) / 2
    |theta| each cycle, theta (s) the detector's phase error from the modulator."""
    q = 0.5 * abs(delta_i) * np.abs(np.asarray(theta, float))
    f, s_q = psd(q, fref, segment)
    return f, s_q * fref ** 2


# ---------------------------------------------------------------- loop

def loop_shapes(f, icp, kvco, n, filt, td=linear.delay(), v2i=None):
    """|G / (1 + G)|^2 and |1 / (1 + G)|^2 at f, G with its delays and, when given, the v2i's
    fitted transfer (model/linear.py)."""
    if not (icp > 0 and kvco > 0 and n > 0):
        raise ValueError("loop_shapes: Icp, Kvco and N must be positive")
    s = 2j * np.pi * np.asarray(f, float)
    extra = {} if v2i is None else {"v2i": v2i}
    g = linear.open_loop(s, icp, kvco, n, filt, td, **extra)
    return np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2


def pump_effective(s_white, s_flicker, duty):
    """The pump's noise averaged over its on-time fraction: white by d, flicker (slow) by d^2."""
    if not 0 < duty <= 1:
        raise ValueError("pump_effective: the on-time fraction must be in (0, 1]")
    return np.asarray(s_white) * duty + np.asarray(s_flicker) * duty ** 2


def output_sources(f, parts, icp, kvco, n, filt, td=linear.delay(), v2i=None):
    """Every source's S_phi at the output (rad^2/Hz), from the parts before the loop:

    ring_sphi (free ring, VCO phase), v2i_situne (A^2/Hz) with v2i_gain (A/V), r_svctrl (V^2/Hz),
    pump_si (A^2/Hz, averaged over the on-time), mash_sphi (VCO phase), fold_si (A^2/Hz); a part
    that is absent or None is left out. The filter's noise passes the v2i's transfer v2i, the
    v2i's own noise does not."""
    f = np.asarray(f, float)
    low, high = loop_shapes(f, icp, kvco, n, filt, td, v2i)
    ahead = 1.0 if v2i is None else np.abs(linear.v2i_response(2j * np.pi * f, v2i)) ** 2
    pump_gain = (n * 2 * np.pi / icp) ** 2
    out = {}
    if parts.get("ring_sphi") is not None:
        out["ring"] = np.asarray(parts["ring_sphi"]) * high
    if parts.get("v2i_situne") is not None:
        if not parts.get("v2i_gain", 0) > 0:
            raise ValueError("output_sources: the v2i's gain must be positive")
        out["v2i"] = np.asarray(parts["v2i_situne"]) * (kvco / parts["v2i_gain"]) ** 2 / f ** 2 * high
    if parts.get("r_svctrl") is not None:
        out["r"] = np.asarray(parts["r_svctrl"]) * ahead * kvco ** 2 / f ** 2 * high
    if parts.get("pump_si") is not None:
        out["pump"] = np.asarray(parts["pump_si"]) * pump_gain * low
    if parts.get("mash_sphi") is not None:
        out["mash"] = np.asarray(parts["mash_sphi"]) * low
    if parts.get("fold_si") is not None:
        out["fold"] = np.asarray(parts["fold_si"]) * pump_gain * low
    for k, v in out.items():
        _finite(f"output_sources ({k})", v)
    return out


def jitter_table(f, sources, f0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of each source and of their sum."""
    out = {k: jitter(f, s, f0, f_lo, f_hi) for k, s in sources.items()}
    out["total"] = jitter(f, sum(sources.values()), f0, f_lo, f_hi)
    return out
