# ---------------------------------------------------------------------------
# test_loop_linear.py : linear loop, band search and parameter file
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model.loop_linear import (Loop, ParamsError, band_search, figures, lock_point, normalised,
                               read_params, worst_bandwidth)

# Second-order loop with a natural frequency of 100 kHz and a damping of 0.707,
# worked by hand:
#   wn^2 = Icp Kvco / (N C1), zeta = R1 C1 wn / 2
#   f3dB = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2.058 fn
#   (wc / wn)^2 = 1 + sqrt(2), PM = atan(wc R1 C1) = atan(2.197) = 65.53 deg
FN     = 100e3
ICP    = 10e-6
KVCO   = 300e6
N      = 15.0
C1     = ICP * KVCO / (N * (2 * np.pi * FN) ** 2)
R1     = 2 * 0.7071068 / (2 * np.pi * FN * C1)


def second_order(delay=0.0):
    return Loop(ICP, KVCO, N, C1, R1, 0.0, 0.0, 0.0, delay=delay)


# ---- Known answers -----------------------------------------------------------

def test_second_order_bandwidth():
    assert second_order().bandwidth_hz() == pytest.approx(205.8e3, rel=2e-3)


def test_second_order_margin_and_crossover():
    loop = second_order()
    assert loop.crossover_hz() == pytest.approx(155.4e3, rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(65.53, abs=0.05)


def test_half_period_delay_costs_margin():
    # 0.5 us at the 155.4 kHz crossover is 27.97 degrees, the gain is unchanged
    loop = second_order(delay=0.5e-6)
    assert loop.crossover_hz() == pytest.approx(155.4e3, rel=2e-3)
    assert loop.phase_margin_deg() == pytest.approx(65.53 - 27.97, abs=0.1)


def test_closed_loop_is_one_at_dc():
    loop = Loop(16e-6, 324e6, 14.4, 160e-12, 8.4e3, 4.6e-12, 5e3, 2e-12)
    assert abs(loop.closed(1.0)) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.error(1.0)) < 1e-6


def test_filter_transfers_at_the_ends():
    loop = Loop(16e-6, 324e6, 14.4, 160e-12, 8.4e3, 4.6e-12, 5e3, 2e-12)

    # Near DC a source in series with R1 or R3 meets a divider of capacitances
    assert abs(loop.r3_transfer(1.0)) == pytest.approx(164.6 / 166.6, rel=1e-4)
    assert abs(loop.r1_transfer(1.0)) == pytest.approx(160.0 / 166.6, rel=1e-4)

    # Far below the zero every capacitor is in parallel
    impedance = abs(loop.transimpedance(10.0))
    assert impedance == pytest.approx(1 / (2 * np.pi * 10.0 * 166.6e-12), rel=1e-3)


def test_third_pole_costs_margin():
    bare = Loop(16e-6, 324e6, 14.4, 160e-12, 8.4e3, 4.6e-12, 0.0, 0.0, delay=0.0)
    loaded = Loop(16e-6, 324e6, 14.4, 160e-12, 8.4e3, 4.6e-12, 5e3, 2e-12, delay=0.0)
    delayed = Loop(16e-6, 324e6, 14.4, 160e-12, 8.4e3, 4.6e-12, 5e3, 2e-12)
    assert bare.phase_margin_deg() > loaded.phase_margin_deg() > delayed.phase_margin_deg()


# ---- Worst bandwidth -----------------------------------------------------------

def test_worst_bandwidth_either_order():
    assert worst_bandwidth([0.6, 0.75, 1.05]) == 1.05
    assert worst_bandwidth([1.05, 0.75, 0.6]) == 1.05
    assert worst_bandwidth([0.40, 0.70, 0.95]) == 0.40
    assert worst_bandwidth([0.95, 0.70, 0.40]) == 0.40
    with pytest.raises(ParamsError):
        worst_bandwidth([])


# ---- Band search and lock point ----------------------------------------------

