"""Known-answer tests of the settling run's measurement code (benches/loop.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop                             # noqa: E402
import corner                           # noqa: E402
from spicelib import SpiceError         # noqa: E402
from model import linear as L           # noqa: E402

VDD = 1.2


def square(t, edges, high):
    """A 0..VDD wave with 10 ps ramps, high for `high` seconds from each rising edge."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / 10e-12 + 0.5, 0, 1) - np.clip((t - e - high) / 10e-12 + 0.5, 0, 1)
    return VDD * v


def test_divider_cycles_reads_p_before_each_edge():
    t = np.arange(0, 100e-9, 1e-12)
    edges = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    clk = square(t, edges, 2e-9)
    # P changes 60 ps after each edge: 9, 8, 10, 7, 12 in turn
    seq = [9, 8, 10, 7, 12]
    p = np.full(t.size, seq[0])
    for k, e in enumerate(edges):
        p[t >= e + 60e-12] = seq[k + 1]
    bitv = [VDD * ((p >> b) & 1) for b in (3, 2, 1, 0)]
    e, m = loop.divider_cycles(t, clk, bitv, VDD / 2)
    assert np.allclose(e, edges, atol=1e-12)
    assert list(m) == [9, 8, 10, 7]


def test_window_frequency_known_answer():
    moduli = np.array([8, 9, 8, 8, 9, 8, 8, 9])
    f = 820e6
    edges = np.concatenate([[0.0], np.cumsum(moduli) / f])
    got = loop.window_frequency(edges, np.append(moduli, 8), 0.0, edges[-1])
    assert got == pytest.approx(f, rel=1e-12)
    # a moduli list one off (a count of P - 1) moves it by far more than the row's 50 ppm
    off = loop.window_frequency(edges, np.append(moduli - 1, 8), 0.0, edges[-1])
    assert abs(off / f - 1) > 0.1


def test_window_frequency_needs_edges():
    with pytest.raises(SpiceError):
        loop.window_frequency(np.array([0.0, 1e-8]), np.array([8, 8]), 0.0, 1.0)


def test_response_error_scales_and_fails_on_bad_input():
    y_model = np.array([0.0, 1.0, 0.5, 0.2, 0.0])
    base = np.zeros(5)
    assert loop.response_error_pct(y_model, y_model, base) == 0.0
    assert loop.response_error_pct(2 * y_model, y_model, base) == pytest.approx(100.0)
    assert loop.response_error_pct(-y_model, y_model, base) == pytest.approx(200.0)
    # the peak is the model's excursion from its own base, not its level
    assert loop.response_error_pct(y_model + 5.1, y_model + 5, base + 5) == pytest.approx(10.0)
    for bad in ([], [np.nan] * 5):
        with pytest.raises(ValueError):
            loop.response_error_pct(np.array(bad), y_model, base)
    with pytest.raises(ValueError):
        loop.response_error_pct(y_model, base, base)


def test_index_frequency_and_errors():
    f = 800e6
    moduli = np.full(40, 8)
    div = np.arange(41) * 8 / f
    assert np.allclose(loop.index_frequency(div, moduli, 10), f)
    ref = np.arange(41) * 1e-8
    assert np.allclose(loop.index_errors(div + 1e-9, ref), 1e-9)
    with pytest.raises(ValueError):
        loop.index_frequency(div[:5], moduli, 10)
    with pytest.raises(ValueError):
        loop.index_errors(np.array([np.nan, 1.0]), np.array([0.0, 1.0]))


def test_cycle_start_delay_known_answer():
    t = np.arange(0, 60e-9, 1e-12)
    period = 1.25e-9
    vco_edges = np.arange(0.3e-9, 59e-9, period)
    vco = square(t, vco_edges, period / 2)
    starts = vco_edges[::8]
    mod0 = square(t, starts + 0.2e-9, 2 * period)      # rises 200 ps after the cycle's first edge
    clk_div = square(t, starts + period + 0.18e-9, period)
    d = corner.cycle_start_delay(t, vco, mod0, clk_div, VDD / 2)
    assert d == pytest.approx(period + 0.18e-9, abs=2e-12)
    # CLK_DIV taken on the falling edge would be half a period off
    d_fall = corner.cycle_start_delay(t, vco, mod0, VDD - clk_div, VDD / 2)
    assert abs(d_fall - d) > 0.4e-9


def test_osc_table_monotonic_and_through_points():
    i = np.array([40e-6, 50e-6, 60e-6, 70e-6])
    f = np.array([600e6, 700e6, 790e6, 870e6])
    c, fr = corner.osc_table(i, f)
    assert np.all(np.diff(c) > 0) and np.all(np.diff(fr) > 0)
    assert np.allclose(np.interp(i * corner.OSC_GAIN, c, fr), f)


RING = """.subckt ring VDD VSS ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO
XMND ITUNE ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ reference diode
XMPF2 ITUNE VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ floor
XIB2N BB2 BAND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ inverter
XSN2 VN2 BAND2 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ pass
XSN2L VN2 BB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pull-down
XN1B SN1 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=3 $ base leg
XN12 SN1 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ switched leg
CWIRE1 N1 VSS 8f $ wire
XN1I N1 N3 SN1 VSS
+ sg13_lv_nmos w=2u l=0.13u
XN22 SN2 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ switched leg, stage 2
.ends ring
"""


