"""Measurements for the jestx power amplifier benches."""

import math

F0_HZ = 2.44e9
PERIODS = 32
LOAD_OHM = 50.0


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


def figure_lines(figures):
    """The "name = value" lines that signoff reads. A figure that isn't finite is refused."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError("%s came out as %r" % (name, value))
    return ["%s = %.6g" % (name, value) for name, value in figures.items()]
