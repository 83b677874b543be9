"""Supply and area estimates"""

import dataclasses
import json
import math
import time
from pathlib import Path

import pytest

from sugtrim import budgets, estimates, size, sizing_op, spec, spice
from sugtrim.fit.coefficients import load_matching
from sugtrim.kit import mim_parameters
from sugtrim import equations as eq
from sugtrim.equations import SizingError
from sugtrim.netlist import elements
from sugtrim.netlist.comparator import comparator
from sugtrim.netlist.elements import NFET, Capacitor, Cell, Instance, Mosfet
from sugtrim.netlist.trim import trimmed_comparator

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = json.loads((CASES / "cells_sizes.json").read_text())
CHOICES = size.CHOICES
CORNER = "fs_85"
TOLERANCE = 0.25


# equations, by hand

def test_state_charge_hand():
    # 2 uA for 50 ns
    assert eq.state_charge(2e-6, 50e-9) == pytest.approx(1e-13, rel=1e-9)


def test_switched_charge_hand():
    # a gains 2 fC, b loses 3 fC, c stays
    before = {"a": 1e-15, "b": 4e-15, "c": 0.0}
    after = {"a": 3e-15, "b": 1e-15, "c": 0.0}
    assert eq.switched_charge(before, after) == pytest.approx(2e-15, rel=1e-9)
    assert eq.switched_charge(after, before) == pytest.approx(3e-15, rel=1e-9)


def test_group_state_times_hand():
    # the MSB group moves half a cycle into the first comparing cycle, the LSB group in the fifth
    assert eq.group_state_times(1, 2, 6, 25e-9) == pytest.approx((50e-9, 12.5e-9, 137.5e-9))
    assert eq.group_state_times(5, 2, 6, 25e-9) == pytest.approx((50e-9, 112.5e-9, 37.5e-9))


def test_reference_charge_hand():
    # 16 units of 18.6 fF moving 0.6 V up, half the conversions
    assert eq.reference_charge(16 * 18.6e-15, 1.5, 0.9) == pytest.approx(0.5 * 297.6e-15 * 0.6, rel=1e-9)
    assert eq.reference_charge(16 * 18.6e-15, 1.5, 0.9, share=1.0) == pytest.approx(297.6e-15 * 0.6, rel=1e-9)


def test_mim_area_hand():
    assert eq.mim_area(2.9, 2.9, 2.0) == pytest.approx(4.9 * 4.9)
    assert eq.mim_area(3.0, 1.0, 0.0) == pytest.approx(3.0)


def test_drawn_density_hand():
    # 4 and 9 times the footprints give their geometric mean, 6
    assert eq.drawn_density({"a": 400.0, "b": 900.0}, {"a": 100.0, "b": 100.0}) == pytest.approx(6.0)
    assert eq.drawn_density({"a": 100.0}, {"a": 50.0}) == pytest.approx(2.0)


@pytest.mark.parametrize("call", [
    lambda: eq.state_charge(-1e-6, 1e-9),
    lambda: eq.state_charge(math.nan, 1e-9),
    lambda: eq.state_charge(1e-6, -1e-9),
    lambda: eq.switched_charge({"a": 0.0}, {"b": 0.0}),
    lambda: eq.switched_charge({"a": math.nan}, {"a": 0.0}),
    lambda: eq.group_state_times(0, 2, 6, 25e-9),
    lambda: eq.group_state_times(7, 2, 6, 25e-9),
    lambda: eq.group_state_times(1, 2, 6, 0.0),
    lambda: eq.reference_charge(-1e-15, 1.5, 0.9),
    lambda: eq.reference_charge(1e-15, 0.9, 0.9),
    lambda: eq.reference_charge(1e-15, 1.5, 0.9, share=1.5),
    lambda: eq.mim_area(0.0, 1.0, 1.0),
    lambda: eq.mim_area(1.0, 1.0, -1.0),
    lambda: eq.drawn_density({}, {}),
    lambda: eq.drawn_density({"a": 1.0}, {"b": 1.0}),
    lambda: eq.drawn_density({"a": 0.0}, {"a": 1.0}),
    lambda: eq.drawn_density({"a": 1.0}, {"a": -1.0}),
])
def test_bad_inputs_fail(call):
    with pytest.raises(SizingError):
        call()


# charges of a state, by hand

