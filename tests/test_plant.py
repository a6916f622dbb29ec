"""Known answers for the cocotb bench's plant (tests/cocotb/plant.py) and its measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import plant as pl  # noqa: E402

CASES = ["plant_tt.toml", "plant_ss_hot.toml", "plant_ff_cold.toml",
         "plant_beyond_slow.toml", "plant_beyond_fast.toml"]


def run_until(p, t_end):
    while p.t < t_end:
        p.next_event()
        p.fire()


def closed(case="plant_tt.toml", band=4, icp=20, n=8, vctrl0=None):
    """A plant with a fixed-modulus stand-in for the logic: EN, band, ICP, FORCE at VM."""
    p = pl.Plant(pl.load_case(case), vctrl0=vctrl0)
    for name, v in (("en", 1), ("band", band), ("icp", icp), ("force", 1), ("fsel", 1)):
        p.set_ctrl(name, v)
    p.p_in = n
    return p


# ---------------------------------------------------------------- parameter sets

@pytest.mark.parametrize("case", CASES)
def test_cases_load(case):
    c = pl.load_case(case)
    assert c.bands_hz.shape == (16, 5)
    assert np.all(np.diff(c.bands_hz, axis=1) > 0)
    assert 1.1 < c.vdd < 1.3 and 0.5e-6 < c.icp_unit < 1.5e-6


def test_beyond_scales_its_base():
    ss, slow = pl.load_case("plant_ss_hot.toml"), pl.load_case("plant_beyond_slow.toml")
    assert np.allclose(slow.bands_hz, 0.75 * ss.bands_hz)
    assert slow.icp_unit == pytest.approx(0.95 * ss.icp_unit)
    assert slow.filt.R1 == pytest.approx(1.05 * ss.filt.R1)
    assert slow.filt.C1 == pytest.approx(1.05 * ss.filt.C1)
    ff, fast = pl.load_case("plant_ff_cold.toml"), pl.load_case("plant_beyond_fast.toml")
    assert np.allclose(fast.bands_hz, 1.33 * ff.bands_hz)


@pytest.mark.parametrize("edit", ["drop", "nan", "short", "falling"])
def test_garbled_case_fails(tmp_path, edit):
    text = (pl.CASES / "plant_tt.toml").read_text()
    if edit == "drop":
        text = text.replace("r1_ohm = 11014.7\n", "")
    elif edit == "nan":
        text = text.replace("c1_f = 40.0036e-12", "c1_f = nan")
    elif edit == "short":
        text = text.replace("  [1259.9, 1397.7, 1524.0, 1641.4, 1756.0],\n", "")
    else:
        text = text.replace("[ 329.2,  370.9,", "[ 329.2,  320.9,")
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    with pytest.raises(ValueError):
        pl.load_case(bad)


# ---------------------------------------------------------------- oscillator and filter

def test_band_table_interpolation():
    p = pl.Plant(pl.load_case("plant_tt.toml"))
    assert p.f_of_v(0.6, band=4) == pytest.approx(818.8e6)
    assert p.f_of_v(0.9, band=4) == pytest.approx(953.4e6)
    assert p.f_of_v(0.525, band=7) == pytest.approx(0.5 * (987.0e6 + 1072.5e6))
    assert p.f_of_v(0.3, band=8) < p.f_of_v(0.3, band=7)     # L4: band 8 sits under band 7 at VL
    above = p.f_of_v(1.0, band=0)
    assert above == pytest.approx(490.3e6 + 0.1 * (490.3e6 - 450.0e6) / 0.15)


def test_pump_charge_lands_on_the_filter():
    """An UP current for 1 ns adds exactly Icp x 1 ns to the filter's charge, upward."""
    c = pl.load_case("plant_tt.toml")
    m = pl.Modes(c.filt)
    x0 = [0.6, 0.6, 0.6]
    x, _ = m.step(x0, (0.0, 20e-6, 0.0), 1e-9)
    caps = (c.filt.C1, c.filt.C2, c.filt.C3)
    dq = sum(ci * (a - b) for ci, a, b in zip(caps, x, x0))
    assert dq == pytest.approx(20e-15, rel=1e-9)
    assert x[1] > x0[1]
    x, _ = m.step(x, (0.0, 0.0, 0.0), 20e-6)
    assert x[0] == pytest.approx(x[2], abs=1e-9)                # shared out, held
    assert x[2] == pytest.approx(0.6 + 20e-15 / sum(caps), rel=1e-9)


