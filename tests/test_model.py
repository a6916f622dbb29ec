"""Known-answer tests of the loop model (model/linear.py, model/edge.py)."""

import sys
from math import atan, degrees, sqrt, pi
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear as L          # noqa: E402
from model import edge as E            # noqa: E402
from model import control as C         # noqa: E402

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


# ---------------------------------------------------------------- the loop gain's sign (L11)

@pytest.mark.parametrize("icp,kvco", [(-ICP, KVCO), (ICP, -KVCO), (0.0, KVCO), (ICP, 0.0),
                                      (float("nan"), KVCO), (ICP, float("inf"))])
def test_fc_and_pm_refuse_a_non_positive_gain(icp, kvco):
    f = FILT
    with pytest.raises(ValueError):
        L.crossover(icp, kvco, N, f)
    with pytest.raises(ValueError):
        L.fc_pm(icp, kvco, N, f.R1, f.C1, f.C2, f.R3, f.C3)
    with pytest.raises(ValueError):
        L.closed_loop(icp, kvco, N, f)


def test_swapped_pump_or_oscillator_fails_the_edge_model():
    with pytest.raises(ValueError):
        E.simulate(E.EdgeLoop(filt=FILT, icp=-ICP), np.full(200, N), 100)
    with pytest.raises(ValueError):
        E.simulate(E.EdgeLoop(filt=FILT, icp=ICP, kvco=-KVCO), np.full(200, N), 100)
    v = np.linspace(0, 1.2, 5)
    with pytest.raises(ValueError):
        E.simulate(E.EdgeLoop(filt=FILT, icp=ICP, f_table=(v, 900e6 - 300e6 * v)), np.full(200, N), 100)


# ---------------------------------------------------------------- the v2i's transfer in G(s)

def test_v2i_response_pole_and_zero():
    p = -2 * np.pi * 10e6
    one = ([], [p])
    assert abs(L.v2i_response(0.0, one) - 1) < 1e-12
    h = L.v2i_response(2j * np.pi * 10e6, one)
    assert abs(abs(h) - 1 / sqrt(2)) < 1e-12 and abs(np.degrees(np.angle(h)) + 45) < 1e-9
    lead = ([-2 * np.pi * 10e6], [-2 * np.pi * 100e6])
    assert np.angle(L.v2i_response(2j * np.pi * 10e6, lead)) > 0
    with pytest.raises(ValueError):
        L.v2i_response(1j, ([], [2 * np.pi * 1e6]))


def test_v2i_pole_costs_its_angle_at_fc():
    fc0, pm0 = L.crossover(ICP, KVCO, N, FILT)
    fp = 20e6
    fc1, pm1 = L.crossover(ICP, KVCO, N, FILT, v2i=([], [-2 * np.pi * fp]))
    assert abs(fc1 / fc0 - 1) < 0.02
    assert abs((pm0 - pm1) - degrees(atan(fc1 / fp))) < 0.3
    # a pair of complex poles: the phase stays continuous and matches the angle of G itself
    pair = ([], [-2 * np.pi * (30e6 + 60e6j), -2 * np.pi * (30e6 - 60e6j)])
    f = np.logspace(5, 7.5, 50)
    g = L.open_loop(2j * np.pi * f, ICP, KVCO, N, FILT, L.delay(), pair)
    ph = L.open_loop_phase_deg(f, FILT, L.delay(), pair)
    ph_g = np.degrees(np.unwrap(np.angle(g)))
    turns = 360 * np.round((ph_g[0] - ph[0]) / 360)
    assert np.max(np.abs(ph_g - turns - ph)) < 1e-6


# ---------------------------------------------------------------- the pump code along a ramp

def test_icp_steps_equal_a_loop_of_that_current():
    P = np.full(700, N)
    a = E.simulate(loop(), P, 600, phase0=300e-12, icp_steps=np.full(600, 2 * ICP))
    lp2 = E.EdgeLoop(filt=FILT, icp=2 * ICP, kvco=KVCO, f0=800e6, v0=0.6)
    b = E.simulate(lp2, P, 600, phase0=300e-12)
    assert np.max(np.abs(a.t_div[:590] - b.t_div[:590])) < 1e-15
    c = E.simulate(loop(), P, 600, phase0=300e-12)
    assert np.max(np.abs(a.t_div[:590] - c.t_div[:590])) > 1e-13
    for bad in (np.full(599, ICP), np.r_[np.full(599, ICP), -ICP], np.r_[np.full(599, ICP), np.nan]):
        with pytest.raises(ValueError):
            E.simulate(loop(), P, 600, icp_steps=bad)


