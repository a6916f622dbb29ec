"""Known answers for the cp_step bench's measurement (benches/cp_step.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cp_step  # noqa: E402

T = 10e-9
LOCK = 2.6e-9
N_EDGES = 300
K_STEP = 100


def edges(phase_step=0.0, freq_offset=0.0):
    """REF every 10 ns; CLK_DIV 2.6 ns later, moved by phase_step from edge K_STEP on, or
    running freq_offset (relative) fast from the edge before it, the cycle the step falls in."""
    ref = np.arange(N_EDGES) * T + 5e-9
    div = ref + LOCK
    div[K_STEP:] += phase_step
    k = np.arange(N_EDGES - K_STEP + 1)
    div[K_STEP - 1:] -= k * T * freq_offset / (1 + freq_offset)
    return div, ref, ref[K_STEP] + 0.2e-9 - LOCK


def test_a_phase_step_reads_its_size_and_sign():
    div, ref, t = edges(phase_step=100e-12)
    f = cp_step.step_figures(div, ref, t)
    assert f["phase"] == pytest.approx(100e-12, rel=1e-6)
    # 100 ps in a 100 ns window: 0.1 % slow; in the 1 us window 0.01 %
    assert f["freq_short"] == pytest.approx(-1e-3, rel=2e-3)
    assert f["freq_long"] == pytest.approx(-1e-4, rel=2e-3)


def test_an_early_step_reads_negative_and_fast():
    div, ref, t = edges(phase_step=-100e-12)
    f = cp_step.step_figures(div, ref, t)
    assert f["phase"] == pytest.approx(-100e-12, rel=1e-6)
    assert f["freq_short"] > 0 and f["freq_long"] > 0


def test_a_frequency_offset_reads_its_size():
    div, ref, t = edges(freq_offset=5e-4)
    f = cp_step.step_figures(div, ref, t)
    assert f["freq_short"] == pytest.approx(5e-4, rel=1e-3)
    assert f["freq_long"] == pytest.approx(5e-4, rel=1e-3)
    # 101 cycles at 0.05 % fast by the window's last edge: the divider 0.5 ns earlier
    assert f["phase"] == pytest.approx(-101 * T * 5e-4 / (1 + 5e-4), rel=1e-3)


def test_a_loop_still_off_frequency_before_the_step_counts_against_it():
    ref = np.arange(N_EDGES) * T + 5e-9
    div = ref + LOCK - np.arange(N_EDGES) * T * 2e-4 / (1 + 2e-4)
    f = cp_step.step_figures(div, ref, ref[K_STEP] + 0.2e-9 - LOCK)
    assert f["freq_short"] == pytest.approx(2e-4, rel=1e-3)
    assert f["freq_long"] == pytest.approx(2e-4, rel=1e-3)


def test_twice_the_step_reads_twice():
    one = cp_step.step_figures(*edges(phase_step=80e-12))
    two = cp_step.step_figures(*edges(phase_step=160e-12))
    for k in ("phase", "freq_short", "freq_long"):
        assert two[k] == pytest.approx(2 * one[k], rel=2e-3)


def test_no_step_reads_zero():
    f = cp_step.step_figures(*edges())
    assert abs(f["phase"]) < 1e-15 and abs(f["freq_short"]) < 1e-9 and abs(f["freq_long"]) < 1e-9


def test_swapped_edges_do_not_pass_as_a_clean_lock():
    div, ref, t = edges(phase_step=100e-12)
    f = cp_step.step_figures(ref + 2 * LOCK, div, t)
    assert f["phase"] == pytest.approx(-100e-12, rel=1e-6)


def test_worst_takes_the_largest_magnitude_of_every_step():
    a = cp_step.step_figures(*edges(phase_step=-150e-12))
    b = cp_step.step_figures(*edges(freq_offset=2e-4))
    phase_ps, freq_pct = cp_step.worst([a, b])
    assert phase_ps == pytest.approx(101 * T * 2e-4 / (1 + 2e-4) * 1e12, rel=1e-6)
    assert freq_pct == pytest.approx(0.15, rel=3e-3)


@pytest.mark.parametrize("bad", ["nan_div", "nan_ref", "short", "too_late", "no_ref", "unsorted"])
def test_broken_input_fails(bad):
    div, ref, t = edges(phase_step=100e-12)
    if bad == "nan_div":
        div[150] = np.nan
    elif bad == "nan_ref":
        ref[3] = np.nan
    elif bad == "short":
        div = div[:K_STEP + 20]
    elif bad == "too_late":
        t = div[-5]
    elif bad == "no_ref":
        ref = ref[:1]
    else:
        div[[10, 11]] = div[[11, 10]]
    with pytest.raises(ValueError):
        cp_step.step_figures(div, ref, t)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        cp_step.worst([])
    with pytest.raises(ValueError):
        cp_step.worst([{"phase": np.nan, "freq_short": 0.0, "freq_long": 0.0}])


# ---------------------------------------------------------------- the edge model's code-step kick

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import edge as E            # noqa: E402
from model import linear as L          # noqa: E402

FILT = L.design_filter()
ICP = L.icp_for_fc(1.9e6, 300e6, 8, FILT)


def kicked(q, k=300, n_ref=1500):
    """Divider edges of a locked loop with the bleed (UP returns every charge), with and
    without q put on the filter at reference edge k."""
    lp = E.EdgeLoop(filt=FILT, icp=ICP, kvco=300e6, f0=800e6, v0=0.6, i_leak=0.25 * ICP)
    P = np.full(n_ref + 100, 8)
    kick = np.zeros(n_ref)
    kick[k] = q
    base = E.simulate(lp, P, n_ref, phase0=2.5e-9)
    run = E.simulate(lp, P, n_ref, phase0=2.5e-9, q_extra=kick)
    n = min(base.t_div.size, run.t_div.size) - 5
    return run.t_div[:n] - base.t_div[:n]


def test_a_kick_is_returned_by_the_up_pulses():
    # the loop ends where it was, so the UP pulses give the charge back: sum of moves x Icp = -q
    d = kicked(100e-15)
    assert np.max(np.abs(d[:295])) == 0.0
    assert np.sum(d) * ICP == pytest.approx(-100e-15, rel=0.02)
    assert np.min(d) < 0 and abs(d[-1]) < 1e-15


def test_twice_the_kick_moves_twice_and_a_negative_one_the_other_way():
    one, two, neg = kicked(50e-15), kicked(100e-15), kicked(-50e-15)
    assert np.min(two) == pytest.approx(2 * np.min(one), rel=0.02)
    assert np.max(neg) == pytest.approx(-np.min(one), rel=0.02)


@pytest.mark.parametrize("bad", [np.zeros(10), np.r_[np.zeros(1499), np.nan]])
def test_the_kicks_must_be_one_finite_charge_an_edge(bad):
    lp = E.EdgeLoop(filt=FILT, icp=ICP, kvco=300e6, f0=800e6, v0=0.6)
    with pytest.raises(ValueError):
        E.simulate(lp, np.full(1600, 8), 1500, q_extra=bad)
