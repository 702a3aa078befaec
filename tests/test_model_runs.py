# ---------------------------------------------------------------------------
# test_model_runs.py : loop model runs on the typical parameter set
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_typical.params"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    # A missing build or parameter set fails here, never skips.
    assert run.BINARY.exists(), f"{run.BINARY} is missing, run make model"
    assert PARAMS.exists(), f"{PARAMS} is missing"
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def code(folder):
    return run.cal(PARAMS, folder)["cal_code"]


def test_relock_needs_the_pump(folder):
    # R10: the pump left off after standby must not pass as a relock
    good = run.relock(PARAMS, folder)
    assert 0 < good["relock_us"] < 10
    stuck = run.relock(PARAMS, folder, pump_stuck_off=True, name="relock_pump_off")
    assert stuck["relock_us"] == math.inf


def test_mismatch_raises_spur(folder, code):
    # R9: a 10 % sink mismatch lifts the 100 kHz spur far above the calibrated pump's
    calibrated = run.spur(PARAMS, folder, integer=14, fraction=131, trim=code)
    planted = run.spur(PARAMS, folder, integer=14, fraction=131, trim=code, mismatch=0.10)
    assert planted["offset_hz"] == pytest.approx(99945, abs=1)
    assert planted["spur_dbc"] > calibrated["spur_dbc"] + 10


def test_missing_key_fails(folder, tmp_path):
    kept = [line for line in PARAMS.read_text().splitlines() if not line.startswith("filter_r3_ohm")]
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(kept) + "\n")
    with pytest.raises(run.ModelError, match="filter_r3_ohm"):
        run.simulate(broken, folder, "broken", run.direct_options(run.read_params(PARAMS), 14.4, 32, 1e-6))


def test_ratio_assertion(folder, code):
    # a divider code under 8 is an invariant failure, and the run must not give figures
    with pytest.raises(run.MeasureError, match="assertions"):
        run.simulate(PARAMS, folder, "bad_ratio",
                     run.direct_options(run.read_params(PARAMS), 14.4, code, 3e-6, int=5))


def linear_step(params_path, code, times, step=2e-9):
    # phase error of the linear loop after a reference step, by the error transfer's step response
    import loop_linear

    loop = loop_linear.loop_at(loop_linear.read_params(params_path), 14.4, code=code)
    points, spacing = 2**16, 1e-9
    frequency = np.fft.rfftfreq(points, spacing)
    frequency[0] = 1e-3
    response = np.cumsum(np.fft.irfft(loop.error(frequency), points))
    return step * np.interp(times, spacing * np.arange(points), response)


def test_phase_step_against_linear_loop(folder, code):
    # The event model and the linear loop share only the parameter file, so a factor in the
    # pump, filter or ring gain shows as a different response.
    result = run.phase_step(PARAMS, folder, trim=code)
    times = result["times"]
    errors = result["errors"] - np.mean(result["errors"][-128:])
    expected = linear_step(PARAMS, code, times)
    early = times < 4e-6
    assert np.sqrt(np.mean((errors[early] - expected[early]) ** 2)) < 40e-12
    assert np.min(errors) == pytest.approx(np.min(expected), rel=0.15)


def test_sink_outside_trim_span(folder, tmp_path, code):
    # a sink table 25 % above its own, past the trim's 12 % span, is an invariant failure
    lines = []
    for line in PARAMS.read_text().splitlines():
        key, _, value = line.partition(" ")
        lines.append(f"{key} {float(value) * 1.25:.9g}" if key.startswith("pump_idn_a[") else line)
    scaled = tmp_path / "sink_high.params"
    scaled.write_text("\n".join(lines) + "\n")
    with pytest.raises(run.MeasureError, match="assertions"):
        run.simulate(scaled, folder, "sink_high", run.direct_options(run.read_params(PARAMS), 14.4, code, 1e-6))
    assert "outside the trim span" in (folder / "sink_high.out").read_text()
    assert "compliance" not in (folder / "sink_high.out").read_text()


def test_vcp_outside_compliance(folder, code):
    # a loop started with vctrl at 1.55 V, past vdd less 0.35 V, runs its pump outside the
    # pump's compliance, where the tables no longer hold
    options = run.direct_options(run.read_params(PARAMS), 14.4, code, 1e-6)
    options["vctrl0"] = "1.550000"
    with pytest.raises(run.MeasureError, match="assertions"):
        run.simulate(PARAMS, folder, "vcp_high", options)
    assert "outside the pump's compliance" in (folder / "vcp_high.out").read_text()
    assert "trim span" not in (folder / "vcp_high.out").read_text()
