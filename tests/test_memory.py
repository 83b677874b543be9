"""Comparator memory of the previous decision"""

import pytest

from sugtrim import size, spec, spice
from sugtrim.fit.coefficients import load_matching
from sugtrim.netlist.comparator import comparator

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
FIXTURE = ROOT / "tests" / "cases" / "mismatch_fixture.json"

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


def run(tmp_path, corner, first, second, equalizer=True, move_ns=14.5, tau_ns=1.0):
    matching = load_matching(FIXTURE)
    sizes, _ = size.size_comparator(QUANTIZER, matching)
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
def test_small_input_after_full_scale(tmp_path, corner, first, second):
    decisions = run(tmp_path, corner, first, second)
    assert decisions == (first > 0, second > 0)


def test_without_equalizer_the_comparator_remembers(tmp_path):
    # the same case fails on a copy without the equalizer, which this test relies on to see memory at all
    assert run(tmp_path, ("tt", 27), 0.6, -5e-3, equalizer=False) == (True, True)


@pytest.mark.parametrize("corner", [("tt", 27), ("fs", 85)])
def test_input_moving_at_the_falling_edge_is_remembered(tmp_path, corner):
    # the design review's case: a DAC that settles (1 ns) after clk falls is still remembered at the next decision
    assert run(tmp_path, corner, 0.6, -5e-3, move_ns=25.0) == (True, True)
