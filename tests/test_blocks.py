"""Known-answer tests of the blocks bench's measurement and model code (benches/blocks.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import blocks                           # noqa: E402
import corner                           # noqa: E402
from spicelib import SpiceError         # noqa: E402
from model import control as C          # noqa: E402
from model import linear as L           # noqa: E402

LF = """* filter
.subckt lf VCP VCTRL VSS
XR1 VCP nz VSS rppd w=1u l=42.6u b=0 $ R1
XC1 nz VSS cap_cmim w=81.6u l=81.6u m=4 $ C1
XC2 VCP VSS cap_cmim w=25.8u l=25.8u $ C2
XR3 VCP VCTRL VSS rppd w=0.5u l=165u b=0 $ R3
XC3 VCTRL VSS cap_cmim w=9.1u l=9.1u $ C3
.ends lf
"""


# ---------------------------------------------------------------- the filter as instantiated

def test_lf_devices_by_topology_in_any_order():
    roles = corner.lf_devices(LF)
    assert roles["R1"] == [("rppd", "w=1u l=42.6u b=0")]
    assert roles["C1"] == [("cap_cmim", "w=81.6u l=81.6u m=4")]
    assert roles["R3"] == [("rppd", "w=0.5u l=165u b=0")]
    lines = LF.splitlines()
    shuffled = "\n".join(lines[:2] + lines[2:7][::-1] + lines[7:])
    assert corner.lf_devices(shuffled) == roles
    two_c2 = LF.replace("XC3 VCTRL", "XC2B VCP VSS cap_cmim w=5u l=5u\nXC3 VCTRL")
    assert len(corner.lf_devices(two_c2)["C2"]) == 2


def test_lf_devices_takes_wire_loads_by_their_node():
    wired = LF.replace(".ends lf", "CWnz nz VSS 12f $ 60 um\nCWVCP VCP VSS 8f\nCWVCTRL VCTRL VSS 2f\n.ends lf")
    roles = corner.lf_devices(wired)
    assert roles["C1"][-1] == ("c", "12f") and roles["C2"][-1] == ("c", "8f")
    assert roles["C3"][-1] == ("c", "2f") and len(roles["C3"]) == 2
    with pytest.raises(SpiceError):
        corner.lf_devices(LF.replace(".ends lf", "CWx VCP VCTRL 8f\n.ends lf"))   # between the ports


@pytest.mark.parametrize("edit", [
    ("XC3 VCTRL VSS cap_cmim w=9.1u l=9.1u $ C3\n", ""),                  # no C3
    ("XC2 VCP VSS", "XC2 VCP nx"),                                         # a capacitor in series
    (".subckt lf VCP VCTRL VSS", ".subckt lf VCTRL VCP VSS"),              # ports swapped
    ("XC1 nz VSS", "XC1 ny VSS"),                                          # C1 not on R1's node
    ("XR3 VCP VCTRL VSS rppd", "XR3 VCP VCTRL VSS nokit_res"),             # an unknown device
])
def test_lf_devices_refuses_a_garbled_filter(edit):
    with pytest.raises(SpiceError):
        corner.lf_devices(LF.replace(*edit))


def test_read_wrdata_columns_and_nan(tmp_path):
    f = np.array([1e5, 1e6])
    a = np.column_stack([f, [1, 2], [3, 4], f, [5, 6], [7, 8]])
    p = tmp_path / "ac.txt"
    np.savetxt(p, a)
    ff, (x, y) = corner.read_wrdata(p, 2)
    assert np.array_equal(ff, f) and np.array_equal(x, [1 + 3j, 2 + 4j]) and np.array_equal(y, [5 + 7j, 6 + 8j])
    with pytest.raises(SpiceError):
        corner.read_wrdata(p, 3)
    a[1, 4] = np.nan
    np.savetxt(p, a)
    with pytest.raises(SpiceError):
        corner.read_wrdata(p, 2)


def test_neighbour_caps_known_admittance():
    f = np.logspace(5, 8, 61)
    c, g = corner.neighbour_caps(f, 2e-6 + 2j * np.pi * f * 110e-15)
    assert abs(c / 110e-15 - 1) < 1e-9 and abs(g / 2e-6 - 1) < 1e-9
    with pytest.raises(ValueError):
        corner.neighbour_caps(f, np.ones_like(f), band=(1e9, 2e9))


DEV = dict(r1=11e3, c1=40e-12, c2=1.0e-12, r3=84e3, c3=0.125e-12)


def loaded_record(c2, c3, f=np.logspace(5, 8, 61)):
    s = 2j * np.pi * f
    flt = L.LoopFilter(DEV["r1"], DEV["c1"], c2, DEV["r3"], c3)
    y1 = s * flt.C1 / (1 + s * flt.R1 * flt.C1)
    y3 = s * flt.C3 / (1 + s * flt.R3 * flt.C3)
    z_vcp = 1 / (y1 + s * flt.C2 + y3)
    return f, z_vcp, flt.z(s)


@pytest.mark.parametrize("c2,c3", [(1.15e-12, 0.15e-12), (1.3e-12, 0.14e-12)])
def test_loaded_caps_reads_the_neighbours_back(c2, c3):
    f, z_vcp, z_vctrl = loaded_record(c2, c3)
    flt, err = corner.loaded_caps(f, z_vcp, z_vctrl, DEV)
    assert abs(flt.C2 / c2 - 1) < 1e-6 and abs(flt.C3 / c3 - 1) < 1e-6 and err < 1e-4
    assert flt.R1 == DEV["r1"] and flt.R3 == DEV["r3"] and flt.C1 == DEV["c1"]
    bad = z_vctrl.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        corner.loaded_caps(f, z_vcp, bad, DEV)


# ---------------------------------------------------------------- v2i and pump

def test_v2i_fit_one_pole_and_lead():
    f = np.logspace(5, np.log10(2e8), 67)
    fp = 20e6
    h = 3e-4 / (1 + 1j * f / fp)
    (zeros, poles), lag, peak, err = corner.v2i_fit(f, h)
    assert abs(lag - math.degrees(math.atan(2.5 / 20))) < 0.05
    assert peak < 0.01 and err < 1.0
    assert abs(L._v2i_phase(2 * np.pi * 2.5e6, (zeros, poles)) + math.atan(2.5 / 20)) < math.radians(0.3)
    fz = 15e6
    h2 = (1 + 1j * f / fz) / (1 + 1j * f / 60e6) ** 2
    (_, _), lag2, _, err2 = corner.v2i_fit(f, h2)
    assert lag2 < 0 and err2 < 2.0                     # a lead at 2.5 MHz reads as a negative lag
    with pytest.raises(ValueError):
        corner.v2i_fit(f, -h)                           # ITUNE falling with VCTRL
    h[3] = np.nan
    with pytest.raises(ValueError):
        corner.v2i_fit(f, h)


def test_charge_slope_known_sign_and_gain():
    ph = np.array(corner.ALTERNATING)
    q = 28e-6 * ph + 5e-15
    assert abs(corner.charge_slope(ph, q) / 28e-6 - 1) < 1e-9
    assert abs(corner.charge_slope(ph[::-1], q[::-1]) / 28e-6 - 1) < 1e-9
    with pytest.raises(ValueError):
        corner.charge_slope(ph, -q)                     # UP and DN swapped
    with pytest.raises(ValueError):
        corner.charge_slope(ph, np.r_[q[:-1], np.nan])
    with pytest.raises(ValueError):
        corner.charge_slope(np.zeros(4), q[:4])


def test_held_charges_read_the_settled_gain_of_a_pump_with_memory():
    # a pump whose charge a cycle is 0.8 of its settled gain at once and the rest over a
    # three-cycle lag: the alternating errors read about 0.8, the holds the settled gain
    lock = 2.5e-9
    ph = corner.pump_phases(lock)
    slow, q = 0.0, []
    for e in ph - lock:
        slow += (e - slow) / 3
        q.append(1e-6 * (0.8 * e + 0.2 * slow) - 2e-15)
    q = np.array(q)
    held = np.array([0.0, *corner.HELD])
    assert abs(corner.charge_slope(held, corner.held_charges(q)) / 1e-6 - 1) < 2e-3
    alt = slice(corner.WARMUP, corner.WARMUP + len(corner.ALTERNATING))
    assert corner.charge_slope(ph[alt], q[alt]) / 1e-6 < 0.85
    with pytest.raises(ValueError):
        corner.held_charges(q[:-1])


# ---------------------------------------------------------------- hop figures

def test_settle_time_known_answer():
    t = np.arange(0, 8e-6, 10e-9)
    f = np.where(t < 3e-6, 880e6 * (1 - 500e-6), 880e6 * (1 + 50e-6))
    assert abs(blocks.settle_time(t, f, 880e6, 1e-6) - 2e-6) < 10.1e-9
    assert abs(blocks.settle_time(t, f, 880e6, 0.5e-6) - 2.5e-6) < 10.1e-9
    assert blocks.settle_time(t, f * (1 + 200e-6), 880e6, 1e-6) == math.inf
    assert blocks.settle_time(t, np.full_like(t, 880e6), 880e6, 1e-6) == 0.0
    with pytest.raises(ValueError):
        blocks.settle_time(t, np.r_[f[:-1], np.nan], 880e6, 1e-6)
    with pytest.raises(ValueError):
        blocks.settle_time(t, f, float("nan"), 1e-6)


def test_overshoot_both_directions_and_orders():
    t = np.arange(0, 5e-6, 10e-9)
    up = 880e6 * (1 + 0.004 * np.exp(-((t - 3e-6) / 0.2e-6) ** 2))
    assert abs(blocks.overshoot_pct(t, up, 800e6, 880e6, 1e-6) - 0.4) < 1e-3
    assert blocks.overshoot_pct(t, up, 960e6, 880e6, 1e-6) == 0.0          # a change down: a rise is not overshoot
    dn = 2 * 880e6 - up
    assert abs(blocks.overshoot_pct(t, dn, 960e6, 880e6, 1e-6) - 0.4) < 1e-3
    two = 880e6 * (1 + 0.002 * np.exp(-((t - 2e-6) / 0.1e-6) ** 2) + 0.006 * np.exp(-((t - 4e-6) / 0.1e-6) ** 2))
    assert abs(blocks.overshoot_pct(t, two, 800e6, 880e6, 1e-6) - 0.6) < 1e-3
    assert abs(blocks.overshoot_pct(t, two[::-1], 800e6, 880e6, 0.0) - 0.6) < 1e-3
    with pytest.raises(ValueError):
        blocks.overshoot_pct(t, np.r_[up[:-1], np.inf], 800e6, 880e6, 1e-6)


def test_modulus_sequence_mean_and_ramp():
    w = C.handed(C.word_bits(8.3))
    P = blocks.modulus_sequence([w] * 4096)
    assert abs(P.mean() - 8.3) < 1e-3 and P.min() >= 5 and P.max() <= 12
    steps = C.ramp(7.9, 8.1)
    P = blocks.modulus_sequence([C.handed(C.word_bits(7.9))] * 100 + [s[:2] for s in steps]
                                + [C.handed(C.word_bits(8.1))] * 4000)
    assert abs(P[-4000:].mean() - 8.1) < 2e-3 and abs(P[:90].mean() - 7.9) < 0.05


# ---------------------------------------------------------------- the model on a synthetic corner

VLIST = np.array([0.3, 0.45, 0.6, 0.75, 0.9, 1.0])


def v2i_table(pole_hz=lambda vc: 150e6, bands=range(2, 7)):
    """A v2i of one real pole at each of VLIST's points in every band."""
    fits = [(np.array([]), np.array([-2 * np.pi * pole_hz(vc)])) for vc in VLIST]
    return corner.V2iTable({b: (VLIST, fits) for b in bands})