def small_cell():
    cell = Cell("small", ["vss"])
    cell.add("devices", Mosfet("M1", NFET, "d", "g", "vss", "vss", 1.0, 0.15, 1))
    cell.add("devices", Capacitor("C1", "g", "d", 1.0, 1.0))
    return cell


def small_values():
    device = "@m.x1.xm1.msky130_fd_pr__nfet_01v8"
    return {"x1.d": 1.0, "x1.g": 1.8, f"{device}[qd]": 1e-15, f"{device}[qg]": 2e-15, f"{device}[qs]": -2.5e-15,
            f"{device}[qb]": -0.5e-15, f"{device}[capbd]": 1e-15, f"{device}[capbs]": 1e-15}


def test_net_charges_hand():
    # d: 1 fC + 1 fF x 1 V of junction - 2 fF x 0.8 V of MiM; g: 2 fC + 2 fF x 0.8 V
    state = estimates.State(small_values(), "x1", small_cell(), {"vss": "0"}, "case")
    charges = estimates.net_charges(state, mim=(2e-15, 0.0))
    print(f"net charges {charges}")
    assert charges == pytest.approx({"d": 0.4e-15, "g": 3.6e-15}, rel=1e-9)


@pytest.mark.parametrize("name, value", [("x1.g", None), ("@m.x1.xm1.msky130_fd_pr__nfet_01v8[qd]", math.nan)])
def test_net_charges_missing_or_garbled_fails(name, value):
    values = small_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    state = estimates.State(values, "x1", small_cell(), {"vss": "0"}, "case")
    with pytest.raises(SizingError, match=r"x1"):
        estimates.net_charges(state, mim=(2e-15, 0.0))


def test_net_charges_without_mim_fails():
    state = estimates.State(small_values(), "x1", small_cell(), {"vss": "0"}, "case")
    with pytest.raises(SizingError, match="MiM"):
        estimates.net_charges(state)


# the charges a member draws, by hand

FC = 1e-15


def test_gained_counts_only_the_members_nets():
    # a gains 2 fC and b 3 fC, but only a is the member's
    before = {"a": 1 * FC, "b": 0.0, "c": 4 * FC}
    after = {"a": 3 * FC, "b": 3 * FC, "c": 0.0}
    assert estimates.gained(before, after, ["a", "c"]) == pytest.approx(2 * FC)
    assert estimates.gained(after, before, ["a", "c"]) == pytest.approx(4 * FC)


def test_static_leak_counts_as_none():
    assert estimates._static(1e-6, 50e-9, "case") == pytest.approx(50 * FC)
    assert estimates._static(-0.5e-9, 50e-9, "case") == 0.0
    with pytest.raises(SizingError, match="case"):
        estimates._static(-2e-9, 50e-9, "case")


def test_comparator_current_hand():
    # 31 trim units of 100 nA, 30 fF charged to 1.8 V at 40 MHz
    point = {"mt_id": 40e-6, "mtup0_id": 100e-9, "latch_c": 30e-15}
    current = estimates.comparator_current(QUANTIZER, QUANTIZER.corner(CORNER), point, SIZES["trim"])
    assert current == pytest.approx({"tail": 40e-6, "bias": 10e-6, "trim": 3.1e-6, "latch": 30e-15 * 1.8 * 40e6})
    del point["latch_c"]
    with pytest.raises(SizingError, match="latch_c"):
        estimates.comparator_current(QUANTIZER, QUANTIZER.corner(CORNER), point, SIZES["trim"])


# the quantizer's netlist

@pytest.fixture(scope="module")
def library():
    return estimates.quantizer_library(QUANTIZER, SIZES)


def test_switches_follow_the_netlist(library):
    team, arrays = estimates.members(QUANTIZER, library)
    found = {member.name: (member.decision, sum(estimates.plate_units(library, net) for net in member.plates))
             for member in team if member.kind == "switching"}
    print(f"switching cells: decision and units {found}; arrays {[instance.name for instance, _ in arrays]}")
    assert [found[f"SW{bit}"] for bit in "43210"] == [(1, 32), (2, 16), (3, 8), (4, 4), (5, 2)]
    assert found["SWTP"] == found["SWTN"] == (6, 1)
    assert found["BSTP"] == found["BSTN"] == (None, 0)
    assert [member.kind for member in team].count("logic") == 1


