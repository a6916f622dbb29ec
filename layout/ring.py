# ring: the current-starved ring oscillator in rows of SG13_dev PCells (klayout -zz -r, -rd out=GDS)
import os
import klayout.db as db

# Every device of spice/ring.sp as (name, kind, drain, gate, source, finger w, l, fingers).
# Odd columns of a PCell are the drain, even ones the source; a device of m = k is one PCell
# with k fingers.
LEGS = [  # suffix, PMOS gate, NMOS gate, units
    ("B", "VBP", "ITUNE", 35), ("Q1", "VPQ1", "VNQ1", 17), ("Q2", "VPQ2", "VNQ2", 26),
    ("Q3", "VPQ3", "VNQ3", 42), ("0Q0", "VP0Q0", "VN0Q0", 4), ("0Q1", "VP0Q1", "VN0Q1", 1),
    ("0Q2", "VP0Q2", "VN0Q2", 5), ("0Q3", "VP0Q3", "VN0Q3", 6), ("1Q0", "VP1Q0", "VN1Q0", 8),
    ("1Q1", "VP1Q1", "VN1Q1", 2), ("1Q2", "VP1Q2", "VN1Q2", 10), ("1Q3", "VP1Q3", "VN1Q3", 12),
]

SWITCH_P = [
    ("XSPQ1A", "p", "VPQ1", "BB3", "VBP", 1, 0.13, 12), ("XSPQ1B", "p", "VPQ1", "BB2", "VBP", 1, 0.13, 12),
    ("XSPQ1L", "p", "VPQ1", "BAND3", "PQ1S", 0.6, 0.13, 1), ("XSPQ1M", "p", "PQ1S", "BAND2", "VDD", 0.6, 0.13, 1),
    ("XSPQ2", "p", "VPQ2", "BB3", "VBP", 1, 0.13, 32), ("XSPQ2L", "p", "VPQ2", "BAND3", "VDD", 0.6, 0.13, 1),
    ("XSPQ3", "p", "VPQ3", "BB2", "VPQ2", 1, 0.13, 16), ("XSPQ3L", "p", "VPQ3", "BAND2", "VDD", 0.6, 0.13, 1),
    ("XSP0Q0", "p", "VP0Q0", "BB0", "VBP", 1, 0.13, 2), ("XSP0Q0L", "p", "VP0Q0", "BAND0", "VDD", 0.6, 0.13, 1),
    ("XSP0Q1", "p", "VP0Q1", "BB0", "VPQ1", 1, 0.13, 1), ("XSP0Q1L", "p", "VP0Q1", "BAND0", "VDD", 0.6, 0.13, 1),
    ("XSP0Q2", "p", "VP0Q2", "BB0", "VPQ2", 1, 0.13, 2), ("XSP0Q2L", "p", "VP0Q2", "BAND0", "VDD", 0.6, 0.13, 1),
    ("XSP0Q3", "p", "VP0Q3", "BB0", "VPQ3", 1, 0.13, 2), ("XSP0Q3L", "p", "VP0Q3", "BAND0", "VDD", 0.6, 0.13, 1),
    ("XSP1Q0", "p", "VP1Q0", "BB1", "VBP", 1, 0.13, 4), ("XSP1Q0L", "p", "VP1Q0", "BAND1", "VDD", 0.6, 0.13, 1),
    ("XSP1Q1", "p", "VP1Q1", "BB1", "VPQ1", 1, 0.13, 1), ("XSP1Q1L", "p", "VP1Q1", "BAND1", "VDD", 0.6, 0.13, 1),
    ("XSP1Q2", "p", "VP1Q2", "BB1", "VPQ2", 1, 0.13, 4), ("XSP1Q2L", "p", "VP1Q2", "BAND1", "VDD", 0.6, 0.13, 1),
    ("XSP1Q3", "p", "VP1Q3", "BB1", "VPQ3", 1, 0.13, 4), ("XSP1Q3L", "p", "VP1Q3", "BAND1", "VDD", 0.6, 0.13, 1),
]

