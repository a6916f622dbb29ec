"""Known-answer tests of the loop model (model/linear.py, model/edge.py)."""

import sys
from math import atan, degrees, sqrt, pi
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear as L          # noqa: E402
from model import edge as E            # noqa: E402

KVCO = 300e6
N = 8
TREF = 1 / L.FREF
FILT = L.design_filter()               # R1 11 k, C1 40 p, C2 1 p, R3 C3 pole at 8 x 1.9 MHz, C3 = C2 / 8
ICP = L.icp_for_fc(1.9e6, KVCO, N, FILT)


def loop(**kw):
    return E.EdgeLoop(filt=FILT, icp=ICP, kvco=KVCO, f0=800e6, v0=0.6, **kw)


# ---------------------------------------------------------------- filter

def test_filter_matches_branch_admittances():
    s = 2j * np.pi * np.logspace(2, 10, 200)
    a = L.z_filter(s, FILT.R1, FILT.C1, FILT.C2, FILT.R3, FILT.C3)
    b = L.z_network(s, FILT.R1, FILT.C1, FILT.C2, FILT.R3, FILT.C3)
    assert np.max(np.abs(a / b - 1)) < 1e-9


def test_filter_dc_and_high_frequency():
    f = FILT
    s_lo = 2j * np.pi * 10.0                          # every capacitor charged as one: 1 / (s Ct)
    assert abs(f.z(s_lo) * s_lo * (f.C1 + f.C2 + f.C3) - 1) < 1e-4
    s_hi = 2j * np.pi * 1e11                          # C2 shorts VCP, R3 C3 integrates: 1 / (s^2 C2 R3 C3)
    assert abs(f.z(s_hi) * s_hi ** 2 * f.C2 * f.R3 * f.C3 - 1) < 1e-3
    z0, p0 = f.zeros_poles()                          # the zero at 1 / (R1 C1)
    assert abs(z0[0] * f.R1 * f.C1 + 1) < 1e-12
    assert np.sum(p0 == 0.0) == 1 and np.all(p0.real <= 0)


# ---------------------------------------------------------------- fc and pm

@pytest.mark.parametrize("td", [0.0, 6.5e-9])
def test_second_order_type2_closed_form(td):
    # R1 + C1 alone: G = K (1 + s tau) / s^2, K = Icp Kvco / (N C1), tau = R1 C1.
    # |G| = 1: wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2;  pm = atan(wc tau) - wc td.
    R1, C1, icp = 10e3, 50e-12, 40e-6
    f2 = L.LoopFilter(R1, C1, 0.0, 0.0, 0.0)
    K, tau = icp * KVCO / (N * C1), R1 * C1
    wc = sqrt((K ** 2 * tau ** 2 + sqrt(K ** 4 * tau ** 4 + 4 * K ** 2)) / 2)
    pm = degrees(atan(wc * tau) - wc * td)
    fc_m, pm_m = L.crossover(icp, KVCO, N, f2, td)
    assert abs(fc_m / (wc / (2 * pi)) - 1) < 5e-3
    assert abs(pm_m / pm - 1) < 5e-3


def test_icp_for_fc_and_trim():
    fc, pm = L.crossover(ICP, KVCO, N, FILT)
    assert abs(fc / 1.9e6 - 1) < 1e-9
    assert 55 < pm < 65
    f = FILT
    assert L.fc_pm(ICP, KVCO, N, f.R1, f.C1, f.C2, f.R3, f.C3) == (fc, pm)
    assert L.trim_code(29.6e-6) == (30, False)
    assert L.trim_code(12e-6) == (20, True)
    assert L.trim_code(71e-6) == (50, True)


def test_phase_never_wraps_when_unstable():
    # a loop with no zero (C1 shorted by a huge R1 C1) has pm < 0, not pm + 360
    f3 = L.LoopFilter(1e-3, 40e-12, 1e-12, 84e3, 0.125e-12)
    _, pm = L.crossover(30e-6, KVCO, N, f3)
    assert pm < 0


# ---------------------------------------------------------------- edge model

