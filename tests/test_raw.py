from pathlib import Path

import numpy as np
import pytest

from isaro.raw import RawFileError, read_raw
from rawwriter import write_raw



def test_real_ngspice_file(rc_raw):
    vectors = read_raw(rc_raw / "rc_bin.raw", ["time", "v(a)", "i(vsrc)"])
    assert vectors["time"][-1] == pytest.approx(2e-9)
    assert len(vectors["v(a)"]) == len(vectors["time"])

    # divider current leaves the source's + node, so i(vsrc) reads negative
    peak = np.argmax(vectors["v(a)"])
    assert vectors["i(vsrc)"][peak] < 0


def test_names_are_case_blind(tmp_path):
    write_raw(tmp_path / "x.raw", {"time": [0, 1e-9], "V(Port)": [1.0, 2.0]})
    assert read_raw(tmp_path / "x.raw", ["v(port)"])["v(port)"][1] == 2.0


def test_fewer_points_than_header(tmp_path):
    write_raw(tmp_path / "x.raw", {"time": [0, 1e-9, 2e-9], "v(a)": [0, 1, 2]}, points=4)
    with pytest.raises(RawFileError, match="promises"):
        read_raw(tmp_path / "x.raw")


def test_cut_final_record(tmp_path, rc_raw):
    data = (rc_raw / "rc_bin.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data[:-5])
    with pytest.raises(RawFileError, match="promises"):
        read_raw(tmp_path / "x.raw")


def test_garbled_header(tmp_path, rc_raw):
    data = (rc_raw / "rc_bin.raw").read_bytes()
    (tmp_path / "x.raw").write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "x.raw")
    (tmp_path / "y.raw").write_bytes(b"\x00\x01garbage" + data[200:])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "y.raw")


def test_missing_vector(rc_raw):
    with pytest.raises(RawFileError, match="missing"):
        read_raw(rc_raw / "rc_bin.raw", ["time", "v(port)"])


def test_ascii_matches_binary(rc_raw):
    binary = read_raw(rc_raw / "rc_bin.raw")
    ascii_ = read_raw(rc_raw / "rc_asc.raw")
    assert set(binary) == set(ascii_)
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-12, atol=1e-24)