SWITCH_N = [
    ("XSNQ1A", "n", "VNQ1", "BAND3", "ITUNE", 0.5, 0.13, 12), ("XSNQ1B", "n", "VNQ1", "BAND2", "ITUNE", 0.5, 0.13, 12),
    ("XSNQ1L", "n", "VNQ1", "BB3", "NQ1S", 0.3, 0.13, 1), ("XSNQ1M", "n", "NQ1S", "BB2", "VSS", 0.3, 0.13, 1),
    ("XSNQ2", "n", "VNQ2", "BAND3", "ITUNE", 0.5, 0.13, 32), ("XSNQ2L", "n", "VNQ2", "BB3", "VSS", 0.3, 0.13, 1),
    ("XSNQ3", "n", "VNQ3", "BAND2", "VNQ2", 0.5, 0.13, 16), ("XSNQ3L", "n", "VNQ3", "BB2", "VSS", 0.3, 0.13, 1),
    ("XSN0Q0", "n", "VN0Q0", "BAND0", "ITUNE", 0.5, 0.13, 2), ("XSN0Q0L", "n", "VN0Q0", "BB0", "VSS", 0.3, 0.13, 1),
    ("XSN0Q1", "n", "VN0Q1", "BAND0", "VNQ1", 0.5, 0.13, 1), ("XSN0Q1L", "n", "VN0Q1", "BB0", "VSS", 0.3, 0.13, 1),
    ("XSN0Q2", "n", "VN0Q2", "BAND0", "VNQ2", 0.5, 0.13, 2), ("XSN0Q2L", "n", "VN0Q2", "BB0", "VSS", 0.3, 0.13, 1),
    ("XSN0Q3", "n", "VN0Q3", "BAND0", "VNQ3", 0.5, 0.13, 2), ("XSN0Q3L", "n", "VN0Q3", "BB0", "VSS", 0.3, 0.13, 1),
    ("XSN1Q0", "n", "VN1Q0", "BAND1", "ITUNE", 0.5, 0.13, 4), ("XSN1Q0L", "n", "VN1Q0", "BB1", "VSS", 0.3, 0.13, 1),
    ("XSN1Q1", "n", "VN1Q1", "BAND1", "VNQ1", 0.5, 0.13, 1), ("XSN1Q1L", "n", "VN1Q1", "BB1", "VSS", 0.3, 0.13, 1),
    ("XSN1Q2", "n", "VN1Q2", "BAND1", "VNQ2", 0.5, 0.13, 4), ("XSN1Q2L", "n", "VN1Q2", "BB1", "VSS", 0.3, 0.13, 1),
    ("XSN1Q3", "n", "VN1Q3", "BAND1", "VNQ3", 0.5, 0.13, 4), ("XSN1Q3L", "n", "VN1Q3", "BB1", "VSS", 0.3, 0.13, 1),
]

BIAS_P = [
    ("XCDP", "p", "VDD", "VBP", "VDD", 8, 4, 8), ("XMPD", "p", "VBP", "VBP", "VDD", 1, 0.26, 48),
    ("XMPF2", "p", "ITUNE", "VPF", "VDD", 1, 0.26, 8), ("XMPF", "p", "VPF", "VPF", "VDD", 1, 0.26, 1),
    ("XPKFP", "p", "VPF", "EN", "VDD", 0.3, 0.13, 1), ("XPKBP", "p", "VBP", "EN", "VDD", 0.3, 0.13, 1),
    ("XIB0P", "p", "BB0", "BAND0", "VDD", 0.6, 0.13, 1), ("XIB1P", "p", "BB1", "BAND1", "VDD", 0.6, 0.13, 1),
    ("XIB2P", "p", "BB2", "BAND2", "VDD", 0.6, 0.13, 1), ("XIB3P", "p", "BB3", "BAND3", "VDD", 0.6, 0.13, 1),
]

