import numpy as np
import pytest

from conftest import write_raw
from jestx import MeasureError, raw


def record():
    t = np.linspace(0, 1e-9, 11)
    return {"time": t, "vout": np.sin(t * 1e10), "iin": -t * 1e6}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vectors = record()
    path = write_raw(tmp_path / "r.raw", vectors, binary=binary)
    loaded = raw.load(path, ["vout", "iin"])
    for name, values in vectors.items():
        np.testing.assert_allclose(loaded[name], values, rtol=1e-14, atol=0)


def test_names_ignore_case_and_ngspice_wrapping(tmp_path):
    vectors = record()
    path = write_raw(tmp_path / "r.raw",
                     {"TIME": vectors["time"], "v(VOUT)": vectors["vout"], "i(iin)": vectors["iin"]})
    loaded = raw.load(path, ["vout", "IIN"])
    np.testing.assert_array_equal(loaded["vout"], vectors["vout"])
    np.testing.assert_array_equal(loaded["IIN"], vectors["iin"])


def test_second_plot(tmp_path):
    first = write_raw(tmp_path / "a.raw", {"time": np.arange(3.0), "other": np.zeros(3)})
    second = write_raw(tmp_path / "b.raw", record(), binary=False)
    joined = tmp_path / "joined.raw"
    joined.write_bytes(first.read_bytes() + second.read_bytes())
    assert len(raw.read(joined)) == 2
    np.testing.assert_allclose(raw.load(joined, ["vout"])["vout"], record()["vout"], rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False])
def test_fewer_points_than_header(tmp_path, binary):
    path = write_raw(tmp_path / "r.raw", record(), binary=binary, points=12)
    with pytest.raises(MeasureError, match="cut off"):
        raw.read(path)


def test_binary_block_cut(tmp_path):
    path = write_raw(tmp_path / "r.raw", record())
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(MeasureError, match="cut off"):
        raw.read(path)


@pytest.mark.parametrize("damage", [
    (b"No. Points: 11", b"No. Points: eleven"),
    (b"Title:", b"\x89PNG\r"),
    (b"Flags: real", b"Flags: sideways"),
    (b"\t1\tvout\tvoltage", b"\t7\tvout\tvoltage"),
    (b"No. Variables: 3\n", b""),
    (b"Binary:\n", b"Binary\n"),
])
def test_garbled_header(tmp_path, damage):
    path = write_raw(tmp_path / "r.raw", record())
    text = path.read_bytes()
    assert damage[0] in text
    path.write_bytes(text.replace(damage[0], damage[1], 1))
    with pytest.raises(MeasureError):
        raw.read(path)


def test_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")
    path = write_raw(tmp_path / "r.raw", record())
    with pytest.raises(MeasureError, match="vsup is missing"):
        raw.load(path, ["vout", "vsup"])


def test_nan_and_reversed_time(tmp_path):
    vectors = record()
    vectors["vout"][4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        raw.load(write_raw(tmp_path / "nan.raw", vectors), ["vout"])
    vectors = record()
    vectors["time"][[3, 4]] = vectors["time"][[4, 3]]
    with pytest.raises(MeasureError, match="decreases"):
        raw.load(write_raw(tmp_path / "back.raw", vectors), ["vout"])
