"""cp_charge: the pump's charge per reference cycle against that cycle's phase error.

By hand:  .venv/bin/python benches/cp_charge.py --corner tt [--code 32] [--out DIR]
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402

T_REF = 10e-9
T0 = 5e-9                 # first REF edge at the source
PHASE_MAX = 3e-9
# The pump's bleed (0.25 Icp) holds the loop with FB about 2.5 ns late. The modulator's +-3 ns
# swing is measured from 0 to 6 ns, all on the UP side, and the lock point lies inside it.
BLEED = 0.25
LOCK = BLEED * T_REF
CENTRE = 3e-9
# A cycle's window opens this long before its REF edge, so that a DN pulse of a negative cycle
# (the blocks bench's knots reach -2.5 ns) and the reset of a +6 ns one both stay inside it.
WINDOW_LEAD = 3.2e-9
HIGH = 3e-9               # REF and FB stay high 3 ns from each rising edge
MAX_STEP = 50e-12
WARMUP = 4                # cycles at zero phase error ahead of the measured ones
N_MOD = 30                # cycles of the modulator's sequence
WORD = 8.3137
C_VCP_MAX = 1e-12
LF_INNER = ["nz", "xc1.1", "xc2.1", "xc3.1"]
BIAS_NODESET = (".nodeset v(xcp.dum)=0.6 v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71"
                " v(xbias.g)=0.71 v(xbias.vpc)=0.62")


def review_block(n=6, phase=PHASE_MAX, centre=CENTRE):
    """The review's case: a block of n cycles at centre + phase, then n at centre - phase."""
    return centre + np.concatenate([np.full(n, phase), np.full(n, -phase)])


def modulator_phases(n=N_MOD, word=WORD, phase_max=PHASE_MAX, centre=0.0):
    """Phase errors (s) of n reference cycles of a fractional word, from model/mash.py's P.

    The divided clock's edge moves by T_vco (P - N) a cycle, so its phase error is the running sum
    of P - N in VCO periods; the sum is centred on centre and scaled so that it swings by at most
    phase_max either way."""
    from model import mash
    nint, frac = mash.split_word(word)
    lead = 64                      # edges after reset, so the modulator is past its start
    p, _ = mash.mash111(int(nint), int(frac), n=lead + mash.LATENCY + n)
    y = p[lead + mash.LATENCY:].astype(float) - float(mash.word_value(nint, frac))
    s = np.cumsum(y)
    s -= 0.5 * (s.max() + s.min())
    if not np.any(s):
        raise ValueError("the modulator's sequence has no phase error")
    return centre + phase_max * s / np.max(np.abs(s))


def phase_sequence(n_mod=N_MOD):
    """Warm-up cycles at the lock point, the review's block, then the modulator's sequence."""
    return np.concatenate([np.full(WARMUP, LOCK), review_block(),
                           modulator_phases(n_mod, centre=CENTRE)])


def model_phases(n_mod=N_MOD):
    """phase_sequence, then cycles of alternating sign that reach every knot of the model's
    piecewise-linear curve near zero (the modulator's cycles around the lock point leave them
    empty)."""
    knots = np.array([0.05, 0.15, 0.3, 0.7, 1.5, 2.5]) * 1e-9
    return np.concatenate([phase_sequence(n_mod), np.ravel(np.column_stack([knots, -knots]))])


