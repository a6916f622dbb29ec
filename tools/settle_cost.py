"""Time short pieces of the settling run's deck, one knob changed at a time.

.venv/bin/python tools/settle_cost.py --corner tt --out build/settle_cost/tt [--piece 250e-9]
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np  # noqa: E402
import spicelib  # noqa: E402
import loop  # noqa: E402
import corner  # noqa: E402
from spicelib import SpiceError  # noqa: E402

# knob: (description, edits on the deck text as (pattern, replacement), maximum step)
BASE_OPTION = f".option method=trap reltol={loop.RELTOL:g}"
KNOBS = {
    "base": ("today's settings", [], loop.MAX_STEP),
    "reltol_1e-3": ("reltol 1e-3", [(BASE_OPTION, ".option method=trap reltol=1e-3")], loop.MAX_STEP),
    "reltol_1e-2": ("reltol 1e-2", [(BASE_OPTION, ".option method=trap reltol=1e-2")], loop.MAX_STEP),
    "abstol_1e-10": ("abstol 1e-10 A (1e-12)", [(BASE_OPTION, BASE_OPTION + " abstol=1e-10")], loop.MAX_STEP),
    "chgtol_1e-12": ("chgtol 1e-12 C (1e-14)", [(BASE_OPTION, BASE_OPTION + " chgtol=1e-12")], loop.MAX_STEP),
    "vntol_1e-5": ("vntol 10 uV (1 uV)", [(BASE_OPTION, BASE_OPTION + " vntol=1e-5")], loop.MAX_STEP),
    "trtol_20": ("trtol 20 (7)", [(BASE_OPTION, BASE_OPTION + " trtol=20")], loop.MAX_STEP),
    "itl4_40": ("40 Newton iterations a time point before a step is cut (10)",
                [(BASE_OPTION, BASE_OPTION + " itl4=40")], loop.MAX_STEP),
    "chgtol_1e-13": ("chgtol 1e-13 C (1e-14)", [(BASE_OPTION, BASE_OPTION + " chgtol=1e-13")], loop.MAX_STEP),
    "reltol_5e-3": ("reltol 5e-3", [(BASE_OPTION, ".option method=trap reltol=5e-3")], loop.MAX_STEP),
    "gear": ("method gear, order 2", [("method=trap reltol", "method=gear reltol")], loop.MAX_STEP),
    "step_50p": ("maximum step 50 ps", [], 50e-12),
    "step_200p": ("maximum step 200 ps", [], 200e-12),
    "step_200p_reltol_5e-3": ("maximum step 200 ps and reltol 5e-3",
                              [(BASE_OPTION, ".option method=trap reltol=5e-3")], 200e-12),
    "step_150p": ("maximum step 150 ps", [], 150e-12),
    "step_150p_vntol_1e-5": ("maximum step 150 ps and vntol 10 uV",
                             [(BASE_OPTION, BASE_OPTION + " vntol=1e-5")], 150e-12),
    "save_all": ("save every node", [(r"^save .*$", "save all")], loop.MAX_STEP),
    "no_p_bridge": ("P not bridged to analog nodes",
                    [(r"^aout .*$", ""), (" v(p3) v(p2) v(p1) v(p0)", "")], loop.MAX_STEP),
    "slow_bridges": ("CLK_DIV's source and P bridged with 200 ps edges (30 ps)",
                     [("t_rise=30e-12 t_fall=30e-12", "t_rise=200e-12 t_fall=200e-12")], loop.MAX_STEP),
}
DEFAULT_KNOBS = list(KNOBS)
# the figures also against the tighter run: today's own error is base's shift from it
REFERENCE = "reltol_1e-3"
RUSAGE = {"points": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
          "iterations": r"Transient iterations\s*=\s*(\d+)",
          "tran_s": r"Transient analysis time\s*=\s*([\d.eE+-]+)",
          "load_s": r"Transient load time\s*=\s*([\d.eE+-]+)"}


def setup(rundir, word=loop.SETTLE_WORD):
    """bench_loop's steps ahead of the settling run: its own set-up and placement."""
    st = loop.settle_setup(rundir, word)
    n_ref = int((loop.T_SETTLE + loop.T_WINDOW + loop.T_AFTER_STEP) * loop.FREF) + 2
    pl = loop.place_ref(st, rundir, n_ref)
    return dict(cfg=st["cfg"], osc=[list(st["osc"][0]), list(st["osc"][1])], ref=pl["ref"],
                ring_lines=st["ring_lines"], d_cosim_ps=pl["d_cosim"] * 1e12, t_loop=pl["t_loop"])


