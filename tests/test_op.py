"""Operating-point bench tests"""

import json
from pathlib import Path

import pytest

from sugtrim import build, op, spec
from sugtrim.op import OpError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
GOOD = (CASES / "op_run.txt").read_text()

POINT = {"tail_ua": 40.0, "tail_v": 0.2, "nrep_v": 0.21, "latch_ua": 36.0}

EXTRACTED = """\
* flat, renumbered, with rc pieces
.subckt comparator vinp vinn vcm ibias clk outp outn valid vdd vss
X0 ls__2 clkb__1 vdd__4 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6
+ as=0.3 ps=2.6 w=2 l=0.15
X1 vdd__5 clkb ls vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 sp xp ls vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
X3 lp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
R0 ls ls__2 12.5
.ends
"""


# corner selection

def test_select_all():
    corners = op.select_corners(QUANTIZER, "all")
    assert [corner.name for corner in corners] == [corner.name for corner in QUANTIZER.corners]
    assert len(corners) == 15


@pytest.mark.parametrize("names", ["ss_m40,tt_27", "tt_27,ss_m40"])
def test_select_keeps_order(names):
    assert [corner.name for corner in op.select_corners(QUANTIZER, names)] == names.split(",")


@pytest.mark.parametrize("names, message", [("tt", "no corner named tt"), ("tt_27,nokit_27", "no corner named nokit_27"),
                                            ("tt_27,tt_27", "given twice"), ("tt_27,", "empty name")])
def test_select_rejects(names, message):
    with pytest.raises(OpError, match=message):
        op.select_corners(QUANTIZER, names)


# log figures

def test_read_point():
    assert op.read_point(GOOD) == pytest.approx({"tail_ua": 39.9614, "tail_v": 0.204972,
                                                 "nrep_v": 0.20613, "latch_ua": 36.0297})


def test_garbled_log_fails():
    with pytest.raises(OpError, match="latch_ua"):
        op.read_point((CASES / "op_garbled.txt").read_text())


@pytest.mark.parametrize("name", op.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(OpError, match=f"{name} was not printed"):
        op.read_point(text)


@pytest.mark.parametrize("value", ["0", "-1.5", "nan"])
def test_non_positive_figure_fails(value):
    text = GOOD.replace("tail_ua = 39.9614", f"tail_ua = {value}")
    with pytest.raises(OpError, match="tail_ua"):
        op.read_point(text)


# table

def test_table_rows_in_corner_order():
    corners = op.select_corners(QUANTIZER, "ss_m40,tt_27")
    lines = op.table({"tt_27": POINT, "ss_m40": dict(POINT, tail_ua=41.5)}, corners).splitlines()
    assert lines[0].split()[0] == "corner"
    assert lines[1].split()[:2] == ["ss_m40", "41.50"]
    assert lines[2].split()[:2] == ["tt_27", "40.00"]


def test_table_missing_corner_fails():
    with pytest.raises(OpError, match="no operating point for ss_m40"):
        op.table({"tt_27": POINT}, op.select_corners(QUANTIZER, "tt_27,ss_m40"))


# latch tail tap

def test_tap_schematic(tmp_path, fixture_sizes):
    build.netlist_step(ROOT / "specs" / "quantizer.yaml", tmp_path, fixture_sizes)
    text, sources = op.tap_latch_tail((tmp_path / "comparator.spice").read_text())
    assert sources == ["vlatch0"]
    assert "XMLT ls clkb latch_tap0 vdd " in text
    assert "vlatch0 vdd latch_tap0 0" in text


def test_tap_extracted():
    text, sources = op.tap_latch_tail(EXTRACTED)
    assert sources == ["vlatch0", "vlatch1"]
    assert "X0 ls__2 clkb__1 latch_tap0 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6" in text
    assert "vlatch0 vdd__4 latch_tap0 0" in text
    assert "X1 latch_tap1 clkb ls vdd " in text
    assert "vlatch1 vdd__5 latch_tap1 0" in text
    assert "X2 sp xp ls vdd" in text


def test_tap_without_latch_tail_fails():
    with pytest.raises(OpError, match="no latch tail device"):
        op.tap_latch_tail(EXTRACTED.replace("clkb", "clk"))


# one real run

def test_tail_current_at_tt(tmp_path, fixture_sizes):
    cell = build.netlist_step(ROOT / "specs" / "quantizer.yaml", tmp_path / "netlist", fixture_sizes)
    tail, replica = cell.element("MT"), cell.element("MRT")
    ratio = (tail.w / tail.l) / (replica.w / replica.l)
    expected = ratio * QUANTIZER.ibias_ua
    print(f"hand calculation: {ratio:g} x {QUANTIZER.ibias_ua:g} uA = {expected:g} uA")

    result = op.run(ROOT / "specs" / "quantizer.yaml", tmp_path / "netlist" / "comparator.spice",
                    "tt_27", tmp_path / "op")
    point = result["corners"]["tt_27"]
    assert point["tail_ua"] == pytest.approx(expected, rel=0.1)
    assert point["tail_v"] == pytest.approx(point["nrep_v"], abs=0.02)
    assert 5 < point["latch_ua"] < 200
    assert json.loads((tmp_path / "op" / "op.json").read_text())["corners"]["tt_27"] == point


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OpError, match="missing"):
        op.run(ROOT / "specs" / "quantizer.yaml", tmp_path / "none.spice", "tt_27", tmp_path / "op")
