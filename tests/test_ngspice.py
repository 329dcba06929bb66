import shutil
import subprocess

import pytest

from conftest import CASES, PERIOD, figures, run_module

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def simulate(deck, folder):
    process = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr


def test_steady_record_from_ngspice(tmp_path):
    simulate("steady_tones.sp", tmp_path)
    process = run_module("jestx.steady", env={"SIGNOFF_DIR": str(tmp_path)})
    assert process.returncode == 0, process.stderr
    result = figures(process.stdout)

    # supply of 1.8 V behind 1 ohm, so each branch loses its share of the drop
    pdrv = 1.8 * 2 - (14.4 * 2 + 1**2 / 2) * 1e-3
    pstage = 1.8 * 12 - (14.4 * 12 + 8**2 / 2) * 1e-3
    pbias = 1.8 * 0.4 - 14.4 * 0.4 * 1e-3
    pdc = pdrv + pstage + pbias

    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["pin_dbm"] == pytest.approx(0.0, abs=0.05)
    assert result["h2_dbc"] == pytest.approx(-30, abs=0.2)
    assert result["h3_dbc"] == pytest.approx(-40, abs=0.2)
    assert result["spur_dbc"] == pytest.approx(-45, abs=0.2)
    assert result["pdrv_mw"] == pytest.approx(pdrv, rel=1e-3)
    assert result["pstage_mw"] == pytest.approx(pstage, rel=1e-3)
    assert result["pbias_mw"] == pytest.approx(pbias, rel=1e-3)
    assert result["pdc_mw"] == pytest.approx(pdc, rel=1e-3)
    assert result["pae_pct"] == pytest.approx(100 * (10 - 1) / pdc, rel=2e-3)


def test_wakeup_record_from_ngspice(tmp_path):
    simulate("wakeup_tone.sp", tmp_path)
    process = run_module("jestx.wakeup", env={"SIGNOFF_DIR": str(tmp_path)})
    assert process.returncode == 0, process.stderr
    result = figures(process.stdout)

    # 1 dB is reached 2.219 time constants into an exponential rise, and
    # 30 dB is reached 3.454 time constants into an exponential decay
    assert result["t_en_rise_ns"] == pytest.approx(10.5, abs=1e-3)
    assert result["t_en_fall_ns"] == pytest.approx(71.5, abs=1e-3)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["wakeup_ns"] == pytest.approx(4.5 + 5 * 2.2188, abs=PERIOD * 1e9)
    assert result["shutdown_ns"] == pytest.approx(1.5 + 2 * 3.4539, abs=PERIOD * 1e9)
