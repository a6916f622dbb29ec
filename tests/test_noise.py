"""Known-answer tests of the phase-noise model (model/noise.py) and its bench's readers (benches/noise.py)."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import linear as L          # noqa: E402
from model import mash as M            # noqa: E402
from model import noise as NZ          # noqa: E402
import noise as bench                  # noqa: E402
from spicelib import SpiceError        # noqa: E402

FILT = L.design_filter()
KVCO = 400e6
N = 7.05
ICP = L.icp_for_fc(1.9e6, KVCO, N, FILT)


# ---------------------------------------------------------------- integration

def test_flat_density_integrates_to_its_known_rms():
    f = np.logspace(3, 9, 61)
    s0 = 1e-12
    expected = np.sqrt(s0 * (50e6 - 10e3))
    assert NZ.integrate_phase(f, np.full_like(f, s0)) == pytest.approx(expected, rel=1e-9)
    f0 = 705e6
    assert NZ.jitter(f, np.full_like(f, s0), f0) == pytest.approx(expected / (2 * np.pi * f0), rel=1e-9)


def test_power_law_densities_integrate_exactly():
    f = np.logspace(4, np.log10(50e6), 7)
    a = 1e-3
    got = NZ.integrate_phase(f, a / f ** 2)
    assert got == pytest.approx(np.sqrt(a * (1 / 1e4 - 1 / 50e6)), rel=1e-9)
    got = NZ.integrate_phase(f, a / f)
    assert got == pytest.approx(np.sqrt(a * np.log(50e6 / 1e4)), rel=1e-9)


def test_band_edges_are_honoured():
    f = np.logspace(3, 9, 61)
    s = np.where((f < 5e3) | (f > 1e8), 1.0, 1e-12)
    assert NZ.integrate_phase(f, s) == pytest.approx(np.sqrt(1e-12 * (50e6 - 10e3)), rel=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "negative", "falling", "shape"])
def test_integration_refuses_bad_input(bad):
    f = np.logspace(3, 9, 61)
    s = np.full_like(f, 1e-12)
    if bad == "nan":
        s[10] = np.nan
    elif bad == "short":
        f, s = f[:30], s[:30]
    elif bad == "negative":
        s[5] = -1e-12
    elif bad == "falling":
        f = f[::-1]
    elif bad == "shape":
        s = s[:-1]
    with pytest.raises(ValueError):
        NZ.integrate_phase(f, s)


def test_dbc_is_half_the_double_sided_density():
    assert NZ.dbc(2e-10) == pytest.approx(-100.0)


# ---------------------------------------------------------------- ISF

def synthetic_kicks(h_true, period=1.4e-9, charge=0.5e-15, kicks=20, spacing=4, lead=4):
    """Edges of a free and a kicked ring whose phase jumps by h(x) q at each kick (later edges
    for a negative h), and the kicked node's rising crossings 0.3 periods ahead of its output."""
    kt = np.array([(lead + k * spacing + k / kicks + 0.013) * period for k in range(kicks)])
    n_edges = lead + kicks * spacing + 6
    er = 0.2e-9 + np.arange(n_edges) * period
    ek = er.copy()
    node = er - 0.3 * period
    node_k = node.copy()
    shift = 0.0
    for t in kt:
        x = ((t - node_k[node_k < t][-1]) / period) % 1.0
        dphi = h_true(x) * charge
        shift += -dphi / (2 * np.pi) * period
        ek = np.where(er > t + 0.9 * period, er + shift, ek)
        node_k = np.where(node > t, node + shift, node_k)
    return er, ek, node_k, kt, charge


def isf_shape(x):
    return 4e13 * np.sin(2 * np.pi * x) - 1.5e13 * np.cos(4 * np.pi * x) + 0.5e13


def test_isf_points_recover_a_known_isf():
    er, ek, nk, kt, q = synthetic_kicks(isf_shape)
    x, h, period = NZ.isf_points(er, ek, nk, kt, q)
    assert period == pytest.approx(1.4e-9, rel=1e-9)
    assert np.allclose(h, isf_shape(x), rtol=1e-6, atol=1e-3 * 4e13)
    assert np.ptp(np.sort(x)) > 0.9
    coef = NZ.fourier_fit(x, h, 4)
    assert coef[0] == pytest.approx(0.5e13, rel=1e-6)
    assert coef[2] == pytest.approx(4e13, rel=1e-6)       # sin 2 pi x
    assert coef[3] == pytest.approx(-1.5e13, rel=1e-6)    # cos 4 pi x
    assert np.allclose(NZ.fourier_eval(coef, x), h, rtol=1e-6, atol=1e6)


