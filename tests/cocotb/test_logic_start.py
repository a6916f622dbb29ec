"""poise_logic in the closed loop: cold start on one plant parameter set (PLANT_CASE)."""
import cocotb
from cocotb.triggers import Timer

import logic_bench as lb
from checks import cal_table, check_held, check_trim, holds, watch_unknown

# word for each parameter set: the ends of the range where the corner makes them hardest
WORDS = {"tt": 8.2, "ss_hot": 9.95, "ff_cold": 7.05, "beyond_slow": 10.0, "beyond_fast": 7.0}
DIV_TOP_MHZ = 2430                 # DIVTOP's reset


@cocotb.test()
async def cold_start(dut):
    """Cold start from an all-X simulation: calibration of every band up to the first refused,
    recount, trim, VM, lock; then LOCK, OE and the word's frequency within 50 ppm. No output is X
    or Z at any sampled CLK_REF edge after the release."""
    bench = lb.LogicBench(dut, lb.case_name())
    n = WORDS[bench.corner.name]
    await bench.start()
    unknown = watch_unknown(bench)
    s = await bench.start_up(n)
    await check_held(bench, n, s)
    await check_table(bench)
    await check_choice(bench, n)
    await check_trim(bench, lb.word_of(n))
    await Timer(1, unit="ns")
    assert not unknown, f"X or Z after the release: {unknown[:5]}"


def count_of(f_hz):
    """CLK_DIV cycles at modulus 15 over 1024 reference cycles."""
    return f_hz / (lb.CAL_MODULUS * 100e6) * lb.CAL_CYCLES


def refused(counts, top_mhz=DIV_TOP_MHZ):
    """Calibration ends at a band whose VL count reaches 956 (1400 MHz) or whose 1.15 x 1.12 x
    f(VH) passes the divider's top: 483 cH > 256 x top in MHz."""
    return counts[0] >= 956 or 483 * counts[2] > 256 * top_mhz


async def check_table(bench, top_mhz=DIV_TOP_MHZ):
    """Every calibrated band's VL, VM and VH counts within 2 of the plant's band table, and the
    calibration stopped at the first band that it refuses on its own counts (T5, Q4)."""
    nb, table, _, _ = await cal_table(bench)
    bands = bench.corner.bands_hz
    for b in range(nb):
        assert not refused(table[b], top_mhz), f"band {b} calibrated on counts {table[b]}"
    if nb < 16:
        assert refused(table[nb], top_mhz), f"calibration stopped at band {nb}, counts {table[nb]}"
    plant = [tuple(count_of(bands[b][p]) for p in (0, 2, 4)) for b in range(16)]
    near = [b for b in range(16) if refused(tuple(c + 2 for c in plant[b]), top_mhz)]
    assert nb >= (near[0] if near else 16), f"{nb} bands calibrated, the plant's refusal near {near[:1]}"
    for b in range(nb):
        for k, point in enumerate((0, 2, 4)):
            want = count_of(bands[b][point])
            assert abs(table[b][k] - want) <= 2, \
                f"band {b} point {k}: count {table[b][k]}, plant {want:.1f}"


async def check_choice(bench, n):
    """The band driven holds the word with the 3 % guard and is the nearest VM among those that do."""
    nb, table, _, _ = await cal_table(bench)
    w = lb.word_of(n)
    t = w >> 10
    holding = [b for b in range(nb) if holds(w, table[b])]
    assert holding, f"no calibrated band holds {n}"
    want = min(holding, key=lambda b: (abs(t - 15 * table[b][1]), b))
    band = lb.value(bench.dut.BAND)
    assert band == want, f"band {band} driven, {want} holds {n} nearest its VM (of {holding})"
