"""POISE-TILE's loop bench: the closed loop in ngspice, ideal blocks or transistors, one block at a time.

The deck is written here from a configuration: each of detector, pump, oscillator and divider is
'ideal' (benches/ideal_blocks.sp, benches/loop_cosim.sv) or 'tr' (the project's spice/ cells); the
filter is always the transistor-level lf; the modulator is the RTL (rtl/mash111.sv) under ngspice's
d_cosim (Icarus), clocked by CLK_DIV. Figures are printed as 'name = number'.

By hand:  .venv/bin/python benches/loop.py --corner tt --word 8.7 [--pfd ideal ...]
"""
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from spicelib import ROOT, SpiceError  # noqa: E402

FREF = 100e6
R1 = 11.0e3          # the filter's R1 (spice/lf.sp), for the pump code
FC_TARGET = 1.9e6    # the architecture's trim target


def split_word(word, fractional=True):
    """Word N -> (Nint, F, en). Fractional mode never hands F = 0 (it becomes 1)."""
    if not 7.0 <= word <= 10.0:
        raise ValueError(f"word {word} is outside 7.0..10.0")
    nint = int(math.floor(word))
    frac = int(round((word - nint) * 2**20))
    if frac == 2**20:
        nint, frac = nint + 1, 0
    if not fractional:
        if frac:
            raise ValueError(f"word {word} is not an integer: integer mode needs F = 0")
        return nint, 0, 0
    return nint, max(frac, 1), 1


def icp_code(word, kv_hz_per_v, fc=FC_TARGET, r1=R1):
    """The pump code (1 uA units) for fc: Icp = 2 pi fc N / (R1 Kvco), within 20..50."""
    icp = 2 * math.pi * fc * word / (r1 * kv_hz_per_v)
    return min(63, max(1, int(round(icp / 1e-6))))


def compile_cosim(rundir):
    vvp = Path(rundir) / "loop_cosim.vvp"
    src = [ROOT / "benches" / "loop_cosim.sv", ROOT / "rtl" / "mash111.sv"]
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in src],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise SpiceError("iverilog failed: " + p.stderr.strip())
    return vvp


def bits(prefix, value, n):
    return [(f"{prefix}{k}", (value >> k) & 1) for k in range(n - 1, -1, -1)]


