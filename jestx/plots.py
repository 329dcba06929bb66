import argparse
import json
import os
import re
import sys

import numpy as np

from . import F0_HZ, LOAD_OHM, PERIODS, MeasureError, raw, steady, wakeup
from .envelope import enable_edges, period_grid, period_power
from .spectrum import fourier, watts_to_dbm

GENERATOR = "jestx/plots.py"
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100
SHOWN_PERIODS = 3
HIGHEST_HARMONIC = 5
ENABLES = ("ven", "bias_en", "gate_en", "drive_en")
STEADY_WAVES = ("vout", "xdut.drain", "xdut.gate")
RECORD_KEYS = ("pout_dbm", "pae_pct", "h2_dbc", "h3_dbc", "pout_low_dbm", "pae_low_pct")
LEVELS = ((1, "high", ""), (0, "low", "_low"))  # level, name, suffix of the record keys
BENCH_VECTORS = {
    "pa_steady": steady.VECTORS + STEADY_WAVES[1:],
    "pa_wakeup": wakeup.VECTORS + ENABLES[1:],
}
FIGURE_LINE = re.compile(r"^\w+ = \S+$", re.MULTILINE)
RUN_LINE = re.compile(r"^\*\s*run at (\S+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C")
LEVEL_LINE = re.compile(r"^\.param\s+level\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)


# ARITHMETIC

def output_spectrum(t, vout, f0, periods, highest=HIGHEST_HARMONIC, load=LOAD_OHM):
    """Frequencies and powers in dBm of every bin up to the highest harmonic.

    The bins are f0 / periods apart over the last whole periods of the
    record, so harmonic n sits at bin n * periods. Bin 0 is left out.
    """
    start, stop = steady.measured_window(t, f0, periods)
    bins = np.arange(1, highest * periods + 1)
    amplitude = np.abs(fourier(t, vout, start, stop, bins))
    with np.errstate(divide="ignore"):
        power_dbm = watts_to_dbm(amplitude**2 / (2 * load))
    return bins * f0 / periods, power_dbm


def envelope_dbm(t, vout, ven, f0):
    """Window centres and fundamental power in dBm, one window per RF period.

    The windows are laid on the falling edge of en, as in the wake-up
    figures, so the plotted envelope is the one that they are taken from.
    """
    _, fall = enable_edges(t, ven)
    edges, _ = period_grid(t, fall, 1 / f0)
    power = period_power(t, vout, edges, f0)
    with np.errstate(divide="ignore"):
        return (edges[:-1] + edges[1:]) / 2, watts_to_dbm(power)


def run_condition(folder):
    """Corner, supply and temperature that signoff wrote at the top of run.sp."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror or error))
    match = RUN_LINE.match(first)
    if match is None:
        raise MeasureError("%s does not begin with a '* run at' line" % path)
    return match.group(1), float(match.group(2)), float(match.group(3))


def run_level(folder):
    """The power level of a run: the first level that run.sp sets, which ngspice keeps."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            found = LEVEL_LINE.search(handle.read())
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror or error))
    if found is None:
        raise MeasureError("%s sets no level" % path)
    return int(round(float(found.group(1))))


def check_run(folder, bench):
    """Fail unless a run finished cleanly and left every vector that the plots read.

    signoff sim also ends with an error status when a row misses at one of the
    datasheet's conditions, so the runs are judged here on their own logs.
    """
    run_condition(folder)
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        try:
            with open(path, errors="replace") as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError("cannot read %s: %s" % (path, error.strerror or error))
        found = re.search(r"^.*error.*$", text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise MeasureError("%s reports: %s" % (path, found.group(0).strip()))
        if name == "post.log" and not FIGURE_LINE.search(text):
            raise MeasureError("%s holds no figures" % path)
    raw.load(os.path.join(folder, bench + ".raw"), BENCH_VECTORS[bench])


def steady_point(folder, f0=F0_HZ, periods=PERIODS):
    corner, vdd, temp = run_condition(folder)
    figures = steady.measure(os.path.join(folder, "pa_steady.raw"), f0, periods)
    return {"folder": folder, "corner": corner, "vdd_v": vdd, "temp_c": temp,
            "level": run_level(folder),
            "pout_dbm": figures["pout_dbm"], "pae_pct": figures["pae_pct"]}


def load_records(path):
    """The model's sweeps against supply and temperature, checked for shape."""
    try:
        with open(path) as handle:
            records = json.load(handle)
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror or error))
    except ValueError as error:
        raise MeasureError("%s is not JSON: %s" % (path, error))
    if not isinstance(records, dict) or "corner" not in records:
        raise MeasureError("%s names no corner" % path)

    for sweep, axis, fixed in (("supply", "vdd_v", "temp_c"), ("temperature", "temp_c", "vdd_v")):
        table = records.get(sweep)
        if not isinstance(table, dict):
            raise MeasureError("%s has no '%s' sweep" % (path, sweep))
        for key in (axis, fixed) + RECORD_KEYS:
            if key not in table:
                raise MeasureError("%s: '%s' sweep has no '%s'" % (path, sweep, key))
        length = len(table[axis])
        if length < 2:
            raise MeasureError("%s: '%s' sweep has %d points" % (path, sweep, length))
        for key in RECORD_KEYS:
            values = np.asarray(table[key], dtype=float)
            if len(values) != length:
                raise MeasureError("%s: '%s' sweep has %d values of %s for %d of %s"
                                   % (path, sweep, len(values), key, length, axis))
            if not np.isfinite(values).all():
                raise MeasureError("%s: '%s' sweep has a non-finite %s" % (path, sweep, key))
    return records


