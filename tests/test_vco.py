"""Known-answer tests of the vco bench's measurement code (benches/vco.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vco                              # noqa: E402


def table(rows):
    """Band table from {band: (f_vl, f_vm, f_vh)}, the two other points interpolated."""
    out = {}
    for b, (lo, mid, hi) in rows.items():
        f = [lo, (lo + mid) / 2, mid, (mid + hi) / 2, hi]
        out[b] = {"vctrl": [p * 1.2 for p in vco.POINTS], "f": f}
    return out


# band_steps

def test_band_steps_known_ratios():
    t = table({0: (100, 120, 140), 1: (110, 126, 168), 2: (121, 138.6, 168)})
    s = vco.band_steps(t)
    assert s[0] == pytest.approx((1.10, 1.05, 1.20))
    assert s[1] == pytest.approx((1.10, 1.10, 1.00))
    assert min(min(x) for x in s.values()) == pytest.approx(1.0)


def test_band_steps_sees_a_band_below_its_neighbour_in_either_order():
    # band 8 on band 7 (the review's case): a step under 1 is kept, not sorted away
    t = table({0: (870, 1071, 1257), 1: (897, 1074, 1239)})
    assert vco.band_steps(t)[0][2] == pytest.approx(1239 / 1257)
    t = table({0: (897, 1074, 1239), 1: (870, 1071, 1257)})
    assert vco.band_steps(t)[0][0] == pytest.approx(870 / 897)


def test_band_steps_fails_on_missing_or_nan():
    with pytest.raises(ValueError):
        vco.band_steps(table({0: (100, 120, 140), 2: (110, 130, 150)}))
    with pytest.raises(ValueError):
        vco.band_steps(table({0: (100, 120, 140), 1: (math.nan, 130, 150)}))
    with pytest.raises(ValueError):
        vco.band_steps(table({0: (100, 120, 140)}))


# selectable and rail_margin

def test_selectable_stops_at_the_first_band_above_the_top():
    t = table({0: (500, 600, 700), 1: (900, 1000, 1100), 2: (800, 900, 1000),
               3: (1200, 1400, 1600)})
    assert vco.selectable(t, 1000) == [0, 1, 2]
    assert vco.selectable(t, 850) == [0]        # band 2 lies below, but band 1 stops it
    with pytest.raises(ValueError):
        vco.selectable(t, 400)
    with pytest.raises(ValueError):
        vco.selectable(t, math.nan)


def test_rail_margin_takes_the_highest_band_in_either_order():
    top, ratio = vco.rail_margin({14: 1800.0, 15: 1900.0}, 2470.0)
    assert top == 1900.0 and ratio == pytest.approx(1.3)
    top, ratio = vco.rail_margin({15: 1900.0, 14: 1800.0}, 2470.0)
    assert top == 1900.0 and ratio == pytest.approx(1.3)


def test_rail_margin_fails_on_missing_or_nan():
    with pytest.raises(ValueError):
        vco.rail_margin({}, 2000.0)
    with pytest.raises(ValueError):
        vco.rail_margin({15: math.nan}, 2000.0)
    with pytest.raises(ValueError):
        vco.rail_margin({15: 1900.0}, -1.0)


# division_top

def chirp_edges(f0, rate, n):
    """Rising-edge times of a VCO whose frequency rises linearly: f(t) = f0 + rate t."""
    k = np.arange(n)
    return (-f0 + np.sqrt(f0 * f0 + 2 * rate * k)) / rate


def test_division_top_known_answer():
    vco_e = chirp_edges(1e9, 1e16, 400)
    div_e = vco_e[5::15][:20].copy()
    # the 12th judged interval swallows a pulse: its next edge comes one VCO edge late
    div_e[14:] = vco_e[5 + 15 * 14 + 1::15][:len(div_e) - 14]
    f, failed = vco.division_top(vco_e, div_e, 15)
    good = vco_e[5 + 15 * 12:5 + 15 * 13 + 1]
    assert failed
    assert f == pytest.approx(15 / (good[-1] - good[0]), rel=1e-12)
    # a factor of 2 in the modulus fails at the first judged cycle, far below the known top
    f2, failed2 = vco.division_top(vco_e, div_e, 30)
    assert failed2 and f2 < 0.7 * f


def test_division_top_stopped_clkdiv_fails():
    vco_e = chirp_edges(1e9, 1e16, 400)
    div_e = vco_e[5::15][:10]
    f, failed = vco.division_top(vco_e, div_e, 15)
    assert failed
    last = vco_e[5 + 15 * 8:5 + 15 * 9 + 1]
    assert f == pytest.approx(15 / (last[-1] - last[0]), rel=1e-12)


def test_division_top_no_failure_reports_the_last_interval():
    vco_e = chirp_edges(1e9, 1e16, 400)
    div_e = vco_e[5::15]
    f, failed = vco.division_top(vco_e, div_e, 15)
    assert not failed
    last = vco_e[5 + 15 * (len(div_e) - 2):5 + 15 * (len(div_e) - 1) + 1]
    assert f == pytest.approx(15 / (last[-1] - last[0]), rel=1e-12)
    assert f > 1e9


def test_division_top_first_cycle_failing_gives_its_own_frequency():
    vco_e = np.arange(200) * 1e-9 / 3          # 3 GHz, steady
    div_e = vco_e[[0, 15, 30, 44, 58]]          # moduli 15, 15, 14, 14
    f, failed = vco.division_top(vco_e, div_e, 15)
    assert failed and f == pytest.approx(3e9, rel=1e-9)


def test_division_top_fails_on_garbled_input():
    vco_e = chirp_edges(1e9, 1e16, 400)
    div_e = vco_e[5::15]
    with pytest.raises(ValueError):
        vco.division_top(vco_e[::-1], div_e, 15)
    with pytest.raises(ValueError):
        vco.division_top(np.append(vco_e, np.nan), div_e, 15)
    with pytest.raises(ValueError):
        vco.division_top(vco_e, div_e[:2], 15)
    with pytest.raises(ValueError):
        vco.division_top([], div_e, 15)


# power_band

def test_power_band_picks_the_band_nearest_vm_in_either_order(monkeypatch):
    monkeypatch.setattr(vco.spicelib, "vdd", lambda: 1.2)
    v = [0.3, 0.45, 0.6, 0.75, 0.9]
    near_vl = {"vctrl": v, "f": [950, 1000, 1050, 1100, 1150]}
    near_vm = {"vctrl": v, "f": [900, 950, 1000, 1050, 1100]}
    for table in ({3: near_vl, 4: near_vm}, {4: near_vm, 3: near_vl}):
        band, vc = vco.power_band(table, 1000.0)
        assert band == 4 and abs(vc - 0.6) < 1e-9


def test_power_band_interpolates_between_points(monkeypatch):
    monkeypatch.setattr(vco.spicelib, "vdd", lambda: 1.2)
    table = {0: {"vctrl": [0.3, 0.45, 0.6, 0.75, 0.9], "f": [900, 950, 1000, 1100, 1200]}}
    assert abs(vco.power_band(table, 1050.0)[1] - 0.675) < 1e-9


def test_power_band_none_when_no_band_reaches_the_target(monkeypatch):
    monkeypatch.setattr(vco.spicelib, "vdd", lambda: 1.2)
    table = {0: {"vctrl": [0.3, 0.45, 0.6, 0.75, 0.9], "f": [600, 700, 800, 900, 990]}}
    assert vco.power_band(table, 1000.0) is None
    assert vco.power_at(table, 1000.0, "unused") is None


def test_drift_figures_known_answer():
    freqs = {(-40.0, 1.14): 950.0, (27.0, 1.14): 1000.0, (125.0, 1.14): 1080.0,
             (-40.0, 1.2): 1040.0, (27.0, 1.2): 1100.0, (125.0, 1.2): 1160.0,
             (-40.0, 1.26): 1150.0, (27.0, 1.26): 1200.0, (125.0, 1.26): 1260.0}
    grid, worst = vco.drift_figures(freqs, 27.0)
    assert grid[(125.0, 1.14)] == pytest.approx(8.0)
    assert grid[(-40.0, 1.2)] == pytest.approx(-100 * 60 / 1100)
    assert grid[(27.0, 1.26)] == 0.0
    assert worst == pytest.approx(8.0)


def test_drift_figures_compares_each_supply_with_itself():
    # the supply alone moves f by 20 %, the temperature by nothing: no drift
    freqs = {(t, s): 1000.0 * s / 1.14 for t in (-40.0, 125.0) for s in (1.14, 1.2, 1.26)}
    _, worst = vco.drift_figures(freqs, 125.0)
    assert worst == pytest.approx(0.0)


def test_drift_figures_fails_without_a_reference_or_on_nan():
    with pytest.raises(ValueError):
        vco.drift_figures({(-40.0, 1.2): 900.0, (125.0, 1.2): 1000.0}, 27.0)
    with pytest.raises(ValueError):
        vco.drift_figures({(27.0, 1.2): 1000.0, (125.0, 1.2): math.nan}, 27.0)


def test_kvdd_known_answer_either_direction():
    assert vco.kvdd(1.2, 1000.0, 1.25, 1040.0) == pytest.approx(800.0)
    assert vco.kvdd(1.26, 1100.0, 1.21, 1060.0) == pytest.approx(800.0)
    with pytest.raises(ValueError):
        vco.kvdd(1.2, 1000.0, 1.2, 1010.0)


def test_kvdd_supplies_stay_inside_the_range():
    assert vco.kvdd_supplies(1.2) == (1.2, 1.25)
    assert vco.kvdd_supplies(1.14) == (1.14, 1.19)
    assert vco.kvdd_supplies(1.26) == (1.26, 1.21)
    for vdd in (1.1, 1.3):
        with pytest.raises(ValueError):
            vco.kvdd_supplies(vdd)