def test_every_terminating_unit_moves_in_one_state(library):
    team, _ = estimates.members(QUANTIZER, library)
    terminals = [member.enable for member in team if member.enable and not member.bits]
    levels = {state: estimates.control_levels(QUANTIZER, team, state) for state in estimates.MOVES}
    assert sorted(sum(levels[state][net] for state in estimates.MOVES) for net in terminals) == [1, 1]
    assert all(levels["a"][f"dac_p{bit}"] == levels["b"][f"dac_n{bit}"] == 1 for bit in range(5))


def test_enable_off_a_dac_bit_fails(library):
    instance = next(element for element in library[estimates.TOP].elements if isinstance(element, Instance)
                    and "en" in library[element.subckt].ports)
    cell = library[instance.subckt]
    moved = dataclasses.replace(instance, pins=[("cal" if port == "en" else net) for port, net in zip(cell.ports, instance.pins)])
    with pytest.raises(SizingError, match="cal"):
        estimates.decision_of(QUANTIZER, moved, cell)


def test_logic_holds_the_top_cell_gates_only(library):
    glue = library[estimates.GLUE]
    names = {device.name for device in glue.mosfets}
    print(f"top-cell logic: {len(names)} devices, ports {glue.ports}")
    assert any(name.startswith("VLD_") for name in names)
    assert not any(name.startswith(("MSI", "MIP", "MTU", "MCU")) for name in names)
    assert {"track", "cal", "validc", "h", "vok", "pcn", "pcb", "phib", "phid", "pd", "valid"} <= set(glue.ports)


def test_logic_without_the_comparator_valid_fails(library):
    top = library[estimates.TOP]
    kept = Cell(top.name, top.ports, [element for element in top.elements if element.name != "VLD"])
    with pytest.raises(SizingError, match="validc"):
        estimates.glue_cell(dict(library, **{top.name: kept}))


# reading ngspice's files

def test_read_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("in = 9.000000e-01\n@m.x1.xm1.m1[qg] = -1.5e-15\n")
    assert estimates.read_values(path) == {"in": 0.9, "@m.x1.xm1.m1[qg]": -1.5e-15}


@pytest.mark.parametrize("text", ["in = 0.9\nout = high\n", "", None])
def test_read_values_garbled_or_missing_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match="op.txt"):
        estimates.read_values(path)


def test_read_last(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time a b\n 0 1 2\n 1e-9 3 4\n")
    assert estimates.read_last(path) == {"time": 1e-9, "a": 3.0, "b": 4.0}
    path.write_text(" time a b\n 0 1 2\n 1e-9 3\n")
    with pytest.raises(SizingError, match="wave.txt"):
        estimates.read_last(path)


# the supply estimate at fs 85 C against transients

@pytest.fixture(scope="module")
def supply_run(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply") / CORNER
    print(f"supply deck at {CORNER}: the switching and the quantizer's own logic through tracking, then every state")
    start = time.monotonic()
    run = estimates.run_corner(QUANTIZER, QUANTIZER.corner(CORNER), SIZES, folder, library)
    print(f"supply deck at {CORNER} took {time.monotonic() - start:.1f} s")
    return run


@pytest.fixture(scope="module")
def parts(library, supply_run):
    found = estimates.corner_parts(QUANTIZER, QUANTIZER.corner(CORNER), library, supply_run)
    print(f"supply parts at {CORNER}: " + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in found.items()))
    return found


def test_every_part_is_counted(parts):
    assert set(parts) == set(estimates.PARTS)
    assert all(math.isfinite(value) and value > 0 for value in parts.values())


def test_missing_state_file_fails(supply_run, library):
    broken = dict(supply_run, points={name: values for name, values in supply_run["points"].items() if name != "b"})
    with pytest.raises(SizingError, match="of b"):
        estimates.member_charges(QUANTIZER, QUANTIZER.corner(CORNER), library, broken)


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:g}" for moment, level in points) + ")"


def edge(moment, start, end):
    return [(moment, start), (moment + 0.1e-9, end)]


GROUP_DECK = """one switch group of {units} units a side through one conversion at {corner}
{header}
.include {library}
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vtop top 0 {vcm}
Vin in 0 {vcm}
Vg g 0 {g}
Vpcn pcn 0 {pcn}
Vpcb pcb 0 {pcb}
Vh h 0 {h}
Vvok vok 0 {vok}
Ven en 0 {en}
Vbitp bitp 0 {vdd}
Vbitn bitn 0 0
Xsw in in platep platen g g vrefp vrefn vcm pcn pcb h vok en bitp bitn vdd 0 {cell}
{loads}
.control
set num_threads=1
tran 10p {stop:g} 0 50p
meas tran q_vdd integ i(vdd) from={start:g} to={end:g}
.endc
.end
"""


