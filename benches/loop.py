"""The loop bench: the settling run at a corner, the word step and the model's agreement."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
from cp_charge import LOCK  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402
import numpy as np  # noqa: E402
from corner import (LF_INNER, OSC_GAIN, BIAS_NODESET, bits, icp_code, probe_filter,  # noqa: E402
                    probe_pump, corner_bands, choose_band, ring_input, fit_points, osc_table,
                    divider_delay)

FREF = 100e6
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


def deck(cfg, vvp):
    """The loop deck's body (title line first) for one configuration."""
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
        L.append(f"xv2i VDD 0 EN VCTRL IB_V2I {band} ITUNE v2i")
        L.append(f"xring VDD 0 EN ITUNE IB_RING {band} VCO ring")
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


def top_lines(cfg):
    """The analog top (spice/poise_analog.sp) with its static codes and the word's sources;
    returns (lines, the word's nodes MSB first)."""
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    band = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L = [f"xtop VDD 0 EN REF {band} {icp} FORCE FSEL1 FSEL0 OE P3 P2 P1 P0 CLK_DIV CLK_OUT "
         "VHI VLO VCTRL poise_analog", "cload CLK_OUT 0 200f"]
    for name, b in bits("ICP", cfg["icp_code"], 6) + bits("BAND", cfg["band"], 4):
        L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
    L += ["vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}", "voe OE 0 {vdd}"]
    word = bits("f", cfg["frac"], 20) + bits("n", cfg["nint"], 4)
    for (n, b) in word:
        L.append(f"vw_{n} w_{n} 0 {'{vdd}' if b else 0}")
    L.append(f"vw_en w_en 0 {'{vdd}' if cfg['en'] else 0}")
    return L, [f"w_{n}" for n, _ in word] + ["w_en"]


def deck_top(cfg, vvp, L):
    """The whole transistor loop: the analog top (spice/poise_analog.sp) with the modulator's RTL."""
    top, word = top_lines(cfg)
    L += top
    ins = word + ["RST_N", "CLK_DIV"]
    L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
    L.append(f"acos [{' '.join(i + '_d' for i in ins)}] [p3_d p2_d p1_d p0_d] logic")
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    return tail(cfg, vvp, L, ["VCTRL", "xtop.vcp"] + [f"xtop.xlf.{n}" for n in LF_INNER], "xtop.vco")


