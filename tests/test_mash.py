# ---------------------------------------------------------------------------
# test_mash.py : MASH 1-1-1 modulator against its difference equations
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "mash111.sv", ROOT / "tests" / "rtl" / "tb_mash111.sv"]


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path_factory.mktemp("mash") / "tb_mash111"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    return binary


def run_both(simulator, integer, fraction, cycles):
    """The ratio and ratio_late at reset and after each clock."""
    done = subprocess.run(["vvp", "-n", str(simulator), f"+int={integer}", f"+frac={fraction}", f"+cycles={cycles}"],
                          capture_output=True, text=True, check=True)
    reset = [[int(word) for word in line.split()[1:]] for line in done.stdout.splitlines() if line.startswith("reset ")]
    rows = [[int(word) for word in line.split()[1:]] for line in done.stdout.splitlines() if line.startswith("ratio ")]
    assert len(reset) == 1 and len(rows) == cycles, done.stdout[-400:]
    assert all(len(row) == 2 for row in reset + rows), done.stdout[-400:]
    return np.array(reset[0]), np.array(rows)


def run(simulator, integer, fraction, cycles):
    reset, rows = run_both(simulator, integer, fraction, cycles)
    return reset[0], rows[:, 0]


LATE = 3                                # ring edges taken off the first period after a release
LEAST = 8                               # the divider's least ratio


def shortened(values):
    values = np.asarray(values)
    return np.where(values >= LEAST + LATE, values - LATE, LEAST)


LATENCY = 2                             # clocks of the pipeline past the chained accumulators


def reference(integer, fraction, cycles):
    """Three 16-bit accumulators, the first starting at one LSB, and the usual combiner, seen
    through the pipeline's two clocks."""
    first, second, third = 1, 0, 0
    carry2_last = carry3_last = carry3_before = 0
    out = []
    for _ in range(cycles):
        first += fraction
        carry1, first = first >> 16, first & 0xFFFF
        second += first
        carry2, second = second >> 16, second & 0xFFFF
        third += second
        carry3, third = third >> 16, third & 0xFFFF
        out.append(integer + carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before)
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return np.array([integer] * LATENCY + out[:cycles - LATENCY])


def period(sequence):
    for length in range(1, len(sequence) // 2):
        if np.array_equal(sequence[length:], sequence[:-length]):
            return length
    return None


@pytest.mark.parametrize("integer, fraction", [(14, 26214), (12, 52429), (15, 65535), (16, 0), (13, 1)])
def test_sequence_matches_equations(simulator, integer, fraction):
    reset, ratios = run(simulator, integer, fraction, 3000)
    assert reset == integer
    np.testing.assert_array_equal(ratios, reference(integer, fraction, 3000))
    assert ratios.min() >= integer - 3 and ratios.max() <= integer + 4


def test_mean_ratio_is_exact(simulator):
    _, ratios = run(simulator, 14, 26214, 65536 + LATENCY)
    assert np.all(ratios[:LATENCY] == 14)
    assert ratios[LATENCY:].sum() == 14 * 65536 + 26214


@pytest.mark.parametrize("fraction", [16384, 32768, 49152])
def test_simple_fractions_give_long_sequences(simulator, fraction):
    """Without the one-LSB start, 1/2 repeats every 4 cycles and sends a tone at 12.5 MHz."""
    _, ratios = run(simulator, 14, fraction, 8192)
    assert period(ratios[64:]) is None
    assert abs(ratios.mean() - (14 + fraction / 65536)) < 2e-3


@pytest.mark.parametrize("integer, fraction", [(14, 26214), (12, 52429), (16, 0)])
def test_late_ratio_is_the_ratio_less_three(simulator, integer, fraction):
    """ratio_late is the ratio less LATE, never under LEAST; for the first clock after reset it
    is still the integer part's, a clock behind ratio."""
    reset, rows = run_both(simulator, integer, fraction, 300)
    assert reset[1] == shortened(integer)
    assert rows[0, 1] == shortened(integer)
    assert np.array_equal(rows[1:, 1], shortened(rows[1:, 0]))
    assert np.any(rows[:, 0] != rows[:, 1])


def test_late_ratio_floor():
    """Known answers: 12 gives 9, 11 gives 8, 10 and 9 give 8 (the floor), 15 gives 12."""
    assert list(shortened([12, 11, 10, 9, 15])) == [9, 8, 8, 8, 12]
