"""Sign-off figures of the sequencer's OpenROAD flow, read from the flow's own reports."""

import argparse
import math
import os
import re
import sys

from . import MeasureError, figure_lines

DESIGN_PATH = os.path.join("sky130hd", "pa_seq", "base")
ROUTE_LOG = os.path.join("logs", DESIGN_PATH, "5_2_route.log")
ROUTE_DRC = os.path.join("reports", DESIGN_PATH, "5_route_drc.rpt")
CORNER_REPORT = os.path.join("reports", DESIGN_PATH, "7_corners.rpt")
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
_ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
_SLACK = re.compile(r"^\s*(%s)\s+slack \((MET|VIOLATED)\)\s*$" % _NUMBER, re.M)


def read(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror))


def route_violations(log, drc):
    """The detailed router's last count of violations, which its marker report must agree with."""
    finished = list(_ROUTED.finditer(log))
    if not finished:
        raise MeasureError("the route log never reaches 'Complete detail routing'")
    counts = [match for match in _VIOLATIONS.finditer(log) if match.start() < finished[-1].start()]
    if not counts:
        raise MeasureError("the route log gives no 'Number of violations' before routing completes")
    count = int(counts[-1].group(1))
    markers = len(re.findall(r"^\s*violation type:", drc, re.M))
    if markers != count:
        raise MeasureError("the route log ends with %d violations, its DRC report lists %d"
                           % (count, markers))
    return count


def time_unit_ns(text):
    match = re.search(r"^\s*time\s+1(ps|ns)\s*$", text, re.M)
    if not match:
        raise MeasureError("the timing report states no time unit")
    return {"ps": 1e-3, "ns": 1.0}[match.group(1)]


def derate_pct(text):
    """The smallest early or late derate on cell and net delays, in percent."""
    margins = {}
    for line in re.findall(r"^set_timing_derate\b.*$", text, re.M):
        words = line.split()
        sides = [side for side in ("early", "late") if "-" + side in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in words]
        if "-cell_check" in words:
            continue
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or not values or not re.fullmatch(_NUMBER, values[0]):
            raise MeasureError("cannot read the derate line %r" % line)
        factor = float(values[0])
        margin = 1 - factor if sides[0] == "early" else factor - 1
        for kind in kinds or ("cell_delay", "net_delay"):
            key = (sides[0], kind)
            margins[key] = min(margins.get(key, math.inf), margin)
    missing = ["%s %s" % key for key in (("early", "cell_delay"), ("early", "net_delay"),
                                         ("late", "cell_delay"), ("late", "net_delay"))
               if key not in margins]
    if missing:
        raise MeasureError("the timing report holds no derate for %s" % ", ".join(missing))
    return round(100 * min(margins.values()), 6)


def path_slacks(text):
    """(path type, corner, slack) of every path in an OpenSTA report."""
    blocks = re.split(r"^Startpoint:", text, flags=re.M)[1:]
    paths = []
    for block in blocks:
        kind = re.search(r"^Path Type: (\w+)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = _SLACK.findall(block)
        if not (kind and corner and len(slacks) == 1):
            first = block.strip().split("\n")[0]
            raise MeasureError("the path from %s has no single path type, corner and slack" % first)
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise MeasureError("a slack of %s is marked %s" % (slacks[0][0], verdict))
        paths.append((kind.group(1), corner.group(1), value))
    return paths


def worst_slacks(text):
    """Worst setup slack at the slow corner and worst hold slack at the fast one, in ns."""
    unit = time_unit_ns(text)
    found = {"max": [], "min": []}
    for kind, corner, slack in path_slacks(text):
        wanted = {"max": SETUP_CORNER, "min": HOLD_CORNER}.get(kind)
        if wanted is None:
            raise MeasureError("unknown path type %s" % kind)
        if corner != wanted:
            raise MeasureError("a %s path is timed at the %s corner, not %s" % (kind, corner, wanted))
        found[kind].append(slack * unit)
    if not found["max"]:
        raise MeasureError("the timing report has no setup path at the %s corner" % SETUP_CORNER)
    if not found["min"]:
        raise MeasureError("the timing report has no hold path at the %s corner" % HOLD_CORNER)
    return min(found["max"]), min(found["min"])


def measure(folder):
    violations = route_violations(read(os.path.join(folder, ROUTE_LOG)),
                                  read(os.path.join(folder, ROUTE_DRC)))
    report = read(os.path.join(folder, CORNER_REPORT))
    setup, hold = worst_slacks(report)
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate_pct(report),
    }


# CDL PORT ORDER
def subcircuits(text):
    """Ports of every .subckt in a SPICE or CDL text, by name."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def port_problems(netlist, masters, kit):
    """Every kit cell of the netlist must have the kit's ports, in the kit's order."""
    problems = []
    used = {}
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = line.split()
        if words and words[0][0] in "xX":
            used.setdefault(words[-1], set()).add(len(words) - 2)
    for cell in sorted(used):
        if cell not in kit:
            problems.append("%s is not a cell of the kit" % cell)
        elif masters.get(cell) != kit[cell]:
            problems.append("%s has ports %s in the CDL and %s in the kit"
                            % (cell, " ".join(masters.get(cell, ["(none)"])), " ".join(kit[cell])))
        elif used[cell] != {len(kit[cell])}:
            problems.append("%s is connected with %s nodes, not %d"
                            % (cell, "/".join(map(str, sorted(used[cell]))), len(kit[cell])))
    if not used:
        problems.append("the netlist instantiates no cell")
    return problems


# COMMAND LINE
def main(argv=None):
    prog = "jestx.flowreport"
    parser = argparse.ArgumentParser(prog=prog, description=(
        "Figures of the sequencer's flow, or a check of its routed netlist's port order."))
    commands = parser.add_subparsers(dest="command", required=True)
    figures_command = commands.add_parser(
        "figures", help="print the routing violations, corner slacks and derate")
    figures_command.add_argument("folder", help="the flow's work folder (WORK_HOME)")
    ports_command = commands.add_parser(
        "ports", help="check every cell of a netlist against the kit's ports")
    ports_command.add_argument("netlist", help="CDL written by write_cdl")
    ports_command.add_argument("masters", help="the CDL of the cells that write_cdl followed")
    ports_command.add_argument("kit", help="the kit's SPICE of the same cells")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "ports":
            netlist, masters, kit = (read(path) for path in
                                     (arguments.netlist, arguments.masters, arguments.kit))
            problems = port_problems(netlist, subcircuits(masters), subcircuits(kit))
            if problems:
                raise MeasureError("; ".join(problems))
            return 0
        figures = measure(arguments.folder)
        lines = figure_lines(figures)
    except MeasureError as error:
        sys.stderr.write("%s: error: %s\n" % (prog, " ".join(str(error).split())))
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