def synthetic_loop(kv=600e6, f_vm=850e6, v2i=None):
    curves = {b: f_vm * 1.07 ** (b - 4) + kv * (VLIST - 0.6) * 1.07 ** (b - 4) for b in range(2, 7)}
    flt = L.LoopFilter(DEV["r1"], DEV["c1"], 1.12e-12, DEV["r3"], 0.15e-12)
    loaded = dict(vctrl=[0.3, 0.6, 0.9], filter=[flt] * 3)
    return blocks.Loop(VLIST, curves, DEV, loaded, v2i or v2i_table(), 0.9e-6, 0.01, 1 / 850e6 + 200e-12)


def test_each_channel_takes_the_lag_at_its_own_vctrl():
    _, flat = blocks.sweep(synthetic_loop())
    # the v2i slows toward VH: the least margin falls and moves to a channel high in its band
    _, slow = blocks.sweep(synthetic_loop(v2i=v2i_table(lambda vc: 150e6 if vc < 0.7 else 15e6)))
    assert slow["pm"] < flat["pm"] - 3
    assert slow["vc"] > 0.7


def test_oscillator_inverse_and_slope():
    osc = blocks.Oscillator(VLIST, 850e6 + 600e6 * (VLIST - 0.6))
    assert abs(osc.vctrl(880e6) - 0.65) < 1e-7
    assert abs(osc.kvco(0.65) / 600e6 - 1) < 1e-9
    with pytest.raises(ValueError):
        osc.vctrl(2e9)
    with pytest.raises(ValueError):
        blocks.Oscillator(VLIST, 850e6 - 600e6 * (VLIST - 0.6))


