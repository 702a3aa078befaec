# ---------------------------------------------------------------------------
# test_lock_transient.py : loop bench lock transient reader
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dhow import MeasureError
from dhow.lock_transient import corner_paths, read_lock_transient

CASE = Path(__file__).parent / "cases" / "lock_transient.csv"


def rewritten(tmp_path, change, name="lock_transient.csv"):
    path = tmp_path / name
    path.write_text("\n".join(change(CASE.read_text().splitlines())) + "\n")
    return path


# ---- Known answer ----------------------------------------------------------

def test_known_answer():
    table = read_lock_transient(CASE)
    assert list(table) == ["time_us", "phase_error_ps", "vctrl_v"]
    assert np.array_equal(table["time_us"], [0.0, 0.02, 0.04, 0.06])
    assert np.array_equal(table["phase_error_ps"], [2000.0, 1912.5, 1830.0, -12.5])
    assert table["vctrl_v"][-1] == 0.8180


def test_run_folder(tmp_path):
    for corner in ("typical", "slow", "fast"):
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "lock_transient.csv").write_text(CASE.read_text())
    paths = corner_paths(tmp_path)
    assert list(paths) == ["typical", "slow", "fast"]
    assert paths["slow"] == tmp_path / "spec" / "loop" / "slow" / "lock_transient.csv"
    (tmp_path / "spec" / "loop" / "fast" / "lock_transient.csv").unlink()
    with pytest.raises(MeasureError, match="fast"):
        corner_paths(tmp_path)


# ---- Tables that must fail -------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_lock_transient(tmp_path / "lock_transient.csv")


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[1:], "first line"),
    (lambda lines: ["time_us,vctrl_v,phase_error_ps"] + lines[1:], "first line"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: lines[:2] + ["0.04,1830.0"] + lines[3:], "line 3 has 2 fields"),
    (lambda lines: lines[:2] + ["0.04,18x0.0,0.8175"] + lines[3:], "line 3 holds"),
    (lambda lines: lines[:2] + ["0.04,nan,0.8175"] + lines[3:], "not finite"),
    (lambda lines: lines[:2] + ["0.00,1830.0,0.8175"] + lines[3:], "does not rise"),
])
def test_garbled(tmp_path, change, words):
    with pytest.raises(MeasureError, match=words):
        read_lock_transient(rewritten(tmp_path, change))