BIAS_N = [
    ("XCDN", "n", "VSS", "ITUNE", "VSS", 8, 4, 8), ("XMND", "n", "ITUNE", "ITUNE", "VSS", 0.5, 0.26, 44),
    ("XMNP", "n", "VBP", "ITUNE", "VSS", 0.5, 0.26, 48), ("XMNF", "n", "IB_RING", "IB_RING", "VSS", 1, 0.26, 4),
    ("XMNF2", "n", "VPF", "IB_RING", "VSS", 1, 0.26, 1),
    ("XIB0N", "n", "BB0", "BAND0", "VSS", 0.3, 0.13, 1), ("XIB1N", "n", "BB1", "BAND1", "VSS", 0.3, 0.13, 1),
    ("XIB2N", "n", "BB2", "BAND2", "VSS", 0.3, 0.13, 1), ("XIB3N", "n", "BB3", "BAND3", "VSS", 0.3, 0.13, 1),
]

# core pairs, PMOS over NMOS in the same columns, so the middle channel's stubs line up
CORE = [
    (("XPK2P", "p", "SP2", "EN", "VDD", 0.15, 0.13, 1), ("XPK1N", "n", "N1", "ENB", "VSS", 0.15, 0.13, 1)),
    (("XP1I", "p", "N1", "N3", "SP1", 4, 0.13, 8), ("XN1I", "n", "N1", "N3", "SN1", 2, 0.13, 8)),
    (("XB1P", "p", "B1", "N1", "VDD", 1, 0.13, 8), ("XB1N", "n", "B1", "N1", "VSS", 0.5, 0.13, 8)),
    (("XP2I", "p", "N2", "N1", "SP2", 4, 0.13, 8), ("XN2I", "n", "N2", "N1", "SN2", 2, 0.13, 8)),
    (("XB2P", "p", "B2", "N2", "VDD", 1, 0.13, 8), ("XB2N", "n", "B2", "N2", "VSS", 0.5, 0.13, 8)),
    (("XP3I", "p", "N3", "N2", "SP3", 4, 0.13, 8), ("XN3I", "n", "N3", "N2", "SN3", 2, 0.13, 8)),
    (("XB3P", "p", "B3", "N3", "VDD", 1, 0.13, 8), ("XB3N", "n", "B3", "N3", "VSS", 0.5, 0.13, 8)),
    (("XB4P", "p", "B4", "B2", "VDD", 2, 0.13, 1), ("XB4N", "n", "B4", "B2", "VSS", 1, 0.13, 1)),
    (("XO1P", "p", "VCO", "B4", "VDD", 6, 0.13, 1), ("XO1N", "n", "VCO", "B4", "VSS", 3, 0.13, 1)),
    (("XIENP", "p", "ENB", "EN", "VDD", 0.6, 0.13, 1), ("XIENN", "n", "ENB", "EN", "VSS", 0.3, 0.13, 1)),
    (None, ("XPK3N", "n", "SN3", "ENB", "VSS", 0.15, 0.13, 1)),
]

PORTS = ["VDD", "VSS", "EN", "ITUNE", "IB_RING", "BAND3", "BAND2", "BAND1", "BAND0", "VCO"]
POWER = ("VDD", "VSS")
STAGE_NODES = ("N1", "N2", "N3")

# layers
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
         m3=(30, 0), m3pin=(30, 2), m3text=(30, 25), m2pin=(10, 2), m2text=(10, 25), nwell=(31, 0),
         via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), topmetal1=(126, 0))

# placement and wiring (um)
GAP_N, GAP_P, GAP_TAP = 0.6, 0.8, 1.2
TRACK_W, POWER_W, TRACK_GAP = 0.28, 0.6, 0.32
TRUNK_W, POWER_TRUNK_W, TRUNK_GAP = 0.28, 0.8, 0.32
TAP_EVERY = 30.0
ROW_GAP = 0.5
STAGE_GAP = 0.6
CAP_SIDE, CAP_PITCH = 7.95, 9.6   # XCN1..3, MIM side as spice/ring.sp

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")
layer = {k: layout.layer(*v) for k, v in L.items()}