def test_channels_cover_both_ends_and_stay_in_guard():
    m = synthetic_loop()
    rows = blocks.channels(m.counts)
    words = [w for w, _, k in rows if k == "start"]
    assert words[0] == 7.0 and words[-1] == 10.0 and len(words) == 31
    for w, b, _ in rows:
        assert C.holds(m.counts[b], w)
    for b in {b for _, b, _ in rows}:
        reached = [w for w, bb, k in rows if bb == b and k == "reached"]
        lo, hi = min(reached), max(reached)
        assert lo == 7.0 or not C.holds(m.counts[b], lo - 2**-10)
        assert hi == 10.0 or not C.holds(m.counts[b], hi + 2**-10)


def test_sweep_figures_on_a_synthetic_corner():
    m = synthetic_loop()
    rows, worst = blocks.sweep(m)
    fc = [r["fc"] for r in rows]
    assert 1.2e6 < min(fc) <= max(fc) < 3e6
    assert worst["pm"] == min(r["pm"] for r in rows) and 40 < worst["pm"] < 70
    half = synthetic_loop()
    half.kpd_unit /= 2
    rows2, _ = blocks.sweep(half)
    assert max(r["fc"] for r in rows2) < 0.75 * max(fc)


def test_hop_settles_and_relock_from_vh_plus_recovers():
    m = synthetic_loop()
    cases = blocks.hop_cases(m.counts)
    assert [c[0] for c in cases] == ["mid", "x8", "x9"]
    label, w1, w2, b = cases[1]
    assert w1 < 8.0 < w2 and abs(w2 / w1 - 1.1) < 1e-5
    _, rec = m.acquire(w1, b)
    s_up, o_up, codes = blocks.hop(m, w1, w2, b, rec)
    s_dn, o_dn, _ = blocks.hop(m, w2, w1, b, rec)
    assert 1.0 < s_up < 5.0 and 1.0 < s_dn < 5.0
    assert 0.0 <= o_up < 1.0 and 0.0 <= o_dn < 1.0
    assert codes[0] < codes[1]
    rec_us, v_max, word = blocks.relock(m, b)
    assert rec_us < 10.0 and v_max <= VLIST[-1] + 1e-9
    # a pump at a tenth of its gain does not settle within the run
    slow = synthetic_loop()
    slow.kpd_unit /= 10
    assert blocks.hop(slow, w1, w2, b, rec)[0] > 5.0


