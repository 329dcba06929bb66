"""The model's command bench: block benches at this corner, the model, and the transistors.

signoff runs it from the project's root with SIGNOFF_HEADER (models, corner, temperature and
vdd) and SIGNOFF_NETLIST (the cells, pa_core extracted) set. Each block deck is simulated in
SIGNOFF_DIR with that header in place of its own models. The core is also simulated at
vdd -/+ SUPPLY_STEP for AM-PM. pa_steady runs on the extracted core for the comparison.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from . import F0_HZ, PERIODS, MeasureError, figure_lines, steady
from . import model

SUPPLY_STEP = 0.05
NOISE_OFFSET_HZ = 20e6
ROOT = Path(__file__).resolve().parent.parent

CORE_FIGURES = ("ron_stack_ohm", "cdrain_pf", "trise_ps", "tfall_ps", "pdrv_mw", "tdelay_ps",
                "cg_v")
DRIVER_FIGURES = ("duty_pct", "pin_uw")
BIAS_FIGURES = ("ibias_ua", "cg_at_1v7_v", "cg_at_1v8_v", "cg_at_1v9_v")
NOISE_FIGURES = ("vth_v", "input_noise_nv", "edge_slope_v_ns", "rpoly_ohm", "poly_noise_nv")


# DECKS UNDER SIGNOFF'S HEADER

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: %s unset" % ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number")
    return settings


def header_at(text, vdd):
    """signoff's header with its supply replaced."""
    line = re.compile(r"(?im)^\.param\s+vdd\s*=.*$")
    if len(line.findall(text)) != 1:
        raise MeasureError("the header sets vdd %d times, not once" % len(line.findall(text)))
    return line.sub(".param vdd=%.6g" % vdd, text)


def deck_text(path, header, netlist, level=None):
    """A bench deck under the header, with pa_core taken from the netlist, not spice/.

    A level given replaces the deck's own default level.
    """
    lines = Path(path).read_text().splitlines()
    if level is not None:
        default = [index for index, line in enumerate(lines)
                   if re.match(r"(?i)\s*\.param\s+level\s*=", line)]
        if len(default) != 1:
            raise MeasureError("%s sets its level %d times, not once" % (path, len(default)))
        lines[default[0]] = ".param level=%d" % level
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match:
            name = match[1].strip("'\"")
            if Path(name).name == "pa_core.spice":
                continue
            line = ".include %s" % (ROOT / name)
        body.append(line)
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % netlist] + body) + "\n"


