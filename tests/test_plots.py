import json

import numpy as np
import pytest

from conftest import F0, PERIOD, tone, uneven_time, write_raw
from jestx import MeasureError, plots

PERIODS = 32
RUN_LINE = "* run at tt, 1.7 V, -40 C\n"
LEVEL_LINE = ".param level=0.0\n"


def records(**changes):
    sweep = {"pout_dbm": [10.2, 10.9, 11.5], "pae_pct": [34.0, 35.4, 36.3],
             "h2_dbc": [-43.0] * 3, "h3_dbc": [-37.0] * 3,
             "pout_low_dbm": [5.6, 6.1, 6.6], "pae_low_pct": [21.0, 21.9, 22.5]}
    result = {
        "corner": "tt",
        "supply": dict(sweep, temp_c=27, vdd_v=[1.7, 1.8, 1.9]),
        "temperature": dict(sweep, vdd_v=1.8, temp_c=[-40, 27, 85]),
    }
    result.update(changes)
    return result


def run_folder(folder, run_log="No. of Data Rows : 100\n", post_log="pout_dbm = 10.9\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(RUN_LINE + LEVEL_LINE + ".include cells.spice\n.param level=1\n")
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)
    t = uneven_time(40 * PERIOD)
    vectors = {"time": t}
    for name in plots.BENCH_VECTORS["pa_steady"]:
        vectors[name] = tone(t, 1.0, F0)
    write_raw(folder / "pa_steady.raw", vectors)
    return folder


# SPECTRUM

def test_harmonics_in_dbm():
    t = uneven_time(40 * PERIOD)
    vout = tone(t, 1.0, F0, 0.3) + tone(t, 0.1, 3 * F0, 1.1) + tone(t, 0.02, 2 * F0)
    frequency, power = plots.output_spectrum(t, vout, F0, PERIODS)
    assert frequency[PERIODS - 1] == pytest.approx(F0)
    assert power[PERIODS - 1] == pytest.approx(10.0, abs=0.01)
    assert power[2 * PERIODS - 1] == pytest.approx(10.0 - 34.0, abs=0.05)
    assert power[3 * PERIODS - 1] == pytest.approx(10.0 - 20.0, abs=0.02)
    assert power[PERIODS] < -60
    assert len(power) == plots.HIGHEST_HARMONIC * PERIODS


def test_spectrum_needs_the_whole_window():
    t = uneven_time(20 * PERIOD)
    with pytest.raises(MeasureError):
        plots.output_spectrum(t, tone(t, 1.0, F0), F0, PERIODS)


# ENVELOPE

def test_envelope_steps_with_the_output():
    t = uneven_time(200 * PERIOD)
    rise, step, fall = 20.25 * PERIOD, 60 * PERIOD, 150 * PERIOD
    ven = 1.8 * ((t > rise) & (t < fall))
    vout = np.where(t > step, 2.0, 0.5) * tone(t, 1.0, F0)
    centre, power = plots.envelope_dbm(t, vout, ven, F0)
    assert np.diff(centre) == pytest.approx(PERIOD)
    assert power[centre < step - PERIOD] == pytest.approx(10 * np.log10(0.25 / 0.1), abs=0.01)
    assert power[centre > step + PERIOD] == pytest.approx(10 * np.log10(4 / 0.1), abs=0.01)


# RUNS AND RECORDS

def test_run_condition(tmp_path):
    folder = run_folder(tmp_path / "tt_temp_-40.0")
    assert plots.run_condition(folder) == ("tt", 1.7, -40.0)
    (folder / "run.sp").write_text("jestx pa_steady\n")
    with pytest.raises(MeasureError):
        plots.run_condition(folder)


def test_check_run(tmp_path):
    plots.check_run(run_folder(tmp_path / "good"), "pa_steady")
    with pytest.raises(MeasureError, match="singular matrix"):
        plots.check_run(run_folder(tmp_path / "error", run_log="Error: singular matrix\n"),
                        "pa_steady")
    with pytest.raises(MeasureError, match="no figures"):
        plots.check_run(run_folder(tmp_path / "silent", post_log=""), "pa_steady")
    with pytest.raises(MeasureError, match="pa_wakeup.raw"):
        plots.check_run(tmp_path / "good", "pa_wakeup")


def test_records_are_checked(tmp_path):
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records()))
    assert plots.load_records(path)["supply"]["vdd_v"] == [1.7, 1.8, 1.9]

    short = records()
    short["temperature"]["pae_pct"] = [35.0, 34.0]
    path.write_text(json.dumps(short))
    with pytest.raises(MeasureError, match="pae_pct"):
        plots.load_records(path)

    path.write_text(json.dumps(records(supply=None)))
    with pytest.raises(MeasureError, match="supply"):
        plots.load_records(path)


def test_sweep_points_keep_the_fixed_condition():
    points = [
        {"vdd_v": 1.7, "temp_c": 27.0, "pout_dbm": 10.1},
        {"vdd_v": 1.8, "temp_c": 27.0, "pout_dbm": 10.9},
        {"vdd_v": 1.8, "temp_c": -40.0, "pout_dbm": 11.5},
        {"vdd_v": 1.8, "temp_c": 27.0, "pout_dbm": 10.8},
    ]
    table = records()
    supply = plots.sweep_points(points, table["supply"], "temp_c")
    temperature = plots.sweep_points(points, table["temperature"], "vdd_v")
    assert [point["pout_dbm"] for point in supply] == [10.1, 10.9]
    assert [point["pout_dbm"] for point in temperature] == [10.9, 11.5]


def test_png_names_its_generator(tmp_path):
    from PIL import Image

    folder = run_folder(tmp_path / "run")
    png = tmp_path / "spectrum.png"
    plots.plot_spectrum(folder, png)
    with Image.open(png) as image:
        assert image.size == (plots.WIDTH_PX, plots.HEIGHT_PX)
        assert image.text["Software"] == plots.GENERATOR
        assert "pa_steady bench" in image.text["Description"]


def test_run_level_is_the_first_one_set(tmp_path):
    assert plots.run_level(run_folder(tmp_path / "run")) == 0


def test_run_without_a_level_is_refused(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "run.sp").write_text(RUN_LINE + ".include cells.spice\n")
    with pytest.raises(MeasureError, match="sets no level"):
        plots.run_level(folder)


def test_sweep_points_keep_their_level():
    points = [
        {"vdd_v": 1.8, "temp_c": 27.0, "level": 1, "pout_dbm": 10.9},
        {"vdd_v": 1.8, "temp_c": 27.0, "level": 0, "pout_dbm": 6.1},
    ]
    table = records()
    assert [point["pout_dbm"] for point in plots.sweep_points(points, table["supply"], "temp_c", 0)] == [6.1]