def test_band_walk_stops_outside_the_channel_range(monkeypatch, tmp_path):
    import vco
    # band b spans 0.8..1.2 x (500 MHz x 1.12^b) over VL..VH: band 2 (502..753 MHz) still holds
    # 700 MHz with the guard, band 1 (448..672) does not and ends the walk down; band 7 (884 MHz at
    # VL) still holds 1000 MHz, band 8 (990) does not and ends the walk up
    span = np.array([0.8, 0.9, 1.0, 1.1, 1.2, 1.25])
    seen = []

    def fake(band, vlist, hints, rundir, runs=None):
        seen.append(band)
        return 500e6 * 1.12 ** band * span
    monkeypatch.setattr(blocks, "band_points", fake)
    monkeypatch.setattr(vco, "_band_fmax", lambda *a, **k: 600.0)
    monkeypatch.setattr(blocks, "START_BAND", 4)
    vlist, curves = blocks.oscillator_bands(tmp_path)
    assert len(vlist) == 6 and abs(vlist[-1] - vlist[-2] - blocks.OVERDRIVE) < 1e-12
    assert sorted(curves) == list(range(1, 9)) and seen[0] == 4
    assert np.array_equal(curves[3], 500e6 * 1.12 ** 3 * span)


def test_walks_report_each_band_and_their_ends(monkeypatch, tmp_path):
    import vco
    span = np.array([0.8, 0.9, 1.0, 1.1, 1.2, 1.25])
    monkeypatch.setattr(blocks, "band_points", lambda band, *a, **k: 500e6 * 1.12 ** band * span)
    monkeypatch.setattr(vco, "_band_fmax", lambda *a, **k: 600.0)
    monkeypatch.setattr(blocks, "START_BAND", 4)
    calls = []
    blocks.oscillator_bands(tmp_path, on_band=lambda v, c, e: calls.append((sorted(c), sorted(e))))
    # bands 4, 3, 2, 1 and 5, 6, 7, 8, then one call at each walk's end
    assert len(calls) == 8 + 2 and calls[0] == ([4], [])
    assert calls[-1] == (list(range(1, 9)), ["down", "up"])
    # the set of ended walks only grows, and holds both only at the last call
    sizes = [len(e) for _, e in calls]
    assert sizes == sorted(sizes) and sizes.count(2) == 1 and 1 in sizes