def test_force_settles_in_about_a_microsecond():
    c = pl.load_case("plant_tt.toml")
    m = pl.Modes(c.filt, 1.0 / c.r_force)
    vt = c.tap(1)
    x = [c.tap(2)] * 3
    b = (0.0, vt / c.r_force, 0.0)
    t, dt = 0.0, 10e-9
    while abs(x[2] - vt) > 0.01 * (c.tap(2) - vt):
        x, _ = m.step(x, b, dt)
        t += dt
    assert 0.5e-6 < t < 1.5e-6
    x, _ = m.step(x, b, 20e-6)
    assert all(v == pytest.approx(vt, abs=1e-6) for v in x)


# ---------------------------------------------------------------- divider and loop

def test_divider_counts_at_modulus_15():
    """FORCE at VM, P = 15: CLK_DIV edges over 1024 reference cycles are f(VM) / 15 / Fref x 1024."""
    p = closed(n=15)
    run_until(p, 3e-6)
    e0, t0 = p.div_edges, p.t
    run_until(p, t0 + 1024 * pl.TREF)
    expect = 818.8e6 / 15 / 100e6 * 1024
    assert abs((p.div_edges - e0) - expect) <= 1.0
    assert all(P == 15 for _, P in p.loads)


def test_divider_reads_p_at_each_cycle_start_and_floors_at_4():
    p = closed(n=9)
    run_until(p, 2e-6)
    p.p_in = 2
    k = len(p.loads)
    theta0 = p.theta
    run_until(p, p.t + 200e-9)
    n_cycles = len(p.loads) - k
    assert n_cycles > 10
    assert all(P == 2 for _, P in p.loads[k:])
    assert p.loads[-1][0] > p.loads[k][0]
    assert (p.theta - theta0) == pytest.approx(4 * n_cycles, abs=4.0)


@pytest.mark.parametrize("n, band", [(8, 4), (8.0, 5), (9, 8)])
def test_loop_locks_to_n_fref(n, band):
    p = closed(band=band, icp=20, n=int(n))
    run_until(p, 3.5e-6)
    p.set_ctrl("force", 0)
    run_until(p, 25e-6)
    L = pl.log_arrays(p.log)
    f = pl.mean_frequency(L["t"], L["theta"], 20e-6, 24e-6)
    assert f == pytest.approx(int(n) * 100e6, rel=1e-6)


def test_swapped_pump_does_not_lock():
    """A pump of the wrong sign runs VCTRL to a rail."""
    p = closed(band=4, icp=20, n=8)
    p.c.icp_unit = -p.c.icp_unit
    run_until(p, 3.5e-6)
    p.set_ctrl("force", 0)
    run_until(p, 15e-6)
    L = pl.log_arrays(p.log)
    f = pl.mean_frequency(L["t"], L["theta"], 12e-6, 14e-6)
    assert abs(f / 800e6 - 1) > 0.01


def test_stopped_reference_pumps_down_and_extra_edge_counts():
    p = closed(band=4, icp=20, n=8)
    run_until(p, 3.5e-6)
    p.set_ctrl("force", 0)
    run_until(p, 10e-6)
    v0, refs = p.x[2], p.ref_edges
    p.stop_ref(p.t, p.t + 1e-6)
    run_until(p, p.t + 1e-6)
    assert p.ref_edges == refs
    assert p.x[2] < v0 - 0.1                                     # DN held on: VCTRL falls
    refs = p.ref_edges
    p.extra_ref(p.k_ref * pl.TREF + 6e-9, 1e-9)                  # REF low then
    run_until(p, p.t + 100e-9)
    assert p.ref_edges - refs == 11                              # 10 nominal and the extra


def test_window_comparators():
    p = closed(band=4, icp=20, n=8)
    p.set_ctrl("fsel", 2)
    run_until(p, 3e-6)
    assert p.vhi == 0 and p.vlo == 0                             # at VH, not above
    p.set_ctrl("force", 0)
    p.div_dead = True                                            # no DIV: UP held on, VCTRL rises
    run_until(p, 4e-6)
    assert p.vhi == 1 and p.vlo == 0


# ---------------------------------------------------------------- measurements

