#!/usr/bin/env python3
"""doc/plots/settle_tt.png from a finished settling run's folder (signoff sim loop --out ...),
without running it again: the lock transient as benches/loop.py --bench loop --plot draws it."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicelib  # noqa: E402
import loop  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rundir", help="the bench's corner folder (holds command.log and settle/)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default="doc/plots/settle_tt.png")
    a = ap.parse_args(argv)
    spicelib.corner(a.corner)
    rundir = Path(a.rundir)
    log = (rundir / "command.log").read_text()
    fig = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    for k in ("lock_band", "lock_icp_code"):
        if k not in fig:
            print(f"error: {rundir / 'command.log'} has no {k}", file=sys.stderr)
            return 1
    w = spicelib.read_raw(rundir / "settle" / "settle.raw")
    v = spicelib.vdd()
    edges, moduli = loop.divider_cycles(w["time"], w["v(clk_div)"],
                                        [w[f"v(p{k})"] for k in (3, 2, 1, 0)], v / 2)

    # the loop starts at the CLK_DIV edge that ends the reset's pre-roll
    t_loop = edges[loop.PREROLL]
    w0, w1 = t_loop + loop.T_SETTLE, t_loop + loop.T_SETTLE + loop.T_WINDOW
    target = loop.SETTLE_WORD * loop.FREF
    cfg = dict(band=int(fig["lock_band"]), icp_code=int(fig["lock_icp_code"]))
    step = (w1 + 5e-9, loop.SETTLE_WORD * (1 + loop.WORD_STEP) * loop.FREF)
    loop.plot_settle(w, edges, moduli, target, t_loop, (w0, w1), cfg, a.out, step=step)
    return 0


if __name__ == "__main__":
    sys.exit(main())
