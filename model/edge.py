"""Edge-by-edge model of the loop (numba): reference and divider edges, the pump, the filter in its modes."""

from dataclasses import dataclass
import math

import numpy as np
from numba import njit

from .linear import LoopFilter, FREF, T_LATENCY


# ---------------------------------------------------------------- parameters

@dataclass
class EdgeLoop:
    filt: LoopFilter
    icp: float                      # A
    kvco: float = 300e6             # Hz/V (linear VCO)
    f0: float = 800e6               # Hz at v0 (linear VCO)
    v0: float = 0.6                 # V
    fref: float = FREF
    t_lat: float = T_LATENCY        # divider and retiming latency, s
    mismatch: float = 0.0           # (Iup - Idn) / Icp
    i_leak: float = 0.0             # A drawn from VCP
    t_rst: float = 0.0              # PFD reset delay (both pumps on), s
    f_table: tuple = None           # (vctrl array, f array): VCO by interpolation instead of f0, kvco
    cp_table: tuple = None          # (dt array, charge array): measured current-versus-phase curve

    def f_of_v(self, v):
        if self.f_table is not None:
            return np.interp(v, self.f_table[0], self.f_table[1])
        return self.f0 + self.kvco * (v - self.v0)

    def v_of_f(self, f):
        if self.f_table is not None:
            return float(np.interp(f, self.f_table[1], self.f_table[0]))
        return self.v0 + (f - self.f0) / self.kvco

    def modes(self):
        """(lam, V, Vinv) with A = V diag(lam) Vinv, from the symmetric form C^1/2 A C^-1/2."""
        f = self.filt
        g1, g3 = 1.0 / f.R1, 1.0 / f.R3
        G = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])   # conductance Laplacian
        c = np.array([f.C1, f.C2, f.C3])
        s = 1.0 / np.sqrt(c)
        lam, U = np.linalg.eigh(-(s[:, None] * G * s[None, :]))
        lam[np.argmax(lam)] = 0.0                                            # the charge mode
        V = s[:, None] * U
        Vinv = U.T * np.sqrt(c)[None, :]
        return lam, V, Vinv


@dataclass
class EdgeRun:
    t_ref: np.ndarray        # reference edge times, s
    vctrl: np.ndarray        # VCTRL at each reference edge (before its charge), V
    f_vco: np.ndarray        # VCO frequency at each reference edge, Hz
    theta: np.ndarray        # VCO phase at each reference edge, cycles
    t_div: np.ndarray        # divider edges at the detector, s
    fref: float = FREF


# ---------------------------------------------------------------- the kernel

GL_X = np.polynomial.legendre.leggauss(8)[0]
GL_W = np.polynomial.legendre.leggauss(8)[1]


@njit
def _phi1(lam, h):
    z = lam * h
    if abs(z) < 1e-5:
        return h * (1.0 + z / 2.0 + z * z / 6.0)
    return math.expm1(z) / lam


@njit
def _phi2(lam, h):
    z = lam * h
    if abs(z) < 1e-3:
        return h * h * (0.5 + z / 6.0 + z * z / 24.0 + z * z * z / 120.0)
    return (math.expm1(z) - z) / (lam * lam)


@njit
def _vctrl(z, w, lam, beta, i, h):
    v = 0.0
    for j in range(3):
        v += w[j] * (math.exp(lam[j] * h) * z[j] + _phi1(lam[j], h) * beta[j] * i)
    return v


@njit
def _f(v, table, f0, kvco, v0, ftab_v, ftab_f):
    if table:
        return np.interp(v, ftab_v, ftab_f)
    return f0 + kvco * (v - v0)


@njit
def _dtheta(z, w, lam, beta, i, h, table, f0, kvco, v0, ftab_v, ftab_f, gl_x, gl_w):
    """VCO cycles gained over h with constant pump current i."""
    if h <= 0.0:
        return 0.0
    if not table:
        acc = 0.0
        for j in range(3):
            acc += w[j] * (_phi1(lam[j], h) * z[j] + _phi2(lam[j], h) * beta[j] * i)
        return (f0 - kvco * v0) * h + kvco * acc
    panels = int(math.ceil(h / 2e-9))
    hp = h / panels
    acc = 0.0
    for p in range(panels):
        for g in range(gl_x.size):
            tau = p * hp + 0.5 * hp * (gl_x[g] + 1.0)
            acc += gl_w[g] * _f(_vctrl(z, w, lam, beta, i, tau), table, f0, kvco, v0, ftab_v, ftab_f)
    return acc * 0.5 * hp


