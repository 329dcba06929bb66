import numpy as np
import pytest

from conftest import F0, PERIOD, assert_failed, figures, run_module, tone, uneven_time, write_raw
from jestx import MeasureError, spectrum, steady

PERIODS = 32


def bench_record(vout_terms=((1.0, 1.0),), periods=40, seed=1):
    """Vectors of a steady-state record, with vout a sum of (amplitude, harmonic) tones."""
    t = uneven_time(periods * PERIOD, seed=seed)
    omega_t = 2 * np.pi * F0 * t
    vout = sum(tone(t, amplitude, order * F0, 0.7 * order) for amplitude, order in vout_terms)
    return {
        "time": t,
        "vout": vout,
        "vin": 0.3 * np.cos(omega_t),
        "iin": 2e-3 * np.cos(omega_t + 0.4),
        "vsup": 1.8 + 0.05 * np.cos(omega_t),
        "idrv": 2e-3 + 1e-3 * np.cos(2 * omega_t),
        "istage": 12e-3 + 8e-3 * np.cos(omega_t),
        "ibias": np.full_like(t, 0.4e-3),
    }


# KNOWN POWERS
PIN_W = 0.3 * 2e-3 / 2 * np.cos(0.4)
PDRV_W = 1.8 * 2e-3
PSTAGE_W = 1.8 * 12e-3 + 0.05 * 8e-3 / 2
PBIAS_W = 1.8 * 0.4e-3
PDC_W = PDRV_W + PSTAGE_W + PBIAS_W


def dbc(level):
    return 10 ** (level / 20)


def test_one_volt_peak_is_ten_dbm():
    result = steady.measure_vectors(bench_record(), F0, PERIODS)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("max_step", [1e-12, 4e-12, 6e-12])
def test_fundamental_on_uneven_steps(max_step):
    t = uneven_time(PERIODS * PERIOD, max_step=max_step, seed=7)
    amplitude = abs(spectrum.fourier(t, tone(t, 1.0, F0, 1.1), 0, t[-1], [PERIODS])[0])
    assert 20 * np.log10(amplitude) == pytest.approx(0.0, abs=0.05)


def test_mean_is_not_doubled():
    t = uneven_time(PERIODS * PERIOD)
    mean = spectrum.fourier(t, 0.25 + tone(t, 1.0, F0), 0, t[-1], [0])[0]
    assert mean.real == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("spur_order", [1.5, 1 + 1 / 32, 0.25, 4 + 3 / 32])
def test_harmonics_and_spur(spur_order):
    terms = ((1.0, 1), (dbc(-30), 2), (dbc(-40), 3), (dbc(-45), spur_order))
    result = steady.measure_vectors(bench_record(terms), F0, PERIODS)
    assert result["h2_dbc"] == pytest.approx(-30, abs=0.2)
    assert result["h3_dbc"] == pytest.approx(-40, abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-45, abs=0.2)


def test_harmonics_are_not_spurs():
    terms = ((1.0, 1), (dbc(-20), 2), (dbc(-25), 3), (dbc(-30), 4), (dbc(-35), 5))
    result = steady.measure_vectors(bench_record(terms), F0, PERIODS)
    assert result["spur_dbc"] < -70


def test_supply_and_input_power():
    result = steady.measure_vectors(bench_record(), F0, PERIODS)
    pout_w = 1.0 / (2 * 50)
    assert result["pdrv_mw"] == pytest.approx(PDRV_W * 1e3, rel=1e-4)
    assert result["pstage_mw"] == pytest.approx(PSTAGE_W * 1e3, rel=1e-4)
    assert result["pbias_mw"] == pytest.approx(PBIAS_W * 1e3, rel=1e-4)
    assert result["pdc_mw"] == pytest.approx(PDC_W * 1e3, rel=1e-4)
    assert result["pin_dbm"] == pytest.approx(10 * np.log10(PIN_W / 1e-3), abs=0.005)
    assert result["pae_pct"] == pytest.approx(100 * (pout_w - PIN_W) / PDC_W, rel=1e-3)
    assert result["drain_eff_pct"] == pytest.approx(100 * pout_w / PSTAGE_W, rel=1e-3)


def test_supply_ripple_is_not_averaged_away():
    # vsup and istage share a ripple at f0 that adds 0.2 mW to the stage
    result = steady.measure_vectors(bench_record(), F0, PERIODS)
    assert result["pstage_mw"] - 1.8 * 12 == pytest.approx(0.2, rel=1e-3)


def test_reversed_input_current_is_refused():
    vectors = bench_record()
    vectors["iin"] = -vectors["iin"]
    with pytest.raises(MeasureError, match="iin"):
        steady.measure_vectors(vectors, F0, PERIODS)


