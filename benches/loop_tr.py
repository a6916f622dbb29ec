"""Benches loop_tr and power: the whole transistor loop for a few reference cycles, started in lock."""
import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from spicelib import ROOT, SpiceError  # noqa: E402
from loop import (split_word, compile_cosim, REVERSAL_MAX, top_lines,  # noqa: E402
                  divider_cycles, window_frequency, T_SETTLE, T_WINDOW, LOCK)
from corner import BIAS_NODESET, LF_INNER, choose_band, trim_icp  # noqa: E402

FREF = 100e6
TREF = 1 / FREF
EDGE = 50e-12              # REF source's rise and fall
STEPS = 50                 # largest time step: this many a VCO period
OFFSET = 1e-9              # REF against its lock point (LOCK ahead of CLK_DIV) in the pair of runs
CYCLES = 10                # reference cycles a run
P_SETUP = 1.75e-9          # P is held this long before the CLK_DIV edge that starts its cycle
RELEASE = 30e-12
PRE_CLOCKS = (0.10e-9, 0.20e-9, 0.30e-9)
FREQ_TOL = 5e-4            # start frequency against the word's
FREQ_TRIES = 3
SKIP_START = 2e-9          # ring start-up left out of the frequency
OFFSET_TOL = 0.1e-9        # REF's first edge against its target
PAIR_MAX = 4.5e-9          # REF to CLK_DIV against the lock point: the modulator wanders 2 VCO periods
PREROLL_TR = 3             # reference cycles at the lock point before REF steps early or late
# Each run's sign is judged on C1, the filter's integrating node, by at least this: ten cycles of
# 1 ns at 20 uA move C1 by about 5 mV, so a change under a millivolt means the pump did not answer.
# The runs read +2.1..+3.7 mV early and -2.9..-5.9 mV late over the corners: REF sits at the
# bleed's nominal lock point, a little off each corner's own.
SIGN_FLOOR = 1e-3
C1_NODE = "v(xtop.xlf.nz)"
WORD_TR = 8.2
WORD_POWER = 10.0
POWER_RUN = 0.2e-6
POWER_AVERAGE = 0.1e-6


# ---------------------------------------------------------------- measurements

