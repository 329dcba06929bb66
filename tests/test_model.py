import dataclasses
import math

import numpy as np
import pytest

from jestx import model, modelbench

F0 = 2.44e9
W0 = 2 * math.pi * F0


def ideal_class_e(r_load=50.0, loaded_q=40.0):
    """Sokal's lossless stage: large feed coil, shunt C and excess reactance at their optimum."""
    l_tuned = loaded_q * r_load / W0
    network = model.Network(l_feed=100e-6, r_feed=1e-4,
                            l_res=l_tuned + model.CLASS_E_EXCESS * r_load / W0, r_res=0.0,
                            c_res=1 / (W0**2 * l_tuned), l_ser=0.0, r_ser=0.0, r_load=r_load)
    stage = model.Stage(vdd=1.8, ron=1e-3, c_stack=model.CLASS_E_SHUNT / (W0 * r_load),
                        t_rise=0.0, t_fall=0.0)
    return stage, network


# CLOSED FORM

def test_lossless_stage_gives_the_class_e_power():
    stage, network = ideal_class_e()
    solution = model.solve(stage, network)
    ratio = solution.p_out / model.class_e_power(stage.vdd, network.r_load)
    assert ratio == pytest.approx(1.0, abs=0.02)
    assert solution.p_stage == pytest.approx(solution.p_out, rel=0.002)


def test_lossless_stage_peaks_at_3_56_vdd():
    stage, network = ideal_class_e()
    solution = model.solve(stage, network)
    assert solution.drain.max() / stage.vdd == pytest.approx(3.56, rel=0.02)


def test_power_scales_with_the_square_of_supply():
    stage, network = ideal_class_e()
    low = model.solve(stage, network).p_out
    high = model.solve(dataclasses.replace(stage, vdd=2 * stage.vdd), network).p_out
    assert high / low == pytest.approx(4.0, rel=1e-6)


# TWO-NODE STACK

def grid(function, xs, ys):
    return model.Grid(np.array(xs, dtype=float), np.array(ys, dtype=float),
                      np.array([[function(x, y) for x in xs] for y in ys]))


def two_node(stage, cascode, mid_farads):
    """The stage's linear switch behind a cascode, as a Stack."""
    volts = np.linspace(-5, 25, 61)
    switch = grid(lambda mid, gate: gate / stage.vdd * mid / stage.ron, volts, [0, stage.vdd])
    return dataclasses.replace(stage, stack=model.Stack(
        cascode=grid(cascode, volts, volts), switch=switch,
        drain=model.Capacitance(np.column_stack([volts, np.full_like(volts, stage.c_stack)])),
        mid=model.Capacitance(np.column_stack([volts, np.full_like(volts, mid_farads)]))))


def test_stiff_cascode_gives_the_linear_solution():
    stage, network = ideal_class_e()
    stage = dataclasses.replace(stage, ron=10.0, t_rise=50e-12, t_fall=50e-12)
    plain = model.solve(stage, network)
    stacked = model.solve(two_node(stage, lambda drain, mid: 1e3 * (drain - mid), 1e-18), network)
    assert stacked.p_out == pytest.approx(plain.p_out, rel=1e-3)
    assert stacked.p_switch == pytest.approx(plain.p_switch, rel=1e-3)
    assert np.abs(stacked.mid - stacked.drain).max() < 1e-3


def test_saturated_cascode_delivers_less():
    stage, network = ideal_class_e()
    stage = dataclasses.replace(stage, ron=10.0)
    limited = two_node(stage, lambda drain, mid: 0.02 * math.tanh((drain - mid) / 0.1), 1e-18)
    assert model.solve(limited, network).p_out < 0.9 * model.solve(stage, network).p_out


def test_mid_charged_through_the_cascode_costs_power():
    stage, network = ideal_class_e()
    stage = dataclasses.replace(stage, ron=10.0, t_rise=50e-12, t_fall=50e-12)
    cascode = lambda drain, mid: 0.02 * (drain - mid)
    small = model.solve(two_node(stage, cascode, 0.05e-12), network)
    large = model.solve(two_node(stage, cascode, 1e-12), network)
    assert large.p_switch > small.p_switch + 0.001
    assert large.p_stage == pytest.approx(large.p_out + large.p_switch, rel=0.005)


def test_grid_is_bilinear_and_held_outside():
    table = grid(lambda x, y: 2 * x + 3 * y + x * y, [0, 1, 2], [0, 1])
    value, slope_x, slope_y = table.at(np.array([0.5, 3.0]), np.array([0.5, 0.5]))
    assert value.tolist() == pytest.approx([2.75, 6.5])
    assert slope_x.tolist() == pytest.approx([2.5, 0.0])
    assert slope_y.tolist() == pytest.approx([3.5, 5.0])