def test_reversed_supply_currents_are_refused():
    vectors = bench_record()
    for name in ("idrv", "istage", "ibias"):
        vectors[name] = -vectors[name]
    with pytest.raises(MeasureError, match="supply power"):
        steady.measure_vectors(vectors, F0, PERIODS)


def test_only_the_last_periods_count():
    vectors = bench_record(periods=48)
    early = vectors["time"] < 15 * PERIOD
    vectors["vout"][early] *= 3
    vectors["istage"][early] *= 5
    result = steady.measure_vectors(vectors, F0, PERIODS)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["pstage_mw"] == pytest.approx(PSTAGE_W * 1e3, rel=1e-4)


# COMMAND LINE

EXPECTED = ["pout_dbm", "pin_dbm", "pdc_mw", "pdrv_mw", "pstage_mw", "pbias_mw",
            "pae_pct", "drain_eff_pct", "h2_dbc", "h3_dbc", "spur_dbc"]


@pytest.mark.parametrize("binary", [True, False])
def test_command_prints_every_figure(tmp_path, binary):
    terms = ((1.0, 1), (dbc(-30), 2), (dbc(-40), 3))
    path = write_raw(tmp_path / "pa_steady.raw", bench_record(terms), binary=binary)
    process = run_module("jestx.steady", path)
    assert process.returncode == 0, process.stderr
    result = figures(process.stdout)
    assert list(result) == EXPECTED
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["h2_dbc"] == pytest.approx(-30, abs=0.2)


def test_command_reads_signoff_dir(tmp_path):
    write_raw(tmp_path / "pa_steady.raw", bench_record())
    process = run_module("jestx.steady", env={"SIGNOFF_DIR": str(tmp_path)})
    assert process.returncode == 0, process.stderr
    assert figures(process.stdout)["pout_dbm"] == pytest.approx(10.0, abs=0.05)


def test_command_options(tmp_path):
    f0 = 1e9
    t = uneven_time(20 / f0, max_step=10e-12)
    vectors = bench_record()
    vectors = {name: np.interp(t, vectors["time"], values) for name, values in vectors.items()}
    vectors["time"] = t
    vectors["vout"] = tone(t, 2.0, f0) + tone(t, 2 * dbc(-30), 2 * f0)
    path = write_raw(tmp_path / "pa_steady.raw", vectors)
    process = run_module("jestx.steady", path, "--f0", f0, "--periods", 16)
    assert process.returncode == 0, process.stderr
    result = figures(process.stdout)
    assert result["pout_dbm"] == pytest.approx(10 + 20 * np.log10(2), abs=0.05)
    assert result["h2_dbc"] == pytest.approx(-30, abs=0.2)


def test_command_missing_file(tmp_path):
    assert "cannot read" in assert_failed(run_module("jestx.steady", tmp_path / "pa_steady.raw"))


def test_command_without_file_or_signoff_dir():
    assert "SIGNOFF_DIR" in assert_failed(run_module("jestx.steady"))


def test_command_truncated_binary(tmp_path):
    path = write_raw(tmp_path / "pa_steady.raw", bench_record())
    path.write_bytes(path.read_bytes()[:-100])
    assert "cut off" in assert_failed(run_module("jestx.steady", path))


def test_command_truncated_ascii(tmp_path):
    vectors = bench_record()
    path = write_raw(tmp_path / "pa_steady.raw", vectors, binary=False,
                     points=len(vectors["time"]) + 1)
    assert "cut off" in assert_failed(run_module("jestx.steady", path))


def test_command_garbled_header(tmp_path):
    path = write_raw(tmp_path / "pa_steady.raw", bench_record())
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 8", b"No. Variables: 8x", 1))
    assert_failed(run_module("jestx.steady", path))


def test_command_missing_vector(tmp_path):
    vectors = bench_record()
    del vectors["ibias"]
    path = write_raw(tmp_path / "pa_steady.raw", vectors)
    assert "ibias" in assert_failed(run_module("jestx.steady", path))


def test_command_nan(tmp_path):
    vectors = bench_record()
    vectors["istage"][-10] = np.nan
    path = write_raw(tmp_path / "pa_steady.raw", vectors)
    assert "istage" in assert_failed(run_module("jestx.steady", path))


def test_command_record_too_short(tmp_path):
    path = write_raw(tmp_path / "pa_steady.raw", bench_record(periods=40))
    assert "41 needed" in assert_failed(run_module("jestx.steady", path, "--periods", 41))


def test_command_bad_option(tmp_path):
    path = write_raw(tmp_path / "pa_steady.raw", bench_record())
    assert_failed(run_module("jestx.steady", path, "--f0", "-1"))
    assert_failed(run_module("jestx.steady", path, "--periods", "many"))
