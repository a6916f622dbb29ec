#!/usr/bin/env python3
"""The vco bench's drift grid alone (band 8 at VM, -40 C, the corner's temperature and 125 C, at
1.14, 1.2 and 1.26 V), for trying the v2i's resistors without the whole bench.

Run by hand:  POISE_CORNER=ss_hot .venv/bin/python tools/drift_grid.py
It calls the bench's own measure_band() and drift() on a table of band 8 at VM, so the figures
are the ones that the vco bench prints (drift_pct_max); about 3 minutes of CPU a corner.
Runs in build/drift_grid/CORNER.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import spicelib  # noqa: E402
import vco  # noqa: E402


def main():
    corner = spicelib.corner_name()
    vdd = spicelib.vdd()
    out = ROOT / "build" / "drift_grid" / corner
    band = vco.DRIFT_BAND
    try:
        f_vm = vco.measure_band(band, [0.5 * vdd], out / f"b{band}")[0]
        # drift() takes band 8's frequency at VM from the table as the hint of every point
        table = {band: {"vctrl": [p * vdd for p in vco.POINTS], "f": [f_vm] * len(vco.POINTS)}}
        freqs, temp0, _ = vco.drift(table, out / "drift")
        grid, dmax = vco.drift_figures(freqs, temp0)
    except (spicelib.SpiceError, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"drift grid, corner {corner}, band {band} at VM ({f_vm:.1f} MHz), against {temp0:g} C")
    for (temp, supply), d in sorted(grid.items()):
        print(f"  {temp:g} C, {supply:g} V: {freqs[(temp, supply)]:.1f} MHz, {d:+.2f} %")
    print(f"drift_pct_max = {dmax:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
