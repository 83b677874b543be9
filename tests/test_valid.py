"""Setup of outp and outn before valid at every corner"""

import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from sugtrim import spec, spice
from sugtrim.netlist.quantizer import valid_delay
from sugtrim.netlist.trim import trimmed_comparator

from conftest import SPEC

QUANTIZER = spec.load(SPEC)

# The SAR logic captures outp on the rising edge of valid. A sky130_fd_sc_hd__dfxtp_1 asks for
# at most 0.14 ns of setup at tt 25 C in the kit's Liberty, so the rule keeps margin beyond it.
SETUP_NS = 0.25
LOAD_FF = 5
INPUT_MV = 10.0

# Near the trip point lp and ln rise together before regeneration parts them, so the comparator's valid
# fires at a fixed time while outp comes later and later. The case below follows the 10 mV outn
# decision with an outp decision NEAR_INPUT_MV above the trip point. NEAR_TRIP_MV is that trip point
# for the fixture's comparator_trim at NEAR_CORNER (code 10000, after the -10 mV decision), found by
# bisection to 2 uV. If the trip point moves by more than NEAR_INPUT_MV, the decision flips and the
# run fails for want of an outp rise instead of failing the rule.
NEAR_CORNER = "ff_m40"
NEAR_TRIP_MV = -0.381
NEAR_INPUT_MV = 0.6
NEAR_REASON = ("valid rises less than 0.25 ns after outp for decisions within about 0.9 mV of the trip point "
               "at ff_m40 (0.25 mV at tt_27 and ss_m40), because the comparator's valid does not wait for regeneration")

DECK = """valid after outp and outn at {corner}
{header}
.include {cells}
Xdut vinp vinn vcm ibias clk t0 t1 t2 t3 t4 cal outp outn validc vdd 0 comparator_trim
Xdelay validc valid vdd 0 valid_delay
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vcal cal 0 0
Vclk clk 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)
Vp vinp 0 pwl(0 {low_p} 25n {low_p} 25.1n {high_p} 50n {high_p} 50.1n {low_p})
Vn vinn 0 pwl(0 {low_n} 25n {low_n} 25.1n {high_n} 50n {high_n} 50.1n {low_n})
Cp outp 0 {load}f
Cn outn 0 {load}f
Cv valid 0 {load}f
.control
set num_threads=1
tran 5p 75n 0 10p
meas tran outp_rise when v(outp)={half} rise=1 from=37.5n
meas tran outn_rise when v(outn)={half} rise=1 from=62.5n
meas tran core_rise_1 when v(validc)={half} rise=1 from=37.5n
meas tran core_rise_2 when v(validc)={half} rise=1 from=62.5n
meas tran valid_rise_1 when v(valid)={half} rise=1 from=37.5n
meas tran valid_rise_2 when v(valid)={half} rise=1 from=62.5n
let margin_p = (valid_rise_1 - outp_rise) * 1e9
let margin_n = (valid_rise_2 - outn_rise) * 1e9
let core_p = (core_rise_1 - outp_rise) * 1e9
let core_n = (core_rise_2 - outn_rise) * 1e9
echo margin_p_ns = $&margin_p
echo margin_n_ns = $&margin_n
echo core_p_ns = $&core_p
echo core_n_ns = $&core_n
.endc
.end
"""

FIGURES = ("margin_p_ns", "margin_n_ns", "core_p_ns", "core_n_ns")


def setup_margins(figures):
    """(least margin of valid after the decision in ns, the decision it belongs to)."""
    missing = [name for name in ("margin_p_ns", "margin_n_ns") if name not in figures]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the run")
    return min((figures["margin_p_ns"], "outp"), (figures["margin_n_ns"], "outn"))


