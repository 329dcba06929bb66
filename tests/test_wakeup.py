import numpy as np
import pytest

from conftest import F0, PERIOD, assert_failed, figures, run_module, uneven_time, write_raw
from jestx import MeasureError, wakeup

PERIODS = 32
VDD = 1.8
RISE = 40.5e-9
FALL = 600.5e-9
STOP = 750e-9
ONE_DB = 10 ** (-1 / 20)


def enable(t, rise=RISE, fall=FALL):
    """en ramping through half of VDD at rise and at fall, 1 ns ramps."""
    up = np.clip((t - rise) / 1e-9 + 0.5, 0, 1)
    down = np.clip((fall - t) / 1e-9 + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def wake_record(envelope, en=None, stop=STOP, seed=3):
    t = uneven_time(stop, max_step=10e-12, seed=seed)
    return {
        "time": t,
        "vout": envelope(t) * np.cos(2 * np.pi * F0 * t + 0.3),
        "ven": enable(t) if en is None else en(t),
    }


def window_start(periods_before_fall):
    return FALL - periods_before_fall * PERIOD


def exponential(delay_on=20e-9, tau_on=40e-9, delay_off=5e-9, tau_off=10e-9):
    def envelope(t):
        on = np.where(t > RISE + delay_on, 1 - np.exp(-(t - RISE - delay_on) / tau_on), 0)
        off = np.where(t > FALL + delay_off, np.exp(-(t - FALL - delay_off) / tau_off), 1)
        return on * off
    return envelope


def test_exponential_turn_on_and_off():
    result = wakeup.measure_vectors(wake_record(exponential()), F0, PERIODS)
    settle = 20e-9 - 40e-9 * np.log(1 - ONE_DB)
    quiet = 5e-9 + 10e-9 * np.log(10 ** 1.5)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["wakeup_ns"] == pytest.approx(settle * 1e9, abs=PERIOD * 1e9)
    assert result["shutdown_ns"] == pytest.approx(quiet * 1e9, abs=PERIOD * 1e9)
    assert result["t_en_rise_ns"] == pytest.approx(RISE * 1e9, abs=1e-3)
    assert result["t_en_fall_ns"] == pytest.approx(FALL * 1e9, abs=1e-3)


def test_step_turn_on_is_exact():
    # the step lands half way into a window, so that window reads 6 dB low
    step_on = window_start(300) + PERIOD / 2
    step_off = FALL + 3.25 * PERIOD

    def envelope(t):
        return 2.0 * ((t > step_on) & (t < step_off))

    result = wakeup.measure_vectors(wake_record(envelope), F0, PERIODS)
    assert result["pout_dbm"] == pytest.approx(10 + 20 * np.log10(2), abs=0.05)
    assert result["wakeup_ns"] == pytest.approx((step_on + PERIOD / 2 - RISE) * 1e9, abs=1e-6)
    assert result["shutdown_ns"] == pytest.approx(5 * PERIOD * 1e9, abs=1e-6)


def test_overshoot_counts_until_it_ends():
    step_on = window_start(900)
    overshoot_end = window_start(400) + PERIOD / 3

    def envelope(t):
        return np.where(t < step_on, 0, np.where(t < overshoot_end, 1.3, 1.0)) * (t < FALL)

    result = wakeup.measure_vectors(wake_record(envelope), F0, PERIODS)
    assert result["wakeup_ns"] == pytest.approx((window_start(399) - RISE) * 1e9, abs=1e-6)


def test_falling_edge_is_not_taken_for_rising():
    result = wakeup.measure_vectors(wake_record(exponential()), F0, PERIODS)
    assert result["t_en_rise_ns"] < result["t_en_fall_ns"]

    def inverted(t):
        return VDD - enable(t)

    with pytest.raises(MeasureError, match="no falling edge"):
        wakeup.measure_vectors(wake_record(exponential(), en=inverted), F0, PERIODS)


def test_enable_never_high():
    with pytest.raises(MeasureError, match="en never rises"):
        wakeup.measure_vectors(wake_record(exponential(), en=np.zeros_like), F0, PERIODS)


def test_envelope_that_never_settles():
    def wobbling(t):
        return exponential()(t) * (1 + 0.3 * np.sin(2 * np.pi * t / 50e-9))

    with pytest.raises(MeasureError, match="not within 1 dB"):
        wakeup.measure_vectors(wake_record(wobbling), F0, PERIODS)


def test_output_before_enable():
    def always(t):
        return np.where(t < FALL, 1.0, 0.0)

    with pytest.raises(MeasureError, match="before en rises"):
        wakeup.measure_vectors(wake_record(always), F0, PERIODS)


def test_output_that_stays_on():
    def stays(t):
        return exponential()(np.minimum(t, FALL))

    with pytest.raises(MeasureError, match="30 dB"):
        wakeup.measure_vectors(wake_record(stays), F0, PERIODS)


def test_too_few_periods_before_en_falls():
    record = wake_record(exponential())
    with pytest.raises(MeasureError, match="2000 needed"):
        wakeup.measure_vectors(record, F0, 2000)


# COMMAND LINE

def test_command(tmp_path):
    path = write_raw(tmp_path / "pa_wakeup.raw", wake_record(exponential()))
    process = run_module("jestx.wakeup", path)
    assert process.returncode == 0, process.stderr
    result = figures(process.stdout)
    assert list(result) == ["pout_dbm", "wakeup_ns", "shutdown_ns", "t_en_rise_ns", "t_en_fall_ns"]
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)


def test_command_reads_signoff_dir(tmp_path):
    write_raw(tmp_path / "pa_wakeup.raw", wake_record(exponential()))
    process = run_module("jestx.wakeup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert process.returncode == 0, process.stderr


def test_command_failures(tmp_path):
    record = wake_record(exponential())
    path = write_raw(tmp_path / "pa_wakeup.raw", record)
    path.write_bytes(path.read_bytes()[:-3])
    assert "cut off" in assert_failed(run_module("jestx.wakeup", path))

    path = write_raw(tmp_path / "pa_wakeup.raw", record)
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags real", 1))
    assert_failed(run_module("jestx.wakeup", path))

    assert_failed(run_module("jestx.wakeup", tmp_path / "absent.raw"))

    path = write_raw(tmp_path / "pa_wakeup.raw", {"time": record["time"], "vout": record["vout"]})
    assert "ven" in assert_failed(run_module("jestx.wakeup", path))

    record["vout"][100] = np.nan
    path = write_raw(tmp_path / "pa_wakeup.raw", record)
    assert "vout" in assert_failed(run_module("jestx.wakeup", path))

    def wobbling(t):
        return exponential()(t) * (1 + 0.3 * np.sin(2 * np.pi * t / 50e-9))

    path = write_raw(tmp_path / "pa_wakeup.raw", wake_record(wobbling))
    assert "1 dB" in assert_failed(run_module("jestx.wakeup", path))
