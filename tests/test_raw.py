# ---------------------------------------------------------------------------
# test_raw.py : ngspice raw reader against fresh simulator output
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dhow import MeasureError
from dhow.raw import read_raw

CASES = Path(__file__).parent / "cases"
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"

TAU = 1e-9
STEP_START = 1e-9
STEP_RISE = 0.1e-9
STOP = 8e-9


def step_input(t):
    return np.clip((t - STEP_START) / STEP_RISE, 0, 1)


def ramp_response(s):
    return s - TAU * (1 - np.exp(-s / TAU))


def step_output(t):
    start = np.clip(t - STEP_START, 0, None)
    end = np.clip(t - STEP_START - STEP_RISE, 0, None)
    return (ramp_response(start) - ramp_response(end)) / STEP_RISE


# ---- Simulator runs --------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    commands = [
        [NGSPICE, "-b", str(CASES / "rc_step.sp")],
        [NGSPICE, "-b", "-r", "rc_batch.raw", str(CASES / "rc_batch.sp")],
    ]
    for command in commands:
        subprocess.run(command, cwd=folder, check=True, timeout=60,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder


def garbled(runs, tmp_path, name, change):
    path = tmp_path / name
    path.write_bytes(change((runs / name).read_bytes()))
    return path


def check_rc_step(plot):
    assert sorted(plot) == ["i(v1)", "time", "v(a)", "v(b)"]
    t = plot["time"]
    assert t[0] == 0
    assert t[-1] == pytest.approx(STOP, rel=1e-12)
    assert t.size > 400

    assert np.allclose(plot["v(a)"], step_input(t), rtol=0, atol=1e-9)
    assert np.allclose(plot["v(b)"], step_output(t), rtol=0, atol=1e-4)

    # The source delivers current into the RC, so ngspice reports it negative
    expected = -(plot["v(a)"] - plot["v(b)"]) / 1e3
    assert np.allclose(plot["i(v1)"], expected, rtol=0, atol=1e-12)
    assert plot["i(v1)"][np.argmin(np.abs(t - 1.1e-9))] < -0.8e-3


# ---- Readable files --------------------------------------------------------

def test_binary(runs):
    check_rc_step(read_raw(runs / "rc_step_binary.raw"))


def test_ascii(runs):
    text_plot = read_raw(runs / "rc_step_ascii.raw")
    check_rc_step(text_plot)

    binary_plot = read_raw(runs / "rc_step_binary.raw")
    for name in binary_plot:
        assert np.allclose(text_plot[name], binary_plot[name], rtol=1e-13, atol=1e-25)


def test_batch_file_takes_the_transient(runs):
    check_rc_step(read_raw(runs / "rc_batch.raw"))


# ---- Files that must fail --------------------------------------------------

def test_missing_and_empty(runs, tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "empty.raw")


def test_not_a_transient(runs):
    with pytest.raises(MeasureError, match="complex"):
        read_raw(runs / "rc_step_ac.raw")
    with pytest.raises(MeasureError, match="time"):
        read_raw(runs / "rc_step_op.raw")


def test_truncated_binary(runs, tmp_path):
    path = garbled(runs, tmp_path, "rc_step_binary.raw", lambda data: data[:-16])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def points_by(data, change):
    match = re.search(rb"No\. Points: *(\d+)", data)
    points = str(int(match.group(1)) + change).encode()
    return data[:match.start(1)] + points + data[match.end(1):]


@pytest.mark.parametrize("change, message", [(-1, "continue past"), (1, "truncated")])
def test_miscounted_binary(runs, tmp_path, change, message):
    path = garbled(runs, tmp_path, "rc_step_binary.raw", lambda data: points_by(data, change))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_non_finite_binary(runs, tmp_path):
    def poison(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n") + 8 * 4 * 100
        return data[:start] + b"\xff" * 8 + data[start + 8:]

    path = garbled(runs, tmp_path, "rc_step_binary.raw", poison)
    with pytest.raises(MeasureError, match="non-finite"):
        read_raw(path)


def test_garbled_ascii(runs, tmp_path):
    def letters(data):
        start = data.index(b"Values:")
        middle = data.index(b"e-", start + len(data) // 2)
        return data[:middle] + b"x-" + data[middle + 2:]

    path = garbled(runs, tmp_path, "rc_step_ascii.raw", letters)
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(path)

    path = garbled(runs, tmp_path, "rc_step_ascii.raw", lambda data: data[:data.rindex(b"\n\t")])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbled_header(runs, tmp_path):
    def header(data):
        return data.replace(b"Variables:\n\t0\ttime", b"Variables:\n\ttime", 1)

    path = garbled(runs, tmp_path, "rc_step_binary.raw", header)
    with pytest.raises(MeasureError, match="variable"):
        read_raw(path)

    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(MeasureError):
        read_raw(path)