def run_corner(corner, cells, folder):
    deck = DECK.format(corner=corner.name, header=spice.corner_header(QUANTIZER, corner.process, corner.temp).rstrip(),
                       cells=cells, vdd=corner.vdd, half=corner.vdd / 2, load=LOAD_FF,
                       low_p=0.9 - INPUT_MV / 2e3, low_n=0.9 + INPUT_MV / 2e3,
                       high_p=0.9 + INPUT_MV / 2e3, high_n=0.9 - INPUT_MV / 2e3)
    return spice.run(deck, folder / corner.name, expect=FIGURES)


@pytest.fixture(scope="module")
def margins(fixture_sizes, tmp_path_factory):
    sizes = json.loads(fixture_sizes.read_text())
    folder = tmp_path_factory.mktemp("valid")
    cells = folder / "cells.spice"
    cells.write_text(trimmed_comparator(sizes["comparator"], sizes["trim"]).spice() + valid_delay(sizes).spice())
    print(f"valid against outp and outn, {INPUT_MV:g} mV decisions, {LOAD_FF} fF loads, {len(QUANTIZER.corners)} corners")
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = {corner.name: pool.submit(run_corner, corner, cells, folder) for corner in QUANTIZER.corners}
        found = {name: future.result() for name, future in runs.items()}
    for name, figures in found.items():
        print(f"{name:7s} valid after outp {figures['margin_p_ns']:.3f} ns, after outn {figures['margin_n_ns']:.3f} ns; "
              f"comparator's own valid {figures['core_p_ns']:+.3f} ns and {figures['core_n_ns']:+.3f} ns")
    return found


def test_valid_rises_after_the_decision_at_every_corner(margins):
    least = {name: setup_margins(figures) for name, figures in margins.items()}
    corner = min(least, key=lambda name: least[name][0])
    print(f"least setup margin {least[corner][0]:.3f} ns at {corner} ({least[corner][1]}), rule {SETUP_NS} ns")
    assert least[corner][0] >= SETUP_NS


def run_near_trip(corner, cells, folder):
    low, high = -INPUT_MV, NEAR_TRIP_MV + NEAR_INPUT_MV
    deck = DECK.format(corner=corner.name, header=spice.corner_header(QUANTIZER, corner.process, corner.temp).rstrip(),
                       cells=cells, vdd=corner.vdd, half=corner.vdd / 2, load=LOAD_FF,
                       low_p=0.9 + low / 2e3, low_n=0.9 - low / 2e3, high_p=0.9 + high / 2e3, high_n=0.9 - high / 2e3)
    return spice.run(deck, folder / corner.name, expect=FIGURES)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=NEAR_REASON)
def test_valid_rises_after_a_decision_near_the_trip_point(fixture_sizes, tmp_path):
    sizes = json.loads(fixture_sizes.read_text())
    cells = tmp_path / "cells.spice"
    cells.write_text(trimmed_comparator(sizes["comparator"], sizes["trim"]).spice() + valid_delay(sizes).spice())
    corner = next(corner for corner in QUANTIZER.corners if corner.name == NEAR_CORNER)

    # run one outn decision and one outp decision NEAR_INPUT_MV above the trip point
    print(f"valid against outp at {NEAR_CORNER}, {NEAR_INPUT_MV:g} mV above the trip point of {NEAR_TRIP_MV:+.3f} mV")
    figures = run_near_trip(corner, cells, tmp_path)
    print(f"valid after outp {figures['margin_p_ns']:.3f} ns, comparator's own valid {figures['core_p_ns']:+.3f} ns, "
          f"rule {SETUP_NS} ns")
    assert figures["margin_p_ns"] >= SETUP_NS


def test_least_margin_either_order():
    assert setup_margins({"margin_p_ns": 0.4, "margin_n_ns": 0.3}) == (0.3, "outn")
    assert setup_margins({"margin_p_ns": 0.3, "margin_n_ns": 0.4}) == (0.3, "outp")


def test_missing_margin_fails():
    with pytest.raises(ValueError, match="margin_n_ns"):
        setup_margins({"margin_p_ns": 0.4})
