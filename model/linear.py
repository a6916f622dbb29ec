"""Linear model of the loop: Z(s), G(s), fc, phase margin and closed-loop responses."""

from dataclasses import dataclass, replace
from math import factorial

import numpy as np
from scipy import linalg, optimize, signal

FREF = 100e6                # reference, Hz
TREF = 1.0 / FREF
T_SAMPLE = TREF / 2         # detector sampling delay, s
T_LATENCY = 1.5e-9          # divider and retiming latency, s (default)
ICP_UNIT = 1e-6             # one pump trim code, A
ICP_CODES = (20, 50)        # trim codes in use


@dataclass(frozen=True)
class LoopFilter:
    """Third-order passive filter: R1 + C1 in series, C2 at VCP, R3 from VCP to VCTRL, C3 at VCTRL."""
    R1: float
    C1: float
    C2: float
    R3: float
    C3: float

    def z(self, s):
        return z_filter(s, self.R1, self.C1, self.C2, self.R3, self.C3)

    def scaled(self, kr=1.0, kc=1.0):
        """The same filter with every R times kr and every C times kc (process spread)."""
        return replace(self, R1=self.R1 * kr, R3=self.R3 * kr,
                       C1=self.C1 * kc, C2=self.C2 * kc, C3=self.C3 * kc)

    def coefficients(self):
        """(T1, Ct, b1, b2) of Z(s) = (1 + s T1) / (s Ct (1 + s b1 + s^2 b2))."""
        R1, C1, C2, R3, C3 = self.R1, self.C1, self.C2, self.R3, self.C3
        Ct = C1 + C2 + C3
        b1 = (R1 * C1 * (C2 + C3) + R3 * C3 * (C1 + C2)) / Ct
        b2 = R1 * C1 * C2 * R3 * C3 / Ct
        return R1 * C1, Ct, b1, b2

    def zeros_poles(self):
        """Zeros and poles of Z(s), rad/s (the pole at 0 included)."""
        T1, Ct, b1, b2 = self.coefficients()
        zeros = np.array([-1.0 / T1]) if T1 > 0 else np.array([])
        quad = [c for c in (b2, b1, 1.0)]
        while quad and quad[0] == 0.0:
            quad.pop(0)
        poles = np.concatenate([[0.0], np.roots(quad) if len(quad) > 1 else []])
        return zeros, poles


def z_filter(s, R1, C1, C2, R3, C3):
    """Transimpedance VCTRL / Icp of the third-order filter, ohm."""
    Ct = C1 + C2 + C3
    b1 = (R1 * C1 * (C2 + C3) + R3 * C3 * (C1 + C2)) / Ct
    b2 = R1 * C1 * C2 * R3 * C3 / Ct
    return (1 + s * R1 * C1) / (s * Ct * (1 + s * b1 + s * s * b2))


def z_network(s, R1, C1, C2, R3, C3):
    """The same transimpedance from the branch admittances (a check on z_filter)."""
    y1 = s * C1 / (1 + s * R1 * C1)
    y3 = s * C3 / (1 + s * R3 * C3)
    z_vcp = 1 / (y1 + s * C2 + y3)
    return z_vcp / (1 + s * R3 * C3)


def check_gain(icp, kvco, n):
    """The loop's sign: a non-positive or non-finite Icp, Kvco or N is a broken loop, not a figure."""
    for name, x in (("Icp", icp), ("Kvco", kvco), ("N", n)):
        if not (np.isfinite(x) and x > 0):
            raise ValueError(f"{name} = {x!r}: the loop gain needs a positive, finite {name}")