def deck(cfg, vvp):
    """The loop deck's body (title line first) for one configuration."""
    v = cfg["vdd"]
    nint, frac, en = cfg["nint"], cfg["frac"], cfg["en"]
    L = ["poise loop", "* written by benches/loop.py"]
    L.append(f".include {ROOT}/benches/ideal_blocks.sp")
    L += ["vsup VDD 0 {vdd}",
          "ven EN 0 {vdd}",
          "vref REF 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)",
          "vrst RST_N 0 pwl(0 0 5n 0 5.05n {vdd})"]
    tr = {k for k in ("pfd", "cp", "vco", "div") if cfg[k] == "tr"}
    if tr & {"cp", "vco"}:
        L.append("xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias")
    # detector
    if cfg["pfd"] == "tr":
        L.append("xpfd VDD 0 REF CLK_DIV UP UPB DN DNB pfd")
    else:
        L.append("xpfd VDD 0 REF CLK_DIV UP UPB DN DNB ideal_pfd")
    # pump
    if cfg["cp"] == "tr":
        icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
        L.append(f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp")
        for name, b in bits("ICP", cfg["icp_code"], 6):
            L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
        L += ["vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}"]
    else:
        L.append(f"xcp VDD 0 UP DN VCP ideal_cp icp={cfg['icp_code'] * 1e-6:g}")
    L.append("xlf VCP VCTRL 0 lf")
    # oscillator
    if cfg["vco"] == "tr":
        band = " ".join(f"BAND{k}" for k in range(3, -1, -1))
        L.append(f"xv2i VDD 0 VCTRL IB_V2I {band} ITUNE v2i")
        L.append(f"xring VDD 0 ITUNE IB_RING {band} VCO ring")
        for name, b in bits("BAND", cfg["band"], 4):
            L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
        L += ["avco_in [VCO] [vco_d] to_d"]
    else:
        L.append(f"xvco VCTRL vco_d ideal_vco f0={cfg['f0']:g} kv={cfg['kv']:g} v0={cfg['v0']:g}")
        L.append("avco_out [vco_d] [VCO] to_a")
    # divider and modulator
    word = [f"w_{n}" for n, _ in bits("f", frac, 20)] + [f"w_{n}" for n, _ in bits("n", nint, 4)]
    for (n, b) in bits("f", frac, 20) + bits("n", nint, 4):
        L.append(f"vw_{n} w_{n} 0 {'{vdd}' if b else 0}")
    L.append(f"vw_en w_en 0 {'{vdd}' if en else 0}")
    ins = word + ["w_en", "RST_N", "CLK_DIV"]
    if cfg["div"] == "tr":
        L.append("xmmd VDD 0 VCO P3 P2 P1 P0 MMD_OUT mmd")
        L.append("xrt VDD 0 VCO MMD_OUT CLK_DIV retime")
        L.append("vnovco novco 0 0")
        L.append(f"ain [{' '.join(ins)} novco] [{' '.join(i + '_d' for i in ins)} novco_d] to_d")
        L.append(f"acos [{' '.join(i + '_d' for i in ins)} novco_d] [p3_d p2_d p1_d p0_d div_d] logic")
    else:
        L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
        L.append(f"acos [{' '.join(i + '_d' for i in ins)} vco_d] [p3_d p2_d p1_d p0_d div_d] logic")
        L.append("adiv [div_d] [CLK_DIV] to_a")
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    # the bridges' and the co-simulation's delays: about 20 ps (known-here: defaults are 1 ns)
    L += [".model to_d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20e-12 fall_delay=20e-12",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12",
          f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12']
    # the filter starts precharged (the sequencer forces VM before it closes the loop)
    vi = cfg["vinit"]
    # (each cap_cmim holds its charge on an inner node behind its series resistance)
    L.append(f".ic v(VCP)={vi:g} v(VCTRL)={vi:g} v(xlf.nz)={vi:g} v(xlf.xc1.1)={vi:g} "
             f"v(xlf.xc2.1)={vi:g} v(xlf.xc3.1)={vi:g}")
    save = "v(VCO) v(VCTRL) v(CLK_DIV) i(vsup)"
    L += [".option method=trap",
          ".control",
          f"save {save}",
          f"tran {cfg['tstep']:g} {cfg['tstop']:g} 0 {cfg['tstep']:g} uic",
          "set filetype=binary",
          "write loop.raw",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(cfg, rundir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    vvp = compile_cosim(rundir)
    body = deck(cfg, vvp)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    t0 = time.time()
    spicelib.run(text, rundir, "loop")
    wall = time.time() - t0
    w = spicelib.read_raw(rundir / "loop.raw")
    return w, wall


def measure_lock(cfg, w, wall):
    t = w["time"]
    tstop = cfg["tstop"]
    target = cfg["word"] * FREF
    f = spicelib.mean_frequency(t, w["v(vco)"], cfg["vdd"] / 2, tstop - 2e-6, tstop)
    out = {"lock_err_ppm": abs(f / target - 1) * 1e6,
           "lock_freq_mhz": f / 1e6,
           "sim_time_us": tstop * 1e6,
           "sim_points": len(t),
           "ms_per_point": 1e3 * wall / len(t)}
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--word", type=float, default=8.7)
    ap.add_argument("--integer", action="store_true", help="integer mode (modulator off)")
    for b in ("pfd", "cp", "vco", "div"):
        ap.add_argument(f"--{b}", choices=("ideal", "tr"), default="ideal")
    ap.add_argument("--icp", type=int, default=None, help="pump code (1 uA units)")
    ap.add_argument("--band", type=int, default=8)
    ap.add_argument("--kv", type=float, default=400e6, help="ideal oscillator's gain, Hz/V")
    ap.add_argument("--vinit", type=float, default=None, help="filter precharge (default VM)")
    ap.add_argument("--tstop", type=float, default=8e-6)
    ap.add_argument("--tstep", type=float, default=20e-12)
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        vdd = spicelib.vdd()
        nint, frac, en = split_word(a.word, fractional=not a.integer)
        cfg = dict(pfd=a.pfd, cp=a.cp, vco=a.vco, div=a.div, word=a.word, nint=nint, frac=frac,
                   en=en, band=a.band, vdd=vdd, f0=a.word * FREF, kv=a.kv, v0=vdd / 2,
                   vinit=vdd / 2 if a.vinit is None else a.vinit, tstop=a.tstop, tstep=a.tstep,
                   icp_code=a.icp or icp_code(a.word, a.kv))
        tag = "-".join(f"{k}{cfg[k][0]}" for k in ("pfd", "cp", "vco", "div"))
        rundir = Path(a.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop")) /
                      f"{spicelib.corner_name()}-{tag}-{a.word:g}")
        w, wall = run(cfg, rundir)
        for k, val in measure_lock(cfg, w, wall).items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
