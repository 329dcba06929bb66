"""The power-up table reads the ramp bench's logs and refuses one that lacks a figure."""

import pytest

from jestx import powerup


def write_log(path, skip=(), value=1.5):
    lines = ["Circuit: jestx pa_powerup", "No. of Data Rows : 100"]
    for k, (name, _, _) in enumerate(powerup.FIGURES):
        if name in skip:
            continue
        if k % 2:
            lines.append("%s = %g" % (name, value + k))
        else:
            lines.append("%-20s=  %.6e at=  1.000000e-06" % (name, value + k))
    path.write_text("\n".join(lines) + "\n")


def test_every_figure_read_from_echo_and_meas_lines(tmp_path):
    log = tmp_path / "run.log"
    write_log(log)
    values = powerup.read_figures(str(log))
    for k, (name, _, _) in enumerate(powerup.FIGURES):
        assert values[name] == pytest.approx(1.5 + k)


def test_missing_figure_stops_the_table(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, skip=("vgate_peak_v",))
    with pytest.raises(powerup.PowerupError, match="vgate_peak_v"):
        powerup.read_figures(str(log))


def test_table_has_a_column_for_each_corner(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    for number, corner in enumerate(powerup.CORNERS):
        folder = runs / "spec" / "pa_powerup" / corner
        folder.mkdir(parents=True)
        write_log(folder / "run.log", value=10 * (number + 1))
    out = tmp_path / "table.rst"
    assert powerup.main([str(runs), str(out)]) == 0
    text = out.read_text()
    row = text.split("Switch gate, peak")[1].split("* -")[0]
    index = [name for name, _, _ in powerup.FIGURES].index("vgate_peak_v")
    assert "- %g" % (10 + index) in row and "- %g" % (20 + index) in row


def test_missing_corner_fails(tmp_path):
    assert powerup.main([str(tmp_path / "none"), str(tmp_path / "table.rst")]) == 1