@njit
def _advance(z, lam, beta, i, h):
    for j in range(3):
        z[j] = math.exp(lam[j] * h) * z[j] + _phi1(lam[j], h) * beta[j] * i


@njit
def _crossing(z, w, lam, beta, i, h, need, table, f0, kvco, v0, ftab_v, ftab_f, gl_x, gl_w):
    """Time in (0, h] at which the VCO gains `need` cycles: Newton inside a shrinking bracket."""
    lo, hi = 0.0, h
    f_now = _f(_vctrl(z, w, lam, beta, i, 0.0), table, f0, kvco, v0, ftab_v, ftab_f)
    x = need / f_now if f_now > 0.0 else 0.5 * h
    if x <= lo or x >= hi:
        x = 0.5 * (lo + hi)
    for _ in range(100):
        g = _dtheta(z, w, lam, beta, i, x, table, f0, kvco, v0, ftab_v, ftab_f, gl_x, gl_w) - need
        if g > 0.0:
            hi = x
        else:
            lo = x
        fx = _f(_vctrl(z, w, lam, beta, i, x), table, f0, kvco, v0, ftab_v, ftab_f)
        xn = x - g / fx if fx > 0.0 else 0.5 * (lo + hi)
        if xn <= lo or xn >= hi:
            xn = 0.5 * (lo + hi)
        if abs(xn - x) < 1e-18 or hi - lo < 1e-18:
            return xn
        x = xn
    return x


@njit
def _run(t_ref, P, z0, theta0, lam, w, beta, iup_k, idn_k, i_leak, t_rst, t_lat,
         table, f0, kvco, v0, ftab_v, ftab_f, cp_tab, cp_dt, cp_q, cp_scale, q_extra, gl_x, gl_w,
         vctrl_out, theta_out, t_div_out):
    """Runs until every reference edge is used or P runs out. Returns (reference edges, divider edges) done.
    iup_k, idn_k, cp_scale: the pump in force after reference edge k (the trim code may change).
    q_extra: charge put on C2 at reference edge k (a code change's measured disturbance)."""
    INF = 1e300
    z = z0.copy()
    theta = theta0
    t = 0.0
    n_ref = t_ref.size
    k = 0                          # next reference edge
    n = 0                          # division cycle being counted
    target = P[0]
    nd = 0                         # divider edges delivered
    pend = np.full(16, INF)        # divider edges on their way to the detector (FIFO)
    ph = 0
    pt = 0
    up = False
    dn = False
    t_up = 0.0
    t_dn = 0.0
    t_reset = INF
    i_corr = 0.0
    while k < n_ref:
        kc = k - 1 if k > 0 else 0
        iup = iup_k[kc]
        idn = idn_k[kc]
        t_next = min(t_ref[k], t_reset, pend[ph])
        i = iup * up - idn * dn - i_leak + i_corr
        h = t_next - t
        gain = _dtheta(z, w, lam, beta, i, h, table, f0, kvco, v0, ftab_v, ftab_f, gl_x, gl_w)
        if theta + gain >= target:                             # the divider fires first
            hc = _crossing(z, w, lam, beta, i, h, target - theta, table, f0, kvco, v0,
                           ftab_v, ftab_f, gl_x, gl_w)
            _advance(z, lam, beta, i, hc)
            theta = target
            t += hc
            pend[pt] = t + t_lat
            pt = (pt + 1) % 16
            n += 1
            if n >= P.size:
                break
            target += P[n]
            continue
        _advance(z, lam, beta, i, h)
        theta += gain
        t = t_next
        if t == t_reset:                                       # reset ends
            up = False
            dn = False
            t_reset = INF
            i_corr = 0.0
            continue
        is_ref = t == t_ref[k]
        if is_ref:
            v = 0.0
            for j in range(3):
                v += w[j] * z[j]
            vctrl_out[k] = v
            theta_out[k] = theta
            for j in range(3):
                z[j] += beta[j] * q_extra[k]
            k += 1
        else:
            t_div_out[nd] = t
            nd += 1
            pend[ph] = INF
            ph = (ph + 1) % 16
        if t_reset < INF:                                      # edge lost in the reset window
            continue
        if is_ref and not up:
            up = True
            t_up = t
        elif (not is_ref) and not dn:
            dn = True
            t_dn = t
        if up and dn:                                          # both on: reset after t_rst
            dq = 0.0
            if cp_tab:
                q_ideal = iup * (t - t_up + t_rst) - idn * (t - t_dn + t_rst)
                dq = cp_scale[kc] * np.interp(t_dn - t_up, cp_dt, cp_q) - q_ideal
            if t_rst > 0.0:
                t_reset = t + t_rst
                i_corr = dq / t_rst
            else:
                for j in range(3):
                    z[j] += beta[j] * dq
                up = False
                dn = False
    return k, nd