def edges(t, v, level, rising=True):
    """Crossings of level, after checking that the waveform is there and finite."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("waveform missing, empty or of a different length than its time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return spicelib.crossings(t, v, level, rising)


def modulus_held(t, p_bits, level, t0, t1):
    """The code P3..P0 (analog nodes, MSB first) held over [t0, t1], or None if it moves there."""
    t = np.asarray(t, dtype=float)
    inside = t[(t > t0) & (t < t1)]
    probe = np.concatenate(([t0], inside, [t1]))
    code = np.zeros(probe.size, dtype=int)
    for b in p_bits:
        b = np.asarray(b, dtype=float)
        if b.shape != t.shape or not np.all(np.isfinite(b)):
            raise ValueError("P bit waveform missing or not finite")
        code = 2 * code + (np.interp(probe, t, b) > level)
    return int(code[0]) if np.all(code == code[0]) else None


def count_cycles(t, vco, clk_div, p_bits, level, valid_from=0.0):
    """Division cycles against the modulus the logic handed: (checked, errors).

    The P held over P_SETUP before CLK_DIV rising edge j sets the cycle from edge j to edge j+1
    (spice/mmd.sp), which must hold max(4, P) VCO rising edges. A P that moves inside its
    window is an error; cycles whose window starts before valid_from are not checked."""
    vco_edges = edges(t, vco, level)
    div_edges = edges(t, clk_div, level)
    checked = errors = 0
    for a, b in zip(div_edges[:-1], div_edges[1:]):
        if a - P_SETUP < valid_from:
            continue
        p = modulus_held(t, p_bits, level, a - P_SETUP, a)
        n = np.count_nonzero((vco_edges > a) & (vco_edges <= b))
        checked += 1
        if p is None or n != max(4, p):
            errors += 1
    if checked == 0:
        raise ValueError(f"no division cycle to check ({len(div_edges)} CLK_DIV edges)")
    return checked, errors


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (ends interpolated)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("waveform missing, empty or not finite")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s is outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))


def supply_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply source over [t0, t1] (ngspice's current into its + node)."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply voltage {vdd} is not a positive number")
    p = -mean_over(t, i_supply, t0, t1) * vdd
    if not p > 0:
        raise ValueError(f"supply power {p:.4g} W is not positive")
    return p


def sign_errors(change_early, change_late, floor=SIGN_FLOOR):
    """Runs whose integrating node moved against their own phase error, 0..2: REF early
    lengthens UP, so the early run must rise by more than floor and the late run fall by more."""
    if not (np.isfinite(change_early) and np.isfinite(change_late)):
        raise ValueError("a control-voltage change is missing")
    return int(not change_early > floor) + int(not change_late < -floor)


def step_change(t, v, ref_edges, k_step):
    """v's change after REF's step at edge k_step: its mean over the last whole reference cycle
    of the run against its mean over the whole cycle before the step."""
    ref = np.asarray(ref_edges, float)
    if not np.all(np.isfinite(ref)) or np.any(np.diff(ref) <= 0):
        raise ValueError("REF's edges must be finite and rising")
    if not 1 <= k_step < ref.size - 1:
        raise ValueError(f"{ref.size} REF edges leave no whole cycle on both sides of edge {k_step}")
    return mean_over(t, v, ref[-2], ref[-1]) - mean_over(t, v, ref[k_step - 1], ref[k_step])


def ref_source(delay, tstop, step=None, edge=EDGE):
    """REF's source: a pulse train from delay, every TREF; with step = (k, shift) the edges from
    the k-th on move by shift (a PWL)."""
    if step is None:
        return f"pulse(0 {{vdd}} {delay:.6g} {edge:g} {edge:g} {TREF / 2 - edge:g} {TREF:g})"
    k_step, shift = step
    pts = ["0 0"]
    k = 0
    while True:
        t0 = delay + k * TREF + (shift if k >= k_step else 0.0)
        if t0 > tstop:
            break
        pts.append(f"{t0:.6e} 0 {t0 + edge:.6e} {{vdd}} {t0 + TREF / 2:.6e} {{vdd}} "
                   f"{t0 + TREF / 2 + edge:.6e} 0")
        k += 1
    return "pwl(" + " ".join(pts) + ")"


def source_delay(first_edge, offset, driver_delay, edge=EDGE):
    """The REF pulse source's delay that puts REF's rising edge at first_edge + offset."""
    vals = (first_edge, offset, driver_delay, edge)
    if not all(np.isfinite(x) for x in vals):
        raise ValueError("REF placement needs finite times")
    td = first_edge + offset - driver_delay - edge / 2
    if td < edge:
        raise ValueError(f"the first CLK_DIV edge at {first_edge * 1e9:.3f} ns leaves no room "
                         f"for REF {offset * 1e9:+.2f} ns")
    return td


def pair_offsets(ref_edges, div_edges):
    """REF rising edge k against CLK_DIV rising edge k, from the first of each."""
    n = min(len(ref_edges), len(div_edges))
    if n == 0:
        raise ValueError("no REF or no CLK_DIV edge to pair")
    return np.asarray(ref_edges[:n]) - np.asarray(div_edges[:n])


def edge_frequency(t, v, level, t0, t1):
    """Mean frequency from the rising edges inside [t0, t1], over an even count of periods:
    the divider's first cell loads the ring on every other edge, so its periods alternate."""
    e = edges(t, v, level)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 9:
        raise ValueError(f"only {len(e)} edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    n = 2 * ((len(e) - 1) // 2)
    return n / (e[n] - e[0])


# ---------------------------------------------------------------- deck

def deck(cfg, vvp):
    """The deck's body (title line first): the analog top, REF's driver, the logic, the start.

    cfg: nint, frac, en, band, icp_code, vinit, vdd, period (the VCO's), ref_delay (None: REF
    held low), ref_step (None, or REF's step as ref_source takes it), tstop, save."""
    L = ["poise loop_tr", "* written by benches/loop_tr.py",
         "vsup VDD 0 {vdd}",
         "ven EN 0 {vdd}"]

    # REF through the bench's clock driver, on its own supply
    if cfg.get("ref_delay") is None:
        L.append("vref_src REF_SRC 0 0")
    else:
        L.append("vref_src REF_SRC 0 " + ref_source(cfg["ref_delay"], cfg["tstop"], cfg.get("ref_step")))
    L += driver_lines()

    # analog top, its static inputs and the word
    top, ins = top_lines(cfg)
    L += top

    # logic: reset, clock
    L.append(f"vrst RST_N 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 20e-12:g} {{vdd}})")
    # Three clocks right after the release flush the reset's P = 15 out of the modulator's
    # Nint delay line, so the division cycles carry the word from the first CLK_DIV edge on:
    # the logic starts as if it had been running, as the filter does. They reach the logic
    # through an XOR with CLK_DIV, which must hold still meanwhile (placement() checks it).
    pre = ["0 0"]
    for t in PRE_CLOCKS:
        pre += [f"{t:g} 0", f"{t + 10e-12:g} {{vdd}}", f"{t + 50e-12:g} {{vdd}}", f"{t + 60e-12:g} 0"]
    L.append(f"vpre PRE 0 pwl({' '.join(pre)})")
    ins = ins + ["RST_N"]
    L.append(f"ain [{' '.join(ins)} CLK_DIV PRE] "
             f"[{' '.join(i + '_d' for i in ins)} clk_div_d pre_d] to_d")
    L.append("aclk [clk_div_d pre_d] clk_d clock_xor")
    L.append(f"acos [{' '.join(i + '_d' for i in ins)} clk_d] [p3_d p2_d p1_d p0_d] logic")
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    L += [".model to_d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20e-12 fall_delay=20e-12",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12",
          ".model clock_xor d_xor rise_delay=1e-12 fall_delay=1e-12",
          f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12']

    # start: filter at the word's VCTRL, a ring node preset, the detector idle
    nodes = ["VCTRL", "xtop.vcp"] + [f"xtop.xlf.{n}" for n in LF_INNER]
    L.append(".ic " + " ".join(f"v({n})={cfg['vinit']:.6g}" for n in nodes) + " v(xtop.xring.n1)=0")
    # The operating point leaves CLK_DIV high and the detector's FB flop set (DN on), which
    # would pump down until REF came. Both flops start cleared, REF's armed and FB's disarmed,
    # as after a reset that followed a CLK_DIV edge, every latch node given.
    v = cfg["vdd"]
    idle = dict(au=v, abu=0, su=v, qu=0, qbu=v, qru=0, ad=0, abd=v, sd=v, qd=0, qbd=v, qrd=0)
    L.append(".ic " + " ".join(f"v(xtop.xpfd.{n})={x:g}" for n, x in idle.items()))
    # The ring's other nodes as N1 held low leaves them: without this the operating point at
    # ff_cold failed gmin and source stepping and hung in ngspice's transient operating point.
    L.append(f".nodeset v(xtop.xring.n2)={v:g} v(xtop.xring.n3)=0 v(xtop.xring.b2)=0 "
             f"v(xtop.xring.b4)={v:g} v(xtop.vco)=0")
    # the bias block's start too: without it the operating point at ff_cold failed gmin and
    # source stepping again once the ring was scaled and the pump repaired
    L.append(BIAS_NODESET.replace("xbias", "xtop.xbias"))
    step = cfg["period"] / STEPS
    # A 10 Gohm shunt on every node gives the dynamic logic's floating nodes a path at DC:
    # without one the operating point failed at ff_cold (gmin and source stepping both). At
    # 1 Tohm it failed there again once R1 and R2 took 0.47 of rsil (the MMD's TSPC nodes at
    # 2.6 V in the last Newton step); 10 Gohm converges at every corner and leaks 0.12 nA a node,
    # under 0.5 uV on C1 over a run.
    L += [".option method=trap rshunt=1e10",
          ".control",
          "save " + " ".join(cfg["save"]),
          f"tran {step:.4g} {cfg['tstop']:.6g} 0 {step:.4g}",
          "set filetype=binary",
          "write run.raw",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def driver_lines():
    return [f".include {ROOT}/benches/drivers.sp",
            "vref_sup VDD_REF 0 {vdd}",
            "xref VDD_REF 0 REF_SRC REF clock_driver"]


SAVE = ["v(xtop.vco)", "v(clk_div)", "v(ref)", "v(vctrl)", C1_NODE, "v(p3)", "v(p2)", "v(p1)",
        "v(p0)", "v(clk_out)", "i(vsup)"]


class Runs:
    """The loop deck's runs of one bench, one folder each, with their cost."""

    def __init__(self, base):
        self.base = Path(base).resolve()
        self.lock = threading.Lock()
        self.sim_time = 0.0
        self.points = 0
        self.cpu = 0.0
        self.reversals = 0
        self.reversal_max = 0.0

    def run(self, cfg, name):
        rundir = self.base / name
        rundir.mkdir(parents=True, exist_ok=True)
        vvp = compile_cosim(rundir, "rtl/mash_cosim.sv")
        body = deck(dict(cfg, save=SAVE), vvp)
        lines = body.splitlines()
        text = (lines[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n"
                + "\n".join(lines[1:]) + "\n")
        t0 = time.time()
        _, log = spicelib.run(text, rundir, "run", reversal_max=REVERSAL_MAX,
                              progress=(f"{self.base.name}: {name} run", cfg["tstop"]))
        wall = time.time() - t0
        w = spicelib.read_raw(rundir / "run.raw")
        if w["time"][-1] < 0.999 * cfg["tstop"]:
            raise SpiceError(f"{rundir}: the run stopped at {w['time'][-1] * 1e9:.2f} ns")
        rev = spicelib.reversals(log)
        with self.lock:
            self.sim_time += cfg["tstop"]
            self.points += len(w["time"])
            self.cpu += wall
            self.reversals += len(rev)
            self.reversal_max = max([self.reversal_max] + rev)
        return w

    def figures(self):
        return {"sim_time_us": self.sim_time * 1e6, "sim_points": self.points,
                "ms_per_point": 1e3 * self.cpu / max(self.points, 1),
                "cosim_reversals": self.reversals,
                "cosim_reversal_max_ps": self.reversal_max * 1e12}


# ---------------------------------------------------------------- set-up

def find_band(f_target):
    """Band, VCTRL, local gain and the band's VL, VM, VH frequencies (MHz) for f_target from the
    corner's shared band table (vco.shared_table): choose_band over all sixteen bands, then VCTRL
    and the gain from the chosen band's five points (the placement runs start nearer the target
    than from VL, VM and VH alone)."""
    import vco
    shared = vco.shared_table()
    table, pts = vco.table_rows(shared)
    band, _, _ = choose_band(table, pts, f_target)
    v5, f5 = np.array(shared[band]["vctrl"]), np.array(shared[band]["f"]) * 1e6
    k = int(np.clip(np.searchsorted(f5, f_target) - 1, 0, len(f5) - 2))
    kv = (f5[k + 1] - f5[k]) / (v5[k + 1] - v5[k])
    vc = float(v5[k] + (f_target - f5[k]) / kv)
    return band, vc, kv, table[band]


def driver_delay(rundir):
    """REF driver's delay, source to REF at mid-rail, into the detector's input."""
    body = "\n".join(["ref driver", "vdd VDD 0 {vdd}",
                      f"vref_src REF_SRC 0 pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} 2n 4n)"]
                     + driver_lines()
                     + ["xpfd VDD 0 REF FB UP UPB DN DNB pfd", "vfb FB 0 0",
                        ".option method=trap", ".control", "tran 1p 4n",
                        f"meas tran t_src when v(ref_src)={spicelib.vdd() / 2:g} rise=1",
                        f"meas tran t_ref when v(ref)={spicelib.vdd() / 2:g} rise=1",
                        ".endc", ".end"])
    text = "ref driver\n" + spicelib.header() + spicelib.cells(body) + body.split("\n", 1)[1] + "\n"
    figs, _ = spicelib.run(text, Path(rundir) / "driver", "driver")
    if "t_src" not in figs or "t_ref" not in figs:
        raise SpiceError("the REF driver's delay was not measured")
    return figs["t_ref"] - figs["t_src"]


def placement(runs, cfg, tstop, name):
    """A run of the deck with REF held low: its first CLK_DIV edge, and the VCO's frequency
    before that edge (None when the edge comes too soon to time ten periods)."""
    v = cfg["vdd"]
    w = runs.run(dict(cfg, ref_delay=None, tstop=tstop), name)
    t = w["time"]
    div = edges(t, w["v(clk_div)"], v / 2)
    if len(div) == 0:
        raise SpiceError(f"no CLK_DIV edge within {tstop * 1e9:.1f} ns of the start")
    quiet = (PRE_CLOCKS[0] - 50e-12, PRE_CLOCKS[-1] + 110e-12)
    moves = np.concatenate([edges(t, w["v(clk_div)"], v / 2, r) for r in (True, False)])
    if np.any((moves > quiet[0]) & (moves < quiet[1])):
        raise SpiceError("CLK_DIV moved during the logic's start-up clocks")
    vco = edges(t, w["v(xtop.vco)"], v / 2)
    if np.count_nonzero((vco >= SKIP_START) & (vco <= div[0])) < 11:
        return div[0], None
    return div[0], edge_frequency(t, w["v(xtop.vco)"], v / 2, SKIP_START, div[0])


def calibrate(runs, cfg, kv, f_target):
    """VCTRL corrected in runs with the pump's code at zero, which leaves the filter alone
    while the detector, without REF, holds DN from the first CLK_DIV edge on."""
    v = cfg["vdd"]
    for k in range(FREQ_TRIES):
        w = runs.run(dict(cfg, icp_code=0, ref_delay=None, tstop=SKIP_START + 12 / f_target),
                     f"calibrate{k}")
        t = w["time"]
        f = edge_frequency(t, w["v(xtop.vco)"], v / 2, SKIP_START, t[-1])
        err = f / f_target - 1
        if abs(err) <= FREQ_TOL:
            return dict(cfg, start_err_ppm=err * 1e6)
        cfg = dict(cfg, vinit=cfg["vinit"] + (f_target - f) / kv)
    raise SpiceError(f"the start frequency is still {err * 1e6:.0f} ppm off after {FREQ_TRIES} runs")


def start(runs, cfg, kv, f_target):
    """VCTRL for f_target and the first CLK_DIV edge of the deck at that VCTRL.

    The VCO is timed before the first CLK_DIV edge of a placement run and VCTRL corrected by
    the local gain until it runs within FREQ_TOL of f_target. When that edge comes too soon,
    the correction is made in runs without the pump, then placed once more."""
    tstop = 17 / f_target + 1e-9
    for k in range(FREQ_TRIES):
        first, f = placement(runs, cfg, tstop, f"place{k}")
        if f is None:
            break
        err = f / f_target - 1
        if abs(err) <= FREQ_TOL:
            return dict(cfg, start_err_ppm=err * 1e6), first
        cfg = dict(cfg, vinit=cfg["vinit"] + (f_target - f) / kv)
    else:
        raise SpiceError(f"the start frequency is still {err * 1e6:.0f} ppm off after {FREQ_TRIES} runs")
    cfg = calibrate(runs, cfg, kv, f_target)
    first, _ = placement(runs, cfg, first + 2e-9, "place")
    return cfg, first


def set_up(word, fractional, runs):
    v = spicelib.vdd()
    f_target = word * FREF
    band, vc, kv, row = find_band(f_target)
    nint, frac, en = split_word(word, fractional=fractional)
    cfg = dict(nint=nint, frac=frac, en=en, band=band, icp_code=trim_icp(word, row), vinit=vc,
               vdd=v, period=1 / f_target)
    cfg, first = start(runs, cfg, kv, f_target)
    spicelib.say(f"set-up done: band {band}, ICP {cfg['icp_code']}, VCTRL {cfg['vinit']:.4f} V, "
                 f"first CLK_DIV edge at {first * 1e9:.2f} ns")
    return cfg, first, driver_delay(runs.base)


# ---------------------------------------------------------------- benches

def bench_loop_tr(base, jobs=1):
    """Two runs from the bleed's periodic state: PREROLL_TR reference cycles at the lock point,
    then CYCLES with REF 1 ns early (late); each judged by its own change on C1."""
    runs = Runs(base)
    v = spicelib.vdd()
    cfg, first, delay = set_up(WORD_TR, True, runs)
    # CLK_DIV edge PREROLL_TR + CYCLES + 1 falls within two VCO periods of its REF edge
    tstop = first + (PREROLL_TR + CYCLES) * TREF + 2 * cfg["period"] + 0.5e-9
    cases = {"early": -OFFSET, "late": OFFSET}
    cfgs = {k: dict(cfg, ref_delay=source_delay(first, -LOCK, delay), ref_step=(PREROLL_TR, shift),
                    tstop=tstop)
            for k, shift in cases.items()}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = {k: pool.submit(runs.run, c, k) for k, c in cfgs.items()}
        waves = {k: f.result() for k, f in done.items()}

    out = {}
    checked = errors = 0
    change = {}
    for k, w in waves.items():
        t = w["time"]
        ref = edges(t, w["v(ref)"], v / 2)
        div = edges(t, w["v(clk_div)"], v / 2)
        pairs = pair_offsets(ref, div)
        if len(ref) < PREROLL_TR + CYCLES + 1:
            raise SpiceError(f"{k} run: {len(ref)} REF edges, {PREROLL_TR + CYCLES + 1} needed")
        if abs(pairs[0] + LOCK) > OFFSET_TOL:
            raise SpiceError(f"{k} run: REF's first edge is {pairs[0] * 1e9:+.3f} ns from its "
                             f"CLK_DIV edge, {-LOCK * 1e9:+.2f} ns (the lock point) was set")
        if np.max(np.abs(pairs + LOCK)) > PAIR_MAX:
            raise SpiceError(f"{k} run: REF and CLK_DIV parted by {np.max(np.abs(pairs + LOCK)) * 1e9:.2f} "
                             "ns from the lock point")
        n, e = count_cycles(t, w["v(xtop.vco)"], w["v(clk_div)"],
                            [w[f"v(p{b})"] for b in (3, 2, 1, 0)], v / 2,
                            valid_from=PRE_CLOCKS[-1] + 0.2e-9)
        if n < PREROLL_TR + CYCLES:
            raise SpiceError(f"{k} run checked {n} division cycles, fewer than "
                             f"{PREROLL_TR + CYCLES}: void")
        checked, errors = checked + n, errors + e
        change[k] = step_change(t, w[C1_NODE.lower()], ref, PREROLL_TR)
        out[f"count_errors_{k}"] = e
        out[f"phase_first_{k}_ns"] = pairs[0] * 1e9
        out[f"phase_step_{k}_ns"] = pairs[PREROLL_TR] * 1e9
        out[f"phase_max_{k}_ns"] = np.max(np.abs(pairs + LOCK)) * 1e9

    out = {"cycles": checked, "count_errors": errors,
           "sign_errors": sign_errors(change["early"], change["late"]),
           "c1_change_early_mv": change["early"] * 1e3,
           "c1_change_late_mv": change["late"] * 1e3, **out,
           "band": cfg["band"], "icp_code": cfg["icp_code"], "vctrl_start": cfg["vinit"],
           "start_err_ppm": cfg["start_err_ppm"], "first_edge_ns": first * 1e9}
    out.update(runs.figures())
    return out


def bench_power(base):
    runs = Runs(base)
    v = spicelib.vdd()
    cfg, first, delay = set_up(WORD_POWER, False, runs)
    w = runs.run(dict(cfg, ref_delay=source_delay(first, -LOCK, delay), tstop=POWER_RUN), "power")
    t = w["time"]
    t0 = t[-1] - POWER_AVERAGE
    out = {"power_mw": supply_power(t, w["i(vsup)"], v, t0, t[-1]) * 1e3,
           "power_freq_mhz": edge_frequency(t, w["v(clk_out)"], v / 2, t0, t[-1]) / 1e6,
           "power_band": cfg["band"], "power_icp_code": cfg["icp_code"],
           "vctrl_start": cfg["vinit"], "start_err_ppm": cfg["start_err_ppm"],
           "first_edge_ns": first * 1e9}
    out.update(runs.figures())
    return out


def bench_lock_full(base):
    """The settled lock with every block in transistors: REF 1 ns early from the start, the
    frequency over the last T_WINDOW from CLK_DIV edges and their moduli."""
    runs = Runs(base)
    v = spicelib.vdd()
    cfg, first, delay = set_up(WORD_TR, True, runs)
    tstop = first + T_SETTLE + T_WINDOW
    w = runs.run(dict(cfg, ref_delay=source_delay(first, -LOCK - OFFSET, delay), tstop=tstop), "lock")
    t = w["time"]
    div, moduli = divider_cycles(t, w["v(clk_div)"], [w[f"v(p{b})"] for b in (3, 2, 1, 0)], v / 2)
    f = window_frequency(div, moduli, tstop - T_WINDOW, tstop)
    out = {"lock_err_ppm": abs(f / (WORD_TR * FREF) - 1) * 1e6, "lock_freq_mhz": f / 1e6,
           "band": cfg["band"], "icp_code": cfg["icp_code"], "vctrl_start": cfg["vinit"],
           "start_err_ppm": cfg["start_err_ppm"], "first_edge_ns": first * 1e9}
    out.update(runs.figures())
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=("loop_tr", "power", "lock-full"), required=True)
    ap.add_argument("--corner", default=None)
    ap.add_argument("--jobs", type=int, choices=(1, 2), default=1,
                    help="loop_tr's two runs side by side")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / a.bench / spicelib.corner_name())
        benches = {"loop_tr": lambda: bench_loop_tr(base, a.jobs), "power": lambda: bench_power(base),
                   "lock-full": lambda: bench_lock_full(base)}
        figs = benches[a.bench]()
    except (SpiceError, ValueError, KeyError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
