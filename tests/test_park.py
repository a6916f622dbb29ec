"""Known-answer tests of the park check's netlist walk and rail test (benches/park_check.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import park_check as P     # noqa: E402

FOLLOW = {"poise_analog", "ring", "inv"}
NETLIST = """
.subckt inv VDD VSS IN OUT
XN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pull-down
XP OUT IN VDD VDD sg13_lv_pmos
+ w=0.6u l=0.13u
.ends
.subckt ring VDD VSS EN VCO
XA VDD VSS N1 N2 inv
XB VDD VSS N2 VCO inv
XK N1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u m=2
.ends ring
.subckt pfd VDD VSS REF UP
XR VDD VSS REF UP inv
.ends
.subckt poise_analog VDD VSS EN REF VCO
xring VDD VSS EN VCO ring
xpfd VDD VSS REF UP pfd
.ends
.subckt bench
XTOP vdd 0 en ref vco poise_analog
XLOAD vco vco 0 0 sg13_lv_nmos w=1u l=1u
.ends
"""


def test_gate_nets_follow_ports_into_children():
    cells = P.subckts(NETLIST)
    assert P.gate_nets(cells, "inv", FOLLOW) == {"in"}
    assert P.gate_nets(cells, "ring", FOLLOW) == {"n1", "n2", "en"}
    assert P.gate_nets(cells, "poise_analog", FOLLOW) == {"en"}


def test_probed_names_are_hierarchical_and_skip_unfollowed_cells():
    cells = P.subckts(NETLIST)
    names = {n for n in P.probed(cells, "bench", follow=FOLLOW) if "." in n}
    assert names == {"xtop.xring.n1", "xtop.xring.n2"}


def test_walk_rejects_a_garbled_netlist():
    cells = P.subckts(NETLIST)
    with pytest.raises(ValueError):
        P.gate_nets(cells, "nokit_cell", FOLLOW)
    with pytest.raises(ValueError):
        P.gate_nets(P.subckts(NETLIST.replace("XA VDD VSS N1 N2 inv", "XA VDD VSS N1 inv")), "ring", FOLLOW)
    with pytest.raises(ValueError):
        P.gate_nets(P.subckts(NETLIST.replace("XK N1 EN VSS VSS", "XK N1 EN VSS")), "ring", FOLLOW)


def test_worst_node_measures_from_the_nearer_rail_in_both_orders():
    low, high, mid = ("a", 0.05), ("b", 1.12), ("c", 0.5)
    for order in ([low, high, mid], [mid, high, low], [high, mid, low]):
        name, gap = P.worst_node(dict(order), 1.2)
        assert name == "c" and gap == pytest.approx(0.5)
    name, gap = P.worst_node({"a": 0.05, "b": 1.02}, 1.2)
    assert name == "b" and gap == pytest.approx(0.18)
    name, gap = P.worst_node({"b": 1.02, "a": 0.25}, 1.2)
    assert name == "a" and gap == pytest.approx(0.25)


def test_worst_node_fails_on_missing_or_bad_input():
    with pytest.raises(ValueError):
        P.worst_node({}, 1.2)
    with pytest.raises(ValueError):
        P.worst_node({"a": math.nan}, 1.2)
    with pytest.raises(ValueError):
        P.worst_node({"a": 0.1}, math.nan)


def test_at_interpolates_and_refuses_times_outside_the_run():
    t = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.0, 1.0, 0.5])
    assert P.at(t, v, 1.5e-6) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        P.at(t, v, 3e-6)


def test_mean_over_weights_by_time_and_refuses_bad_windows():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([2.0, 2.0, 0.0, 0.0])
    assert P.mean_over(t, v, 0.0, 4.0) == pytest.approx((2.0 + 2.0) / 4.0)
    assert P.mean_over(t, v, 1.0, 3.0) == pytest.approx(1.0)
    assert P.mean_over(t, -v, 0.0, 2.0) == pytest.approx(-1.75)
    with pytest.raises(ValueError):
        P.mean_over(t, v, 3.0, 5.0)
    with pytest.raises(ValueError):
        P.mean_over(t, v, 2.0, 1.0)
    with pytest.raises(ValueError):
        P.mean_over(t, np.array([2.0, math.nan, 0.0, 0.0]), 0.0, 4.0)
