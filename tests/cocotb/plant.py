"""The analog around poise_logic, edge by edge: bands, pump and filter, divider, window comparators."""
import bisect
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.linear import FREF, LoopFilter  # noqa: E402

CASES = ROOT / "tests" / "cases"
TREF = 1.0 / FREF
POINTS = (0.25, 0.375, 0.5, 0.625, 0.75)       # band table's VCTRL points, x vdd
VL, VM, VH = 0.25, 0.5, 0.75
DIV_HIGH_CYCLES = 2                            # CLK_DIV high for two VCO periods, as the MMD's output
BLEED = 0.25                                   # the pump's bleed from VCP, x Icp, drawn all the time

REQUIRED = ("vdd", "icp_unit_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "divider_latency_s",
            "divider_top_hz", "bias_startup_s", "pfd_reset_s", "force_r_ohm", "bands_mhz")


@dataclass
class Corner:
    name: str
    vdd: float
    bands_hz: np.ndarray            # 16 x 5, at POINTS x vdd
    icp_unit: float                 # A a code
    mismatch: float                 # (Iup - Idn) / Icp
    filt: LoopFilter
    t_lat: float
    div_top: float
    t_bias: float
    t_rst: float
    r_force: float
    bleed: float = BLEED

    @property
    def v_points(self):
        return self.vdd * np.asarray(POINTS)

    def tap(self, fsel):
        return self.vdd * (VL, VM, VH, VM)[fsel & 3]


def load_case(path):
    """A plant parameter set from tests/cases/ (a file name there or a path)."""
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        path = CASES / path
    raw = tomllib.loads(path.read_text())
    if "base" in raw:
        base = tomllib.loads((path.parent / raw["base"]).read_text())
        ks, kc, kr = raw["band_scale"], raw["c_scale"], raw["r_scale"]
        base["bands_mhz"] = [[f * ks for f in row] for row in base["bands_mhz"]]
        base["icp_unit_a"] *= raw["icp_unit_scale"]
        for k in ("r1_ohm", "r3_ohm"):
            base[k] *= kr
        for k in ("c1_f", "c2_f", "c3_f"):
            base[k] *= kc
        base["divider_latency_s"] *= raw["divider_latency_scale"]
        base["name"], base["vdd"] = raw["name"], raw["vdd"]
        raw = base
    missing = [k for k in REQUIRED if k not in raw]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    bands = np.asarray(raw["bands_mhz"], dtype=float) * 1e6
    numbers = [raw[k] for k in REQUIRED[:-1]]
    if bands.shape != (16, len(POINTS)) or not np.all(np.isfinite(bands)) or np.any(bands <= 0) \
            or not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in numbers):
        raise ValueError(f"{path}: a band table of 16 x 5 positive frequencies and positive numbers needed")
    if np.any(np.diff(bands, axis=1) <= 0):
        raise ValueError(f"{path}: a band's frequency must rise with VCTRL")
    return Corner(name=raw.get("name", path.stem), vdd=raw["vdd"], bands_hz=bands,
                  icp_unit=raw["icp_unit_a"], mismatch=raw.get("icp_mismatch", 0.0),
                  filt=LoopFilter(raw["r1_ohm"], raw["c1_f"], raw["c2_f"], raw["r3_ohm"], raw["c3_f"]),
                  t_lat=raw["divider_latency_s"], div_top=raw["divider_top_hz"],
                  t_bias=raw["bias_startup_s"], t_rst=raw["pfd_reset_s"], r_force=raw["force_r_ohm"],
                  bleed=raw.get("icp_bleed", BLEED))


# ---------------------------------------------------------------- filter in its modes

def _phi1(lam, h):
    z = lam * h
    if abs(z) < 1e-5:
        return h * (1.0 + z / 2.0 + z * z / 6.0)
    return math.expm1(z) / lam


def _phi2(lam, h):
    z = lam * h
    if abs(z) < 1e-3:
        return h * h * (0.5 + z / 6.0 + z * z / 24.0)
    return (math.expm1(z) - z) / (lam * lam)