def snap(v, grid=0.01):
    return round(round(v / grid) * grid, 3)


def um(v):
    return int(round(v * 1000))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def shapes_of(cell, name):
    out = []
    for s in cell.shapes(layout.layer(*L[name])).each():
        if s.is_box() or s.is_polygon():
            b = s.bbox()
            out.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return out


class Device:
    """One PCell with its columns; gate on the drain side unless told otherwise."""

    def __init__(self, spec, drain_side, source_side, gate_side=None, stack=False):
        self.name, self.kind, self.d, self.g, self.s, w, l, m = spec
        self.cell = pcell("pmos" if self.kind == "p" else "nmos", w=f"{w * m:.3f}u", l=f"{l}u", ng=m)
        self.side = {"d": drain_side, "s": source_side}
        self.gate_side = gate_side or drain_side
        self.stack = stack
        m1 = sorted(set(shapes_of(self.cell, "m1")))
        centres = sorted({round((b[0] + b[2]) / 2, 3) for b in m1})
        self.columns = []
        for i, xc in enumerate(centres):
            ys = [b for b in m1 if abs((b[0] + b[2]) / 2 - xc) < 1e-3]
            self.columns.append((xc, min(b[1] for b in ys), max(b[3] for b in ys), "s" if i % 2 == 0 else "d"))
        poly = shapes_of(self.cell, "poly")
        self.poly_lo, self.poly_hi = min(b[1] for b in poly), max(b[3] for b in poly)
        self.poly_x0, self.poly_x1 = min(b[0] for b in poly), max(b[2] for b in poly)
        activ = shapes_of(self.cell, "activ")
        self.x0, self.x1 = min(b[0] for b in activ), max(b[2] for b in activ)
        self.width = self.x1 - self.x0
        self.gap = GAP_P if self.kind == "p" else GAP_N


class Tap:
    def __init__(self, kind, net, side):
        self.kind, self.net, self.side = kind, net, side
        self.cell = pcell("ntap1", w="1u", l="0.78u") if kind == "p" else pcell("ptap1", w="0.78u", l="0.78u")
        self.x0, self.x1 = 0.0, (1.0 if kind == "p" else 0.78)
        self.width = self.x1
        self.gap = GAP_TAP
        m1 = shapes_of(self.cell, "m1")
        self.m1 = (min(b[0] for b in m1), min(b[1] for b in m1), max(b[2] for b in m1), max(b[3] for b in m1))


def place_row(items, taps):
    """x of each device in a row, with a tap wherever the last one is TAP_EVERY away."""
    placed, x, last_tap = [], 0.0, None
    for item in items:
        if last_tap is None or x + item.width - last_tap > TAP_EVERY:
            tap = Tap(*taps)
            placed.append((tap, x))
            last_tap = x + tap.width / 2
            x += tap.width + GAP_TAP
        placed.append((item, x - item.x0))
        x += item.width + item.gap
    placed.append((Tap(*taps), x + GAP_TAP - item.gap))
    return placed