def test_settled_channel_waits_for_both_neighbours():
    m = synthetic_loop()
    tables = {b: m.tables[b][1] for b in m.tables}
    band = blocks.word_channel(VLIST, tables, 8.0)[0]
    alone = {band: tables[band]}
    assert blocks.settled_channel(VLIST, alone, set(), 8.0) is None
    assert blocks.settled_channel(VLIST, alone, {"down", "up"}, 8.0) == blocks.word_channel(VLIST, alone, 8.0)
    near = {b: tables[b] for b in (band - 1, band, band + 1)}
    assert blocks.settled_channel(VLIST, near, set(), 8.0) == blocks.word_channel(VLIST, tables, 8.0)
    assert blocks.settled_channel(VLIST, {b: tables[b] for b in (band - 1, band)}, {"down"}, 8.0) is None
    assert blocks.settled_channel(VLIST, near, set(), 20.0) is None


# ---------------------------------------------------------------- runs side by side

def _late(k, seconds):
    import time
    time.sleep(seconds)
    if k < 0:
        raise SpiceError(f"run {k} failed")
    return k * k


def test_runs_return_in_the_calls_order_not_the_finishing_order():
    from functools import partial
    with blocks.Runs(3) as runs:
        got = runs.run_all("x", [partial(_late, k, 0.3 - 0.1 * k) for k in range(3)])
        assert got == [0, 1, 4]
        assert runs.submit("y", _late, 5, 0.0).result() == 25
        with pytest.raises(SpiceError, match="run -1"):
            runs.run_all("x", [partial(_late, 2, 0.0), partial(_late, -1, 0.0)])
    assert 0.55 < runs.cost["x"] < 2 and "y" in runs.cost