def test_icp_step_takes_effect_after_its_edge():
    P = np.full(700, N)
    steps = np.full(600, ICP)
    steps[300:] = 1.5 * ICP
    a = E.simulate(loop(), P, 600, phase0=300e-12, icp_steps=steps)
    b = E.simulate(loop(), P, 600, phase0=300e-12)
    assert np.array_equal(a.vctrl[:301], b.vctrl[:301])
    assert not np.array_equal(a.vctrl[:303], b.vctrl[:303])


# ---------------------------------------------------------------- calibration, band choice, trim, ramp

def test_count_known_answer():
    assert C.count(800e6) == 546                      # 800 MHz / 15 over 10.24 us = 546.1
    assert C.count(800e6, C.RECOUNT_CYCLES) == 4369
    assert C.count(70e9) == C.CAL_MAX
    for bad in (0.0, -1e6, float("nan")):
        with pytest.raises(ValueError):
            C.count(bad)


def bands(*rows):
    return {b: tuple(C.count(x * 1e6) for x in f) for b, f in rows}


def test_choose_band_nearest_vm_in_either_order():
    rows = [(3, (700, 800, 920)), (4, (760, 860, 990))]
    for order in (rows, rows[::-1]):
        counts = bands(*order)
        assert C.choose_band(counts, 8.5) == 4          # 850 MHz: nearer 860 than 800
        assert C.choose_band(counts, 7.9) == 3          # 790 MHz: both hold it, nearer 800
    counts = bands(*rows)
    with pytest.raises(ValueError):
        C.choose_band(counts, 9.8)                      # above 0.97 x 990
    with pytest.raises(ValueError):
        C.choose_band(counts, 7.1)                      # below 1.03 x 700
    # a tie keeps the lower band; a band at the divider's top ends the scan
    tie = {5: (500, 600, 700), 6: (500, 600, 700)}
    assert C.choose_band(tie, 8.2) == 5
    top = {5: (C.TOP_COUNT, 1000, 1100), 6: (500, 560, 650)}
    with pytest.raises(ValueError):
        C.choose_band(top, 8.3)


def test_holds_is_the_rtl_integer_test():
    row = bands((0, (700, 800, 920)))[0]                # counts 477, 546, 628
    assert C.holds(row, 7.3) and C.holds(row, 8.0)
    assert not C.holds(row, 7.1)                        # 710 MHz < 1.03 x 700
    assert not C.holds(row, 9.0)                        # 900 MHz > 0.97 x 920
    t = C.target(7.37)
    assert C.holds(row, 7.37) == (1545 * row[0] <= 100 * t)
    assert C.in_band(row, 8.0, 7.3) and not C.in_band(row, 8.0, 9.0)
    assert C.segment(row, 7.5) == 0 and C.segment(row, 8.5) == 1


def test_trim_code_worked_example_and_formula():
    # the design document's example: N = 8.0 and dc = 1078 give 13 (1743.25 x 8 / 1078 = 12.94)
    assert C.trim_code(8.0, 1078) == 13
    for n, dc in ((7.0, 600), (8.73, 900), (10.0, 700), (9.5, 1500)):
        assert abs(C.trim_code(n, dc) - 1743.25 * n / dc) <= 0.5 + 1e-3
    # Kvco 500 MHz/V over 0.3 V at vdd 1.2: Icp = 2 pi 1.9 MHz N / (11 k Kvco) in 1.02 uA codes
    dc = C.count(930e6, C.RECOUNT_CYCLES) - C.count(780e6, C.RECOUNT_CYCLES)
    assert abs(C.trim_code(8.5, dc) - 2 * np.pi * 1.9e6 * 8.5 / (11e3 * 500e6) / 1.02e-6) <= 0.6
    assert C.trim_code(8.0, 0) == 63 and C.trim_code(8.0, 10) == 63 and C.trim_code(7.0, 60000) == 1
    with pytest.raises(ValueError):
        C.trim_code(8.0, -5)


