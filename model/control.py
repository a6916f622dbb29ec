"""The logic's calibration, band choice, pump trim and word ramp, bit for bit as the RTL computes them."""
import math

import numpy as np

FREF = 100e6
MODULUS = 15
CAL_CYCLES = 1024
RECOUNT_CYCLES = 8192
CAL_MAX = 4095                # the table's counts saturate here
RECOUNT_MAX = 65535
TOP_COUNT = 956               # a band whose VL count reaches this (1400 MHz) holds no channel
DIV_TOP_MHZ = 2430            # DIVTOP's reset: the divider bench's worst top (ff, 125 C, 1.14 V)
TOP_PER_COUNT = 483           # a VH count x 1.15 x 1.12, in 1/256 MHz (1.4648 MHz a count)
FRAC_BITS = 20
TRIM_NUMERATOR = 27892        # 1743.25 x 16: ICP = 1743.25 N / dc
TRIM_UNIT, TRIM_R1 = 1.02e-6, 11e3   # the settled charge per phase error a code, and R1, it assumes
CODE_MIN, CODE_MAX = 1, 63
RAMP_RATE = 4096              # the RAMP register's reset: word LSBs a CLK_DIV cycle
LEG_SHIFT, LEG_MULT = 11, 61  # a leg moves W by (W x 61) >> 11, 2.98 % of W
LEG_PAUSE = 7                 # CLK_DIV cycles the word rests between legs (the handshake)
ACK_DELAY = 3                 # reference cycles from a leg's end until seq sees its acknowledge
RETRIM_DELAY = 10             # reference cycles from the acknowledge to the new code
STEP_GAP = 32                 # reference cycles between one-code steps along a ramp


def count(f_vco, cycles=CAL_CYCLES, fref=FREF):
    """CLK_DIV cycles at modulus 15 within `cycles` reference cycles, saturating as the RTL's."""
    if not (np.isfinite(f_vco) and f_vco > 0):
        raise ValueError(f"no count of a frequency of {f_vco!r} Hz")
    top = CAL_MAX if cycles == CAL_CYCLES else RECOUNT_MAX
    return min(int(math.floor(f_vco * cycles / (MODULUS * fref))), top)


def calibrate(table, cycles=CAL_CYCLES):
    """{band: (f(VL), f(VM), f(VH)) in Hz} -> {band: (counts at VL, VM, VH)}."""
    out = {}
    for b, f in table.items():
        if len(f) != 3:
            raise ValueError(f"band {b}: three points (VL, VM, VH) are needed, got {len(f)}")
        out[b] = tuple(count(x, cycles) for x in f)
    return out


def word_bits(word):
    """N -> the 24-bit word W (nearest)."""
    if not 7.0 <= word <= 10.0:
        raise ValueError(f"word {word} is outside 7.0..10.0")
    return int(round(word * (1 << FRAC_BITS)))


def word_value(bits):
    return bits / (1 << FRAC_BITS)


def handed(bits):
    """The word as the modulator gets it in fractional mode: F = 0 goes out as F = 1."""
    nint, frac = divmod(int(bits), 1 << FRAC_BITS)
    return nint, max(frac, 1)


def target(word):
    """T = W >> 10: N x 1024, truncated."""
    return word_bits(word) >> 10


def holds(row, word):
    """1.03 f(VL) <= N x 100 MHz <= 0.97 f(VH) in the RTL's integers: 1545 cL <= 100 T <= 1455 cH."""
    t = target(word)
    return 1545 * row[0] <= 100 * t <= 1455 * row[2]


def segment(row, word):
    """1 for the upper half of the band (VM..VH), 0 for the lower."""
    return 1 if target(word) >= MODULUS * row[1] else 0


def refused(row, top_mhz=DIV_TOP_MHZ):
    """A band that ends calibration: its VL count reaches TOP_COUNT, or its 1.15 x 1.12 x f(VH)
    passes the divider's top (483 cH > 256 top)."""
    return row[0] >= TOP_COUNT or TOP_PER_COUNT * row[2] > 256 * top_mhz


