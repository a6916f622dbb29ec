"""Known-answer tests of the held channel over temperature (model/held.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import held as H            # noqa: E402

SUPPLIES = (1.14, 1.2, 1.26)


def grid(drift_per_k, temps=(-40.0, 27.0, 125.0), f27=1000.0):
    return {(t, s): f27 * s / 1.2 * (1 + drift_per_k * (t - 27.0)) for t in temps for s in SUPPLIES}


def test_known_answer_at_each_calibration_temperature():
    rows = H.held_channel(grid(3e-4), 600.0)
    at = {(tc, t, s): r for tc, t, s, *r in rows}

    # locked at -40 C, the oscillator at 125 C runs 49.5 MHz faster at 1.2 V
    vctrl, above_vl, below_vh = at[(-40.0, 125.0, 1.2)]
    assert vctrl == pytest.approx(0.6 - 49.5 / 600.0)
    assert above_vl == pytest.approx(vctrl - 0.3)
    assert below_vh == pytest.approx(0.9 - vctrl)

    # locked at 125 C, it needs more VCTRL at -40 C
    assert at[(125.0, -40.0, 1.2)][0] == pytest.approx(0.6 + 49.5 / 600.0)
    assert at[(125.0, 125.0, 1.14)][0] == pytest.approx(0.57)
    assert len(rows) == 2 * 3 * 3


def test_summary_takes_the_worst_of_every_supply():
    rows = H.held_channel(grid(3e-4), 600.0)
    low, high, margin_vl, margin_vh = H.held_summary(rows, 1.2)
    assert low == pytest.approx(0.6 - 49.5 / 600.0)
    assert high == pytest.approx(0.6 + 49.5 / 600.0)

    # 1.14 V has the narrowest window, and it sets both margins
    shift = 49.5 * 1.14 / 1.2 / 600.0
    assert margin_vl == pytest.approx(0.285 - shift)
    assert margin_vh == pytest.approx(0.285 - shift)


def test_no_drift_holds_vm():
    rows = H.held_channel(grid(0.0), 600.0)
    assert all(r[3] == pytest.approx(H.VM * r[2]) for r in rows)


def test_a_large_drift_leaves_the_window():
    rows = H.held_channel(grid(2e-3), 600.0)
    _, _, margin_vl, margin_vh = H.held_summary(rows, 1.2)
    assert margin_vl < 0 and margin_vh < 0


def test_fails_on_a_missing_point_a_bad_slope_or_nan():
    freqs = grid(3e-4)
    with pytest.raises(ValueError):
        H.held_channel({k: v for k, v in freqs.items() if k != (125.0, 1.14)}, 600.0)
    with pytest.raises(ValueError):
        H.held_channel(freqs, 0.0)
    with pytest.raises(ValueError):
        H.held_channel(freqs, math.nan)
    with pytest.raises(ValueError):
        H.held_channel(freqs | {(27.0, 1.2): math.nan}, 600.0)
    with pytest.raises(ValueError):
        H.held_summary(H.held_channel(freqs, 600.0), 1.3)