def test_group_cell_against_transient(library, supply_run, tmp_path):
    corner = QUANTIZER.corner(CORNER)
    vdd, period = corner.vdd, 1 / (QUANTIZER.clock_mhz * 1e6)
    team, _ = estimates.members(QUANTIZER, library)
    member = next(member for member in team if member.decision == 1)
    units = estimates.plate_units(library, member.plates[0])

    # estimate from the supply deck, either move evenly
    parts = estimates.member_charges(QUANTIZER, corner, library, supply_run)[member.name]
    estimate = parts["tracking"] + parts["static"] + parts["switched"]

    # transient from state a through tracking, vcm and the move to state a, with ideal controls and boost
    begin = 1e-9
    tracked = begin + QUANTIZER.tracking_cycles * period
    move = tracked + (member.decision - 0.5) * period + 1e-9
    conversion = QUANTIZER.conversion_cycles * period
    boosted = QUANTIZER.vcm_v + 0.95 * vdd
    cells = [one for name, one in library.items() if name != estimates.GLUE]
    elements.write_library(cells, tmp_path / "quantizer.spice", "quantizer", "tests/test_estimates.py")
    unit = SIZES["dac"]["unit"]
    deck = GROUP_DECK.format(
        units=units, corner=CORNER, header=spice.corner_header(QUANTIZER, corner.process, corner.temp).rstrip(),
        library=tmp_path / "quantizer.spice", vdd=vdd, vrefp=QUANTIZER.vrefp_v, vrefn=QUANTIZER.vrefn_v, vcm=QUANTIZER.vcm_v,
        en=pwl([(0, vdd)] + edge(begin, vdd, 0) + edge(move, 0, vdd)),
        vok=pwl([(0, vdd)] + edge(begin + 0.3e-9, vdd, 0) + edge(tracked + 1e-9, 0, vdd)),
        h=pwl([(0, vdd)] + edge(begin + 0.5e-9, vdd, 0) + edge(tracked + 1.2e-9, 0, vdd)),
        pcn=pwl([(0, 0)] + edge(begin + 1e-9, 0, vdd) + edge(begin + 3e-9, vdd, 0)),
        pcb=pwl([(0, vdd)] + edge(begin + 1e-9, vdd, 0) + edge(begin + 3e-9, 0, vdd)),
        g=pwl([(0, 0)] + edge(begin + 2.5e-9, 0, boosted) + edge(tracked, boosted, 0)),
        cell=member.cell.name, stop=begin + conversion + 1e-9, start=begin - 0.5e-9, end=begin + conversion - 0.5e-9,
        loads="\n".join(f"XC{side}{index} top plate{side} {elements.MIM} w={unit['w']} l={unit['l']}"
                        for side in "pn" for index in range(units)))
    print(f"{member.cell.name} ({units} units a side, decision {member.decision}) through one conversion at {CORNER}")
    figures = spice.run(deck, tmp_path / "group", expect=["q_vdd"])
    simulated = -figures["q_vdd"]
    print(f"{member.cell.name} at {CORNER}: estimate {estimate * 1e15:.0f} fC a conversion ("
          + ", ".join(f"{name} {parts[name] * 1e15:.0f} fC" for name in ("tracking", "static", "switched"))
          + f"), transient {simulated * 1e15:.0f} fC, ratio {estimate / simulated:.3f}")
    assert abs(estimate / simulated - 1) <= TOLERANCE