def v2i_response(s, v2i=None):
    """V(s) = prod(1 - s / z) / prod(1 - s / p), unity at DC; v2i = (zeros, poles) in rad/s,
    complex ones in conjugate pairs, poles in the left half-plane. None: V = 1."""
    s = np.asarray(s, dtype=complex)
    if v2i is None:
        return np.ones_like(s)
    zeros, poles = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in v2i)
    if np.any(poles.real >= 0) or np.any(zeros == 0) or not np.all(np.isfinite(np.r_[zeros, poles])):
        raise ValueError(f"v2i zeros {zeros} and poles {poles}: poles must be in the left half-plane")
    num = np.prod(1 - s[..., None] / zeros, axis=-1) if zeros.size else 1.0
    return num / np.prod(1 - s[..., None] / poles, axis=-1)


def _v2i_phase(w, v2i):
    """Angle of V(j w), rad, factor by factor (each factor's angle is continuous in w)."""
    zeros, poles = (np.atleast_1d(np.asarray(x, dtype=complex)) for x in v2i)
    jw = 1j * np.asarray(w, dtype=float)[..., None]
    out = -np.angle(1 - jw / poles).sum(-1)
    if zeros.size:
        out = out + np.angle(1 - jw / zeros).sum(-1)
    return out


def delay(t_sample=T_SAMPLE, t_latency=T_LATENCY):
    """Td = sampling delay + divider and retiming latency, s."""
    return t_sample + t_latency


def open_loop(s, icp, kvco, n, filt, td=delay(), v2i=None):
    """G(s) = Icp Kvco Z(s) V(s) / (N s) exp(-s Td); Kvco in Hz/V, v2i = (zeros, poles) of V(s)."""
    check_gain(icp, kvco, n)
    return icp / (2 * np.pi) * filt.z(s) * (2 * np.pi * kvco) / (n * s) * v2i_response(s, v2i) \
        * np.exp(-s * td)


