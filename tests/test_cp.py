"""Known-answer tests of the pump benches' measurement code (benches/cp_charge.py, benches/cp_meas.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import cp_charge                        # noqa: E402
import cp_meas                          # noqa: E402

T = 10e-9


def pulses(edges, amps, widths, dt=5e-12):
    """A current of amps[n] for widths[n] from each edge, on an uneven time grid."""
    t = np.arange(0, edges[-1] + T, dt)
    t = np.sort(np.concatenate([t, t[::7] + 0.3 * dt]))
    i = np.zeros_like(t)
    for e, a, w in zip(edges, amps, widths):
        i[(t >= e) & (t < e + w)] += a
    return t, i


# ---------------------------------------------------------------- cycle charges
def test_cycle_charges_known_pulses():
    edges = 5e-9 + T * np.arange(4)
    t, i = pulses(edges - 1e-9, [32e-6, -32e-6, 16e-6, -8e-6], [3e-9, 1e-9, 2e-9, 3e-9])
    q = cp_charge.cycle_charges(t, i, edges)
    assert np.allclose(q, [96e-15, -32e-15, 32e-15, -24e-15], rtol=0.01)


def test_cycle_charges_keeps_each_pulse_in_its_own_cycle():
    # a DN pulse from 3 ns before its edge (the blocks bench's -2.5 ns knot) and an UP pulse with
    # its reset out to 6.5 ns after its edge (a +6 ns cycle) stay in their own cycles
    edges = 5e-9 + T * np.arange(4)
    t, i = pulses(edges - np.array([0, 3e-9, 0, 0]), [0, -32e-6, 32e-6, 0],
                  [1e-9, 3.2e-9, 6.5e-9, 1e-9])
    q = cp_charge.cycle_charges(t, i, edges)
    assert q[0] == pytest.approx(0, abs=1e-18)
    assert q[1] == pytest.approx(-102.4e-15, rel=0.01)
    assert q[2] == pytest.approx(208e-15, rel=0.01)
    assert q[3] == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("bad", ["nan", "short", "outside", "empty", "backwards"])
def test_cycle_charges_refuses_bad_input(bad):
    edges = 5e-9 + T * np.arange(3)
    t, i = pulses(edges, [1e-6] * 3, [1e-9] * 3)
    if bad == "nan":
        i[100] = np.nan
    elif bad == "short":
        i = i[:-1]
    elif bad == "outside":
        edges = edges + T
    elif bad == "empty":
        edges = edges[:0]
    elif bad == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    with pytest.raises(ValueError):
        cp_charge.cycle_charges(t, i, edges)


# ---------------------------------------------------------------- curve figures
def phases(n=40, seed=3):
    return np.random.default_rng(seed).uniform(-3e-9, 3e-9, n)


def test_figures_gain_and_no_memory_on_a_line():
    ph = phases()
    f = cp_charge.figures(ph, 32e-6 * ph)
    assert f["cp_gain_ua"] == pytest.approx(32, rel=1e-6)
    assert f["cp_gain_fc_per_ns"] == pytest.approx(32, rel=1e-6)
    assert f["cp_q_full_fc"] == pytest.approx(96, rel=1e-6)
    assert f["cp_memory_pct"] < 1e-6
    assert f["cp_nonlin_pct"] < 1e-6


@pytest.mark.parametrize("lock", [1.8e-9, 2.4e-9])
def test_figures_around_the_bleed_s_lock_point(lock):
    # the UP side alone, 0..6 ns: a bleed's constant charge moves the zero to the lock point
    ph = np.random.default_rng(4).uniform(0, 6e-9, 40)
    f = cp_charge.figures(ph, 32e-6 * (ph - lock), centre=3e-9)
    assert f["cp_lock_ns"] == pytest.approx(lock * 1e9, rel=1e-4)
    assert f["cp_q_full_fc"] == pytest.approx(96, rel=1e-6)
    assert f["cp_q0_fc"] == pytest.approx(-32e-6 * lock * 1e15, rel=1e-6)
    assert f["cp_memory_pct"] < 1e-6 and f["cp_nonlin_pct"] < 1e-6


def test_figures_lock_is_nan_without_a_zero():
    ph = np.linspace(0, 6e-9, 30)
    assert np.isnan(cp_charge.figures(ph, 32e-6 * ph + 1e-15, centre=3e-9)["cp_lock_ns"])


def test_phase_sequence_stays_on_the_up_side():
    ph = cp_charge.phase_sequence()
    assert np.all(ph[:cp_charge.WARMUP] == cp_charge.LOCK)
    assert ph.min() == pytest.approx(0, abs=1e-15) and ph.max() == pytest.approx(6e-9)
    mod = ph[cp_charge.WARMUP + 12:]
    assert mod.min() < 1e-9 and mod.max() > 5e-9


def test_figures_sign_of_the_gain():
    ph = phases()
    assert cp_charge.figures(ph, -28e-6 * ph)["cp_gain_ua"] == pytest.approx(-28, rel=1e-6)


def test_figures_nonlinearity_of_an_even_term():
    ph = np.linspace(-3e-9, 3e-9, 41)
    g, c = 30e-6, 2e3                      # q = g phase + c phase^2
    f = cp_charge.figures(ph, g * ph + c * ph**2)
    m2 = np.mean(ph**2)
    assert f["cp_nonlin_pct"] == pytest.approx(100 * c * (9e-18 - m2) / (3e-9 * g + 9e-18 * c), rel=1e-3)
    assert f["cp_memory_pct"] < 1e-6


@pytest.mark.parametrize("order", [(5, 20), (20, 5)])
def test_figures_memory_picks_the_worst_cycle(order):
    ph = phases(200)
    q = 32e-6 * ph
    a, b = order
    q[a] += 9.6e-15                        # 10 % of full scale
    q[b] -= 4.8e-15                        # 5 %
    f = cp_charge.figures(ph, q)
    # the fitted curve takes a little of each error; the worst is still the 10 % cycle
    assert 8 < f["cp_memory_pct"] < 10.5
    assert f["cp_memory_worst_phase_ns"] == pytest.approx(ph[a] * 1e9)


@pytest.mark.parametrize("bad", ["nan_q", "nan_phase", "few", "flat"])
def test_figures_refuse_bad_input(bad):
    ph = phases()
    q = 32e-6 * ph
    if bad == "nan_q":
        q[3] = np.nan
    elif bad == "nan_phase":
        ph[3] = np.nan
    elif bad == "few":
        ph, q = ph[:4], q[:4]
    elif bad == "flat":
        ph = np.full_like(ph, 1e-9)
    with pytest.raises(ValueError):
        cp_charge.figures(ph, q)


def test_figures_take_the_pump_capacitance_out_of_the_memory():
    ph = phases(60)
    dv = np.random.default_rng(5).uniform(-20e-3, 20e-3, ph.size)
    q = 30e-6 * ph - 150e-15 * dv               # 150 fF at VCP: up to 3 fC a cycle
    assert cp_charge.figures(ph, q)["cp_memory_pct"] > 2
    f = cp_charge.figures(ph, q, dv)
    assert f["cp_vcp_cap_ff"] == pytest.approx(150, rel=1e-6)
    assert f["cp_memory_pct"] < 1e-6
    assert f["cp_gain_ua"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("bad", ["negative", "huge", "nan", "short"])
def test_figures_refuse_a_capacitance_that_is_not_a_pump_s(bad):
    ph = phases(60)
    dv = np.random.default_rng(5).uniform(-20e-3, 20e-3, ph.size)
    cap = {"negative": -150e-15, "huge": 5e-12}.get(bad, 150e-15)
    q = 30e-6 * ph - cap * dv
    if bad == "nan":
        dv[7] = np.nan
    elif bad == "short":
        dv = dv[:-1]
    with pytest.raises(ValueError):
        cp_charge.figures(ph, q, dv)


# ---------------------------------------------------------------- phase sequence and curve
def test_modulator_phases_follow_the_running_sum():
    from model import mash
    ph = cp_charge.modulator_phases(30, 8.3137)
    assert np.max(np.abs(ph)) == pytest.approx(3e-9)
    assert ph.min() < -1e-9 and ph.max() > 1e-9
    nint, frac = mash.split_word(8.3137)
    p, _ = mash.mash111(int(nint), int(frac), n=64 + mash.LATENCY + 30)
    y = p[64 + mash.LATENCY:] - float(mash.word_value(nint, frac))
    step = np.diff(ph) / y[1:]
    assert np.allclose(step, step[0])       # one scale: the edge moves by T_vco (P - N)
    assert step[0] > 0


def test_charge_curve_sorts_and_drops_the_warm_up(monkeypatch, tmp_path):
    ph = np.array([0, 0, 2, -1, 3, -3, 1, -2, 0.5]) * 1e-9
    q = np.array([9, 9, 2, -1, 3, -3, 1, -2, 0.5]) * 1e-15

    def fake(rundir, code, phases):
        assert code == 20
        return None, q, np.zeros_like(q), 0.0, 0
    monkeypatch.setattr(cp_charge, "simulate", fake)
    x, y = cp_charge.charge_curve(tmp_path, 20, ph, skip=2)
    assert list(x * 1e9) == pytest.approx([-3, -2, -1, 0.5, 1, 2, 3])
    assert list(y * 1e15) == pytest.approx([-3, -2, -1, 0.5, 1, 2, 3])


# ---------------------------------------------------------------- dummy-node step (cp_meas)
def step_wave(a, b, tau, offset=0.0, dead=False):
    t = np.linspace(0, 60e-9, 6001)
    t0 = 10e-9
    x = np.clip(t - t0, 0, None)
    dum = np.full_like(t, a) if dead else b + offset + (a - b - offset) * np.exp(-x / tau)
    return t, dum, t0


@pytest.mark.parametrize("a, b", [(0.6, 0.69), (0.69, 0.6)])
def test_follow_time_first_order(a, b):
    t, dum, t0 = step_wave(a, b, 0.8e-9)
    assert cp_meas.follow_time(t, dum, t0, a, b, 30e-9) == pytest.approx(0.8e-9 * np.log(10), rel=0.01)


def test_follow_time_dead_or_offset_buffer_scores_the_window():
    t, dum, t0 = step_wave(0.6, 0.69, 0.5e-9, dead=True)
    assert cp_meas.follow_time(t, dum, t0, 0.6, 0.69, 30e-9) == pytest.approx(30e-9)
    t, dum, t0 = step_wave(0.6, 0.69, 0.5e-9, offset=0.012)
    assert cp_meas.follow_time(t, dum, t0, 0.6, 0.69, 30e-9) == pytest.approx(30e-9)


def test_follow_time_refuses_nan_and_a_short_wave():
    t, dum, t0 = step_wave(0.6, 0.69, 0.5e-9)
    dum[3000] = np.nan
    with pytest.raises(ValueError):
        cp_meas.follow_time(t, dum, t0, 0.6, 0.69, 30e-9)
    t, dum, t0 = step_wave(0.6, 0.69, 0.5e-9)
    with pytest.raises(ValueError):
        cp_meas.follow_time(t[:2000], dum[:2000], t0, 0.6, 0.69, 30e-9)