def test_trim_numerator_is_its_unit_and_target():
    # fc 1.9 MHz, R1 and the settled charge a code the trim assumes, a 0.3 V segment, one count
    # over 8192 cycles at modulus 15 worth 183105.47 Hz
    k = 2 * np.pi * 1.9e6 * 0.3 / (C.TRIM_R1 * C.MODULUS * C.FREF / C.RECOUNT_CYCLES * C.TRIM_UNIT)
    assert round(16 * k) == C.TRIM_NUMERATOR


def test_count_difference_recount_or_table():
    f_row = (780e6, 930e6, 1080e6)
    row = C.calibrate({0: f_row})[0]
    rec = C.recount(f_row, row, 8.5)                    # 850 MHz: the lower half
    assert rec[0] == 0
    assert C.count_difference(row, rec, 8.6) == rec[2] - rec[1]
    assert C.count_difference(row, rec, 9.8) == 8 * (row[2] - row[1])
    assert C.count_difference(row, None, 8.6) == 8 * (row[1] - row[0])
    assert C.count_difference((500, 400, 300), None, 8.0) == 0


@pytest.mark.parametrize("w_old,w_new", [(7.75, 8.525), (8.525, 7.75), (8.5, 9.35), (9.35, 8.5),
                                         (9.1, 10.0), (10.0, 9.1)])
def test_ramp_steps_legs_and_never_f_zero(w_old, w_new):
    steps = C.ramp(w_old, w_new)
    assert all(f != 0 for _, f, _ in steps)
    words = np.array([n * 2**20 + f for n, f, _ in steps])
    end = C.word_bits(w_new)
    assert words[-1] == end + (1 if end % 2**20 == 0 else 0)
    d = np.diff(np.r_[C.word_bits(w_old), words])
    assert np.all(np.abs(d) <= C.RAMP_RATE + 1) and np.all(d * np.sign(w_new - w_old) >= -1)
    legs = C.ramp_legs(w_old, w_new)
    starts = np.r_[C.word_bits(w_old), legs[:-1]]
    assert np.all(np.abs(np.array(legs) - starts) <= 0.0298 * starts) and legs[-1] == end
    assert len(legs) == 4                               # 10 % in legs of 2.98 %
    rests = sum(1 for k in range(1, len(steps)) if words[k] == words[k - 1])
    assert rests == C.LEG_PAUSE * (len(legs) - 1)
    assert 150 < len(steps) < 300                       # about 2 us at RATE 4096


def test_ramp_codes_change_after_each_leg():
    f_row = (780e6, 930e6, 1080e6)
    row = C.calibrate({0: f_row})[0]
    rec = C.recount(f_row, row, 8.0)
    steps = C.ramp(8.0, 8.8)
    codes = C.ramp_codes(steps, 8.0, lambda w: C.count_difference(row, rec, w))
    assert codes[0] == (0, C.trim_code(8.0, C.count_difference(row, rec, 8.0)))
    assert codes[-1][1] == C.trim_code(8.8, C.count_difference(row, rec, 8.8))
    ends = [k + 1 for k in range(len(steps)) if k + 1 == len(steps) or steps[k + 1][2] != steps[k][2]]
    assert [k for k, _ in codes[1:]] == [e + C.ACK_DELAY + C.RETRIM_DELAY for e in ends]


def test_filter_start_per_capacitor():
    loop = E.EdgeLoop(filt=FILT, icp=25e-6, kvco=400e6, f0=800e6, v0=0.6)
    P = np.full(40, 8)
    same = E.simulate(loop, P, 30, v_init=0.6)
    each = E.simulate(loop, P, 30, v_init=(0.6, 0.6, 0.6))
    assert np.allclose(same.t_div, each.t_div, rtol=0, atol=1e-15)
    # VCP drooped below C1 and VCTRL: the loop pumps up and the VCO runs slow at first
    low = E.simulate(loop, P, 30, v_init=(0.6, 0.55, 0.6))
    assert low.vctrl[1] < same.vctrl[1] - 1e-3
    with pytest.raises(ValueError):
        E.simulate(loop, P, 30, v_init=(0.6, float("nan"), 0.6))
    with pytest.raises(ValueError):
        E.simulate(loop, P, 30, v_init=(0.6, 0.6))
