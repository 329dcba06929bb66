"""Write the datasheet's tables of figures and area from the reports of the last sign-off run.

python3 -m jestx.datasheet OUT.rst reads build/signoff/NAME/report.json for jestx,
pa_core, jestx_macro and crossing_cases (written by `signoff run` on each configuration), the rows of
those configurations and the sequencer's area from the flow, and writes
one reStructuredText file that doc/datasheet.rst includes. A row that the reports do
not hold, or whose text can't be read, stops the script.
"""

import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib


CONFIGS = ["signoff/jestx.toml", "signoff/pa_core.toml", "signoff/jestx_macro.toml",
           "signoff/crossing_cases.toml"]

# configurations of a drawn cell, whose reports give its area
DRAWN = ("pa_core", "jestx_macro")

# Where each bench's figure comes from: the circuit it simulates.
SOURCES = {
    "pa_steady": "extracted core",
    "pa_wakeup": "extracted core, sequencer co-simulated",
    "pa_levels": "extracted core, sequencer co-simulated, two packets",
    "pa_package": "extracted core, in its package",
    "pa_powerdown": "extracted macro",
    "macro_wake": "extracted macro",
    "core_block": "extracted core",
    "model": "model",
    "switch_block": "schematic",
    "driver_block": "schematic",
    "bias_block": "schematic",
    "clamps_block": "schematic",
    "network_block": "schematic",
    "seq_bench": "RTL",
    "seq_reset": "RTL",
    "seq_flow": "routed sequencer (flow reports)",
}

# "9.13079 dBm (at least 8) at ss_hot; 4 values from ..." as signoff writes a row's item.
ITEM = re.compile(r"^(?P<value>-?[0-9.eE+-]+) (?P<unit>\S*) ?\((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                  r"(?:; (?P<count>[0-9]+) values from (?P<low>-?[0-9.eE+-]+) to (?P<high>-?[0-9.eE+-]+))?$")


STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.*)$")


class DatasheetError(Exception):
    pass


def read_assignments(path):
    """The "name = value" lines of the flow's area file."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip():
                name, sep, value = line.partition("=")
                if not sep:
                    raise DatasheetError("can't read %r in %s" % (line.strip(), path))
                values[name.strip()] = value.strip()
    return values


def read_config(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order, and
    the names of its benches that simulate no corner."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows, cornerless = [], set()
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more_rows, more_cornerless = read_config(path)
        rows += more_rows
        cornerless |= more_cornerless
    rows += data.get("spec", [])
    cornerless |= {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}
    return rows, cornerless


def number(text):
    """A figure as the datasheet prints it, to four significant digits."""
    return "%.4g" % float(text)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = "%s to %s" % (row["min"], row["max"])
    elif "min" in row:
        text = "at least %s" % row["min"]
    else:
        text = "at most %s" % row["max"]
    return ("%s %s" % (text, unit)).strip()


def report(config):
    name = os.path.splitext(os.path.basename(config))[0]
    path = os.path.join("build", "signoff", name, "report.json")
    if not os.path.exists(path):
        raise DatasheetError("%s is missing: run `signoff run %s` first" % (path, config))
    with open(path) as handle:
        return path, json.load(handle)


def figure_rows(config):
    path, data = report(config)
    items = {item["name"]: item for item in data["checks"]["spec"]["items"]}
    # A stretch row gates nothing and is printed as a note: "stretch row NAME, met ...: TEXT".
    for note in data["checks"]["spec"].get("notes", []):
        match = STRETCH.match(note)
        if match:
            status = "pass" if match["status"].startswith("met") else "fail"
            items[match["name"]] = {"name": match["name"], "status": status, "text": match["text"]}
    specs, cornerless = read_config(config)
    rows = []
    for row in specs:
        item = items.get(row["name"])
        if item is None:
            raise DatasheetError("%s holds no item for row %s" % (path, row["name"]))
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError("row %s reads bench %s, whose source is not known" % (row["name"], bench))
        if item["status"] == "pass":
            match = ITEM.match(item["text"])
            if not match:
                raise DatasheetError("can't read the item of row %s: %s" % (row["name"], item["text"]))
            unit = match["unit"]
            value = "%s %s" % (number(match["value"]), unit)
            # A row held on both sides shows the whole spread of its runs.
            where = "no corner" if bench in cornerless else match["where"].strip()
            if "min" in row and "max" in row and match["count"]:
                value = "%s to %s %s" % (number(match["low"]), number(match["high"]), unit)
                where = "%s, %s runs" % (re.sub(r" sample [0-9]+", "", where), match["count"])
            status = "met"
        else:
            value, where = "not met", "-"
            status = item["text"]
        about = row.get("about", row["name"])
        if row.get("stretch"):
            status += ", stretch goal"
        rows.append((about, limit_text(row), value.strip(), where, SOURCES[bench], status))
    return path, data["verdict"], rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="the reStructuredText file to write")
    parser.add_argument("--area", default="build/flow/pa_seq_area.txt",
                        help="the sequencer's area from `make seq-flow`")
    args = parser.parse_args(argv)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        lines = [".. Generated by `python3 -m jestx.datasheet` (make datasheet-figures) from the",
                 "   reports of `signoff run`; do not edit.", ""]
        runs = []
        table = []
        areas = {}
        for config in CONFIGS:
            path, verdict, rows = figure_rows(config)
            stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
            runs.append("``signoff run %s`` (report written %s UTC, verdict %s)"
                        % (config, stamp.strftime("%Y-%m-%d %H:%M"), verdict))
            table += rows
            cell = os.path.splitext(os.path.basename(config))[0]
            if cell in DRAWN:
                _, data = report(config)
                areas[cell] = data["figures"].get("%s.area_um2" % cell)
                if areas[cell] is None:
                    raise DatasheetError("the %s report holds no %s.area_um2" % (cell, cell))
        lines.append("Every figure below comes from " + " and ".join(runs)
                     + ", tabled at commit %s. A corner is the worst of the corners and mismatch samples that the row runs."
                     " A row held on both sides shows the spread of all its runs." % commit)
        lines.append("")
        lines += list_table(("Figure", "Limit", "Value", "Corner", "Source", "Status"), table,
                            (34, 12, 12, 14, 16, 12))
        area = read_assignments(args.area)
        lines += ["", "Area of the macro, the core and the sequencer:", ""]
        lines += list_table(("Block", "Area", "Source"), [
            ("jestx_macro, drawn", "%.0f um\\ :sup:`2`" % areas["jestx_macro"],
             "signoff run signoff/jestx_macro.toml"),
            ("pa_core, drawn", "%.0f um\\ :sup:`2`" % areas["pa_core"], "signoff run signoff/pa_core.toml"),
            ("pa_seq, die", "%s um\\ :sup:`2`" % area["die_area_um2"], "make seq-flow, 6_final.odb"),
            ("pa_seq, core rows", "%s um\\ :sup:`2`" % area["core_area_um2"], "make seq-flow"),
            ("pa_seq, cells", "%s um\\ :sup:`2`, %s cells, %s without fill and taps"
             % (area["cell_area_um2"], area["cells"], area["cells_without_fill_tap"]), "make seq-flow"),
        ], (20, 40, 40))
    except (DatasheetError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
