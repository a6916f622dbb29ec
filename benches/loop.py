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
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402

FREF = 100e6
R1 = 11.0e3          # the filter's R1 (spice/lf.sp), for the pump code
FC_TARGET = 1.9e6    # the architecture's trim target
# each cap_cmim of the filter holds its charge on an inner node behind its series resistance
LF_INNER = ["nz", "xc1.1", "xc2.1", "xc3.1"]
# The co-simulation's inputs may land up to this late after a rejected time step (the Icarus
# shim's "time reversal"): far inside P's 1.75 ns set-up window, and small against a VCO period.
REVERSAL_MAX = 20e-12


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


def compile_cosim(rundir, wrapper):
    """Icarus build of the logic for d_cosim, in the run folder: the modulator's own wrapper
    (rtl/mash_cosim.sv) with the transistor divider, benches/loop_cosim.sv with the ideal one."""
    vvp = Path(rundir) / (Path(wrapper).stem + ".vvp")
    src = [ROOT / wrapper, ROOT / "rtl" / "mash111.sv"]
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
    if len(tr) == 4:
        return deck_top(cfg, vvp, L)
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
        L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
        L.append(f"acos [{' '.join(i + '_d' for i in ins)}] [p3_d p2_d p1_d p0_d] logic")
    else:
        L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
        L.append(f"acos [{' '.join(i + '_d' for i in ins)} vco_d] [p3_d p2_d p1_d p0_d div_d] logic")
        L.append("adiv [div_d] [CLK_DIV] to_a")
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    # the bridges' and the co-simulation's delays: about 20 ps (known-here: defaults are 1 ns)
    return tail(cfg, vvp, L, ["VCTRL", "VCP"] + [f"xlf.{n}" for n in LF_INNER], "vco")


def deck_top(cfg, vvp, L):
    """The whole transistor loop: the analog top (spice/poise_analog.sp) with the modulator's RTL."""
    nint, frac, en = cfg["nint"], cfg["frac"], cfg["en"]
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    band = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L.append(f"xtop VDD 0 EN REF {band} {icp} FORCE FSEL1 FSEL0 OE P3 P2 P1 P0 CLK_DIV CLK_OUT "
             "VHI VLO VCTRL poise_analog")
    L.append("cload CLK_OUT 0 200f")
    for name, b in bits("ICP", cfg["icp_code"], 6) + bits("BAND", cfg["band"], 4):
        L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
    L += ["vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}", "voe OE 0 {vdd}"]
    word = bits("f", frac, 20) + bits("n", nint, 4)
    for (n, b) in word:
        L.append(f"vw_{n} w_{n} 0 {'{vdd}' if b else 0}")
    L.append(f"vw_en w_en 0 {'{vdd}' if en else 0}")
    ins = [f"w_{n}" for n, _ in word] + ["w_en", "RST_N", "CLK_DIV"]
    L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
    L.append(f"acos [{' '.join(i + '_d' for i in ins)}] [p3_d p2_d p1_d p0_d] logic")
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    return tail(cfg, vvp, L, ["VCTRL", "xtop.vcp"] + [f"xtop.xlf.{n}" for n in LF_INNER], "xtop.vco")


