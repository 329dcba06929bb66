"""Output at both levels from the two-packet bench, pa_levels."""

import sys

import numpy as np

from . import MeasureError, raw
from .cli import parser, run
from .envelope import packets
from .wakeup import packet_figures

VECTORS = ("vout", "ven")
LEVELS = ("high", "low")
NAMES = {"pout_dbm": "pout_%s_dbm", "wakeup_ns": "wakeup_%s_ns", "shutdown_ns": "shutdown_%s_ns"}


def measure_vectors(vectors, f0, periods):
    t = vectors["time"]
    pairs = packets(t, vectors["ven"])
    if len(pairs) != len(LEVELS):
        raise MeasureError("en shows %d packets, %d expected" % (len(pairs), len(LEVELS)))

    # each packet is measured on the record up to the next one's rise
    figures = {}
    starts = [rise for rise, _ in pairs[1:]] + [np.inf]
    for level, (rise, fall), end in zip(LEVELS, pairs, starts):
        keep = t < end
        packet = packet_figures(t[keep], vectors["vout"][keep], rise, fall, f0, periods)
        for name, value in packet.items():
            figures[NAMES[name] % level] = value

    figures["level_step_db"] = figures["pout_high_dbm"] - figures["pout_low_dbm"]
    return figures


def measure(path, f0, periods):
    vectors = raw.load(path, VECTORS)
    return measure_vectors(vectors, f0, periods)


def main(argv=None):
    prog = "jestx.levels"
    arguments = parser(prog, "pa_levels.raw",
                       "Output power and wake-up at each level of the two-packet bench."
                       ).parse_args(argv)
    return run(prog, arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