def simulate(folder, name, text):
    """Run one deck in its own folder and return its log."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError("%s: ngspice exited with %d, see %s"
                           % (name, result.returncode, work / "run.log"))
    return work, log


# MODEL FROM THE BLOCKS

def stage_from(core, gate_table, duty_pct, vdd):
    """The stage at one supply. Every figure and table of the stack comes from core_block."""
    return model.Stage(vdd=vdd, ron=core["ron_stack_ohm"], c_stack=core["cdrain_pf"] * 1e-12,
                       t_rise=core["trise_ps"] * 1e-12, t_fall=core["tfall_ps"] * 1e-12,
                       duty=duty_pct / 100, gate_table=gate_table, stack=core["stack"])


def core_tables(folder):
    """The stack as two nodes, from the tables that core_block wrote."""
    texts = {}
    for name in ("core_cascode.txt", "core_switch.txt", "core_cdrain.txt", "core_cmid.txt"):
        path = Path(folder) / name
        if not path.exists():
            raise MeasureError("core_block wrote no %s in %s" % (name, folder))
        texts[name] = (path.read_text(), str(path))
    stack = model.Stack(cascode=model.read_grid(*texts["core_cascode.txt"]),
                        switch=model.read_grid(*texts["core_switch.txt"]),
                        drain=model.Capacitance(model.read_table(*texts["core_cdrain.txt"])),
                        mid=model.Capacitance(model.read_table(*texts["core_cmid.txt"])))
    return {"stack": stack}


def model_figures(blocks, vdd, temp):
    """Every figure of the model from the parsed block figures at this corner."""
    network = model.Network.from_figures(blocks["network"])
    p_bias = blocks["bias"]["ibias_ua"] * 1e-6 * vdd

    # the output's phase is taken from the RF source, through the whole drawn driver
    solutions = {}
    for step, core in blocks["core"].items():
        driver = blocks["driver"][step]
        stage = stage_from(core, blocks["gate_table"], driver["duty_pct"], vdd + step)
        solution = model.solve(stage, network)
        delay = core["tdelay_ps"] * 1e-12
        phase = solution.phase_deg - 360 * model.F0_HZ * delay
        solutions[step] = (vdd + step, solution, phase)

    _, solution, phase = solutions[0.0]
    driver, core = blocks["driver"][0.0], blocks["core"][0.0]
    figures = model.figures(solution, core["pdrv_mw"] * 1e-3, p_bias,
                            driver["pin_uw"] * 1e-6)
    figures["am_pm_deg_per_v"] = model.am_pm_deg_per_v(
        [(point[0], point[2]) for point in solutions.values()])
    figures["phase_deg"] = phase
    figures["ron_ohm"] = blocks["core"][0.0]["ron_stack_ohm"]
    figures["cstack_pf"] = blocks["core"][0.0]["cdrain_pf"]

    noise = blocks["noise"]
    poly_expected = model.thermal_noise_v2_hz(noise["rpoly_ohm"], temp)
    figures["poly_noise_ratio"] = (noise["poly_noise_nv"] * 1e-9) ** 2 / poly_expected
    if not 0.5 < figures["poly_noise_ratio"] < 2:
        raise MeasureError("res_high_po gives %.3g of its thermal noise in .noise"
                           % figures["poly_noise_ratio"])
    figures["noise_dbc_hz"] = model.phase_noise_dbc_hz(
        (noise["input_noise_nv"] * 1e-9) ** 2, noise["edge_slope_v_ns"] * 1e9)

    # the low level, from the blocks with the main segment off
    low = blocks["low"]
    stage = stage_from(low["core"], low["gate_table"], low["driver"]["duty_pct"], vdd)
    solution = model.solve(stage, network)
    level_figures = model.figures(solution, low["core"]["pdrv_mw"] * 1e-3, p_bias,
                                  low["driver"]["pin_uw"] * 1e-6)
    figures.update(at_low_level(level_figures))
    figures["ron_low_ohm"] = low["core"]["ron_stack_ohm"]
    return figures


def at_low_level(figures):
    """The same figures named for the low level: pout_dbm becomes pout_low_dbm."""
    return {"%s_low_%s" % tuple(name.rsplit("_", 1)): value for name, value in figures.items()}


def run(transistors=True, jobs=3):
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    header_source = Path(settings["SIGNOFF_HEADER"]).read_text()
    netlist = settings["SIGNOFF_NETLIST"]
    vdd, temp = settings["vdd"], settings["temp"]

    headers = {}
    for step in (-SUPPLY_STEP, 0.0, SUPPLY_STEP):
        path = folder / ("header_%+.0fmv.spice" % (1e3 * step))
        path.write_text(header_at(header_source, vdd + step))
        headers[step] = path

    decks = {}
    for step in headers:
        decks["core_%+.0fmv" % (1e3 * step)] = ("benches/core_block.sp", headers[step])
        decks["driver_%+.0fmv" % (1e3 * step)] = ("benches/driver_block.sp", headers[step])
    decks.update({name: ("benches/%s.sp" % name, headers[0.0])
                  for name in ("switch_block", "network_block", "bias_block", "driver_noise")})
    if transistors:
        decks["pa_steady"] = ("benches/pa_steady.sp", headers[0.0])
    levels = {name: None for name in decks}
    low_benches = ["core_block", "driver_block", "switch_block"] + (["pa_steady"] if transistors else [])
    for name in low_benches:
        decks[name + "_low"] = ("benches/%s.sp" % name, headers[0.0])
        levels[name + "_low"] = 0

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, folder, name,
                                     deck_text(ROOT / deck, header, netlist, levels[name]))
                   for name, (deck, header) in decks.items()}
        results = {name: future.result() for name, future in futures.items()}

    def figures_of(name, names):
        return model.read_figures(results[name][1], names, name)

    blocks = {
        "core": {step: dict(figures_of("core_%+.0fmv" % (1e3 * step), CORE_FIGURES),
                            **core_tables(results["core_%+.0fmv" % (1e3 * step)][0]))
                 for step in headers},
        "network": figures_of("network_block", model.Network.FIGURES),
        "driver": {step: figures_of("driver_%+.0fmv" % (1e3 * step), DRIVER_FIGURES)
                   for step in headers},
        "bias": figures_of("bias_block", BIAS_FIGURES),
        "noise": figures_of("driver_noise", NOISE_FIGURES),
    }
    blocks["gate_table"] = gate_table(results["switch_block"][0])
    blocks["low"] = {
        "core": dict(figures_of("core_block_low", CORE_FIGURES),
                     **core_tables(results["core_block_low"][0])),
        "driver": figures_of("driver_block_low", DRIVER_FIGURES),
        "gate_table": gate_table(results["switch_block_low"][0]),
    }

    figures = {"vdd_v": vdd, "temp_c": temp}
    figures.update(model_figures(blocks, vdd, temp))
    figures["cg_v"] = blocks["core"][0.0]["cg_v"]
    figures["cg_slope_mv_per_v"] = 1e3 * (blocks["bias"]["cg_at_1v9_v"]
                                          - blocks["bias"]["cg_at_1v7_v"]) / 0.2

    if transistors:
        measured = steady.measure(str(results["pa_steady"][0] / "pa_steady.raw"), F0_HZ, PERIODS)
        figures["transistor_pout_dbm"] = measured["pout_dbm"]
        figures["transistor_pae_pct"] = measured["pae_pct"]
        figures["pout_error_db"] = figures["pout_dbm"] - measured["pout_dbm"]
        figures["pae_error_pct"] = figures["pae_pct"] - measured["pae_pct"]
        measured = steady.measure(str(results["pa_steady_low"][0] / "pa_steady.raw"),
                                  F0_HZ, PERIODS)
        figures["transistor_pout_low_dbm"] = measured["pout_dbm"]
        figures["transistor_pae_low_pct"] = measured["pae_pct"]
        figures["pout_low_error_db"] = figures["pout_low_dbm"] - measured["pout_dbm"]
        figures["pae_low_error_pct"] = figures["pae_low_pct"] - measured["pae_pct"]
    return figures


def gate_table(folder):
    """The stack's conductance against gate voltage, from switch_block."""
    table = Path(folder) / "switch_gate.txt"
    if not table.exists():
        raise MeasureError("switch_block wrote no switch_gate.txt in %s" % folder)
    return model.read_table(table.read_text(), str(table))


def main(argv=None):
    arguments = argparse.ArgumentParser(
        prog="jestx.modelbench",
        description="Block benches at signoff's corner, the class-E model, and pa_steady.")
    arguments.add_argument("--no-transistors", action="store_true",
                           help="leave out pa_steady and the comparison")
    arguments.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    options = arguments.parse_args(argv)
    try:
        figures = run(not options.no_transistors, max(1, options.jobs))
        lines = figure_lines(figures)
    except MeasureError as error:
        sys.stderr.write("jestx.modelbench: error: %s\n" % " ".join(str(error).split()))
        return 1

    print("note: noise_dbc_hz is an estimate from .noise at the driver's threshold, "
          "since ngspice has no periodic noise analysis")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
