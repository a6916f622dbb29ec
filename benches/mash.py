"""mash bench: the modulator's dithering conditions, from the bit-exact model (no corners).

For DC and sinusoidal words, the final (third) accumulator's residue e3 of the MASH 1-1-1
with first-order shaped LSB dither, over WINDOW = 2^20 samples after a start-up of
START = 2^17 edges:

    residue_mean_err_pct = worst |mean - (M-1)/2| / ((M-1)/2) * 100
    residue_var_err_pct  = worst |var - (M^2-1)/12| / ((M^2-1)/12) * 100
    residue_flat_db      = worst largest departure (either way) of an averaged periodogram
                           bin from the mean level of the bins
    mash11_peak_db       = the MASH 1-1 with the same dither, its final residue e2: the
                           largest bin above the mean level, largest over the words (the
                           spikes the reference paper's Table I predicts: R = 0 only for a
                           1-1). They show on words of few significant bits (half, quarter,
                           eighth fractions: e2 is then periodic apart from the dither's slow
                           first sum); on other DC words F C(n,2) is a chirp that sweeps the
                           band and the averaged periodogram hides the 1-1's fault. Each
                           word's peak is printed, and the count of words at >= 10 dB.

Averaged periodogram: 2048-point Hann segments, 50 % overlap (1023 segments over 2^20
samples), each segment's mean removed; the 1023 bins k = 1..1023 (DC and Nyquist left out).

Near-integer words: F = 1 wraps the first accumulator only after 2^20 / F edges, so its
first carry falls inside the window (near its end); e3 does not wait for it, since the
dither alone wraps the third accumulator within about 2 sqrt(M) edges. Every word is kept.

Prints name = number lines; per-word figures go to the log as comments.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

M = mash.M
START = 1 << 17
WINDOW = 1 << 20
NSEG = 2048

DC_WORDS = [1, 2, 105, 1 << 10, 12345,                        # near-integer and small
            1 << 15, 1 << 16, 1 << 17, 1 << 18, 3 << 18, 1 << 19,  # few significant bits
            (1 << 19) - 1, (1 << 19) + 1, 699051,                  # mid-range, about 2/3
            (1 << 20) - 105, (1 << 20) - 2, (1 << 20) - 1]         # near the next integer


def sine_word(n, mid, amp, period):
    """F[n] = round(mid + amp sin(2 pi n / period)), never below 1."""
    k = np.arange(n)
    return np.maximum(np.rint(mid + amp * np.sin(2 * np.pi * k / period)), 1).astype(np.int64)


SINE_WORDS = {                      # name: (mid, amplitude, period in edges)
    "sine_mid_quarter_8k": (1 << 19, 1 << 18, 8192),
    "sine_mid_wide_64k": (1 << 19, (1 << 19) - 1024, 65536),
    "sine_low_slow_1m": ((1 << 18), 1 << 17, 1 << 20),
}


def finite(x):
    """The sequence as floats; NaN or inf anywhere fails (max() would quietly drop a NaN)."""
    x = np.asarray(x, np.float64)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError("the sequence is empty or holds NaN or inf")
    return x


def averaged_periodogram(x, nseg=NSEG):
    """Welch average: Hann segments of nseg, 50 % overlap, mean removed; bins 1..nseg/2-1."""
    x = finite(x)
    step = nseg // 2
    count = (x.size - nseg) // step + 1
    if count < 1:
        raise ValueError("sequence shorter than one segment")
    w = np.hanning(nseg + 1)[:-1]              # periodic Hann
    acc = np.zeros(nseg // 2 + 1)
    for i in range(count):
        seg = x[i * step:i * step + nseg]
        seg = (seg - seg.mean()) * w
        acc += np.abs(np.fft.rfft(seg)) ** 2
    return acc[1:nseg // 2] / count


def flat_db(x, nseg=NSEG):
    """Largest departure, either way, of a bin from the mean level of the bins (dB)."""
    p = averaged_periodogram(x, nseg)
    return float(np.max(np.abs(10 * np.log10(p / p.mean()))))


def peak_db(x, nseg=NSEG):
    """(largest bin above the mean level in dB, its bin index 1..nseg/2-1)."""
    p = averaged_periodogram(x, nseg)
    k = int(np.argmax(p))
    return float(10 * np.log10(p[k] / p.mean())), k + 1


def mean_err_pct(e, m=M):
    e = finite(e)
    half = (m - 1) / 2
    return float(abs(np.mean(e) - half) / half * 100)


def var_err_pct(e, m=M):
    e = finite(e)
    v0 = (float(m) ** 2 - 1) / 12
    return float(abs(np.var(e) - v0) / v0 * 100)


def words():
    n = START + WINDOW
    out = {f"dc_F{f}": np.full(n, f, np.int64) for f in DC_WORDS}
    for name, (mid, amp, period) in SINE_WORDS.items():
        out[name] = sine_word(n, mid, amp, period)
    return out


def main():
    worst = dict(residue_mean_err_pct=0.0, residue_var_err_pct=0.0, residue_flat_db=0.0)
    peak11 = []
    print(f"* window {WINDOW} samples after {START}; periodogram {NSEG}-point Hann, 50 % "
          f"overlap, bins 1..{NSEG // 2 - 1}")
    print("* word                    mean_err_pct var_err_pct flat_db | mash11_peak_db bin")
    for name, f in words().items():
        e3 = mash.final_residue(f, stages=3)[START:]
        e2 = mash.final_residue(f, stages=2)[START:]
        figs = dict(residue_mean_err_pct=mean_err_pct(e3), residue_var_err_pct=var_err_pct(e3),
                    residue_flat_db=flat_db(e3))
        pk, k = peak_db(e2)
        peak11.append(pk)
        for key, v in figs.items():
            worst[key] = max(worst[key], v)
        print(f"* {name:24s} {figs['residue_mean_err_pct']:10.4f} "
              f"{figs['residue_var_err_pct']:11.4f} {figs['residue_flat_db']:7.3f} | "
              f"{pk:8.2f} {k:5d}")
    for key, v in worst.items():
        print(f"{key} = {v:.4f}")
    print(f"mash11_peak_db = {max(peak11):.3f}")
    print(f"mash11_words_over_10db = {sum(p >= 10 for p in peak11)}")
    print(f"words = {len(peak11)}")
    print(f"samples = {WINDOW}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
