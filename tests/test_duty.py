"""Known-answer tests of the outbuf bench's measurement code (benches/ring_duty.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_duty as R       # noqa: E402

VDD = 1.2
T = 1e-9


def square(duty, period=T, cycles=12, rise=40e-12, fall=40e-12, dt=1e-12, start=0.1e-9):
    """Trapezoid clock: 0..VDD ramps from start + k T (rise) and start + (k + duty) T (fall)."""
    t = np.arange(0, start + (cycles + 0.5) * period, dt)
    v = np.zeros_like(t)
    for k in range(cycles + 1):
        a = start + k * period
        b = a + duty * period
        up = np.clip((t - a + 0.5 * rise) / rise, 0, 1)
        down = np.clip((t - b + 0.5 * fall) / fall, 0, 1)
        v += VDD * np.where(t < b - 0.5 * fall, up, 1 - down) * ((t >= a - 0.5 * rise) & (t < a + period - 0.5 * rise))
    return t, v


# ---------------------------------------------------------------- duty

@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_duty_and_period_known(duty):
    t, v = square(duty)
    d, p = R.duty_cycle(t, v, 0.5 * VDD)
    assert d == pytest.approx(100 * duty, abs=0.05)
    assert p == pytest.approx(T, rel=1e-4)


def test_duty_window_and_period_of_a_slower_clock():
    t, v = square(0.45, period=2 * T)
    d, p = R.duty_cycle(t, v, 0.5 * VDD, 3e-9, 15e-9)
    assert d == pytest.approx(45, abs=0.05)
    assert p == pytest.approx(2 * T, rel=1e-4)


def test_duty_fails_on_bad_input():
    t, v = square(0.5)
    with pytest.raises(ValueError):
        R.duty_cycle(t, v, 0.5 * VDD, 5.0e-9, 5.2e-9)          # no whole period
    bad = v.copy()
    bad[500] = math.nan
    with pytest.raises(ValueError):
        R.duty_cycle(t, bad, 0.5 * VDD)
    with pytest.raises(ValueError):
        R.duty_cycle(t[::-1], v, 0.5 * VDD)
    with pytest.raises(ValueError):
        R.duty_cycle(np.array([]), np.array([]), 0.5 * VDD)
    with pytest.raises(ValueError):
        R.duty_cycle(t, v[:-1], 0.5 * VDD)


def test_worst_error_both_orders_sign_and_nan():
    assert R.worst_error([48.0, 53.0]) == pytest.approx(3.0)
    assert R.worst_error([53.0, 48.0]) == pytest.approx(3.0)
    assert R.worst_error([46.0, 51.0]) == pytest.approx(4.0)
    assert R.worst_error([51.0, 46.0]) == pytest.approx(4.0)
    for bad in ([50.0, math.nan], [math.nan, 50.0], [math.inf], []):
        with pytest.raises(ValueError):
            R.worst_error(bad)


# ---------------------------------------------------------------- edges

def test_edge_times_unequal_rise_and_fall():
    t, v = square(0.5, rise=40e-12, fall=80e-12)
    rise, fall = R.edge_times(t, v, VDD)
    assert rise == pytest.approx(0.6 * 40e-12, abs=1.5e-12)
    assert fall == pytest.approx(0.6 * 80e-12, abs=1.5e-12)
    t, v = square(0.5, rise=80e-12, fall=40e-12)
    rise, fall = R.edge_times(t, v, VDD)
    assert rise == pytest.approx(0.6 * 80e-12, abs=1.5e-12)
    assert fall == pytest.approx(0.6 * 40e-12, abs=1.5e-12)


# ---------------------------------------------------------------- runts

def test_clean_clock_has_no_runt():
    t, v = square(0.5)
    n, width = R.runts(t, v, VDD, T)
    assert n == 0
    assert width == pytest.approx(0.5, abs=0.01)


def test_narrow_pulse_is_a_runt_high_or_low():
    t, v = square(0.5)
    high = v.copy()
    high[(t > 2.75e-9) & (t < 2.9e-9)] = VDD            # 0.15 T high inside a low half
    n, width = R.runts(t, high, VDD, T)
    assert n == 3                                       # the pulse and the two low gaps it leaves
    assert width < R.RUNT_WIDTH
    low = v.copy()
    low[(t > 3.2e-9) & (t < 3.3e-9)] = 0.0              # 0.1 T low inside a high half
    assert R.runts(t, low, VDD, T)[0] == 3
    assert R.runts(t, v, VDD, 0.5 * T)[0] == 0          # 0.5 T pulses stay legal at 2 T
    assert R.runts(t, v, VDD, 2 * T)[0] > 0             # and are runts against a 2 ns period


def test_partial_excursions_count():
    t, v = square(0.5)
    bump = v.copy()
    sel = (t > 2.7e-9) & (t < 2.9e-9)
    bump[sel] = 0.6 * VDD                               # rises past 20 %, not 80 %, and returns
    assert R.runts(t, bump, VDD, T)[0] >= 1
    dip = v.copy()
    sel = (t > 3.2e-9) & (t < 3.4e-9)
    dip[sel] = 0.4 * VDD                                # falls past 80 %, not 20 %, and returns
    assert R.runts(t, dip, VDD, T)[0] >= 1
    shallow = v.copy()
    shallow[(t > 2.7e-9) & (t < 2.9e-9)] = 0.15 * VDD   # stays inside the low band
    assert R.runts(t, shallow, VDD, T)[0] == 0


def test_runts_fail_on_bad_input():
    t, v = square(0.5)
    bad = v.copy()
    bad[10] = math.nan
    with pytest.raises(ValueError):
        R.runts(t, bad, VDD, T)
    with pytest.raises(ValueError):
        R.runts(t, v, VDD, math.nan)
    with pytest.raises(ValueError):
        R.runts(t, v, VDD, -T)


# ---------------------------------------------------------------- division

def test_division_counts():
    vco = np.arange(0, 80) * T + 0.1e-9
    div = np.arange(0, 10) * 7 * T + 0.5e-9
    assert R.division_errors(vco, div, 7) == (0, 8)
    assert R.division_errors(vco, div, 8) == (8, 8)
    late = div.copy()
    late[5:] += T                                       # one cycle of 8
    assert R.division_errors(vco, late, 7) == (1, 8)


def test_division_fails_on_bad_input():
    vco = np.arange(0, 40) * T
    with pytest.raises(ValueError):
        R.division_errors(vco, np.array([0.5e-9, 7.5e-9]), 7)
    with pytest.raises(ValueError):
        R.division_errors(vco, np.array([0.5e-9, 7.5e-9, 3e-9, 14.5e-9]), 7)
    with pytest.raises(ValueError):
        R.division_errors(np.array([0, math.nan, 2e-9]), np.arange(5) * 7e-9, 7)


# ---------------------------------------------------------------- OE schedule

def test_oe_times_follow_the_ring_duty():
    rise = np.arange(0, 30) * T
    fall = rise + 0.4 * T                               # 40 % duty
    got = R.oe_times(rise, fall, [(3.25, 1), (5.75, 0), (7.5, 1)])
    assert got[0] == (pytest.approx(3 * T + 0.2 * T), 1)     # half way through the high part
    assert got[1] == (pytest.approx(5.4 * T + 0.3 * T), 0)   # half way through the low part
    assert got[2] == (pytest.approx(7.4 * T), 1)             # at the fall
    back = R.phases(rise, fall, [x for x, _ in got])
    assert back == pytest.approx([3.25, 5.75, 7.5])


def test_oe_times_fail_beyond_the_edges():
    rise = np.arange(0, 5) * T
    with pytest.raises(ValueError):
        R.oe_times(rise, rise + 0.5 * T, [(6.2, 1)])
    with pytest.raises(ValueError):
        R.oe_times(rise, rise[:1] + 0.5 * T, [(2.2, 1)])    # period 2 has no fall


# ---------------------------------------------------------------- search

def test_next_setting_small_miss_moves_vctrl_only():
    vm = 0.5 * VDD
    band, vc = R.next_setting(8, vm, 990e6, 1000e6, VDD)
    assert band == 8 and vm < vc < R.VC_RANGE[1] * VDD
    band, vc = R.next_setting(8, vm, 1010e6, 1000e6, VDD)
    assert band == 8 and R.VC_RANGE[0] * VDD < vc < vm


def test_next_setting_lands_on_the_law():
    vm = 0.5 * VDD
    for start, target in (((3, vm, 700e6), 1400e6), ((13, vm, 1400e6), 700e6),
                          ((8, vm, 950e6), 1000e6), ((5, 0.4, 650e6), 1000e6)):
        b0, v0, f0 = start
        band, vc = R.next_setting(b0, v0, f0, target, VDD)
        ratio = ((3 + band) * R.itune_rel(vc, band, VDD)
                 / ((3 + b0) * R.itune_rel(v0, b0, VDD))) ** 0.7
        assert ratio == pytest.approx(target / f0, rel=1e-9)
        assert R.VC_RANGE[0] * VDD < vc < R.VC_RANGE[1] * VDD
    assert R.next_setting(3, vm, 700e6, 1400e6, VDD)[0] == 13
    assert R.next_setting(13, vm, 1400e6, 700e6, VDD)[0] == 3


def test_next_setting_stops_at_the_top_and_fails_on_nan():
    top = R.VC_TOP_BAND * VDD
    assert R.next_setting(15, top, 1300e6, 1800e6, VDD) is None
    assert R.next_setting(15, 0.5 * VDD, 1300e6, 1800e6, VDD) == (15, pytest.approx(top))
    # only the top band passes VH
    assert R.vctrl_for(14, 40, VDD) == pytest.approx(R.VC_RANGE[1] * VDD)
    assert R.vctrl_for(15, 40, VDD) == pytest.approx(top)
    assert R.next_setting(0, R.VC_RANGE[0] * VDD, 400e6, 200e6, VDD) is None
    with pytest.raises(ValueError):
        R.next_setting(8, 0.6, math.nan, 1e9, VDD)
    with pytest.raises(ValueError):
        R.next_setting(8, 0.6, 1e9, -1e9, VDD)


def test_a_step_back_to_a_measured_band_takes_the_band_between():
    # the drawn ring at ss_hot, 700 MHz (the clean-clone CI of commit 9ce93e8): the law's steps
    # went 3 -> 7 -> 9 -> 7 -> 9 and never measured band 8
    vdd = 1.14
    band, vc = R.between(9, (7, 0.62), {3, 7, 9}, 760e6, 700e6, 0.549, vdd)
    assert band == 8 and R.VC_RANGE[0] * vdd <= vc <= R.VC_RANGE[1] * vdd
    assert R.between(7, (9, 0.55), {3, 7}, 646e6, 700e6, 0.62, vdd) == (9, 0.55)
    # no band between: stay and move VCTRL alone
    band, vc = R.between(8, (7, 0.6), {7, 8}, 690e6, 700e6, 0.57, vdd)
    assert band == 8 and vc > 0.57