def choose_band(counts, word, top_mhz=DIV_TOP_MHZ):
    """Bands from 0 up to the first that calibration refuses: the one that holds the word nearest
    its VM, |T - 15 cM|, the lower band on a tie."""
    best = None
    for b in sorted(counts):
        row = counts[b]
        if refused(row, top_mhz):
            break
        if holds(row, word):
            d = abs(target(word) - MODULUS * row[1])
            if best is None or d < best[0]:
                best = (d, b)
    if best is None:
        raise ValueError(f"no calibrated band holds N = {word:.6g} with 3 % guard")
    return best[1]


def in_band(row, word_old, word_new):
    """A change ramps in the band when both the word held and the new word hold in it."""
    return holds(row, word_old) and holds(row, word_new)


def recount(f_row, row, word):
    """The acquisition's recount of the word's segment: (segment, low-end count, high-end count)
    over 8192 cycles, from the band's f(VL), f(VM), f(VH) in Hz."""
    seg = segment(row, word)
    return seg, count(f_row[seg], RECOUNT_CYCLES), count(f_row[seg + 1], RECOUNT_CYCLES)


def count_difference(row, rec, word):
    """dc for a word in the band: the recount's when the word is in the recounted segment, else
    8 x the table's difference over the word's segment; 0 when not positive."""
    seg = segment(row, word)
    if rec is not None and seg == rec[0]:
        dc = rec[2] - rec[1]
    else:
        dc = 8 * (row[seg + 1] - row[seg])
    return dc if dc > 0 else 0


def trim_code(word, dc):
    """ICP = round(1743.25 N / dc) in the RTL's integers (W truncated to W[23:8]); 63 for dc = 0
    or a quotient of 64 or more, 1 for a quotient of 0."""
    if dc < 0 or dc != int(dc):
        raise ValueError(f"count difference {dc!r}")
    if dc == 0:
        return CODE_MAX
    numerator = TRIM_NUMERATOR * (word_bits(word) >> 8) + int(dc) * (1 << 15)
    q = numerator // (int(dc) << 16)
    return CODE_MAX if q >= 64 else max(q, CODE_MIN)


def ramp_legs(word_old, word_new):
    """The legs' end words (24-bit): from the word W held, the target or W +- ((W x 61) >> 11),
    whichever is nearer."""
    w, b = word_bits(word_old), word_bits(word_new)
    legs = []
    while w != b:
        reach = (w * LEG_MULT) >> LEG_SHIFT
        w = min(b, w + reach) if b > w else max(b, w - reach)
        legs.append(w)
    return legs


def ramp(word_old, word_new, rate=RAMP_RATE, pause=LEG_PAUSE):
    """The change as the logic hands it out, one entry per CLK_DIV cycle from the first step:
    (Nint, F, leg) with F never 0. Each leg steps the word by `rate` a cycle and stops on its
    end; the word then rests `pause` cycles for the handshake (not after the last leg)."""
    if rate <= 0:
        raise ValueError("the ramp's rate must be positive")
    out, w = [], word_bits(word_old)
    legs = ramp_legs(word_old, word_new)
    for leg, end in enumerate(legs):
        while w != end:
            w = min(end, w + rate) if end > w else max(end, w - rate)
            out.append(handed(w) + (leg,))
        if leg + 1 < len(legs):
            out += [handed(w) + (leg,)] * pause
    return out


def ramp_codes(steps, word_old, dc_for):
    """The pump code along a ramp: [(cycle from the ramp's first step, code)], the start's code
    first. Each leg's end word is trimmed and the code moves toward it ACK_DELAY + RETRIM_DELAY
    cycles after the leg's last step, one code at a time and at most one step in STEP_GAP cycles
    (an entry at each leg's end even when the code stays). dc_for(word) gives the count
    difference seq uses for a word."""
    code = trim_code(word_old, dc_for(word_old))
    out = [(0, code)]
    goals = []
    for k, (nint, frac, leg) in enumerate(steps):
        if k + 1 == len(steps) or steps[k + 1][2] != leg:
            w = word_value((nint << FRAC_BITS) + frac)
            goals.append((k + 1 + ACK_DELAY + RETRIM_DELAY, trim_code(w, dc_for(w))))
    free = 0
    for i, (at, goal) in enumerate(goals):
        until = goals[i + 1][0] if i + 1 < len(goals) else math.inf
        t = max(at, free)
        if code == goal or t > at:
            out.append((at, code))
        while code != goal and t < until:
            code += 1 if goal > code else -1
            out.append((t, code))
            free = t + STEP_GAP
            t = free
    return out