# FIGURES

def _figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI),
                                   dpi=DPI, **options)
    return figure, axes


def _save(figure, path, title, caption, sources):
    import matplotlib.pyplot as pyplot

    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, "%s. Made by %s (make datasheet)." % (caption, GENERATOR),
                fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    metadata = {"Title": title, "Description": caption, "Software": GENERATOR,
                "Source": " ".join(os.path.normpath(source) for source in sources)}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    pyplot.close(figure)


def _caption(folder, bench):
    corner, vdd, temp = run_condition(folder)
    return "Extracted core at %s, %g V, %g C, %s bench" % (corner, vdd, temp, bench)


def plot_waveforms(folder, path, f0=F0_HZ, periods=SHOWN_PERIODS):
    vectors = raw.load(os.path.join(folder, "pa_steady.raw"), STEADY_WAVES)
    t = vectors["time"]
    start, stop = steady.measured_window(t, f0, periods)
    shown = (t >= start) & (t <= stop)
    time_ns = (t[shown] - start) * 1e9

    figure, axes = _figure()
    for name, label in zip(STEADY_WAVES, ("output (rf_out)", "drain", "switch gate")):
        axes.plot(time_ns, vectors[name][shown], label=label, linewidth=1.2)
    axes.set_xlim(0, (stop - start) * 1e9)
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.15 * (high - low))
    axes.set_xlabel("time in the last %d RF periods (ns)" % periods)
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", ncol=3, fontsize=8)
    _save(figure, path, "Steady-state waveforms at 2.44 GHz", _caption(folder, "pa_steady"),
          [folder])


def plot_spectrum(folder, path, f0=F0_HZ, periods=PERIODS):
    vectors = raw.load(os.path.join(folder, "pa_steady.raw"), ("vout",))
    frequency, power = output_spectrum(vectors["time"], vectors["vout"], f0, periods)
    harmonic = np.arange(1, HIGHEST_HARMONIC + 1) * periods - 1
    floor = np.floor(power[harmonic].min() / 10) * 10 - 20

    figure, axes = _figure()
    axes.plot(frequency / 1e9, np.maximum(power, floor), color="0.6", linewidth=0.8,
              label="bins %.1f MHz apart" % (f0 / periods / 1e6))
    axes.vlines(frequency[harmonic] / 1e9, floor, power[harmonic], color="C0", linewidth=2)
    axes.plot(frequency[harmonic] / 1e9, power[harmonic], "o", color="C0", label="harmonics")
    for order, index in enumerate(harmonic, start=1):
        label = ("%.1f dBm" % power[index] if order == 1
                 else "%.1f dBc" % (power[index] - power[harmonic[0]]))
        axes.annotate(label, (frequency[index] / 1e9, power[index]), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=8)
    axes.set_ylim(floor, power[harmonic[0]] + 12)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output power into 50 ohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    _save(figure, path, "Output spectrum over the last %d periods" % periods,
          _caption(folder, "pa_steady"), [folder])


def plot_wakeup(folder, path, f0=F0_HZ):
    vectors = raw.load(os.path.join(folder, "pa_wakeup.raw"), ("vout",) + ENABLES)
    t = vectors["time"]
    centre, power = envelope_dbm(t, vectors["vout"], vectors["ven"], f0)
    top = np.nanmax(power)

    figure, (upper, lower) = _figure(2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    upper.plot(centre * 1e9, np.maximum(power, top - 50), linewidth=1.2)
    upper.set_ylim(top - 50, top + 8)
    upper.set_ylabel("output (dBm)")
    upper.grid(alpha=0.3)

    figures = wakeup.measure_vectors(vectors, f0, PERIODS)
    rise = figures["t_en_rise_ns"]
    fall = figures["t_en_fall_ns"]
    settled = rise + figures["wakeup_ns"]
    quiet = fall + figures["shutdown_ns"]
    for start, stop in ((rise, settled), (fall, quiet)):
        upper.axvspan(start, stop, color="0.85")
    upper.text(rise + 5, top + 2, "wake-up %.0f ns" % figures["wakeup_ns"], fontsize=8)
    upper.text(fall + 5, top + 2, "shut-down %.0f ns" % figures["shutdown_ns"], fontsize=8)
    upper.text(settled + 5, top - 8, "%.1f dBm" % figures["pout_dbm"], fontsize=8)

    swing = vectors["ven"].max()
    for index, name in enumerate(ENABLES):
        offset = 1.5 * (len(ENABLES) - 1 - index)
        lower.plot(t * 1e9, offset + vectors[name] / swing, linewidth=1.2)
    lower.set_yticks([1.5 * (len(ENABLES) - 1 - index) + 0.5 for index in range(len(ENABLES))])
    lower.set_yticklabels(["en", "bias_en", "gate_en", "drive_en"], fontsize=8)
    lower.set_xlim(t[0] * 1e9, t[-1] * 1e9)
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3, axis="x")
    _save(figure, path, "Wake-up and shut-down: output envelope per RF period and enables",
          _caption(folder, "pa_wakeup"), [folder])


