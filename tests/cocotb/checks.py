"""Checks shared by the closed-loop tests: the held channel, the trim, unknown outputs."""
import math

import cocotb
from cocotb.triggers import Timer

import logic_bench as lb

OUTPUTS = ("PRDATA", "PREADY", "PSLVERR", "EN", "BAND", "ICP", "FORCE", "FSEL", "OE", "P", "LOCK")
LOCK_PPM = 50                    # the lock row's limit, on a 2 us mean
TRIM_FC, TRIM_R1, TRIM_UNIT = 1.9e6, 11e3, 1.02e-6  # a code's settled charge per phase error
FREF = 100e6


def trim_k():
    """ICP = K N / dc: fc = Icp R1 Kvco / (2 pi N), Kvco = dc (15 Fref / 8192) / (vdd / 4) and
    Icp in units that scale with vdd; at 1.2 V the segment is 0.3 V."""
    hz_per_count = CAL_MODULUS * FREF / lb.SEG_CYCLES
    return 2 * math.pi * TRIM_FC * 0.3 / (TRIM_R1 * hz_per_count * TRIM_UNIT)


CAL_MODULUS = lb.CAL_MODULUS
K_TRIM_X16 = 27892               # doc/logic.md, trim: K x 16 in the integer form


def icp_exact(word, dc):
    """The trim's integer form: floor((K16 W[23:8] + dc 2^15) / (dc 2^16)), clamped to 1..63."""
    if dc <= 0:
        return 63
    q = (K_TRIM_X16 * ((word & 0xFFFFFF) >> 8) + (dc << 15)) // (dc << 16)
    return min(max(q, 1), 63)


async def cal_table(bench):
    """(bands calibrated, [(VL, VM, VH) counts], SEG (lo, hi), CALINFO)."""
    info = await bench.read(lb.CALINFO)
    nb = (info >> 8) & 0x1F
    table = []
    for b in range(16):
        lm = await bench.read(lb.CAL_LM + lb.CAL_STRIDE * b)
        h = await bench.read(lb.CAL_H + lb.CAL_STRIDE * b)
        table.append((lm & 0xFFF, (lm >> 16) & 0xFFF, h & 0xFFF))
    seg = await bench.read(lb.SEG)
    return nb, table, (seg & 0xFFFF, seg >> 16), info


def segment_dc(word, band, table, seg, info):
    """The count difference trim uses for a word in a band: the 8192-cycle recount where it is
    that segment, else the table's 1024-cycle counts times 8. Returns (segment, dc)."""
    vl, vm, vh = table[band]
    t = (word & 0xFFFFFF) >> 10                       # N x 1024 = 15 x the word's count
    upper = t >= 15 * vm
    if (info >> 16) & 1 and (info & 0xF) == band and ((info >> 4) & 1) == upper:
        return upper, seg[1] - seg[0]
    lo, hi = (vm, vh) if upper else (vl, vm)
    return upper, 8 * (hi - lo)


def holds(word, counts):
    """The band holds the word with a 3 % guard (counts at VL and VH)."""
    t = (word & 0xFFFFFF) >> 10
    return counts[0] * 1545 <= t * 100 <= counts[2] * 1455


async def check_trim(bench, word):
    """ICP as driven against the trim formula for the band driven and the word."""
    nb, table, seg, info = await cal_table(bench)
    band = lb.value(bench.dut.BAND)
    icp = lb.value(bench.dut.ICP)
    upper, dc = segment_dc(word, band, table, seg, info)
    want = icp_exact(word, dc)
    assert icp == want, f"ICP {icp}, trim formula {want} (band {band}, segment {int(upper)}, dc {dc})"
    n = lb.n_of(word)
    ideal = trim_k() * n / dc
    assert abs(icp - ideal) <= 0.5 + 1e-9 or icp in (1, 63), \
        f"ICP {icp} against round(K N / dc) = {ideal:.2f} (K {trim_k():.2f})"
    return band, icp, dc


async def check_held(bench, n, status=None, window_us=2.0):
    """The channel is held: HOLD, LOCK, OE, no error bits, BUSY low, LOCK and OE pins high, and
    the mean frequency over the next window within LOCK_PPM of N Fref."""
    s = status if status is not None else await bench.status()
    name = lb.STATE_NAME.get(lb.state_of(s), lb.state_of(s))
    assert lb.state_of(s) == lb.STATE["HOLD"], f"state {name}, STATUS 0x{s:08x}"
    for bit, what in ((lb.S_LOCK, "LOCK"), (lb.S_OE, "OE")):
        assert s & bit, f"{what} low in STATUS 0x{s:08x}"
    for bit, what in ((lb.S_BUSY, "BUSY"), (lb.S_CAL_ERR, "CAL_ERR"), (lb.S_DIV_DEAD, "DIV_DEAD"),
                      (lb.S_LOCK_TO, "LOCK_TO")):
        assert not s & bit, f"{what} set in STATUS 0x{s:08x}"
    assert lb.value(bench.dut.OE) == 1 and lb.value(bench.dut.LOCK) == 1
    t1 = bench.now()
    await bench.wait_us(window_us)
    f = bench.freq(t1, bench.now())
    err = (f / (n * FREF) - 1) * 1e6
    assert abs(err) <= LOCK_PPM, f"held at {f / 1e6:.4f} MHz, {err:.1f} ppm from {n * 100:.4f} MHz"
    bench.dut._log.info("held %.6f MHz (%.2f ppm), band %d, ICP %d", f / 1e6, err,
                        lb.value(bench.dut.BAND), lb.value(bench.dut.ICP))
    return f


def watch_unknown(bench, period_ns=100):
    """Samples every output each period from now on; X or Z found go into the returned list."""
    found = []

    async def run():
        while True:
            for name in OUTPUTS:
                v = getattr(bench.dut, name).value
                if not v.is_resolvable:
                    found.append((round(bench.now() * 1e9), name, str(v)))
            await Timer(period_ns, unit="ns")

    cocotb.start_soon(run())
    return found