def test_charge_integrates_the_capacitance_and_carries_it_on():
    capacitance = model.Capacitance(np.array([[0.0, 1e-12], [1.0, 1e-12], [2.0, 3e-12]]))
    charge, farads = capacitance.charge(np.array([-1.0, 1.0, 2.0, 3.0]))
    assert (charge * 1e12).tolist() == pytest.approx([-1.0, 1.0, 3.0, 6.0])
    assert (farads * 1e12).tolist() == pytest.approx([1.0, 1.0, 3.0, 3.0])


def test_grid_reads_rows_in_any_order():
    text = "1 10 0\n0 0 0\n\n0 5 1\n1 15 1\n2 20 0\n2 25 1\n"
    table = model.read_grid(text, "core_cascode.txt")
    assert table.x.tolist() == [0, 1, 2]
    assert table.y.tolist() == [0, 1]
    assert table.values.tolist() == [[0, 10, 20], [5, 15, 25]]


@pytest.mark.parametrize("text", ["0 0 0\n1 10 0\n0 5 1\n", "0 0 0\n1 x 0\n0 5 1\n1 6 1\n",
                                  "0 0 0\n1 1\n0 5 1\n1 6 1\n", "0 0 0\n1 nan 0\n0 5 1\n1 6 1\n",
                                  "0 0 0\n0 1 0\n0 5 1\n1 6 1\n", ""])
def test_incomplete_grid_fails(text):
    with pytest.raises(model.ModelError):
        model.read_grid(text, "core_switch.txt")


def test_gate_rises_through_both_halves_of_its_edge():
    stage, _ = ideal_class_e()
    stage = dataclasses.replace(stage, t_rise=80e-12, t_fall=80e-12)
    ramp = stage.t_rise / 0.8
    times = np.array([1 / stage.f0 - ramp / 4, 0.0, ramp / 4])
    assert (stage.gate(times) / stage.vdd).tolist() == pytest.approx([0.25, 0.5, 0.75])


def test_switch_and_output_take_the_whole_supply_power_without_coil_loss():
    stage, network = ideal_class_e()
    stage = dataclasses.replace(stage, ron=8.0, t_rise=40e-12, t_fall=40e-12)
    solution = model.solve(stage, network)
    assert solution.p_switch > 0.05 * solution.p_stage
    assert solution.p_out + solution.p_switch == pytest.approx(solution.p_stage, rel=0.005)


# FIGURES AND WORST PICKS

def test_pae_takes_input_power_off_and_adds_driver_and_bias():
    stage, network = ideal_class_e()
    solution = model.solve(stage, network)
    figures = model.figures(solution, p_driver=5e-3, p_bias=1e-3, p_in=1e-3)
    expected = 100 * (solution.p_out - 1e-3) / (solution.p_stage + 6e-3)
    assert figures["pae_pct"] == pytest.approx(expected)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(solution.p_out * 1e3))


def test_am_pm_slope_is_independent_of_order():
    points = [(1.75, 10.0), (1.85, 12.0), (1.80, 11.0)]
    assert model.am_pm_deg_per_v(points) == pytest.approx(20.0)
    assert model.am_pm_deg_per_v(points[::-1]) == pytest.approx(20.0)
    assert model.am_pm_deg_per_v([(1.75, 12.0), (1.85, 10.0)]) == pytest.approx(-20.0)


def test_am_pm_unwraps_across_180_degrees():
    assert model.am_pm_deg_per_v([(1.7, 179.0), (1.9, -179.0)]) == pytest.approx(10.0)


def test_phase_noise_from_a_known_density():
    value = model.phase_noise_dbc_hz(1e-18, 1e10, f0=F0)
    assert value == pytest.approx(10 * math.log10((2 * math.pi * F0) ** 2 * 1e-18 / 1e20 / 2))
    assert model.phase_noise_dbc_hz(4e-18, 1e10, f0=F0) == pytest.approx(value + 6.0206, abs=1e-3)
    assert model.phase_noise_dbc_hz(1e-18, 2e10, f0=F0) == pytest.approx(value - 6.0206, abs=1e-3)


def test_thermal_noise_of_one_kilohm():
    assert math.sqrt(model.thermal_noise_v2_hz(1e3, 26.85)) == pytest.approx(4.07e-9, rel=0.002)


# BAD PARAMETERS

def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="ron_stack_ohm"):
        model.read_figures("cdrain_pf = 0.45\n", ("ron_stack_ohm", "cdrain_pf"), "core_block")