class Row:
    """Devices on one active line at y = 0 (local); channels below and above hold M2 tracks."""

    def __init__(self, name, placed):
        self.name, self.placed = name, placed
        self.points = {"up": [], "down": []}   # (net, x, y_from) stubs into a channel
        self.stacks = []                       # (net, x, y) gate via stacks to a fixed trunk
        self.poly = []
        self.pads = []                         # (x, y) gate contacts
        self.lo, self.hi = 0.0, 0.0
        for item, x in placed:
            if isinstance(item, Tap):
                xc = x + (item.m1[0] + item.m1[2]) / 2
                yfrom = item.m1[3] if item.side == "up" else item.m1[1]
                self.points[item.side].append((item.net, xc, yfrom))
                self.hi, self.lo = max(self.hi, 1.3), min(self.lo, -0.3)
                continue
            self.add_device(item, x)

    def add_device(self, dev, x):
        for xc, y0, y1, term in dev.columns:
            side = dev.side[term]
            net = dev.d if term == "d" else dev.s
            self.points[side].append((net, x + xc, y1 if side == "up" else y0))
        # gate bar, contact beyond the first column whose stub leaves on the other side
        free = [c for c in dev.columns if dev.side[c[3]] != dev.gate_side]
        if not free:
            raise ValueError(f"{dev.name}: no free column for the gate contact")
        xc, y0, y1, _ = free[0]
        xc += x
        if dev.gate_side == "up":
            c0 = max(dev.poly_hi + 0.04, y1 + 0.18)
            self.poly.append((min(x + dev.poly_x0, xc - 0.15), dev.poly_hi - 0.03, max(x + dev.poly_x1, xc + 0.15), c0 + 0.23))
            ycont, yfrom = c0 + 0.08, c0 + 0.16
        else:
            c1 = min(dev.poly_lo - 0.04, y0 - 0.18)
            self.poly.append((min(x + dev.poly_x0, xc - 0.15), c1 - 0.23, max(x + dev.poly_x1, xc + 0.15), dev.poly_lo + 0.03))
            ycont, yfrom = c1 - 0.08, c1 - 0.16
        self.pads.append((xc, ycont))
        if dev.stack:
            ys = ycont + (0.75 if dev.gate_side == "up" else -0.75)
            self.stacks.append((dev.g, xc, ys, ycont))
        else:
            self.points[dev.gate_side].append((dev.g, xc, yfrom))
        self.hi = max(self.hi, self.poly[-1][3] + (0.95 if dev.stack and dev.gate_side == "up" else 0))
        self.lo = min(self.lo, self.poly[-1][1] - (0.95 if dev.stack and dev.gate_side == "down" else 0))
        for c in dev.columns:
            self.hi, self.lo = max(self.hi, c[2]), min(self.lo, c[1])


def tracks_for(points):
    nets = []
    for net, _, _ in points:
        if net not in nets:
            nets.append(net)
    return nets


# ---------------------------------------------------------------- rows
def leg_row(stage, kind):
    devs = []
    for suffix, gate_p, gate_n, units in LEGS:
        if kind == "p":
            spec = (f"XP{stage}{suffix}", "p", f"SP{stage}", gate_p, "VDD", 1, 0.26, units)
            devs.append(Device(spec, "down", "up", stack=True))
        else:
            spec = (f"XN{stage}{suffix}", "n", f"SN{stage}", gate_n, "VSS", 0.5, 0.26, units)
            devs.append(Device(spec, "up", "down", stack=True))
    if kind == "p":
        return place_row(devs, ("p", "VDD", "up"))
    return place_row(devs, ("n", "VSS", "down"))


def core_rows():
    """PMOS and NMOS core rows in the same columns, drains and gates into the middle channel."""
    prow, nrow, x = [], [], 0.0
    for i, (p, n) in enumerate(CORE):
        if i % 4 == 0:
            tp, tn = Tap("p", "VDD", "up"), Tap("n", "VSS", "down")
            prow.append((tp, x))
            nrow.append((tn, x))
            x += 1.0 + GAP_TAP
        dp = Device(p, "down", "up") if p else None
        if p and p[0] == "XPK2P":
            dp = Device(p, "up", "up", gate_side="down")
        dn = Device(n, "up", "down") if n else None
        if n and n[0] == "XPK3N":
            dn = Device(n, "down", "down", gate_side="up")
        width = max(d.width for d in (dp, dn) if d)
        for d, row in ((dp, prow), (dn, nrow)):
            if d:
                row.append((d, x - d.x0))
        x += width + GAP_P
    prow.append((Tap("p", "VDD", "up"), x + GAP_TAP - GAP_P))
    nrow.append((Tap("n", "VSS", "down"), x + GAP_TAP - GAP_P))
    return prow, nrow


def plain_row(specs, kind, drain_side, source_side):
    devs = [Device(s, drain_side, source_side) for s in specs]
    if kind == "p":
        return place_row(devs, ("p", "VDD", source_side))
    return place_row(devs, ("n", "VSS", source_side))


