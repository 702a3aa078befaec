# ---------------------------------------------------------------------------
# test_merge_units.py : parallel units of an extraction merged
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_units", ROOT / "layout" / "merge_units.py")
merge_units = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_units)

NFET = "sky130_fd_pr__nfet_01v8"

# Three units of one sink, the second drawn with source and drain swapped and
# a larger shared drain, one dummy, a cascode of another length on the same
# nets, and a wiring capacitor
NETLIST = f"""* test cell
.subckt cell d g s vss
X0 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=2
X1 s g d vss {NFET} ad=2 pd=6 as=4 ps=10 w=5 l=2
X2 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=2
X3 vss vss vss vss {NFET} ad=1.45k pd=10 as=1 ps=1 w=5 l=2
X4 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=1
C0 d vss 2.5f
.ends cell
""".splitlines()


def instances(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_units_merged_with_mean_areas():
    lines, (devices, merged, dummies) = merge_units.merge(NETLIST)
    assert (devices, merged, dummies) == (5, 2, 1)
    sink = instances(lines)["X0"]
    assert sink.split()[1:5] == ["d", "g", "s", "vss"]
    assert "m=3 mult=3" in sink
    # X1 is turned to X0's orientation: its drain d has as=4 and ps=10
    assert "ad=2 " in sink and "as=2 " in sink
    assert "pd=6 " in sink and "ps=6 " in sink


def test_other_length_and_elements_kept():
    lines, _ = merge_units.merge(NETLIST)
    cascode = instances(lines)["X4"]
    assert "l=1" in cascode and " m=" not in cascode
    assert "C0 d vss 2.5f" in lines
    assert "X3" not in instances(lines)
    assert lines[-1].startswith(".ends")


def test_scale_suffixes():
    assert merge_units.number("1.25904k") == pytest.approx(1259.04)
    assert merge_units.number("3meg") == pytest.approx(3e6)
    assert merge_units.number("2m") == pytest.approx(2e-3)
    assert merge_units.number("0.29") == pytest.approx(0.29)


@pytest.mark.parametrize("bad", [
    f"X9 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5",
    f"X9 d g s vss {NFET} ad=1 pd=4 as=two ps=6 w=5 l=2",
    f"X9 d g s vss {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=2 m=2",
    f"X9 d g s vss {NFET} ad",
])
def test_garbled_device_fails(bad):
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(NETLIST[:2] + [bad] + NETLIST[2:])


def test_unterminated_or_empty_fails(tmp_path):
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(NETLIST[:-1])
    with pytest.raises(merge_units.NetlistError):
        merge_units.merge(["* nothing", ".subckt cell a", "C0 a 0 1f", ".ends"])
    assert merge_units.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