def piece_deck(st, vvp, piece, knob):
    """The settling deck cut at piece (s), with the knob's edits and ngspice's run statistics."""
    _, edits, step = KNOBS[knob]
    cfg = dict(st["cfg"], tstop=piece)
    ref = [e for e in st["ref"] if e < piece + 20e-9]
    body = loop.settle_deck(cfg, vvp, st["ring_lines"], st["osc"], ref)
    tran = re.search(rf"^tran {loop.MAX_STEP:g} (\S+) 0 {loop.MAX_STEP:g}$", body, re.M)
    if not tran:
        raise SpiceError("the settling deck's tran line was not found")
    body = body.replace(tran.group(0), f"tran {step:g} {tran.group(1)} 0 {step:g}")
    for pattern, new in edits:
        changed = re.sub(pattern if pattern.startswith("^") else re.escape(pattern), new, body,
                         flags=re.M)
        if changed == body:
            raise SpiceError(f"knob {knob}: {pattern!r} not found in the deck")
        body = changed
    body = body.replace("write settle.raw", "write settle.raw\nrusage everything")
    lines = body.splitlines()
    return lines[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + "\n".join(lines[1:]) + "\n"


def run_piece(st, rundir, piece, knob):
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    vvp = rundir / "loop_cosim.vvp"
    src = [spicelib.ROOT / "benches" / "loop_cosim.sv", spicelib.ROOT / "rtl" / "mash111.sv"]
    p = subprocess.run(["iverilog", "-g2012", f"-DDIV_DELAY_PS={int(round(st['d_cosim_ps']))}",
                        "-o", str(vvp)] + [str(x) for x in src], capture_output=True, text=True)
    if p.returncode != 0:
        raise SpiceError("iverilog failed: " + p.stderr.strip())
    text = piece_deck(st, vvp, piece, knob)
    done = [rundir / f"settle.{x}" for x in ("sp", "log", "raw")]
    if all(f.exists() for f in done) and done[0].read_text() == text:
        log, wall = done[1].read_text(), float("nan")
    else:
        for f in done:
            f.unlink(missing_ok=True)
        t0 = time.time()
        _, log = spicelib.run(text, rundir, "settle", reversal_max=KNOBS[knob][2])
        wall = time.time() - t0
    stats = {k: float(m.group(1)) for k, r in RUSAGE.items() if (m := re.search(r, log))}
    if "points" not in stats or "iterations" not in stats:
        raise SpiceError(f"knob {knob}: no run statistics in the log")
    w = spicelib.read_raw(rundir / "settle.raw")
    v = st["cfg"]["vdd"]
    rev = spicelib.reversals(log)
    return dict(knob=knob, wall_s=wall, stats=stats, reversals=len(rev),
                reversal_max_ps=max(rev, default=0.0) * 1e12,
                clk_div=list(spicelib.crossings(w["time"], w["v(clk_div)"], v / 2)),
                ref=list(spicelib.crossings(w["time"], w["v(ref)"], v / 2)),
                vctrl_end=float(w["v(vctrl)"][-1]), t=list(w["time"]))


def edge_shift_ps(base, other):
    """Largest |difference| (ps) between two runs' edges, paired in order; a lost or extra edge
    fails."""
    base, other = np.asarray(base, float), np.asarray(other, float)
    if base.size == 0 or base.size != other.size or not (np.all(np.isfinite(base)) and np.all(np.isfinite(other))):
        raise ValueError(f"edges do not pair: {base.size} against {other.size}")
    return float(np.max(np.abs(other - base)) * 1e12)


def points_near(t, events, before, after):
    """Fraction of time points within [e - before, e + after] of any event."""
    t = np.asarray(t, float)
    events = np.sort(np.asarray(events, float))
    if t.size == 0 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(events)):
        raise ValueError("time points or events missing or not finite")
    if events.size == 0:
        return 0.0
    k = np.searchsorted(events, t + before, side="right") - 1
    near = (k >= 0) & (t <= events[np.maximum(k, 0)] + after)
    return float(near.mean())


