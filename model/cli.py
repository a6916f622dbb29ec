"""poise-model: the loop's figures for a word at a corner, from a parameter file of measured blocks."""
import argparse
import sys
import tomllib

from . import control, linear


def load(path, corner):
    """The corner's section of a parameter file: band table (Hz), VCTRL points, filter, pump unit, latency."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    if corner not in data:
        raise ValueError(f"{path}: no section [{corner}]; it has {', '.join(data) or 'none'}")
    c = data[corner]
    try:
        bands = {int(b): tuple(x * 1e6 for x in f) for b, f in c["bands_mhz"].items()}
        par = dict(bands=bands, vctrl=tuple(c["vctrl_v"]), latency=float(c["latency_s"]),
                   unit=float(c["pump_unit_a"]), filt=linear.LoopFilter(**c["filter"]))
    except (KeyError, TypeError) as e:
        raise ValueError(f"{path} [{corner}]: {e!r} is missing or malformed") from e
    if len(par["vctrl"]) != 3 or any(len(f) != 3 for f in bands.values()):
        raise ValueError(f"{path} [{corner}]: VL, VM and VH, three points a band, are needed")
    return par


def figures(par, word):
    """What the logic and the loop make of a word: the band calibration chooses, the pump code the
    trim sets (model/control.py, as the RTL computes them), VCTRL and Kvco on the band's segment,
    and fc and phase margin of the linear loop (model/linear.py) without the v2i's own lag."""
    counts = control.calibrate(par["bands"])
    band = control.choose_band(counts, word)
    row, f3, v3 = counts[band], par["bands"][band], par["vctrl"]
    rec = control.recount(f3, row, word)
    code = control.trim_code(word, control.count_difference(row, rec, word))
    target = word * linear.FREF
    seg = rec[0]
    kvco = (f3[seg + 1] - f3[seg]) / (v3[seg + 1] - v3[seg])
    vctrl = v3[seg] + (target - f3[seg]) / kvco
    f = par["filt"]
    fc, pm = linear.fc_pm(code * par["unit"], kvco, word, f.R1, f.C1, f.C2, f.R3, f.C3,
                          t_latency=par["latency"])
    return dict(band=band, icp_code=code, vctrl_v=vctrl, kvco_mhz_per_v=kvco / 1e6,
                fc_mhz=fc / 1e6, pm_deg=pm)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="poise-model", description=__doc__)
    ap.add_argument("params", help="parameter file (TOML), a section a corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--word", type=float, required=True, help="N = f_out / 100 MHz, 7.0..10.0")
    a = ap.parse_args(argv)
    try:
        if not 7.0 <= a.word <= 10.0:
            raise ValueError(f"N = {a.word:g} is outside 7.0..10.0")
        out = figures(load(a.params, a.corner), a.word)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
