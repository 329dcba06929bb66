"""The datasheet's table reads signoff's row items and refuses what it can't read."""

import json
import os

import pytest

from jestx import datasheet


def write_config(root, items, notes=()):
    os.makedirs(root / "signoff")
    (root / "signoff" / "x.toml").write_text(
        '[[spec]]\nname = "pout"\nabout = "Output power"\nfigure = "pa_steady.pout_dbm"\n'
        'min = 8\nunit = "dBm"\n\n[[spec]]\nname = "h2"\nabout = "Second harmonic"\n'
        'figure = "pa_steady.h2_dbc"\nmax = -25\nunit = "dBc"\nstretch = true\n')
    os.makedirs(root / "build" / "signoff" / "x")
    report = {"verdict": "PASS", "figures": {},
              "checks": {"spec": {"items": items, "notes": list(notes)}}}
    (root / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))


def test_rows_with_value_corner_and_source(tmp_path, monkeypatch):
    write_config(tmp_path, [{"name": "pout", "status": "pass",
                             "text": "9.13079 dBm (at least 8) at ss_hot; 4 values from 9.1 to 11"}],
                 ["stretch row h2, met on the schematic: -29.3 dBc (at most -25) at ff_hot"])
    monkeypatch.chdir(tmp_path)
    _, verdict, rows = datasheet.figure_rows("signoff/x.toml")
    assert verdict == "PASS"
    assert rows[0] == ("Output power", "at least 8 dBm", "9.131 dBm", "ss_hot", "extracted core", "met")
    assert rows[1][1:4] == ("at most -25 dBc", "-29.3 dBc", "ff_hot")
    assert rows[1][5] == "met, stretch goal"


def test_row_held_on_both_sides_shows_its_spread(tmp_path, monkeypatch):
    os.makedirs(tmp_path / "signoff")
    (tmp_path / "signoff" / "x.toml").write_text(
        '[[spec]]\nname = "duty"\nfigure = "driver_block.duty_pct"\nmin = 45\nmax = 55\nunit = "%"\n')
    os.makedirs(tmp_path / "build" / "signoff" / "x")
    text = "51.1624 % (at least 45, at most 55) at tt sample 5; 16 values from 50.078 to 51.162"
    report = {"verdict": "PASS", "figures": {},
              "checks": {"spec": {"items": [{"name": "duty", "status": "pass", "text": text}]}}}
    (tmp_path / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))
    monkeypatch.chdir(tmp_path)
    row = datasheet.figure_rows("signoff/x.toml")[2][0]
    assert row[1:4] == ("45 to 55 %", "50.08 to 51.16 %", "tt, 16 runs")


def test_bench_with_no_corners_names_none(tmp_path, monkeypatch):
    os.makedirs(tmp_path / "signoff")
    (tmp_path / "signoff" / "x.toml").write_text(
        '[[bench]]\nname = "seq_flow"\ncommand = "true"\nno_corners = "the flow sets its own"\n\n'
        '[[spec]]\nname = "route"\nfigure = "seq_flow.route_violations"\nmax = 0\n')
    os.makedirs(tmp_path / "build" / "signoff" / "x")
    report = {"verdict": "PASS", "figures": {}, "checks": {"spec": {"items": [
        {"name": "route", "status": "pass", "text": "0 (at most 0) at tt"}]}}}
    (tmp_path / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))
    monkeypatch.chdir(tmp_path)
    row = datasheet.figure_rows("signoff/x.toml")[2][0]
    assert row[1:4] == ("at most 0", "0", "no corner")


def test_failed_row_is_not_met(tmp_path, monkeypatch):
    write_config(tmp_path, [{"name": "pout", "status": "fail", "text": "7.5 dBm (at least 8) at ss_hot"}],
                 ["stretch row h2, not met: -20 dBc (at most -25) at ff_hot"])
    monkeypatch.chdir(tmp_path)
    rows = datasheet.figure_rows("signoff/x.toml")[2]
    assert rows[0][2] == "not met" and rows[0][5].startswith("7.5 dBm")
    assert rows[1][2] == "not met"


def test_missing_row_fails(tmp_path, monkeypatch):
    write_config(tmp_path, [{"name": "pout", "status": "pass", "text": "9.1 dBm (at least 8) at tt"}])
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_rows("signoff/x.toml")


def test_garbled_item_fails(tmp_path, monkeypatch):
    write_config(tmp_path, [{"name": "pout", "status": "pass", "text": "nine dBm at tt"},
                            {"name": "h2", "status": "pass", "text": "-30 dBc (at most -25) at tt"}])
    monkeypatch.chdir(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_rows("signoff/x.toml")


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.makedirs(tmp_path / "signoff")
    (tmp_path / "signoff" / "x.toml").write_text("")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_rows("signoff/x.toml")


def test_rows_of_every_included_file(tmp_path, monkeypatch):
    os.makedirs(tmp_path / "signoff")
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "x_cold"\n')
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "h2"\nfigure = "pa_steady.h2_dbc"\nmax = -25\nunit = "dBc"\n')
    (tmp_path / "signoff" / "x.toml").write_text(
        'include = ["corners.toml", "limits.toml"]\n\n'
        '[[spec]]\nname = "step"\nfigure = "pa_levels.level_step_db"\nmin = 4\nunit = "dB"\n')
    os.makedirs(tmp_path / "build" / "signoff" / "x")
    report = {"verdict": "OPEN", "figures": {}, "checks": {"spec": {"items": [
        {"name": "h2", "status": "pass", "text": "-25.8 dBc (at most -25) at x_cold level=0"},
        {"name": "step", "status": "fail", "text": "3.89 dB (at least 4) at x_cold"}]}}}
    (tmp_path / "build" / "signoff" / "x" / "report.json").write_text(json.dumps(report))
    monkeypatch.chdir(tmp_path)
    rows = datasheet.figure_rows("signoff/x.toml")[2]
    assert [row[0] for row in rows] == ["h2", "step"]
    assert rows[0][2:4] == ("-25.8 dBc", "x_cold level=0")
    assert rows[1][2] == "not met" and rows[1][5].startswith("3.89 dB")