def test_mean_and_window_frequency():
    t = np.arange(1000) * 1e-8
    theta = 850e6 * t
    assert pl.mean_frequency(t, theta, 1e-6, 5e-6) == pytest.approx(850e6)
    f, tw = pl.window_frequency(t, theta, 10)
    assert np.allclose(f, 850e6) and tw[0] == pytest.approx(1e-7)
    with pytest.raises(ValueError):
        pl.mean_frequency(t, np.where(t > 2e-6, np.nan, theta), 1e-6, 5e-6)
    with pytest.raises(ValueError):
        pl.mean_frequency(t, theta, 5e-6, 1e-6)
    with pytest.raises(ValueError):
        pl.window_frequency(t[:5], theta[:5], 10)


def test_oe_excursion():
    t = np.arange(2000) * 1e-8
    f = np.where(t < 10e-6, 800e6, 816e6)                        # 2 % above at 10 us
    theta = np.concatenate([[0.0], np.cumsum(f[:-1] * 1e-8)])
    oe_on = np.ones_like(t)
    assert pl.oe_excursion(t, theta, oe_on, 792e6, 808e6) == pytest.approx(816 / 808 - 1, rel=1e-6)
    oe_late = np.where(t < 10e-6, 1.0, 0.0)                      # OE low before the jump
    assert pl.oe_excursion(t, theta, oe_late, 792e6, 808e6) == 0.0
    assert pl.oe_excursion(t, theta, oe_on, 812e6, 830e6) == pytest.approx(1 - 800 / 812, rel=1e-3)
    with pytest.raises(ValueError):
        pl.oe_excursion(t, theta, oe_on, 808e6, 792e6)
    with pytest.raises(ValueError):
        pl.oe_excursion(t, theta, oe_on, float("nan"), 808e6)


def test_running_sum():
    assert list(pl.running_sum([8, 9, 8, 7], [8, 8, 8, 8])) == [0, 1, 1, 0]
    assert list(pl.running_sum([9, 9], [8.5, 8.5])) == [0.5, 1.0]
    for p, n in [([8, 9], [8]), ([], []), ([8, math.nan], [8, 8])]:
        with pytest.raises(ValueError):
            pl.running_sum(p, n)


# ---------------------------------------------------------------- register and trim helpers

def test_word_encoding():
    import logic_bench as lb
    assert lb.word_of(8.0) == 0x800000
    assert lb.word_of(7.0) == lb.WORD_MIN and lb.word_of(10.0) == lb.WORD_MAX
    assert lb.word_of(8.5) == 0x880000
    assert lb.n_of(lb.word_of(9.02)) == pytest.approx(9.02, abs=1e-6)
    assert lb.state_of(0x000A0005) == 10
    for bad in (math.nan, -1.0, 16.0, "8"):
        with pytest.raises(ValueError):
            lb.word_of(bad)


def test_trim_formula_known_answers():
    """doc/logic.md's example (N = 8.0, dc = 1078 gives 13), the constant K, rounding and clamps."""
    import checks
    assert checks.trim_k() == pytest.approx(1743.25, abs=0.06)
    assert round(16 * checks.trim_k()) == checks.K_TRIM_X16
    assert checks.icp_exact(0x800000, 1078) == 13
    assert checks.icp_exact(0x800000, 697) == 20                 # 1743.25 x 8 / 697 = 20.008
    assert checks.icp_exact(0x800000, 706) == 20                 # 19.75 rounds up
    assert checks.icp_exact(0x800000, 714) == 20                 # 19.53 rounds up
    assert checks.icp_exact(0x800000, 717) == 19                 # 19.45 rounds down
    assert checks.icp_exact(0xA00000, 100) == 63                 # clamped high
    assert checks.icp_exact(0x700000, 60000) == 1                # clamped low
    assert checks.icp_exact(0x800000, 0) == 63


def test_segment_and_guard():
    import checks
    table = [(0, 0, 0)] * 16
    table[4] = (462, 559, 651)                                   # counts at VL, VM, VH (tt band 4)
    w = 0x833333                                                 # 8.2: T = 8396, 15 x 559 = 8385
    info_seg = (1 << 16) | (1 << 4) | 4                          # recount valid, band 4, upper half
    assert checks.segment_dc(w, 4, table, (4300, 5000), info_seg) == (True, 700)
    assert checks.segment_dc(w, 4, table, (4300, 5000), (1 << 16) | 4) == (True, 8 * (651 - 559))
    assert checks.segment_dc(0x7C0000, 4, table, (4300, 5000), info_seg) == (False, 8 * (559 - 462))
    assert checks.holds(w, table[4])
    assert not checks.holds(0x980000, table[4])                  # 9.5 above 0.97 f(VH)
    assert not checks.holds(0x6C0000, table[4])                  # below 1.03 f(VL)
