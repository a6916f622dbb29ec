"""The corner's measured set-up shared by the loop benches: band choice, pump code, the filter's
and pump's probes, the ring's tuning input and fit, the divider's delay and the v2i's transfer."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicelib  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spicelib import ROOT, SpiceError  # noqa: E402
from model import linear  # noqa: E402

R1 = 11.0e3          # the filter's R1 (spice/lf.sp), for the pump code
FC_TARGET = 1.9e6    # the architecture's trim target
# each cap_cmim of the filter holds its charge on an inner node behind its series resistance
LF_INNER = ["nz", "xc1.1", "xc2.1", "xc3.1"]
OSC_GAIN = 1e4             # V/A: the d_osc reads the tuning current as a voltage
# the bias block's operating point from its tt values: without them the DC solution can hit a
# singular matrix in the ladder (doc/design-notes.md, bias)
BIAS_NODESET = ".nodeset v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71 v(xbias.g)=0.71 v(xbias.vpc)=0.62"
RING_BIAS_NODES = {"VDD", "VSS", "ITUNE", "IB_RING", "VPF", "VBP"}
LEG_DRAIN = re.compile(r"^S[NP]\d+$")                     # a stage's starved source node
BAND_NET = re.compile(r"^(V[NP]\w+|[NP]Q\d+S)$")          # leg gates and their switches' nodes
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
LF_PORTS = ("VCP", "VCTRL", "VSS")
AC_POINTS = (0.25, 0.5, 0.75)   # VCTRL of the loaded filter's probe, fractions of vdd
# Holds the loaded filter's DC level, its AC current taken out exactly. An inductor, since the
# pump's bleed draws several uA from VCP, which a resistor would pull far below the point.
L_BIAS = 1e3
VCP_DC_TOL = 5e-3          # the loaded filter's VCP against its point, V
Z_BAND = (1e5, 2e7)        # where the loaded filter is compared with the model's Z(s), Hz
V2I_FIT = (1e5, 3e7)       # where the v2i's transfer is fitted, Hz
V2I_LAG_AT = 2.5e6
V2I_POINTS = (0.25, 0.375, 0.5, 0.625, 0.75)   # the v2i's transfer, VCTRL as fractions of vdd
V2I_OVERDRIVE = 0.1                           # and this far above VH, V
# The pump's gain around the lock point: errors of alternating sign, one cycle each, then each
# error held. A cycle's charge settles over about ten cycles after its error changes (the current
# drawn between the pulses follows the UP duty), and the loop, crossing over at 2 MHz, sees the
# settled charge.
WARMUP = 12
ALTERNATING = [e * s for e in (0.25e-9, 0.5e-9, 1.0e-9) for s in (1, -1)]
HELD = (0.5e-9, -0.5e-9, 1.0e-9, -1.0e-9)
HOLD_CYCLES = 16
HOLD_FIT = 4               # the last cycles of each hold, averaged


# ---------------------------------------------------------------- codes and bands

def bits(prefix, value, n):
    return [(f"{prefix}{k}", (value >> k) & 1) for k in range(n - 1, -1, -1)]


def trim_icp(word, row_mhz):
    """The pump code the logic trims for word on a band measured at VL, VM and VH (MHz): its
    calibration counts, the acquisition's recount of the word's segment and the trim, as the RTL
    computes them (model/control.py)."""
    from model import control
    f3 = tuple(x * 1e6 for x in row_mhz)
    row = control.calibrate({0: f3})[0]
    rec = control.recount(f3, row, word)
    return control.trim_code(word, control.count_difference(row, rec, word))


def icp_code(word, kv_hz_per_v, fc=FC_TARGET, r1=R1):
    """The pump code (1 uA units) for fc: Icp = 2 pi fc N / (R1 Kvco), within 20..50."""
    icp = 2 * math.pi * fc * word / (r1 * kv_hz_per_v)
    return min(63, max(1, int(round(icp / 1e-6))))


def corner_bands():
    """f at VL, VM and VH of every band (MHz), and those points: the corner's shared band table
    (vco.shared_table), so choose_band picks from all sixteen."""
    import vco
    return vco.table_rows(vco.shared_table())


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


def bits_lines(prefix, value, n, vdd):
    return [f"v{prefix}{k} {prefix}{k} 0 {vdd if (value >> k) & 1 else 0:g}" for k in range(n - 1, -1, -1)]


# ---------------------------------------------------------------- filter and pump

def probe_filter(rundir):
    """The filter's R1, C1, C2, R3, C3 at the corner, its devices as spice/lf.sp instantiates them
    (read and probed by lf_devices and probe_devices)."""
    return probe_devices(lf_devices(spicelib.cells()), Path(rundir) / "lf_probe")


def lf_devices(text):
    """The filter's devices as instantiated in its subcircuit: {role: [(model, params)]} for
    R1, C1, C2, R3, C3, read from the ports they join (R1 runs from VCP to C1's node); a wire
    load (a plain capacitor) joins the role of its node as model "c" with its value."""
    lines = subckt_text(text, "lf")
    ports = [t.upper() for t in lines[0].split()[2:]]
    if tuple(ports) != LF_PORTS:
        raise SpiceError(f"lf's ports are {ports}, expected {list(LF_PORTS)}")
    devs = []
    for line in lines[1:-1]:
        tok = line.split("$")[0].split(";")[0].split()
        if not tok or tok[0][0] in "*.":
            continue
        if tok[0][0] in "cC" and len(tok) == 4:
            # a wire load: a plain capacitor, its value as written
            devs.append((tok[0], tok[1:3], "c", tok[3]))
            continue
        model = next((k for k, t in enumerate(tok) if t.lower() in ("rppd", "cap_cmim")), None)
        if model is None:
            raise SpiceError(f"lf: device line not understood: {line.strip()}")
        devs.append((tok[0], tok[1:model], tok[model].lower(), " ".join(tok[model + 1:])))
    roles = {k: [] for k in ("R1", "C1", "C2", "R3", "C3")}
    inner, shunt = None, {}
    for name, nodes, model, params in devs:
        ends = {n.upper() for n in nodes[:2]}
        if model == "rppd" and ends == {"VCP", "VCTRL"}:
            roles["R3"].append((model, params))
        elif model == "rppd" and "VCP" in ends and not ends & {"VCTRL", "VSS"}:
            other = (ends - {"VCP"}).pop()
            if inner not in (None, other):
                raise SpiceError(f"lf: two R1 nodes ({inner}, {other})")
            inner = other
            roles["R1"].append((model, params))
        elif model in ("cap_cmim", "c") and ends == {"VCP", "VSS"}:
            roles["C2"].append((model, params))
        elif model in ("cap_cmim", "c") and ends == {"VCTRL", "VSS"}:
            roles["C3"].append((model, params))
        elif model in ("cap_cmim", "c") and "VSS" in ends and len(ends) == 2:
            shunt.setdefault((ends - {"VSS"}).pop(), []).append((model, params))
        else:
            raise SpiceError(f"lf: {name} ({model} on {nodes}) has no place in the third-order filter")
    for node, items in shunt.items():
        if node != inner:
            raise SpiceError(f"lf: a capacitor on {node}, which is not R1's node")
        roles["C1"] += items
    missing = [k for k, v in roles.items() if not v]
    if missing:
        raise SpiceError(f"lf: no {', '.join(missing)} found")
    return roles


def probe_devices(roles, rundir):
    """R (DC) and C (AC, 1 MHz) of the filter's devices at the corner: {r1, c1, c2, r3, c3}."""
    body, names = ["lf devices"], []
    for role, items in roles.items():
        for k, (model, params) in enumerate(items):
            tag = f"{role.lower()}_{k}"
            names.append((role, tag))
            if model == "rppd":
                body += [f"vp_{tag} p_{tag} 0 1", f"xd_{tag} p_{tag} 0 0 rppd {params}"]
            elif model == "c":
                body += [f"vp_{tag} p_{tag} 0 dc 0 ac 1", f"cd_{tag} p_{tag} 0 {params}"]
            else:
                body += [f"vp_{tag} p_{tag} 0 dc 0 ac 1", f"xd_{tag} p_{tag} 0 cap_cmim {params}"]
    ctl = [".control", "op"]
    ctl += [f"let g_{t} = -vp_{t}#branch" for r, t in names if r[0] == "R"]
    ctl += [f"print g_{t}" for r, t in names if r[0] == "R"]
    ctl += ["ac lin 1 1e6 1e6"]
    ctl += [f"let c_{t} = -imag(vp_{t}#branch)/(2*pi*1e6)" for r, t in names if r[0] == "C"]
    ctl += [f"print c_{t}" for r, t in names if r[0] == "C"]
    ctl += [".endc", ".end"]
    text = "lf devices\n" + spicelib.header() + "\n".join(body[1:] + ctl) + "\n"
    figs, _ = spicelib.run(text, Path(rundir), "lf_devices")
    out = {}
    for role in roles:
        vals = [figs.get(("g_" if role[0] == "R" else "c_") + t) for r, t in names if r == role]
        if any(x is None or not np.isfinite(x) or x <= 0 for x in vals):
            raise SpiceError(f"lf devices: {role} probe gave {vals}")
        # parallel devices: conductances and capacitances add
        out[role.lower()] = 1 / sum(vals) if role[0] == "R" else sum(vals)
    return out


def probe_pump(rundir, vcp, code=32, bleed=False):
    """The transistor pump's UP and DN currents (A) at one code, VCP held at vcp, fed by the bias
    block: a transient from power-up (no operating point), 3 us to settle, then 1 us with UP on
    and 1 us with DN on; each current is the mean over the last half of its window against idle.
    With bleed, the idle current drawn from VCP (the pump's bleed) follows as a third value."""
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
    up, dn = figs["i_up"] - figs["i_idle"], -(figs["i_dn"] - figs["i_idle"])
    return (up, dn, -figs["i_idle"]) if bleed else (up, dn)


def pump_phases(lock):
    """The charge run's phase errors (s): warm-up at the lock point, the alternating errors, then
    each of HELD for HOLD_CYCLES cycles, all about lock."""
    return lock + np.concatenate([np.zeros(WARMUP), ALTERNATING] +
                                 [np.full(HOLD_CYCLES, e) for e in HELD])


def held_charges(q, last=HOLD_FIT, skip=0):
    """Each hold's mean charge over its last cycles (skip more cycles back from its end): the
    warm-up's first, then HELD's, in pump_phases' order."""
    q = np.asarray(q, float)
    start = WARMUP + len(ALTERNATING)
    if q.size != start + HOLD_CYCLES * len(HELD):
        raise ValueError(f"{q.size} cycle charges where pump_phases gives {start + HOLD_CYCLES * len(HELD)}")
    ends = [WARMUP] + [start + HOLD_CYCLES * (k + 1) for k in range(len(HELD))]
    return np.array([q[e - skip - last:e - skip].mean() for e in ends])


def pump_charges(code, rundir):
    """The pump's charge per phase error (A), settled and alternating, and its charge at the lock
    point (C): the transistor pfd and pump with the bias into the filter (benches/cp_charge.py's
    deck), REF and FB through the clock drivers. kpd_drift_pct: the settled gain read a hold
    earlier in each block (the last cycles but four) against the one returned."""
    import cp_charge
    phases = pump_phases(cp_charge.LOCK)
    body, ref = cp_charge.deck(spicelib.vdd(), code, phases)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    spicelib.run(text, Path(rundir) / "charge", "cp_charge")
    w = spicelib.read_raw(Path(rundir) / "charge" / "charge.raw")
    if "i(vq)" not in w:
        raise SpiceError("the charge run saved no pump current (i(vq))")
    q = cp_charge.cycle_charges(w["time"], w["i(vq)"], ref)
    alt = slice(WARMUP, WARMUP + len(ALTERNATING))
    held, settled = np.array([0.0, *HELD]), held_charges(q)
    kpd = charge_slope(held, settled)
    earlier = charge_slope(held, held_charges(q, skip=HOLD_FIT))
    return {"kpd": kpd, "kpd_alt": charge_slope(phases[alt], q[alt]),
            "kpd_drift_pct": 100 * (earlier / kpd - 1), "q0": float(settled[0])}


def charge_slope(phase, q):
    """Least-squares slope of charge against phase error (A): the pump's gain; it must be positive."""
    phase, q = np.asarray(phase, float), np.asarray(q, float)
    if phase.size < 3 or phase.size != q.size or not (np.all(np.isfinite(phase)) and np.all(np.isfinite(q))):
        raise ValueError("the charge curve needs three or more finite points")
    if np.ptp(phase) <= 0:
        raise ValueError("the charge curve has one phase error only")
    slope = float(np.polyfit(phase, q, 1)[0])
    if not slope > 0:
        raise ValueError(f"the pump's charge falls with phase error ({slope:.3g} A): UP and DN swapped")
    return slope


# ---------------------------------------------------------------- oscillator

def subckt_text(text, name):
    """One subcircuit's lines (continuations joined) from a netlist."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1] == name:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return out
    raise SpiceError(f"subcircuit {name} not found in the netlist")


def ring_input(text, band=None):
    """The ring's tuning input alone, for the band in use: the reference diodes, floor mirror and
    decaps, the band switches, and every starving leg whose gate the band puts on ITUNE or VBP.
    The legs' drains go to their own source rail, so each gate carries its whole channel, as in
    the half cycle when the stage's switching device is off. Without a band only the always-on
    legs are kept (the switches and switched legs need BAND3..0)."""
    rail = {}
    if band is not None:
        for k in range(4):
            on = (band >> k) & 1
            rail[f"BAND{k}"], rail[f"BB{k}"] = ("VDD", "VSS") if on else ("VSS", "VDD")

    def tuning_node(n):
        if n in RING_BIAS_NODES or LEG_DRAIN.match(n):
            return True
        return bool(rail) and (n in rail or BAND_NET.match(n) is not None)

    merged = {}
    for line in subckt_text(text, "ring")[1:-1]:
        tok = line.split("$")[0].split(";")[0].split()
        if not tok or tok[0][0].lower() not in "xmcr":
            continue
        model = next((k for k, t in enumerate(tok) if t.lower() in DEVICE_MODELS), None)
        if model is None:
            continue
        nodes = [t.upper() for t in tok[1:model]]
        if not all(tuning_node(n) for n in nodes) or nodes[0] in ("BB0", "BB1", "BB2", "BB3"):
            continue
        nodes = [("VSS" if n[1] == "N" else "VDD") if LEG_DRAIN.match(n) else rail.get(n, n) for n in nodes]
        params = [t for t in tok[model + 1:] if not t.lower().startswith("m=")]
        m = sum(int(t[2:]) for t in tok[model + 1:] if t.lower().startswith("m=")) or 1
        # the three stages' legs of a group share their gate once their drains are on the rail
        key = (tuple(nodes), tok[model].lower(), tuple(params))
        name = merged[key][0] if key in merged else tok[0]
        merged[key] = (name, merged[key][1] + m if key in merged else m)
    keep = [" ".join([name] + list(nodes) + [model] + list(params) + ([f"m={m}"] if m > 1 else []))
            for (nodes, model, params), (name, m) in merged.items()]
    if not any(l.split()[1:3] == ["ITUNE", "ITUNE"] for l in keep):
        raise SpiceError("the ring's reference diode on ITUNE was not found")
    return [".subckt ring_input VDD VSS ITUNE IB_RING"] + keep + [".ends ring_input"]


def fit_points(band, vdd, table_row, rundir):
    """The transistor oscillator (bias, v2i, ring) of one band at VCTRL from VL - 0.1 V to
    VH + 0.1 V: frequency (Hz) and tuning current (A) at each point, 20 cycles after 2."""
    vl, vh = 0.25 * vdd, 0.75 * vdd
    vlist = [vl - 0.1] + list(np.linspace(vl, vh, 5)) + [vh + 0.1]
    hint_v = [0.25 * vdd, 0.5 * vdd, 0.75 * vdd]
    hints = np.exp(np.polyval(np.polyfit(hint_v, np.log(np.array(table_row) * 1e6), 1), vlist))
    band_src = "\n".join(f"vb{k} B{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(4))
    body = f"""osc fit
vsup VDD 0 {{vdd}}
ven EN 0 {{vdd}}
xbias VDD 0 EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias
vc VCTRL 0 {vlist[0]:g}
{band_src}
xv2i VDD 0 EN VCTRL IB_V2I B3 B2 B1 B0 ITUNE v2i
vsense ITUNE ITUNE_R 0
xring VDD 0 EN ITUNE_R IB_RING B3 B2 B1 B0 VCO ring
cl VCO 0 20f
.ic v(xring.n1)=0
{BIAS_NODESET}
.option method=trap
"""
    ctl = []
    for k, (vc, h) in enumerate(zip(vlist, hints)):
        tmax = 1 / (50 * 1.15 * h)
        ctl += [f"alter vc dc = {vc:.6g}",
                f"tran {tmax:.4g} {25 / (0.85 * h):.4g} 0 {tmax:.4g}",
                f"meas tran ta{k} when v(vco)={vdd / 2:g} rise=2",
                f"meas tran tb{k} when v(vco)={vdd / 2:g} rise=22",
                f"meas tran it{k} avg i(vsense) from=ta{k} to=tb{k}",
                "destroy all"]
    text = "osc fit\n" + spicelib.header() + spicelib.cells(body) + "\n" + body.split("\n", 1)[1] + \
        ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    figs, _ = spicelib.run(text, Path(rundir), "osc_fit")
    f = np.array([20 / (figs[f"tb{k}"] - figs[f"ta{k}"]) for k in range(len(vlist))])
    i = np.array([figs[f"it{k}"] for k in range(len(vlist))])
    if np.any(np.diff(f) <= 0) or np.any(np.diff(i) <= 0):
        raise SpiceError(f"band {band}: frequency or current not rising with VCTRL: {f}, {i}")
    return np.array(vlist), f, i


def osc_table(i, f):
    """d_osc's control (V = OSC_GAIN x current) and frequency arrays: the measured points with
    each end carried on by its last slope, so that a wander past the points stays defined."""
    c = np.asarray(i) * OSC_GAIN
    f = np.asarray(f)
    lo = c[0] - 0.5 * (c[-1] - c[0])
    hi = c[-1] + 0.5 * (c[-1] - c[0])
    f_lo = max(f[0] + (lo - c[0]) * (f[1] - f[0]) / (c[1] - c[0]), 0.2 * f[0])
    f_hi = f[-1] + (hi - c[-1]) * (f[-1] - f[-2]) / (c[-1] - c[-2])
    return np.concatenate([[lo], c, [hi]]), np.concatenate([[f_lo], f, [f_hi]])


# ---------------------------------------------------------------- the filter with its neighbours

def loaded_deck(vdd, code, band, ring_lines):
    """Three circuits beside each other, each with its own bias block: (A) the pump alone with
    VCP held by an AC source, (B) the v2i with the ring's tuning input, VCTRL held by an AC
    source, (C) the filter with both attached, fed an AC current at VCP."""
    icp = " ".join(f"ICP{k}" for k in range(5, -1, -1))
    bnd = " ".join(f"BAND{k}" for k in range(3, -1, -1))
    v0 = 0.5 * vdd
    L = ["lf loaded", f".include {ROOT}/benches/drivers.sp", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         "vlo DLO 0 0", "vhi DHI 0 {vdd}",
         "vforce FORCE 0 0", "vfsel1 FSEL1 0 0", "vfsel0 FSEL0 0 {vdd}"]
    L += bits_lines("ICP", code, 6, vdd) + bits_lines("BAND", band, 4, vdd)
    L += ring_lines
    for c in ("a", "c"):
        L += [f"xb{c} VDD 0 EN {c}_ibv {c}_ibu {c}_ibr {c}_iref {c}_vl {c}_vm {c}_vh bias",
              f"xdu{c} VDD 0 DLO {c}_up clock_driver", f"xdub{c} VDD 0 DHI {c}_upb clock_driver",
              f"xdd{c} VDD 0 DLO {c}_dn clock_driver", f"xddb{c} VDD 0 DHI {c}_dnb clock_driver",
              f"xcp{c} VDD 0 {c}_up {c}_upb {c}_dn {c}_dnb {c}_iref {c}_ibu {icp} FORCE FSEL1 FSEL0 "
              f"{c}_vl {c}_vm {c}_vh VCP{c.upper()} {c}_vhi {c}_vlo cp"]
    L += [f"vpa VCPA 0 dc {v0:g} ac 1"]
    for c in ("b", "c"):
        if c == "b":
            L.append(f"xb{c} VDD 0 EN {c}_ibv {c}_ibu {c}_ibr {c}_iref {c}_vl {c}_vm {c}_vh bias")
        L += [f"xv2i{c} VDD 0 EN VCTRL{c.upper()} {c}_ibv {bnd} {c}_itune v2i",
              f"vs{c} {c}_itune {c}_itr 0",
              f"xri{c} VDD 0 {c}_itr {c}_ibr ring_input"]
    L += [f"vpb VCTRLB 0 dc {v0:g} ac 1",
          "xlfc VCPC VCTRLC 0 lf",
          "iin 0 VCPC dc 0 ac 1",
          f"ldc VCPC VOPC {L_BIAS:g}",
          f"vop VOPC 0 {v0:g}"]
    # every bias block gets the loop bench's starting point: without it the operating point at
    # ff_cold, VM fails in gmin and source stepping (a singular matrix at the pump's buffer)
    L += [BIAS_NODESET.replace("xbias", f"xb{c}") for c in "abc"]
    # at ff_cold the first operating point met a singular matrix in circuit A's buffer (UZ) and
    # came through gmin stepping; 1 Tohm on every node moves the responses by under 0.05 %
    L += [".option rshunt=1e12", ".control"]
    for k, p in enumerate(AC_POINTS):
        x = p * vdd
        L += [f"alter vpa dc = {x:.6g}", f"alter vpb dc = {x:.6g}", f"alter vop dc = {x:.6g}", "op",
              f"let vcp_dc{k} = v(vcpc)", f"print vcp_dc{k}", "destroy all",
              "ac dec 20 1e5 2e8",
              f"wrdata ac{k}.txt vpa#branch vpb#branch v(vcpc) v(vctrlc)", "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def read_wrdata(path, n):
    """ngspice's wrdata of n complex vectors: (frequency, [n complex arrays])."""
    a = np.loadtxt(path, ndmin=2)
    if a.shape[1] != 3 * n or not np.all(np.isfinite(a)):
        raise SpiceError(f"{path}: {a.shape[1]} columns where {3 * n} were expected, or a NaN")
    return a[:, 0], [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(n)]


def neighbour_caps(f, y, band=(1e6, 2e7)):
    """Capacitance (F) and conductance (S) of an admittance's mean over a band of frequencies."""
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 3:
        raise ValueError("fewer than three frequencies inside the band")
    w = 2 * np.pi * f[sel]
    return float(np.mean(y[sel].imag / w)), float(np.mean(y[sel].real))


def loaded_caps(f, z_vcp, z_vctrl, dev, band=(1e6, 2e7)):
    """C2 and C3 of the loaded filter from its measured node voltages per ampere into VCP: at
    VCTRL all of R3's current charges C3 and the v2i; at VCP the current left after R1 + C1 and
    R3 charges C2 and the pump. R1, C1 and R3 are the probed devices'. Returns the model's
    LoopFilter and its worst |Z_model / Z_measured - 1| at VCTRL over Z_BAND, in %."""
    f = np.asarray(f, float)
    z_vcp, z_vctrl = np.asarray(z_vcp, complex), np.asarray(z_vctrl, complex)
    if f.size != z_vcp.size or f.size != z_vctrl.size or not (
            np.all(np.isfinite(f)) and np.all(np.isfinite(z_vcp)) and np.all(np.isfinite(z_vctrl))):
        raise ValueError("the loaded filter's record is ragged or not finite")
    s = 2j * np.pi * f
    i_r3 = (z_vcp - z_vctrl) / dev["r3"]
    y3 = i_r3 / z_vctrl
    y1 = 1 / (dev["r1"] + 1 / (s * dev["c1"]))
    y2 = (1 - z_vcp * y1 - i_r3) / z_vcp
    c2, _ = neighbour_caps(f, y2, band)
    c3, _ = neighbour_caps(f, y3, band)
    if not (c2 > 0 and c3 > 0):
        raise ValueError(f"the loaded filter gives C2 = {c2:.3g} F, C3 = {c3:.3g} F")
    flt = linear.LoopFilter(dev["r1"], dev["c1"], c2, dev["r3"], c3)
    sel = (f >= Z_BAND[0]) & (f <= Z_BAND[1])
    return flt, 100 * float(np.max(np.abs(flt.z(s[sel]) / z_vctrl[sel] - 1)))


def loaded_filter(vdd, code, band, dev, rundir):
    """The filter with its neighbours at VL, VM and VH: the pump's and the v2i's capacitance
    alone, and the model's filter read from the loaded filter's measured impedances."""
    ring_lines = ring_input(spicelib.cells(), band)
    body = loaded_deck(vdd, code, band, ring_lines)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    figs, _ = spicelib.run(text, Path(rundir), "lf_loaded")
    for k, p in enumerate(AC_POINTS):
        vcp_dc = figs.get(f"vcp_dc{k}", math.nan)
        if not abs(vcp_dc - p * vdd) <= VCP_DC_TOL:
            raise SpiceError(f"the loaded filter's VCP sits at {vcp_dc:.4g} V, not at {p * vdd:.4g} V")
    out = {k: [] for k in ("vctrl", "c_pump", "g_pump", "c_v2i", "filter", "z_err_pct")}
    for k, p in enumerate(AC_POINTS):
        f, (ia, ib, vcp, vctrl) = read_wrdata(Path(rundir) / f"ac{k}.txt", 4)
        cp_, gp = neighbour_caps(f, -ia)
        cv, _ = neighbour_caps(f, -ib)
        i_net = 1 - vcp / (2j * np.pi * f * L_BIAS)
        flt, err = loaded_caps(f, vcp / i_net, vctrl / i_net, dev)
        out["vctrl"].append(p * vdd)
        out["c_pump"].append(cp_)
        out["g_pump"].append(gp)
        out["c_v2i"].append(cv)
        out["filter"].append(flt)
        out["z_err_pct"].append(err)
    return out


def v2i_fit(f, h, band=V2I_FIT):
    """The v2i's transfer ITUNE / VCTRL normalised to its size at the lowest frequency, fitted by
    (1 + c s) / (1 + a s + b s^2) over a band: ((zeros, poles) in rad/s, the measured lag at
    2.5 MHz in deg, the peak over the whole sweep in dB, the fit's worst error in the band in %)."""
    from scipy import optimize
    f, h = np.asarray(f, float), np.asarray(h, complex)
    if f.size < 5 or f.size != h.size or not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise ValueError("the v2i's transfer needs five or more finite points")
    if not h[0].real > 0:
        raise ValueError("ITUNE does not rise with VCTRL: the oscillator's gain has the wrong sign")
    h = h / abs(h[0])
    lag = -float(np.degrees(np.interp(np.log(V2I_LAG_AT), np.log(f), np.unwrap(np.angle(h)))))
    peak = float(20 * np.log10(np.max(np.abs(h))))
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 5:
        raise ValueError("fewer than five points in the v2i's fitting band")
    s = 2j * np.pi * f[sel]
    tau = 1 / (2 * np.pi * band[1])

    def model(x):
        a, b, c = x[0] * tau, x[1] * tau * tau, x[2] * tau
        return (1 + c * s) / (1 + a * s + b * s * s)

    def resid(x):
        e = np.log(model(x) / h[sel])
        return np.concatenate([e.real, e.imag])
    fit = optimize.least_squares(resid, [1.0, 0.1, 0.5], bounds=([0, 0, -10], [100, 100, 100]))
    a, b, c = fit.x[0] * tau, fit.x[1] * tau * tau, fit.x[2] * tau
    poles = np.roots([b, a, 1.0]) if b > 0 else np.array([-1 / a])
    if np.any(poles.real >= 0):
        raise ValueError(f"the v2i's fit is unstable (poles {poles})")
    zeros = np.array([-1 / c]) if abs(c) > 0 else np.array([])
    err = 100 * float(np.max(np.abs(model(fit.x) / h[sel] - 1)))
    return (zeros, poles), lag, peak, err


def v2i_deck(vdd, band, ring_lines, vlist):
    """The v2i into the ring's tuning input, fed by the bias block, VCTRL held by an AC source at
    each of vlist in turn: ITUNE / VCTRL from 100 kHz to 200 MHz at each point."""
    L = ["v2i transfer", "vsup VDD 0 {vdd}", "ven EN 0 {vdd}",
         "xb VDD 0 EN ibv ibu ibr iref vl vm vh bias",
         "xdu ibu ibu 0 0 sg13_lv_nmos w=2u l=1u", "xdi iref iref 0 0 sg13_lv_nmos w=2u l=1u",
         f"vct VCTRL 0 dc {vlist[0]:.6g} ac 1"]
    L += bits_lines("BAND", band, 4, vdd) + ring_lines
    L += ["xv2i VDD 0 EN VCTRL ibv BAND3 BAND2 BAND1 BAND0 itune v2i", "vs itune itr 0",
          "xri VDD 0 itr ibr ring_input", BIAS_NODESET.replace("xbias", "xb"), ".control"]
    for k, x in enumerate(vlist):
        L += [f"alter vct dc = {x:.6g}", "ac dec 20 1e5 2e8", f"wrdata v2i{k}.txt vs#branch", "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def v2i_transfers(vdd, band, rundir):
    """The v2i's transfer of one band at V2I_POINTS and VH + V2I_OVERDRIVE: (VCTRL list, [(f, h)])."""
    vlist = [x * vdd for x in V2I_POINTS] + [V2I_POINTS[-1] * vdd + V2I_OVERDRIVE]
    body = v2i_deck(vdd, band, ring_input(spicelib.cells(), band), vlist)
    text = body.splitlines()[0] + "\n" + spicelib.header() + spicelib.cells(body) + "\n" + \
        "\n".join(body.splitlines()[1:]) + "\n"
    spicelib.run(text, Path(rundir), "v2i")
    out = []
    for k in range(len(vlist)):
        f, (h,) = read_wrdata(Path(rundir) / f"v2i{k}.txt", 1)
        out.append((f, h))
    return vlist, out


def v2i_coefficients(zeros, poles):
    """(a, b, c) of (1 + c s) / (1 + a s + b s^2) from a fit's zero and one or two poles."""
    poles, zeros = np.atleast_1d(poles), np.atleast_1d(zeros)
    if poles.size == 2:
        a, b = float(np.real(-(1 / poles[0] + 1 / poles[1]))), float(np.real(1 / (poles[0] * poles[1])))
    elif poles.size == 1:
        a, b = float(np.real(-1 / poles[0])), 0.0
    else:
        raise ValueError(f"a fit with {poles.size} poles")
    c = float(np.real(-1 / zeros[0])) if zeros.size else 0.0
    return a, b, c


def v2i_roots(a, b, c):
    """(zeros, poles) in rad/s of (1 + c s) / (1 + a s + b s^2)."""
    if not (a > 0 and b >= 0):
        raise ValueError(f"the v2i's denominator 1 + {a:.3g} s + {b:.3g} s^2 is not stable")
    poles = np.roots([b, a, 1.0]) if b > 0 else np.array([-1 / a])
    zeros = np.array([-1 / c]) if c != 0 else np.array([])
    return zeros, poles


class V2iTable:
    """The v2i's fitted transfer at each band's points, read at a channel's VCTRL by linear
    interpolation of the fit's coefficients between the two points around it."""

    def __init__(self, fits):
        self.fits = {}
        for band, (vlist, items) in fits.items():
            if len(vlist) < 5 or len(vlist) != len(items) or np.any(np.diff(vlist) <= 0):
                raise ValueError(f"band {band}: the v2i needs five or more rising points")
            self.fits[band] = (np.asarray(vlist, float),
                               np.array([v2i_coefficients(*fit) for fit in items]))

    def at(self, band, vc):
        vlist, coef = self.fits[band]
        return v2i_roots(*(float(np.interp(vc, vlist, coef[:, k])) for k in range(3)))


# ---------------------------------------------------------------- divider

def divider_delay(freq, nint, rundir):
    """The transistor divider's delay (MMD with its P register, and retime) from the VCO edge
    that starts a division cycle to CLK_DIV, at freq, P = nint held: one VCO period plus the
    retime flop's clock-to-output (spice/mmd.sp). The VCO comes through the ring's output stage
    on the VCO net's wire and loads the MMD, retime and outbuf; P comes through the logic's
    output buffers; CLK_DIV loads a pfd and 30 fF of wiring. The run starts from 0 V (uic), since
    the TSPC cells' floating dynamic nodes can fail an operating point, and the first cycles are
    left out."""
    period = 1 / freq
    cycles = 8
    pbits = "\n".join(f"vs{n} S{n} 0 {'{vdd}' if b else 0}\nx{n} VDD 0 S{n} {n} logic_driver"
                      for n, b in bits("P", nint, 4))
    body = f"""divider delay
.include {ROOT}/benches/drivers.sp
vsup VDD 0 {{vdd}}
vck CKS 0 pulse(0 {{vdd}} 0.2n 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})
xdrv VDD 0 CKS VCO ring_output
cwvco VCO 0 8f
xmmd VDD 0 VCO P3 P2 P1 P0 MMD_OUT mmd
xrt VDD 0 VCO MMD_OUT CLK_DIV retime
xob VDD 0 VCO VDD CLK_OUT outbuf
cob CLK_OUT 0 200f
xpfd VDD 0 0 CLK_DIV UP UPB DN DNB pfd
cw CLK_DIV 0 30f
{pbits}
.option method=trap
.control
tran {period / 50:.4g} {(cycles + 1) * nint * period + 1e-9:.5g} 0 {period / 50:.4g} uic
set filetype=binary
write delay.raw v(vco) v(clk_div) v(xmmd.mod0)
.endc
.end
"""
    text = "divider delay\n" + spicelib.header() + spicelib.cells(body) + "\n" + body.split("\n", 1)[1]
    spicelib.run(text, Path(rundir), "delay")
    w = spicelib.read_raw(Path(rundir) / "delay.raw")
    return cycle_start_delay(w["time"], w["v(vco)"], w["v(xmmd.mod0)"], w["v(clk_div)"],
                             spicelib.vdd() / 2)


def cycle_start_delay(t, vco, mod0, clk_div, level):
    """Mean delay from each division cycle's first VCO edge (the last VCO rising edge before
    MOD0 rises) to the CLK_DIV rising edge that follows, over the cycles after the first three."""
    ev = spicelib.crossings(t, vco, level)
    em = spicelib.crossings(t, mod0, level)
    ed = spicelib.crossings(t, clk_div, level)
    out = []
    for m in em[3:]:
        start = ev[ev < m]
        after = ed[ed > m]
        if start.size and after.size:
            out.append(after[0] - start[-1])
    if len(out) < 3:
        raise SpiceError(f"divider delay: only {len(out)} division cycles seen")
    return float(np.mean(out))
