"""Wake-up and shut-down figures of the pa_wakeup bench."""

import sys

from . import MeasureError, raw
from .cli import parser, run
from .envelope import enable_edges, first_below, period_grid, period_power, settling_end
from .spectrum import watts_to_dbm

VECTORS = ("vout", "ven")
SETTLE_DB = 1.0
SHUTDOWN_DB = 30.0


def packet_figures(t, vout, rise, fall, f0, periods):
    """Final power, wake-up and shut-down of one packet, from en's edges.

    The record given must end before the next packet starts.
    """
    # envelope, one window per period, with a window boundary at the falling edge
    period = 1 / f0
    edges, count_before = period_grid(t, fall, period)
    if count_before < periods:
        raise MeasureError("only %d whole periods lie before en falls at %.6g ns, %d needed"
                           % (count_before, fall * 1e9, periods))
    power = period_power(t, vout, edges, f0)

    # final power
    final = power[count_before - periods:count_before].mean()
    if final <= 0:
        raise MeasureError("vout has no component at %.6g GHz before en falls" % (f0 / 1e9))

    # wake-up
    settled = settling_end(power[:count_before], edges[:count_before + 1], final, SETTLE_DB)
    if settled is None:
        raise MeasureError("envelope is not within %g dB of its final power when en falls"
                           % SETTLE_DB)
    if settled <= rise:
        raise MeasureError("envelope is within %g dB of its final power before en rises "
                           "at %.6g ns" % (SETTLE_DB, rise * 1e9))

    # shut-down
    quiet = first_below(power[count_before:], edges[count_before:],
                        final * 10 ** (-SHUTDOWN_DB / 10))
    if quiet is None:
        raise MeasureError("envelope does not fall %g dB below its final power before "
                           "%.6g ns" % (SHUTDOWN_DB, t[-1] * 1e9))

    return {
        "pout_dbm": watts_to_dbm(final),
        "wakeup_ns": (settled - rise) * 1e9,
        "shutdown_ns": (quiet - fall) * 1e9,
    }


def measure_vectors(vectors, f0, periods):
    t = vectors["time"]
    rise, fall = enable_edges(t, vectors["ven"])
    figures = packet_figures(t, vectors["vout"], rise, fall, f0, periods)
    figures["t_en_rise_ns"] = rise * 1e9
    figures["t_en_fall_ns"] = fall * 1e9
    return figures


def measure(path, f0, periods):
    vectors = raw.load(path, VECTORS)
    return measure_vectors(vectors, f0, periods)


def main(argv=None):
    prog = "jestx.wakeup"
    arguments = parser(prog, "pa_wakeup.raw",
                       "Output power, wake-up and shut-down times of the wake-up bench."
                       ).parse_args(argv)
    return run(prog, arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
