# ----------------------------------------------------------------------------
# test_rawfile.py      Raw reader on synthetic and broken files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from caeltone import MeasureError
from caeltone.rawfile import read_raw


# ============================================================================
# Synthetic raw writer
# ============================================================================

def write_raw(path, columns, flags="real"):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())
    return path


@pytest.fixture
def raw(tmp_path):
    time = np.array([0.0, 0.4e-12, 1.3e-12, 2.0e-12])
    return write_raw(tmp_path / "plain.raw", {"time": time, "vant": [1.0, -2.0, 3.0, -4.0], "v(vgate)": [5.0, 6.0, 7.0, 8.0]})


# ============================================================================
# Reading
# ============================================================================

def test_round_trip(raw):
    result = read_raw(raw)
    assert result.names == ["time", "vant", "v(vgate)"]
    assert result.time[2] == 1.3e-12
    assert list(result.vector("vant")) == [1.0, -2.0, 3.0, -4.0]
    assert list(result.vector("VANT")) == [1.0, -2.0, 3.0, -4.0]


def test_let_copy_spelled_as_voltage(raw):
    assert list(read_raw(raw).vector("vgate")) == [5.0, 6.0, 7.0, 8.0]


def test_unknown_vector(raw):
    with pytest.raises(MeasureError, match="no vector vout"):
        read_raw(raw).vector("vout")


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nan_or_inf_in_vector(tmp_path, bad):
    path = write_raw(tmp_path / "bad.raw", {"time": [0.0, 1e-12, 2e-12], "vant": [0.0, bad, 0.0]})
    with pytest.raises(MeasureError, match="NaN or inf"):
        read_raw(path).vector("vant")


# ============================================================================
# Broken files
# ============================================================================

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_body(raw):
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes"):
        read_raw(raw)


def test_trailing_bytes(raw):
    raw.write_bytes(raw.read_bytes() + bytes(8))
    with pytest.raises(MeasureError, match="bytes"):
        read_raw(raw)


def test_truncated_header(raw):
    raw.write_bytes(raw.read_bytes()[:100])
    with pytest.raises(MeasureError, match="Binary"):
        read_raw(raw)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 4", b"No. Points: four"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency"),
    (b"\t1\tvant", b"\t7\tvant"),
    (b"Flags: real", b"Flags: complex"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis"),
    (b"Title: synthetic", b"Title: \xff\xfe"),
])
def test_garbled_header(raw, old, new):
    content = raw.read_bytes()
    assert old in content
    raw.write_bytes(content.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(raw)


def test_time_must_ascend(tmp_path):
    path = write_raw(tmp_path / "back.raw", {"time": [0.0, 2e-12, 1e-12], "vant": [0.0, 0.0, 0.0]})
    with pytest.raises(MeasureError, match="ascending"):
        read_raw(path)
