"""cp_step: the loop's phase and frequency after a one-code pump step in lock.

By hand:  .venv/bin/python benches/cp_step.py --corner tt [--out DIR]
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from cp_charge import LOCK  # noqa: E402
# the settling run's solver settings and the corner's measured set-up
from loop import FREF, MAX_STEP, RELTOL, VNTOL, settle_setup  # noqa: E402
from corner import BIAS_NODESET, LF_INNER, OSC_GAIN, icp_code  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402

# An integer word keeps the modulus constant, so the locked phase is flat and what moves is the step's.
WORD = 8
PAIRS = ((23, 24), (31, 32))
T_PRE = 0.5e-6         # locked before the first step
T_HOLD = 1.0e-6        # each code held this long: the long window
T_CODE = 0.2e-9        # the code changes this long after REF's rising edge (the sequencer's flop)
SHORT = 10             # division cycles of the 100 ns mean
LONG = 100             # division cycles of the 1 us mean
BASE = 10              # division cycles before a step that set its base phase and frequency
PLACE_STOP = 40e-9


def phase_errors(t_div, t_ref):
    """Each divider edge's lateness against its nearest reference edge, s."""
    t_div, t_ref = np.asarray(t_div, dtype=float), np.asarray(t_ref, dtype=float)
    if t_div.size < 2 or t_ref.size < 2:
        raise ValueError("phase errors need two or more divider and reference edges")
    if not (np.all(np.isfinite(t_div)) and np.all(np.isfinite(t_ref))):
        raise ValueError("edges must be finite")
    if np.any(np.diff(t_ref) <= 0) or np.any(np.diff(t_div) <= 0):
        raise ValueError("edges must rise in time")
    j = np.clip(np.searchsorted(t_ref, t_div), 1, t_ref.size - 1)
    j -= (t_div - t_ref[j - 1]) < (t_ref[j] - t_div)
    return t_div - t_ref[j]


def step_figures(t_div, t_ref, t_step, fref=FREF, short=SHORT, long=LONG, base=BASE):
    """One step's disturbance, each signed: the largest phase move (s, late positive) over `long`
    cycles against the mean of the `base` cycles before the step, and the largest relative
    frequency error of a `short`-cycle mean and of the `long`-cycle mean that starts with the
    step (in lock at a constant modulus the mean is the target, so whatever is left of the
    start counts against the step)."""
    t_div = np.asarray(t_div, dtype=float)
    e = phase_errors(t_div, t_ref)
    i0 = int(np.searchsorted(t_div, t_step))
    if i0 < base + 1 or i0 + long > t_div.size - 1:
        raise ValueError(f"the step needs {base + 1} divider edges before it and {long + 1} after")
    e_base = float(np.mean(e[i0 - base:i0]))
    move = e[i0:i0 + long + 1] - e_base
    phase = float(move[np.argmax(np.abs(move))])

    def rel(k, span):
        return span / fref / (t_div[k + span] - t_div[k]) - 1

    short_moves = np.array([rel(k, short) for k in range(i0 - 1, i0 + long - short)])
    freq_short = float(short_moves[np.argmax(np.abs(short_moves))])
    freq_long = float(rel(i0 - 1, long))
    return {"phase": phase, "freq_short": freq_short, "freq_long": freq_long,
            "base_drift": float(e[i0 - 1] - e[i0 - base - 1])}


def worst(figs):
    """The bench's two rows from every step's figures: worst |phase| (ps), worst |frequency| (%)."""
    if not figs:
        raise ValueError("no steps")
    vals = [(f["phase"], f["freq_short"], f["freq_long"]) for f in figs]
    if not np.all(np.isfinite(vals)):
        raise ValueError("a step's figure is not finite")
    phase = max(abs(v[0]) for v in vals)
    freq = max(max(abs(v[1]), abs(v[2])) for v in vals)
    return phase * 1e12, freq * 100


def bits(value):
    return [(k, (value >> k) & 1) for k in range(5, -1, -1)]


