"""Measurements for the jestx power amplifier benches."""

F0_HZ = 2.44e9
PERIODS = 32
LOAD_OHM = 50.0


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""
