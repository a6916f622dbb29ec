"""Known-answer tests of the v2i AC bench's grid and measurement code (benches/v2i_ac.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import v2i_ac                           # noqa: E402

F = np.logspace(4, math.log10(200e6), 201)


def second_order(f0, q, gain=40e-6):
    s = 1j * F / f0
    return gain / (1 + s / q + s * s)


# grid

def test_grid_spans_vl_and_vh_with_a_tenth_of_a_volt_each_side_in_10_mv_steps():
    points = v2i_ac.grid(0.3, 0.9, 1.2)
    assert points[0] == pytest.approx(0.2) and points[-1] == pytest.approx(1.0)
    assert np.allclose(np.diff(points), 0.01)


def test_grid_stays_inside_the_rails():
    points = v2i_ac.grid(0.1, 1.15, 1.2)
    assert points[0] >= 0.05 and points[-1] <= 1.2


def test_band_lines_set_each_bit_of_the_code():
    lines = v2i_ac.band_lines(8, 1.2)
    assert lines == ["alter vb0 dc = 0", "alter vb1 dc = 0", "alter vb2 dc = 0", "alter vb3 dc = 1.2"]
    assert all(l.endswith("1.2") for l in v2i_ac.band_lines(15, 1.2))


# measure

def test_a_flat_transfer_reads_no_peak_and_no_shift():
    g0, pk, _, lag, h100 = v2i_ac.measure(F, np.full(F.shape, 40e-6 + 0j))
    assert g0 == pytest.approx(40) and pk == pytest.approx(0, abs=1e-9)
    assert lag == pytest.approx(0, abs=1e-9) and h100 == pytest.approx(0, abs=1e-9)


def test_a_resonance_reads_its_peak_and_frequency():
    # |H| peaks at f0 sqrt(1 - 1 / 2q^2) with 20 log10(q / sqrt(1 - 1 / 4q^2))
    q, f0 = 4.0, 70e6
    _, pk, fpk, _, _ = v2i_ac.measure(F, second_order(f0, q))
    # the sampled peak sits within half a step (47 a decade) of the true one
    assert pk == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.3)
    assert fpk == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.03)


def test_the_shift_at_2p5_mhz_of_one_pole():
    h = 40e-6 / (1 + 1j * F / 50e6)
    _, _, _, lag, _ = v2i_ac.measure(F, h)
    assert lag == pytest.approx(math.degrees(math.atan(2.5 / 50)), abs=0.02)


def test_a_lead_reads_as_a_positive_shift():
    h = 40e-6 * (1 + 1j * F / 50e6) / (1 + 1j * F / 500e6)
    _, _, _, lag, _ = v2i_ac.measure(F, h)
    assert lag > 2


def test_measure_refuses_a_dead_or_garbled_transfer():
    with pytest.raises(ValueError):
        v2i_ac.measure(F, np.zeros(F.shape, complex))
    bad = second_order(70e6, 1.0)
    bad[10] = np.nan
    with pytest.raises(ValueError):
        v2i_ac.measure(F, bad)


# period_means

def test_period_means_remove_the_ring_ripple_and_keep_the_step():
    t = np.arange(0, 200e-9, 5e-12)
    vco = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * t)
    level = np.where(t > 100e-9, 41e-6, 40e-6)
    i = level + 5e-6 * np.sin(2 * np.pi * 1e9 * t + 0.3)
    mid, mean = v2i_ac.period_means(t, vco, i, 0.6)
    assert np.allclose(np.diff(mid), 1e-9, rtol=1e-3)
    assert np.allclose(mean[mid < 99e-9], 40e-6, rtol=1e-4)
    assert np.allclose(mean[mid > 101.5e-9], 41e-6, rtol=1e-4)


def test_period_means_refuse_a_ring_that_stands_still():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        v2i_ac.period_means(t, np.full(t.shape, 0.3), np.full(t.shape, 40e-6), 0.6)