@pytest.mark.parametrize("text", ["ron_stack_ohm = \n", "ron_stack_ohm = abc\n",
                                  "ron_stack_ohm = nan\n", "ron_stack_ohm = 1.2.3\n",
                                  "ron_stack_ohm = inf\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(model.ModelError):
        model.read_figures(text, ("ron_stack_ohm",), "core_block")


def test_figures_read_with_the_last_value_winning():
    text = "doing analysis\nron_stack_ohm = 12\nvds_peak_v          =  9.9e-01 at=  4.8e-08\nron_stack_ohm = 9.5\n"
    figures = model.read_figures(text, ("ron_stack_ohm", "vds_peak_v"), "core_block")
    assert figures == {"ron_stack_ohm": 9.5, "vds_peak_v": 0.99}


def test_garbled_table_fails():
    with pytest.raises(model.ModelError):
        model.read_table("0 1\n0.1 2\n0.2 x\n0.3 4\n", "table")
    with pytest.raises(model.ModelError):
        model.read_table("0 1\n0.1 2\n", "table")
    with pytest.raises(model.ModelError):
        model.read_table("", "table")


def test_table_drops_a_flat_start_and_picks_columns():
    table = model.read_table("0 0 0 0\n1 0 1 0\n2 0.5 2 1\n3 1 3 2\n", "ramp", (1, 3))
    assert table.tolist() == [[0, 0], [0.5, 1], [1, 2]]


@pytest.mark.parametrize("change", [{"r_feed": 0.0}, {"c_res": -1e-12}, {"l_ser": float("nan")},
                                    {"l_trap": 2e-9}])
def test_network_out_of_range_fails(change):
    stage, network = ideal_class_e()
    with pytest.raises(model.ModelError):
        model.solve(stage, dataclasses.replace(network, **change))


@pytest.mark.parametrize("change", [{"ron": 0.0}, {"c_stack": float("nan")}, {"duty": 0.9},
                                    {"t_rise": 1e-9}])
def test_stage_out_of_range_fails(change):
    stage, network = ideal_class_e()
    with pytest.raises(model.ModelError):
        model.solve(dataclasses.replace(stage, **change), network)


# COMMAND BENCH

def test_header_gets_one_supply():
    header = "* tt\n.temp 27\n.param vdd=1.8\n"
    assert modelbench.header_at(header, 1.75).splitlines()[-1] == ".param vdd=1.75"
    with pytest.raises(model.MeasureError):
        modelbench.header_at("* tt\n.temp 27\n", 1.75)


def test_deck_takes_pa_core_from_the_netlist(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include spice/pa_core.spice\n.include spice/pa.spice\nx1 a b pa\n.end\n")
    text = modelbench.deck_text(deck, "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert not any("pa_core.spice" in line for line in lines)
    assert ".include %s" % (modelbench.ROOT / "spice/pa.spice") in lines


def test_core_tables_make_the_stack(tmp_path):
    (tmp_path / "core_cascode.txt").write_text("0 0 0\n1 0.01 0\n0 -0.01 1\n1 0 1\n")
    (tmp_path / "core_switch.txt").write_text("0 0 0\n1 0 0\n0 0 1.8\n1 0.1 1.8\n")
    (tmp_path / "core_cdrain.txt").write_text("\n0 5e-13\n1 4e-13\n7 4e-13\n")
    (tmp_path / "core_cmid.txt").write_text("\n0 1e-12\n1 8e-13\n2 6e-13\n")
    stack = modelbench.core_tables(tmp_path)["stack"]
    assert stack.switch.y.tolist() == [0, 1.8]
    assert stack.mid.table[:, 1].tolist() == [1e-12, 8e-13, 6e-13]
    (tmp_path / "core_cmid.txt").unlink()
    with pytest.raises(model.MeasureError, match="core_cmid.txt"):
        modelbench.core_tables(tmp_path)


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert modelbench.main(["--no-transistors"]) == 1


def test_deck_level_replaces_the_default(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param level=1\nv1 a 0 {level}\n.end\n")
    text = modelbench.deck_text(deck, "header.spice", "cells.spice", level=0)
    assert ".param level=0\n" in text and ".param level=1" not in text
    assert modelbench.deck_text(deck, "header.spice", "cells.spice").count(".param level=1") == 1


def test_deck_without_a_level_is_refused(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\nv1 a 0 1\n.end\n")
    with pytest.raises(modelbench.MeasureError, match="sets its level 0 times"):
        modelbench.deck_text(deck, "header.spice", "cells.spice", level=0)


def test_low_level_names():
    assert modelbench.at_low_level({"pout_dbm": 1.0, "drain_eff_pct": 2.0}) == {
        "pout_low_dbm": 1.0, "drain_eff_low_pct": 2.0}