def tail(cfg, vvp, L, ic_nodes, vco):
    """Bridge and co-simulation models, the filter's precharge, the analysis. The build is named
    from the run folder, where it lies, since ngspice lowercases a model's strings and a project
    path with capitals would not open."""
    cfg["vco_node"] = f"v({vco})"
    L += [".model to_d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20e-12 fall_delay=20e-12",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12",
          f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12']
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


# ---------------------------------------------------------------- settling run (bench loop)
# Detector, pump, filter, bias and v2i as transistors; the ring as its own tuning input (the
# reference diode and floor mirror of spice/ring.sp) with a d_osc fitted to the transistor ring's
# frequency against its tuning current at the corner; the divider in the co-simulated logic with
# the transistor divider's measured delay, beside the modulator's RTL.

SETTLE_WORD = 8.2          # F = 209715, far from 0 and 2^20
WORD_STEP = 0.01           # the in-band word step, relative
T_RELEASE = 5e-9           # RST_N released
PREROLL = 3                # division cycles at P = 15 after the release (mash111's Nint pipeline)
REF_LEAD = 1e-9            # the start's phase error: REF this much earlier than at lock
T_SETTLE = 1.5e-6
T_WINDOW = 2e-6
T_AFTER_STEP = 1.0e-6      # the step's response has settled within 0.7 us (fc 1.9 MHz)
FREQ_SPAN = 10             # division cycles a frequency point of the word step's response
MAX_STEP = 150e-12         # the detector's and pump's edges set the step, not the VCO
# reltol 3e-3 takes a quarter off the run's CPU and moves CLK_DIV edges by up to 5 ps against
# 1e-3 (0.3 us of the ff_cold deck, doc/design-notes.md). A 150 ps step with vntol 10 uV takes
# a tenth more off and moves CLK_DIV edges by 1 ps against 100 ps and 1 uV; 300 ps let shim
# reversals grow to 240 ps.
WIRES = [("UP", 4), ("UPB", 4), ("DN", 4), ("DNB", 4), ("VCP", 8), ("VCTRL", 8), ("ITUNE", 4),
         ("IB_V2I", 12), ("IB_UGB", 12), ("IB_RING", 12), ("IREF_CP", 12), ("VL", 12), ("VM", 12),
         ("VH", 12)]  # fF: 20, 40, 40, 20 and 60 um of wire
RELTOL = 3e-3
VNTOL = 10e-6
# A rejected time step leaves the co-simulation up to one step ahead, so an input event (a VCO
# edge into the behavioural divider) may land up to MAX_STEP late: one CLK_DIV edge moved by
# that much, once. The run allows such reversals up to MAX_STEP and prints their count and size.


def settle_deck(cfg, vvp, ring_lines, osc, ref_edges, save_probe=False):
    """The settling run's deck body (title first). ref_edges: REF's rising edges at the source."""
    vdd = cfg["vdd"]
    L = ["poise loop settling run", "* written by benches/loop.py", f".include {ROOT}/benches/drivers.sp",
         "vsup VDD 0 {vdd}", "ven EN 0 {vdd}"]
    pts = ["0 0"]
    for e in ref_edges:
        pts.append(f"{e - 25e-12:.6e} 0 {e + 25e-12:.6e} {vdd:g} {e + 3e-9:.6e} {vdd:g} {e + 3.05e-9:.6e} 0")
    L.append("vrefs REFS 0 pwl(" + " ".join(pts) + ")")
    L.append("xdref VDD 0 REFS REF clock_driver")
    L.append(f"vrst RST_N 0 pwl(0 0 {T_RELEASE:g} 0 {T_RELEASE + 50e-12:g} {{vdd}})")
    L.append("xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias")
    L.append("xpfd VDD 0 REF CLK_DIV UP UPB DN DNB pfd")
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    L.append(f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp")
    for name, b in bits("ICP", cfg["icp_code"], 6):
        L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
    L += ["vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}"]
    L.append("xlf VCP VCTRL 0 lf")
    band = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    L.append(f"xv2i VDD 0 EN VCTRL IB_V2I {band} ITUNE v2i")
    for name, b in bits("BAND", cfg["band"], 4):
        L.append(f"v{name} {name} 0 {'{vdd}' if b else 0}")
    # oscillator fitted against its tuning current
    L += ring_lines
    L += ["vsense ITUNE ITUNE_R 0", "xring VDD 0 ITUNE_R IB_RING ring_input",
          f"hosc OSC_CTL 0 vsense {OSC_GAIN:g}", "aosc OSC_CTL vco_d ring_osc",
          ".model ring_osc d_osc cntl_array=[" + " ".join(f"{c:.6g}" for c in osc[0]) + "] freq_array=["
          + " ".join(f"{x:.8g}" for x in osc[1]) + "] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12"]
    # word: the in-band step at t_step
    old = bits("f", cfg["frac"], 20) + bits("n", cfg["nint"], 4)
    new = bits("f", cfg["frac2"], 20) + bits("n", cfg["nint2"], 4)
    ts = cfg["t_step"]
    for (n, b), (_, b2) in zip(old, new):
        if b == b2:
            L.append(f"vw_{n} w_{n} 0 {'{vdd}' if b else 0}")
        else:
            a, z = (vdd if b else 0), (vdd if b2 else 0)
            L.append(f"vw_{n} w_{n} 0 pwl(0 {a:g} {ts:.6e} {a:g} {ts + 50e-12:.6e} {z:g})")
    L.append("vw_en w_en 0 {vdd}")
    ins = [f"w_{n}" for n, _ in old] + ["w_en", "RST_N", "CLK_DIV"]
    L.append(f"ain [{' '.join(ins)}] [{' '.join(i + '_d' for i in ins)}] to_d")
    L.append(f"acos [{' '.join(i + '_d' for i in ins)} vco_d] [p3_d p2_d p1_d p0_d div_d] logic")
    L.append("adiv [div_d] [CLK_DIVS] to_a")
    L.append("xddiv VDD 0 CLK_DIVS CLK_DIV clock_driver")
    L.append("cw CLK_DIV 0 30f")
    # the joining nets' wires, as spice/poise_analog.sp carries them (0.2 fF/um)
    L += [f"cw_{n} {n} 0 {c}f" for n, c in WIRES]
    L.append("aout [p3_d p2_d p1_d p0_d] [P3 P2 P1 P0] to_a")
    save = "v(clk_div) v(ref) v(vctrl) v(vcp) v(xlf.nz) v(osc_ctl) v(p3) v(p2) v(p1) v(p0)"
    if save_probe:
        L.append("aprobe [vco_d] [VCO_PROBE] to_a")
        save += " v(vco_probe)"
    L += [".model to_d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20e-12 fall_delay=20e-12",
          ".model to_a dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12",
          f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12']
    # operating point with the filter at the table's VCTRL: bias, servos and replica start settled
    L.append(".ic " + " ".join(f"v({n})={cfg['vinit']:.6g}" for n in
                               ["VCTRL", "VCP"] + [f"xlf.{n}" for n in LF_INNER]))
    L += [BIAS_NODESET, f".option method=trap reltol={RELTOL:g} vntol={VNTOL:g}", ".control",
          f"save {save}",
          f"tran {MAX_STEP:g} {cfg['tstop']:.6e} 0 {MAX_STEP:g}",
          "set filetype=binary", "write settle.raw", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_settle(cfg, rundir, delay_ps, ring_lines, osc, ref_edges, save_probe=False):
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    vvp = rundir / "loop_cosim.vvp"
    src = [ROOT / "benches" / "loop_cosim.sv", ROOT / "rtl" / "mash111.sv"]
    p = subprocess.run(["iverilog", "-g2012", f"-DDIV_DELAY_PS={int(round(delay_ps))}", "-o", str(vvp)]
                       + [str(x) for x in src], capture_output=True, text=True)
    if p.returncode != 0:
        raise SpiceError("iverilog failed: " + p.stderr.strip())
    body = settle_deck(cfg, vvp, ring_lines, osc, ref_edges, save_probe)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    t0 = time.time()
    _, log = spicelib.run(text, rundir, "settle", reversal_max=MAX_STEP,
                          progress=(f"loop: {rundir.name} run", cfg["tstop"]), first=True)
    wall = time.time() - t0
    w = spicelib.read_raw(rundir / "settle.raw")
    rev = spicelib.reversals(log)
    return w, wall, rev


def divider_cycles(t, clk_div, p_bits, level, hold=10e-12):
    """CLK_DIV rising edges and the modulus of the division cycle that each one starts: the P
    on the logic's outputs just before the edge (the behavioural divider loads it on the cycle's
    first VCO edge, a delay ahead of CLK_DIV, and P changes only after an edge)."""
    e = spicelib.crossings(t, clk_div, level)
    p = np.zeros(e.size, dtype=int)
    for k, v in enumerate(p_bits):
        p += (np.interp(e - hold, t, v) > level).astype(int) << (len(p_bits) - 1 - k)
    return e, p


def window_frequency(edges, moduli, t0, t1):
    """Mean VCO frequency over the whole division cycles inside [t0, t1]: VCO cycles over time."""
    k = np.nonzero((edges >= t0) & (edges <= t1))[0]
    if k.size < 3:
        raise SpiceError(f"only {k.size} divider edges between {t0:.3g} and {t1:.3g} s")
    cycles = np.maximum(moduli[k[0]:k[-1]], 4).sum()
    return cycles / (edges[k[-1]] - edges[k[0]])


def index_errors(t_div, t_ref):
    """Phase error of each division edge against the reference edge of the same index, s."""
    n = min(len(t_div), len(t_ref))
    if n < 2 or not (np.all(np.isfinite(t_div[:n])) and np.all(np.isfinite(t_ref[:n]))):
        raise ValueError("phase errors need two or more finite edge pairs")
    return np.asarray(t_div[:n]) - np.asarray(t_ref[:n])


def index_frequency(t_div, moduli, span):
    """Mean VCO frequency over each run of `span` division cycles (moduli[k] VCO cycles from
    divider edge k to k + 1), sliding one cycle at a time."""
    t_div, moduli = np.asarray(t_div), np.asarray(moduli, dtype=float)
    n = min(t_div.size - 1, moduli.size)
    if n < span or not np.all(np.isfinite(t_div[:n + 1])):
        raise ValueError(f"{n} division cycles cannot make a {span}-cycle window")
    c = np.concatenate([[0.0], np.cumsum(moduli[:n])])
    return (c[span:] - c[:-span]) / (t_div[span:n + 1] - t_div[:n + 1 - span])


def response_error_pct(y, y_model, y_base):
    """Largest difference between a measured and a modelled response, as a share of the
    modelled response's peak against its own base (the model without the step)."""
    y, y_model, y_base = (np.asarray(a, dtype=float) for a in (y, y_model, y_base))
    n = min(y.size, y_model.size, y_base.size)
    if n == 0 or not (np.all(np.isfinite(y[:n])) and np.all(np.isfinite(y_model[:n]))):
        raise ValueError("responses must be non-empty and finite")
    peak = np.max(np.abs(y_model[:n] - y_base[:n]))
    if not peak > 0:
        raise ValueError("the modelled response has no peak")
    return 100.0 * float(np.max(np.abs(y[:n] - y_model[:n])) / peak)


def model_agreement(rec, par):
    """The edge model (model/edge.py) run on the settling run's configuration and modulator
    sequence, against the transistor run: phase_step_err_pct over the settle, and
    freq_step_err_pct over the word step (frequency in windows of FREQ_SPAN cycles).

    rec: the run's edges from the loop's start: div (CLK_DIV), ref (REF, same count or more),
         moduli (the cycle each divider edge starts), k_step (the first division cycle of the
         new word, or None), v0 (the filter's voltage, or its C1, VCP and VCTRL, one period
         before the first REF edge).
    par: filter (LoopFilter), icp, mismatch, t_lat, f_table (VCTRL, Hz), curve (phase s, charge C;
         the pump's measured charge per cycle, the bleed in it, or None for the ideal pump),
         bleed (the pump's idle current drawn from VCP, A)."""
    from model import edge, spur
    div, ref, mod = (np.asarray(rec[k], dtype=float) for k in ("div", "ref", "moduli"))
    # The pump's measured charge per cycle against phase: the lock point is where it crosses zero
    # (the currents' ratio alone put it 0.2..0.3 ns early, since switching and the reset overlap
    # take part of each UP pulse's charge). The bleed is drawn all through the cycle, as in the
    # run: taken as part of each cycle's charge, it moved VCTRL's mean over the cycle by tens of
    # mV and the model settled from another state (37 % against 9 % at tt).
    bleed = par.get("bleed", 0.0)
    table = None
    lock = 0.0
    if par.get("curve") is not None:
        dt, q, _ = spur.curve_table(*par["curve"])
        table = (dt, q + bleed / FREF)
        lock = float(np.interp(0.0, q, dt))
    loop_m = edge.EdgeLoop(filt=par["filter"], icp=par["icp"], mismatch=par["mismatch"],
                           t_lat=par["t_lat"], f_table=par["f_table"], cp_table=table,
                           i_leak=bleed)
    # the model's divider edge n ends the cycle of P[n]; the run's moduli[k] starts at edge k
    P = np.concatenate([[mod[0]], mod[:-1]])
    n_ref = min(ref.size, div.size) - 2
    offset = (ref[:n_ref] - ref[0]) - np.arange(n_ref) / FREF
    kw = dict(ref_offset=offset, v_init=rec["v0"])
    # phase0 places the first edge at a constant frequency; the bleed's droop over the first
    # cycle moves it, so one correction puts the model's first edge on the run's
    phase0 = div[0] - ref[0]
    run = edge.simulate(loop_m, P, n_ref, phase0=phase0, **kw)
    phase0 -= (run.t_div[0] - run.t_ref[0]) - (div[0] - ref[0])
    run = edge.simulate(loop_m, P, n_ref, phase0=phase0, **kw)
    # the base run starts at the model's own lock point, where UP returns the bleed's charge
    base = edge.simulate(loop_m, P, n_ref, phase0=lock, **kw)
    n_settle = rec["n_settle"]
    e_run = index_errors(div - ref[0], ref - ref[0])[:n_settle]
    e_mod = index_errors(run.t_div - run.t_ref[0], run.t_ref - run.t_ref[0])[:n_settle]
    e_base = index_errors(base.t_div - base.t_ref[0], base.t_ref - base.t_ref[0])[:n_settle]
    out = {"phase_step_err_pct": response_error_pct(e_run, e_mod, e_base), "model_lock_ns": lock * 1e9}
    k = rec.get("k_step")
    if k is not None:
        f_run = index_frequency(div, mod, FREQ_SPAN)
        f_mod = index_frequency(run.t_div, mod[:run.t_div.size - 1], FREQ_SPAN)
        lo = k - FREQ_SPAN
        f_before = np.mean(f_mod[lo - 50:lo])
        f_after = rec["f_new"]
        y_run = (f_run[lo:] - f_before) / (f_after - f_before)
        y_mod = (f_mod[lo:] - f_before) / (f_after - f_before)
        out["freq_step_err_pct"] = response_error_pct(y_run, y_mod, np.zeros_like(y_mod))
    return out


def settle_setup(rundir, word=SETTLE_WORD, word_step=True):
    """The settling run's set-up at the corner: band, pump code, the ring's fit and input, and the
    divider's delay (its latency does not depend on the band, so it runs beside the band search)."""
    v = spicelib.vdd()
    rundir = Path(rundir)
    nint, frac, _ = split_word(word)
    target = word * FREF
    (table, pts), delay = spicelib.pool_map(lambda task: task(), [
        corner_bands,
        lambda: divider_delay(target, nint, rundir / "delay")])
    b, _, kv = choose_band(table, pts, target)
    vfit, ffit, ifit = fit_points(b, v, table[b], rundir / "fit")
    vinit = float(np.interp(target, ffit, vfit))
    kv = float(np.interp(vinit, 0.5 * (vfit[1:] + vfit[:-1]), np.diff(ffit) / np.diff(vfit)))
    word2 = word * (1 + WORD_STEP) if word_step else word
    nint2, frac2, _ = split_word(word2)
    # The DC formula's code, not the logic's trim: at the trim's higher code (30 against 22 at
    # ss_hot) the edge model, which takes the oscillator as static, disagreed by 21.5 % on the
    # phase step (design notes, the lock in two runs).
    cfg = dict(vdd=v, band=b, icp_code=icp_code(word, kv), nint=nint, frac=frac, nint2=nint2,
               frac2=frac2, vinit=vinit, t_step=1.0)
    return dict(cfg=cfg, osc=osc_table(ifit, ffit), ring_lines=ring_input(spicelib.cells(), b),
                delay=delay, vfit=vfit, ffit=ffit, kv=kv, word=word, word2=word2)


def place_ref(st, rundir, n_ref, lead=REF_LEAD):
    """A short run to the first CLK_DIV edge after the release, which places REF: its edges lead
    the pre-roll's P = 15 cycles by the bleed's lock point, so that UP returns the bleed's charge,
    then run every 10 ns from `lead` further ahead (a clean phase step). Returns the REF edges,
    the loop's start, the driver chain behind the co-simulation's delay and that delay."""
    cfg, osc, delay, v = dict(st["cfg"]), st["osc"], st["delay"], st["cfg"]["vdd"]
    d0 = delay - 40e-12
    cfg["tstop"] = T_RELEASE + 2 * delay + 2e-9
    w, _, _ = run_settle(cfg, Path(rundir) / "place", d0 * 1e12, st["ring_lines"], osc, [],
                         save_probe=True)
    t = w["time"]
    e1 = spicelib.crossings(t, w["v(clk_div)"], v / 2)
    ev = spicelib.crossings(t, w["v(vco_probe)"], v / 2)
    if not e1.size:
        raise SpiceError("placement run: no CLK_DIV edge after the release")
    start = ev[ev < e1[0] - d0]
    chain = e1[0] - start[-1] - d0
    d_cosim = delay - chain
    f_op = float(np.interp(w["v(osc_ctl)"][0], osc[0], osc[1]))
    t1 = e1[0] + (d_cosim - d0)
    edges = [t1 + 15 * k / f_op for k in range(PREROLL + 1)]
    t_loop = edges[-1]
    ref = [e - LOCK - (chain - 15e-12) for e in edges[:-1]] + \
          [t_loop - LOCK - lead - (chain - 15e-12) + k / FREF for k in range(n_ref)]
    return dict(ref=ref, t_loop=t_loop, chain=chain, d_cosim=d_cosim, f_op=f_op)


def bench_loop(rundir, plot=None, word=SETTLE_WORD, word_step=True):
    """loop: the settling run at the corner (see the section's head), and the word step."""
    rundir = Path(rundir)
    out = {}
    t_wall = time.time()
    target = word * FREF
    st = settle_setup(rundir, word, word_step)
    cfg, osc, ring_lines, delay = st["cfg"], st["osc"], st["ring_lines"], st["delay"]
    v, b, kv, vinit, word2 = cfg["vdd"], cfg["band"], st["kv"], cfg["vinit"], st["word2"]
    vfit, ffit = st["vfit"], st["ffit"]
    out.update(lock_band=b, lock_icp_code=cfg["icp_code"], vinit_v=vinit, kvco_mhz_per_v=kv / 1e6,
               divider_delay_ps=delay * 1e12)
    spicelib.say(f"loop: set-up done: band {b}, ICP {cfg['icp_code']}, VCTRL {vinit:.4f} V, "
                 f"Kvco {kv / 1e6:.0f} MHz/V, divider delay {delay * 1e12:.0f} ps")

    # the pump's charge curve for the model, beside the placement and settling runs
    import cp_charge
    from concurrent.futures import ThreadPoolExecutor
    side = ThreadPoolExecutor(max_workers=1)
    curve_job = side.submit(cp_charge.charge_curve, rundir / "charge", code=cfg["icp_code"],
                            phases=cp_charge.model_phases())

    n_ref = int((T_SETTLE + T_WINDOW + (T_AFTER_STEP if word_step else 0)) * FREF) + 2
    pl = place_ref(st, rundir, n_ref)
    ref, t_loop, chain, d_cosim = pl["ref"], pl["t_loop"], pl["chain"], pl["d_cosim"]
    w0, w1 = t_loop + T_SETTLE, t_loop + T_SETTLE + T_WINDOW
    cfg["t_step"] = w1 + 5e-9 if word_step else 1.0
    cfg["tstop"] = (cfg["t_step"] + T_AFTER_STEP) if word_step else w1 + 5e-9
    out.update(divider_chain_ps=chain * 1e12, cosim_delay_ps=d_cosim * 1e12, f_op_mhz=pl["f_op"] / 1e6)
    spicelib.say(f"loop: REF placed; the settling run goes to {cfg['tstop'] * 1e6:.2f} us")

    w, wall, rev = run_settle(cfg, rundir / "settle", d_cosim * 1e12, ring_lines, osc, ref)
    t = w["time"]
    edges, moduli = divider_cycles(t, w["v(clk_div)"], [w[f"v(p{k})"] for k in (3, 2, 1, 0)], v / 2)
    refs = spicelib.crossings(t, w["v(ref)"], v / 2)
    f_lock = window_frequency(edges, moduli, w0, w1)
    out["lock_err_ppm"] = abs(f_lock / target - 1) * 1e6
    out["lock_err_signed_ppm"] = (f_lock / target - 1) * 1e6
    out["lock_freq_mhz"] = f_lock / 1e6
    k0 = int(np.argmin(abs(edges - t_loop)))
    r0 = int(np.argmin(abs(refs - edges[k0])))
    out["start_phase_err_ps"] = (edges[k0] - refs[r0]) * 1e12
    if word_step:
        f2 = window_frequency(edges, moduli, cfg["tstop"] - 1e-6, cfg["tstop"])
        out["step_freq_mhz"] = f2 / 1e6
        out["step_err_ppm"] = (f2 / (word2 * FREF) - 1) * 1e6

    spicelib.say(f"loop: settling run done: {out['lock_err_ppm']:.2f} ppm; the model follows")

    # the model on the same configuration and modulator sequence
    from model.linear import LoopFilter
    flt = probe_filter(rundir)
    iup, idn, ibleed = probe_pump(rundir, vinit, cfg["icp_code"], bleed=True)
    par = dict(filter=LoopFilter(flt["r1"], flt["c1"], flt["c2"], flt["r3"], flt["c3"]),
               icp=0.5 * (iup + idn), mismatch=(iup - idn) / (0.5 * (iup + idn)), t_lat=delay,
               f_table=(vfit, ffit), curve=curve_job.result(), bleed=ibleed)
    side.shutdown()
    # the model's start is one period before the first REF edge: the filter's state there
    t_start = refs[r0] - 1 / FREF
    v_start = tuple(float(np.interp(t_start, t, w[n])) for n in ("v(xlf.nz)", "v(vcp)", "v(vctrl)"))
    rec = dict(div=edges[k0:], ref=refs[r0:], moduli=moduli[k0:], v0=v_start,
               n_settle=int(T_SETTLE * FREF), f_new=word2 * FREF,
               k_step=int(np.searchsorted(edges, cfg["t_step"])) - k0 if word_step else None)
    out.update(model_agreement(rec, par))
    out.update(pump_ua=par["icp"] * 1e6, pump_mismatch_pct=100 * par["mismatch"],
               pump_bleed_ua=ibleed * 1e6)
    out.update(sim_time_us=cfg["tstop"] * 1e6, sim_points=len(t), ms_per_point=1e3 * wall / len(t),
               cosim_reversals=len(rev), cosim_reversal_max_ps=max(rev, default=0.0) * 1e12,
               cosim_reversals_over_20ps=sum(r > 20e-12 for r in rev),
               bench_wall_min=(time.time() - t_wall) / 60)
    if plot:
        plot_settle(w, edges, moduli, target, t_loop, (w0, w1), cfg, plot,
                    step=(cfg["t_step"], word2 * FREF) if word_step else None)
    return out


def plot_settle(w, edges, moduli, target, t_loop, window, cfg, path, step=None):
    """VCTRL and the frequency in 16-cycle means against the word in force; step: (time, new target)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    span = 16   # division cycles a point: the modulator's ripple averaged
    k = np.arange(0, edges.size - span, span // 2)
    f = np.array([np.maximum(moduli[i:i + span], 4).sum() / (edges[i + span] - edges[i]) for i in k])
    tm = 0.5 * (edges[k] + edges[k + span])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot((t - t_loop) * 1e6, w["v(vctrl)"], lw=0.7)
    ax[0].set_ylabel("VCTRL (V)")
    word = np.full(tm.size, target)
    if step is not None:
        word[tm > step[0]] = step[1]
    ax[1].plot((tm - t_loop) * 1e6, (f / word - 1) * 1e6, lw=0.8)
    for x in window:
        ax[1].axvline((x - t_loop) * 1e6, color="k", lw=0.6, ls="--")
    ax[1].set_ylim(-2000, 2000)
    ax[1].set_ylabel("f / (N Fref) - 1 (ppm)")
    ax[1].set_xlabel("time from the loop's start (us); word +1 % at the second line")
    ax[0].set_title(f"settling run, {spicelib.corner_name()}, N = {target / FREF:g} "
                    f"(band {cfg['band']}, ICP {cfg['icp_code']}), REF 1 ns early", fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", choices=("loop",), default=None,
                    help="run a whole bench of the specification (else one configured loop run)")
    ap.add_argument("--plot", default=None, help="with --bench loop: the lock transient's PNG")
    ap.add_argument("--no-step", action="store_true",
                    help="with --bench loop: end after the lock window, without the word step")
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
            figs = bench_loop(rundir, a.plot, word_step=not a.no_step)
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
            table, pts = corner_bands()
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
