# ---------------------------------------------------------------------------
# test_jitter_budget.py : budget arithmetic, cells and deck settings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dhow.phase_noise import mash_phase_psd
from model.jitter_budget import BudgetError, Runner, budget, params_lines, probe_cells, spectra
from model.loop_linear import ParamsError, loop_at, read_params

FREQ = np.logspace(4, 9, 51)


def whole_params():
    volts = np.array([0.4, 0.6, 0.85, 1.1, 1.3])
    centre = 1e9 / (1 + 0.018 * np.arange(64))
    table = centre[:, None] * (1 + 0.45 * (volts[None, :] - 0.85))
    return {
        "temp_c": 27.0, "ring_temp_c": [-40.0, 27.0, 125.0], "ring_vctrl_v": volts,
        "ring_freq_hz": np.stack([table, table, table]),
        "pump_vcp_v": np.linspace(0.3, 1.5, 5), "pump_iup_a": np.full(5, 16e-6),
        "pump_idn_a": 16e-6 * (1 + 0.004 * (np.arange(64)[:, None] - 32)) * np.ones((1, 5)),
        "pump_charge_c": 0.0, "pfd_reset_s": 200e-12,
        "filter_c1_f": 160e-12, "filter_r1_ohm": 8.4e3, "filter_c2_f": 4.6e-12,
        "filter_r3_ohm": 5e3, "filter_c3_f": 2e-12,
        "noise_freq_hz": FREQ, "ring_isf_rad_per_c": [1e12, -1e12], "ring_kprime_current_per_v": 0.9,
        "ring_node_white_psd": 2000.0, "ring_node_flicker_psd": 1e7 / FREQ,
        "ring_current_rel_psd": 1e-8 / FREQ, "bias_vco_rel_psd": np.full(FREQ.size, 1e-15),
        "pump_on_psd": np.full(FREQ.size, 1e-22), "pump_off_psd": np.full(FREQ.size, 1e-24),
    }


# ---- Sources through the loop ------------------------------------------------

def test_free_ring_by_hand():
    params = whole_params()
    loop = loop_at(params, 14.4)
    grid, parts, _ = spectra(params, grid=[1e5, 1e6])
    gain = loop.kvco / 720e6 / 0.9
    for offset, value in zip(grid, parts["ring_free"]):
        expected = (2000.0 + 1e7 / offset) / (2 * np.pi * offset) ** 2 + (gain * 720e6 / offset) ** 2 * 1e-8 / offset
        assert value == pytest.approx(expected, rel=1e-6)


def test_modulator_passes_in_band():
    grid, parts, _ = spectra(whole_params(), grid=[1e4, 20e6])
    assert parts["modulator"][0] == pytest.approx(mash_phase_psd([1e4], 50e6)[0], rel=1e-3)
    assert parts["modulator"][1] < 1e-3 * mash_phase_psd([20e6], 50e6)[0]


def test_pump_scales_with_its_noise():
    params = whole_params()
    base = budget(params)["jitter_pump_ps"]
    params["pump_on_psd"] = 4 * params["pump_on_psd"]
    params["pump_off_psd"] = 4 * params["pump_off_psd"]
    assert budget(params)["jitter_pump_ps"] == pytest.approx(2 * base, rel=1e-6)


def test_total_is_the_root_sum_of_squares():
    result = budget(whole_params())
    parts = [result[f"jitter_{name}_ps"] for name in ("ring", "bias", "modulator", "pump", "filter", "reference")]
    assert result["jitter_rms_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-5)


def test_ring_gain_weighs_the_current_noise():
    params = whole_params()
    base = budget(params)["jitter_bias_ps"]
    params["ring_kprime_current_per_v"] = 0.45
    assert budget(params)["jitter_bias_ps"] == pytest.approx(2 * base, rel=1e-6)


@pytest.mark.parametrize("key", ["pump_on_psd", "ring_current_rel_psd", "ring_kprime_current_per_v", "noise_freq_hz"])
def test_missing_noise_fails(key):
    params = whole_params()
    del params[key]
    with pytest.raises(ParamsError, match=key):
        budget(params)


def test_short_spectrum_fails():
    params = whole_params()
    params["pump_on_psd"] = params["pump_on_psd"][:-1]
    with pytest.raises(ParamsError):
        budget(params)


def test_params_lines_read_back(tmp_path):
    lines = params_lines({"a": 1.5, "b": np.array([1.0, 2.0])})
    assert lines == ["a 1.5", "b[0] 1", "b[1] 2"]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    assert read_params(path)["b"].tolist() == [1.0, 2.0]


# ---- Cells and decks --------------------------------------------------------

NETLIST = """.subckt vco_stage inp inn outp outn vbp vbn vdd vss
XM1 tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=168
XM2 tn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=84
+ nf=28
XM3 outn inp tn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20
.ends
"""
VCO = ".subckt vco vctrl en out vdd vss\nxstage1 a b c d vbp vbn vdd vss vco_stage\n.ends vco\n"


def test_probe_cells():
    text = probe_cells(NETLIST, VCO)
    assert ".subckt vco_probe vctrl en out vdd vss ring1p ring1n ring2p ring2n ring3p ring3n vbp vbn" in text
    assert ".subckt vco_stage_probe inp inn outp outn vbp vbn vdd vss tp tn" in text
    tail = text[text.index(".subckt ring_tail"):]
    assert "XM1 tp vbp" in tail and "XM2 tn vbn" in tail and "nf=28" in tail and "XM3" not in tail


def test_probe_cells_without_tails_fail():
    with pytest.raises(BudgetError):
        probe_cells(NETLIST.replace("vbn vss vss", "bias vss vss"), VCO)
    with pytest.raises(BudgetError):
        probe_cells(NETLIST, VCO.replace("vco ", "ring "))


def test_deck_settings(tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    runner = Runner(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", 1.71)
    text = runner.deck("pump_noise", "pump_noise.sp", {"vcp": 0.9, "trim": 37}, "", ".control\n.endc")
    assert ".param vdd=1.71" in text and ".param vcp=0.9" in text and ".param trim=37" in text
    assert text.rstrip().endswith(".endc\n.end")
    with pytest.raises(BudgetError):
        runner.deck("pump_noise", "pump_noise.sp", {"nothing": 1.0}, "")
    with pytest.raises(BudgetError):
        Runner(tmp_path / "none.spice", tmp_path / "n.spice", tmp_path / "run", 1.8)


def test_params_lines_of_a_table(tmp_path):
    table = np.arange(12.0).reshape(2, 3, 2)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(params_lines({"corner": "slow", "t": table})) + "\n")
    params = read_params(path)
    assert params["corner"] == "slow"
    assert np.array_equal(params["t"], table)