def test_ring_input_keeps_the_tuning_input_only():
    lines = corner.ring_input(RING)
    assert lines[0].startswith(".subckt ring_input")
    names = [l.split()[0] for l in lines[1:-1]]
    assert names == ["XMND", "XMPF2", "XN1B"]
    # a leg's drain goes to its source rail: gate load, no current
    assert lines[3].split()[1:5] == ["VSS", "ITUNE", "VSS", "VSS"]
    with pytest.raises(SpiceError):
        corner.ring_input(RING.replace("XMND ITUNE ITUNE", "XMND ITUNE X"))


@pytest.mark.parametrize("band, gates", [(4, ("VDD", "VSS")), (11, ("VSS", "VDD"))])
def test_ring_input_keeps_the_band_in_use(band, gates):
    lines = corner.ring_input(RING, band)
    dev = {l.split()[0]: l.split() for l in lines[1:-1]}
    assert "XIB2N" not in dev and "XN1I" not in dev and "CWIRE1" not in dev
    assert (dev["XSN2"][2], dev["XSN2L"][2]) == gates
    # both stages' switched legs share VN2 once their drains are on VSS
    assert "XN22" not in dev and dev["XN12"][1:5] == ["VSS", "VN2", "VSS", "VSS"] and dev["XN12"][-1] == "m=8"


def test_model_agreement_on_its_own_run_is_zero_and_sees_a_gain_error():
    from model import edge
    filt = L.LoopFilter(11e3, 40e-12, 1e-12, 84e3, 0.125e-12)
    f_table = (np.array([0.3, 0.6, 0.9]), np.array([690e6, 820e6, 950e6]))
    par = dict(filter=filt, icp=25e-6, mismatch=0.0, t_lat=1.4e-9, f_table=f_table)
    rng = np.random.default_rng(1)
    n = 400
    P = 8 + (rng.random(n + 10) < 0.2).astype(float)
    truth = edge.EdgeLoop(filt=filt, icp=25e-6, t_lat=1.4e-9, f_table=f_table)
    ref = (np.arange(n) + 1.0) / L.FREF
    run = edge.simulate(truth, P, n, phase0=1e-9, v_init=0.6)
    rec = dict(div=run.t_div, ref=ref, moduli=P[1:run.t_div.size + 1], v0=0.6, n_settle=150,
               k_step=None, f_new=None)
    got = loop.model_agreement(rec, par)
    assert got["phase_step_err_pct"] < 1.0
    # a model with half the pump gain must read far outside the row's 20 %
    half = loop.model_agreement(rec, dict(par, icp=12.5e-6))
    assert half["phase_step_err_pct"] > 20.0


def test_model_agreement_with_the_bleed_drawn_all_through_the_cycle():
    from model import edge
    filt = L.LoopFilter(11e3, 40e-12, 1e-12, 84e3, 0.125e-12)
    f_table = (np.array([0.3, 0.6, 0.9]), np.array([690e6, 820e6, 950e6]))
    bleed = 5e-6                                          # 0.2 Icp: the lock 2 ns late
    pts = np.linspace(-3e-9, 6e-9, 19)
    curve = (pts, 25e-6 * pts - bleed * 10e-9)            # as the charge bench measures it
    par = dict(filter=filt, icp=25e-6, mismatch=0.0, t_lat=1.4e-9, f_table=f_table, curve=curve,
               bleed=bleed)
    rng = np.random.default_rng(2)
    n = 400
    P = 8 + (rng.random(n + 10) < 0.2).astype(float)
    P[0] = P[1]                                           # the record starts with the second cycle
    dt = np.array([-20e-9, 20e-9])
    truth = edge.EdgeLoop(filt=filt, icp=25e-6, t_lat=1.4e-9, f_table=f_table,
                          cp_table=(dt, 25e-6 * dt), i_leak=bleed)
    ref = (np.arange(n) + 1.0) / L.FREF
    start = (0.601, 0.57, 0.575)                          # C1, VCP, VCTRL: VCP drooped by the bleed
    run = edge.simulate(truth, P, n, phase0=3e-9, v_init=start)
    rec = dict(div=run.t_div, ref=ref, moduli=P[1:run.t_div.size + 1], v0=start, n_settle=150,
               k_step=None, f_new=None)
    got = loop.model_agreement(rec, par)
    assert got["phase_step_err_pct"] < 1.0 and got["model_lock_ns"] == pytest.approx(2.0, abs=1e-3)
    # the bleed taken as each cycle's charge settles from another state
    assert loop.model_agreement(rec, dict(par, bleed=0.0))["phase_step_err_pct"] > 10.0
    # every capacitor at VCTRL's voltage misses the drooped VCP
    assert loop.model_agreement(dict(rec, v0=0.575), par)["phase_step_err_pct"] > 20.0


def test_trim_icp_is_the_logic_s_trim():
    # counts over 1024 cycles 518 / 580 / 655; 8.2 sits in the lower half (T = 8396 < 15 x 580),
    # whose recount over 8192 cycles differs by 4642 - 4150 = 492: round(1743.25 x 8.2 / 492)
    assert corner.trim_icp(8.2, (760, 850, 960)) == 29
    # a steeper lower half (recount difference 4642 - 3822 = 820) takes a smaller code
    assert corner.trim_icp(8.2, (700, 850, 1000)) == 17
    with pytest.raises(ValueError):
        corner.trim_icp(8.2, (760, float("nan"), 960))
