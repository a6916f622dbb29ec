"""Known-answer tests of the v2i loop-gain bench's measurement code (benches/v2i_loop.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import v2i_loop                         # noqa: E402

F = np.logspace(5, 9, 161)


def loop(fu, poles=()):
    """Integrator with unity gain at fu (Hz) and extra real poles (Hz)."""
    t = fu / (1j * F)
    for p in poles:
        t = t / (1 + 1j * F / p)
    return t


# margins

def test_integrator_crosses_at_its_unity_frequency_with_90_degrees():
    fc, pm, t_at = v2i_loop.margins(F, loop(20e6))
    assert fc == pytest.approx(20e6, rel=0.01)
    assert pm == pytest.approx(90, abs=0.5)
    assert t_at == pytest.approx(20 * math.log10(20e6 / 2.5e6), abs=0.05)


def test_second_pole_lowers_the_margin_by_its_phase():
    fc, pm, _ = v2i_loop.margins(F, loop(50e6, poles=(100e6,)))
    # |T| = 1 where (f / 50 MHz) sqrt(1 + (f / 100 MHz)^2) = 1
    f0 = 100e6 * math.sqrt((math.sqrt(1 + 4 * (50 / 100) ** 2) - 1) / 2)
    assert fc == pytest.approx(f0, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(f0 / 100e6)), abs=0.5)


def test_margin_below_zero_is_reported_not_wrapped():
    # three poles near the crossover take the phase past -180 degrees
    fc, pm, _ = v2i_loop.margins(F, loop(200e6, poles=(20e6, 30e6)))
    assert pm < 0


def test_gain_at_2p5_mhz_follows_the_loop_not_its_neighbours():
    _, _, slow = v2i_loop.margins(F, loop(14e6))
    _, _, fast = v2i_loop.margins(F, loop(85e6))
    assert fast - slow == pytest.approx(20 * math.log10(85 / 14), abs=0.05)


def test_margins_refuse_nan_missing_and_garbled_input():
    t = loop(20e6)
    bad = t.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        v2i_loop.margins(F, bad)
    with pytest.raises(ValueError):
        v2i_loop.margins(F[:-1], t)
    with pytest.raises(ValueError):
        v2i_loop.margins(F[::-1], t)
    with pytest.raises(ValueError):
        v2i_loop.margins([], [])
    with pytest.raises(ValueError):
        v2i_loop.margins(F, loop(1e4))          # |T| under 1 over the whole sweep


# broken

NETLIST = """.subckt v2i VDD VSS EN VCTRL IB_V2I BAND3 BAND2 BAND1 BAND0 ITUNE
XMN1 NA Y TN VSS sg13_lv_nmos w=2u l=0.5u $ NMOS pair, Y side
XMN2 NB VCTRL TN VSS sg13_lv_nmos w=2u l=0.5u
XMP1 NC Y TP VDD sg13_lv_pmos w=4u l=0.5u $ PMOS pair, Y side
XMA2 GB Y TA VSS sg13_lv_nmos w=4u l=0.5u
.ends v2i
"""


def test_broken_moves_only_the_y_side_pair_gates():
    out = v2i_loop.broken(NETLIST)
    assert "XMN1 NA YG TN" in out and "XMP1 NC YG TP" in out
    assert "XMA2 GB Y TA" in out and "XMN2 NB VCTRL TN" in out
    assert "VLOOP YG Y 0 ac 1\n.ends" in out


def test_broken_fails_on_a_netlist_without_the_pair():
    with pytest.raises(ValueError):
        v2i_loop.broken(NETLIST.replace("XMP1 NC Y", "XMP1 NC Z"))
    with pytest.raises(ValueError):
        v2i_loop.broken(NETLIST.replace(".ends v2i", ""))


def test_broken_reads_the_project_netlist():
    text = (Path(v2i_loop.spicelib.ROOT) / "spice" / "v2i.sp").read_text()
    assert "VLOOP YG Y 0 ac 1" in v2i_loop.broken(text)


# load

def test_load_reads_three_columns_and_refuses_others(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("frequency tre tim\n1e5 10 -2\n1e6 1 -0.5\n")
    f, t = v2i_loop.load(p)
    assert f.tolist() == [1e5, 1e6] and t[0] == 10 - 2j
    p.write_text("frequency tre\n1e5 10\n1e6 1\n")
    with pytest.raises(ValueError):
        v2i_loop.load(p)
