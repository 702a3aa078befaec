# ---------------------------------------------------------------------------
# test_table.py : wrdata table reader against fresh simulator output
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dhow import MeasureError
from dhow.raw import read_raw
from dhow.table import read_table

CASES = Path(__file__).parent / "cases"
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run([NGSPICE, "-b", str(CASES / "rc_step.sp")], cwd=folder, check=True,
                   timeout=60, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return folder


def rewritten(run, tmp_path, change):
    lines = (run / "rc_step.txt").read_text().splitlines()
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# ---- Readable table --------------------------------------------------------

def test_wrdata_matches_raw(run):
    table = read_table(run / "rc_step.txt")
    plot = read_raw(run / "rc_step_binary.raw")

    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)"]
    for name in table:
        assert table[name].size == plot["time"].size
        assert np.allclose(table[name], plot[name], rtol=1e-7, atol=1e-20)
    assert table["v(b)"][-1] == pytest.approx(1 - np.exp(-6.9), abs=2e-3)


def test_blank_lines_are_skipped(run, tmp_path):
    path = rewritten(run, tmp_path, lambda lines: lines[:3] + [""] + lines[3:] + ["", ""])
    assert read_table(path)["time"].size == read_table(run / "rc_step.txt")["time"].size


# ---- Tables that must fail -------------------------------------------------

def test_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n\n")
    with pytest.raises(MeasureError, match="empty"):
        read_table(tmp_path / "empty.txt")


def test_header_without_rows(run, tmp_path):
    path = rewritten(run, tmp_path, lambda lines: lines[:1])
    with pytest.raises(MeasureError, match="rows"):
        read_table(path)


def test_no_header(run, tmp_path):
    path = rewritten(run, tmp_path, lambda lines: lines[1:])
    with pytest.raises(MeasureError, match="header"):
        read_table(path)


def test_ragged_row(run, tmp_path):
    def short(lines):
        lines[20] = " ".join(lines[20].split()[:-1])
        return lines

    path = rewritten(run, tmp_path, short)
    with pytest.raises(MeasureError, match="line 21"):
        read_table(path)


@pytest.mark.parametrize("field", ["abc", "1.0e-0x", "nan", "inf"])
def test_bad_number(run, tmp_path, field):
    def replace(lines):
        fields = lines[30].split()
        fields[2] = field
        lines[30] = " ".join(fields)
        return lines

    path = rewritten(run, tmp_path, replace)
    with pytest.raises(MeasureError):
        read_table(path)


def test_duplicate_names(tmp_path):
    path = tmp_path / "complex.txt"
    path.write_text(" frequency v(b) v(b)\n 1e6 0.99 -0.006\n 1e7 0.96 -0.06\n")
    with pytest.raises(MeasureError, match="duplicate"):
        read_table(path)
