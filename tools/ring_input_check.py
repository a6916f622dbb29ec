#!/usr/bin/env python3
"""The ring's tuning input against the running ring: ITUNE's voltage, tt, under ngspice."""
import os
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402
import spicelib  # noqa: E402

BANDS = (0, 7, 8, 15)
POINTS = (0.25, 0.5, 0.75)
TOLERANCE = 3e-3           # V
STEP = 10e-12
SETTLE = 20e-9             # the ring's start and the v2i's settling
WINDOW = 40e-9             # at least 14 cycles of band 0 at VL


def itune_deck(band, vdd):
    """Two oscillators' tuning paths side by side, each from its own bias block and v2i: the
    whole ring (running) and ring_input for the band. Prints both ITUNE means at each point."""
    bits = corner.bits_lines("BAND", band, 4, vdd)
    body = ["itune check", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}", f"vc VCTRL 0 {POINTS[0] * vdd:g}"] + bits
    for c in ("r", "i"):
        body += [f"xb{c} VDD 0 EN ibv{c} ibu{c} ibr{c} iref{c} vl{c} vm{c} vh{c} bias",
                 f"xdu{c} ibu{c} ibu{c} 0 0 sg13_lv_nmos w=2u l=1u",
                 f"xdi{c} iref{c} iref{c} 0 0 sg13_lv_nmos w=2u l=1u",
                 f"xv{c} VDD 0 EN VCTRL ibv{c} BAND3 BAND2 BAND1 BAND0 itune_{c} v2i",
                 corner.BIAS_NODESET.replace("xbias", f"xb{c}")]
    body += ["xr VDD 0 EN itune_r ibrr BAND3 BAND2 BAND1 BAND0 vco ring", "cl vco 0 28f",
             "xri VDD 0 itune_i ibri ring_input", ".ic v(xr.n1)=0", ".option method=trap"]
    body += corner.ring_input(spicelib.cells(), band)
    ctl = [".control"]
    for k, p in enumerate(POINTS):
        ctl += [f"alter vc dc = {p * vdd:.6g}", f"tran {STEP:g} {SETTLE + WINDOW:g} 0 {STEP:g}",
                f"meas tran ring{k} avg v(itune_r) from={SETTLE:g} to={SETTLE + WINDOW:g}",
                f"meas tran input{k} avg v(itune_i) from={SETTLE:g} to={SETTLE + WINDOW:g}",
                f"meas tran edges{k} when v(vco)={0.5 * vdd:g} rise=10", "destroy all"]
    text = "\n".join(body + ctl + [".endc", ".end"]) + "\n"
    return text.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(text) + "\n" + \
        "\n".join(text.splitlines()[1:]) + "\n"


# twelve transients of the whole oscillator, about ten minutes of CPU: run by hand, not in CI
def main():
    os.environ["POISE_CORNER"] = "tt"
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.pop("SIGNOFF_NETLIST", None)
    rundir = ROOT / "build" / "ring_input_check"
    vdd = spicelib.vdd()
    runs = spicelib.pool_map(lambda b: spicelib.run(itune_deck(b, vdd), rundir / f"band{b}", "itune")[0], BANDS)
    rows = []
    for band, figs in zip(BANDS, runs):
        for k, p in enumerate(POINTS):
            if not figs[f"edges{k}"] < SETTLE + WINDOW:
                print(f"band {band} at {p} vdd: the ring did not run")
                return 1
            rows.append((band, p, figs[f"ring{k}"], figs[f"input{k}"]))
    for band, p, ring, probe in rows:
        print(f"band {band:2d}  VCTRL {p * vdd:.3f} V  ITUNE ring {ring:.4f} V  input {probe:.4f} V"
              f"  {1e3 * (probe - ring):+.2f} mV")
    err = max(abs(r[3] - r[2]) for r in rows)
    print(f"worst difference {1e3 * err:.2f} mV against {1e3 * TOLERANCE:g} mV")
    return 0 if err < TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