def test_integer_lock_exact():
    lp = loop()
    P = np.full(4000, N)
    run = E.simulate(lp, P, 3000, v_init=lp.v_of_f(1.01 * N * L.FREF))   # start 1 % fast
    t_end = run.t_ref[-1]
    f = E.mean_frequency(run, t_end - 2e-6, t_end)
    assert abs(f / (N * L.FREF) - 1) < 1e-6
    assert np.max(np.abs(run.t_div[2900:2990] - run.t_ref[2900:2990])) < 1e-15


@pytest.mark.parametrize("leak", [40e-9, 0.0])
def test_static_phase_offset_of_leak_mismatch_reset(leak):
    # each cycle the pump delivers the leak's charge: Iup dt + (Iup - Idn) t_rst = I_leak Tref
    # (ref first, dt > 0), or -Idn |dt| + (Iup - Idn) t_rst = I_leak Tref (divider first)
    m, trd = 0.03, 200e-12
    lp = loop(i_leak=leak, mismatch=m, t_rst=trd)
    run = E.simulate(lp, np.full(5000, N), 4000)
    f = E.mean_frequency(run, run.t_ref[-1] - 2e-6, run.t_ref[-1])
    assert abs(f / (N * L.FREF) - 1) < 1e-6
    iup, idn = ICP * (1 + m / 2), ICP * (1 - m / 2)
    q = leak * TREF - (iup - idn) * trd
    dt_expect = q / iup if q > 0 else q / idn
    dt = np.mean(run.t_div[3800:3990] - run.t_ref[3800:3990])
    assert abs(dt / dt_expect - 1) < 1e-3


def test_alternating_8_9_gives_8_5():
    lp = loop()
    P = np.tile([8.0, 9.0], 2500)
    run = E.simulate(lp, P, 4000)
    f = E.mean_frequency(run, run.t_ref[-201], run.t_ref[-1])
    assert abs(f / (8.5 * L.FREF) - 1) < 1e-6


def test_vco_table_and_pump_curve_reduce_to_ideal():
    lp = loop(t_rst=100e-12)
    v = np.linspace(0.0, 1.2, 25)
    dt = np.linspace(-20e-9, 20e-9, 81)
    lp_t = loop(t_rst=100e-12, f_table=(v, lp.f_of_v(v)), cp_table=(dt, ICP * dt))
    P = np.full(1300, N)
    a = E.simulate(lp, P, 1000, phase0=200e-12)
    b = E.simulate(lp_t, P, 1000, phase0=200e-12)
    assert np.max(np.abs(a.t_div[:990] - b.t_div[:990])) < 1e-15
    assert np.max(np.abs(a.vctrl - b.vctrl)) < 1e-9


def test_phase_step_agrees_with_linear():
    lp = loop()
    t, y = E.phase_step_response(lp, N, step=10e-12)
    # the sampled loop = H with no sampling delay, input referred half a period earlier
    y_lin = L.phase_step_response(t + TREF / 2, ICP, KVCO, N, FILT, t_sample=0.0)
    assert E.response_error_pct(y, y_lin) < 2.0
    # the plan's Ts = Tref / 2 reading is within 10 % (conservative: more peaking)
    y_plan = L.phase_step_response(t, ICP, KVCO, N, FILT)
    assert E.response_error_pct(y, y_plan) < 10.0
    assert y_plan.max() > y.max()


def test_reference_frequency_step_agrees_with_linear():
    lp = loop()
    t, y = E.ref_freq_step_response(lp, N, rel=1e-4)
    # cycle means against the linear response averaged over the same cycle
    tt = t[:, None] + np.linspace(-TREF / 2, TREF / 2, 21)[None, :]
    y_lin = L.freq_step_response(tt.ravel(), ICP, KVCO, N, FILT, source="ref", t_sample=0.0)
    y_lin = np.where(tt >= 0, y_lin.reshape(tt.shape), 0.0).mean(1)
    assert E.response_error_pct(y, y_lin) < 2.0


def test_word_step_settles_to_new_ratio():
    lp = loop()
    n_step, n_ref = 300, 900
    P = np.full(n_ref + 64, 8.0)
    P[n_step:] = np.tile([8.0, 9.0], (P.size - n_step) // 2 + 1)[:P.size - n_step]
    t, y = E.freq_step_response(lp, P, n_step, 8.0, 8.5, n_ref, cycles=2)
    assert abs(y[-1] - 1) < 1e-4
    assert 1.05 < y.max() < 1.3                       # the loop's peaking, about 14 %
