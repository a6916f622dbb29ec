"""cocotb: rtl/mash111.sv driven edge by edge against model/mash.py (bit-exact P).

Inputs change on the falling edge of CLK_DIV; P is read after each rising edge. Run by
tests/cocotb/run.py (and benches/rtl.py, which prints failures = N).
"""
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

M = mash.M
L = mash.LATENCY
PERIOD_NS = 10


def segments(*segs):
    """(cycles, rst, en, nint, frac) segments -> per-edge arrays rst, en, nint, frac."""
    cols = [[], [], [], []]
    for n, *vals in segs:
        for c, v in zip(cols, vals):
            c.append(np.broadcast_to(np.asarray(v, np.int64), (n,)))
    return [np.concatenate(c) for c in cols]


async def start_clock(dut):
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False))


async def drive(dut, rst, en, nint, frac):
    """Apply one word an edge (set while the clock is low); return P after each edge."""
    p = np.empty(len(rst), np.int64)
    for k in range(len(rst)):
        dut.rst_n.value = 0 if rst[k] else 1
        dut.en.value = int(en[k])
        dut.nint.value = int(nint[k])
        dut.frac.value = int(frac[k])
        await RisingEdge(dut.clk)
        await ReadOnly()
        p[k] = dut.p.value.to_unsigned()
        await FallingEdge(dut.clk)
    return p


def check(dut, p, rst, en, nint, frac):
    p_mod, _ = mash.mash111(nint, frac, en, rst)
    bad = np.flatnonzero(p != p_mod)
    assert bad.size == 0, (f"{bad.size} of {p.size} edges differ, first at {bad[0]}: "
                           f"RTL {p[bad[0]]}, model {p_mod[bad[0]]}")
    dut._log.info("%d edges bit-exact", p.size)


def running_sum(p, rst, en, nint, frac):
    """sum of P[n] - N[n-L] after the last reset (N = 15 for the L edges before it)."""
    word = mash.word_value(nint, frac, np.asarray(en, bool))
    start = int(np.flatnonzero(rst)[-1]) + 1
    lagged = np.concatenate([np.full(L, float(mash.P_RESET)), word[start:]])[:-L]
    return np.cumsum(p[start:] - lagged)


@cocotb.test()
async def reset_from_x_and_random(dut):
    """R10 (first test, so the simulation starts all-X): from an all-X start P is 15 as soon as reset is asserted, with no clock edge;
    random flop contents are cleared by reset; an all-zero LFSR is left at the next edge;
    P holds 15 for L edges after the release."""
    await start_clock(dut)
    for _ in range(3):
        await RisingEdge(dut.clk)
    await ReadOnly()
    assert not dut.p.value.is_resolvable, "P defined before any reset"
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    assert dut.p.value.to_unsigned() == 15
    assert dut.lfsr.value.to_unsigned() == mash.SEED != 0

    rng = np.random.default_rng(11)
    dut.rst_n.value = 1
    dut.en.value = 1
    dut.nint.value = 8
    dut.frac.value = 1 << 19
    for name, bits in [("acc1", 20), ("acc2", 20), ("acc3", 20), ("lfsr", 23)]:
        getattr(dut, name).value = int(rng.integers(0, 1 << bits))
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    for name in ("acc1", "acc2", "acc3"):
        assert getattr(dut, name).value.to_unsigned() == 0, f"{name} not cleared by reset"
    assert dut.p.value.to_unsigned() == 15

    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.lfsr.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert dut.lfsr.value.to_unsigned() != 0, "the LFSR stayed all-zero"
    await FallingEdge(dut.clk)

    stim = segments((3, 1, 1, 9, 777), (200, 0, 1, 9, 777))
    p = await drive(dut, *stim)
    assert np.all(p[:3 + L] == 15)
    check(dut, p, *stim)


@cocotb.test()
async def dc_words(dut):
    """DC words incl. near-integer F, each after a reset, bit-exact."""
    await start_clock(dut)
    segs = []
    for nint, f in [(8, 1), (8, 2), (7, 1 << 19), (9, (1 << 20) - 2), (9, (1 << 20) - 1),
                    (8, 105), (7, 699051)]:
        segs += [(2, 1, 1, nint, f), (1500, 0, 1, nint, f)]
    stim = segments(*segs)
    check(dut, await drive(dut, *stim), *stim)


@cocotb.test()
async def ramps_across_integers(dut):
    """R2: stepped ramps 7.99 -> 8.01 -> 7.99 and 8.99 -> 9.01 -> 8.99 (and the reverse):
    bit-exact, and the running sum of (P - N) within +-2 at every edge."""
    await start_clock(dut)
    for a, b in [(7.99, 8.01), (8.99, 9.01), (8.01, 7.99), (9.01, 8.99)]:
        values = np.concatenate([np.full(300, a), np.repeat(np.linspace(a, b, 21), 30),
                                 np.repeat(np.linspace(b, a, 21), 30), np.full(300, a)])
        nint, frac = mash.split_word(values)
        stim = segments((2, 1, 1, nint[0], frac[0]), (values.size, 0, 1, nint, frac))
        p = await drive(dut, *stim)
        check(dut, p, *stim)
        s = running_sum(p, *stim)
        assert np.max(np.abs(s)) < 2, f"{a} -> {b}: running sum reaches {np.max(np.abs(s))}"


@cocotb.test()
async def modes_and_change_to_integer(dut):
    """Integer mode (P = nint after L edges), restart of fractional mode from the cleared
    state, and R11: a change that ends on 8.0 stays fractional at F = 1; bit-exact."""
    await start_clock(dut)
    values = np.concatenate([np.full(200, 8.3), np.repeat(np.linspace(8.3, 8.0, 31), 20),
                             np.full(800, 8.0)])
    nint, frac = mash.split_word(values)
    assert frac[-1] == 1
    stim = segments((2, 1, 0, 0, 0), (60, 0, 0, 9, 0), (values.size, 0, 1, nint, frac),
                    (50, 0, 0, 7, 0), (600, 0, 1, 7, 3), (30, 0, 0, 10, 0))
    p = await drive(dut, *stim)
    check(dut, p, *stim)
    assert np.all(p[2 + L:62] == 9) and np.all(p[-(30 - L):] == 10)
    rng = np.random.default_rng(5)
    n = 3000
    stim = segments((2, 1, 1, 8, 1), (n, 0, 1, rng.integers(7, 10, n), rng.integers(1, M, n)))
    check(dut, await drive(dut, *stim), *stim)