def test_isf_sign_follows_the_edge_shift():
    er, ek, nk, kt, q = synthetic_kicks(lambda x: 2e13 + 0 * x)
    _, h, _ = NZ.isf_points(er, ek, nk, kt, q)
    assert np.all(h > 0)
    _, h_swapped, _ = NZ.isf_points(ek, er, nk, kt, q)       # copies swapped: the sign turns
    assert np.all(h_swapped < 0)


@pytest.mark.parametrize("bad", ["nan", "close", "lost", "charge"])
def test_isf_points_refuse_bad_input(bad):
    er, ek, nk, kt, q = synthetic_kicks(isf_shape)
    if bad == "nan":
        ek[30] = np.nan
    elif bad == "close":
        kt = kt.copy()
        kt[3] = kt[2] + 0.5e-9
    elif bad == "lost":
        ek = ek + 0.5 * 1.4e-9
    elif bad == "charge":
        q = 0.0
    with pytest.raises(ValueError):
        NZ.isf_points(er, ek, nk, kt, q)


def test_ring_noise_white_flicker_and_shared():
    j, dev, nf = 24, 1, 3
    s = np.full((dev, j, nf), 1e-22)
    zero = np.zeros_like(s)
    h_const = np.full(j, 1e12)
    white, flicker, shared = NZ.ring_frequency_noise(h_const, s, s, zero, s)
    assert np.allclose(white, 3 * 1e24 * 1e-22)
    assert np.allclose(flicker, 3 * 1e24 * 1e-22)
    assert np.allclose(shared, 9 * 1e24 * 1e-22)
    # an ISF of zero mean upconverts no slow noise that is flat over the cycle, but white stays
    h_odd = np.where(np.arange(j) < j // 2, 1e12, -1e12)
    white, flicker, shared = NZ.ring_frequency_noise(h_odd, s, s, zero, s)
    assert np.allclose(white, 3e2)
    assert np.allclose(flicker, 0.0, atol=1e-12)
    assert np.allclose(shared, 0.0, atol=1e-12)
    # noise only where the ISF is positive: coherent, (h / 2)^2 per stage
    half = np.where(np.arange(j) < j // 2, 1e-22, 0.0)[None, :, None] * np.ones((1, 1, nf))
    _, flicker, _ = NZ.ring_frequency_noise(h_odd, half, half, zero, zero)
    assert np.allclose(flicker, 3 * (0.5e12) ** 2 * 1e-22)


def test_ring_noise_shared_white_adds_stage_by_stage():
    j, nf = 24, 2
    h = np.full(j, 1e12)
    third = np.where(np.arange(j) < j // 3, 1e-22, 0.0)[None, :, None] * np.ones((1, 1, nf))
    zero = np.zeros_like(third)
    # a shared device that reaches each stage in its own third of the period: the three thirds
    # tile the period, so the sum is h sqrt(S) at every instant
    _, _, shared = NZ.ring_frequency_noise(h, zero, zero, third, zero)
    assert np.allclose(shared, 1e24 * 1e-22)
    with pytest.raises(ValueError):
        NZ.ring_frequency_noise(h[:-1], zero[:, :-1], zero[:, :-1], third[:, :-1], zero[:, :-1])
    s = np.full((1, j, nf), 1e-22)
    with pytest.raises(ValueError):
        NZ.ring_frequency_noise(h, -s, s, s, s)
    with pytest.raises(ValueError):
        NZ.ring_frequency_noise(h * np.nan, s, s, s, s)


# ---------------------------------------------------------------- modulator and folding

@pytest.mark.parametrize("word", [7.05, 8.3])
def test_mash_formula_matches_the_sequence_spectrum(word):
    nint, frac = M.split_word(word)
    p, _ = M.mash111(int(nint), int(frac), True, False, (1 << 18) + 64)
    cycles = NZ.mash_phase(p, int(nint), int(frac), M.M)
    f, s = NZ.psd(2 * np.pi * cycles, L.FREF, 4096)
    band = (f > 1e6) & (f < 20e6)
    ratio_db = 10 * np.log10(np.mean(s[band] / NZ.mash_sphi(f[band])))
    assert abs(ratio_db) < 0.5
    low = (f > 0.5e6) & (f < 10e6)
    second_order = np.mean(10 * np.log10(s[low] / NZ.mash_sphi(f[low], order=2)))
    assert second_order < -6


def test_folding_of_a_known_phase_sequence():
    rng = np.random.default_rng(1)
    a = 1e-9
    delta_i = 1e-6
    steady = a * np.where(rng.random(1 << 16) < 0.5, 1.0, -1.0)      # |theta| constant: nothing folds
    f, s = NZ.folding_current(steady, delta_i)
    assert np.max(s) < 1e-40
    onoff = a * (rng.random(1 << 16) < 0.5)                             # |theta| white, variance a^2 / 4
    f, s = NZ.folding_current(onoff, delta_i)
    expected = 2 * (delta_i / 2) ** 2 * (a ** 2 / 4) / L.FREF * L.FREF ** 2
    assert np.mean(s) == pytest.approx(expected, rel=0.05)
    f2, s2 = NZ.folding_current(onoff, -delta_i)
    assert np.allclose(s, s2)


def test_psd_and_mash_phase_refuse_short_input():
    with pytest.raises(ValueError):
        NZ.psd(np.zeros(100), 1e8, 4096)
    with pytest.raises(ValueError):
        NZ.mash_phase(np.full(40, 7), 7, 1, M.M)
    x = np.zeros(1 << 14)
    x[5] = np.nan
    with pytest.raises(ValueError):
        NZ.psd(x, 1e8, 4096)


# ---------------------------------------------------------------- loop

def test_loop_shapes_pass_and_reject():
    f = np.array([1e3, 200e6])
    low, high = NZ.loop_shapes(f, ICP, KVCO, N, FILT)
    assert low[0] == pytest.approx(1.0, rel=1e-3) and low[1] < 1e-3
    assert high[0] < 1e-3 and high[1] == pytest.approx(1.0, rel=0.05)
    for bad in ((-ICP, KVCO), (ICP, -KVCO), (ICP, 0.0)):
        with pytest.raises(ValueError):
            NZ.loop_shapes(f, bad[0], bad[1], N, FILT)


def test_output_sources_referral():
    f = np.array([1e3, 1e4])
    low, high = NZ.loop_shapes(f, ICP, KVCO, N, FILT)
    out = NZ.output_sources(f, dict(pump_si=np.full(2, 1e-22), r_svctrl=np.full(2, 1e-15),
                                    v2i_situne=np.full(2, 1e-22), v2i_gain=50e-6), ICP, KVCO, N, FILT)
    assert out["pump"][0] == pytest.approx(1e-22 * (2 * np.pi * N / ICP) ** 2, rel=2e-3)
    assert out["r"] == pytest.approx(1e-15 * KVCO ** 2 / f ** 2 * high)
    assert out["v2i"] == pytest.approx(1e-22 * (KVCO / 50e-6) ** 2 / f ** 2 * high)
    assert set(out) == {"pump", "r", "v2i"}
    with pytest.raises(ValueError):
        NZ.output_sources(f, dict(v2i_situne=np.full(2, 1e-22), v2i_gain=0.0), ICP, KVCO, N, FILT)
    with pytest.raises(ValueError):
        NZ.output_sources(f, dict(pump_si=np.array([1e-22, np.nan])), ICP, KVCO, N, FILT)


def test_pump_on_time_weights():
    assert NZ.pump_effective(1.0, 1.0, 0.1) == pytest.approx(0.1 + 0.01)
    for d in (0.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            NZ.pump_effective(1.0, 1.0, d)


def test_jitter_table_sums_power():
    f = np.logspace(3, 9, 61)
    t = NZ.jitter_table(f, {"a": np.full_like(f, 1e-12), "b": np.full_like(f, 3e-12)}, 705e6)
    assert t["total"] == pytest.approx(np.hypot(t["a"], t["b"]), rel=1e-9)
    assert t["b"] > t["a"]
    t2 = NZ.jitter_table(f, {"b": np.full_like(f, 3e-12), "a": np.full_like(f, 1e-12)}, 705e6)
    assert t2["total"] == pytest.approx(t["total"], rel=1e-12)


# ---------------------------------------------------------------- the bench's readers

def raw_bytes(names, columns):
    head = ["Title: t", "Date: d", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    data = np.array(columns, dtype="<f8").T.tobytes()
    return ("\n".join(head) + "\nBinary:\n").encode() + data


def test_raw_reader_keeps_names_with_spaces(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_r.x.r1", "onoise_r.x.r1_body 1/f noise",
             "onoise_r.x.r1_body thermal noise"]
    cols = [[1e3, 1e4], [3e-9, 2e-9], [3e-9, 2e-9], [2e-9, 1e-9], [np.sqrt(5) * 1e-9, np.sqrt(3) * 1e-9]]
    path = tmp_path / "n.raw"
    path.write_bytes(raw_bytes(names, cols))
    plot = bench.read_raw_plots(path)[0]
    assert set(plot) == set(names)
    dev = bench.device_densities(plot)
    assert list(dev) == ["r.x.r1"]
    total, flick = dev["r.x.r1"]
    assert total == pytest.approx([9e-18, 4e-18])
    assert flick == pytest.approx([4e-18, 1e-18])


def test_raw_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "bad.raw"
    good = raw_bytes(["frequency", "onoise_spectrum"], [[1e3, 1e4], [1e-9, 1e-9]])
    path.write_bytes(good[:-8])
    with pytest.raises(SpiceError):
        bench.read_raw_plots(path)
    path.write_bytes(b"nothing here")
    with pytest.raises(SpiceError):
        bench.read_raw_plots(path)
    with pytest.raises(SpiceError):
        bench.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
    short = {"frequency": np.ones(2), "onoise_spectrum": np.full(2, 2e-9), "onoise_r.x.r1": np.full(2, 1e-9)}
    with pytest.raises(SpiceError):
        bench.device_densities(short)


def test_stage_devices_are_told_from_shared_ones():
    # on the schematic the nets give the names that stage 1's devices carry, the quarter legs
    # (XP1Q1..3, XN1Q1..3) among them
    text = (ROOT / "spice" / "ring.sp").read_text()
    names = {l.split()[0].lower() for l in text.splitlines() if l[:1] in ("x", "X")}
    by_name = {n for n in names if re.fullmatch(r"x[pn]1[0-9biq]\w*|xb1[np]", n)}
    assert bench.stage_devices(text) == by_name
    assert {"xp1b", "xn1i", "xb1p", "xn11q3", "xp1q2"} <= by_name and "xp2b" not in by_name
    # the drawn ring's numbered devices, by their nets
    drawn = """.subckt ring VDD VSS EN ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO
X0 sp1 vbp VDD VDD sg13_lv_pmos w=1u l=0.26u m=35
X1 n1 n3 sn1 VSS sg13_lv_nmos w=2u l=0.13u m=8
X2 VSS n1 b1 VSS sg13_lv_nmos w=0.5u l=0.13u m=8
X3 sp2 vbp VDD VDD sg13_lv_pmos w=1u l=0.26u m=35
X4 ITUNE ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=48
X5 n1 VSS cap_cmim w=7.57u l=7.57u
Cw0 n1 VSS 2e-14
.ends ring
"""
    assert bench.stage_devices(drawn) == {"x0", "x1", "x2"}
    assert bench.ring_instance("n.xrr.x12.nsg13_lv_pmos") == "x12"
    assert bench.ring_instance("n.xrr.xp1b.nsg13_lv_pmos") == "xp1b"
    assert bench.ring_instance("n.xvr.xmo1.nsg13_lv_pmos") is None
    with pytest.raises(SpiceError):
        bench.stage_devices(".subckt ring VDD VSS\nX4 ITUNE ITUNE VSS VSS sg13_lv_nmos w=1u l=1u\n.ends ring\n")


@pytest.mark.parametrize("kw", [dict(kvco=-1.0), dict(icp=float("nan")), dict(word=6.5),
                                dict(int_word=7.5), dict(mismatch=float("nan")), dict(kvco="4e8"),
                                dict(band=16), dict(int_icp=0.0), dict(filt=dict(r1=11e3)),
                                dict(filt=L.LoopFilter(11e3, 40e-12, -1e-12, 84e3, 0.125e-12))])
def test_jitter_figures_refuse_bad_arguments(kw, tmp_path):
    args = dict(band=2, vctrl=0.6, kvco=KVCO, icp=ICP, filt=dict(r1=11e3, c1=40e-12, c2=1e-12,
                                                                 r3=84e3, c3=0.125e-12))
    args.update(kw)
    with pytest.raises(ValueError):
        bench.jitter_figures(tmp_path, **args)


def measured_flat():
    """transistor_runs' result with flat sources, for the sweep's tests."""
    g = bench.GRID
    flat = np.ones_like(g)
    isf = dict(period=1 / (N * bench.FREF), h=np.zeros(24), points=1, wall=0.0)
    spectra = {k: (v * flat, 0 * flat) for k, v in (("idle", 1e-24), ("up", 4e-24), ("dn", 4e-24))}
    cur = dict(i_up=ICP, i_dn=ICP, i_bleed=0.25 * ICP)
    return ((isf, (g, None)), (g, 1e-24 * flat, 1e-4), (g, spectra, cur), (g, 1e-18 * flat))


def test_jitter_sweep_takes_the_worst_fractional_channel(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ring_sphi", lambda isf, f, table: (1e-10 * (1e6 / f) ** 2, 0 * f, 0 * f))
    filt = dict(r1=FILT.R1, c1=FILT.C1, c2=FILT.C2, r3=FILT.R3, c3=FILT.C3)
    base = dict(band=4, vctrl=0.6, kvco=KVCO, icp=ICP, filt=filt, pump_unit=ICP / 20,
                measured=measured_flat())
    alone = bench.jitter_figures(tmp_path, **base)
    assert alone["jitter_frac_word"] == N and alone["jitter_frac_channels"] == 1
    assert alone["jitter_frac_ps"] == pytest.approx(alone["jitter_at_noise_word_ps"])
    here = dict(band=4, code=20, icp=ICP, kvco=KVCO, filt=filt, t_latency=L.T_LATENCY, v2i=None)
    faster = dict(here, word=7.3, code=30, icp=1.5 * ICP)         # a wider loop passes more MASH noise
    whole = dict(here, word=8.0, code=40, icp=2 * ICP)            # integer: not a fractional channel
    swept = bench.jitter_figures(tmp_path, **base, channels=[dict(here, word=7.6), faster, whole])
    assert swept["jitter_frac_channels"] == 3
    assert swept["jitter_frac_word"] == 7.3 and swept["jitter_frac_code"] == 30
    assert swept["jitter_mash_ps"] > alone["jitter_mash_ps"]
    assert swept["jitter_frac_ps"] > alone["jitter_frac_ps"] == pytest.approx(swept["jitter_at_noise_word_ps"])
    # the pump's noise current goes with the code squared, so its phase share holds near the code's
    assert swept["jitter_pump_ps"] == pytest.approx(alone["jitter_pump_ps"], rel=0.35)


def test_kick_plan_keeps_kicks_apart_for_a_ring_off_its_estimate():
    for f_ring in (0.8 * 705e6, 705e6, 1.2 * 705e6):
        kt = bench.kick_plan(705e6)
        assert kt.size == bench.KICKS
        assert np.min(np.diff(kt)) > 2.5 / f_ring


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_on_times_follow_the_leading_unit(sign):
    # phase errors of 2 +- 1 ns: the leading unit is on for 2 ns and the reset, the other for the reset
    dt = sign * (2e-9 + np.array([1e-9, -1e-9, 0.5e-9, -0.5e-9]))
    d_up, d_dn = bench.pump_on_times(dt, 0.2e-9)
    lead, lag = (d_up, d_dn) if sign > 0 else (d_dn, d_up)
    assert lead == pytest.approx(0.22, rel=1e-9)
    assert lag == pytest.approx(0.02, rel=1e-9)


def test_pump_on_times_across_zero_and_bad_input():
    up, dn = bench.pump_on_times(np.array([1e-9, -3e-9]), 0.2e-9)
    assert up == pytest.approx(0.07) and dn == pytest.approx(0.17)
    for dt, tr in (([np.nan], 0.2e-9), ([], 0.2e-9), ([1e-9], 0.0), ([20e-9], 0.2e-9)):
        with pytest.raises(ValueError):
            bench.pump_on_times(np.array(dt), tr)


def test_pump_si_adds_each_unit_over_its_on_time():
    f = np.logspace(3, 9, 13)
    idle = (np.full(13, 1e-24), np.full(13, 4e-24))
    up = (np.full(13, 11e-24), np.full(13, 24e-24))           # UP adds 10 white and 20 flicker
    dn = (np.full(13, 3e-24), np.full(13, 4e-24))             # DN adds 2 white
    s = bench.pump_si(f, {"idle": idle, "up": up, "dn": dn}, 0.3, 0.1)
    assert np.allclose(s, 5e-24 + 0.3 * 10e-24 + 0.09 * 20e-24 + 0.1 * 2e-24)
    # swapped on-times weigh the units the other way
    s2 = bench.pump_si(f, {"idle": idle, "up": up, "dn": dn}, 0.1, 0.3)
    assert np.allclose(s2, 5e-24 + 0.1 * 10e-24 + 0.01 * 20e-24 + 0.3 * 2e-24)
    with pytest.raises(KeyError):
        bench.pump_si(f, {"idle": idle, "up": up}, 0.3, 0.1)
