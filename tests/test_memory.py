"""Comparator memory of the previous decision"""

import json
import math

import pytest

from sugtrim import budgets, size, sizing_op, spec, spice
from sugtrim.equations import SizingError
from sugtrim.netlist.comparator import comparator

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
CELLS_SIZES = ROOT / "tests" / "cases" / "cells_sizes.json"

DECK = """comparator memory, a full-scale input then a small one of the other sign
* the input moves 2 ns after the first decision, while the equalizer holds the outputs together
{header}
.include {cell}
Vdd vdd 0 1.8
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 pulse(0 1.8 12.5n 50p 50p 12.45n 25n)
Vp vinp 0 pwl(0 0.9 1n {p1} {plus})
Vn vinn 0 pwl(0 0.9 1n {n1} {minus})
Xdut vinp vinn vcm ibias clk outp outn valid vdd 0 comparator
.control
set num_threads=1
tran 20p 50n 0 50p
meas tran first find v(outp) at=24n
meas tran second find v(outp) at=49n
.endc
.end
"""


def settling(start, first, second, tau_ns, sign):
    """PWL points of a top plate that settles from first to second like a DAC with time constant tau_ns."""
    import math
    points = [(start, first)]
    for index in range(1, 49):
        time = index * 0.25
        points.append((start + time, second + (first - second) * math.exp(-time / tau_ns)))
    return " ".join(f"{time}n {0.9 + sign * value / 2:.6f}" for time, value in points)


@pytest.fixture(scope="module")
def designed(fixture_sizes):
    """The comparator's sizes as the sizing loop leaves them, equalizer included."""
    return json.loads(fixture_sizes.read_text())["comparator"]


def run(tmp_path, sizes, corner, first, second, equalizer=True, move_ns=14.5, tau_ns=1.0):
    cell = comparator(sizes)
    if not equalizer:
        cell.elements = [element for element in cell.elements if element.name not in ("MEP", "MEN")]
        cell.groups.pop("equalizer")
    path = tmp_path / "comparator.spice"
    path.write_text(cell.spice())
    process, temp = corner
    deck = DECK.format(header=spice.corner_header(QUANTIZER, process, temp).rstrip(), cell=path,
                       p1=0.9 + first / 2, n1=0.9 - first / 2,
                       plus=settling(move_ns, first, second, tau_ns, 1), minus=settling(move_ns, first, second, tau_ns, -1))
    print(f"memory run at {process} {temp} C: {first * 1e3:g} mV then {second * 1e3:g} mV")
    figures = spice.run(deck, tmp_path / "run", expect=("first", "second"))
    return figures["first"] > 0.9, figures["second"] > 0.9


@pytest.mark.parametrize("corner", [("tt", 27), ("ss", -40), ("ss", 85), ("fs", 85)])
@pytest.mark.parametrize("first, second", [(0.6, -0.5e-3), (-0.6, 0.5e-3)])
def test_small_input_after_full_scale(tmp_path, designed, corner, first, second):
    decisions = run(tmp_path, designed, corner, first, second)
    assert decisions == (first > 0, second > 0)


def test_without_equalizer_the_comparator_remembers(tmp_path, designed):
    # the same case fails on a copy without the equalizer, which this test relies on to see memory at all
    assert run(tmp_path, designed, ("tt", 27), 0.6, -5e-3, equalizer=False) == (True, True)


@pytest.mark.parametrize("corner", [("tt", 27), ("fs", 85)])
def test_input_moving_at_the_falling_edge_is_remembered(tmp_path, designed, corner):
    # the design review's case: a DAC that settles (1 ns) after clk falls is still remembered at the next decision
    assert run(tmp_path, designed, corner, 0.6, -5e-3, move_ns=25.0) == (True, True)


# imbalance left by the equalizer

def test_equalized_imbalance_against_a_transient(tmp_path):
    # the sizing's equation against the output difference of a transient, both referred to the input by the same gain
    sizes = json.loads(CELLS_SIZES.read_text())
    corner = QUANTIZER.corner("ss_85")
    print(f"imbalance at {corner.name}: sizing operating point, then a saturating input of each sign")
    point = sizing_op.run_corner(QUANTIZER, corner, sizes, size.CHOICES, tmp_path / "op")
    gain = budgets.preamp_gain(point)
    predicted = budgets.equalizer_imbalance(point)
    simulated = [difference / gain for difference in sizing_op.run_imbalance(QUANTIZER, corner, sizes, tmp_path / "tran")]
    print(f"imbalance at {corner.name}: simulated {simulated[0] * 1e3:.3f} mV and {simulated[1] * 1e3:.3f} mV, predicted "
          f"{predicted * 1e3:.3f} mV from {point['mt_id'] * 1e6:.2f} uA through {point['ron_eq']:.0f} ohm over a gain of "
          f"{gain:.2f}, ratios " + " and ".join(f"{value / predicted:.3f}" for value in simulated))
    for value in simulated:
        assert 0.75 <= value / predicted <= 1.25


DECIDED = {"diff_first": -12e-3, "lp_first": 1.8, "ln_first": 0.0, "diff_second": 12e-3, "lp_second": 0.0, "ln_second": 1.8}


def test_read_imbalance():
    assert sizing_op.read_imbalance(DECIDED, 1.8, "case") == pytest.approx([12e-3, 12e-3])


@pytest.mark.parametrize("change", [
    {"lp_first": 0.9},                                       # the latch has not decided
    {"ln_second": 0.0, "lp_second": 1.8},                     # the same decision twice
    {"diff_second": -12e-3},                                  # the difference against the decision
    {"diff_first": math.nan},
    {"lp_first": math.inf},
])
def test_read_imbalance_rejects_a_bad_cycle(change):
    with pytest.raises(SizingError, match="case"):
        sizing_op.read_imbalance(dict(DECIDED, **change), 1.8, "case")


def test_read_imbalance_missing_figure_fails():
    figures = dict(DECIDED)
    del figures["ln_second"]
    with pytest.raises(SizingError, match="ln_second not printed"):
        sizing_op.read_imbalance(figures, 1.8, "case")


def test_run_imbalance_failed_run_fails(tmp_path):
    sizes = json.loads(CELLS_SIZES.read_text())
    sizes["comparator"]["equalizer"]["l"] = 0.01
    with pytest.raises(SizingError, match="ss_85"):
        sizing_op.run_imbalance(QUANTIZER, QUANTIZER.corner("ss_85"), sizes, tmp_path)