def table_params(step=0.018, slope=0.45):
    """Band b at 0.85 V runs at 1 GHz / (1 + step b); each band tunes linearly."""
    volts = np.array([0.4, 0.6, 0.85, 1.1, 1.3])
    centre = 1e9 / (1 + step * np.arange(64))
    table = centre[:, None] * (1 + slope * (volts[None, :] - 0.85))
    params = {
        "temp_c": 27.0, "ring_temp_c": [-40.0, 27.0, 125.0], "ring_vctrl_v": volts,
        "ring_freq_hz": np.stack([0.9 * table, table, 1.1 * table]),
    }
    return params, centre


def test_band_search_keeps_the_nearer_band():
    params, centre = table_params()
    for target in (640e6, 720e6, 800e6):
        band = band_search(params, target)
        assert abs(centre[band] - target) == pytest.approx(np.min(np.abs(centre - target)))


def test_lock_point_slope():
    params, centre = table_params()
    band, vctrl, kvco = lock_point(params, 14.4)
    assert centre[band] * (1 + 0.45 * (vctrl - 0.85)) == pytest.approx(720e6, rel=1e-9)
    assert kvco == pytest.approx(0.45 * centre[band], rel=1e-9)


def test_lock_point_uses_the_corner_temperature():
    params, _ = table_params()
    params["temp_c"] = 125.0
    _, _, kvco_hot = lock_point(params, 14.4)
    params["temp_c"] = 27.0
    _, _, kvco = lock_point(params, 14.4)
    assert kvco_hot != kvco
    params["temp_c"] = 80.0
    with pytest.raises(ParamsError):
        lock_point(params, 14.4)


def test_figures_from_a_whole_parameter_set():
    params, _ = table_params(slope=0.45)
    volts = np.linspace(0.3, 1.5, 5)
    params.update({
        "pump_vcp_v": volts, "pump_iup_a": np.full(5, 16e-6),
        "pump_idn_a": 16e-6 * (1 + 0.004 * (np.arange(64)[:, None] - 32)) * np.ones((1, 5)),
        "pump_charge_c": 0.0, "pfd_reset_s": 200e-12,
        "filter_c1_f": 160e-12, "filter_r1_ohm": 8.4e3, "filter_c2_f": 4.6e-12,
        "filter_r3_ohm": 5e3, "filter_c3_f": 2e-12,
    })
    result = figures(params)
    assert set(result["rows"]) == {12.8, 14.4, 16.0}
    for row in result["rows"].values():
        assert row["trim"] == 32
        assert row["icp_ua"] == pytest.approx(16.0)
        assert 0.55 < row["bandwidth_mhz"] < 0.9
        assert 60 < row["phase_margin_deg"] < 66
    assert result["phase_margin_deg"] == min(row["phase_margin_deg"] for row in result["rows"].values())

    # Kvco/N is held by K', so the bandwidth moves little with the ratio
    assert result["bandwidth_max_mhz"] / result["bandwidth_min_mhz"] < 1.1


def test_missing_parameter_fails():
    params, _ = table_params()
    del params["ring_vctrl_v"]
    with pytest.raises(ParamsError, match="ring_vctrl_v"):
        lock_point(params, 14.4)


# ---- Parameter file --------------------------------------------------------------

def test_read_params(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# corner\ncorner typical\ntemp_c 27\nx[1][0] 3\nx[0][0] 1\nx[0][1] 2\nx[1][1] 4\nv[0] 0.5\n")
    params = read_params(path)
    assert params["corner"] == "typical"
    assert params["temp_c"] == 27.0
    assert params["x"].tolist() == [[1, 2], [3, 4]]
    assert params["v"].tolist() == [0.5]


@pytest.mark.parametrize("text", ["temp_c\n", "temp_c 1 2\n", "temp_c 1\ntemp_c 2\n", "x[0] 1\nx[2] 3\n", "x[0] a\n"])
def test_garbled_params_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ParamsError):
        read_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        read_params(tmp_path / "none.txt")


def test_normalised_keeps_given_arrays():
    params = normalised({"a": [1, 2], "b[0]": 5.0, "c": 1.0})
    assert params["a"].tolist() == [1, 2] and params["b"].tolist() == [5.0] and params["c"] == 1.0