class Modes:
    """C dx/dt = -G x + b on (v1, vcp, vctrl), with the forcing buffer's conductance g_force at VCP."""

    def __init__(self, filt, g_force=0.0):
        g1, g3 = 1.0 / filt.R1, 1.0 / filt.R3
        G = np.array([[g1, -g1, 0.0], [-g1, g1 + g3 + g_force, -g3], [0.0, -g3, g3]])
        c = np.array([filt.C1, filt.C2, filt.C3])
        s = 1.0 / np.sqrt(c)
        mu, U = np.linalg.eigh(s[:, None] * G * s[None, :])
        lam = -mu
        if g_force == 0.0:
            lam[np.argmax(lam)] = 0.0                  # the charge mode
        self.lam = [float(x) for x in lam]
        self.V = (s[:, None] * U).tolist()
        self.Vinv = (U.T * np.sqrt(c)[None, :]).tolist()
        self.inv_c = [float(x) for x in 1.0 / c]

    def step(self, x, b, h):
        """State after h with the constant node current b (A into each node); and the integral of vctrl."""
        (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = self.Vinv
        x0, x1, x2 = x
        ic = self.inv_c
        u0, u1, u2 = b[0] * ic[0], b[1] * ic[1], b[2] * ic[2]
        z = (a00 * x0 + a01 * x1 + a02 * x2, a10 * x0 + a11 * x1 + a12 * x2,
             a20 * x0 + a21 * x1 + a22 * x2)
        beta = (a00 * u0 + a01 * u1 + a02 * u2, a10 * u0 + a11 * u1 + a12 * u2,
                a20 * u0 + a21 * u1 + a22 * u2)
        zn = [0.0, 0.0, 0.0]
        zi = [0.0, 0.0, 0.0]
        for m in range(3):
            lam = self.lam[m]
            p1 = _phi1(lam, h)
            zn[m] = math.exp(lam * h) * z[m] + p1 * beta[m]
            zi[m] = p1 * z[m] + _phi2(lam, h) * beta[m]
        V = self.V
        xn = [V[j][0] * zn[0] + V[j][1] * zn[1] + V[j][2] * zn[2] for j in range(3)]
        vint = V[2][0] * zi[0] + V[2][1] * zi[1] + V[2][2] * zi[2]
        return xn, vint


# ---------------------------------------------------------------- the plant

REF_RISE, REF_FALL, LOAD, DIV_RISE, DIV_FALL, PFD_RESET = range(6)


@dataclass
class Controls:
    en: int = 0
    band: int = 0
    icp: int = 0
    force: int = 0
    fsel: int = 0


@dataclass
class Log:
    """One row a nominal reference period."""
    t: list = field(default_factory=list)
    theta: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    oe: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    band: list = field(default_factory=list)
    icp: list = field(default_factory=list)
    force: list = field(default_factory=list)


class Plant:
    """Bands, pump, filter, divider and comparators, advanced from event to event. The pump draws
    its bleed (a fraction of Icp) from VCP all the time, so in lock UP is on for that fraction of a
    period and REF leads CLK_DIV by it.

    The caller (the cocotb driver, or a test) asks next_event() for the time and kind of the next
    event, sets the logic's outputs into `ctrl` (and `p_in` before a LOAD), and calls fire(),
    which returns the pins that change: a list of (name, value) for CLK_REF, CLK_DIV, VHI, VLO.
    """

    def __init__(self, corner, vctrl0=None):
        self.c = corner
        self.m_free = Modes(corner.filt)
        self.m_force = Modes(corner.filt, 1.0 / corner.r_force)
        v0 = corner.tap(1) if vctrl0 is None else vctrl0
        self.x = [v0, v0, v0]
        self.t = 0.0
        self.theta = 0.0                      # VCO cycles since the plant started
        self.ctrl = Controls()
        self.oe = 0
        self.lock = 0
        self.p_in = 15
        self.t_en = None                      # when EN rose
        self.up = self.dn = False
        self.t_reset = math.inf
        self.target = math.inf                # VCO phase of the next division cycle's start
        self.pending = []                     # (time, kind) of DIV_RISE / DIV_FALL on their way
        self.k_ref = 0                        # next nominal reference edge
        self.ref_pins = True                  # REF edges come out as pins (else a clock drives it)
        self.ref_level = 0
        self.ref_stops = []                   # (t_from, t_to): no REF edges
        self.ref_extra = []                   # (t_rise, t_fall) extra pulses, sorted
        self.extra_after_div = None           # (delay, width, lead): a pulse after a leading CLK_DIV
        self._extra_at_fall = False           # lead None: that pulse waits for REF's next fall
        self.extra_placed = None              # when that pulse rises
        self.ref_fall_at = math.inf
        self.vhi = self.vlo = 0
        self.div_dead = False                 # the divider gives no edge
        self.pump_held = False                # pump disconnected, filter holds (case 2)
        self.f_scale = 1.0                    # oscillator moved by a lasting error (case 2)
        self.vhi_force = None                 # VHI held at a value (case 4)
        self.loads = []                       # (time, P loaded) for each division cycle
        self.div_edges = 0
        self.ref_edges = 0
        self.log = Log()
        self._alive = False
        self._on = False
        self._f = 0.0
        self._alive_now = False
        self._vp = [float(v) for v in corner.v_points]
        self._tables = corner.bands_hz.tolist()

    # -------------------------------------------------------- oscillator

    def running(self):
        return self._on

    def _update(self):
        """Cached state for the present time: oscillator on, its frequency, divider alive."""
        self._on = bool(self.ctrl.en) and self.t_en is not None and self.t - self.t_en >= self.c.t_bias
        self._f = self.f_of_v(self.x[2]) if self._on else 0.0
        self._alive_now = self._on and not self.div_dead and self._f <= self.c.div_top

    def f_of_v(self, v, band=None):
        table = self._tables[self.ctrl.band if band is None else band]
        vp = self._vp
        if v < 0.0:
            v = 0.0
        elif v > self.c.vdd:
            v = self.c.vdd
        k = bisect.bisect_right(vp, v) - 1
        k = 0 if k < 0 else (3 if k > 3 else k)
        f = table[k] + (v - vp[k]) * (table[k + 1] - table[k]) / (vp[k + 1] - vp[k])
        return (f if f > 1e6 else 1e6) * self.f_scale

    def f_now(self):
        return self._f

    def divider_alive(self):
        return self._alive_now

    # -------------------------------------------------------- stepping

    def _inputs(self):
        """(modes, node currents) for the present pump, force and enable state."""
        ctrl = self.ctrl
        if ctrl.en and ctrl.force:
            return self.m_force, (0.0, self.c.tap(ctrl.fsel) / self.c.r_force, 0.0)
        i = 0.0
        if self._on and ctrl.icp and not self.pump_held:
            icp = ctrl.icp * self.c.icp_unit
            i = icp * (1 + self.c.mismatch / 2) * self.up - icp * (1 - self.c.mismatch / 2) * self.dn \
                - icp * self.c.bleed
            if (i > 0 and self.x[1] >= self.c.vdd - 0.05) or (i < 0 and self.x[1] <= 0.05):
                i = 0.0                       # the pump's compliance at the rails
        return self.m_free, (0.0, i, 0.0)

    def _gain(self, h, modes, b):
        """VCO cycles gained over h and the state then (frequency at the interval's mean VCTRL)."""
        x, vint = modes.step(self.x, b, h)
        f = self.f_of_v(vint / h) if (h > 0 and self._on) else 0.0
        return f * h, x

    def _crossing(self, h_max, modes, b):
        """Time within h_max at which the VCO reaches the division cycle's target, or None.

        One Newton step from the present frequency on the exact interval. A crossing missed
        because the VCO sped up by more than 2 % within one interval is found at the next event,
        which then fires the load at once (late by less than that interval)."""
        need = self.target - self.theta
        if need <= 0:
            return 0.0
        f0 = self._f
        if f0 <= 0 or f0 * h_max < 0.98 * need:
            return None
        h = need / f0
        g, x = self._gain(h, modes, b)
        h -= (g - need) / self.f_of_v(x[2])
        return max(h, 0.0) if h <= h_max else None

    def _advance(self, t):
        h = t - self.t
        if h > 0:
            modes, b = self._in
            gain, x = self._gain(h, modes, b)
            vdd = self.c.vdd
            self.x = [0.0 if v < 0.0 else (vdd if v > vdd else v) for v in x]
            self.theta += gain
            self.t = t
        self._update()

    # -------------------------------------------------------- reference schedule

    def _ref_blocked(self, t):
        return any(a <= t < b for a, b in self.ref_stops)

    def stop_ref(self, t_from, t_to):
        self.ref_stops.append((t_from, t_to))

    def extra_ref(self, t_rise, width):
        self.ref_extra.append((t_rise, t_rise + width))
        self.ref_extra.sort()

    def _next_ref(self):
        """(time, kind, source) of the next REF pin event."""
        t_nom = self.k_ref * TREF
        cand = [(t_nom, REF_RISE, "nominal"), (self.ref_fall_at, REF_FALL, "fall")]
        if self.ref_extra:
            a, b = self.ref_extra[0]
            cand.append((a, REF_RISE, "extra"))
        return min(cand)

    # -------------------------------------------------------- events

    def next_event(self):
        """(time, kind) of the next event; fire() carries it out."""
        t_ref, kind, self._ref_src = self._next_ref()
        best = (t_ref, kind)
        if self.t_reset < best[0]:
            best = (self.t_reset, PFD_RESET)
        if self.pending and self.pending[0][0] < best[0]:
            best = self.pending[0][:2]
        self._in = modes, b = self._inputs()
        if self._alive_now and self.target < math.inf:
            h = self._crossing(best[0] - self.t, modes, b)
            if h is not None:
                best = (self.t + h, LOAD)
        self._next = best
        return best

    def fire(self):
        t, kind = self._next
        self._advance(t)
        pins = []
        if kind == REF_RISE:
            pins += self._ref_rise(t)
        elif kind == REF_FALL:
            self.ref_fall_at = math.inf
            self.ref_level = 0
            if self.ref_pins:
                pins.append(("CLK_REF", 0))
            if self._extra_at_fall and self.extra_after_div is not None:
                self._place_extra(t)
        elif kind == LOAD:
            self.theta = self.target
            p = self.p_in if self.p_in >= 4 else 4
            self.loads.append((t, self.p_in))
            self.target += p
            f = self.f_now()
            self.pending.append((t + self.c.t_lat, DIV_RISE))
            self.pending.append((t + self.c.t_lat + DIV_HIGH_CYCLES / f, DIV_FALL))
            self.pending.sort()
        elif kind == DIV_RISE:
            self.pending.pop(0)
            self.div_edges += 1
            pins.append(("CLK_DIV", 1))
            self._pfd(dn=True)
            self._place_after_div(t)
        elif kind == DIV_FALL:
            self.pending.pop(0)
            pins.append(("CLK_DIV", 0))
        elif kind == PFD_RESET:
            self.up = self.dn = False
            self.t_reset = math.inf
        alive = self.divider_alive()
        if alive and not self._alive:         # the MMD starts counting with the next VCO edge
            self.target = self.theta + max(self.p_in, 4)
        elif not alive:
            self.target = math.inf
        self._alive = alive
        vhi = int(self.ctrl.en and self.x[2] > self.c.tap(2))
        vlo = int(self.ctrl.en and self.x[2] < self.c.tap(0))
        if self.vhi_force is not None:
            vhi = self.vhi_force
        if vhi != self.vhi:
            self.vhi = vhi
            pins.append(("VHI", vhi))
        if vlo != self.vlo:
            self.vlo = vlo
            pins.append(("VLO", vlo))
        return pins

    def _place_after_div(self, t):
        """The pulse asked for by extra_after_div, once a CLK_DIV edge leads REF's next rise by
        `lead` with REF low; with lead None, right after REF's first fall after a CLK_DIV edge."""
        if self.extra_after_div is None:
            return
        delay, width, lead = self.extra_after_div
        if lead is None:
            if self.ref_level:
                self._extra_at_fall = True
            else:
                self._place_extra(t)
            return
        if not self.ref_level and self.k_ref * TREF - t >= lead:
            self._place_extra(t)

    def _place_extra(self, t):
        delay, width, _ = self.extra_after_div
        self.extra_ref(t + delay, width)
        self.extra_placed = t + delay
        self.extra_after_div = None
        self._extra_at_fall = False

    def _ref_rise(self, t):
        pins = []
        src = self._ref_src
        if src == "nominal":
            self._tick(t)
            self.k_ref += 1
            if self._ref_blocked(t):
                return pins
            fall = t + TREF / 2
        else:
            _, fall = self.ref_extra.pop(0)
        if self.ref_level:
            return pins
        if self.ref_pins:                     # a clock drives REF otherwise: no fall event needed
            self.ref_level = 1
            self.ref_fall_at = fall
        self.ref_edges += 1
        if self.ref_pins:
            pins.append(("CLK_REF", 1))
        self._pfd(up=True)
        return pins

    def _pfd(self, up=False, dn=False):
        if self.t_reset < math.inf:               # edge lost in the reset window
            return
        self.up |= up
        self.dn |= dn
        if self.up and self.dn:
            self.t_reset = self.t + self.c.t_rst

    def _tick(self, t):
        L = self.log
        L.t.append(t)
        L.theta.append(self.theta)
        L.vctrl.append(self.x[2])
        L.oe.append(self.oe)
        L.lock.append(self.lock)
        L.band.append(self.ctrl.band)
        L.icp.append(self.ctrl.icp)
        L.force.append(self.ctrl.force)

    def set_ctrl(self, name, value):
        """A logic output changed (applied from the next event on)."""
        if name == "en":
            if value and not self.ctrl.en:
                self.t_en = self.t
            if not value:
                self.t_en = None
        setattr(self.ctrl, name, value)
        self._update()


# ---------------------------------------------------------------- measurements on the log

def log_arrays(log):
    return {k: np.asarray(getattr(log, k), dtype=float) for k in Log.__dataclass_fields__}


def mean_frequency(t, theta, t1, t2):
    """Mean VCO frequency between the logged ticks nearest t1 and t2, Hz."""
    t, theta = np.asarray(t, float), np.asarray(theta, float)
    if t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(theta))):
        raise ValueError("no usable log")
    k1, k2 = int(np.argmin(abs(t - t1))), int(np.argmin(abs(t - t2)))
    if k2 <= k1:
        raise ValueError("empty window")
    return (theta[k2] - theta[k1]) / (t[k2] - t[k1])