def sweep_points(points, table, fixed, level=1):
    """Transistor points at one level, taken at the sweep's fixed supply or temperature,
    one per condition."""
    chosen = {}
    for point in points:
        if point.get("level", 1) == level and np.isclose(point[fixed], table[fixed]):
            chosen.setdefault((point["vdd_v"], point["temp_c"]), point)
    return list(chosen.values())


def plot_sweeps(records_path, folders, path):
    records = load_records(records_path)
    points = [steady_point(folder) for folder in folders]
    for point in points:
        if point["corner"] != records["corner"]:
            raise MeasureError("%s ran at %s, the model at %s"
                               % (point["folder"], point["corner"], records["corner"]))

    figure, axes = _figure(2, 2, sharex="col")
    columns = (
        (records["supply"], "vdd_v", "supply (V)", "temp_c", "at %g C"),
        (records["temperature"], "temp_c", "temperature (C)", "vdd_v", "at %g V"),
    )
    rows = (("pout", "dbm", "Pout (dBm)"), ("pae", "pct", "PAE (%)"))
    for column, (table, axis, label, fixed, fixed_format) in enumerate(columns):
        for level, level_name, suffix in LEVELS:
            chosen = sweep_points(points, table, fixed, level)
            if not chosen:
                raise MeasureError("no transistor point at %s = %g at the %s level"
                                   % (fixed, table[fixed], level_name))
            chosen.sort(key=lambda point: point[axis])
            for row, (name, unit, axis_label) in enumerate(rows):
                panel = axes[row][column]
                colour = "C%d" % (2 * row + (1 - level))
                panel.plot(table[axis], table["%s%s_%s" % (name, suffix, unit)], color=colour,
                           label="model, %s" % level_name)
                panel.plot([point[axis] for point in chosen],
                           [point["%s_%s" % (name, unit)] for point in chosen], "o", color=colour,
                           markerfacecolor="white", label="extracted, %s" % level_name)
        for row, (name, unit, axis_label) in enumerate(rows):
            panel = axes[row][column]
            panel.grid(alpha=0.3)
            if column == 0:
                panel.set_ylabel(axis_label)
            if row == 0:
                panel.set_title(fixed_format % table[fixed], fontsize=9)
            else:
                panel.set_xlabel(label)
            panel.legend(fontsize=6, loc="best", ncol=2)

    caption = ("Lines: model at %s. Points: extracted core at %s, pa_steady bench"
               % (records["corner"], records["corner"]))
    _save(figure, path, "Output power and PAE against supply and temperature, both levels", caption,
          [records_path] + list(folders))
    return points


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="jestx.plots",
                                     description="Datasheet plots from bench runs and the model.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, folder_help in (("waveforms", "pa_steady run folder"),
                              ("spectrum", "pa_steady run folder"),
                              ("wakeup", "pa_wakeup run folder")):
        command = commands.add_parser(name)
        command.add_argument("folder", help=folder_help)
        command.add_argument("png")
    command = commands.add_parser("check")
    command.add_argument("bench", choices=sorted(BENCH_VECTORS))
    command.add_argument("folders", nargs="+", help="run folders of that bench")
    command = commands.add_parser("sweeps")
    command.add_argument("records", help="the model's records.json")
    command.add_argument("png")
    command.add_argument("folders", nargs="+", help="pa_steady run folders of the points")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check":
            for folder in arguments.folders:
                check_run(folder, arguments.bench)
        elif arguments.command == "waveforms":
            plot_waveforms(arguments.folder, arguments.png)
        elif arguments.command == "spectrum":
            plot_spectrum(arguments.folder, arguments.png)
        elif arguments.command == "wakeup":
            plot_wakeup(arguments.folder, arguments.png)
        else:
            points = plot_sweeps(arguments.records, arguments.folders, arguments.png)
            for point in points:
                print("%s %g V %g C level %d: pout_dbm = %.4g, pae_pct = %.4g (%s)"
                      % (point["corner"], point["vdd_v"], point["temp_c"], point["level"],
                         point["pout_dbm"], point["pae_pct"], point["folder"]))
    except MeasureError as error:
        sys.stderr.write("jestx.plots: error: %s\n" % " ".join(str(error).split()))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
