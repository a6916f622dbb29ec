"""Park check: every gate node of the ring, MMD, retime and outbuf at a rail with EN low."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "en_low.sp"
PARKED = {"poise_analog", "ring", "mmd", "retime", "outbuf", "tspc23", "mmd_ext"}
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
MARGIN = 0.2        # V: a gate this near a rail keeps its devices below threshold (0.35..0.45 V)
T_EARLY = 1.5e-6    # the en_low row's instant
T_LATE = 2e-3       # 1 pA of leakage moves a 1 fF node by 2 V in this time


def subckts(text):
    """{name: (ports, [(instance, nodes, cell)])}, continuations joined and comments dropped."""
    out, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split("$")[0].split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            name = tok[1].lower()
            out[name] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif key.startswith(".ends"):
            name = None
        elif name and key[0] == "x":
            nodes = [t.lower() for t in tok[1:] if "=" not in t]
            out[name][1].append((key, nodes[:-1], nodes[-1]))
    return out


def gate_nets(cells, name, follow=PARKED):
    """A subcircuit's nets that reach a device gate, in its own devices or in the followed cells."""
    if name not in cells:
        raise ValueError(f"subcircuit {name} not found")
    gates = set()
    for _, nodes, cell in cells[name][1]:
        if cell in DEVICES:
            if len(nodes) != 4:
                raise ValueError(f"{name}: a device with {len(nodes)} nodes")
            gates.add(nodes[1])
        elif cell in follow:
            inner = gate_nets(cells, cell, follow)
            ports = cells[cell][0]
            if len(ports) != len(nodes):
                raise ValueError(f"{name}: {cell} takes {len(ports)} nodes, {len(nodes)} given")
            gates |= {n for p, n in zip(ports, nodes) if p in inner}
    return gates


def probed(cells, top, path="", follow=PARKED):
    """Hierarchical names (ngspice's) of the followed cells' gate nets under one instance of top."""
    out = set()
    ports = set(cells[top][0])
    for n in gate_nets(cells, top, follow) - ports - {"0"}:
        out.add(f"{path}.{n}" if path else n)
    for inst, _, cell in cells[top][1]:
        if cell in follow:
            out |= probed(cells, cell, f"{path}.{inst}" if path else inst, follow)
    return out


def worst_node(values, vdd):
    """(name, distance from the nearer rail in V) of the node furthest from both rails."""
    if not values:
        raise ValueError("no node to check")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} is not a supply")
    best = None
    for name, v in values.items():
        if not math.isfinite(v):
            raise ValueError(f"node {name} is {v}")
        gap = min(abs(v), abs(vdd - v))
        if best is None or gap > best[1]:
            best = (name, gap)
    return best


def at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.3g} s is outside the run ({t[0]:.3g}..{t[-1]:.3g} s)")
    return float(np.interp(when, t, v))


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on the run's own points)."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:.3g}..{t1:.3g} s is not inside the run")
    if not np.all(np.isfinite(v)):
        raise ValueError("the waveform holds a non-finite value")
    inner = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inner], [t1]])
    vw = np.concatenate([[np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def deck_text():
    """en_low's circuit without its title, run as en_low does and then for T_LATE."""
    body = DECK.read_text().split("\n", 1)[1]
    body = body[:body.index(".control")]
    return body + f""".control
set noaskquit
set filetype=binary
tran 200p {T_EARLY:g} 0 2n uic
write early.raw
tran 200p {T_LATE:g} 0 {T_LATE / 2000:g} uic
write late.raw
.endc
.end
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    os.environ["POISE_CORNER"] = a.corner
    vdd = spicelib.vdd()
    out = Path(a.out or ROOT / "build" / "park" / a.corner)

    # gate nodes of the parked blocks, then the two runs
    body = deck_text()
    cells = subckts(spicelib.cells(body) + "\n.subckt bench\n" + body + "\n.ends bench\n")
    names = {n for n in probed(cells, "bench") if "." in n}
    spicelib.run(spicelib.assemble(body, "park check"), out, "park")

    print(f"park check, corner {a.corner}, vdd {vdd:g} V, {len(names)} gate nodes")
    failed = False
    for tag, when, t0 in (("early", T_EARLY, T_EARLY - 0.1e-6), ("late", T_LATE, 0.9 * T_LATE)):
        wave = spicelib.read_raw(out / f"{tag}.raw")
        t = wave["time"]
        missing = sorted(n for n in names if f"v({n})" not in wave)
        if missing:
            raise spicelib.SpiceError(f"nodes not in the run: {', '.join(missing[:5])}")
        values = {n: at(t, wave[f"v({n})"], when) for n in names}
        node, gap = worst_node(values, vdd)
        idd = -mean_over(t, wave["i(vdd)"], t0, when)
        print(f"park_{tag}_worst_mv = {gap * 1e3:.4g}   ({node}, at {when:g} s)")
        print(f"park_{tag}_idd_ua = {idd * 1e6:.4g}")
        failed |= gap > MARGIN
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicelib.SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
