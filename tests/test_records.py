import json

import pytest

from jestx import model, records

BOUNDS = {"pout_dbm": (8, None), "pae_pct": (25, None), "h2_dbc": (None, -25),
          "h3_dbc": (None, -25), "pout_error_db": (-0.5, 0.5)}


def point(vdd, temp, pout=11.0, pae=38.0, error=0.2, phase=-40.0):
    return {"vdd_v": vdd, "temp_c": temp, "pout_dbm": pout, "pae_pct": pae, "h2_dbc": -43.0,
            "h3_dbc": -38.0, "phase_deg": phase, "am_pm_deg_per_v": -20.0, "pdc_mw": 33.0,
            "transistor_pout_dbm": pout - error, "transistor_pae_pct": pae - 3,
            "pout_error_db": error, "pout_low_dbm": pout - 5, "pae_low_pct": pae - 14,
            "h2_low_dbc": -40.0, "h3_low_dbc": -36.0, "pdc_low_mw": 18.0,
            "transistor_pout_low_dbm": pout - 5 - error, "transistor_pae_low_pct": pae - 15,
            "pout_low_error_db": error}


def write_runs(folder, points):
    for number, figures in enumerate(points):
        run = folder / "spec" / "model" / ("tt_%d" % number)
        run.mkdir(parents=True)
        text = "note: an estimate\n" + "".join("%s = %r\n" % item for item in figures.items())
        (run / "command.log").write_text(text)


def grid(low_pout, high_pout):
    points = [point(1.8, temp) for temp in (-40.0, 85.0)]
    points += [point(1.7, 27.0, pout=low_pout, phase=-42.0), point(1.8, 27.0),
               point(1.9, 27.0, pout=high_pout, phase=-38.0)]
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_power_in_both_orders(tmp_path, order):
    write_runs(tmp_path, grid(7.5, 12.0)[::order])
    summary = records.summarise(records.read_points([tmp_path]), BOUNDS)
    assert summary["worst"]["pout_dbm"] == {"where": "1.70 V, 27 C", "value": 7.5}
    assert summary["supply"]["vdd_v"] == [1.7, 1.8, 1.9]
    assert summary["supply"]["pout_dbm"] == [7.5, 11.0, 12.0]
    assert summary["am_pm_sweep_deg_per_v"] == pytest.approx(20.0)


def test_largest_error_is_picked_by_size(tmp_path):
    points = grid(10.0, 12.0)
    points[0]["pout_error_db"] = -0.7
    points[1]["pout_error_db"] = 0.6
    write_runs(tmp_path, points)
    summary = records.summarise(records.read_points([tmp_path]), BOUNDS)
    assert summary["worst"]["abs_pout_error_db"] == {"where": "1.80 V, -40 C", "value": 0.7}


def test_misses_are_recorded(tmp_path):
    write_runs(tmp_path, grid(7.5, 12.0))
    summary = records.summarise(records.read_points([tmp_path]), BOUNDS)
    missed = {(entry["vdd_v"], entry["temp_c"]): entry["misses"] for entry in summary["points"]}
    assert missed[(1.7, 27.0)] == ["pout_dbm"]
    assert missed[(1.9, 27.0)] == []


def test_run_without_figures_fails(tmp_path):
    points = grid(10.0, 12.0)
    write_runs(tmp_path, points)
    broken = tmp_path / "spec" / "model" / "tt_9"
    broken.mkdir()
    (broken / "command.log").write_text("jestx.modelbench: error: ngspice exited with 1\n")
    with pytest.raises(model.ModelError):
        records.read_points([tmp_path])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(model.ModelError):
        records.read_points([tmp_path])
    assert records.main([str(tmp_path), "--json", str(tmp_path / "r.json"),
                         "--table", str(tmp_path / "r.rst")]) == 1


def test_main_writes_both_files(tmp_path):
    write_runs(tmp_path / "runs", grid(10.0, 12.0))
    status = records.main([str(tmp_path / "runs"), "--json", str(tmp_path / "r.json"),
                           "--table", str(tmp_path / "r.rst")])
    assert status == 0
    assert json.loads((tmp_path / "r.json").read_text())["corner"] == "tt"
    assert "Model records" in (tmp_path / "r.rst").read_text()


def test_low_level_is_summarised_and_tabled(tmp_path):
    points = grid(10.0, 12.0)
    points[2]["pout_low_dbm"] = 3.5
    write_runs(tmp_path, points)
    summary = records.summarise(records.read_points([tmp_path]), BOUNDS)
    assert summary["worst"]["pout_low_dbm"] == {"where": "1.70 V, 27 C", "value": 3.5}
    assert summary["supply"]["pout_low_dbm"] == [3.5, 6.0, 7.0]
    text = records.table(summary, "make model-records")
    assert "Low level\n---------" in text
    assert "     - 3.50" in text
