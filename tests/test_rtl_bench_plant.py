"""The rtl bench's plant: an extra REF pulse placed after a CLK_DIV edge that leads REF, or after
REF's fall; the lock point that the pump's bleed sets."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import plant as pl  # noqa: E402


def forced_plant():
    """Band 4 held at VM with modulus 8: CLK_DIV runs off N Fref, so its edges sweep REF's phase."""
    p = pl.Plant(pl.load_case("plant_tt.toml"))
    for name, v in (("en", 1), ("band", 4), ("icp", 20), ("force", 1), ("fsel", 1)):
        p.set_ctrl(name, v)
    p.p_in = 8
    return p


def run(p, t_end):
    """Runs the plant to t_end; returns the CLK_DIV rise times."""
    rises = []
    while p.t < t_end:
        p.next_event()
        if ("CLK_DIV", 1) in p.fire():
            rises.append(p.t)
    return rises


@pytest.mark.parametrize("delay, width, lead", [(0.2e-9, 1e-9, 1.5e-9), (0.5e-9, 2e-9, 3.0e-9)])
def test_pulse_follows_a_leading_division_edge(delay, width, lead):
    p = forced_plant()
    run(p, 3e-6)
    assert abs(p.f_now() / 800e6 - 1) > 0.01, "CLK_DIV must drift against REF for this test"
    p.extra_after_div = (delay, width, lead)
    refs = p.ref_edges
    k0 = p.k_ref
    rises = run(p, p.t + 2e-6)
    assert p.extra_after_div is None and p.extra_placed is not None
    edge = p.extra_placed - delay
    assert min(abs(t - edge) for t in rises) < 1e-15, "the pulse does not start at a CLK_DIV edge"
    phase = edge / pl.TREF - math.floor(edge / pl.TREF)
    assert phase >= 0.5, f"CLK_DIV edge at {phase:.3f} of a period, while REF is high"
    assert (1 - phase) * pl.TREF >= lead - 1e-15, "CLK_DIV edge leads REF by less than asked"
    assert p.ref_edges - refs == (p.k_ref - k0) + 1, "not exactly one REF edge added"


def test_no_pulse_when_no_edge_leads_enough():
    p = forced_plant()
    run(p, 3e-6)
    p.extra_after_div = (0.2e-9, 1e-9, 5.5e-9)                  # REF is low for 5 ns only
    refs = p.ref_edges
    k0 = p.k_ref
    run(p, p.t + 2e-6)
    assert p.extra_placed is None and p.extra_after_div is not None
    assert p.ref_edges - refs == p.k_ref - k0


def test_pulse_after_the_fall_that_follows_a_division_edge():
    """lead None: the pulse starts `delay` after REF's first fall after a CLK_DIV edge."""
    p = forced_plant()
    run(p, 3e-6)
    p.ref_pins = True
    run(p, p.t + 0.1e-6)
    p.extra_after_div = (0.2e-9, 1e-9, None)
    refs, k0 = p.ref_edges, p.k_ref
    rises = run(p, p.t + 0.5e-6)
    assert p.extra_after_div is None and p.extra_placed is not None
    start = p.extra_placed - 0.2e-9
    phase = (start / pl.TREF) % 1
    at_fall = abs(phase - 0.5) < 1e-6
    at_edge = min(abs(t - start) for t in rises) < 1e-15 and phase > 0.5
    assert at_fall or at_edge, "the pulse follows neither a REF fall nor a CLK_DIV edge with REF low"
    before = [t for t in rises if t <= start]
    assert before and start - before[-1] < pl.TREF / 2, "no CLK_DIV edge just before the pulse"
    assert p.ref_edges - refs == (p.k_ref - k0) + 1, "not exactly one REF edge added"


def test_bleed_sets_the_lock_point():
    """The bleed's charge (0.25 Icp over a period) is returned by UP alone, so in lock REF leads
    CLK_DIV by a quarter period, less the divider's latency nothing: 2.5 ns."""
    p = pl.Plant(pl.load_case("plant_tt.toml"))
    for name, v in (("en", 1), ("band", 4), ("icp", 20), ("force", 1), ("fsel", 1)):
        p.set_ctrl(name, v)
    p.p_in = 8
    run(p, 3.5e-6)
    p.set_ctrl("force", 0)
    run(p, 30e-6)
    rises = run(p, p.t + 2e-6)
    lag = [((t + pl.TREF / 2) % pl.TREF - pl.TREF / 2) for t in rises]
    assert sum(lag) / len(lag) == pytest.approx(0.25 * pl.TREF, abs=0.05e-9)
    assert max(lag) - min(lag) < 0.05e-9                   # integer modulus: no swing
