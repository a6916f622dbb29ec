"""A channel held in its band while the die's temperature moves: the VCTRL the loop must find."""
import math

# the bias block's taps as fractions of vdd
VL, VM, VH = 0.25, 0.5, 0.75
CAL_TEMPS = (-40.0, 125.0)


def held_channel(freqs, slope_mhz_per_v, cal_temps=CAL_TEMPS):
    """VCTRL of a channel locked at VM at each calibration temperature, at every temperature.

    freqs is the vco bench's drift grid, {(temp C, supply V): MHz} of one band at VCTRL = VM of
    each supply. A channel locked at VM at temperature tc keeps its frequency f(tc), so at
    temperature t the loop moves VCTRL from VM by (f(tc) - f(t)) / slope, with the band's
    tuning slope at VM (MHz/V). Returns one row a point, (tc, t, supply, vctrl, above VL, below
    VH), volts throughout; a negative distance means the channel has left the window.
    """
    if not (math.isfinite(slope_mhz_per_v) and slope_mhz_per_v > 0):
        raise ValueError(f"held channel: a tuning slope of {slope_mhz_per_v!r} MHz/V")
    for key, f in freqs.items():
        if not (math.isfinite(f) and f > 0):
            raise ValueError(f"held channel: no frequency at {key}")
    temps = sorted({t for t, _ in freqs})
    supplies = sorted({s for _, s in freqs})
    rows = []
    for tc in cal_temps:
        for s in supplies:
            if (tc, s) not in freqs:
                raise ValueError(f"held channel: no frequency at {tc:g} C, {s:g} V")
            for t in temps:
                if (t, s) not in freqs:
                    raise ValueError(f"held channel: no frequency at {t:g} C, {s:g} V")
                vctrl = VM * s + (freqs[(tc, s)] - freqs[(t, s)]) / slope_mhz_per_v
                rows.append((tc, t, s, vctrl, vctrl - VL * s, VH * s - vctrl))
    return rows


def held_summary(rows, supply):
    """The lowest and highest VCTRL at one supply, and the least distance to VL and to VH over
    every supply: (vctrl_min, vctrl_max, margin_vl, margin_vh), volts."""
    at = [r[3] for r in rows if r[2] == supply]
    if not at:
        raise ValueError(f"held channel: no point at {supply:g} V")
    return min(at), max(at), min(r[4] for r in rows), min(r[5] for r in rows)