# bottom to top; ncore and pcore share the middle channel
pcore, ncore = core_rows()
order = [
    ("nbias", plain_row(BIAS_N, "n", "up", "down")),
    ("nswitch", plain_row(SWITCH_N, "n", "up", "down")),
    ("nleg3", leg_row(3, "n")),
    ("nleg2", leg_row(2, "n")),
    ("nleg1", leg_row(1, "n")),
    ("ncore", ncore),
    ("pcore", pcore),
    ("pleg1", leg_row(1, "p")),
    ("pleg2", leg_row(2, "p")),
    ("pleg3", leg_row(3, "p")),
    ("pswitch", plain_row(SWITCH_P, "p", "up", "down")),
    ("pbias", plain_row(BIAS_P, "p", "down", "up")),
]
MIDDLE = 5

# rows centred on the widest, the core pair by one shift
def right(placed):
    return max(x + it.x1 for it, x in placed)


widest = max(right(p) for _, p in order)
rows = []
for name, placed in order:
    w = right(pcore) if name == "ncore" else right(placed)
    shift = snap((widest - w) / 2)
    rows.append(Row(name, [(it, x + shift) for it, x in placed]))

# ---------------------------------------------------------------- channels and rows in y
channels = []   # dict(nets, y of each net, x span of each net)
y = 0.0


def new_channel(nets, y0):
    y0 = snap(y0)
    ys, yy = {}, y0 + TRACK_GAP
    for n in nets:
        w = POWER_W if n in POWER else TRACK_W
        space = STAGE_GAP if n in STAGE_NODES else 0
        ys[n] = (snap(yy + space + w / 2), w)
        yy += w + TRACK_GAP + space
    ch = dict(nets=nets, y=ys, span={}, lo=y0, hi=snap(yy))
    channels.append(ch)
    return ch


for i, r in enumerate(rows):
    down_nets = tracks_for(r.points["down"])
    if i == MIDDLE + 1:
        ch_down = channels[-1]
    else:
        ch_down = new_channel(down_nets, y)
        y = ch_down["hi"] + ROW_GAP
    r.ch_down = ch_down
    r.y = snap(y - r.lo)
    y = r.y + r.hi + ROW_GAP
    up_nets = tracks_for(r.points["up"])
    if i == MIDDLE:
        up_nets = tracks_for(r.points["up"] + rows[i + 1].points["down"])
        # stage nodes in the middle of the channel, spaced apart alike
        up_nets = [n for n in up_nets if n not in STAGE_NODES]
        half = len(up_nets) // 2
        up_nets = up_nets[:half] + list(STAGE_NODES) + up_nets[half:]
    r.ch_up = new_channel(up_nets, y)
    y = r.ch_up["hi"] + ROW_GAP


def span(ch, net, x):
    a, b = ch["span"].get(net, (x, x))
    ch["span"][net] = (min(a, x), max(b, x))


# ---------------------------------------------------------------- devices, stubs and vias
for r in rows:
    for item, x in r.placed:
        top.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(um(x), um(r.y))))
    for x0, y0, x1, y1 in r.poly:
        box("poly", x0, r.y + y0, x1, r.y + y1)
    for xc, yc in r.pads:
        cut("cont", xc, r.y + yc, 0.16)
        box("m1", xc - 0.13, r.y + yc - 0.08, xc + 0.13, r.y + yc + 0.08)
    for side, ch in (("up", r.ch_up), ("down", r.ch_down)):
        for net, xc, yfrom in r.points[side]:
            yt = ch["y"][net][0]
            box("m1", xc - 0.08, r.y + yfrom, xc + 0.08, yt + (0.145 if side == "up" else -0.145))
            box("m1", xc - 0.105, yt - 0.145, xc + 0.105, yt + 0.145)
            cut("via1", xc, yt)
            span(ch, net, xc)

