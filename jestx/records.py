"""Model records over supply and temperature, collected from the model bench's runs."""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from . import model
from .worst import worst

FIGURES = ("vdd_v", "temp_c", "pout_dbm", "pae_pct", "h2_dbc", "h3_dbc", "phase_deg",
           "am_pm_deg_per_v", "pdc_mw", "transistor_pout_dbm", "transistor_pae_pct",
           "pout_error_db", "pout_low_dbm", "pae_low_pct", "h2_low_dbc", "h3_low_dbc",
           "pdc_low_mw", "transistor_pout_low_dbm", "transistor_pae_low_pct", "pout_low_error_db")
COMPARED = {"pout_dbm": "pout", "pae_pct": "pae", "h2_dbc": "h2", "h3_dbc": "h3",
            "pout_error_db": "model_pout"}
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0


def read_points(folders):
    """Every run of the model bench under the folders, keyed by (vdd, temp)."""
    points = {}
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/model/*/command.log"))
        if not logs:
            raise model.ModelError("no model runs under %s" % folder)
        for log in logs:
            figures = model.read_figures(log.read_text(), FIGURES, str(log))
            points[(round(figures["vdd_v"], 3), round(figures["temp_c"], 1))] = figures
    return points


def limits(path):
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {figure: (rows[name].get("min"), rows[name].get("max"))
            for figure, name in COMPARED.items()}


def misses(point, bounds):
    found = []
    for figure, (low, high) in bounds.items():
        value = point[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            found.append(figure)
    return found


def sweep(points, axis, fixed_axis, fixed_value):
    """The points along one axis with the other held, in order."""
    chosen = sorted((key for key in points if math.isclose(key[fixed_axis], fixed_value)),
                    key=lambda key: key[axis])
    if len(chosen) < 2:
        raise model.ModelError("fewer than two points along %s" % ("supply", "temperature")[axis])
    return chosen


def summarise(points, bounds):
    supply = sweep(points, 0, 1, NOMINAL_TEMP)
    temperature = sweep(points, 1, 0, NOMINAL_VDD)
    every = {"%.2f V, %.0f C" % key: figures for key, figures in sorted(points.items())}

    def column(keys, name):
        return [points[key][name] for key in keys]

    names = ("pout_dbm", "pae_pct", "h2_dbc", "h3_dbc", "transistor_pout_dbm",
             "transistor_pae_pct", "pout_error_db", "am_pm_deg_per_v", "pout_low_dbm",
             "pae_low_pct", "transistor_pout_low_dbm", "transistor_pae_low_pct",
             "pout_low_error_db")
    worst_of = {
        "pout_dbm": worst({where: f["pout_dbm"] for where, f in every.items()}, "min"),
        "pae_pct": worst({where: f["pae_pct"] for where, f in every.items()}, "min"),
        "h2_dbc": worst({where: f["h2_dbc"] for where, f in every.items()}, "max"),
        "h3_dbc": worst({where: f["h3_dbc"] for where, f in every.items()}, "max"),
        "abs_pout_error_db": worst({where: abs(f["pout_error_db"]) for where, f in every.items()},
                                   "max"),
        "abs_am_pm_deg_per_v": worst({where: abs(f["am_pm_deg_per_v"])
                                      for where, f in every.items()}, "max"),
        "pout_low_dbm": worst({where: f["pout_low_dbm"] for where, f in every.items()}, "min"),
        "pae_low_pct": worst({where: f["pae_low_pct"] for where, f in every.items()}, "min"),
        "abs_pout_low_error_db": worst({where: abs(f["pout_low_error_db"])
                                        for where, f in every.items()}, "max"),
    }
    return {
        "corner": "tt",
        "supply": dict({"temp_c": NOMINAL_TEMP, "vdd_v": [key[0] for key in supply]},
                       **{name: column(supply, name) for name in names}),
        "temperature": dict({"vdd_v": NOMINAL_VDD, "temp_c": [key[1] for key in temperature]},
                            **{name: column(temperature, name) for name in names}),
        "am_pm_sweep_deg_per_v": model.am_pm_deg_per_v(
            [(key[0], points[key]["phase_deg"]) for key in supply]),
        "points": [dict(figures, misses=misses(figures, bounds)) for figures in every.values()],
        "worst": {name: {"where": pick[0], "value": pick[1]} for name, pick in worst_of.items()},
    }


def compared_cells(point, level=""):
    """Supply, temperature, and the model's and the extracted core's output power and PAE.

    level "_low" takes the figures of the low level.
    """
    return ["%.2f" % point["vdd_v"], "%.0f" % point["temp_c"],
            "%.2f" % point["pout%s_dbm" % level], "%.2f" % point["transistor_pout%s_dbm" % level],
            "%+.2f" % point["pout%s_error_db" % level], "%.1f" % point["pae%s_pct" % level],
            "%.1f" % point["transistor_pae%s_pct" % level]]


COMPARED_HEADINGS = ["Supply (V)", "Temperature (C)", "Pout model (dBm)", "Pout extracted (dBm)",
                     "Model less extracted (dB)", "PAE model (%)", "PAE extracted (%)"]


def table_head(headings):
    """The opening lines of a reStructuredText list-table with one heading row."""
    return [".. list-table::", "   :header-rows: 1", ""] + table_row(headings)


def table_row(cells):
    """One row of a reStructuredText list-table."""
    return ["   * - %s" % cells[0]] + ["     - %s" % cell for cell in cells[1:]]


def table(summary, command):
    lines = [
        "Model records",
        "=============",
        "",
        "This file is written by ``python3 -m jestx.records`` from the runs of ``%s``," % command,
        "which runs the model bench at tt over supply and temperature. At each point the bench",
        "simulates the block benches, solves the model and runs pa_steady on the extracted core.",
        "Model figures come from the model, extracted figures from pa_steady. A miss names each",
        "figure outside the specification's limit.",
        "",
    ] + table_head(COMPARED_HEADINGS + ["H2 model (dBc)", "H3 model (dBc)", "AM-PM (deg/V)",
                                        "Misses"])
    for point in summary["points"]:
        lines += table_row(compared_cells(point) + [
            "%.1f" % point["h2_dbc"], "%.1f" % point["h3_dbc"], "%.1f" % point["am_pm_deg_per_v"],
            ", ".join(point["misses"]) or "none"])
    worst_rows = summary["worst"]
    lines += [
        "",
        "Worst over these points:",
        "",
        "- lowest output power %.2f dBm at %s" % (worst_rows["pout_dbm"]["value"],
                                                   worst_rows["pout_dbm"]["where"]),
        "- lowest PAE %.1f%% at %s" % (worst_rows["pae_pct"]["value"], worst_rows["pae_pct"]["where"]),
        "- highest H2 %.1f dBc and H3 %.1f dBc, at %s and %s" % (
            worst_rows["h2_dbc"]["value"], worst_rows["h3_dbc"]["value"],
            worst_rows["h2_dbc"]["where"], worst_rows["h3_dbc"]["where"]),
        "- largest model error %.2f dB at %s" % (worst_rows["abs_pout_error_db"]["value"],
                                                  worst_rows["abs_pout_error_db"]["where"]),
        "- largest AM-PM %.1f deg/V at %s, from the core at 50 mV either side of the point" % (
            worst_rows["abs_am_pm_deg_per_v"]["value"], worst_rows["abs_am_pm_deg_per_v"]["where"]),
        "",
        "Across the supply sweep at %.0f C the output phase moves %.1f deg/V." % (
            NOMINAL_TEMP, summary["am_pm_sweep_deg_per_v"]),
        "",
        "Low level",
        "---------",
        "",
        "The same runs at the low level, with the main segment off. The bench simulates",
        "core_block, driver_block, switch_block and pa_steady again at level 0.",
        "",
    ] + table_head(COMPARED_HEADINGS + ["H2 model (dBc)", "H3 model (dBc)",
                                        "Supply power model (mW)"])
    for point in summary["points"]:
        lines += table_row(compared_cells(point, "_low") + [
            "%.1f" % point["h2_low_dbc"], "%.1f" % point["h3_low_dbc"],
            "%.1f" % point["pdc_low_mw"]])
    lines += [
        "",
        "Worst over these points at the low level:",
        "",
        "- lowest output power %.2f dBm at %s" % (worst_rows["pout_low_dbm"]["value"],
                                                   worst_rows["pout_low_dbm"]["where"]),
        "- lowest PAE %.1f%% at %s" % (worst_rows["pae_low_pct"]["value"],
                                        worst_rows["pae_low_pct"]["where"]),
        "- largest model error %.2f dB at %s" % (worst_rows["abs_pout_low_error_db"]["value"],
                                                  worst_rows["abs_pout_low_error_db"]["where"]),
        "",
    ]
    return "\n".join(lines)


def parser(prog, description, command):
    """The options of both tables: the limits, the files to write and the command to name."""
    arguments = argparse.ArgumentParser(prog=prog, description=description)
    arguments.add_argument("--limits", default="signoff/jestx.limits.toml")
    arguments.add_argument("--json", required=True)
    arguments.add_argument("--table", required=True)
    arguments.add_argument("--command", default=command)
    return arguments


def write(options, summary, text):
    Path(options.json).parent.mkdir(parents=True, exist_ok=True)
    Path(options.json).write_text(json.dumps(summary, indent=1) + "\n")
    Path(options.table).write_text(text)


def main(argv=None):
    arguments = parser("jestx.records", "Collect the model bench's runs into records.",
                       "make model-records")
    arguments.add_argument("folders", nargs="+", help="--out folders of signoff sim")
    options = arguments.parse_args(argv)
    try:
        summary = summarise(read_points(options.folders), limits(options.limits))
    except (model.ModelError, ValueError, KeyError, OSError) as error:
        sys.stderr.write("jestx.records: error: %s\n" % error)
        return 1
    write(options, summary, table(summary, options.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
