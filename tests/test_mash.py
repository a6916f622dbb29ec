"""The modulator: rtl/mash111.sv under Icarus against model/mash.py, edge by edge; the
model's equations; the mash bench's measurement code on signals with known answers.

Run: .venv/bin/python -m pytest -q tests/test_mash.py
"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import mash  # noqa: E402
import mash as bench  # noqa: E402  (benches/mash.py: the measurement code)

M = mash.M
L = mash.LATENCY

# Inputs change on the falling edge; P, e3 and the LFSR are read 1 ns after each rising
# edge. One stimulus line an edge: rst en nint frac (hex; rst = 1 holds rst_n low).
# +reset_check first runs three edges with every input X, then asserts reset with no
# clock, then forces the LFSR to all-zero and gives one enabled edge.
TESTBENCH = r"""
`timescale 1ns/1ps
module tb;
    logic clk = 1'b0, rst_n, en;
    logic [3:0] nint;
    logic [19:0] frac;
    wire [3:0] p;
    integer fi, fo, r;
    reg [31:0] w_rst, w_en, w_nint, w_frac;

    mash111 dut (.clk(clk), .rst_n(rst_n), .en(en), .nint(nint), .frac(frac), .p(p));

    initial begin
        fo = $fopen("resp.txt", "w");
        if ($test$plusargs("reset_check")) begin
            rst_n = 1'bx; en = 1'bx; nint = 4'bx; frac = 20'bx;
            repeat (3) begin #5 clk = 1'b1; #5 clk = 1'b0; end
            $fwrite(fo, "#X %b\n", p);
            rst_n = 1'b0;
            #1 $fwrite(fo, "#R %h %h\n", p, dut.lfsr);
            en = 1'b1; nint = 4'd8; frac = 20'd1;
            #4 rst_n = 1'b1;
            force dut.lfsr = '0;
            #1 release dut.lfsr;
            #4 clk = 1'b1;
            #1 $fwrite(fo, "#Z %h\n", dut.lfsr);
            #4 clk = 1'b0; rst_n = 1'b0;
            #5;
        end
        fi = $fopen("stim.txt", "r");
        while (!$feof(fi)) begin
            r = $fscanf(fi, "%h %h %h %h\n", w_rst, w_en, w_nint, w_frac);
            if (r == 4) begin
                rst_n = ~w_rst[0]; en = w_en[0]; nint = w_nint[3:0]; frac = w_frac[19:0];
                #5 clk = 1'b1;
                #1 $fwrite(fo, "%h %h %h\n", p, dut.acc3, dut.lfsr);
                #4 clk = 1'b0;
            end
        end
        $fclose(fo);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="session")
def rtl(tmp_path_factory):
    """A function running the RTL on a stimulus; compiled once into a temporary folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog/vvp not on PATH")
    work = tmp_path_factory.mktemp("mash_rtl")
    (work / "tb.sv").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(work / "tb.vvp"),
                    str(ROOT / "rtl" / "mash111.sv"), str(work / "tb.sv")],
                   check=True, capture_output=True, text=True)

    def run(rst, en, nint, frac, reset_check=False):
        n = len(rst)
        rows = np.column_stack([np.asarray(rst, np.int64), np.asarray(en, np.int64),
                                np.asarray(nint, np.int64), np.asarray(frac, np.int64)])
        assert rows.shape == (n, 4)
        np.savetxt(work / "stim.txt", rows, fmt="%x")
        args = ["vvp", "-n", "tb.vvp"] + (["+reset_check"] if reset_check else [])
        subprocess.run(args, cwd=work, check=True, capture_output=True, text=True)
        lines = (work / "resp.txt").read_text().split("\n")
        tagged = {l.split()[0][1:]: l.split()[1:] for l in lines if l.startswith("#")}
        body = [l.split() for l in lines if l and not l.startswith("#")]
        out = np.array([[int(v, 16) for v in row] for row in body], np.int64).reshape(-1, 3)
        return out[:, 0], out[:, 1], out[:, 2], tagged

    return run


def stimulus(*segments):
    """Concatenate (cycles, rst, en, nint, frac) segments; frac may be an array."""
    cols = [[], [], [], []]
    for n, rst, en, nint, frac in segments:
        for c, v in zip(cols, (rst, en, nint, frac)):
            c.append(np.broadcast_to(np.asarray(v, np.int64), (n,)))
    return [np.concatenate(c) for c in cols]


def compare(rtl, rst, en, nint, frac):
    p_rtl, e3_rtl, _, _ = rtl(rst, en, nint, frac)
    p_mod, e3_mod = mash.mash111(nint, frac, en, rst)
    bad = np.flatnonzero((p_rtl != p_mod) | (e3_rtl != e3_mod))
    assert bad.size == 0, (f"{bad.size} edges differ, first at {bad[0]}: "
                           f"RTL P={p_rtl[bad[0]]} e3={e3_rtl[bad[0]]}, "
                           f"model P={p_mod[bad[0]]} e3={e3_mod[bad[0]]}")
    return p_rtl


def running_sum(p, rst, en, nint, frac):
    """sum over edges of P[n] - N[n-L] after the last reset, N[-1] = N[-2] = 15 (reset)."""
    n_word = mash.word_value(nint, frac, np.asarray(en, bool))
    start = int(np.flatnonzero(np.asarray(rst))[-1]) + 1
    n_del = np.concatenate([np.full(L, float(mash.P_RESET)), n_word[start:]])[:-L]
    return np.cumsum(p[start:] - n_del)


# ---------------------------------------------------------------- RTL against the model

NEAR_INTEGER = [1, 2, 1 << 19, (1 << 20) - 2, (1 << 20) - 1]


@pytest.mark.parametrize("nint", [7, 8, 9])
def test_rtl_dc_words(rtl, nint):
    """DC words incl. near-integer F, 3000 edges each after a reset, bit-exact P and e3."""
    segs = []
    for f in NEAR_INTEGER + [105, 699051]:
        segs += [(3, 1, 1, nint, f), (3000, 0, 1, nint, f)]
    rst, en, ni, fr = stimulus(*segs)
    p = compare(rtl, rst, en, ni, fr)
    assert p[~rst.astype(bool)].min() >= 4


def ramp(n0, n1, steps, hold):
    """A stepped ramp of words from n0 to n1 (fractional mode, F >= 1), each held hold edges."""
    values = np.repeat(np.linspace(n0, n1, steps), hold)
    return mash.split_word(values)


@pytest.mark.parametrize("path", [(7.99, 8.01, 7.99), (8.99, 9.01, 8.99),
                                  (8.01, 7.99, 8.01), (9.01, 8.99, 9.01)])
def test_rtl_ramp_across_integer(rtl, path):
    """R2: ramps across 8.0 and 9.0 both ways: bit-exact, and the running sum of
    (P - N) stays within +-2 at every edge (N taken L edges back, where P carries it)."""
    a, b, c = path
    segs = [(3, 1, 1, 0, 0)]
    nint0, f0 = mash.split_word(a)
    segs.append((500, 0, 1, nint0, f0))
    for lo, hi in ((a, b), (b, c)):
        ni, fr = ramp(lo, hi, 41, 37)            # steps of 5e-4 held 37 edges
        segs.append((ni.size, 0, 1, ni, fr))
    nint1, f1 = mash.split_word(c)
    segs.append((500, 0, 1, nint1, f1))
    rst, en, ni, fr = stimulus(*segs)
    p = compare(rtl, rst, en, ni, fr)
    s = running_sum(p, rst, en, ni, fr)
    assert np.max(np.abs(s)) < 2, f"running sum of P - N reaches {np.max(np.abs(s)):.3f}"


def test_rtl_reset(rtl):
    """R10: from an all-X start, P = 15 as soon as reset is asserted (no clock), the LFSR
    is at its non-zero seed, it leaves an all-zero state at the next edge, and P holds 15
    for L edges after the release while the Nint delay line fills."""
    rst, en, ni, fr = stimulus((4, 1, 1, 8, 1 << 19), (20, 0, 1, 8, 1 << 19))
    p, _, lfsr, tag = rtl(rst, en, ni, fr, reset_check=True)
    assert "x" in tag["X"][0].lower(), "P was defined before any reset"
    assert int(tag["R"][0], 16) == 15
    assert int(tag["R"][1], 16) == mash.SEED != 0
    assert int(tag["Z"][0], 16) != 0, "the LFSR stayed in the all-zero state"
    assert np.all(p[:4] == 15) and np.all(p[4:4 + L] == 15)
    assert np.all(lfsr != 0)
    p_mod, _ = mash.mash111(ni, fr, en, rst)
    assert np.array_equal(p, p_mod)


def test_rtl_modes_and_restart(rtl):
    """Integer mode (en low: P = nint after L edges, accumulators cleared), fractional mode
    restarts from the cleared state, resets mid-stream, word changes: all bit-exact."""
    rng = np.random.default_rng(7)
    segs = [(3, 1, 0, 0, 0), (50, 0, 0, 9, 0), (800, 0, 1, 9, 123457), (40, 0, 0, 7, 5),
            (900, 0, 1, 7, (1 << 20) - 1), (2, 1, 1, 7, 9), (600, 0, 1, 8, 1),
            (60, 0, 0, 10, 0), (700, 0, 1, 9, 1 << 19)]
    f_rand = rng.integers(1, M, 2000)
    n_rand = rng.integers(7, 10, 2000)
    segs.append((2000, 0, 1, n_rand, f_rand))
    segs.append((2000, 0, 1, 8, bench.sine_word(2000, 1 << 19, 1 << 18, 333)))
    rst, en, ni, fr = stimulus(*segs)
    p = compare(rtl, rst, en, ni, fr)
    on = np.flatnonzero(en == 0)
    later = on[(on >= L) & np.all([en[on - k] == 0 for k in range(L + 1)], axis=0)
               & np.all([rst[on - k] == 0 for k in range(L + 1)], axis=0)]
    assert np.array_equal(p[later], ni[later - L])


# ---------------------------------------------------------------- the model's equations

def test_lfsr_maximal_and_fair():
    assert mash.lfsr_period() == (1 << 23) - 1
    d = mash.dither(1 << 20)
    assert abs(d.mean() - 0.5) < 1e-3


@pytest.mark.parametrize("f", [1, 105, 1 << 19, 699051, (1 << 20) - 1])
def test_model_mean_and_range(f):
    """P averages to N (to the count's resolution), y stays in [-3, +4], and the running
    sum of P - N stays within +-2 over a long DC run."""
    n = 1 << 18
    for nint in (7, 9):
        p, _ = mash.mash111(nint, f, n=n)
        y = p[L:] - nint
        assert y.min() >= -3 and y.max() <= 4
        assert p[L:].min() >= 4
        s = np.cumsum(p[L:] - (nint + f / M))
        assert np.max(np.abs(s)) < 2


def test_model_dither_shape():
    """With the word F = 2^19 the dither enters as d[n] - d[n-1]: the first input x sums to
    F n + d[n-1], so the first residue e1 differs from F n by the last dither bit only."""
    n = 64
    d = mash.dither(n)
    x = (1 << 19) + d - np.concatenate([[0], d[:-1]])
    assert np.array_equal(np.cumsum(x) - (1 << 19) * np.arange(1, n + 1), d)


def test_model_reset_and_integer_mode():
    p, e3 = mash.mash111([9] * 10, [0] * 10, [False] * 10, [True] * 3 + [False] * 7)
    assert list(p) == [15] * 5 + [9] * 5
    assert np.all(e3 == 0)


def test_split_word():
    ni, f = mash.split_word([8.0, 8.5, 7.99999999])
    assert list(ni) == [8, 8, 8] and list(f) == [1, 1 << 19, 1]


# ---------------------------------------------------------------- measurement code

def test_measure_white_uniform_is_flat():
    rng = np.random.default_rng(1)
    e = rng.integers(0, M, 1 << 20)
    assert bench.mean_err_pct(e) < 0.3
    assert bench.var_err_pct(e) < 0.5
    assert bench.flat_db(e) < 1.0
    assert bench.peak_db(e)[0] < 1.0


def test_measure_tone_is_found():
    """White uniform noise (variance 1/12) plus a sine of amplitude A on bin k0: with Hann
    segments of N the tone's bin stands A^2 N / (6 sigma^2) above the noise level, and the
    mean level is lifted by A^2 / (2 sigma^2)."""
    rng = np.random.default_rng(2)
    n, nseg, k0, a = 1 << 20, bench.NSEG, 300, 0.05
    x = rng.random(n) + a * np.sin(2 * np.pi * k0 / nseg * np.arange(n))
    pk, k = bench.peak_db(x)
    s2 = 1 / 12
    expect = 10 * np.log10((1 + a * a * nseg / (6 * s2)) / (1 + a * a / (2 * s2)))
    assert k == k0
    assert abs(pk - expect) < 0.5, (pk, expect)
    assert bench.flat_db(x) >= pk


def test_measure_known_mean_and_variance():
    e = np.arange(M)                                    # exactly uniform
    assert bench.mean_err_pct(e) < 1e-9 and bench.var_err_pct(e) < 1e-9
    assert abs(bench.mean_err_pct(e + (M - 1) / 200) - 1.0) < 1e-6   # mean off by 1 %


def test_measure_variance_off_by_one_percent_and_by_two():
    e = np.arange(M, dtype=float)
    mid = (M - 1) / 2
    for factor, expect in ((1.01, 1.0), (2.0, 100.0), (0.5, 50.0)):
        scaled = mid + (e - mid) * np.sqrt(factor)
        assert abs(bench.var_err_pct(scaled) - expect) < 1e-3 * max(expect, 1), factor


def test_measure_notched_spectrum_is_not_flat():
    """White noise with a band taken out: the dip alone must read as a departure of many dB."""
    rng = np.random.default_rng(3)
    x = rng.random(1 << 18)
    spec = np.fft.rfft(x)
    spec[len(spec) // 4:len(spec) // 4 + len(spec) // 16] = 0
    notched = np.fft.irfft(spec, n=x.size)
    assert bench.flat_db(x) < 1.0
    assert bench.flat_db(notched) > 10.0


def test_measure_nan_or_inf_fails():
    e = np.arange(M, dtype=float)
    for bad in (np.nan, np.inf):
        e2 = e.copy()
        e2[5] = bad
        for fn in (bench.mean_err_pct, bench.var_err_pct, bench.flat_db, bench.peak_db):
            with pytest.raises(ValueError):
                fn(e2)
    with pytest.raises(ValueError):
        bench.mean_err_pct([])


# ---------------------------------------------------------------- co-simulation

def test_cosim_demo_matches_model(tmp_path):
    """benches/cosim_demo.sp (d_cosim, Icarus, 20 ps bridges) under ngspice: its deck lines
    are benches/cosim.py's, and its 30 printed P values are the model's."""
    import cosim
    import spicelib
    body = (ROOT / "benches" / "cosim_demo.sp").read_text().splitlines()
    for line in cosim.deck_lines():
        assert line in body, f"deck line differs from benches/cosim.py: {line}"
    out = tmp_path / "cosim_demo"
    rc = spicelib.main([str(ROOT / "benches" / "cosim_demo.sp"), "--out", str(out)])
    assert rc == 0, "ngspice run of the demo failed"
    log = (out / "cosim_demo.log").read_text().splitlines()
    p = np.array([int(l.split()[3]) for l in log if l.startswith("cycle ")])
    nint, f = mash.split_word(8.7)
    edges = 2 + 32                                   # two edges in reset, then 32 enabled
    p_mod, _ = mash.mash111(nint, f, True, [True] * 2 + [False] * 32, n=edges)
    assert p.size == 30
    assert np.array_equal(p, p_mod[2 + L:2 + L + 30])
    assert abs(p.mean() - 8.7) < 4 / 30            # two running sums, each within +-2