# gate via stacks and their fixed trunks
trunks = []   # (net, x, y0, y1, width)
fixed = {}
for r in rows:
    for net, xc, ys, ycont in r.stacks:
        yy = r.y + ys
        box("m1", xc - 0.08, r.y + ycont, xc + 0.08, yy)
        box("m1", xc - 0.105, yy - 0.145, xc + 0.105, yy + 0.145)
        cut("via1", xc, yy)
        box("m2", xc - 0.19, yy - 0.19, xc + 0.19, yy + 0.19)
        cut("via2", xc, yy)
        fixed.setdefault((net, round(xc, 3)), []).append(yy)

# ---------------------------------------------------------------- trunks on Metal3
net_tracks = {}
for ci, ch in enumerate(channels):
    for net in ch["span"]:
        net_tracks.setdefault(net, []).append(ci)


def free(x, y0, y1, w):
    for _, tx, ty0, ty1, tw in trunks:
        if abs(tx - x) < (w + tw) / 2 + TRUNK_GAP and y0 < ty1 + 0.5 + TRUNK_GAP and ty0 < y1 + 0.5 + TRUNK_GAP:
            return False
    return True


y_middle = (rows[MIDDLE].ch_up["lo"] + rows[MIDDLE].ch_up["hi"]) / 2
far = set()
for (net, xc), ys in sorted(fixed.items()):
    near = [ci for ci in net_tracks.get(net, []) if (channels[ci]["lo"] < y_middle) == (ys[0] < y_middle)]
    if len(near) < len(net_tracks.get(net, [])):
        far.add(net)
    yl = [channels[ci]["y"][net][0] for ci in near] + ys
    if not free(xc, min(yl), max(yl), TRUNK_W):
        raise RuntimeError(f"fixed trunk of {net} at {xc} collides")
    trunks.append((net, xc, min(yl), max(yl), TRUNK_W))
    for ci in near:
        span(channels[ci], net, xc)

