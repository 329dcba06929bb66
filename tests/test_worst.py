import math

import pytest

from conftest import assert_failed, run_module
from jestx.worst import worst


@pytest.mark.parametrize("pairs", [
    [("tt", 9.1), ("ss_hot", 8.2)],
    [("ss_hot", 8.2), ("tt", 9.1)],
])
def test_both_orders_and_senses(pairs):
    assert worst(pairs, "min") == ("ss_hot", 8.2)
    assert worst(pairs, "max") == ("tt", 9.1)
    assert worst(dict(pairs), "min") == ("ss_hot", 8.2)
    assert worst(dict(pairs), "max") == ("tt", 9.1)


def test_negative_values_and_samples():
    samples = {seed: -30 + 0.5 * seed for seed in range(16)}
    assert worst(samples, "max") == (15, -22.5)
    assert worst(samples, "min") == (0, -30.0)


def test_first_of_a_tie_wins():
    assert worst([("a", 1.0), ("b", 1.0)], "min") == ("a", 1.0)


@pytest.mark.parametrize("values", [[], {}, [("tt", math.nan)], {"tt": 1.0, "ff_hot": float("nan")},
                                    [("tt", None)], [("tt", "")]])
def test_unusable_values_raise(values):
    with pytest.raises(ValueError):
        worst(values, "min")


def test_unknown_sense_raises():
    with pytest.raises(ValueError):
        worst([("tt", 1.0)], "lowest")


def test_command(tmp_path):
    table = tmp_path / "results.csv"
    table.write_text("row,where,value,unit\n"
                     "pout,tt,9.1,dBm\n"
                     "pout,ss_hot,8.2,dBm\n"
                     "h2,tt,-31,dBc\n"
                     "h2,ss_hot,-28.5,dBc\n")
    process = run_module("jestx.worst", table, "pout", "min")
    assert process.returncode == 0, process.stderr
    assert process.stdout == "pout = 8.2 dBm at ss_hot\n"
    process = run_module("jestx.worst", table, "h2", "max")
    assert process.stdout == "h2 = -28.5 dBc at ss_hot\n"

    assert "not in" in assert_failed(run_module("jestx.worst", table, "pae", "min"))
    table.write_text("row,where,value,unit\npout,tt,,dBm\npout,ss_hot,8.2,dBm\n")
    assert "not a number" in assert_failed(run_module("jestx.worst", table, "pout", "min"))