def _started(seconds):
    import time
    t = time.time()
    time.sleep(seconds)
    return t


def test_waiting_runs_start_by_their_stage_priority():
    with blocks.Runs(1) as runs:
        first = runs.submit("other", _started, 0.5)
        late = runs.submit("filter", _started, 0.0)
        soon = runs.submit("bands", _started, 0.0)
        assert first.result() < soon.result() < late.result()
    with pytest.raises(SpiceError):
        runs.submit("bands", _started, 0.0)


def test_inline_runs_keep_the_order_and_raise():
    from functools import partial
    runs = blocks.Inline()
    assert runs.stage("x")([partial(_late, k, 0.0) for k in (3, 1, 2)]) == [9, 1, 4]
    with pytest.raises(SpiceError):
        runs.run_all("x", [partial(_late, -2, 0.0)])


def test_band_points_order_and_rerun_of_a_dead_point(monkeypatch, tmp_path):
    # point k runs at f_k = 600 MHz + k x 50 MHz; point 2 does not start on its first try
    tries, decks = [], []

    def fake(band, vdd, points, rundir):
        decks.append(Path(rundir).name)
        out = {}
        for tag, vc, _, tmax, tstop in points:
            k = int(tag[1:])
            tries.append(k)
            if k == 2 and tries.count(2) == 1:
                continue
            f = 600e6 + 50e6 * k
            out.update({f"ta_{tag}": 1e-9, f"tb_{tag}": 1e-9 + blocks.CYCLES / f})
        return out
    monkeypatch.setattr(blocks, "points_run", fake)
    monkeypatch.setattr(blocks, "BAND_DECKS", 2)
    f = blocks.band_points(3, [0.3, 0.45, 0.6, 0.75, 0.9], [600e6, 650e6, 700e6, 750e6, 800e6], tmp_path)
    assert np.allclose(f, 600e6 + 50e6 * np.arange(5), rtol=1e-12)
    # the dead point is tried again on 0.7 of its hint, then once more on its measured frequency
    assert tries == [0, 1, 2, 3, 4] * 3
    assert decks == ["p0_2", "p3_4"] * 3


def test_integer_channel_as_the_model_acquires_it():
    m = synthetic_loop()
    band, vc, kv, code = blocks.word_channel(VLIST, {b: m.tables[b][1] for b in m.tables}, 8.0)
    b, rec = m.acquire(8.0)
    c = m.code(8.0, b, rec)
    _, _, vc_m, kv_m = m.point(8.0, b, c)
    assert (band, code) == (b, c) and vc == vc_m and kv == kv_m
    # the chosen band alone gives the same channel; without it another band is chosen
    assert blocks.word_channel(VLIST, {b: m.tables[b][1]}, 8.0) == (band, vc, kv, code)
    others = {k: m.tables[k][1] for k in m.tables if k != b}
    assert blocks.word_channel(VLIST, others, 8.0)[0] != band


def test_channel_survives_the_trip_to_a_worker():
    import pickle
    m = synthetic_loop()
    here = blocks.Channel(m)(8.3)
    there = pickle.loads(pickle.dumps(blocks.Channel(m)))(8.3)
    assert here == there and here["icp"] == here["code"] * m.kpd_unit


def test_noise_runs_in_order_each_in_its_folder(monkeypatch, tmp_path):
    import noise
    monkeypatch.setattr(noise, "measure_isf", lambda d, b, v, f: {"frozen": (Path(d).name, b, v, f)})
    monkeypatch.setattr(noise, "ring_noise", lambda d, b, v, fr: (Path(d).name, fr))
    monkeypatch.setattr(noise, "tuning_noise", lambda d, b, v: (Path(d).name, b, v))
    monkeypatch.setattr(noise, "pump_noise", lambda d, v, c: (Path(d).name, v, c))
    monkeypatch.setattr(noise, "filter_noise", lambda d: Path(d).name)
    seen = []

    def backwards(calls):
        seen.append(len(calls))
        return [c() for c in calls[::-1]][::-1]
    got = noise.transistor_runs(tmp_path, 5, 0.61, 7.05, 23, backwards)
    assert seen == [4]
    isf, ring = got[0]
    assert isf["frozen"] == ("isf", 5, 0.61, 705e6) and ring[0] == "frozen"
    assert got[1:] == [("tuning", 5, 0.61), ("pump", 0.61, 23), "filter"]