fixed_nets = {n for n, _ in fixed} - far
x_left = min(min(x + it.x0 for it, x in r.placed) for r in rows)
x_right = max(max(x + it.x1 for it, x in r.placed) for r in rows)
for net in sorted(net_tracks, key=lambda n: (n not in POWER, n)):
    cis = net_tracks[net]
    if net in fixed_nets:
        continue
    if net in POWER:
        yl = [channels[ci]["y"][net][0] for ci in cis]
        n_trunks = int((x_right - x_left) / 25) + 2
        for k in range(n_trunks):
            x = snap(x_left + 0.5 + k * (x_right - x_left - 1.0) / (n_trunks - 1))
            while not free(x, min(yl), max(yl), POWER_TRUNK_W):
                x = snap(x + 0.1)
            trunks.append((net, x, min(yl), max(yl), POWER_TRUNK_W))
        for ci in cis:
            span(channels[ci], net, x_left)
            span(channels[ci], net, x_right)
        continue
    if len(cis) < 2 and net not in PORTS:
        continue
    yl = [channels[ci]["y"][net][0] for ci in cis]
    xs = [v for ci in cis for v in channels[ci]["span"][net]]
    x0 = snap(sum(xs) / len(xs), 0.05)
    y_hi = max(yl) + (1.0 if len(cis) == 1 else 0)
    for k in range(2000):
        x = snap(x0 + (k // 2 + 1) * 0.05 * (1 if k % 2 else -1) if k else x0)
        if free(x, min(yl), y_hi, TRUNK_W):
            break
    else:
        raise RuntimeError(f"no room for the trunk of {net}")
    trunks.append((net, x, min(yl), y_hi, TRUNK_W))
    for ci in cis:
        span(channels[ci], net, x)

# stage nodes run the whole core, so the three carry the same wire
core_ch = rows[MIDDLE].ch_up
a = min(core_ch["span"][n][0] for n in STAGE_NODES)
b = max(core_ch["span"][n][1] for n in STAGE_NODES)
for n in STAGE_NODES:
    core_ch["span"][n] = (a, b)

for ch in channels:
    for net, (a, b) in ch["span"].items():
        yc, w = ch["y"][net]
        box("m2", a - 0.3, yc - w / 2, b + 0.3, yc + w / 2)

for net, x, y0, y1, w in trunks:
    box("m3", x - w / 2, y0 - 0.25, x + w / 2, y1 + 0.25)
    for ci in net_tracks.get(net, []):
        yc = channels[ci]["y"][net][0]
        if y0 - 1e-6 <= yc <= y1 + 1e-6:
            cut("via2", x, yc)

# ---------------------------------------------------------------- stage-node capacitors
# Each MIM sits below its own stage node's track, over the NMOS core, and every one is drawn with
# its via stack and TopMetal1 strap at the same offsets, so the three nodes carry the same metal.
# The Metal5 bottom plates are VSS and shield the top plates from the wiring below.
cap_cell = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
x_core = snap(sum(core_ch["span"]["N1"]) / 2)
cap_x = [snap(x_core + (k - 1) * CAP_PITCH) for k in range(3)]
strap_y = rows[MIDDLE].ch_down["y"]["VSS"][0] - 0.3
vss_trunks = [x for net, x, _, y1, _ in trunks
              if net == "VSS" and y1 > strap_y and abs(x - x_core) < 2 * CAP_PITCH]
box("m4", min(cap_x + vss_trunks) - 0.5, strap_y - 0.3, max(cap_x + vss_trunks) + 0.5, strap_y + 0.3)
for x in vss_trunks:
    cut("via3", x - 0.21, strap_y)
    cut("via3", x + 0.21, strap_y)

for node, xc in zip(STAGE_NODES, cap_x):
    yc = core_ch["y"][node][0]
    if not free(xc, yc - 0.2, yc + 0.2, 0.4):
        raise RuntimeError(f"no room for the stack of {node} at {xc}")

    # stack from the node's Metal2 track to TopMetal1
    cut("via2", xc, yc)
    box("m3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    cut("via3", xc, yc)
    box("m4", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    cut("via4", xc, yc)
    box("m5", xc - 0.31, yc - 0.31, xc + 0.31, yc + 0.31)
    cut("topvia1", xc, yc, 0.42)

    # MIM below it; its top plate comes up to the stack on TopMetal1
    mim_top = yc - 0.71 - 0.6
    mim_x0, mim_y0 = xc - CAP_SIDE / 2, mim_top - CAP_SIDE
    top.insert(db.CellInstArray(cap_cell.cell_index(), db.Trans(um(mim_x0), um(mim_y0))))
    box("topmetal1", xc - 0.82, mim_top - 1.5, xc + 0.82, yc + 0.82)

    # bottom plate to the VSS strap on Metal4
    plate_y0 = mim_y0 - 0.6
    box("m4", xc - 0.3, strap_y - 0.3, xc + 0.3, plate_y0 + 1.2)
    cut("via4", xc, plate_y0 + 0.45)
    cut("via4", xc, plate_y0 + 0.9)

# ---------------------------------------------------------------- wells and ports
prow_hi = rows[-1].y + rows[-1].hi
box("nwell", x_left - 1.0, rows[MIDDLE + 1].y - 0.6, x_right + 1.0, prow_hi + 0.6)

for net in PORTS:
    t = [tr for tr in trunks if tr[0] == net]
    if t:
        _, x, y0, y1, w = max(t, key=lambda tr: tr[3])
        pin = ("m3pin", "m3text", x - w / 2, y1 - 0.5, x + w / 2, y1)
    else:
        ci = net_tracks[net][0]
        a, b = channels[ci]["span"][net]
        yc, w = channels[ci]["y"][net]
        pin = ("m2pin", "m2text", a, yc - w / 2, a + 0.5, yc + w / 2)
    lp, lt, x0, y0, x1, y1 = pin
    box(lp, x0, y0, x1, y1)
    for name in (lp, lt):
        top.shapes(layer[name]).insert(db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))

out = globals().get("out", "build/ring.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
bb = top.dbbox()
print(f"ring: {bb.width():.2f} x {bb.height():.2f} um, {len(trunks)} trunks, {len(channels)} channels")
layout.write(out)
