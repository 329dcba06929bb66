"""Fourier sums and means of sampled waveforms.

The samples are joined by straight lines and every integral is taken exactly
on that piecewise-linear waveform, so an uneven time step needs no resampling.
"""

import numpy as np

from . import MeasureError

_SERIES_LIMIT = 0.25
_SERIES_TERMS = 14


def _segment_weights(theta):
    """Weights of the start and end values of a straight segment.

    For x(u) = x0 (1 - u) + x1 u, the integral of x(u) exp(-j theta u) over
    u from 0 to 1 is x0 w0 + x1 w1. Below a quarter radian the closed form
    cancels badly, so a power series is used there instead.
    """
    theta = np.asarray(theta, dtype=float)
    exponent = -1j * theta
    whole = np.empty(theta.shape, dtype=complex)
    end = np.empty(theta.shape, dtype=complex)

    large = np.abs(theta) >= _SERIES_LIMIT
    a = exponent[large]
    growth = np.exp(a)
    whole[large] = (growth - 1) / a
    end[large] = (growth * (a - 1) + 1) / a**2

    a = exponent[~large]
    term = np.ones_like(a)
    whole_sum = np.zeros_like(a)
    end_sum = np.zeros_like(a)
    for m in range(_SERIES_TERMS):
        whole_sum += term / (m + 1)
        end_sum += term / (m + 2)
        term = term * a / (m + 1)
    whole[~large] = whole_sum
    end[~large] = end_sum

    return whole - end, end


def _grid(t, edges, *waveforms):
    """Sample times inside the span of edges, with the edges added."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or not (np.diff(edges) > 0).all():
        raise MeasureError("window edges must increase")
    slack = 1e-9 * (edges[-1] - edges[0])
    if edges[0] < t[0] - slack or edges[-1] > t[-1] + slack:
        raise MeasureError("window %.6g s to %.6g s lies outside the record (%.6g s to %.6g s)"
                           % (edges[0], edges[-1], t[0], t[-1]))
    inside = t[(t > edges[0]) & (t < edges[-1])]
    grid = np.union1d(inside, edges)
    marks = np.searchsorted(grid, edges)
    return grid, marks, [np.interp(grid, t, x) for x in waveforms]


def _pieces(grid, values, omega, reference):
    step = np.diff(grid)
    first, second = _segment_weights(omega * step)
    phase = np.exp(-1j * omega * (grid[:-1] - reference))
    return step * phase * (values[:-1] * first + values[1:] * second)


def window_integrals(t, x, edges, omega=0.0):
    """Integral of x(t) exp(-j omega (t - edges[0])) over each pair of edges."""
    grid, marks, (values,) = _grid(t, edges, x)
    pieces = _pieces(grid, values, omega, edges[0])
    return np.add.reduceat(pieces, marks[:-1])


def window_means(t, x, edges):
    """Mean of x over each window between consecutive edges."""
    widths = np.diff(np.asarray(edges, dtype=float))
    return window_integrals(t, x, edges).real / widths


def window_mean_products(t, x, y, edges):
    """Mean of x y over each window, both taken piecewise linear."""
    grid, marks, (xs, ys) = _grid(t, edges, x, y)
    step = np.diff(grid)
    pieces = step * ((xs[:-1] * ys[:-1] + xs[1:] * ys[1:]) / 3
                     + (xs[:-1] * ys[1:] + xs[1:] * ys[:-1]) / 6)
    widths = np.diff(np.asarray(edges, dtype=float))
    return np.add.reduceat(pieces, marks[:-1]) / widths


def fourier(t, x, start, stop, bins):
    """Complex amplitude of x in each bin over [start, stop].

    Bin k lies at k / (stop - start). Bin 0 is the mean and every other bin
    is a peak amplitude, so a cosine of 1 V gives 1 at its own bin.
    """
    grid, _, (values,) = _grid(t, [start, stop], x)
    width = stop - start
    result = []
    for k in np.atleast_1d(bins):
        omega = 2 * np.pi * k / width
        total = _pieces(grid, values, omega, start).sum() / width
        result.append(total if k == 0 else 2 * total)
    return np.array(result)


def watts_to_dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def db(ratio):
    return 10 * np.log10(ratio)