def block_devices(netlist):
    """Kit devices (instances) of each subcircuit of a netlist, its own and its children's."""
    own, calls, name = {}, {}, None
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        tok = line.split()
        if not tok:
            continue
        low = [t.lower() for t in tok]
        if low[0] == ".subckt":
            name = low[1]
            own[name], calls[name] = 0, []
        elif low[0].startswith(".ends"):
            name = None
        elif name and low[0][0] == "x":
            args = [t for t in low[1:] if "=" not in t]
            if any(t in corner.DEVICE_MODELS for t in args):
                own[name] += 1
            elif args:
                calls[name].append(args[-1])

    def flat(cell, depth=0):
        if depth > 20 or cell not in own:
            raise ValueError(f"subcircuit {cell} unknown or recursive")
        return own[cell] + sum(flat(c, depth + 1) for c in calls[cell])
    return {c: flat(c) for c in own}


def summary(results, piece):
    base = results["base"]
    rows = []
    for knob, r in results.items():
        n = r["stats"]["points"]
        cpu = r["stats"].get("tran_s", r["wall_s"])
        try:
            d_edge = edge_shift_ps(base["clk_div"], r["clk_div"])
        except ValueError:
            d_edge = float("nan")
        reference = results.get(REFERENCE, base)
        try:
            d_edge_ref = edge_shift_ps(reference["clk_div"], r["clk_div"])
        except ValueError:
            d_edge_ref = float("nan")
        iterations = r["stats"]["iterations"]
        rows.append(dict(knob=knob, what=KNOBS[knob][0], points_per_us=n / (piece * 1e6),
                         iterations_per_us=iterations / (piece * 1e6), iterations_per_point=iterations / n,
                         ms_per_point=1e3 * cpu / n, tran_s=cpu,
                         load_share=r["stats"].get("load_s", 0) / cpu, rejected=r["stats"].get("rejected"),
                         edges=len(r["clk_div"]), clk_div_shift_ps=d_edge,
                         vctrl_shift_uv=1e6 * (r["vctrl_end"] - base["vctrl_end"]),
                         clk_div_shift_ref_ps=d_edge_ref,
                         vctrl_shift_ref_uv=1e6 * (r["vctrl_end"] - reference["vctrl_end"]),
                         reversals=r["reversals"], reversal_max_ps=r["reversal_max_ps"]))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--piece", type=float, default=250e-9)
    ap.add_argument("--knobs", default=",".join(DEFAULT_KNOBS))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        spicelib.corner(a.corner)
        os.environ["POISE_CORNER"] = a.corner
        out = Path(a.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        knobs = a.knobs.split(",")
        unknown = [k for k in knobs if k not in KNOBS]
        if unknown or "base" not in knobs or not 1 <= a.jobs <= 4:
            raise ValueError(f"knobs need base and known names (unknown: {unknown}), jobs 1..4")
        setup_file = out / "setup.json"
        if setup_file.exists():
            st = json.loads(setup_file.read_text())
        else:
            st = setup(out / "setup")
            setup_file.write_text(json.dumps(st))
        with ThreadPoolExecutor(a.jobs) as pool:
            done = dict(zip(knobs, pool.map(lambda k: run_piece(st, out / k, a.piece, k), knobs)))
        base = done["base"]
        refs = np.array(base["ref"])
        divs = np.array(base["clk_div"])
        near = dict(ref=points_near(base["t"], refs, 0.2e-9, 2e-9),
                    clk_div=points_near(base["t"], divs, 0.2e-9, 2e-9),
                    either=points_near(base["t"], np.concatenate([refs, divs]), 0.2e-9, 2e-9))
        rows = summary(done, a.piece)
        (out / "summary.json").write_text(json.dumps(dict(corner=a.corner, piece=a.piece, rows=rows,
                                                          base_points_near=near), indent=1))
        for r in rows:
            print(f"{r['knob']:22s} {r['iterations_per_us']:8.0f} it/us {r['points_per_us']:8.0f} pts/us {r['ms_per_point']:6.2f} ms/pt "
                  f"{r['tran_s']:7.1f} s  rej {r['rejected']:.0f}  edges {r['edges']}  "
                  f"dCLK_DIV {r['clk_div_shift_ps']:7.2f} ps  dVCTRL {r['vctrl_shift_uv']:7.1f} uV  "
                  f"ref {r['clk_div_shift_ref_ps']:7.2f} ps {r['vctrl_shift_ref_uv']:7.1f} uV  "
                  f"rev {r['reversals']} max {r['reversal_max_ps']:.1f} ps")
        print("base points within -0.2..+2 ns of an edge:", {k: round(x, 3) for k, x in near.items()})
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