def source_pwl(edges, vdd):
    pts = ["0 0"]
    for e in edges:
        pts.append(f"{e - 25e-12:.6e} 0 {e + 25e-12:.6e} {vdd:g} {e + HIGH:.6e} {vdd:g} "
                   f"{e + HIGH + 50e-12:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def deck(vdd, code, phases):
    """Deck body (title first): REF and FB through the clock drivers into the transistor pfd,
    the pump with its bias into the filter, FB's edge phases[n] after REF's edge n."""
    ref = T0 + T_REF * np.arange(len(phases))
    fb = ref + np.asarray(phases)
    tstop = ref[-1] + T_REF - WINDOW_LEAD + 0.2e-9
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    L = ["cp charge bench", f".include {ROOT}/benches/drivers.sp",
         "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         f"vrefs REFS 0 {source_pwl(ref, vdd)}", f"vfbs FBS 0 {source_pwl(fb, vdd)}",
         "xdref VDD 0 REFS REF clock_driver", "xdfb VDD 0 FBS FB clock_driver",
         "xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias",
         "xpfd VDD 0 REF FB UP UPB DN DNB pfd",
         f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCPO VHI VLO cp",
         "vq VCPO VCP 0",
         "xlf VCP VCTRL 0 lf",
         # the v2i's input at VCTRL (its gate, 17..26 fF), in place of the v2i and ring
         "xcv VCTRL 0 cap_cmim w=3.6u l=3.6u",
         "vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}"]
    L += [f"vicp{k} ICP{k} 0 {vdd if (code >> k) & 1 else 0:g}" for k in range(5, -1, -1)]
    L += [".ic " + " ".join(f"v({n})={{vdd/2}}" for n in ["VCP", "VCTRL"] + [f"xlf.{n}" for n in LF_INNER]),
          BIAS_NODESET, ".option method=trap",
          ".control", "save i(vq) v(vcp) v(up) v(dn) v(xcp.nbr) v(xcp.rep) v(xcp.dum) v(xlf.nz)",
          f"tran {MAX_STEP:g} {tstop:.6e} 0 {MAX_STEP:g}",
          "set filetype=binary", "write charge.raw", ".endc", ".end"]
    return "\n".join(L) + "\n", ref


def cycle_charges(t, i, edges, period=T_REF, lead=WINDOW_LEAD):
    """Charge of each cycle: i integrated over one period from `lead` before each REF edge."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    edges = np.asarray(edges, float)
    if t.ndim != 1 or t.size < 2 or t.size != i.size or edges.size == 0:
        raise ValueError("time, current and edges must be non-empty and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i)) and np.all(np.isfinite(edges))):
        raise ValueError("the waveform or the edges hold a NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    lo, hi = edges - lead, edges - lead + period
    if lo[0] < t[0] or hi[-1] > t[-1]:
        raise ValueError("a cycle's window reaches outside the waveform")
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    return np.interp(hi, t, q) - np.interp(lo, t, q)


def fit_curve(phase, q, dv=None, degree=3):
    """Least-squares curve of charge against phase error: (polynomial, highest first; C_VCP).

    With dv, each cycle's change of VCP across its window, the pump's own capacitance at VCP is
    fitted beside the curve (q = curve(phase) - C_VCP dv): the pump's junctions and gates at VCP
    hold charge that the filter gets back later, so they belong to the filter, not to the charge."""
    phase = np.asarray(phase, float)
    q = np.asarray(q, float)
    cols = [phase**k for k in range(degree, -1, -1)]
    if dv is not None:
        dv = np.asarray(dv, float)
        if dv.size != q.size:
            raise ValueError("one VCP change a cycle is needed")
        cols.append(-dv)
    if phase.size != q.size or phase.size <= len(cols):
        raise ValueError(f"{phase.size} points for a curve of degree {degree}")
    if not all(np.all(np.isfinite(x)) for x in cols + [q]):
        raise ValueError("a phase, charge or VCP change is NaN or inf")
    if np.ptp(phase) <= 0:
        raise ValueError("every cycle has the same phase error: no curve")
    scale = [np.max(np.abs(x)) or 1.0 for x in cols]
    x, *_ = np.linalg.lstsq(np.column_stack([c / s for c, s in zip(cols, scale)]), q, rcond=None)
    x = x / np.array(scale)
    if dv is None:
        return x, 0.0
    if not 0 <= x[-1] <= C_VCP_MAX:
        raise ValueError(f"fitted capacitance at VCP {x[-1] * 1e15:.0f} fF is not a pump's (0..1 pF)")
    return x[:-1], float(x[-1])


def figures(phase, q, dv=None, phase_max=PHASE_MAX, centre=0.0):
    """Gain, memory and nonlinearity of the charge-versus-phase points around centre.

    memory_pct: the worst cycle's distance from the curve at its phase error, in % of the curve's
    full-scale charge (the larger change of the curve from centre to centre +- phase_max).
    nonlin_pct: the curve's worst distance from its straight line over centre +- phase_max, same
    unit. lock_ns: where the curve crosses zero (NaN if it does not within the range)."""
    phase = np.asarray(phase, float)
    q = np.asarray(q, float)
    c, cap = fit_curve(phase, q, dv)
    if dv is not None:
        q = q + cap * np.asarray(dv, float)
    line = np.polyfit(phase, q, 1)
    q_mid = np.polyval(c, centre)
    full = max(abs(np.polyval(c, centre + phase_max) - q_mid),
               abs(np.polyval(c, centre - phase_max) - q_mid))
    if not full > 0:
        raise ValueError("the curve has no charge at full scale")
    grid = np.linspace(centre - phase_max, centre + phase_max, 601)
    curve = np.polyval(c, grid)
    cross = np.nonzero(np.diff(np.sign(curve)) != 0)[0]
    lock = float("nan")
    if cross.size:
        k = cross[0]
        lock = grid[k] - curve[k] * (grid[k + 1] - grid[k]) / (curve[k + 1] - curve[k])
    dev = q - np.polyval(c, phase)
    k = int(np.argmax(np.abs(dev)))
    return {"cp_gain_ua": line[0] * 1e6,
            "cp_gain_fc_per_ns": line[0] * 1e15 * 1e-9,
            "cp_q0_fc": np.polyval(c, 0.0) * 1e15,
            "cp_q_centre_fc": q_mid * 1e15,
            "cp_q_full_fc": full * 1e15,
            "cp_lock_ns": lock * 1e9,
            "cp_memory_pct": 100 * abs(dev[k]) / full,
            "cp_memory_worst_phase_ns": phase[k] * 1e9,
            "cp_nonlin_pct": 100 * np.max(np.abs(curve - np.polyval(line, grid))) / full,
            "cp_vcp_cap_ff": cap * 1e15}


def simulate(rundir, code, phases):
    """One run: (REF edges, charge and VCP change of each cycle, wall seconds, points)."""
    v = spicelib.vdd()
    body, ref = deck(v, code, phases)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    rundir = Path(rundir)
    t0 = time.time()
    spicelib.run(text, rundir, "cp_charge")
    wall = time.time() - t0
    w = spicelib.read_raw(rundir / "charge.raw")
    name = next((k for k in w if k.lower() in ("i(vq)", "vq#branch")), None)
    if name is None or "v(vcp)" not in w:
        raise SpiceError(f"{rundir / 'charge.raw'} holds no pump current (i(vq)) or VCP")
    t = w["time"]
    q = cycle_charges(t, w[name], ref)
    lo = ref - WINDOW_LEAD
    dv = np.interp(lo + T_REF, t, w["v(vcp)"]) - np.interp(lo, t, w["v(vcp)"])
    return ref, q, dv, wall, len(t)


def charge_curve(rundir, code=32, phases=None, skip=WARMUP):
    """The pump's charge per cycle (C) against the cycle's phase error (s), as two arrays sorted by
    phase, from the transistor pfd, cp, bias and filter at the corner in force. The charge is what
    the filter and the pump's own capacitance at VCP (fitted, see fit_curve) take in the cycle."""
    phases = phase_sequence() if phases is None else np.asarray(phases, float)
    _, q, dv, _, _ = simulate(rundir, code, phases)
    ph, q, dv = phases[skip:], q[skip:], dv[skip:]
    _, cap = fit_curve(ph, q, dv)
    q = q + cap * dv
    k = np.argsort(ph, kind="stable")
    return ph[k], q[k]


def bench(rundir, code=32):
    phases = phase_sequence()
    _, q, dv, wall, pts = simulate(rundir, code, phases)
    ph = phases[WARMUP:]
    out = figures(ph, q[WARMUP:], dv[WARMUP:], centre=CENTRE)
    out["cp_memory_raw_pct"] = figures(ph, q[WARMUP:], centre=CENTRE)["cp_memory_pct"]
    q = q + out["cp_vcp_cap_ff"] * 1e-15 * dv
    blk = q[WARMUP:WARMUP + 12]
    out["cp_block_hi_fc_min"] = blk[:6].min() * 1e15
    out["cp_block_hi_fc_max"] = blk[:6].max() * 1e15
    out["cp_block_lo_fc_min"] = blk[6:].min() * 1e15
    out["cp_block_lo_fc_max"] = blk[6:].max() * 1e15
    out["cp_phase_min_ns"] = ph.min() * 1e9
    out["cp_phase_max_ns"] = ph.max() * 1e9
    out["cp_charge_cycles"] = float(len(phases) - WARMUP)
    out["cp_charge_wall_s"] = wall
    out["cp_charge_points"] = float(pts)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--code", type=int, default=32)
    ap.add_argument("--out", default=None, help="run folder")
    a = ap.parse_args(argv)
    try:
        if a.corner and not os.environ.get("SIGNOFF_CORNER"):
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        rundir = Path(a.out or os.environ.get("SIGNOFF_DIR")
                      or ROOT / "build" / "cp_charge" / spicelib.corner_name())
        for k, val in bench(rundir, a.code).items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
