"""Trim cells of the comparator at tt"""

import json
from pathlib import Path

import pytest

from sugtrim import spec, spice
from sugtrim.netlist import trim

ROOT = Path(__file__).resolve().parent.parent
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = ROOT / "tests" / "cases" / "trim_sizes.json"

DECK = """trimmed comparator operating point
{header}
.include {cell}
Xdut vinp vinn vcm ibias clk t0 t1 t2 t3 t4 cal outp outn valid vdd 0 comparator_trim
Vdd vdd 0 1.8
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 0
{bits}
Vcal cal 0 {cal}
Vp vinp 0 {plus}
Vn vinn 0 {minus}
.control
set num_threads=1
op
let difference = v(xdut.xp) - v(xdut.xn)
print difference
.endc
.end
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    sizes = json.loads(SIZES.read_text())
    path = tmp_path_factory.mktemp("trim") / "comparator_trim.spice"
    path.write_text(trim.trimmed_comparator(sizes["comparator"], sizes["trim"]).spice())
    return path


def difference(cell, folder, code, cal=False, vin=0.0):
    bits = "\n".join(f"Vt{bit} t{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(5))
    deck = DECK.format(header=spice.corner_header(QUANTIZER, "tt", 27).rstrip(), cell=cell, bits=bits,
                       cal=1.8 if cal else 0, plus=0.9 + vin / 2, minus=0.9 - vin / 2)
    print(f"trim op at code {code}, cal {cal}, input {vin * 1e3:g} mV")
    return spice.run(deck, folder, expect=("difference",))["difference"]


@pytest.fixture(scope="module")
def shifts(cell, tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    gain = (difference(cell, folder / "a", 16, vin=1e-3) - difference(cell, folder / "b", 16, vin=-1e-3)) / 2e-3
    # threshold shift: the input that the trim's output imbalance stands for
    shift = {key: difference(cell, folder / f"c{key[0]}{int(key[1])}", key[0], cal=key[1]) / gain
             for key in ((0, False), (15, False), (16, False), (31, False), (16, True))}
    return gain, shift


def test_higher_code_acts_as_positive_input(shifts):
    gain, shift = shifts
    assert gain < 0
    assert shift[(31, False)] > shift[(16, False)] > shift[(15, False)] > shift[(0, False)]


def test_step_against_hand_calculation(shifts):
    # step = 2 I_unit / gm_in; sizing at tt_27: 144 nA a unit, gm_in 0.346 mS, so about 0.83 mV
    _, shift = shifts
    step = shift[(16, False)] - shift[(15, False)]
    assert step == pytest.approx(2 * 144e-9 / 0.346e-3, rel=0.15)
    # The ends are referred through the mid-code gain, which the 130 mV imbalance at code 0 or 31 bends by a few percent
    assert shift[(31, False)] - shift[(0, False)] == pytest.approx(31 * step, rel=0.1)


def test_calibration_cell_moves_half_a_step_down(shifts):
    _, shift = shifts
    step = shift[(16, False)] - shift[(15, False)]
    assert shift[(16, True)] - shift[(16, False)] == pytest.approx(-0.5 * step, rel=0.1)
