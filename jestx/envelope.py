"""Envelope of an RF waveform and the edges of a logic control."""

import numpy as np

from . import LOAD_OHM, MeasureError
from .spectrum import window_integrals


def crossings(t, x, level, rising):
    """Times at which x crosses level in one direction, interpolated."""
    below = x < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    x0, x1 = x[found], x[found + 1]
    return t[found] + (level - x0) / (x1 - x0) * (t[found + 1] - t[found])


def enable_edges(t, en):
    """First rising edge of en and the first falling edge after it.

    Both are taken at half the maximum of en. An enable that starts high is
    not taken as a rising edge, because the record must show the amplifier
    waking up.
    """
    top = en.max()
    if top <= 0:
        raise MeasureError("en never rises above 0 V")
    level = top / 2
    rises = crossings(t, en, level, rising=True)
    if len(rises) == 0:
        raise MeasureError("en has no rising edge through %.4g V" % level)
    rise = rises[0]
    falls = crossings(t, en, level, rising=False)
    falls = falls[falls > rise]
    if len(falls) == 0:
        raise MeasureError("en has no falling edge after it rises at %.6g ns" % (rise * 1e9))
    return rise, falls[0]


def packets(t, en):
    """Rising and falling edges of en, paired, at half its maximum.

    Every rise must be followed by a fall before the next rise, so a record
    that ends with en high is refused.
    """
    top = en.max()
    if top <= 0:
        raise MeasureError("en never rises above 0 V")
    rises = crossings(t, en, top / 2, rising=True)
    falls = crossings(t, en, top / 2, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasureError("en has no falling edge after it rises at %.6g ns" % (rise * 1e9))
        pairs.append((rise, later[0]))
    return pairs


def period_grid(t, anchor, period):
    """Window edges one period apart, covering the record, one of them at anchor."""
    slack = 1e-9
    before = int(np.floor((anchor - t[0]) / period + slack))
    after = int(np.floor((t[-1] - anchor) / period + slack))
    return anchor + period * np.arange(-before, after + 1), before


def period_power(t, v, edges, f0, load=LOAD_OHM):
    """Power of the fundamental of v in each window, in W."""
    widths = np.diff(edges)
    amplitude = 2 * np.abs(window_integrals(t, v, edges, 2 * np.pi * f0)) / widths
    return amplitude**2 / (2 * load)


def settling_end(power, edges, final, band_db):
    """End of the first window after which every window lies within band_db of final.

    Window i runs from edges[i] to edges[i + 1]. Returns None when the last
    window is itself outside the band, which means the envelope has not settled.
    """
    low = final * 10 ** (-band_db / 10)
    high = final * 10 ** (band_db / 10)
    outside = np.nonzero((power < low) | (power > high))[0]
    if len(outside) == 0:
        return edges[0]
    last = outside[-1]
    if last == len(power) - 1:
        return None
    return edges[last + 1]


def first_below(power, edges, level):
    """End of the first window whose power is at or below level, or None."""
    found = np.nonzero(power <= level)[0]
    return edges[found[0] + 1] if len(found) else None
