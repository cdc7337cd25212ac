import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from grulatch.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the raw-file tests cannot make their input")
    work = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", work)
    proc = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=work,
                          capture_output=True, text=True, timeout=60)
    raw = work / "rc_step.raw"
    assert proc.returncode == 0 and raw.is_file(), proc.stdout + proc.stderr
    return raw


def test_reads_an_ngspice_raw_file(rc_raw):
    w = read_raw(rc_raw, need=["v(b)"])
    t, vb = w.x, w["V(b)"]
    assert w.axis == "time"
    # After 5 time constants from the 1 ns step, V(b) is within 1% of 1 V.
    assert np.interp(6e-9, t, vb) == pytest.approx(1.0, abs=0.01)
    # At one time constant after the step's mid-point, about 63%.
    assert np.interp(2.05e-9, t, vb) == pytest.approx(0.632, abs=0.03)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "none.raw")


def test_empty_file_fails(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(p)


def test_garbage_file_fails(tmp_path):
    p = tmp_path / "garbage.raw"
    p.write_bytes(b"\x00\x13garb")
    with pytest.raises(RawFileError, match="header"):
        read_raw(p)


def test_truncated_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    p = tmp_path / "truncated.raw"
    p.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError):
        read_raw(p)


def test_header_only_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    head = data[: data.index(b"Binary:") + len(b"Binary:\n")]
    p = tmp_path / "header_only.raw"
    p.write_bytes(head)
    with pytest.raises(RawFileError):
        read_raw(p)


def test_missing_trace_fails(rc_raw):
    with pytest.raises(RawFileError, match="no trace"):
        read_raw(rc_raw, need=["v(out)"])