def test_frac_spur_words_side_by_side_as_one_by_one(monkeypatch):
    from model import spur

    def fake(filt, nint, frac, kvco, icp, *a):
        return dict(N=nint + frac / spur.M, dbc=-60.0 + 10 * (frac % 3) - nint, offset_hz=1e6,
                    f_hz=1e6, floor_dbc=-90.0, dt_min_ns=-1.0, dt_max_ns=1.0,
                    dt_mean_ns=0.0, dn_side_pct=50.0)
    monkeypatch.setattr(spur, "spur_of_word", fake)
    flt = L.LoopFilter(11e3, 40e-12, 1e-12, 50e3, 75e-15)
    ch = dict(kvco=600e6, icp=25e-6, band=3)
    serial = spur.frac_spur(flt, ch)
    runs = blocks.Inline()
    pooled = spur.frac_spur(flt, ch, run_all=runs.stage("frac_spur"))
    assert [r["N"] for r in pooled.rows] == [r["N"] for r in serial.rows]
    assert pooled["frac_spur_dbc"] == serial["frac_spur_dbc"] and pooled["frac_spur_word"] == serial["frac_spur_word"]
    assert all(r["band"] == 3 and r["kvco"] == 600e6 for r in pooled.rows)


def test_loaded_deck_holds_vcp_by_an_inductor():
    text = corner.loaded_deck(1.2, 27, 8, [])
    lines = text.splitlines()
    assert "ldc VCPC VOPC 1000" in lines and not any(x.startswith("rdc ") for x in lines)
    assert lines.index(".option rshunt=1e12") < lines.index(".control")
    assert "print vcp_dc0" in lines and "print vcp_dc2" in lines
    assert lines.index("print vcp_dc0") < lines.index("wrdata ac0.txt vpa#branch vpb#branch v(vcpc) v(vctrlc)")


@pytest.mark.parametrize("figs, error", [
    (dict(vcp_dc0=0.3, vcp_dc1=0.6, vcp_dc2=0.9), OSError),          # on its points: reads the record
    (dict(vcp_dc0=0.3 - 0.02, vcp_dc1=0.6, vcp_dc2=0.9), SpiceError),
    (dict(vcp_dc0=0.3, vcp_dc1=0.6, vcp_dc2=0.9 + 0.02), SpiceError),
    (dict(vcp_dc1=0.6, vcp_dc2=0.9), SpiceError),
    (dict(vcp_dc0=math.nan, vcp_dc1=0.6, vcp_dc2=0.9), SpiceError)])
def test_loaded_filter_refuses_vcp_off_its_point(monkeypatch, tmp_path, figs, error):
    import spicelib
    monkeypatch.setattr(corner, "ring_input", lambda cells, band=None: [])
    monkeypatch.setattr(spicelib, "run", lambda text, rundir, name: (dict(figs), ""))
    with pytest.raises(error):
        corner.loaded_filter(1.2, 27, 8, {}, tmp_path)


# ---------------------------------------------------------------- the v2i over its points

def test_v2i_coefficients_round_trip():
    w = 2 * np.pi
    pair = np.array([-w * 30e6 + 1j * w * 20e6, -w * 30e6 - 1j * w * 20e6])
    for zeros, poles in ((np.array([-w * 50e6]), pair), (np.array([]), np.array([-w * 40e6]))):
        z2, p2 = corner.v2i_roots(*corner.v2i_coefficients(zeros, poles))
        assert np.allclose(np.sort_complex(p2), np.sort_complex(poles), rtol=1e-9)
        assert np.allclose(z2, zeros, rtol=1e-9) and z2.size == zeros.size
    with pytest.raises(ValueError):
        corner.v2i_roots(-1e-9, 0.0, 0.0)                  # a right-half-plane pole


