"""Divider bench: the transistor MMD (spice/mmd.sp: three tspc23 cells and mmd_ext) with the
retime flop, counted cycle by cycle against the intended modulus sequence (design review R1,
R10).

The VCO clock reaches the MMD and the retime flop through a copy of the ring's output stage
(benches/drivers.sp, ring_output) on the VCO net's wire and outbuf's input, and P through the
kit's sg13g2_buf_1 (logic_driver) on its wires. P follows the logic's contract at the source
around each CLK_DIV rising edge k, at both extremes in every cycle:
  - 100 ps after edge k, P jumps to a wrong word (the complement of the next word), so any
    read of P later than the contract allows breaks the count;
  - 1.75 ns before edge k+1 (as late as the contract allows), P takes the next word.
The sequence is an Eulerian circuit over all ordered pairs of moduli 4..15 (every modulus and
every transition between them, 145 cycles) with P = 0..3 put in among them. mmd.sp's contract:
the P set after CLK_DIV edge k makes the time from edge k+1 to edge k+2 max(4, P) VCO periods.

Runs (one ngspice job after another, each after a short warm-up run that finds the phase of
CLK_DIV at P = 15):
  1g4: 1.4 GHz, the whole sequence;
  1g0: 1.0 GHz, every P 0..15 once, then modulus 8 held for the power figure.
Prints (name = number): div_errors, div_cycles (and per run), div_fmax_ok (1.4 GHz run with no
error and a rail-to-rail CLK_DIV), retime_setup_ps / retime_hold_ps (OUT against the VCO edge
that samples it), preg_setup_ps / preg_hold_ps (P pins against the register's load clock),
retime_tcq_ps, mod1_slack_ps (cell 1's MODOUT ahead of the VCO edge on which cell 0 reads it:
the MMD's critical loop), clkdiv_vlow / clkdiv_vhigh, mmd_power_mw (MMD and retime at 1.0 GHz,
modulus 8, P steady, CLK_DIV into 30 fF).
Time step: at most T_VCO / 20 (--steps); the ps figures agree with a 50-step run within 20 ps.
About 11 minutes a corner here (1470 + 330 VCO cycles of 290 transistors, ~16 ms a step).

Run by hand: .venv/bin/python benches/divider.py --corner tt   (exit 2 when a simulation fails)
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

T_EARLY = 100e-12     # P leaves its word this long after a CLK_DIV rising edge
T_LATE = 1.75e-9      # P holds the next word from this long before the next edge
T_EDGE = 40e-12       # VCO and P edges
C_LOAD = 30e-15       # CLK_DIV load: PFD and the logic's clock tree
C_VCO = 9.7e-15       # VCO net beside the MMD and retime: outbuf's input 1.7 fF and 40 um of wire
WARM = 3              # CLK_DIV edges at P = 15 in the warm-up run
STEPS = 20            # largest time step: T_VCO / STEPS


def modulus(p):
    return max(4, p)


def pair_circuit(vals):
    """A closed walk through every ordered pair (a, b) of vals once (a de Bruijn order)."""
    out, todo, stack = [], {v: list(reversed(vals)) for v in vals}, [vals[-1]]
    while stack:
        v = stack[-1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


def sequence_1g4():
    seq = pair_circuit(list(range(4, 16)))          # starts and ends on 15
    low = [0, 9, 1, 15, 2, 4, 3, 7, 0, 3, 15]       # P = 0..3 from and to both ranges
    return low + seq


def sequence_1g0():
    return [0, 1, 2, 3] + list(range(4, 16)) + [7, 8]


def body(freq, events, tstop, tstep):
    """The deck without title: clock, P sources (PWL from events), MMD, retime."""
    v = spicelib.vdd()
    T = 1.0 / freq
    # the ring's output stage inverts: the source runs half a period late so ck keeps its phase
    lines = [f"VDD vdd 0 {{vdd}}",
             f"VDR vdr 0 {{vdd}}",
             f".include {spicelib.ROOT / 'benches' / 'drivers.sp'}",
             # tanh of a sine: 0.8 T_EDGE from 10 to 90 %, as a 40 ps linear ramp, but with no
             # breakpoints, which would cost the run a third more time steps
             f"BCK cks 0 v=vdd/2*(1+tanh({2.197 / (2 * np.pi * freq * 0.8 * T_EDGE):.4f}"
             f"*sin({2 * np.pi * freq:.8e}*(time-{0.75 * T:.8e}))))",
             "XCK vdr 0 cks ck ring_output",
             f"CVCO ck 0 {C_VCO:.3e}"]
    for bit in (3, 2, 1, 0):
        pts, old = [(0.0, v)], 1                       # P = 15 at start (the logic's reset value)
        for t, p in events:
            new = (p >> bit) & 1
            if new != old:
                pts += [(t, old * v), (t + T_EDGE, new * v)]
                old = new
        pwl = " ".join(f"{t:.6e} {x:.4g}" for t, x in pts)
        lines.append(f"VP{bit} ps{bit} 0 pwl({pwl})")
        lines.append(f"XP{bit} vdr 0 ps{bit} p{bit} logic_driver")
    lines += ["Xmmd vdd 0 ck p3 p2 p1 p0 out mmd",
              "Xrt vdd 0 ck out clkdiv retime",
              f"Cl clkdiv 0 {C_LOAD:.3e}",
              ".option method=trap",
              ".save v(ck) v(out) v(clkdiv) v(xmmd.xext.ldi) v(xmmd.mod1) i(vdd) v(p3) v(p2) v(p1) v(p0)",
              # uic: the TSPC cells' floating dynamic nodes can fail the operating point (NaN at
              # ss_hot in the vco bench); every node starts at 0 V, the same in both runs of a case
              f".tran {tstep:.4e} {tstop:.6e} uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata divider.dat v(ck) v(out) v(clkdiv) v(xmmd.xext.ldi) v(xmmd.mod1) i(vdd) "
              "v(p3) v(p2) v(p1) v(p0)",
              "rusage tranpoints",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def crossings(t, y, level, rising=True):
    s = np.sign(y - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def simulate(name, freq, events, tstop, rundir):
    T = 1.0 / freq
    text = spicelib.assemble(body(freq, events, tstop, T / STEPS), title=f"divider {name}")
    spicelib.run(text, rundir, name="divider")
    d = np.loadtxt(Path(rundir) / "divider.dat", skiprows=1)
    return dict(t=d[:, 0], ck=d[:, 1], out=d[:, 2], clkdiv=d[:, 3], ld=d[:, 4], mod1=d[:, 5], i=d[:, 6],
                p=d[:, 7:11])


def case(name, freq, seq, root, quiet_tail=0):
    """Warm-up run, then the sequence run; returns figures of this run."""
    v, T = spicelib.vdd(), 1.0 / freq
    half = v / 2
    # warm-up: P = 15, find CLK_DIV's phase
    w = simulate(name + "_warm", freq, [], (WARM * 15 + 12) * T, root / (name + "_warm"))
    ew = crossings(w["t"], w["clkdiv"], half)
    if len(ew) < 2 or abs((ew[-1] - ew[-2]) / T - 15) > 0.25:
        raise spicelib.SpiceError(f"{name}: no steady CLK_DIV at P = 15 in the warm-up "
                                  f"(edges at {ew})")
    e0 = ew[-1]
    # schedule: intervals after e0 are 15, m(s1), m(s2), ...
    want = [15] + [modulus(p) for p in seq]
    edges = e0 + T * np.concatenate([[0], np.cumsum(want)])       # predicted CLK_DIV edges
    events = []
    n = len(seq)
    for j, p in enumerate(seq, start=1):
        quiet = j > n - quiet_tail
        if not quiet:
            events.append((edges[j - 1] + T_EARLY, (~p) & 15))       # wrong word, early
        events.append((edges[j] - T_LATE, p))                        # next word, late
    tstop = edges[-1] + 1.5 * T
    r = simulate(name, freq, events, tstop, root / name)
    t = r["t"]
    e = crossings(t, r["clkdiv"], half)
    e = e[e > e0 - T / 2]
    got = np.diff(e) / T
    k = min(len(got), len(want))
    bad = int(np.sum(np.abs(got[:k] - np.array(want[:k])) > 0.25)) + abs(len(got) - len(want))
    # retime: OUT transitions against the VCO rising edges around them. Every figure is taken
    # after the warm-up's last CLK_DIV edge, since the run starts from 0 V on every node (uic)
    start = e0 - T / 2
    ckr = crossings(t, r["ck"], half)
    outx = np.sort(np.concatenate([crossings(t, r["out"], half, True),
                                   crossings(t, r["out"], half, False)]))
    outx = outx[(outx > start) & (outx > ckr[0])]
    pos = np.searchsorted(ckr, outx)
    ok = pos < len(ckr)
    hold = outx[ok] - ckr[pos[ok] - 1]
    setup = ckr[pos[ok]] - outx[ok]
    # the MMD's critical loop: cell 1's MODOUT must reach cell 0 within one VCO period
    m1 = np.sort(np.concatenate([crossings(t, r["mod1"], half, True),
                                 crossings(t, r["mod1"], half, False)]))
    m1 = m1[(m1 > start) & (m1 > ckr[0]) & (m1 < ckr[-1])]
    loop = ckr[np.searchsorted(ckr, m1)] - m1
    tcq = np.array([x - ckr[np.searchsorted(ckr, x) - 1] for x in e])
    # P register: P pins (after their drivers) against LD's rising edges (LD = xmmd.xext.ldi)
    ld = crossings(t, r["ld"], half)
    ch = np.sort(np.concatenate([crossings(t, r["p"][:, k], half, rising)
                                 for k in range(4) for rising in (True, False)]))
    ch = ch[ch > start]
    ld = ld[(ld > ch[0]) & (ld < ch[-1])]
    ps = [x - ch[np.searchsorted(ch, x) - 1] for x in ld]
    ph = [ch[np.searchsorted(ch, x)] - x for x in ld]
    # swing of CLK_DIV after start-up
    sel = t > e0
    out = {f"div_errors_{name}": bad, f"div_cycles_{name}": k,
           f"retime_setup_ps_{name}": 1e12 * setup.min(), f"retime_hold_ps_{name}": 1e12 * hold.min(),
           f"preg_setup_ps_{name}": 1e12 * min(ps), f"preg_hold_ps_{name}": 1e12 * min(ph),
           f"retime_tcq_ps_{name}": 1e12 * tcq.mean(), f"mod1_slack_ps_{name}": 1e12 * loop.min(),
           f"clkdiv_vlow_{name}": r["clkdiv"][sel].min(), f"clkdiv_vhigh_{name}": r["clkdiv"][sel].max()}
    if quiet_tail:
        # power: the last 8 intervals, all at the tail's modulus with P steady
        a, b = e[-9], e[-1]
        m = (t >= a) & (t <= b)
        out["mmd_power_mw"] = 1e3 * v * -np.trapezoid(r["i"][m], t[m]) / (b - a)
    return out


def main(argv=None):
    global STEPS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="tt, ss_hot or ff_cold (by hand)")
    ap.add_argument("--only", choices=["1g4", "1g0"], default=None)
    ap.add_argument("--steps", type=int, default=STEPS, help="largest time step is T_VCO / STEPS")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["POISE_CORNER"] = a.corner
    STEPS = a.steps
    corner = spicelib.corner_name()
    base = Path(os.environ.get("SIGNOFF_DIR") or spicelib.ROOT / "build" / "divider" / corner)
    figs = {}
    try:
        cases = {"1g4": lambda: case("1g4", 1.4e9, sequence_1g4(), base),
                 "1g0": lambda: case("1g0", 1.0e9, sequence_1g0() + [8] * 10, base, quiet_tail=11)}
        chosen = [cases[n] for n in cases if a.only in (None, n)]
        for out in spicelib.pool_map(lambda run: run(), chosen):
            figs.update(out)
    except (spicelib.SpiceError, OSError, ValueError, IndexError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    names = [n for n in ("1g4", "1g0") if f"div_errors_{n}" in figs]
    v = spicelib.vdd()
    figs["div_errors"] = sum(figs[f"div_errors_{n}"] for n in names)
    figs["div_cycles"] = sum(figs[f"div_cycles_{n}"] for n in names)
    for key in ("retime_setup_ps", "retime_hold_ps", "preg_setup_ps", "preg_hold_ps", "mod1_slack_ps",
                "clkdiv_vhigh"):
        figs[key] = min(figs[f"{key}_{n}"] for n in names)
    figs["clkdiv_vlow"] = max(figs[f"clkdiv_vlow_{n}"] for n in names)
    if "div_errors_1g4" in figs:
        figs["div_fmax_ok"] = int(figs["div_errors_1g4"] == 0 and figs["clkdiv_vhigh_1g4"] > 0.9 * v
                                  and figs["clkdiv_vlow_1g4"] < 0.1 * v)
    print(f"# divider bench, corner {corner}")
    for key in sorted(figs):
        val = figs[key]
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
