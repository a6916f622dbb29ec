"""noise: phase noise by source and the jitter rows, from transistor sensitivities and .noise.

ngspice's devices are silent in a transient, so every figure here is an estimate: the ring's
impulse sensitivity from small charge kicks in one transient, the device noise from .noise at
frozen bias points of the cycle, the v2i, pump and filter noise from .noise at their operating
points, and the modulator's noise from its sequence, all shaped by the linear loop.

By hand:  .venv/bin/python benches/noise.py --corner tt [--plot doc/plots/phase_noise_tt.png]
"""
import argparse
import math
import os
import re
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402
from model import linear, noise  # noqa: E402

FREF = 100e6
FRAC_WORD = 7.05           # 705 MHz: the worst fractional channel near 700 MHz
INT_WORD = 7.0
KICKS = 20                 # charge kicks on N1, one at each phase point of the period
KICK_SPACING = 4           # cycles between kicks: the phase shift has settled at the next edge
KICK_LEAD = 4              # cycles before the first kick
KICK_FRACTION = 0.02       # kick charge against C_node x vdd (estimated 20 fF)
KICK_WIDTH = 10e-12
STEPS = 100                # time steps a cycle; both copies share them, so their errors cancel
INSTANTS = 24              # frozen bias points over the period for .noise (a multiple of 3)
NOISE_SWEEP = "dec 5 1e3 1e9"
T_RESET = 0.21e-9          # the detector's reset delay at tt (pfd bench)
BIAS_NODESET = "v({p}.x)=0.6 v({p}.vbn)=0.25 v({p}.vbp)=0.71 v({p}.g)=0.71 v({p}.vpc)=0.62"
FLICKER = re.compile(r"flicker|1overf|1/f", re.I)