def test_quantizer_against_transient(library, parts, tmp_path):
    corner = QUANTIZER.corner(CORNER)

    # comparator from the sizing's operating point, switching and logic from the supply deck
    point = sizing_op.run_corner(QUANTIZER, corner, SIZES, CHOICES, tmp_path / "op")
    estimate = dict(estimates.comparator_current(QUANTIZER, corner, point, SIZES["trim"]), **parts)
    total = sum(estimate.values())

    print(f"quantizer through one conversion at {CORNER}")
    start = time.monotonic()
    simulated = estimates.simulate_conversion(QUANTIZER, corner, library, tmp_path / "quantizer")
    estimated = {"vdd": total - estimate["references"], "vrefp": estimate["references"]}
    ratio = sum(estimated.values()) / sum(simulated.values())
    print(f"quantizer at {CORNER} ({time.monotonic() - start:.0f} s of ngspice): estimate "
          + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in estimate.items())
          + f"; vdd {estimated['vdd'] * 1e6:.1f} uA against {simulated['vdd'] * 1e6:.1f} uA, vrefp {estimated['vrefp'] * 1e6:.2f} uA "
          f"against {simulated['vrefp'] * 1e6:.2f} uA, total ratio {ratio:.3f}")
    assert abs(ratio - 1) <= TOLERANCE


# the supply rows of the budgets

@pytest.fixture(scope="module")
def two_corners(library, supply_run, parts, tmp_path_factory):
    """evaluate at tt_27 and fs_85 only, with real operating points and supply decks."""
    design = dataclasses.replace(QUANTIZER, corners=[QUANTIZER.corner("tt_27"), QUANTIZER.corner(CORNER)])
    folder = tmp_path_factory.mktemp("two_corners")
    matching = load_matching(CASES / "mismatch_fixture.json")
    print("sizing operating points and supply decks at tt_27 and fs_85")
    points = {corner.name: sizing_op.run_corner(design, corner, SIZES, CHOICES, folder / corner.name) for corner in design.corners}
    typical = estimates.run_corner(design, design.corner("tt_27"), SIZES, folder / "supply_tt_27", library)
    supply = {"tt_27": estimates.corner_parts(design, design.corner("tt_27"), library, typical), CORNER: parts}
    return design, matching, points, supply


def test_supply_rows_add_their_parts(two_corners):
    design, matching, points, supply = two_corners
    rows, _ = budgets.evaluate(design, matching, SIZES, points, CHOICES, supply)
    for name, row in rows.items():
        parts = {part: row[f"{part}_ua"] for part in estimates.SUPPLY_PARTS}
        print(f"{name}: supply {row['supply_ua']:.1f} uA = " + " + ".join(f"{part} {value:.2f}" for part, value in parts.items()))
        assert row["supply_ua"] == pytest.approx(sum(parts.values()))
        assert row["bias_ua"] == pytest.approx(design.ibias_ua)
        assert row["tracking_ua"] == pytest.approx(supply[name]["tracking"] * 1e6)
    assert rows[CORNER]["supply_ua"] > rows["tt_27"]["supply_ua"]


def test_supply_left_out_or_missing_fails(two_corners):
    design, matching, points, supply = two_corners
    rows, common = budgets.evaluate(design, matching, SIZES, points, CHOICES, supply=False)
    assert "supply_ua" not in rows[CORNER]
    with pytest.raises(SizingError, match="supply_ua"):
        budgets.budgets(design, rows, common, CHOICES)
    with pytest.raises(SizingError, match="tt_27"):
        budgets.evaluate(design, matching, SIZES, points, CHOICES, {CORNER: supply[CORNER]})
    short = {name: {part: value for part, value in found.items() if part != "logic"} for name, found in supply.items()}
    with pytest.raises(SizingError, match="logic"):
        budgets.evaluate(design, matching, SIZES, points, CHOICES, short)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("worse, milder", [("tt_27", CORNER), (CORNER, "tt_27")])
def test_supply_worst_of_two_unequal_corners(two_corners, worse, milder, reverse):
    design, matching, points, supply = two_corners
    rows, common = budgets.evaluate(design, matching, SIZES, points, CHOICES, supply)
    rows[worse]["supply_ua"], rows[milder]["supply_ua"] = 201.0, 199.0
    if reverse:
        rows = dict(reversed(list(rows.items())))
    item = next(item for item in budgets.budgets(design, rows, common, CHOICES) if item.get("key") == "supply_ua")
    assert (item["corner"], item["value"], item["met"]) == (worse, 201.0, False)


# area