def step_deck(cfg, ring_lines, osc, t_ref0, codes, times, tstop, save_osc=False, dum_nodeset=False):
    """The loop in lock with the pump's code stepping through `codes` at `times` (title first)."""
    vdd = cfg["vdd"]
    L = ["cp code step in lock", "* written by benches/cp_step.py", f".include {ROOT}/benches/drivers.sp",
         "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         f"vrefs REFS 0 pulse(0 {{vdd}} {t_ref0 - 25e-12:.6e} 50p 50p 3n {1 / FREF:g})",
         "xdref VDD 0 REFS REF clock_driver",
         "xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias",
         "xpfd VDD 0 REF CLK_DIV UP UPB DN DNB pfd"]
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    L.append(f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp")
    # code bits that change reach the pump through kit clock drivers, as from the sequencer's flops
    for k, b in bits(codes[0]):
        seq = [(c >> k) & 1 for c in codes]
        if all(s == b for s in seq):
            L.append(f"vicp{k} ICP{k} 0 {'{vdd}' if b else 0}")
            continue
        pts = [f"0 {vdd * seq[0]:g}"]
        for t, before, after in zip(times, seq, seq[1:]):
            pts.append(f"{t - 25e-12:.6e} {vdd * before:g} {t + 25e-12:.6e} {vdd * after:g}")
        L.append(f"vicp{k} ICPS{k} 0 pwl({' '.join(pts)})")
        L.append(f"xdicp{k} VDD 0 ICPS{k} ICP{k} clock_driver")
    L += ["vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}", "xlf VCP VCTRL 0 lf"]
    band = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L.append(f"xv2i VDD 0 EN VCTRL IB_V2I {band} ITUNE v2i")
    L += [f"vband{k} BAND{k} 0 {'{vdd}' if (cfg['band'] >> k) & 1 else 0}" for k in range(3, -1, -1)]
    L += ring_lines
    L += ["vsense ITUNE ITUNE_R 0", "xring VDD 0 ITUNE_R IB_RING ring_input",
          f"hosc OSC_CTL 0 vsense {OSC_GAIN:g}", "aosc OSC_CTL vco_d ring_osc",
          ".model ring_osc d_osc cntl_array=[" + " ".join(f"{c:.6g}" for c in osc[0]) + "] freq_array=["
          + " ".join(f"{x:.8g}" for x in osc[1]) + "] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
          # the divider: a constant modulus with the transistor divider's latency; its first edge
          # comes a whole division cycle after the start (i_count = 1)
          "adiv vco_d div_d fdiv",
          f".model fdiv d_fdiv div_factor={WORD} high_cycles={WORD // 2} i_count=1 "
          f"rise_delay={cfg['div_delay']:.5e} fall_delay={cfg['div_delay']:.5e}",
          "adac [div_d] [CLK_DIVS] to_a",
          "xddiv VDD 0 CLK_DIVS CLK_DIV clock_driver", "cw CLK_DIV 0 30f",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12"]
    L.append(".ic " + " ".join(f"v({n})={cfg['vinit']:.6g}" for n in
                               ["VCTRL", "VCP"] + [f"xlf.{n}" for n in LF_INNER]))
    save = "v(clk_div) v(ref) v(vcp) v(vctrl)" + (" v(osc_ctl)" if save_osc else "")
    # A nodeset on the dummy node gets the ss_hot operating point past a singular matrix, but
    # at tt with code 31 it led to a state that discharged the filter at the start, so it is
    # the second try only.
    dum = f" v(xcp.dum)={cfg['vinit']:.6g}" if dum_nodeset else ""
    # the detector starts reset: its flops' operating point is either state, and UP or DN held
    # from the start moved the filter by up to 100 mV before the first REF edge
    L += [BIAS_NODESET + dum + f" v(UP)=0 v(DN)=0 v(UPB)={vdd:g} v(DNB)={vdd:g}",
          f".option method=trap reltol={RELTOL:g} vntol={VNTOL:g}", ".control",
          f"save {save}", f"tran {MAX_STEP:g} {tstop:.6e} 0 {MAX_STEP:g}",
          "set filetype=binary", "write step.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_deck(make, rundir, vinit):
    """make(dum_nodeset) -> deck body. The run, and a check that the start held the filter."""
    t0 = time.time()
    for dum_nodeset in (False, True):
        body = make(dum_nodeset)
        text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
            "\n".join(body.splitlines()[1:]) + "\n"
        try:
            spicelib.run(text, rundir, "step")
            break
        except SpiceError as e:
            if dum_nodeset or "singular matrix" not in str(e):
                raise
    w = spicelib.read_raw(Path(rundir) / "step.raw")
    r = spicelib.crossings(w["time"], w["v(ref)"], spicelib.vdd() / 2)
    if not r.size:
        raise SpiceError(f"{rundir}: no REF edge")
    w["start_move"] = float(np.interp(r[0], w["time"], w["v(vctrl)"])) - vinit
    return w, time.time() - t0


def edges(w, vdd):
    return (spicelib.crossings(w["time"], w["v(clk_div)"], vdd / 2),
            spicelib.crossings(w["time"], w["v(ref)"], vdd / 2))


def bench(rundir):
    v = spicelib.vdd()
    rundir = Path(rundir)
    t_wall = time.time()
    target = WORD * FREF
    out = {}

    # set-up of the settling run: band, fit, the divider's latency
    st = settle_setup(rundir, word=WORD, word_step=False)
    b, vinit, kv, osc, ring_lines, delay = (st["cfg"]["band"], st["cfg"]["vinit"], st["kv"],
                                            st["osc"], st["ring_lines"], st["delay"])
    # the clock driver and bridge after the divider stand in for the retime flop's output stage
    cfg = dict(vdd=v, band=b, vinit=vinit, div_delay=max(delay - 1 / target - 60e-12, 50e-12) + 1 / target)
    out.update(step_band=b, step_trim_code=icp_code(WORD, kv), kvco_mhz_per_v=kv / 1e6,
               divider_delay_ps=delay * 1e12)

    # placement: the start's frequency and CLK_DIV against REF; REF is then moved to the lock point
    code0 = PAIRS[0][0]
    t_guess = 8e-9
    w, _ = run_deck(lambda n: step_deck(cfg, ring_lines, osc, t_guess, [code0], [], PLACE_STOP,
                                        save_osc=True, dum_nodeset=n), rundir / "place", cfg["vinit"])
    f_op = float(np.interp(w["v(osc_ctl)"][0], osc[0], osc[1]))
    cfg["vinit"] = vinit + (target - f_op) / kv
    d, r = edges(w, v)
    if not (d.size and r.size):
        raise SpiceError("placement run: no CLK_DIV or REF edge")
    lead = float(d[0] - r[r < d[0]][-1]) if np.any(r < d[0]) else float(d[0] - r[0])
    t_ref0 = t_guess + lead - LOCK
    out.update(start_freq_err_ppm=(f_op / target - 1) * 1e6, vinit_v=cfg["vinit"])

    # one run a pair: up at the first step, back down at the second
    n_pre = int(round((T_PRE - t_ref0) * FREF))
    t1 = t_ref0 + n_pre / FREF + T_CODE
    times = [t1, t1 + T_HOLD]
    tstop = times[1] + T_HOLD + 20e-9

    def one(pair):
        a, z = pair
        w, wall = run_deck(lambda n: step_deck(cfg, ring_lines, osc, t_ref0, [a, z, a], times, tstop,
                                               dum_nodeset=n), rundir / f"step_{a}_{z}", cfg["vinit"])
        d, r = edges(w, v)
        return [step_figures(d, r, t) for t in times], wall, len(w["time"]), w["start_move"]

    results = spicelib.pool_map(one, PAIRS)
    figs = []
    for (a, z), (pair_figs, wall, points, move) in zip(PAIRS, results):
        # VCTRL's move before the first REF edge (the bleed alone: about 20 mV); what is left of
        # the start counts against the steps
        out[f"start_vctrl_move_mv_{a}_{z}"] = move * 1e3
        for (c0, c1), f in zip(((a, z), (z, a)), pair_figs):
            tag = f"{c0}_{c1}"
            out[f"phase_ps_{tag}"] = f["phase"] * 1e12
            out[f"freq_100ns_pct_{tag}"] = f["freq_short"] * 100
            out[f"freq_1us_pct_{tag}"] = f["freq_long"] * 100
            out[f"base_drift_ps_{tag}"] = f["base_drift"] * 1e12
            figs.append(f)
        out[f"run_min_{a}_{z}"] = wall / 60
        out[f"sim_points_{a}_{z}"] = points
    out["cp_step_phase_ps"], out["cp_step_freq_pct"] = worst(figs)
    out["bench_wall_min"] = (time.time() - t_wall) / 60
    return out


# ---------------------------------------------------------------- a step's charge with VCP held
T_CHARGE_STEP = 305e-9 + T_CODE   # UP rises at 305 ns: the code changes during the pulse, as in lock
CHARGE_AFTER = (10e-9, 100e-9, 400e-9, 990e-9)


def charge_deck(a, z):
    """Two pumps on their own bias blocks with VCP held at VM, UP 2.6 ns and DN 0.2 ns a cycle:
    xcps steps a -> z at T_CHARGE_STEP, xcpz holds z, both with the code bits through kit clock
    drivers. Prints the step's extra charge into VCP."""
    ts = T_CHARGE_STEP
    L = [f"cp code step {a} -> {z} with VCP held at VM", f".include {ROOT}/benches/drivers.sp",
         "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         "vup UP 0 pulse(0 {vdd} 5n 30p 30p 2.6n 10n)", "vupb UPB 0 pulse({vdd} 0 5n 30p 30p 2.6n 10n)",
         "vdn DN 0 pulse(0 {vdd} 7.4n 30p 30p 0.2n 10n)", "vdnb DNB 0 pulse({vdd} 0 7.4n 30p 30p 0.2n 10n)",
         "vforce FORCE 0 0", "vfs1 FSEL1 0 0", "vfs0 FSEL0 0 {vdd}"]
    nodeset = []
    for tag, c0, c1 in (("s", a, z), ("z", z, z)):
        L.append(f"xbias{tag} VDD 0 EN IBV{tag} IBU{tag} IBR{tag} IREF{tag} VL{tag} VM{tag} VH{tag} bias")
        for k, b0 in bits(c0):
            b1 = (c1 >> k) & 1
            if b0 == b1:
                L.append(f"vb{tag}{k} B{tag}{k} 0 {'{vdd}' if b0 else 0}")
            else:
                x0, x1 = ("{vdd}" if b0 else "0"), ("{vdd}" if b1 else "0")
                L.append(f"vb{tag}{k} BS{tag}{k} 0 pwl(0 {x0} {ts - 25e-12:.6e} {x0} {ts + 25e-12:.6e} {x1})")
                L.append(f"xdb{tag}{k} VDD 0 BS{tag}{k} B{tag}{k} clock_driver")
        icp = " ".join(f"B{tag}{k}" for k in range(5, -1, -1))
        L.append(f"xcp{tag} VDD 0 UP UPB DN DNB IREF{tag} IBU{tag} {icp} FORCE FSEL1 FSEL0 "
                 f"VL{tag} VM{tag} VH{tag} VCP{tag} VHI{tag} VLO{tag} cp")
        L.append(f"vcp{tag} VCP{tag} 0 {{0.5*vdd}}")
        nodeset.append(f"v(xbias{tag}.x)=0.6 v(xbias{tag}.vbn)=0.25 v(xbias{tag}.vbp)=0.71 "
                       f"v(xbias{tag}.g)=0.71 v(xbias{tag}.vpc)=0.62 v(xcp{tag}.dum)=0.6")
    L += [".nodeset " + " ".join(nodeset), ".option method=trap", ".control",
          f"tran 20p {ts + CHARGE_AFTER[-1] + 10e-9:g} 0 50p"]
    for x in CHARGE_AFTER:
        n = f"{x * 1e9:.0f}"
        L += [f"meas tran qs{n} integ i(vcps) from={ts:g} to={ts + x:g}",
              f"meas tran qz{n} integ i(vcpz) from={ts:g} to={ts + x:g}",
              f"let q = qs{n} - qz{n}", f"echo step_charge_{n}ns = $&q"]
    return "\n".join(L + [".endc", ".end"]) + "\n"


def step_charge(rundir, a, z):
    """The extra charge (C) a step a -> z puts into VCP, {ns after the step: charge}."""
    body = charge_deck(a, z)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    figs, _ = spicelib.run(text, rundir, "charge")
    return {round(x * 1e9): figs[f"step_charge_{x * 1e9:.0f}ns"] for x in CHARGE_AFTER}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--charge", type=int, nargs=2, metavar=("FROM", "TO"), default=None,
                    help="only the step's charge into VCP held at VM (no loop)")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        rundir = Path(a.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cp_step" / spicelib.corner_name())
        if a.charge:
            for ns, q in step_charge(rundir, *a.charge).items():
                print(f"step_charge_fc_{ns}ns = {q * 1e15:.4g}")
            return 0
        for k, val in bench(rundir).items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