def test_v2i_table_reads_each_channel_between_its_points():
    w = 2 * np.pi
    vlist = [0.30, 0.45, 0.60, 0.75, 0.90, 1.00]
    poles = [w * f for f in (80e6, 70e6, 60e6, 50e6, 40e6, 30e6)]
    table = corner.V2iTable({8: (vlist, [(np.array([]), np.array([-p])) for p in poles])})
    _, p = table.at(8, 0.60)
    assert p[0] == pytest.approx(-poles[2], rel=1e-9)
    # halfway between 60 and 50 MHz in time constant, not in frequency
    _, p = table.at(8, 0.675)
    assert -1 / p[0].real == pytest.approx(0.5 * (1 / poles[2] + 1 / poles[3]), rel=1e-9)
    # past the ends: the end point's fit
    assert table.at(8, 1.2)[1][0] == pytest.approx(-poles[-1], rel=1e-9)
    with pytest.raises(KeyError):
        table.at(9, 0.6)
    with pytest.raises(ValueError):
        corner.V2iTable({8: (vlist[:4], [(np.array([]), np.array([-p])) for p in poles[:4]])})
    with pytest.raises(ValueError):
        corner.V2iTable({8: (vlist[::-1], [(np.array([]), np.array([-p])) for p in poles])})


def test_v2i_transfers_reads_every_point(monkeypatch, tmp_path):
    import spicelib
    f = np.logspace(5, np.log10(2e8), 50)
    written = []

    def fake(text, rundir, name):
        assert "alter vct dc = 0.3" in text and "alter vct dc = 1" in text
        for k in range(6):
            h = (k + 1) * 1e-4 / (1 + 1j * f / 50e6)
            np.savetxt(Path(rundir) / f"v2i{k}.txt", np.column_stack([f, h.real, h.imag]))
        written.append(rundir)
        return {}, ""
    monkeypatch.setattr(spicelib, "run", fake)
    monkeypatch.setattr(spicelib, "vdd", lambda: 1.2)
    vlist, items = corner.v2i_transfers(1.2, 8, tmp_path)
    assert vlist == pytest.approx([0.3, 0.45, 0.6, 0.75, 0.9, 1.0])
    assert len(items) == 6 and items[3][1][0].real == pytest.approx(4e-4, rel=1e-3)
    (tmp_path / "v2i5.txt").unlink()
    monkeypatch.setattr(spicelib, "run", lambda text, rundir, name: ({}, ""))
    with pytest.raises(OSError):
        corner.v2i_transfers(1.2, 8, tmp_path)


def test_step_kicks_follow_each_code_step_with_its_sign():
    codes = [(0, 20), (100, 21), (200, 22), (250, 22), (300, 21)]
    q = blocks.step_kicks(codes, 150, 1000, 3e-15)
    assert q[250] == pytest.approx(3e-15) and q[350] == pytest.approx(3e-15)
    assert q[450] == pytest.approx(-3e-15) and q[400] == 0.0
    assert np.count_nonzero(q) == 3
    # a step past the record lands on its last edge
    assert blocks.step_kicks([(0, 20), (5000, 21)], 150, 1000, 3e-15)[-1] == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        blocks.step_kicks(codes, 150, 1000, float("nan"))


def test_a_code_step_charge_moves_the_hop():
    m = synthetic_loop()
    case = blocks.hop_cases(m.counts)[0]
    _, w1, w2, b = case
    _, rec = m.acquire(w1, b)
    s0, o0, _ = blocks.hop(m, w1, w2, b, rec)
    m.q_step = 2e-12                       # a pump that dumps 2 pC at each code step
    s1, o1, _ = blocks.hop(m, w1, w2, b, rec)
    assert (s1, o1) != (s0, o0)