def open_loop_phase_deg(f, filt, td=delay(), v2i=None):
    """Angle of G(j 2 pi f), deg, summed over its factors so that it never wraps."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zeros, poles = filt.zeros_poles()
    jw = 1j * w[..., None]
    phase = (np.angle(jw - zeros).sum(-1) if len(zeros) else 0.0) \
        - np.angle(jw - poles).sum(-1) - np.pi / 2 - w * td          # -pi/2: the VCO's 1/s
    if v2i is not None:
        phase = phase + _v2i_phase(w, v2i)
    return np.degrees(phase)


def crossover(icp, kvco, n, filt, td=delay(), f_lo=1e3, f_hi=1e10, v2i=None):
    """(fc, pm): unity-gain frequency of |G| (Hz) and phase margin there (deg)."""
    check_gain(icp, kvco, n)

    def log_gain(logf):
        f = np.exp(logf)
        return np.log(abs(open_loop(2j * np.pi * f, icp, kvco, n, filt, td, v2i)))
    logfc = optimize.brentq(log_gain, np.log(f_lo), np.log(f_hi), xtol=1e-14, rtol=1e-14)
    fc = float(np.exp(logfc))
    pm = 180.0 + float(open_loop_phase_deg(fc, filt, td, v2i))
    return fc, pm


def fc_pm(icp, kvco, n, r1, c1, c2, r3, c3, t_sample=T_SAMPLE, t_latency=T_LATENCY, v2i=None):
    """(fc, pm) from plain numbers (the blocks bench's filter probe gives r1 c1 c2 r3 c3)."""
    return crossover(icp, kvco, n, LoopFilter(r1, c1, c2, r3, c3), delay(t_sample, t_latency),
                     v2i=v2i)


def icp_for_fc(fc_target, kvco, n, filt):
    """Pump current that puts the unity gain at fc_target: |G| = 1 there, Icp = N 2 pi fc / (Kvco |Z(j 2 pi fc)|)."""
    check_gain(1.0, kvco, n)
    s = 2j * np.pi * fc_target
    return float(n * 2 * np.pi * fc_target / (kvco * abs(filt.z(s))))


def trim_code(icp, unit=ICP_UNIT, codes=ICP_CODES):
    """ICP code: Icp rounded to 1 uA, held within the codes in use. Returns (code, clamped)."""
    raw = int(round(icp / unit))
    code = min(max(raw, codes[0]), codes[1])
    return code, code != raw


# ---------------------------------------------------------------- time responses

def pade(td, order=4):
    """(num, den) of the (order, order) Pade form of exp(-s td), highest power first."""
    c = [factorial(2 * order - k) * factorial(order) /
         (factorial(2 * order) * factorial(k) * factorial(order - k)) for k in range(order + 1)]
    num = np.array([c[k] * (-td) ** k for k in range(order, -1, -1)])
    den = np.array([c[k] * td ** k for k in range(order, -1, -1)])
    return num, den


def _open_loop_tf(icp, kvco, n, filt, w0):
    """(num, den) of Icp Kvco Z(s) / (N s) without delay, in the normalised variable p = s / w0."""
    T1, Ct, b1, b2 = filt.coefficients()
    k = icp * kvco / (n * Ct)                                # G = k (1 + s T1) / (s^2 (1 + s b1 + s^2 b2))
    num = np.array([k * T1 / w0, k / w0 ** 2])
    den = np.polymul([b2 * w0 ** 2, b1 * w0, 1.0], [1.0, 0.0, 0.0])
    return np.trim_zeros(num, 'f'), np.trim_zeros(den, 'f')


def closed_loop(icp, kvco, n, filt, t_sample=T_SAMPLE, t_latency=T_LATENCY,
                output="phase", order=4, w0=2 * np.pi * 1e6):
    """Closed loop as a scipy.signal.lti in p = s / w0 (time in units of 1 / w0).

    output="phase":    divider phase at the detector over reference phase, G / (1 + G); also the
                       VCO frequency over N x Fref for a word step.
    output="ref_freq": VCO frequency over N x reference frequency, Gf / (1 + G).
    """
    check_gain(icp, kvco, n)
    gn, gd = _open_loop_tf(icp, kvco, n, filt, w0)
    sn, sd = pade(t_sample * w0, order) if t_sample > 0 else ([1.0], [1.0])
    ln, ld = pade(t_latency * w0, order) if t_latency > 0 else ([1.0], [1.0])
    fwd_n, fwd_d = np.polymul(gn, sn), np.polymul(gd, sd)            # Gf = G exp(+s Tlat)
    loop_n, loop_d = np.polymul(fwd_n, ln), np.polymul(fwd_d, ld)    # G
    den = np.polyadd(loop_d, loop_n)
    if output == "phase":
        num = loop_n
    elif output == "ref_freq":
        num = np.polymul(fwd_n, ld)
    else:
        raise ValueError(output)
    return signal.lti(num, den)


def step_response(t, icp, kvco, n, filt, output="phase", **kw):
    """Closed-loop step response at times t >= 0 (s) after the step (see closed_loop), by residues:
    y(t) = H(0) + sum_i num(p_i) / (den'(p_i) p_i) exp(p_i t),  p_i the closed-loop poles."""
    w0 = kw.pop("w0", 2 * np.pi * 1e6)
    sys = closed_loop(icp, kvco, n, filt, output=output, w0=w0, **kw)
    num, den = sys.num, sys.den
    p = np.roots(den)
    r = np.polyval(num, p) / (np.polyval(np.polyder(den), p) * p)
    h0 = np.polyval(num, 0.0) / np.polyval(den, 0.0)
    tn = np.clip(np.asarray(t, dtype=float), 0.0, None) * w0
    return h0 + (np.exp(np.multiply.outer(tn, p)) * r).sum(-1).real


def phase_step_response(t, icp, kvco, n, filt, **kw):
    """Divider-edge displacement at the detector over a reference-edge step, vs time after the step."""
    return step_response(t, icp, kvco, n, filt, output="phase", **kw)


def freq_step_response(t, icp, kvco, n, filt, source="word", **kw):
    """VCO frequency change over its final value, vs time after a word step (at the divider,
    source="word") or a reference frequency step (source="ref")."""
    return step_response(t, icp, kvco, n, filt, output="phase" if source == "word" else "ref_freq", **kw)


# ---------------------------------------------------------------- the design check

KVCO_DESIGN = 300e6         # Hz/V
N_DESIGN = 8
FC_TARGET = 1.9e6
RC_SPREAD = 0.21            # RC products over corners, +-
FC_SPREAD = 0.12            # fc after trim, +-


def design_filter(fc=FC_TARGET, R1=11e3, C1=40e-12, C2=1e-12, pole_ratio=8.0, c3_ratio=8.0):
    """The plan's filter: R3 C3 pole at pole_ratio x fc with C3 = C2 / c3_ratio."""
    C3 = C2 / c3_ratio
    R3 = 1.0 / (2 * np.pi * pole_ratio * fc * C3)
    return LoopFilter(R1, C1, C2, R3, C3)


def design_check(kvco=KVCO_DESIGN, n=N_DESIGN, fc=FC_TARGET, t_latency=T_LATENCY):
    """Icp for fc at nominal RC, then fc and pm; then pm over RC +-21 % (re-trimmed) and fc +-12 %."""
    filt = design_filter(fc)
    td = delay(T_SAMPLE, t_latency)
    icp = icp_for_fc(fc, kvco, n, filt)
    fc_nom, pm_nom = crossover(icp, kvco, n, filt, td)
    rows = []
    for k_rc in (1 - RC_SPREAD, 1.0, 1 + RC_SPREAD):
        f_k = filt.scaled(kr=k_rc)                       # shape depends on R C products only
        for k_fc in (1 - FC_SPREAD, 1.0, 1 + FC_SPREAD):
            i_k = icp_for_fc(fc * k_fc, kvco, n, f_k)
            rows.append((k_rc, k_fc, i_k) + crossover(i_k, kvco, n, f_k, td))
    return dict(filter=filt, td=td, icp=icp, fc=fc_nom, pm=pm_nom, rows=rows,
                pm_min_rc=min(r[4] for r in rows if r[1] == 1.0),
                pm_min_all=min(r[4] for r in rows))


def main():
    d = design_check()
    f = d["filter"]
    print(f"filter: R1 = {f.R1 / 1e3:.1f} k, C1 = {f.C1 * 1e12:.1f} p, C2 = {f.C2 * 1e12:.2f} p, "
          f"R3 = {f.R3 / 1e3:.1f} k, C3 = {f.C3 * 1e12:.3f} p; Td = {d['td'] * 1e9:.2f} ns")
    print(f"icp_ua = {d['icp'] * 1e6:.3f}  (trim code {trim_code(d['icp'])[0]})")
    print(f"fc_mhz = {d['fc'] / 1e6:.4f}")
    print(f"pm_deg = {d['pm']:.2f}")
    print("RC x   fc x   Icp uA   fc MHz   pm deg")
    for k_rc, k_fc, i, fcx, pm in d["rows"]:
        print(f"{k_rc:4.2f}  {k_fc:5.2f}  {i * 1e6:7.2f}  {fcx / 1e6:7.4f}  {pm:7.2f}")
    print(f"pm_min_rc_deg = {d['pm_min_rc']:.2f}   (RC +-21 %, fc 1.9 MHz; plan claims >= 57.6)")
    print(f"pm_min_rc_fc_deg = {d['pm_min_all']:.2f}   (RC +-21 % and fc +-12 %)")
    code, _ = trim_code(d["icp"])
    fc_c, pm_c = crossover(code * ICP_UNIT, KVCO_DESIGN, N_DESIGN, f, d["td"])
    print(f"at trim code {code}: fc_mhz = {fc_c / 1e6:.4f}, pm_deg = {pm_c:.2f}")
    fc_s, pm_s = crossover(d["icp"], KVCO_DESIGN, N_DESIGN, f, delay(0.0, T_LATENCY))
    print(f"without the sampling delay (the sampled loop's own): pm_deg = {pm_s:.2f}")


if __name__ == "__main__":
    main()