def test_cell_area_hand():
    # a 2-finger 2 x 1 um device, a 3 x 3 um MiM and an array of 3 units of 2 x 2 um
    array = Cell("array", ["top", "bottom"])
    for index in range(3):
        array.add("units", Capacitor(f"C{index}", "top", "bottom", 2.0, 2.0))
    top = Cell("top", ["a", "b"])
    top.add("devices", Mosfet("M1", NFET, "a", "b", "vss", "vss", 2.0, 1.0, 2))
    top.add("devices", Capacitor("C1", "a", "b", 3.0, 3.0))
    top.add("arrays", Instance("A1", "array", ["a", "b"]))
    choices = {"mos_width_extra_um": 0.5, "mos_length_extra_um": 0.25, "mos_drawn_density": 4.0, "mim_spacing_um": 1.0}

    # 4 x 2 x 1.5 x 1.25, 4 x 4, and 3 x 5 slots of 3 x 3
    assert estimates.cell_area([array, top], "top", choices) == pytest.approx(15.0 + 16.0 + 135.0)

    # a non-square array or a missing cell
    array.elements[0] = Capacitor("C0", "top", "bottom", 2.0, 3.0)
    with pytest.raises(SizingError, match="array"):
        estimates.cell_area([array, top], "top", choices)
    with pytest.raises(SizingError, match="array"):
        estimates.cell_area([top], "top", choices)


def test_quantizer_area_counts_every_part(library):
    cells = [cell for name, cell in library.items() if name != estimates.GLUE]
    mos = estimates.footprints(cells, "quantizer", CHOICES["mos_width_extra_um"], CHOICES["mos_length_extra_um"])
    arrays = 2 * eq.array_area(SIZES["dac"]["units_per_side"], SIZES["dac"]["unit"]["w"], CHOICES["mim_spacing_um"])
    team, _ = estimates.members(QUANTIZER, library)
    boots = sum(eq.mim_area(capacitor.w, capacitor.l, CHOICES["mim_spacing_um"])
                for member in team for capacitor in member.cell.elements if isinstance(capacitor, Capacitor))
    area = budgets.area_estimate(QUANTIZER, SIZES, CHOICES)
    print(f"quantizer area {area:.0f} um2: devices {CHOICES['mos_drawn_density'] * mos:.0f}, arrays {arrays:.0f}, "
          f"bootstrap capacitors {boots:.0f}")
    assert area == pytest.approx(CHOICES["mos_drawn_density"] * mos + arrays + boots)
    assert area <= QUANTIZER.area_max_um2


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """comparator.gds and comparator_trim.gds as `sugtrim layout` draws them from the sizes."""
    from sugtrim.layout import comparator as drawing

    folder = tmp_path_factory.mktemp("gds")
    cells = {"comparator": comparator(SIZES["comparator"]),
             "comparator_trim": trimmed_comparator(SIZES["comparator"], SIZES["trim"])}
    found = {}
    for name, cell in cells.items():
        print(f"drawing {name}")
        path = drawing.write(cell, folder / f"{name}.gds")
        found[name] = (cell, path, estimates.drawn_area(path, name))
    return found


def test_trimmed_comparator_area_against_the_drawing(drawn):
    for name, (cell, _, area) in drawn.items():
        estimate = estimates.cell_area([cell], name, CHOICES)
        print(f"{name}: estimate {estimate:.0f} um2, drawn {area:.0f} um2, ratio {estimate / area:.3f}")
    cell, _, area = drawn["comparator_trim"]
    assert abs(estimates.cell_area([cell], "comparator_trim", CHOICES) / area - 1) <= TOLERANCE


def test_density_choices_follow_the_drawing(drawn):
    width, length = estimates.drawn_overheads(drawn["comparator"][1])
    measured = dict(CHOICES, mos_width_extra_um=width, mos_length_extra_um=length)
    density = estimates.drawn_density({name: ([cell], area) for name, (cell, _, area) in drawn.items()}, measured)
    print(f"drawn: width extra {width:.2f} um, length extra {length:.2f} um, density {density:.2f}; choices "
          f"{CHOICES['mos_width_extra_um']:.2f} um, {CHOICES['mos_length_extra_um']:.2f} um, {CHOICES['mos_drawn_density']:.2f}")
    assert width == pytest.approx(CHOICES["mos_width_extra_um"], abs=0.05)
    assert length == pytest.approx(CHOICES["mos_length_extra_um"], abs=0.05)
    assert abs(density / CHOICES["mos_drawn_density"] - 1) <= TOLERANCE


@pytest.mark.parametrize("text", [None, b"not a gds"])
def test_drawn_area_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "cell.gds"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(SizingError, match="cell.gds"):
        estimates.drawn_area(path)
