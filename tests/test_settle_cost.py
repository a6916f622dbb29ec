"""Known-answer tests of the settling run's cost pieces (tools/settle_cost.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import settle_cost as sc                # noqa: E402
from spicelib import SpiceError         # noqa: E402


def test_edge_shift_takes_the_largest_either_sign():
    base = [10e-9, 20e-9, 30e-9]
    assert sc.edge_shift_ps(base, [10e-9 + 3e-12, 20e-9 - 7e-12, 30e-9]) == pytest.approx(7.0)
    assert sc.edge_shift_ps(base, [10e-9 - 7e-12, 20e-9 + 3e-12, 30e-9]) == pytest.approx(7.0)
    assert sc.edge_shift_ps(base, base) == 0.0


@pytest.mark.parametrize("other", [[10e-9, 20e-9], [10e-9, 20e-9, 30e-9, 40e-9], [10e-9, np.nan, 30e-9]])
def test_edge_shift_fails_when_edges_do_not_pair(other):
    with pytest.raises(ValueError):
        sc.edge_shift_ps([10e-9, 20e-9, 30e-9], other)


def test_edge_shift_fails_without_edges():
    with pytest.raises(ValueError):
        sc.edge_shift_ps([], [])


def test_points_near_counts_the_window_after_each_event():
    t = np.arange(0, 100e-9, 0.1e-9)
    # 0.2 ns ahead and 2 ns after each of two events: 22 of 1000 points each
    assert sc.points_near(t, [40e-9, 10e-9], 0.2e-9, 2e-9) == pytest.approx(0.044, abs=0.003)
    assert sc.points_near(t, [], 0.2e-9, 2e-9) == 0.0
    with pytest.raises(ValueError):
        sc.points_near(t, [np.nan], 0.2e-9, 2e-9)
    with pytest.raises(ValueError):
        sc.points_near([], [1e-9], 0.2e-9, 2e-9)


def test_block_devices_counts_children():
    netlist = """
.subckt inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u m=3
.ends inv
.subckt buf A Y VDD VSS
xi1 A M VDD VSS inv
xi2 M Y VDD VSS inv
cw M VSS 1f
xr Y
+ Z rppd w=1u l=2u
.ends buf
"""
    assert sc.block_devices(netlist) == {"inv": 2, "buf": 5}


def test_block_devices_fails_on_an_unknown_child():
    with pytest.raises(ValueError):
        sc.block_devices(".subckt top A\nx1 A nokit_cell\n.ends top\n")


def test_piece_deck_applies_each_knob_and_fails_on_a_missing_pattern(monkeypatch):
    st = dict(cfg=dict(vdd=1.2, band=4, icp_code=19, nint=8, frac=209715, nint2=8, frac2=241172,
                       vinit=0.6, t_step=1.0),
              ring_lines=[], osc=[[0.1, 0.2, 0.3], [7e8, 8e8, 9e8]], ref=[10e-9, 20e-9, 900e-9])
    monkeypatch.setattr(sc.spicelib, "header", lambda: "* header\n")
    monkeypatch.setattr(sc.spicelib, "cells", lambda body=None: "* cells\n")
    base = sc.piece_deck(st, "x.vvp", 250e-9, "base")
    step = f"{sc.loop.MAX_STEP:g}"
    assert f"tran {step} 2.500000e-07 0 {step}" in base and "rusage everything" in base
    assert "9.975000e-09" in base and "8.999750e-07" not in base
    deck = sc.piece_deck(st, "x.vvp", 250e-9, "step_200p")
    assert "tran 2e-10 2.500000e-07 0 2e-10" in deck
    assert "method=gear reltol=0.003" in sc.piece_deck(st, "x.vvp", 250e-9, "gear")
    deck = sc.piece_deck(st, "x.vvp", 250e-9, "no_p_bridge")
    assert "aout" not in deck and "v(p3)" not in deck and "v(vctrl)" in deck
    monkeypatch.setitem(sc.KNOBS, "broken", ("none", [("nokit", "x")], 1e-10))
    with pytest.raises(SpiceError):
        sc.piece_deck(st, "x.vvp", 250e-9, "broken")
