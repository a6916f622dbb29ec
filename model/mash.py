"""MASH 1-1-1 with first-order shaped LSB dither, bit-exact with rtl/mash111.sv."""
import numpy as np
from numba import njit

BITS = 20
M = 1 << BITS                  # accumulator modulus
LATENCY = 2                    # edges from a word's sampling to its P
LFSR_BITS = 23
LFSR_TAP = 17                  # feedback = s[22] ^ s[17]: x^23 + x^18 + 1
SEED = 0x2A55C3
P_RESET = 15


@njit
def _lfsr_next(s):
    fb = ((s >> 22) ^ (s >> LFSR_TAP)) & 1
    if s == 0:                 # never on the sequence; left at once
        fb = 1
    return ((s << 1) | fb) & ((1 << LFSR_BITS) - 1)


@njit
def _mash111(nint, frac, en, rst, p, e3_out):
    mask = M - 1
    s = SEED
    d_prev = 0
    e1 = 0
    e2 = 0
    e3 = 0
    c1_d1 = c1_d2 = c2_d1 = c2_d2 = c3_d1 = c3_d2 = 0
    n_d1 = P_RESET
    n_d2 = P_RESET
    for n in range(nint.size):
        if rst[n]:
            s = SEED
            d_prev = 0
            e1 = e2 = e3 = 0
            c1_d1 = c1_d2 = c2_d1 = c2_d2 = c3_d1 = c3_d2 = 0
            n_d1 = P_RESET
            n_d2 = P_RESET
            p[n] = P_RESET
            e3_out[n] = 0
            continue
        d = (s >> 22) & 1
        x = (frac[n] + d - d_prev) & (2 * M - 1)        # 21-bit first input
        s1 = e1 + x
        s2 = e2 + e1
        s3 = e3 + e2
        c1 = (s1 >> BITS) & 1 if en[n] else 0
        c2 = (s2 >> BITS) & 1 if en[n] else 0
        c3 = (s3 >> BITS) & 1 if en[n] else 0
        y = c1_d2 + (c2_d1 - c2_d2) + (c3 - 2 * c3_d1 + c3_d2)
        p[n] = (n_d2 + y) & 15
        if en[n]:
            s = _lfsr_next(s)
            d_prev = d
            e1 = s1 & mask
            e2 = s2 & mask
            e3 = s3 & mask
        else:
            s = SEED
            d_prev = 0
            e1 = e2 = e3 = 0
        c1_d2, c1_d1 = c1_d1, c1
        c2_d2, c2_d1 = c2_d1, c2
        c3_d2, c3_d1 = c3_d1, c3
        n_d2, n_d1 = n_d1, nint[n]
        e3_out[n] = e3


@njit
def _mash11(frac, p, e2_out):
    """MASH 1-1, same dither and pipelining: y = z^-1 c1 + (1 - z^-1) c2."""
    mask = M - 1
    s = SEED
    d_prev = 0
    e1 = 0
    e2 = 0
    c1_d1 = c2_d1 = 0
    for n in range(frac.size):
        d = (s >> 22) & 1
        x = (frac[n] + d - d_prev) & (2 * M - 1)
        s1 = e1 + x
        s2 = e2 + e1
        c1 = (s1 >> BITS) & 1
        c2 = (s2 >> BITS) & 1
        p[n] = c1_d1 + c2 - c2_d1
        s = _lfsr_next(s)
        d_prev = d
        e1 = s1 & mask
        e2 = s2 & mask
        c1_d1 = c1
        c2_d1 = c2
        e2_out[n] = e2


def _array(v, n, dtype=np.int64):
    a = np.asarray(v, dtype=dtype)
    return np.full(n, a, dtype=dtype) if a.ndim == 0 else a


def mash111(nint, frac, en=True, rst=False, n=None):
    """P[n] and the final residue e3[n] (after edge n) for words sampled at edges 0..n-1.

    Scalars are held for n edges; arrays give one value an edge. Returns (p, e3).
    """
    if n is None:
        n = max(np.size(a) for a in (nint, frac, en, rst))
    nint = _array(nint, n)
    frac = _array(frac, n)
    en = _array(en, n, np.bool_)
    rst = _array(rst, n, np.bool_)
    p = np.empty(n, np.int64)
    e3 = np.empty(n, np.int64)
    _mash111(nint, frac, en, rst, p, e3)
    return p, e3


def mash11(frac, n=None):
    """The MASH 1-1 with the same first-order dither: (y, e2), y in [-1, +2]."""
    if n is None:
        n = np.size(frac)
    frac = _array(frac, n)
    p = np.empty(n, np.int64)
    e2 = np.empty(n, np.int64)
    _mash11(frac, p, e2)
    return p, e2


def final_residue(frac, n=None, stages=3):
    """The final accumulator's residue sequence, e3 (MASH 1-1-1) or e2 (stages=2, MASH 1-1)."""
    if stages == 3:
        n = np.size(frac) if n is None else n
        return mash111(0, frac, True, False, n)[1]
    if stages == 2:
        return mash11(frac, n)[1]
    raise ValueError("stages is 2 or 3")


@njit
def _lfsr_seq(n, seed):
    out = np.empty(n, np.int64)
    s = seed
    for i in range(n):
        out[i] = (s >> 22) & 1
        s = _lfsr_next(s)
    return out


def dither(n, seed=SEED):
    """The dither bits d[0..n-1] from a restart."""
    return _lfsr_seq(n, seed)


@njit
def lfsr_period(seed=SEED, limit=1 << 24):
    """Edges until the LFSR state returns to seed (0 if not within limit)."""
    s = _lfsr_next(seed)
    for k in range(1, limit + 1):
        if s == seed:
            return k
        s = _lfsr_next(s)
    return 0


def split_word(N, fractional=True):
    """(nint, F) of a divide ratio N; in fractional mode F = 0 is applied as F = 1."""
    N = np.asarray(N, dtype=np.float64)
    nint = np.floor(N).astype(np.int64)
    f = np.rint((N - nint) * M).astype(np.int64)
    carry = f >= M
    nint = nint + carry
    f = np.where(carry, f - M, f)
    if fractional:
        f = np.maximum(f, 1)
    return nint, f


def word_value(nint, frac, en=True):
    """N = nint + F / 2^20 (F not used in integer mode)."""
    return np.asarray(nint, np.float64) + np.where(en, np.asarray(frac, np.float64) / M, 0.0)
