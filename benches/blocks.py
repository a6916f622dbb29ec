"""blocks: the filter, pump and oscillator measured at the corner, then the loop's model.

By hand:  .venv/bin/python benches/blocks.py --corner tt
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402
from loop import FREF, choose_band, icp_code, probe_filter, probe_pump  # noqa: E402


def band_table(rundir):
    """f(VL), f(VM), f(VH) of every band at the corner (MHz), from the oscillator bench's function."""
    import vco
    v = spicelib.vdd()
    pts = [0.25 * v, 0.5 * v, 0.75 * v]
    table, hints = {}, None
    for b in range(16):
        table[b] = vco.measure_band(b, pts, Path(rundir) / f"band{b}", hints=hints)
        # the next band has one more leg unit over 3 + b, and f ~ I^0.7 (as benches/vco.py)
        hints = [x * ((4 + b) / (3 + b)) ** 0.7 for x in table[b]]
    return table, pts




def bench_blocks(rundir):
    """blocks: the filter, pump and oscillator measured at the corner, then the linear model."""
    import numpy as np
    from model import linear
    v = spicelib.vdd()
    flt = probe_filter(rundir)
    iup, idn = probe_pump(rundir, 0.5 * v)
    unit = 0.5 * (iup + idn) / 32
    table, pts = band_table(rundir)
    fcs, pms = [], []
    for word in np.arange(7.05, 10.0, 0.15):
        b, vc, kv = choose_band(table, pts, word * FREF)
        code = icp_code(word, kv)
        icp = code * unit
        fc, pm = linear.fc_pm(icp=icp, kvco=kv, n=word, **flt)
        fcs.append(fc)
        pms.append(pm)
    return {"bw_min_mhz": min(fcs) / 1e6, "bw_max_mhz": max(fcs) / 1e6, "pm_min_deg": min(pms),
            "pump_unit_ua": unit * 1e6, "pump_updn_mismatch_pct": 100 * (iup - idn) / (0.5 * (iup + idn)),
            "r1_kohm": flt["r1"] / 1e3, "c1_pf": flt["c1"] * 1e12}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / spicelib.corner_name())
        for k, val in bench_blocks(rundir).items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