def _text(body):
    """Title, the corner's header, the cells the body uses, then the body."""
    lines = body.splitlines()
    return lines[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + "\n".join(lines[1:]) + "\n"


def _band_lines(band, vdd):
    return [f"vb{k} B{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4)]


def read_raw_plots(path):
    """Every plot of an ngspice binary raw file (real data): a list of {name: array}.

    Names may hold spaces (the noise summary's generators), so the variable lines are split on tabs."""
    data = Path(path).read_bytes()
    plots, pos = [], 0
    while pos < len(data):
        start = data.find(b"Binary:\n", pos)
        if start < 0:
            break
        head = data[pos:start].decode("latin-1").splitlines()
        nvar = npts = None
        names, flags = [], ""
        for i, line in enumerate(head):
            if line.startswith("Flags:"):
                flags = line.lower()
            elif line.startswith("No. Variables:"):
                nvar = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for v in head[i + 1:i + 1 + nvar]:
                    names.append(v.strip().split("\t")[1] if "\t" in v.strip() else v.split()[1])
        if nvar is None or npts is None or len(names) != nvar:
            raise SpiceError(f"{path}: garbled raw header")
        if "complex" in flags:
            raise SpiceError(f"{path}: complex data, real was expected")
        end = start + 8 + 8 * nvar * npts
        arr = np.frombuffer(data[start + 8:end], dtype="<f8")
        if arr.size != nvar * npts:
            raise SpiceError(f"{path}: {arr.size} values where {nvar} x {npts} were announced")
        arr = arr.reshape(npts, nvar)
        plot = {}
        for k, n in enumerate(names):
            key, dup = n, 1
            while key in plot:
                dup += 1
                key = f"{n}#{dup}"
            plot[key] = arr[:, k].copy()
        plots.append(plot)
        pos = end
    if not plots:
        raise SpiceError(f"{path}: no plot")
    return plots


# ---------------------------------------------------------------- ring: impulse sensitivity

def _oscillator(tag, vctrl_node):
    """Bias, v2i and ring of one copy (tag), loaded as in the oscillator bench."""
    return [f"xb{tag} VDD 0 EN IBV{tag} IBU{tag} IBR{tag} IREF{tag} VL{tag} VM{tag} VH{tag} bias",
            f"xv{tag} VDD 0 EN {vctrl_node} IBV{tag} B3 B2 B1 B0 IT{tag} v2i",
            f"xr{tag} VDD 0 EN IT{tag} IBR{tag} B3 B2 B1 B0 VCO{tag} ring",
            f"cl{tag} VCO{tag} 0 20f"]


def kick_plan(f_est, kicks=KICKS, spacing=KICK_SPACING, lead=KICK_LEAD):
    """Kick times (s): one every spacing cycles, each a further 1/kicks of a period along."""
    period = 1.0 / f_est
    return np.array([(lead + k * spacing + k / kicks) * period for k in range(kicks)])


def isf_deck(band, vctrl, vdd, f_est, charge):
    """Two copies of the oscillator in one transient, so that they share every time step: the
    reference runs free, the other takes the charge kicks on its node N1."""
    period = 1.0 / f_est
    times = kick_plan(f_est)
    peak = 2 * charge / KICK_WIDTH
    pwl = ["0 0"]
    for t in times:
        pwl.append(f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {peak:.6e} {t + KICK_WIDTH / 2:.6e} 0")
    tstop = times[-1] + (KICK_SPACING + 1) * period
    tmax = period / STEPS
    L = ["noise isf", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}", f"vc VCTRL 0 {vctrl:.6g}"]
    L += _band_lines(band, vdd) + _oscillator("r", "VCTRL") + _oscillator("k", "VCTRL")
    L += ["ikick 0 xrk.n1 pwl(" + " ".join(pwl) + ")",
          ".ic v(xrr.n1)=0 v(xrk.n1)=0",
          ".nodeset " + BIAS_NODESET.format(p="xbr") + " " + BIAS_NODESET.format(p="xbk"),
          ".option method=trap reltol=1e-4",
          ".control",
          "save v(xrr.n1) v(xrr.n2) v(xrr.n3) v(xrk.n1) v(vcor) v(vcok)",
          f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
          "set filetype=binary", "write isf.raw", ".endc", ".end"]
    return "\n".join(L) + "\n", times


def measure_isf(rundir, band, vctrl, f_est):
    """The ring's ISF at N1 (rad of VCO phase per coulomb) at the kicks' phases, and the reference
    ring's waveform over one period at the frozen instants."""
    vdd = spicelib.vdd()
    charge = KICK_FRACTION * 20e-15 * vdd
    body, times = isf_deck(band, vctrl, vdd, f_est, charge)
    rundir = Path(rundir)
    t0 = time.time()
    spicelib.run(_text(body), rundir, "isf")
    wall = time.time() - t0
    w = spicelib.read_raw(rundir / "isf.raw")
    t = w["time"]
    level = vdd / 2
    er = spicelib.crossings(t, w["v(vcor)"], level)
    ek = spicelib.crossings(t, w["v(vcok)"], level)
    n1k = spicelib.crossings(t, w["v(xrk.n1)"], level)
    phases, h, period = noise.isf_points(er, ek, n1k, times, charge)
    n1r = spicelib.crossings(t, w["v(xrr.n1)"], level)
    start = n1r[n1r > KICK_LEAD * period * 0.5][0]
    inst = start + np.arange(INSTANTS) / INSTANTS * period
    frozen = {n: np.interp(inst, t, w[f"v(xrr.{n})"]) for n in ("n1", "n2", "n3")}
    return dict(phases=phases, h=h, period=period, frozen=frozen, charge=charge,
                points=len(t), wall=wall)


# ---------------------------------------------------------------- .noise at frozen bias points

def device_densities(plot, prefix="onoise_"):
    """{device: (total, flicker)} in (output unit)^2/Hz from a noise plot with its summary: each
    generator's vector is its device's name, '_' and the generator's name; the devices' totals
    must add up to the output's spectrum."""
    names = [n for n in plot if n.startswith(prefix) and n not in (f"{prefix}spectrum", f"{prefix}total")]
    base = {n.split("#")[0] for n in names}
    owner = {}
    for n in names:
        cuts = [k for k in range(len(n)) if n[k] == "_" and n[:k] in base and k > len(prefix)]
        owner[n] = n[:cuts[0]] if cuts else n.split("#")[0]
    devices = sorted({d for d in owner.values()})
    out = {}
    for d in devices:
        total = plot[d] ** 2
        flick = sum((plot[n] ** 2 for n in names if owner[n] == d and n != d and FLICKER.search(n[len(d):])),
                    np.zeros_like(total))
        if np.any(flick > total * (1 + 1e-6) + 1e-40):
            raise SpiceError(f"{d}: flicker above the device's total")
        out[d[len(prefix):]] = (total, np.minimum(flick, total))
    if not out:
        raise SpiceError("no device contributions in the noise plot")
    spectrum = plot.get(f"{prefix}spectrum")
    if spectrum is not None:
        total = sum(v[0] for v in out.values())
        if not np.allclose(total, spectrum ** 2, rtol=0.01, atol=1e-40):
            raise SpiceError("the devices' contributions do not sum to the noise spectrum")
    return out


def frozen_deck(band, vctrl, frozen):
    """One oscillator with the ring's three nodes held at each instant; .noise of the current
    that the devices drive into N1 (read as a voltage through a 1 ohm transresistance)."""
    vdd = spicelib.vdd()
    L = ["noise frozen", "vsup VDD 0 dc {vdd} ac 1", "ven EN 0 {vdd}", f"vc VCTRL 0 {vctrl:.6g}"]
    L += _band_lines(band, vdd) + _oscillator("r", "VCTRL")
    L += [f"vh1 xrr.n1 0 {frozen['n1'][0]:.6g}", f"vh2 xrr.n2 0 {frozen['n2'][0]:.6g}",
          f"vh3 xrr.n3 0 {frozen['n3'][0]:.6g}", "hout out 0 vh1 1",
          ".nodeset " + BIAS_NODESET.format(p="xbr"),
          ".option sparse", ".control"]
    for j in range(len(frozen["n1"])):
        L += [f"alter vh{k} dc = {frozen[f'n{k}'][j]:.6g}" for k in (1, 2, 3)]
        L += [f"noise v(out) vsup {NOISE_SWEEP} 1", "setplot previous",
              "set filetype=binary", f"write frozen{j}.raw"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def ring_noise(rundir, band, vctrl, frozen):
    """Per device, the noise current into N1 at each instant: (f, {device: (total, flicker)} with
    arrays of shape (J, F))."""
    rundir = Path(rundir)
    spicelib.run(_text(frozen_deck(band, vctrl, frozen)), rundir, "frozen")
    per = []
    for j in range(len(frozen["n1"])):
        plot = read_raw_plots(rundir / f"frozen{j}.raw")[0]
        per.append(device_densities(plot))
        f = plot["frequency"]
    devices = sorted(set.intersection(*(set(p) for p in per)))
    table = {d: (np.array([p[d][0] for p in per]), np.array([p[d][1] for p in per])) for d in devices}
    return f, table


# ---------------------------------------------------------------- v2i, pump and filter at their operating points

def tuning_noise(rundir, band, vctrl, dv=10e-3):
    """The v2i's output current noise into the ring's tuning input (bias, v2i and the ring's input
    devices), and its gain dITUNE/dVCTRL from two operating points: (f, S_itune A^2/Hz, g A/V)."""
    import corner
    vdd = spicelib.vdd()
    ring_lines = corner.ring_input(spicelib.cells(), band)
    L = ["noise tuning", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}", f"vc VCTRL 0 dc {vctrl:.6g} ac 1"]
    L += _band_lines(band, vdd)
    L += ["xb VDD 0 EN IBV IBU IBR IREF VL VM VH bias",
          "xv VDD 0 EN VCTRL IBV B3 B2 B1 B0 ITUNE v2i",
          "vsense ITUNE ITUNE_R 0", "xr VDD 0 ITUNE_R IBR ring_input", "hout out 0 vsense 1"]
    L += ring_lines
    L += [".nodeset " + BIAS_NODESET.format(p="xb"), ".option sparse", ".control",
          f"alter vc dc = {vctrl - dv:.6g}", "op", "let it_lo = vsense#branch", "print it_lo",
          f"alter vc dc = {vctrl + dv:.6g}", "op", "let it_hi = vsense#branch", "print it_hi",
          f"alter vc dc = {vctrl:.6g}", f"noise v(out) vc {NOISE_SWEEP}",
          "setplot previous", "set filetype=binary", "write tuning.raw", ".endc", ".end"]
    figs, _ = spicelib.run(_text("\n".join(L) + "\n"), Path(rundir), "tuning")
    plot = read_raw_plots(Path(rundir) / "tuning.raw")[0]
    gain = (figs["it_hi"] - figs["it_lo"]) / (2 * dv)
    if not gain > 0:
        raise SpiceError(f"the v2i's gain is {gain:.3g} A/V: ITUNE must rise with VCTRL")
    return plot["frequency"], plot["onoise_spectrum"] ** 2, gain


def pump_noise(rundir, vcp, code):
    """The pump (with the bias block) at VCP held at vcp: its currents from operating points and
    .noise of its output current idle (the bleed alone), with UP on and with DN on. Returns
    (f, spectra, currents): spectra[state] = (S_white, S_flicker) in A^2/Hz for idle, up and dn;
    currents i_up, i_dn (each against idle) and i_bleed (drawn from VCP), in A."""
    vdd = spicelib.vdd()
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    L = ["noise pump", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         "xb VDD 0 EN IBV IB_UGB IBR IREF_CP VL VM VH bias",
         f"xcp VDD 0 UP UPB DN DNB IREF_CP IB_UGB {icp} FORCE FSEL1 FSEL0 VL VM VH VCP VHI VLO cp",
         f"vcp VCP 0 dc {vcp:.6g} ac 1", "hout out 0 vcp 1",
         "vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 0",
         "vup UP 0 0", "vupb UPB 0 {vdd}", "vdn DN 0 0", "vdnb DNB 0 {vdd}"]
    L += [f"vicp{k} ICP{k} 0 {vdd if (code >> k) & 1 else 0:g}" for k in range(6)]
    on, off = f"{vdd:g}", "0"
    states = {"idle": (off, on, off, on), "up": (on, off, off, on), "dn": (off, on, on, off)}
    L += [".nodeset " + BIAS_NODESET.format(p="xb"), ".option sparse", ".control"]
    for name, (u, ub, d, db) in states.items():
        L += [f"alter vup dc = {u}", f"alter vupb dc = {ub}", f"alter vdn dc = {d}",
              f"alter vdnb dc = {db}", "op", f"let i_{name} = vcp#branch", f"print i_{name}",
              f"noise v(out) vcp {NOISE_SWEEP} 1", "setplot previous", "set filetype=binary",
              f"write pump_{name}.raw"]
    L += [".endc", ".end"]
    figs, _ = spicelib.run(_text("\n".join(L) + "\n"), Path(rundir), "pump")
    f, spectra = None, {}
    for name in states:
        plot = read_raw_plots(Path(rundir) / f"pump_{name}.raw")[0]
        dev = device_densities(plot)
        total = sum(v[0] for v in dev.values())
        flick = sum(v[1] for v in dev.values())
        f = plot["frequency"] if f is None else f
        if plot["frequency"].size != f.size or not np.allclose(plot["frequency"], f):
            raise SpiceError("the pump's noise runs have different frequency grids")
        spectra[name] = (total - flick, flick)
    # i(vcp) runs from the circuit into the source: up while UP sources, negative for the bleed
    i_up = figs["i_up"] - figs["i_idle"]
    i_dn = -(figs["i_dn"] - figs["i_idle"])
    if not (i_up > 0 and i_dn > 0):
        raise SpiceError(f"pump currents UP {i_up:.3g} A, DN {i_dn:.3g} A: both must be positive")
    return f, spectra, dict(i_up=i_up, i_dn=i_dn, i_bleed=-figs["i_idle"])


def pump_on_times(dt, t_reset):
    """Mean on-time fractions of the UP and DN units a reference cycle: each on for the reset
    overlap, and the leading one for the phase error dt (s, FB late positive: UP leads) as well."""
    dt = np.asarray(dt, float)
    if dt.size == 0 or not np.all(np.isfinite(dt)) or not (math.isfinite(t_reset) and t_reset > 0):
        raise ValueError("pump_on_times needs finite phase errors and a positive reset overlap")
    d_up = (t_reset + np.mean(np.maximum(dt, 0.0))) * FREF
    d_dn = (t_reset + np.mean(np.maximum(-dt, 0.0))) * FREF
    if not (d_up < 1 and d_dn < 1):
        raise ValueError(f"on-time fractions {d_up:.3g} and {d_dn:.3g}: a unit on for a whole cycle")
    return float(d_up), float(d_dn)


def pump_si(f_cp, spectra, d_up, d_dn, grid=None):
    """The pump's output noise current (A^2/Hz) over a cycle: the idle state's (the bleed and the
    replica, always on) plus what UP and DN add while on, white by the on-time fraction and
    flicker by its square. A state's excess below idle (numerical noise) counts as zero."""
    grid = np.asarray(f_cp) if grid is None else grid
    idle_w, idle_f = (noise.resample(f_cp, x, grid) for x in spectra["idle"])
    out = idle_w + idle_f
    for state, d in (("up", d_up), ("dn", d_dn)):
        w, fl = (noise.resample(f_cp, x, grid) for x in spectra[state])
        out = out + noise.pump_effective(np.maximum(w - idle_w, 0.0), np.maximum(fl - idle_f, 0.0), d)
    return out


def filter_noise(rundir):
    """The filter's noise voltage at VCTRL with the pump's output open: (f, S_vctrl in V^2/Hz).
    The 1 Tohm shunt on every node (rshunt) only gives the floating VCP a DC level."""
    L = ["noise filter", "iin 0 VCP dc 0 ac 1", "xlf VCP VCTRL 0 lf",
         ".option sparse rshunt=1e12", ".control", f"noise v(VCTRL) iin {NOISE_SWEEP}",
         "setplot previous", "set filetype=binary", "write filter.raw", ".endc", ".end"]
    spicelib.run(_text("\n".join(L) + "\n"), Path(rundir), "filter")
    plot = read_raw_plots(Path(rundir) / "filter.raw")[0]
    return plot["frequency"], plot["onoise_spectrum"] ** 2


# ---------------------------------------------------------------- the jitter rows

STAGE_NETS = {"sp1", "sn1", "b1"}   # stage 1's starved sources and its dummy buffer's output
GRID = np.logspace(np.log10(noise.F_LO), np.log10(noise.F_HI), 241)
SEQUENCE = 1 << 18         # modulator edges for the folding and the pump's on-time


def stage_devices(text):
    """The ring's stage-1 devices by instance name (lower case): every transistor with a drain or
    source on SP1, SN1 or B1, that is the stage's legs, its switching pair and the dummy buffer on
    N1. Told by their nets, since the drawn ring's extraction numbers its devices."""
    import corner
    out = set()
    for line in corner.subckt_text(text, "ring")[1:-1]:
        tok = line.split("$")[0].split()
        model = next((k for k, x in enumerate(tok) if x.lower() in corner.DEVICE_MODELS), None)
        if not tok or tok[0][0].lower() != "x" or model != 5 or "mos" not in tok[model].lower():
            continue
        drain, _, source, _ = (x.lower() for x in tok[1:5])
        if {drain, source} & STAGE_NETS:
            out.add(tok[0].lower())
    if not out:
        raise SpiceError("the ring's stage-1 devices were not found in its netlist")
    return out


def ring_instance(device):
    """The ring's own instance in a noise generator's name (n.xrr.xp1b.nsg13_lv_pmos: xp1b)."""
    parts = device.lower().split(".")
    return parts[parts.index("xrr") + 1] if "xrr" in parts[:-1] else None


def ring_sphi(isf, f_spice, table):
    """The free ring's S_phi (rad^2/Hz) on the spice grid: ISF fitted over the period, evaluated at
    the frozen instants, with the stage's own devices and the shared ones (v2i and bias apart)."""
    harmonics = min(6, (len(isf["phases"]) - 1) // 2 - 1)
    coef = noise.fourier_fit(isf["phases"], isf["h"], harmonics)
    h = noise.fourier_eval(coef, np.arange(INSTANTS) / INSTANTS)
    stage_names = stage_devices(spicelib.cells())
    stage = [d for d in table if ring_instance(d) in stage_names]
    common = [d for d in table if ring_instance(d) is not None and d not in stage]
    if not stage or not common:
        raise SpiceError("the ring's stage or shared devices were not found in the noise plot")
    sw = np.array([table[d][0] - table[d][1] for d in stage])
    sf = np.array([table[d][1] for d in stage])
    cw = np.array([table[d][0] - table[d][1] for d in common])
    cf = np.array([table[d][1] for d in common])
    white, flicker, shared = noise.ring_frequency_noise(h, sw, sf, cw, cf)
    w = (2 * np.pi * f_spice) ** 2
    return white / w, flicker / w, shared / w


def modulator_phase(word, n=SEQUENCE):
    """The detector's phase error (s) from the bit-exact modulator on a fractional word."""
    from model import mash
    nint, frac = mash.split_word(word)
    p, _ = mash.mash111(int(nint), int(frac), True, False, n + 64)
    cycles = noise.mash_phase(p, int(nint), int(frac), mash.M)
    return cycles / (word * FREF)


def one_by_one(calls):
    return [c() for c in calls]


def ring_runs(rundir, band, vctrl, f_est):
    """The ring's ISF, then its device noise at the ISF run's frozen bias points."""
    isf = measure_isf(Path(rundir) / "isf", band, vctrl, f_est)
    return isf, ring_noise(Path(rundir) / "frozen", band, vctrl, isf["frozen"])


def transistor_runs(rundir, band, vctrl, word, code, run_all=one_by_one):
    """The runs of jitter_figures, which need only the channel's band, VCTRL and pump code: the
    ring's, v2i's, pump's and filter's. run_all takes the runs as a list of calls and returns their
    results in order (the blocks bench runs them side by side, and before its model is built)."""
    rundir = Path(rundir)
    return run_all([partial(ring_runs, rundir, band, vctrl, word * FREF),
                    partial(tuning_noise, rundir / "tuning", band, vctrl),
                    partial(pump_noise, rundir / "pump", vctrl, code),
                    partial(filter_noise, rundir / "filter")])


def jitter_figures(rundir, band, vctrl, kvco, icp, filt, word=FRAC_WORD, int_word=INT_WORD,
                   int_icp=None, int_kvco=None, pump_unit=1e-6, mismatch=None,
                   t_latency=linear.T_LATENCY, t_reset=T_RESET, v2i=None, plot=None, measured=None,
                   channels=None):
    """Jitter by source on the fractional channels and the integer one (int_word), in ps.

    band, vctrl (V), kvco (Hz/V), icp (A): the measured channel's band, control voltage, oscillator
    gain and trimmed pump current; filt: the filter's r1 c1 c2 r3 c3 (ohm, F), a dict or a
    LoopFilter; int_icp, int_kvco: the integer channel's pump current and oscillator gain (default
    the trim law, icp x int_word / word, and kvco); pump_unit (A): one pump code; mismatch: the
    pump's (Iup - Idn) / Icp as measured (default this function's own operating-point probe);
    t_latency (s): the divider's measured latency; t_reset (s): the detector's reset overlap;
    v2i: the v2i's fitted (zeros, poles) as model/linear.py takes them. The ring, v2i, pump and
    filter noise come from the transistors at the measured channel. measured: transistor_runs'
    result for this band, VCTRL, word and code, when the caller has run them already.

    channels: the fractional channels to sweep, each a dict of word, band, code, icp, kvco, filt,
    t_latency and v2i; jitter_frac is the worst of them (default the measured channel alone).
    Another channel takes the measured sources scaled: the ring's phase noise by f^2 (the same
    jitter a cycle), the v2i's gain by Kvco, and the pump's noise current by the code squared,
    since most of it (the reference mirror, the replica loop and the bleed's diode) sits on gates
    that every unit shares."""
    for name, v in (("kvco", kvco), ("icp", icp), ("pump_unit", pump_unit), ("word", word),
                    ("int_word", int_word), ("t_reset", t_reset), ("vctrl", vctrl),
                    ("t_latency", t_latency)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"jitter_figures: {name} = {v!r} must be a positive number")
    if not 7.0 <= word <= 10.0 or not 7.0 <= int_word <= 10.0 or int_word != round(int_word):
        raise ValueError("jitter_figures: words are 7.0..10.0 and the integer channel's is whole")
    for name, v in (("int_icp", int_icp), ("int_kvco", int_kvco)):
        if v is not None and not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"jitter_figures: {name} = {v!r} must be a positive number")
    if band not in range(16):
        raise ValueError(f"jitter_figures: band {band!r} is not 0..15")
    if mismatch is not None and not (math.isfinite(mismatch) and abs(mismatch) < 0.5):
        raise ValueError(f"jitter_figures: mismatch {mismatch!r} is not a fraction")
    lf = loop_filter(filt)
    rundir = Path(rundir)
    t0 = time.time()
    print("noise: jitter figures are estimates from simulated sensitivities and .noise (ngspice's "
          "devices are silent in a transient), not from a noisy run", flush=True)

    code = max(1, int(round(icp / pump_unit)))
    if measured is None:
        measured = transistor_runs(rundir, band, vctrl, word, code)
    ((isf, (f_sp, table)), (f_tu, s_itune, g_v2i), (f_cp, spectra, cur), (f_lf, s_vctrl)) = measured
    r_white, r_flicker, r_shared = ring_sphi(isf, f_sp, table)
    i_up, i_dn = cur["i_up"], cur["i_dn"]
    measured_mismatch = (i_up - i_dn) / (0.5 * (i_up + i_dn))
    mm = measured_mismatch if mismatch is None else mismatch
    ring = noise.resample(f_sp, r_white + r_flicker + r_shared, GRID)
    situne = noise.resample(f_tu, s_itune, GRID)
    svctrl = noise.resample(f_lf, s_vctrl, GRID)
    # the bleed holds the loop where UP gives back its charge: FB late by i_bleed / i_up of Tref
    lock = cur["i_bleed"] / i_up / FREF

    def sources(ch, fractional=True):
        """Every source's output S_phi on one channel, from the measured ones."""
        n, c_icp, c_kv = ch["word"], ch["icp"], ch["kvco"]
        scale = (ch["code"] / code) ** 2
        parts = dict(ring_sphi=ring * (n / word) ** 2, v2i_situne=situne, v2i_gain=g_v2i * c_kv / kvco,
                     r_svctrl=svctrl)
        if fractional:
            theta = modulator_phase(n)
            parts["pump_si"] = scale * pump_si(f_cp, spectra, *pump_on_times(lock + theta - theta.mean(), t_reset), GRID)
            parts["mash_sphi"] = noise.mash_sphi(GRID)
            f_fold, s_fold = noise.folding_current(theta, mm * c_icp)
            parts["fold_si"] = noise.resample(f_fold, s_fold, GRID)
        else:
            parts["pump_si"] = scale * pump_si(f_cp, spectra, *pump_on_times([lock], t_reset), GRID)
        td = linear.delay(linear.T_SAMPLE, ch["t_latency"])
        return noise.output_sources(GRID, parts, c_icp, c_kv, n, loop_filter(ch["filt"]), td, ch["v2i"])

    here = dict(word=word, band=band, code=code, icp=icp, kvco=kvco, filt=lf, t_latency=t_latency, v2i=v2i)
    swept = [here] + [ch for ch in (channels or []) if fractional_word(ch["word"])]
    tables = []
    for ch in swept:
        src = sources(ch)
        tables.append((noise.jitter_table(GRID, src, ch["word"] * FREF), ch, src))
    jh = tables[0][0]
    jf, worst, frac = max(tables, key=lambda x: x[0]["total"])

    # integer channel: modulator off, UP on for the lock point and the reset overlap
    icp_int = icp * int_word / word if int_icp is None else int_icp
    kvco_int = kvco if int_kvco is None else int_kvco
    integer = sources(dict(here, word=int_word, icp=icp_int, kvco=kvco_int,
                           code=max(1, int(round(icp_int / pump_unit)))), fractional=False)
    ji = noise.jitter_table(GRID, integer, int_word * FREF)

    out = {"jitter_frac_ps": jf["total"] * 1e12, "jitter_int_ps": ji["total"] * 1e12}
    for k in ("ring", "v2i", "pump", "r", "mash", "fold"):
        out[f"jitter_{k}_ps"] = jf[k] * 1e12
    for k in ("ring", "v2i", "pump", "r"):
        out[f"jitter_int_{k}_ps"] = ji[k] * 1e12
    out.update(jitter_frac_word=worst["word"], jitter_frac_band=worst["band"], jitter_frac_code=worst["code"],
               jitter_frac_channels=len(tables), jitter_at_noise_word_ps=jh["total"] * 1e12,
               jitter_mash_at_noise_word_ps=jh["mash"] * 1e12)
    theta = modulator_phase(word)
    d_up, d_dn = pump_on_times(lock + theta - theta.mean(), t_reset)
    k1 = int(np.argmin(np.abs(GRID - 1e6)))
    out.update(pump_up_on_fraction=d_up, pump_dn_on_fraction=d_dn, noise_ring_mhz=1e-6 / isf["period"],
               ring_free_pn_1mhz_dbc=float(noise.dbc(ring[k1])),
               frac_pn_1mhz_dbc=float(noise.dbc(sum(frac.values())[k1])),
               isf_kicks=len(isf["h"]), isf_points=isf["points"], noise_isf_s=isf["wall"],
               v2i_gain_ua_per_v=g_v2i * 1e6, pump_bleed_ua=cur["i_bleed"] * 1e6, pump_lock_ns=lock * 1e9,
               pump_mismatch_pct=100 * mm, pump_mismatch_probe_pct=100 * measured_mismatch,
               noise_cost_s=time.time() - t0)
    if plot:
        draw(plot, GRID, frac, f"{worst['word'] * FREF / 1e6:.2f} MHz, word {worst['word']:.6g}, band "
             f"{worst['band']}, {spicelib.corner_name()}: estimate from simulated sensitivities and .noise",
             jf["total"] * 1e12)
    return out


def loop_filter(filt):
    """A LoopFilter from itself or from a dict of r1 c1 c2 r3 c3 (ohm, F), every part positive."""
    if isinstance(filt, linear.LoopFilter):
        lf = filt
    else:
        try:
            lf = linear.LoopFilter(*(float(filt[k]) for k in ("r1", "c1", "c2", "r3", "c3")))
        except (KeyError, TypeError) as e:
            raise ValueError(f"jitter_figures: the filter needs r1 c1 c2 r3 c3 ({e})") from e
    if not all(math.isfinite(x) and x > 0 for x in (lf.R1, lf.C1, lf.C2, lf.R3, lf.C3)):
        raise ValueError(f"jitter_figures: filter {lf} has a non-positive part")
    return lf


def fractional_word(word):
    """Whether a word has a fractional part in the logic's 20 bits."""
    from model import control
    return control.word_bits(word) % (1 << control.FRAC_BITS) != 0


def draw(path, f, sources, title, total_ps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = {"ring": "ring (ISF)", "v2i": "v2i", "pump": "pump", "r": "filter R",
             "mash": "MASH 1-1-1", "fold": "mismatch folding"}
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for k, s in sources.items():
        ax.semilogx(f, noise.dbc(s), label=names.get(k, k), lw=1.2)
    ax.semilogx(f, noise.dbc(sum(sources.values())), "k", lw=2, label=f"total, {total_ps:.1f} ps rms")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -70)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def measure_channel(rundir, word):
    """What the blocks bench measures for one channel: band, VCTRL and Kvco from the band table,
    the filter, the pump's unit current and mismatch, and the trimmed pump current."""
    import corner
    v = spicelib.vdd()
    table, pts = corner.corner_bands()
    band, vctrl, kvco = corner.choose_band(table, pts, word * FREF)
    flt = corner.probe_filter(rundir)
    i_up, i_dn = corner.probe_pump(rundir, 0.5 * v)
    unit = 0.5 * (i_up + i_dn) / 32
    code = corner.trim_icp(word, table[band])
    return dict(band=band, vctrl=vctrl, kvco=kvco, icp=code * unit, filt=flt, pump_unit=unit,
                mismatch=(i_up - i_dn) / (0.5 * (i_up + i_dn)))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Phase noise by source and the jitter rows (estimates).")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--word", type=float, default=FRAC_WORD)
    ap.add_argument("--plot", default=None, help="PNG of the phase noise by source")
    a = ap.parse_args(argv)
    try:
        if a.corner:
            spicelib.corner(a.corner)
            os.environ["POISE_CORNER"] = a.corner
        rundir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "noise" / spicelib.corner_name())
        t0 = time.time()
        ch = measure_channel(rundir, a.word)
        print(f"channel: band {ch['band']}, VCTRL {ch['vctrl']:.4f} V, Kvco {ch['kvco'] / 1e6:.1f} MHz/V, "
              f"Icp {ch['icp'] * 1e6:.2f} uA, measured in {time.time() - t0:.0f} s")
        figs = jitter_figures(rundir / "noise", word=a.word, plot=a.plot, **ch)
    except (SpiceError, ValueError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("estimates from simulated sensitivities and .noise (ngspice's devices are silent in a "
          "transient): the ring by its ISF, v2i, pump and filter by .noise, the modulator by its "
          "sequence")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