def tail(cfg, vvp, L, ic_nodes, vco):
    """Bridge and co-simulation models, the filter's precharge, the analysis."""
    cfg["vco_node"] = f"v({vco})"
    L += [".model to_d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20e-12 fall_delay=20e-12",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12",
          f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12']
    # the filter starts precharged (the sequencer forces VM before it closes the loop)
    L.append(".ic " + " ".join(f"v({n})={cfg['vinit']:g}" for n in ic_nodes))
    L += [".option method=trap",
          ".control",
          f"save v({vco}) v(vctrl) v(clk_div) i(vsup)",
          f"tran {cfg['tstep']:g} {cfg['tstop']:g} 0 {cfg['tstep']:g} uic",
          "set filetype=binary",
          "write loop.raw",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(cfg, rundir):
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    wrapper = "rtl/mash_cosim.sv" if cfg["div"] == "tr" else "benches/loop_cosim.sv"
    vvp = compile_cosim(rundir, wrapper)
    body = deck(cfg, vvp)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    t0 = time.time()
    _, log = spicelib.run(text, rundir, "loop", reversal_max=REVERSAL_MAX)
    wall = time.time() - t0
    w = spicelib.read_raw(rundir / "loop.raw")
    rev = spicelib.reversals(log)
    w["cosim_reversals"] = len(rev)
    w["cosim_reversal_max_ps"] = max(rev, default=0.0) * 1e12
    return w, wall


def measure_lock(cfg, w, wall):
    t = w["time"]
    tstop = cfg["tstop"]
    target = cfg["word"] * FREF
    f = spicelib.mean_frequency(t, w[cfg["vco_node"].lower()], cfg["vdd"] / 2, tstop - 2e-6, tstop)
    out = {"lock_err_ppm": abs(f / target - 1) * 1e6,
           "lock_freq_mhz": f / 1e6,
           "sim_time_us": tstop * 1e6,
           "sim_points": len(t),
           "ms_per_point": 1e3 * wall / len(t),
           "cosim_reversals": w["cosim_reversals"],
           "cosim_reversal_max_ps": w["cosim_reversal_max_ps"]}
    return out


def probe_filter(rundir):
    """The filter's R1, C1, C2, R3, C3 at the corner, from DC and AC probes of spice/lf.sp's devices."""
    body = """lf probe
vr1 a 0 1
xr1 a 0 0 rppd w=1u l=42.6u b=0
vr3 b 0 1
xr3 b 0 0 rppd w=0.5u l=165u b=0
vc1 c 0 dc 0 ac 1
xc1 c 0 cap_cmim w=81.6u l=81.6u m=4
vc2 d 0 dc 0 ac 1
xc2 d 0 cap_cmim w=25.8u l=25.8u
vc3 e 0 dc 0 ac 1
xc3 e 0 cap_cmim w=9.1u l=9.1u
.control
op
let r1 = -1/vr1#branch
let r3 = -1/vr3#branch
print r1 r3
ac lin 1 1e6 1e6
let c1 = -imag(vc1#branch)/(2*pi*1e6)
let c2 = -imag(vc2#branch)/(2*pi*1e6)
let c3 = -imag(vc3#branch)/(2*pi*1e6)
print c1 c2 c3
.endc
.end
"""
    text = "lf probe\n" + spicelib.header() + body.split("\n", 1)[1]
    figs, _ = spicelib.run(text, Path(rundir) / "lf_probe", "lf_probe")
    return {k: abs(figs[k]) for k in ("r1", "c1", "c2", "r3", "c3")}


def probe_pump(rundir, vcp, code=32):
    """The transistor pump's UP and DN currents (A) at one code, VCP held at vcp, fed by the bias
    block: a transient from power-up (no operating point), 3 us to settle, then 1 us with UP on
    and 1 us with DN on; each current is the mean over the last half of its window against idle."""
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    lines = ["cp probe", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
             "xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias",
             f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp",
             f"vcp VCP 0 {vcp:g}", "vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 0",
             "vup UP 0 pwl(0 0 3u 0 3.01u {vdd} 4u {vdd} 4.01u 0)",
             "vupb UPB 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 4u 0 4.01u {vdd})",
             "vdn DN 0 pwl(0 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0)",
             "vdnb DNB 0 pwl(0 {vdd} 4u {vdd} 4.01u 0 5u 0 5.01u {vdd})"]
    lines += [f"v{n} {n} 0 {'{vdd}' if b else 0}" for n, b in bits("ICP", code, 6)]
    lines += [".option method=trap", ".control", "tran 1n 5u 0 5n uic",
              "meas tran i_idle avg i(vcp) from=2.5u to=3u",
              "meas tran i_up avg i(vcp) from=3.5u to=4u",
              "meas tran i_dn avg i(vcp) from=4.5u to=5u",
              ".endc", ".end"]
    body = "\n".join(lines) + "\n"
    text = "cp probe\n" + spicelib.header() + spicelib.cells(body) + body.split("\n", 1)[1]
    figs, _ = spicelib.run(text, Path(rundir) / "cp_probe", "cp_probe")
    # ngspice's i(vcp) runs from the circuit into the source's + terminal: up while UP sources
    return figs["i_up"] - figs["i_idle"], -(figs["i_dn"] - figs["i_idle"])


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


def choose_band(table, pts, f_target):
    """The band whose VL..VH holds the target with 3 % guard, nearest its VM; and VCTRL, local Kvco."""
    import numpy as np
    best = None
    for b, f in table.items():
        lo, mid, hi = (x * 1e6 for x in f)
        if lo * 1.03 <= f_target <= hi / 1.03:
            score = abs(math.log(f_target / mid))
            if best is None or score < best[0]:
                best = (score, b)
    if best is None:
        raise SpiceError(f"no band holds {f_target / 1e6:.1f} MHz with 3 % guard")
    b = best[1]
    f = np.array(table[b]) * 1e6
    vc = float(np.interp(f_target, f, pts))
    k = 0 if vc < pts[1] else 1
    kv = (f[k + 1] - f[k]) / (pts[k + 1] - pts[k])
    return b, vc, kv


def plot_lock(w, cfg, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    t = w["time"]
    e = spicelib.crossings(t, w[cfg["vco_node"].lower()], cfg["vdd"] / 2)
    # frequency as the mean over 100 ns windows, from the VCO's rising edges
    win = 100e-9
    centres = np.arange(e[0] + win / 2, e[-1] - win / 2, win / 2)
    f = [((np.sum((e >= c - win / 2) & (e < c + win / 2)) - 1) /
          (e[(e < c + win / 2)][-1] - e[(e >= c - win / 2)][0])) for c in centres]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(t * 1e6, w["v(vctrl)"], lw=0.7)
    ax[0].set_ylabel("VCTRL (V)")
    ax[1].plot(centres * 1e6, (np.array(f) / (cfg["word"] * FREF) - 1) * 1e6, lw=0.8)
    ax[1].set_ylim(-3000, 3000)
    ax[1].set_ylabel("f / (N Fref) - 1 (ppm)")
    ax[1].set_xlabel("time (us)")
    ax[0].set_title(f"transistor loop, {spicelib.corner_name()}, N = {cfg['word']:g} "
                    f"(band {cfg['band']}, ICP {cfg['icp_code']})", fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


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


# The lock figure is the mean over the last 2 us after the loop has settled from VM: the run must
# be at least this long to print it (the edge model settles a 3 % start within about 1 us).
LOCK_RUN_MIN = 3e-6


def bench_loop(rundir, plot=None, lock_run=LOCK_RUN_MIN, word=8.2, power_word=10.0, power_run=0.6e-6):
    """loop: the corner's whole transistor loop, fractional lock from the band's VM, then power.

    The word 8.2 (F = 209715, far from 0 and 2^20) is a fractional channel near a band's VM at
    tt. lock_run below LOCK_RUN_MIN runs the acquisition only and prints no lock_err_ppm (the
    row's figure needs the last 2 us of a settled loop); the loop's cost is printed either way.
    """
    import numpy as np
    v = spicelib.vdd()
    table, pts = band_table(rundir)
    out = {}
    # power: integer channel at 1000 MHz, filter precharged to its VCTRL, the last half averaged
    b, vc, kv = choose_band(table, pts, power_word * FREF)
    nint, frac, en = split_word(power_word, fractional=False)
    pcfg = dict(pfd="tr", cp="tr", vco="tr", div="tr", word=power_word, nint=nint, frac=frac, en=en,
                band=b, vdd=v, vinit=vc, tstop=power_run, tstep=20e-12, icp_code=icp_code(power_word, kv))
    w, wall = run(pcfg, Path(rundir) / "power")
    t = w["time"]
    t0 = 0.5 * power_run
    m = t >= t0
    p = -np.trapezoid(w["i(vsup)"][m], t[m]) / (t[m][-1] - t[m][0]) * v
    out["power_mw"] = p * 1e3
    out["power_freq_mhz"] = spicelib.mean_frequency(t, w[pcfg["vco_node"].lower()], v / 2, t0, power_run) / 1e6
    out["power_band"] = b
    points, cpu = len(t), wall
    del w
    # lock: fractional channel, started from the band's VM with band and ICP from the table
    b, vc, kv = choose_band(table, pts, word * FREF)
    nint, frac, en = split_word(word)
    cfg = dict(pcfg, word=word, nint=nint, frac=frac, en=en, band=b, vinit=0.5 * v, tstop=lock_run,
               icp_code=icp_code(word, kv))
    w, wall = run(cfg, Path(rundir) / "lock")
    t = w["time"]
    if lock_run >= LOCK_RUN_MIN:
        out.update({k: val for k, val in measure_lock(cfg, w, wall).items()
                    if k in ("lock_err_ppm", "lock_freq_mhz")})
    # the acquisition seen in any run: frequency over the last 100 ns against the word
    f_end = spicelib.mean_frequency(t, w[cfg["vco_node"].lower()], v / 2, lock_run - 100e-9, lock_run)
    out["acq_err_last100ns_pct"] = 100 * (f_end / (word * FREF) - 1)
    out["acq_start_err_pct"] = 100 * (np.interp(0.5 * v, pts, np.array(table[b]) * 1e6) / (word * FREF) - 1)
    out.update({"lock_band": b, "lock_icp_code": cfg["icp_code"],
                "cosim_reversals": w["cosim_reversals"], "cosim_reversal_max_ps": w["cosim_reversal_max_ps"]})
    if plot:
        plot_lock(w, cfg, plot)
    points, cpu = points + len(t), cpu + wall
    out["sim_time_us"] = (lock_run + power_run) * 1e6
    out["sim_points"] = points
    out["ms_per_point"] = 1e3 * cpu / points
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=("blocks", "loop"), default=None,
                    help="run a whole bench of the specification (else one configured loop run)")
    ap.add_argument("--plot", default=None, help="with --bench loop: the lock transient's PNG")
    ap.add_argument("--lock-us", type=float, default=LOCK_RUN_MIN * 1e6,
                    help="with --bench loop: transistor time of the lock run, us (the lock figure needs 3)")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--word", type=float, default=8.7)
    ap.add_argument("--integer", action="store_true", help="integer mode (modulator off)")
    for b in ("pfd", "cp", "vco", "div"):
        ap.add_argument(f"--{b}", choices=("ideal", "tr"), default="ideal")
    ap.add_argument("--icp", type=int, default=None, help="pump code (1 uA units)")
    ap.add_argument("--band", type=int, default=None,
                    help="band (default: with the transistor oscillator, chosen from its measured table)")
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
        if a.bench:
            rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / a.bench / spicelib.corner_name())
            figs = (bench_blocks(rundir) if a.bench == "blocks"
                    else bench_loop(rundir, a.plot, lock_run=a.lock_us * 1e-6))
            for k, val in figs.items():
                print(f"{k} = {val:.6g}")
            return 0
        nint, frac, en = split_word(a.word, fractional=not a.integer)
        cfg = dict(pfd=a.pfd, cp=a.cp, vco=a.vco, div=a.div, word=a.word, nint=nint, frac=frac,
                   en=en, band=a.band or 0, vdd=vdd, f0=a.word * FREF, kv=a.kv, v0=vdd / 2,
                   vinit=vdd / 2 if a.vinit is None else a.vinit, tstop=a.tstop, tstep=a.tstep,
                   icp_code=a.icp or icp_code(a.word, a.kv))
        tag = "-".join(f"{k}{cfg[k][0]}" for k in ("pfd", "cp", "vco", "div"))
        rundir = Path(a.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop")) /
                      f"{spicelib.corner_name()}-{tag}-{a.word:g}")
        if a.vco == "tr" and a.band is None:
            table, pts = band_table(rundir / "bands")
            cfg["band"], vc, kv = choose_band(table, pts, a.word * FREF)
            cfg["icp_code"] = a.icp or icp_code(a.word, kv)
            print(f"band = {cfg['band']}\nicp_code = {cfg['icp_code']}\nkvco_mhz_per_v = {kv / 1e6:.4g}")
        w, wall = run(cfg, rundir)
        for k, val in measure_lock(cfg, w, wall).items():
            print(f"{k} = {val:.6g}")
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
