import re

import pytest

from conftest import CASES, assert_failed, figures, run_module
from jestx import MeasureError, flowreport

CORNERS = (CASES / "flow_corners.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_MARKERS = (CASES / "flow_route_drc.rpt").read_text()

# VALUES IN THE CASE FILES
SETUP_NS = 22.8569
HOLD_NS = 0.1678


def split_paths(text):
    head, *blocks = re.split(r"(?m)^(?=Startpoint:)", text)
    return head, blocks


def flow_folder(root, corners=CORNERS, log=ROUTE_LOG, drc=""):
    """A work folder laid out as the stock flow leaves it."""
    files = {flowreport.CORNER_REPORT: corners, flowreport.ROUTE_LOG: log, flowreport.ROUTE_DRC: drc}
    for name, text in files.items():
        if text is not None:
            path = root / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return root


# KNOWN VALUES
def test_case_files_give_their_figures(tmp_path):
    result = flowreport.measure(flow_folder(tmp_path))
    assert result == {
        "route_violations": 0,
        "setup_slack_ns": pytest.approx(SETUP_NS, abs=1e-6),
        "hold_slack_ns": pytest.approx(HOLD_NS, abs=1e-6),
        "derate_pct": pytest.approx(5.0, abs=1e-9),
    }


def test_worst_path_in_both_orders():
    head, blocks = split_paths(CORNERS)
    for order in (blocks, blocks[::-1], blocks[1::2] + blocks[::2]):
        assert flowreport.worst_slacks(head + "".join(order)) == (pytest.approx(SETUP_NS),
                                                                  pytest.approx(HOLD_NS))


def test_negative_slack_keeps_its_sign():
    text = CORNERS.replace("0.1678   slack (MET)", "-0.0420   slack (VIOLATED)")
    setup, hold = flowreport.worst_slacks(text)
    assert hold == pytest.approx(-0.042)
    assert setup == pytest.approx(SETUP_NS)


def test_picoseconds_are_scaled():
    text = CORNERS.replace(" time 1ns", " time 1ps")
    setup, hold = flowreport.worst_slacks(text)
    assert setup == pytest.approx(SETUP_NS * 1e-3)
    assert hold == pytest.approx(HOLD_NS * 1e-3)


def test_last_route_count_is_taken():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flowreport.route_violations(log, DRC_MARKERS) == 2


@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9300", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0300"], 3.0),
    (["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -net_delay -early 0.9600",
      "set_timing_derate -late 1.0500"], 4.0),
])
def test_smallest_derate(lines, percent):
    assert flowreport.derate_pct("\n".join(lines) + "\n") == pytest.approx(percent, abs=1e-6)


# FAILURES
def swap_corners(text):
    return text.replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow") \
        .replace("Corner: x", "Corner: fast")


@pytest.mark.parametrize("change", [
    lambda text: swap_corners(text),
    lambda text: text.replace("Path Type: min", "Path Type: max"),
    lambda text: text.replace("Path Type: max", "Path Type: min"),
    lambda text: text.replace("22.8569   slack (MET)", "22.85x9   slack (MET)"),
    lambda text: text.replace("0.1678   slack (MET)", "0.1678   slack (VIOLATED)"),
    lambda text: text.replace("Corner: fast\n", "", 1),
    lambda text: text.replace(" time 1ns\n", ""),
    lambda text: text[:text.index("Path Type: min")],
    lambda text: "",
])
def test_garbled_timing_fails(change):
    with pytest.raises(MeasureError):
        flowreport.worst_slacks(change(CORNERS))


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early\nset_timing_derate -late 1.05\n",
    "",
])
def test_missing_derate_fails(text):
    with pytest.raises(MeasureError):
        flowreport.derate_pct(text)


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""), ""),
    (re.sub(r"(?m)^\[INFO DRT-0199\].*\n", "", ROUTE_LOG), ""),
    (ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = none."), ""),
    (ROUTE_LOG, DRC_MARKERS),
    ("", ""),
])
def test_unreadable_routing_fails(log, drc):
    with pytest.raises(MeasureError):
        flowreport.route_violations(log, drc)


# COMMAND
def test_command_prints_figures(tmp_path):
    process = run_module("jestx.flowreport", "figures", flow_folder(tmp_path))
    assert process.returncode == 0, process.stderr
    assert figures(process.stdout) == {"route_violations": 0, "setup_slack_ns": SETUP_NS,
                                       "hold_slack_ns": HOLD_NS, "derate_pct": 5.0}


@pytest.mark.parametrize("missing", ["corners", "log", "drc"])
def test_command_fails_on_a_missing_report(tmp_path, missing):
    folder = flow_folder(tmp_path, **{missing: None})
    message = assert_failed(run_module("jestx.flowreport", "figures", folder))
    assert "cannot read" in message


def test_command_fails_on_a_garbled_report(tmp_path):
    folder = flow_folder(tmp_path, corners=CORNERS.replace("slack (MET)", "slack"))
    assert_failed(run_module("jestx.flowreport", "figures", folder))


# PORT ORDER
KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends
"""
NETLIST = """.SUBCKT pa_seq en q VSS VDD
X_1_ en VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1
X_2_ n1 en VSS VSS VDD
+ VDD q sky130_fd_sc_hd__nor2_1
.ENDS pa_seq
"""


def test_ports_in_the_kit_order():
    kit = flowreport.subcircuits(KIT)
    assert flowreport.port_problems(NETLIST, kit, kit) == []


@pytest.mark.parametrize("masters, netlist", [
    (KIT.replace("A VGND VNB VPB VPWR Y", "A VPWR VGND VPB VNB Y"), NETLIST),
    (KIT, NETLIST.replace("n1 en VSS VSS VDD", "n1 VSS VSS VDD")),
    (KIT, NETLIST.replace("nor2_1", "nor2_2")),
    (KIT, ".SUBCKT pa_seq en q VSS VDD\n.ENDS pa_seq\n"),
])
def test_port_mismatch_is_found(masters, netlist):
    kit = flowreport.subcircuits(KIT)
    assert flowreport.port_problems(netlist, flowreport.subcircuits(masters), kit)


def test_port_command_fails(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "masters.cdl").write_text(KIT.replace("A B VGND", "B A VGND"))
    (tmp_path / "pa_seq.cdl").write_text(NETLIST)
    message = assert_failed(run_module("jestx.flowreport", "ports", tmp_path / "pa_seq.cdl",
                                       tmp_path / "masters.cdl", tmp_path / "kit.spice"))
    assert "nor2_1" in message