def simulate(loop, P, n_ref, ref_offset=None, v_init=None, phase0=0.0, icp_steps=None, q_extra=None):
    """Run the loop over n_ref reference cycles with divide ratios P[n] (integer array).

    v_init: filter voltage at t = 0, one for every capacitor or (C1, C2, C3); default where
      f = mean(P) Fref.
    phase0: the first divider edge's lateness at the detector against the first reference edge, s.
    ref_offset: per-edge reference displacement, s (a phase step, jitter, ...).
    icp_steps: the pump current in force after each reference edge, A (a re-trim along a ramp);
    loop.icp throughout by default. The mismatch and the measured curve scale with it.
    q_extra: charge (C) put into the filter at each reference edge beside the pump's pulses, such
    as the measured disturbance of each code change along a ramp (benches/cp_step.py).
    """
    if not (np.isfinite(loop.icp) and loop.icp > 0):
        raise ValueError(f"Icp = {loop.icp!r}: the pump must source on UP")
    if loop.f_table is None and not (np.isfinite(loop.kvco) and loop.kvco > 0):
        raise ValueError(f"Kvco = {loop.kvco!r}: the oscillator must speed up with VCTRL")
    if loop.f_table is not None and np.any(np.diff(loop.f_table[1]) <= 0):
        raise ValueError("the oscillator's table must rise with VCTRL")
    P = np.ascontiguousarray(P, dtype=np.float64)
    tref = 1.0 / loop.fref
    t_ref = (np.arange(n_ref) + 1.0) * tref
    if ref_offset is not None:
        t_ref = t_ref + np.asarray(ref_offset, dtype=float)
    if v_init is None:
        v_init = loop.v_of_f(P[:max(1, min(P.size, 4096))].mean() * loop.fref)
    v_caps = np.broadcast_to(np.asarray(v_init, dtype=float), (3,)).copy()
    if not np.all(np.isfinite(v_caps)):
        raise ValueError(f"v_init = {v_init!r}: the filter's voltages must be finite")
    f_init = float(loop.f_of_v(v_caps[2]))
    theta0 = P[0] - f_init * (tref + phase0 - loop.t_lat)
    lam, V, Vinv = loop.modes()
    w = V[2].copy()
    beta = Vinv[:, 1] / loop.filt.C2
    z0 = Vinv @ v_caps
    if icp_steps is None:
        icp_k = np.full(n_ref, float(loop.icp))
    else:
        icp_k = np.asarray(icp_steps, dtype=float)
        if icp_k.shape != (n_ref,) or not np.all(np.isfinite(icp_k)) or np.any(icp_k <= 0):
            raise ValueError("icp_steps needs one positive, finite current for each reference edge")
    if q_extra is None:
        q_k = np.zeros(n_ref)
    else:
        q_k = np.asarray(q_extra, dtype=float)
        if q_k.shape != (n_ref,) or not np.all(np.isfinite(q_k)):
            raise ValueError("q_extra needs one finite charge for each reference edge")
    iup = icp_k * (1 + loop.mismatch / 2)
    idn = icp_k * (1 - loop.mismatch / 2)
    cp_scale = icp_k / loop.icp
    table = loop.f_table is not None
    ftab_v = np.asarray(loop.f_table[0] if table else [0.0, 1.0], dtype=float)
    ftab_f = np.asarray(loop.f_table[1] if table else [0.0, 1.0], dtype=float)
    cp_tab = loop.cp_table is not None
    cp_dt = np.asarray(loop.cp_table[0] if cp_tab else [0.0, 1.0], dtype=float)
    cp_q = np.asarray(loop.cp_table[1] if cp_tab else [0.0, 1.0], dtype=float)
    vctrl = np.full(n_ref, np.nan)
    theta = np.full(n_ref, np.nan)
    t_div = np.full(P.size, np.nan)
    k, nd = _run(t_ref, P, z0, theta0, lam, w, beta, iup, idn, loop.i_leak, loop.t_rst, loop.t_lat,
                 table, loop.f0, loop.kvco, loop.v0, ftab_v, ftab_f, cp_tab, cp_dt, cp_q, cp_scale, q_k, GL_X, GL_W,
                 vctrl, theta, t_div)
    if k < n_ref:
        raise ValueError(f"P ran out after {k} of {n_ref} reference cycles")
    return EdgeRun(t_ref=t_ref, vctrl=vctrl, f_vco=loop.f_of_v(vctrl), theta=theta,
                   t_div=t_div[:nd], fref=loop.fref)


