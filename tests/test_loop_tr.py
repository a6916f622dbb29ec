"""Known-answer tests of the loop_tr and power benches' measurements (benches/loop_tr.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_tr as L                    # noqa: E402

VDD = 1.2
LEVEL = VDD / 2
T = 1.2e-9                             # VCO period
TCQ = 0.2e-9                           # retime flop: CLK_DIV rises this long after its VCO edge
RAMP = 10e-12
GRID = 5e-12


def pulses(t, rises, highs):
    """A rail-to-rail wave with the given rising edges (mid-rail) and high times."""
    bx, by = [t[0]], [0.0]
    for r, h in zip(rises, highs):
        bx += [r - RAMP / 2, r + RAMP / 2, r + h - RAMP / 2, r + h + RAMP / 2]
        by += [0.0, VDD, VDD, 0.0]
    return np.interp(t, bx, by)


def levels(t, changes, values):
    """P3..P0 as four analog bits: values[0] from the start, values[k] from changes[k - 1]."""
    code = np.full(t.size, values[0])
    for c, v in zip(changes, values[1:]):
        code[t >= c] = v
    return [VDD * ((code >> b) & 1).astype(float) for b in (3, 2, 1, 0)]


def divider(held, counts=None, highs=None):
    """Synthetic VCO, CLK_DIV and P following spice/mmd.sp's contract.

    held[j] is the P held before CLK_DIV edge j; the cycle from edge j to j + 1 lasts
    counts[j] VCO periods (max(4, held[j]) unless given) and P moves 50 ps after each edge."""
    counts = counts or [max(4, p) for p in held[:-1]]
    first = 3 * T + TCQ
    div = first + T * np.concatenate(([0], np.cumsum(counts)))
    stop = div[-1] + 2 * T
    t = np.arange(0, stop, GRID)
    vco_rises = first - TCQ + T * np.arange(-2, (stop - first) / T + 1)
    vco = pulses(t, vco_rises, [T / 2] * len(vco_rises))
    clk = pulses(t, div, highs or [T] * len(div))
    p = levels(t, div + 50e-12, held[:len(div) + 1] + [held[-1]] * max(0, len(div) + 1 - len(held)))
    return t, vco, clk, p


HELD = [8, 9, 8, 8, 10, 7, 9, 8, 6, 9, 8, 12]


# ---------------------------------------------------------------- division cycles

def test_counts_follow_the_modulus_handed():
    t, vco, clk, p = divider(HELD)
    checked, errors = L.count_cycles(t, vco, clk, p, LEVEL, valid_from=0.0)
    assert (checked, errors) == (len(HELD) - 1, 0)


@pytest.mark.parametrize("extra", [+1, -1])
def test_a_count_one_off_is_caught(extra):
    counts = [max(4, x) for x in HELD[:-1]]
    counts[5] += extra
    t, vco, clk, p = divider(HELD, counts)
    assert L.count_cycles(t, vco, clk, p, LEVEL)[1] == 1


def test_modulus_one_cycle_late_is_caught():
    # the cycle from edge j follows the P handed after edge j instead of the one before it
    counts = [max(4, x) for x in HELD[1:]]
    t, vco, clk, p = divider(HELD, counts)
    assert L.count_cycles(t, vco, clk, p, LEVEL)[1] > 0


def test_moduli_below_four_divide_by_four():
    held = [8, 2, 0, 9, 3, 8]
    t, vco, clk, p = divider(held)
    assert L.count_cycles(t, vco, clk, p, LEVEL) == (5, 0)


def test_falling_clk_div_edges_are_caught():
    # CLK_DIV's high time varies, so its falling edges are not one modulus apart
    highs = [T, 2 * T, T, 3 * T] * 4
    t, vco, clk, p = divider(HELD, highs=highs)
    assert L.count_cycles(t, vco, clk, p, LEVEL)[1] == 0
    assert L.count_cycles(t, vco, VDD - clk, p, LEVEL)[1] > 0


def test_p_moving_inside_its_window_is_an_error():
    t, vco, clk, p = divider(HELD)
    div = L.edges(t, clk, LEVEL)
    late = (t > div[4] - 0.5e-9) & (t < div[4] - 0.3e-9)
    p[0] = np.where(late, VDD - p[0], p[0])
    assert L.count_cycles(t, vco, clk, p, LEVEL)[1] == 1


def test_cycles_before_valid_from_are_not_checked():
    t, vco, clk, p = divider(HELD)
    div = L.edges(t, clk, LEVEL)
    checked, _ = L.count_cycles(t, vco, clk, p, LEVEL, valid_from=div[2] - 2e-9)
    assert checked == len(HELD) - 3


def test_modulus_is_read_msb_first():
    t = np.arange(0, 10e-9, GRID)
    p = levels(t, [5e-9], [12, 3])
    assert L.modulus_held(t, p, LEVEL, 1e-9, 4e-9) == 12
    assert L.modulus_held(t, p, LEVEL, 6e-9, 9e-9) == 3
    assert L.modulus_held(t, p, LEVEL, 4e-9, 6e-9) is None


def test_a_stopped_vco_fails_every_cycle():
    t, vco, clk, p = divider(HELD)
    checked, errors = L.count_cycles(t, np.zeros_like(vco), clk, p, LEVEL)
    assert errors == checked == len(HELD) - 1


@pytest.mark.parametrize("broken", ["empty", "nan_vco", "short_clk", "nan_p", "missing_p",
                                    "flat_clk"])
def test_garbled_waveforms_raise(broken):
    t, vco, clk, p = divider(HELD)
    if broken == "empty":
        t, vco, clk = np.array([]), np.array([]), np.array([])
    elif broken == "nan_vco":
        vco[len(vco) // 2] = np.nan
    elif broken == "short_clk":
        clk = clk[:-10]
    elif broken == "nan_p":
        p[2][len(t) // 3] = np.nan
    elif broken == "missing_p":
        p[1] = np.array([])
    elif broken == "flat_clk":
        clk = np.zeros_like(clk)
    with pytest.raises(ValueError):
        L.count_cycles(t, vco, clk, p, LEVEL)


# ---------------------------------------------------------------- sign

def test_sign_early_up_late_down_passes():
    assert L.sign_errors(6e-3, -5e-3) == 0


def test_swapped_sign_fails_both_runs():
    assert L.sign_errors(-5e-3, 6e-3) == 2


def test_each_run_judged_by_itself():
    # both rising (the review's reading of the old bench) fails the late run alone
    assert L.sign_errors(30e-3, 9e-3) == 1
    assert L.sign_errors(-9e-3, -30e-3) == 1
    # a change under the floor is no answer
    assert L.sign_errors(0.5e-3, -5e-3) == 1
    assert L.sign_errors(5e-3, -0.5e-3) == 1
    assert L.sign_errors(0.0, 0.0) == 2


@pytest.mark.parametrize("pair", [(math.nan, 1e-3), (1e-3, math.nan), (math.inf, 0.0)])
def test_missing_change_raises(pair):
    with pytest.raises(ValueError):
        L.sign_errors(*pair)


def filter_run(shift, bleed=True, icp=20e-6, cycles=L.PREROLL_TR + L.CYCLES, dt=5e-12):
    """C1 of the loop filter (R1 11 k, C1 40 pF, C2 1 pF, R3 50 k, C3 75 fF) driven by UP pulses
    from each REF edge and a bleed of a quarter of Icp drawn all through the cycle; the UP pulse
    is a quarter period long at the lock point and `shift` longer after the step."""
    r1, c1, c2, r3, c3 = 11e3, 40e-12, 1e-12, 50e3, 75e-15
    lock = 0.25 * L.TREF
    t = np.arange(0, (cycles + 0.5) * L.TREF, dt)
    ref = np.arange(cycles + 1) * L.TREF + 0.2 * L.TREF
    width = np.where(np.arange(ref.size) >= L.PREROLL_TR, lock + shift, lock)
    v1 = vcp = vctrl = 0.6
    out = np.empty_like(t)
    for n, x in enumerate(t):
        k = np.searchsorted(ref, x, side="right") - 1
        i = (icp if k >= 0 and x - ref[k] < width[k] else 0.0) - (0.25 * icp if bleed else 0.0)
        i1, i3 = (vcp - v1) / r1, (vcp - vctrl) / r3
        v1 += dt * i1 / c1
        vcp += dt * (i - i1 - i3) / c2
        vctrl += dt * i3 / c3
        out[n] = v1
    return t, out, ref


def test_c1_change_known_answer():
    change = {}
    for case, shift in (("early", 1e-9), ("late", -1e-9), ("lock", 0.0)):
        t, c1, ref = filter_run(shift)
        change[case] = L.step_change(t, c1, ref, L.PREROLL_TR)
    # ten cycles of 1 ns at 20 uA into about 41 pF: near 5 mV either way
    assert change["early"] == pytest.approx(20e-6 * 1e-9 * 9.5 / 41e-12, rel=0.25)
    assert change["late"] == pytest.approx(-change["early"], rel=0.1)
    assert abs(change["lock"]) < 0.1 * change["early"]
    assert L.sign_errors(change["early"], change["late"]) == 0
    assert L.sign_errors(change["late"], change["early"]) == 2


def test_pump_without_its_bleed_fails():
    # without the bleed the loop locks with no UP pulse; runs placed against the bleed's lock
    # point both pump up, and the late run cannot fall
    change = {}
    for case, shift in (("early", 1e-9), ("late", -1e-9)):
        t, c1, ref = filter_run(shift, bleed=False)
        change[case] = L.step_change(t, c1, ref, L.PREROLL_TR)
    assert change["late"] > 0
    assert L.sign_errors(change["early"], change["late"]) == 1


def test_step_change_needs_whole_cycles():
    t = np.linspace(0, 100e-9, 1001)
    v = np.ones_like(t)
    for ref, k in (([10e-9, 20e-9, 30e-9], 0), ([10e-9, 20e-9, 30e-9], 2), ([10e-9, np.nan, 30e-9, 40e-9], 1),
                   ([10e-9, 30e-9, 20e-9, 40e-9], 1)):
        with pytest.raises(ValueError):
            L.step_change(t, v, ref, k)
    with pytest.raises(ValueError):
        L.step_change(t, v, [10e-9, 20e-9, 30e-9, 120e-9], 1)   # past the run's end


def test_ref_source_steps_after_its_preroll():
    src = L.ref_source(1e-9, 60e-9, step=(3, -1e-9))
    nums = [float(x) for x in src[4:-1].replace("{vdd}", "1").split()]
    times = nums[0::2]
    assert times == sorted(times)
    rises = times[1::4]
    assert rises[:3] == pytest.approx([1e-9, 11e-9, 21e-9])
    assert rises[3:6] == pytest.approx([30e-9, 40e-9, 50e-9])
    assert L.ref_source(1e-9, 60e-9).startswith("pulse(")


def test_mean_over_window_checks():
    t = np.linspace(0, 1e-8, 101)
    v = t * 1e8
    assert L.mean_over(t, v, 0.25e-8, 0.75e-8) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        L.mean_over(t, v, 0.5e-8, 2e-8)
    with pytest.raises(ValueError):
        L.mean_over(t, np.full_like(v, np.nan), 0, 1e-8)
    with pytest.raises(ValueError):
        L.mean_over(np.array([]), np.array([]), 0, 1e-8)


# ---------------------------------------------------------------- power

def test_power_of_a_pulsed_supply_current():
    # ngspice's source current is negative while the circuit draws: 0 / -20 mA at 50 % duty
    t = np.linspace(0, 200e-9, 40001)
    i = -20e-3 * (np.mod(t, 1e-9) < 0.5e-9)
    assert L.supply_power(t, i, VDD, 100e-9, 200e-9) == pytest.approx(12e-3, rel=2e-3)


def test_power_doubles_with_current():
    t = np.linspace(0, 200e-9, 40001)
    i = np.full(t.size, -5e-3)
    p1 = L.supply_power(t, i, VDD, 100e-9, 200e-9)
    p2 = L.supply_power(t, 2 * i, VDD, 100e-9, 200e-9)
    assert p1 == pytest.approx(6e-3)
    assert p2 / p1 == pytest.approx(2.0)


@pytest.mark.parametrize("current", [0.0, +5e-3])
def test_power_not_positive_raises(current):
    t = np.linspace(0, 200e-9, 40001)
    with pytest.raises(ValueError):
        L.supply_power(t, np.full(t.size, current), VDD, 100e-9, 200e-9)


def test_power_garbled_raises():
    t = np.linspace(0, 200e-9, 40001)
    i = np.full(t.size, -5e-3)
    i[100] = np.nan
    with pytest.raises(ValueError):
        L.supply_power(t, i, VDD, 100e-9, 200e-9)
    with pytest.raises(ValueError):
        L.supply_power(np.array([]), np.array([]), VDD, 100e-9, 200e-9)
    with pytest.raises(ValueError):
        L.supply_power(t, -i, math.nan, 100e-9, 200e-9)


# ---------------------------------------------------------------- REF placement

def test_ref_lands_on_its_offset_from_the_rising_edge():
    # CLK_DIV high for 3 ns: the placement must use its rising edge, not its falling one
    t = np.arange(0, 40e-9, GRID)
    clk = pulses(t, [12e-9, 22e-9, 32e-9], [3e-9] * 3)
    div = L.edges(t, clk, LEVEL)
    assert div[0] == pytest.approx(12e-9, abs=1e-12)
    driver = 40e-12
    for offset in (-1e-9, +1e-9):
        td = L.source_delay(div[0], offset, driver)
        ref_rises = td + L.EDGE / 2 + driver + np.arange(3) * L.TREF
        ref = pulses(t, ref_rises, [L.TREF / 2] * 3)
        pairs = L.pair_offsets(L.edges(t, ref, LEVEL), div)
        assert pairs == pytest.approx([offset] * 3, abs=1e-12)
    assert L.source_delay(div[0], -1e-9, driver) < L.source_delay(div[0], 1e-9, driver)


def test_ref_without_room_raises():
    with pytest.raises(ValueError):
        L.source_delay(0.8e-9, -1e-9, 40e-12)
    with pytest.raises(ValueError):
        L.source_delay(math.nan, -1e-9, 40e-12)


def test_pairing_without_edges_raises():
    with pytest.raises(ValueError):
        L.pair_offsets([], [1e-9])


def test_edge_frequency():
    t = np.arange(0, 100e-9, GRID)
    rises = np.arange(1e-9, 99e-9, 1e-9)
    v = pulses(t, rises, [0.5e-9] * len(rises))
    assert L.edge_frequency(t, v, LEVEL, 10e-9, 90e-9) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(ValueError):
        L.edge_frequency(t, v, LEVEL, 10e-9, 17e-9)


def test_edge_frequency_cancels_alternate_periods():
    t = np.arange(0, 40e-9, 1e-12)
    rises = 1e-9 + np.cumsum(np.tile([1.21e-9, 1.23e-9], 14))
    v = pulses(t, rises, [0.6e-9] * len(rises))
    for stop in (rises[16] + 0.1e-9, rises[17] + 0.1e-9):
        assert L.edge_frequency(t, v, LEVEL, 1e-9, stop) == pytest.approx(1 / 1.22e-9, rel=1e-6)
