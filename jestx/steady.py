"""Steady-state figures of the pa_steady bench."""

import sys

import numpy as np

from . import LOAD_OHM, MeasureError, raw
from .cli import parser, run
from .spectrum import fourier, watts_to_dbm, window_mean_products

VECTORS = ("vout", "vin", "iin", "vsup", "idrv", "istage", "ibias")
HIGHEST_HARMONIC = 5


def measured_window(t, f0, periods):
    """The last whole periods of the record."""
    stop = t[-1]
    start = stop - periods / f0
    if start < t[0] - 1e-9 / f0:
        raise MeasureError("record holds %.2f periods of %.6g GHz, %d needed"
                           % ((t[-1] - t[0]) * f0, f0 / 1e9, periods))
    return start, stop


def measure_vectors(vectors, f0, periods):
    t = vectors["time"]
    start, stop = measured_window(t, f0, periods)
    edges = [start, stop]

    # output spectrum
    bins = np.arange(HIGHEST_HARMONIC * periods + 1)
    amplitude = np.abs(fourier(t, vectors["vout"], start, stop, bins))
    fundamental = amplitude[periods]
    if fundamental == 0:
        raise MeasureError("vout has no component at %.6g GHz" % (f0 / 1e9))
    relative = amplitude / fundamental
    spurs = relative[(bins % periods != 0)]
    pout = fundamental**2 / (2 * LOAD_OHM)

    # input and supply power
    def mean_power(v, i):
        return window_mean_products(t, vectors[v], vectors[i], edges)[0]

    pin = mean_power("vin", "iin")
    branches = {name: mean_power("vsup", name) for name in ("idrv", "istage", "ibias")}
    pdc = sum(branches.values())
    if pin <= 0:
        raise MeasureError("input power is %.4g mW, not positive (check the sign of iin)"
                           % (pin * 1e3))
    if pdc <= 0:
        raise MeasureError("supply power is %.4g mW, not positive (check the signs of "
                           "idrv, istage and ibias)" % (pdc * 1e3))
    if branches["istage"] <= 0:
        raise MeasureError("switch stage power is %.4g mW, not positive"
                           % (branches["istage"] * 1e3))

    with np.errstate(divide="ignore"):
        harmonic_dbc = 20 * np.log10(relative[[2 * periods, 3 * periods]])
        spur_dbc = 20 * np.log10(spurs.max())

    figures = {
        "pout_dbm": watts_to_dbm(pout),
        "pin_dbm": watts_to_dbm(pin),
        "pdc_mw": pdc * 1e3,
        "pdrv_mw": branches["idrv"] * 1e3,
        "pstage_mw": branches["istage"] * 1e3,
        "pbias_mw": branches["ibias"] * 1e3,
        "pae_pct": 100 * (pout - pin) / pdc,
        "drain_eff_pct": 100 * pout / branches["istage"],
        "h2_dbc": harmonic_dbc[0],
        "h3_dbc": harmonic_dbc[1],
        "spur_dbc": spur_dbc,
    }
    return figures


def measure(path, f0, periods):
    vectors = raw.load(path, VECTORS)
    return measure_vectors(vectors, f0, periods)


def main(argv=None):
    prog = "jestx.steady"
    arguments = parser(prog, "pa_steady.raw",
                       "Output power, efficiency and spectrum of the steady-state bench."
                       ).parse_args(argv)
    return run(prog, arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
