import numpy as np
import pytest

from conftest import write_raw
from ostler import raw


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "a.raw"
    write_raw(path, {"time": time, "v(xdut.bst)": 2 * time, "i(vpvdd)": -time}, binary)
    data = raw.read(path)
    assert set(data) == {"time", "xdut.bst", "i(vpvdd)"}
    assert np.allclose(data["xdut.bst"], 2 * time)
    assert np.allclose(data["i(vpvdd)"], -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


def test_cut_binary_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.arange(5.0), "v(a)": np.ones(5)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_ascii_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, {"time": np.arange(3.0), "v(a)": np.ones(3)}, binary=False)
    path.write_text(path.read_text().replace("1.000000000000000e+00", "one", 1))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_header_only_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
