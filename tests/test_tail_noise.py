# ---------------------------------------------------------------------------
# test_tail_noise.py : tail currents, K' and relative noise of benches/tail_noise.py
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tail_noise", ROOT / "benches" / "tail_noise.py")
tail_noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tail_noise)


def log(p_mid=-2.0e-3, n_mid=-1.9e-3, p_step=60e-6, n_step=70e-6):
    """ngspice's prints: the source currents are negative, the tails grow with vctrl."""
    lines = [f"tail_p_mid = {p_mid:e}", f"tail_n_mid = {n_mid:e}",
             f"tail_p_high = {p_mid - p_step:e}", f"tail_n_high = {n_mid - n_step:e}",
             f"tail_p_low = {p_mid + p_step:e}", f"tail_n_low = {n_mid + n_step:e}"]
    return "\n".join(lines) + "\n"


def flicker(level_db_at_1m=-130.0):
    """A 1/f spectrum, 10 dB a decade, from 10 kHz to 10 MHz."""
    freq = np.logspace(4, 7, 61)
    return freq, 10 ** (level_db_at_1m / 10) * 1e6 / freq


def test_known_answer():
    found = tail_noise.figures(log(), flicker())
    assert found["tail_p_ua"] == pytest.approx(2000.0)
    assert found["tail_n_ua"] == pytest.approx(1900.0)
    # K' = mean over both sides of (I(0.9) - I(0.8)) / I(0.85) / 0.1 V
    expected = (120e-6 / 2.0e-3 + 140e-6 / 1.9e-3) / 2 / 0.1
    assert found["kprime_per_v"] == pytest.approx(expected, rel=1e-6)
    assert found["rel_db"] == pytest.approx([-120.0, -130.0, -133.0103], abs=0.01)


def test_sign_of_the_gain():
    # a current that falls with vctrl gives a negative K', not its magnitude
    found = tail_noise.figures(log(p_step=-60e-6, n_step=-70e-6), flicker())
    assert found["kprime_per_v"] < 0


def test_a_factor_of_two_shows():
    single = tail_noise.figures(log(), flicker(-130.0))
    double = tail_noise.figures(log(), flicker(-130.0 + 10 * math.log10(2)))
    assert [b - a for a, b in zip(single["rel_db"], double["rel_db"])] == pytest.approx([3.0103] * 3, abs=0.01)


@pytest.mark.parametrize("drop", ["tail_p_high", "tail_n_mid"])
def test_missing_print_fails(drop):
    text = "\n".join(line for line in log().splitlines() if not line.startswith(drop))
    with pytest.raises(tail_noise.BudgetError):
        tail_noise.figures(text, flicker())


def test_printed_twice_fails():
    with pytest.raises(tail_noise.BudgetError):
        tail_noise.figures(log() + log(), flicker())


def test_short_sweep_fails():
    freq, psd = flicker()
    keep = freq < 1.5e6
    with pytest.raises(tail_noise.BudgetError):
        tail_noise.figures(log(), (freq[keep], psd[keep]))


def test_every_point_has_a_reference():
    assert set(tail_noise.REFERENCE) == set(tail_noise.POINTS)
