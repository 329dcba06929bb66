import numpy as np
import pytest

from conftest import F0, uneven_time
from jestx import MeasureError, levels

PERIODS = 32
VDD = 1.8
PACKETS = ((50.5e-9, 400.5e-9), (580.5e-9, 930.5e-9))
STOP = 1050e-9


def enable(t, pairs=PACKETS):
    en = np.zeros_like(t)
    for rise, fall in pairs:
        up = np.clip((t - rise) / 1e-9 + 0.5, 0, 1)
        down = np.clip((fall - t) / 1e-9 + 0.5, 0, 1)
        en = np.maximum(en, np.minimum(up, down))
    return VDD * en


def record(amplitudes, pairs=PACKETS, delay=100e-9, seed=5):
    """Output switched on delay after each rise and off at each fall."""
    t = uneven_time(STOP, max_step=10e-12, seed=seed)
    envelope = np.zeros_like(t)
    for amplitude, (rise, fall) in zip(amplitudes, pairs):
        envelope += amplitude * ((t > rise + delay) & (t < fall))
    return {"time": t, "vout": envelope * np.cos(2 * np.pi * F0 * t), "ven": enable(t, pairs)}


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def test_both_levels_and_their_step():
    result = levels.measure_vectors(record((2.0, 1.0)), F0, PERIODS)
    assert result["pout_high_dbm"] == pytest.approx(dbm(2.0), abs=0.05)
    assert result["pout_low_dbm"] == pytest.approx(dbm(1.0), abs=0.05)
    assert result["level_step_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert result["wakeup_low_ns"] == pytest.approx(100, abs=1)


def test_one_packet_is_refused():
    with pytest.raises(MeasureError, match="1 packets, 2 expected"):
        levels.measure_vectors(record((2.0,), pairs=PACKETS[:1]), F0, PERIODS)


def test_second_packet_still_on_is_refused():
    pairs = (PACKETS[0], (580.5e-9, 2e-6))
    with pytest.raises(MeasureError, match="no falling edge"):
        levels.measure_vectors(record((2.0, 1.0), pairs=pairs), F0, PERIODS)
