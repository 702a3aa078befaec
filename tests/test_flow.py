# ---------------------------------------------------------------------------
# test_flow.py : slack, route and cell figures from OpenROAD reports
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from dhow import MeasureError
from dhow.flow import (antenna_violations, design_area, drc_markers, endpoint_slacks, logic_cells,
                       worst_endpoint, worst_slacks)

CASES = Path(__file__).parent / "cases"
STA = (CASES / "flow_sta_case.txt").read_text()
CHECKS = (CASES / "flow_checks_case.txt").read_text()


def table_blocks(text):
    # the report split at its blank lines, tables and their rows kept whole
    return text.split("\n\n")


def swapped_rows(text, first, second):
    lines = text.splitlines()
    a = next(index for index, line in enumerate(lines) if line.startswith(first))
    b = next(index for index, line in enumerate(lines) if line.startswith(second))
    lines[a], lines[b] = lines[b], lines[a]
    return "\n".join(lines) + "\n"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- Slack -----------------------------------------------------------------

def test_known_slacks():
    assert worst_slacks(STA) == {"setup": pytest.approx(0.15, abs=1e-9), "hold": pytest.approx(0.0814, abs=1e-9)}
    assert worst_endpoint(STA, "setup") == ("path delay", "counter.gate_meta$_DFF_PN0_/D")
    assert worst_endpoint(STA, "hold") == ("ref_clk", "lock.up_sync$_DFF_NN0_/D")


def test_rows_of_every_group():
    rows = endpoint_slacks(STA)
    assert [group for group, _, _ in rows["setup"]] == ["path delay"] * 2 + ["fdiv"] * 2 + ["ref_clk"] * 2
    assert [group for group, _, _ in rows["hold"]] == ["fdiv", "ref_clk", "ref_clk"]


def test_worst_in_either_order():
    setup_first = swapped_rows(STA, "counter.gate_meta", "gate_ack_sync.meta")
    hold_first = swapped_rows(STA, "lock.up_sync", "standby_sync.q")
    for text in (setup_first, hold_first):
        assert worst_slacks(text) == {"setup": pytest.approx(0.15), "hold": pytest.approx(0.0814)}


def test_worst_across_groups_in_either_order():
    blocks = table_blocks(STA)
    delay = next(index for index, block in enumerate(blocks) if block.startswith("max_delay/setup group path delay"))
    ref = next(index for index, block in enumerate(blocks) if block.startswith("max_delay/setup group ref_clk"))
    # each header is followed by its table as the next block
    blocks[delay:delay + 2], blocks[ref:ref + 2] = blocks[ref:ref + 2], blocks[delay:delay + 2]
    reordered = "\n\n".join(blocks)
    assert endpoint_slacks(reordered)["setup"][0][0] == "ref_clk"
    assert worst_slacks(reordered)["setup"] == pytest.approx(0.15)


def test_negative_slack():
    text = STA.replace("2.9310    2.7010    0.2300 (MET)", "2.9310    3.9310   -1.0000 (VIOLATED)")
    text = text.replace("worst slack max 0.1500", "worst slack max -1.0000")
    assert worst_slacks(text)["setup"] == pytest.approx(-1.0)


# ---- Slack reports that must fail ------------------------------------------

def test_missing_hold_tables():
    text = STA[:STA.index("min_delay/hold group fdiv")] + "worst slack max 0.1500\nworst slack min 0.0814\n"
    with pytest.raises(MeasureError, match="hold"):
        worst_slacks(text)


def test_missing_worst_line():
    with pytest.raises(MeasureError, match="worst hold"):
        worst_slacks(STA.replace("worst slack min 0.0814\n", ""))


def test_worst_line_disagrees():
    with pytest.raises(MeasureError, match="differs"):
        worst_slacks(STA.replace("worst slack max 0.1500", "worst slack max 0.2300"))


def test_unread_table_header():
    with pytest.raises(MeasureError, match="header"):
        worst_slacks(STA.replace("max_delay/setup group path delay", "max_delay/setup in path delay"))


def test_garbled_row():
    with pytest.raises(MeasureError, match="not a number|not a row"):
        worst_slacks(STA.replace("0.7837    1.3905", "0.7837    1.39#5"))


def test_sign_against_verdict():
    with pytest.raises(MeasureError, match="marked"):
        worst_slacks(STA.replace("0.1500 (MET)", "0.1500 (VIOLATED)"))


def test_swapped_columns():
    # hold slack is actual less required; a report read the other way round must not pass
    with pytest.raises(MeasureError, match="difference"):
        worst_slacks(STA.replace("0.7837    1.3905", "1.3905    0.7837"))


def test_infinite_slack():
    with pytest.raises(MeasureError, match="finite"):
        worst_slacks(STA.replace("worst slack min 0.0814", "worst slack min inf"))


def test_empty_report():
    with pytest.raises(MeasureError):
        worst_slacks("")


# ---- Routing ---------------------------------------------------------------

def test_known_markers():
    assert drc_markers(CASES / "flow_route_drc.rpt", CASES / "flow_route_case.txt") == 2


def test_clean_route(tmp_path):
    report = written(tmp_path, "5_route_drc.rpt", "")
    log = written(tmp_path, "5_2_route.log", "[INFO DRT-0199]   Number of violations = 3.\n"
                                             "[INFO DRT-0199]   Number of violations = 0.\n")
    assert drc_markers(report, log) == 0


def test_markers_against_log(tmp_path):
    log = written(tmp_path, "5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(MeasureError, match="last count"):
        drc_markers(CASES / "flow_route_drc.rpt", log)


def test_missing_route_report(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        drc_markers(tmp_path / "5_route_drc.rpt", CASES / "flow_route_case.txt")


def test_route_log_without_count(tmp_path):
    log = written(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(MeasureError, match="no count"):
        drc_markers(CASES / "flow_route_drc.rpt", log)


def test_garbled_route_report(tmp_path):
    text = (CASES / "flow_route_drc.rpt").read_text().replace("violation type: Short", "viol type Short")
    with pytest.raises(MeasureError, match="not part of a marker"):
        drc_markers(written(tmp_path, "5_route_drc.rpt", text), CASES / "flow_route_case.txt")


def test_known_antenna_count():
    assert antenna_violations(CHECKS) == 3
    assert antenna_violations((CASES / "flow_route_case.txt").read_text()) == 0


def test_antenna_count_missing_or_twice():
    with pytest.raises(MeasureError, match="0 antenna"):
        antenna_violations(CHECKS.replace("[INFO ANT-0002] Found 3 net violations.\n", ""))
    with pytest.raises(MeasureError, match="2 antenna"):
        antenna_violations(CHECKS + "[INFO ANT-0002] Found 0 net violations.\n")


# ---- Cells -----------------------------------------------------------------

def test_known_cells_and_area():
    assert logic_cells(CHECKS) == 7007 - 4211 - 615
    assert design_area(CHECKS) == pytest.approx(23156)


def test_cell_total_must_add_up():
    with pytest.raises(MeasureError, match="add up"):
        logic_cells(CHECKS.replace("2180   22383.97", "2170   22383.97"))


def test_cell_report_missing():
    with pytest.raises(MeasureError, match="0 cell type"):
        logic_cells("Design area 23156 um^2 49% utilization.\n")
    with pytest.raises(MeasureError, match="design area"):
        design_area(CHECKS.replace("Design area", "Area"))