# ---------------------------------------------------------------- helpers

def mean_frequency(run, t_start, t_stop):
    """Mean VCO frequency between the reference edges nearest t_start and t_stop, Hz."""
    k1 = int(np.argmin(abs(run.t_ref - t_start)))
    k2 = int(np.argmin(abs(run.t_ref - t_stop)))
    return (run.theta[k2] - run.theta[k1]) / (run.t_ref[k2] - run.t_ref[k1])


def cycle_frequency(run):
    """Mean VCO frequency over each reference cycle, and the cycle's middle time."""
    return np.diff(run.theta) / np.diff(run.t_ref), 0.5 * (run.t_ref[1:] + run.t_ref[:-1])


def phase_step_response(loop, n, step=10e-12, k_step=500, n_after=300, **kw):
    """Integer mode N = n, reference edges from k_step on moved late by `step`.

    Returns (t after the step, divider-edge displacement at the detector / step), one point
    a divider edge, against the same run without the step.
    """
    n_ref = k_step + n_after
    P = np.full(n_ref + 64, n)
    off = np.zeros(n_ref)
    off[k_step:] = step
    ref = simulate(loop, P, n_ref, **kw)
    run = simulate(loop, P, n_ref, ref_offset=off, **kw)
    m = min(ref.t_div.size, run.t_div.size)
    d = (run.t_div[:m] - ref.t_div[:m]) / step
    t_step = ref.t_ref[k_step]
    sel = ref.t_div[:m] > t_step - 0.5 / loop.fref
    return ref.t_div[:m][sel] - t_step, d[sel]


def window_frequency(run, cycles):
    """Mean VCO frequency over `cycles` reference cycles, sliding one cycle at a time; with the
    window's middle time. Windows of a whole modulator period remove its ripple."""
    th, tr = run.theta, run.t_ref
    f = (th[cycles:] - th[:-cycles]) / (tr[cycles:] - tr[:-cycles])
    return f, 0.5 * (tr[cycles:] + tr[:-cycles])


def freq_step_response(loop, P, n_step, n1, n2, n_ref, cycles=1, **kw):
    """Word step: divide ratios P (mean n1 before division cycle n_step, n2 from it on).

    Returns (t after the step, (window-mean VCO frequency - n1 Fref) / ((n2 - n1) Fref)), each
    point at its window's middle; the step's time is the VCO edge that starts division cycle
    n_step (where the new word loads).
    """
    run = simulate(loop, P, n_ref, **kw)
    f, tm = window_frequency(run, cycles)
    t_step = run.t_div[n_step - 1] - loop.t_lat
    y = (f - n1 * loop.fref) / ((n2 - n1) * loop.fref)
    sel = tm > t_step
    return tm[sel] - t_step, y[sel]


def ref_freq_step_response(loop, n, rel=1e-4, k_step=500, n_after=300, **kw):
    """Integer mode N = n; the reference frequency steps up by `rel` (relative) at edge k_step.

    Returns (cycle middle after the step, (cycle-mean VCO frequency - n Fref) / (n Fref rel)).
    """
    n_ref = k_step + n_after
    P = np.full(n_ref + 64, n)
    k = np.arange(n_ref)
    off = np.where(k > k_step, -(k - k_step) * rel / (1 + rel) / loop.fref, 0.0)
    run = simulate(loop, P, n_ref, ref_offset=off, **kw)
    f, tm = cycle_frequency(run)
    t_step = run.t_ref[k_step]
    y = (f - n * loop.fref) / (n * loop.fref * rel)
    sel = tm > t_step
    return tm[sel] - t_step, y[sel]


def response_error_pct(y, y_ref):
    """Largest difference between two step responses, % of the reference's largest excursion."""
    return 100.0 * float(np.max(np.abs(np.asarray(y) - np.asarray(y_ref))) / np.max(np.abs(y_ref)))
