"""Generates doc/plots/vco_tuning_tt.png: frequency against VCTRL for the 16 bands at tt.

Run:  .venv/bin/python benches/plot_vco.py                 (the corner's shared table)
      .venv/bin/python benches/plot_vco.py --from OUT.txt   (OUT.txt: the printed output of
                                                          POISE_CORNER=tt benches/vco.py)
Without --from it takes the band table of vco.shared_table() (transistors, tt corner, VL..VH in
five points a band: read from build/bands/ when the vco bench has measured it, else measured);
with it, it reads the band table the bench printed.
It draws the 700..1000 MHz output range and the VL/VM/VH marks; the PNG stays under 100 kB.
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("POISE_CORNER", "tt")
sys.path.insert(0, str(Path(__file__).resolve().parent))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import spicelib  # noqa: E402
import vco  # noqa: E402

OUT = spicelib.ROOT / "doc" / "plots" / "vco_tuning_tt.png"


def read_printed(path):
    """The band table from the vco bench's printed output (tt)."""
    text = Path(path).read_text()
    if "corner tt," not in text:
        raise ValueError(f"{path} is not the vco bench's output at tt")
    vdd = spicelib.corner("tt")["vdd"]
    table = {}
    for line in text.splitlines():
        cols = line.split()
        if len(cols) == 1 + len(vco.POINTS) + 2 and cols[0].isdigit():
            table[int(cols[0])] = {"vctrl": [p * vdd for p in vco.POINTS],
                                   "f": [float(x) for x in cols[1:1 + len(vco.POINTS)]]}
    if sorted(table) != list(vco.BANDS):
        raise ValueError(f"{path}: no complete band table")
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if spicelib.corner_name() != "tt":
        print("error: the tuning plot is drawn at tt (POISE_CORNER=tt)", file=sys.stderr)
        return 2
    try:
        if argv[:1] == ["--from"]:
            table = read_printed(argv[1])
        else:
            table = vco.shared_table()
    except (spicelib.SpiceError, ValueError, OSError, IndexError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    vdd = spicelib.vdd()
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    cmap = plt.get_cmap("viridis")
    for b, t in table.items():
        ax.plot(t["vctrl"], t["f"], "-o", ms=2.5, lw=1.2, color=cmap(b / 15))
        ax.annotate(str(b), (t["vctrl"][-1], t["f"][-1]), xytext=(3, -2),
                    textcoords="offset points", fontsize=7)
    ax.axhspan(700, 1000, color="0.85", zorder=0, label="output range 700..1000 MHz")
    for frac, name in ((0.25, "VL"), (0.5, "VM"), (0.75, "VH")):
        ax.axvline(frac * vdd, color="0.5", lw=0.6, ls="--")
        ax.text(frac * vdd, ax.get_ylim()[1], name, ha="center", va="bottom", fontsize=8)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("f (MHz)")
    ax.set_title("POISE-TILE oscillator (v2i + ring, wire-loaded schematic), tt, 16 bands",
                 fontsize=9, pad=14)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT, dpi=90)
    print(f"wrote {OUT} ({OUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