def window_frequency(t, theta, cycles):
    """Sliding mean frequency over `cycles` ticks, with each window's end time."""
    t, theta = np.asarray(t, float), np.asarray(theta, float)
    if t.size <= cycles or not (np.all(np.isfinite(t)) and np.all(np.isfinite(theta))):
        raise ValueError("log shorter than the window or not finite")
    return (theta[cycles:] - theta[:-cycles]) / (t[cycles:] - t[:-cycles]), t[cycles:]


def oe_excursion(t, theta, oe, f_lo, f_hi, cycles=10):
    """Largest relative excursion of the windowed frequency beyond [f_lo, f_hi] while OE was high
    for the whole window (0 if none)."""
    if not (f_lo > 0 and f_hi >= f_lo):
        raise ValueError("bad frequency bounds")
    f, _ = window_frequency(t, theta, cycles)
    oe = np.asarray(oe, float)
    on = np.convolve(oe, np.ones(cycles + 1), "valid") == cycles + 1
    if not np.any(on):
        return 0.0
    f = f[on]
    return float(max(0.0, np.max(f / f_hi - 1.0), np.max(1.0 - f / f_lo)))


def running_sum(p, n):
    """Running sum of P - N over division cycles (P loaded, N the word each was meant for)."""
    p, n = np.asarray(p, float), np.asarray(n, float)
    if p.shape != n.shape or p.size == 0 or not (np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise ValueError("P and N must be equal, non-empty and finite")
    return np.cumsum(p - n)
