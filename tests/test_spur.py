"""Known-answer tests of the spur measurements (model/spur.py, benches/ref_spur.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import ref_spur                          # noqa: E402
from model import spur                   # noqa: E402
from model.linear import LoopFilter      # noqa: E402

FS = 100e6
FILTER = LoopFilter(11e3, 40e-12, 1e-12, 84e3, 0.125e-12)


def tone(n, a, f, phase=0.3):
    return a * np.cos(2 * np.pi * f * np.arange(n) / FS + phase)


# ---------------------------------------------------------------- dBc of a phase tone

def test_tone_dbc_is_half_the_amplitude():
    assert spur.tone_dbc(0.02) == pytest.approx(-40.0, abs=1e-9)
    assert spur.tone_dbc(0.04) == pytest.approx(-33.98, abs=0.01)      # twice the tone: +6 dB


@pytest.mark.parametrize("bad", [0.0, -0.01, float("nan"), float("inf")])
def test_tone_dbc_refuses_bad_amplitudes(bad):
    with pytest.raises(ValueError):
        spur.tone_dbc(bad)


def test_worst_tone_reads_an_off_bin_tone():
    n = spur.record_cycles()
    x = tone(n, 0.01, 1.234567e6) + 1e-4 * np.arange(n) / n + 0.5     # offset and drift removed
    r = spur.worst_tone(x, FS)
    assert r["dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.03)
    assert r["f_hz"] == pytest.approx(1.234567e6, abs=FS / n)


@pytest.mark.parametrize("a1, a2", [(0.01, 0.003), (0.003, 0.01)])
def test_worst_tone_picks_the_larger_in_either_order(a1, a2):
    n = spur.record_cycles()
    x = tone(n, a1, 0.8e6) + tone(n, a2, 17.3e6, 1.1)
    r = spur.worst_tone(x, FS)
    big, f = (a1, 0.8e6) if a1 > a2 else (a2, 17.3e6)
    assert r["dbc"] == pytest.approx(float(spur.tone_dbc(big)), abs=0.03)
    assert r["f_hz"] == pytest.approx(f, abs=2 * FS / n)


def test_worst_tone_leaves_out_offsets_below_the_band():
    n = spur.record_cycles()
    x = tone(n, 0.05, 5e3) + tone(n, 0.001, 2e6)
    r = spur.worst_tone(x, FS)
    assert r["f_hz"] == pytest.approx(2e6, abs=2 * FS / n)
    assert r["dbc"] == pytest.approx(float(spur.tone_dbc(0.001)), abs=0.1)


def test_the_half_fraction_tone_at_fs_over_2():
    n = spur.record_cycles()
    x = 0.006 * (-1.0) ** np.arange(n) + tone(n, 0.001, 3e6)
    r = spur.worst_tone(x, FS)
    assert r["f_hz"] == FS / 2
    assert r["dbc"] == pytest.approx(float(spur.tone_dbc(0.006)), abs=0.01)
    # a tone just inside the band's top is read in full, not halved or doubled by its image
    near = tone(n, 0.006, FS / 2 - 20 * FS / n)
    assert spur.worst_tone(near, FS)["dbc"] == pytest.approx(float(spur.tone_dbc(0.006)), abs=0.03)


def test_worst_tone_fails_on_short_or_garbled_records():
    with pytest.raises(ValueError):
        spur.worst_tone(tone(20000, 0.01, 1e6), FS)          # 5 kHz bins cannot resolve 10 kHz
    x = tone(spur.record_cycles(), 0.01, 1e6)
    x[100] = np.nan
    with pytest.raises(ValueError):
        spur.worst_tone(x, FS)
    with pytest.raises(ValueError):
        spur.worst_tone(np.zeros(10), FS)


# ---------------------------------------------------------------- words

def test_word_offsets():
    assert spur.word_offset_hz(105) == pytest.approx(10013.58, abs=0.01)
    assert spur.word_offset_hz(spur.M - 105) == pytest.approx(10013.58, abs=0.01)
    assert spur.word_offset_hz(spur.M // 2) == pytest.approx(50e6)
    assert spur.word_offset_hz(spur.M // 4) == pytest.approx(25e6)
    assert spur.word_offset_hz(3 * spur.M // 4) == pytest.approx(25e6)
    assert spur.frac_for_offset(1e6) == 10486
    for bad in (0, spur.M, -5, 1.5):
        with pytest.raises(ValueError):
            spur.word_offset_hz(bad)
    with pytest.raises(ValueError):
        spur.frac_for_offset(60e6)


def test_sweep_table():
    words = spur.sweep_words()
    assert len(words) == 24
    n = [a + f / spur.M for a, f in words]
    assert min(n) == pytest.approx(7.0001, abs=1e-4) and max(n) == pytest.approx(9.9999, abs=1e-4)
    offs = sorted({round(float(spur.word_offset_hz(f)), -1) for _, f in words})
    assert offs == [10010, 30040, 97660, 100040, 300030, 1000020, 2999970, 25000000, 50000000]
    assert all(7.0 <= x <= 10.0 for x in n)
    assert sum(1 for x in n if x < 7.1) == 6 and sum(1 for x in n if x > 9.9) == 6
    # within 2^-10 above and below 8 and 9, two of each
    for whole in (8, 9):
        above = [x for x in n if whole < x <= whole + 2**-10]
        below = [x for x in n if whole - 2**-10 <= x < whole]
        assert len(above) == 2 and len(below) == 2
    # the near-integer word's first accumulator wraps every 2^20 / F cycles: the record holds 8
    assert spur.record_cycles() == 80000
    assert spur.record_cycles() / (spur.M / 105) > 8


# ---------------------------------------------------------------- the pump's curve

def test_curve_table_keeps_distinct_points_and_extends_them():
    dt = np.array([-3e-9, -1e-9, 0.0, 1e-9, 3e-9])
    q = 30e-6 * dt + np.array([0, 0, 1e-15, 0, 0])
    x, y, span = spur.curve_table(dt, q)
    assert np.allclose(np.interp(dt, x, y), q)
    assert span == (-3e-9, 3e-9)
    assert np.interp(10e-9, x, y) == pytest.approx(30e-6 * 10e-9, rel=1e-9)


def test_curve_table_fits_scattered_points_with_a_kink():
    rng = np.random.default_rng(1)
    dt = rng.uniform(-3e-9, 3e-9, 400)
    true = np.where(dt > 0, 30e-6 * dt, 27e-6 * dt)           # UP 30 uA, DN 27 uA
    x, y, _ = spur.curve_table(dt, true + rng.normal(0, 0.2e-15, dt.size))
    for t in (-2e-9, -0.3e-9, 0.3e-9, 2e-9):
        assert np.interp(t, x, y) == pytest.approx(30e-6 * t if t > 0 else 27e-6 * t, abs=0.1e-15)


def test_curve_table_fails_on_bad_curves():
    dt = np.array([-1e-9, 0.0, 1e-9])
    with pytest.raises(ValueError):
        spur.curve_table(dt, np.array([1e-15, 0.0, -1e-15]))        # a swapped sign: falls
    with pytest.raises(ValueError):
        spur.curve_table(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1e-15, 2e-15]))   # one side
    with pytest.raises(ValueError):
        spur.curve_table(dt, np.array([-1e-15, np.nan, 1e-15]))
    with pytest.raises(ValueError):
        spur.curve_table(dt[:2], dt[:2])


# ---------------------------------------------------------------- the sweep

def test_worst_row_in_both_orders_and_nan():
    a, b = {"dbc": -50.0, "N": 7.25}, {"dbc": -38.0, "N": 9.5}
    assert spur.worst_row([a, b])["N"] == 9.5
    assert spur.worst_row([b, a])["N"] == 9.5
    with pytest.raises(ValueError):
        spur.worst_row([a, {"dbc": float("nan"), "N": 8.0}])
    with pytest.raises(ValueError):
        spur.worst_row([])


def test_frac_spur_short_sweep_and_the_bleed():
    kw = dict(words=[(7, 10486), (9, spur.M - 10486)], band=(200e3, 50e6), n_cycles=4000,
              settle=1500, t_rst=0.2e-9)
    ch = dict(kvco=500e6, icp=28e-6, vctrl=0.6)
    r = spur.frac_spur(FILTER, ch, **kw)
    assert r["frac_spur_words"] == 2
    assert r["frac_spur_dbc"] == max(row["dbc"] for row in r.rows)
    assert all(np.isscalar(v) for v in r.values())
    assert r["frac_spur_dt_max_ns"] > 1.0                     # the modulator's phase swing
    assert min(row["dt_min_ns"] for row in r.rows) < 0     # both sides of zero
    # a bleed of 40 % of Icp holds the detector on the UP side (FB late) in every cycle
    b = spur.frac_spur(FILTER, ch, bleed=0.4, **kw)
    assert min(row["dt_min_ns"] for row in b.rows) > 0
    assert r["frac_spur_dn_side_pct"] > 10 and b["frac_spur_dn_side_pct"] == 0
    assert b["frac_spur_dt_min_ns"] == min(row["dt_min_ns"] for row in b.rows)
    # the mean phase error is the bleed's lock point, 0.4 Tref, with either word first
    assert b["frac_spur_lock_ns_min"] == pytest.approx(4.0, abs=0.05)
    assert b["frac_spur_lock_ns_max"] == pytest.approx(4.0, abs=0.05)
    assert abs(r["frac_spur_lock_ns_min"]) < 0.05
    with pytest.raises(ValueError):
        spur.frac_spur(FILTER, dict(kvco=-500e6, icp=28e-6), **kw)    # a sign swapped
    with pytest.raises(ValueError):
        spur.frac_spur(FILTER, dict(kvco=500e6, icp=float("nan")), **kw)


def test_bleed_ref_spur_known_answer():
    z = abs(FILTER.z(2j * math.pi * 100e6))
    want = 20 * math.log10(500e6 * (2 * 28e-6 * math.sin(math.pi * 0.1) / math.pi) * z / 2e8)
    assert spur.bleed_ref_spur_dbc(FILTER, 28e-6, 500e6, 0.1) == pytest.approx(want, abs=1e-9)
    with pytest.raises(ValueError):
        spur.bleed_ref_spur_dbc(FILTER, 28e-6, 500e6, 0.0)


# ---------------------------------------------------------------- the reference spur's measurement

def test_ripple_known_harmonics_on_a_ramp():
    f0 = 100e6
    t = np.sort(np.concatenate([np.linspace(0, 200e-9, 3001), np.random.default_rng(2).uniform(0, 200e-9, 2000)]))
    v = 0.6 + 2e3 * t + 40e-6 * np.cos(2 * np.pi * f0 * t + 0.4) + 10e-6 * np.sin(4 * np.pi * f0 * t) \
        + 3e-6 * np.cos(6 * np.pi * f0 * t - 1.0)
    amps, slope = ref_spur.ripple(t, v, f0, 50e-9, 12)
    assert amps == pytest.approx([40e-6, 10e-6, 3e-6], rel=0.01, abs=0.05e-6)
    assert slope == pytest.approx(2e3, rel=1e-3)
    v2 = 0.6 + 80e-6 * np.cos(2 * np.pi * f0 * t)                 # twice the ripple reads twice
    assert ref_spur.ripple(t, v2, f0, 50e-9, 12)[0][0] == pytest.approx(80e-6, rel=0.01)


def test_ripple_fails_on_bad_input():
    t = np.linspace(0, 100e-9, 1001)
    v = np.full(t.size, 0.6)
    with pytest.raises(ValueError):
        ref_spur.ripple(t, v, 100e6, 50e-9, 8)                    # window past the end
    v[5] = np.nan
    with pytest.raises(ValueError):
        ref_spur.ripple(t, v, 100e6, 10e-9, 3)
    with pytest.raises(ValueError):
        ref_spur.ripple(t[:1], v[:1], 100e6, 0.0, 1)


def test_spur_dbc_known_answer():
    # 500 MHz/V x 1 mV = 500 kHz deviation at 100 MHz: index 0.005, sidebands -52.04 dBc
    assert ref_spur.spur_dbc(500e6, 1e-3, 1.0) == pytest.approx(20 * math.log10(0.0025), abs=1e-9)
    assert ref_spur.spur_dbc(500e6, 1e-3, 2.0) == pytest.approx(-46.02, abs=0.01)   # v2i peaking x2
    assert ref_spur.spur_dbc(500e6, 1e-3, 1.0, harmonic=2) == pytest.approx(-58.06, abs=0.01)
    for bad in (dict(kvco=-500e6), dict(amplitude=float("nan")), dict(h_rel=0.0)):
        args = dict(kvco=500e6, amplitude=1e-3, h_rel=1.0)
        args.update(bad)
        with pytest.raises(ValueError):
            ref_spur.spur_dbc(**args)


def test_cycle_charges_and_zero_crossing():
    t = np.linspace(0, 40e-9, 40001)
    i = np.where((t % 10e-9 > 1e-9) & (t % 10e-9 < 1.5e-9), 30e-6, 0.0)     # 0.5 ns of 30 uA a cycle
    q = ref_spur.cycle_charges(t, i, np.array([0.0, 10e-9, 20e-9]))
    assert q == pytest.approx([15e-15] * 3, rel=2e-3)
    with pytest.raises(ValueError):
        ref_spur.cycle_charges(t, i, np.array([35e-9]))
    assert ref_spur.zero_crossing((0.0, 40e-12), (-1e-15, 1e-15)) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        ref_spur.zero_crossing((0.0, 40e-12), (1e-15, 1e-15))


def test_source_edges_keep_their_order():
    pwl = ref_spur.edge_pwl([5e-9, 15e-9 + 3e-9, 25e-9 - 3e-9], 1.2)
    times = [float(x) for x in pwl[4:-1].split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    with pytest.raises(ValueError):
        ref_spur.edge_pwl([5e-9, 8e-9], 1.2)                      # the next edge inside the pulse


def test_a_reference_tone_inside_the_loop_reaches_the_output_whole():
    # 10 ps of reference phase at 100 kHz is tracked by a 2 MHz loop: 2 pi f_vco x 10 ps at the
    # output, 0.0457 rad at 727 MHz, -32.8 dBc
    n, settle, fm = 16000, 2000, 100e3
    k = np.arange(settle + n) + 1.0
    off = 10e-12 * np.sin(2 * np.pi * fm * k / FS)
    r = spur.spur_of_word(FILTER, 7, spur.M // 4 + 1, 500e6, 28e-6, n_cycles=n, settle=settle,
                          band=(50e3, 50e6), ref_offset=off)
    want = float(spur.tone_dbc(2 * np.pi * 7.25 * FS * 10e-12))
    assert r["f_hz"] == pytest.approx(fm, abs=FS / n)
    assert r["dbc"] == pytest.approx(want, abs=0.5)
    assert abs(r["dbc"] - (want + 6.02)) > 3                  # twice the tone would show


def test_curve_edges_are_valid_and_windows_take_whole_pulses():
    ref, fb, dts = ref_spur.curve_edges()
    ref_spur.edge_pwl(ref, 1.2)
    ref_spur.edge_pwl(fb, 1.2)
    assert len(ref) == len(fb) == len(dts) + 1
    assert max(dts) == pytest.approx(7e-9) and min(dts) == pytest.approx(-3e-9)
    # a 7 ns UP pulse of 20 uA then a 3 ns DN pulse: windows between the cycles' first edges
    t = np.linspace(0, 30e-9, 30001)
    i = np.where((t > 1e-9) & (t < 8e-9), 20e-6, 0.0) - np.where((t > 14e-9) & (t < 17e-9), 20e-6, 0.0)
    q = ref_spur.window_charges(t, i, [0.5e-9, 13.5e-9, 25e-9])
    assert q == pytest.approx([140e-15, -60e-15], rel=2e-3)
    with pytest.raises(ValueError):
        ref_spur.window_charges(t, i, [13.5e-9, 0.5e-9])


def test_curve_table_drops_a_knot_where_a_flat_stretch_tips_over():
    # the DN side near zero (ss_hot's curve): -0.2 ns reads 0.4 fC below -0.1 ns
    dt = np.array([-2.5, -1.5, -0.7, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.0, 0.05, 0.15, 0.3,
                   0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    q = np.array([-106, -84, -66, -56, -51.0, -51.4, -51.4, -49, -47.6, -47.6, -46.5, -44.2, -40.7,
                  -37, -25, -1.6, 21, 43, 67, 89]) * 1e-15
    x, y, span = spur.curve_table(dt, q)
    assert np.all(np.diff(y) > 0) and np.all(np.diff(x) > 0)
    assert span == (dt[0], dt[-1])
    inside = (x >= dt[0]) & (x <= dt[-1])
    assert np.interp(-2.5e-9, x, y) == pytest.approx(-106e-15, abs=2e-15)
    assert np.interp(6e-9, x, y) == pytest.approx(89e-15, abs=2e-15)
    assert -0.2e-9 not in x[inside]
