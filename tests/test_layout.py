"""Comparator layout, placement and routing"""

from collections import Counter

import klayout.db as db
import pytest

from sugtrim import build, cli
from sugtrim.netlist import elements, trim as trim_netlist
from sugtrim.layout import comparator, place, trim
from sugtrim.layout.layers import LABELS, RULES, index
from sugtrim.layout.place import DrawnFinger, Pin, Role
from sugtrim.layout.primitives import TAP_GROUP, Terminal
from sugtrim.layout.route import Router, RoutingError

SPEC = "specs/quantizer.yaml"
INPUT_CENTROID_LIMIT = 0.0025


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, fixture_sizes):
    folder = tmp_path_factory.mktemp("layout")
    cell = build.netlist_step(SPEC, folder, fixture_sizes)
    path = comparator.write(cell, folder / "comparator.gds")
    layout = db.Layout()
    layout.read(str(path))
    print(f"built {path}: {layout.top_cell().dbbox()}")
    return cell, layout, place.read_fingers(layout, layout.top_cell())


def labels(layout, cell):
    found = {}
    for metal, (label, shape) in LABELS.items():
        pins = db.Region(cell.shapes(layout.layer(*shape)))
        for text in cell.shapes(layout.layer(*label)).each():
            if text.is_text():
                found[text.text_string] = (metal, pins.interacting(db.Region(text.text.bbox().enlarged(1, 1))).count())
    return found


def test_comparator_builds(drawn):
    cell, layout, _ = drawn
    top = layout.top_cell()
    assert top.name == "comparator"
    box = top.dbbox()
    print(f"comparator {box.width():.2f} x {box.height():.2f} um")
    assert 0 < box.width() * box.height() < 5000


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    cell, layout, _ = drawn
    found = labels(layout, layout.top_cell())
    print(f"labels: {found}")
    assert sorted(found) == sorted(cell.ports)
    for port, (metal, pins) in found.items():
        assert pins == 1, f"{port} has no pin shape under its label on {metal}"


def test_input_pair_centroids_coincide(drawn):
    _, _, fingers = drawn
    (ax, ay), (bx, by) = place.pair_centroids(fingers, "vinp", "vinn")
    print(f"vinp fingers at ({ax:.4f}, {ay:.4f}), vinn at ({bx:.4f}, {by:.4f})")
    assert place.centroid_error(fingers, "vinp", "vinn") < INPUT_CENTROID_LIMIT
    counts = Counter(one.gate for one in fingers if one.left != one.right and one.gate in ("vinp", "vinn"))
    assert counts == {"vinp": 2, "vinn": 2}


def abba(shift):
    """An ABBA input pair whose last vinp finger is moved right by shift um."""
    return [DrawnFinger(0.0, 0.0, 10.0, 1.0, "vinp", "xp", "tail"), DrawnFinger(2.0, 0.0, 10.0, 1.0, "vinn", "tail", "xn"),
            DrawnFinger(4.0, 0.0, 10.0, 1.0, "vinn", "xn", "tail"), DrawnFinger(6.0 + shift, 0.0, 10.0, 1.0, "vinp", "tail", "xp")]


def test_input_centroid_limit_just_inside_and_just_past():
    # one finger of two moves the centroid by half its shift
    inside, past = place.centroid_error(abba(0.0049), "vinp", "vinn"), place.centroid_error(abba(0.0051), "vinp", "vinn")
    print(f"centroid error {inside:.5f} um and {past:.5f} um against {INPUT_CENTROID_LIMIT} um")
    assert inside < INPUT_CENTROID_LIMIT < past
    assert place.centroid_error(abba(-0.0051), "vinp", "vinn") > INPUT_CENTROID_LIMIT


def rows_of_two(fingers):
    """Runs of conducting fingers of one size and height that hold exactly two gate nets in equal numbers."""
    conducting = sorted((one for one in fingers if one.left != one.right or one.gate != one.left),
                        key=lambda one: (round(one.y, 3), one.width, one.length, one.x))
    runs = []
    for one in conducting:
        last = runs[-1][-1] if runs else None
        if last and (round(last.y, 3), last.width, last.length) == (round(one.y, 3), one.width, one.length) \
                and one.x - last.x < 2 * one.length + 2.0:
            runs[-1].append(one)
        else:
            runs.append([one])
    chosen = []
    for run in runs:
        counts = Counter(one.gate for one in run)
        if len(counts) == 2 and len(set(counts.values())) == 1:
            chosen.append(run)
    return chosen


def test_every_matched_row_is_common_centroid(drawn):
    _, _, fingers = drawn
    runs = rows_of_two(fingers)
    for run in runs:
        middles = {gate: sum(one.x for one in run if one.gate == gate) / sum(one.gate == gate for one in run)
                   for gate in {one.gate for one in run}}
        print(f"row at y {run[0].y:.2f}, {run[0].width:g}/{run[0].length:g}: {middles}")
        assert max(middles.values()) - min(middles.values()) < 0.0025
    assert len(runs) == 7


def test_fingers_have_the_netlist_sizes(drawn):
    cell, _, fingers = drawn
    wanted = sorted((round(device.w / device.nf, 3), device.l) for device in cell.mosfets for _ in range(device.nf))
    found = sorted((round(one.width, 3), round(one.length, 3)) for one in fingers
                   if not one.gate == one.left == one.right)
    dummies = [one for one in fingers if one.gate == one.left == one.right]
    print(f"{len(found)} fingers against {len(wanted)} in the netlist, {len(dummies)} dummies")
    assert found == wanted
    assert {one.gate for one in dummies} == {"vdd", "vss"}


def test_moved_finger_is_caught(drawn):
    _, layout, fingers = drawn
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell("comparator")
    top.copy_tree(layout.top_cell())
    top.flatten(True)
    first = min((one for one in fingers if one.gate == "vinp" and one.left != one.right), key=lambda one: one.x)
    spot = db.Point(round(first.x / copy.dbu), round(first.y / copy.dbu))
    poly = top.shapes(index(copy, "poly"))
    shape = next(one for one in poly.each() if one.polygon.inside(spot))
    # Move the finger by 50 nm, less than its clearance to the contacts beside it
    shape.transform(db.Trans(50, 0))
    moved = place.read_fingers(copy, top)
    error = place.centroid_error(moved, "vinp", "vinn")
    print(f"centroids {error * 1000:.1f} nm apart after the move")
    assert error > 0.02


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "ABBAB", "A", "", "AB1A"])
def test_bad_pattern_raises(pattern):
    with pytest.raises(ValueError):
        place.check_pattern(pattern)


def test_good_patterns_and_counts():
    assert place.pair_pattern(2) == "ABBA"
    assert place.pair_pattern(4) == "ABBAABBA"
    assert place.check_pattern("ABCCBA") == "ABCCBA"
    for fingers in (1, 3, 0, 2.0):
        with pytest.raises(ValueError):
            place.pair_pattern(fingers)
    with pytest.raises(ValueError, match="the devices have"):
        place.check_pattern("ABBA", {"A": 2, "B": 3})


def test_orient_shares_a_source_or_breaks_the_diffusion():
    shared = place.orient("ABBA", {"A": Role("MA", "ga", "da", "s"), "B": Role("MB", "gb", "db", "s")})
    assert len(shared) == 1
    nets = [shared[0][0][1].left] + [finger.right for _, finger in shared[0]]
    print(f"shared source: {nets}")
    assert nets == ["da", "s", "db", "s", "da"]
    apart = place.orient("ABBA", {"A": Role("MA", "ga", "da", "sa"), "B": Role("MB", "gb", "db", "sb")})
    print(f"own sources: {[[finger for _, finger in part] for part in apart]}")
    assert [len(part) for part in apart] == [1, 2, 1]
    assert apart[0][0][1].left == "sa" and apart[-1][0][1].right == "sa"
    with pytest.raises(ValueError, match="not given"):
        place.orient("ABCA", {"A": Role("MA", "g", "d", "s"), "B": Role("MB", "g", "d", "s")})


def test_pair_of_unequal_devices_raises():
    layout = db.Layout()
    one = elements.Mosfet("MA", elements.NFET, "d1", "g1", "s", "vss", 2.0, 0.5, 2)
    other = elements.Mosfet("MB", elements.NFET, "d2", "g2", "s", "vss", 2.2, 0.5, 2)
    with pytest.raises(ValueError, match="differ in size"):
        place.matched_pair(layout, "pair", [one, other], "vss")


def test_finger_width_off_the_grid_raises():
    assert place.finger_width(13.0, 2) == 6.5
    assert place.finger_width(2.0, 3) == pytest.approx(0.665)
    with pytest.raises(ValueError, match="grid"):
        place.finger_width(0.011, 1)


def test_router_joins_two_pins_and_refuses_a_walled_pin():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    router = Router(db.DBox(0, 0, 10, 10))
    router.add_pin(Pin("a", [Terminal("met2", db.DBox(1, 1, 3, 1.32))]))
    router.add_pin(Pin("a", [Terminal("met2", db.DBox(7, 8, 9, 8.32))]))
    router.route()
    router.draw(top)
    met3 = db.Region(top.shapes(index(layout, "met3")))
    print(f"route: {met3.count()} met3 pieces, {len(router.drawn['a'])} shapes")
    assert not met3.is_empty()

    walled = Router(db.DBox(0, 0, 10, 10))
    walled.add_pin(Pin("a", [Terminal("met2", db.DBox(1, 1, 3, 1.32))]))
    walled.add_pin(Pin("a", [Terminal("met2", db.DBox(7, 8, 9, 8.32))]))
    walled.add_pin(Pin("b", [Terminal("met3", db.DBox(0, 0, 10, 10))]))
    walled.add_pin(Pin("b", [Terminal("met3", db.DBox(0, 0, 0.5, 0.5))]))
    with pytest.raises(RoutingError, match="net a"):
        walled.route(["a"])


def test_missing_sizes_fail(tmp_path, capsys):
    assert cli.main(["layout", "comparator", "--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    missing = capsys.readouterr().err
    assert f"sugtrim layout: {tmp_path / 'none.json'} is missing: run `sugtrim netlist`" in missing
    (tmp_path / "garbled.json").write_text('{"comparator": {"input": {"w": 22}}}')
    assert cli.main(["layout", "comparator", "--sizes", str(tmp_path / "garbled.json"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(f"missing sizes: {missing.strip()}\nincomplete sizes: {error.strip()}")
    assert f"sugtrim layout: {tmp_path / 'garbled.json'}: comparator.replica_input: missing" in error
    assert not (tmp_path / "comparator.gds").exists()


# Trimmed comparator

@pytest.fixture(scope="module")
def trimmed(tmp_path_factory, fixture_sizes):
    folder = tmp_path_factory.mktemp("trimmed")
    build.netlist_step(SPEC, folder, fixture_sizes)
    sizes = build.load_sizes(folder / "sizes.json")
    cell = trim_netlist.trimmed_comparator(sizes["comparator"], sizes["trim"])
    path = comparator.write(cell, folder / "comparator_trim.gds")
    layout = db.Layout()
    layout.read(str(path))
    print(f"built {path}: {layout.top_cell().dbbox()}")
    return cell, layout, place.read_fingers(layout, layout.top_cell())


def test_trimmed_comparator_builds_with_the_netlist_sizes(trimmed):
    cell, layout, fingers = trimmed
    top = layout.top_cell()
    assert top.name == "comparator_trim"
    box = top.dbbox()
    print(f"comparator_trim {box.width():.2f} x {box.height():.2f} um")
    assert 0 < box.width() * box.height() < 15000
    wanted = sorted((round(device.w / device.nf, 3), device.l) for device in cell.mosfets for _ in range(device.nf))
    found = sorted((round(one.width, 3), round(one.length, 3)) for one in fingers if not one.gate == one.left == one.right)
    print(f"{len(found)} fingers against {len(wanted)} in the netlist")
    assert found == wanted


def test_every_trimmed_port_is_labelled_on_metal_in_the_top_cell(trimmed):
    cell, layout, _ = trimmed
    found = labels(layout, layout.top_cell())
    print(f"labels: {sorted(found)}")
    assert sorted(found) == sorted(cell.ports)
    for name, (metal, pins) in found.items():
        assert pins == 1, f"{name} has no pin shape under its label on {metal}"


def test_trim_cells_are_centred_on_the_array(trimmed):
    _, _, fingers = trimmed
    cells, middle = trim.unit_cells(fingers)
    for one in cells:
        print(f"{one.units:2d} units on {one.drain}: ({one.x - middle[0]:+.4f}, {one.y - middle[1]:+.4f}) um from the middle")
    assert [one.units for one in cells] == [16, 8, 4, 2, 1, 1]
    errors = trim.check_centroids(fingers, (16, 8, 4, 2))
    assert max(errors.values()) < trim.CENTROID_TOLERANCE


def test_moved_trim_unit_is_caught(trimmed):
    _, layout, fingers = trimmed
    top = layout.top_cell()
    array = layout.cell("trim_array")
    move = next(one.dcplx_trans for one in top.each_inst() if one.cell_index == array.cell_index())
    straps = sorted((shape.dbbox().transformed(move) for shape in array.shapes(index(layout, "met3")).each()),
                    key=lambda box: box.left)
    strap_x = {net: box.center().x for net, box in zip(trim.STRAPS, straps)}
    vias = [shape.dbbox().transformed(move).center() for shape in array.shapes(index(layout, "via2")).each()]

    def highest(net):
        return max((one for one in vias if abs(one.x - strap_x[net]) < 0.001), key=lambda one: one.y)

    # Exchange the top MSB unit with the top 8-unit cell's unit one row below by moving their drain vias
    msb, eight = highest("tc4"), highest("tc3")
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(top.name)
    flat.copy_tree(top)
    flat.flatten(True)
    cuts = flat.shapes(index(copy, "via2"))
    for here, there in ((msb, eight.x), (eight, msb.x)):
        shape = next(one for one in cuts.each() if one.dbbox().center().distance(here) < 0.001)
        cuts.erase(shape)
        cuts.insert(db.DBox(there - 0.1, here.y - 0.1, there + 0.1, here.y + 0.1))
    flat.shapes(index(copy, "met2")).insert(db.DBox(eight.x - 0.185, msb.y - 0.185, msb.x, msb.y + 0.185))

    moved = place.read_fingers(copy, flat)
    cells, _ = trim.unit_cells(moved)
    print(f"after the move: {[(one.units, round(one.x, 3), round(one.y, 3)) for one in cells]}")
    assert [one.units for one in cells] == [16, 8, 4, 2, 1, 1]
    errors = trim.centroid_errors(moved, (16, 8))
    print(f"centroid errors after the move: {errors}")
    assert errors[16] > 0.1 and errors[8] > 0.1
    # The 8-unit cell moves twice as far, since the same step is shared by half as many units
    with pytest.raises(ValueError, match="the 8-unit cell"):
        trim.check_centroids(moved)


def test_trim_taps_are_contacted_in_small_groups_within_reach(trimmed):
    _, layout, _ = trimmed
    array = layout.cell("trim_array")
    contacts = trim.check_tap_contacts(trim.tap_contacts(layout, array))
    rows = Counter(round(one.y, 3) for one in contacts)
    print(f"{len(contacts)} tap contacts of at most {max(one.licons for one in contacts)} licons, {sorted(rows.values())} a row")
    assert len(rows) == len(trim.UNIT_ROWS)
    assert all(count >= 3 for count in rows.values())
    assert trim.untapped_diffusion(layout, array).is_empty()


def tap_strip(licons, diffusion_right=None):
    """A tap strip with one li1 piece over a run of licons from x = 0.205 um, and with diffusion_right (nm) a
    diffusion above it that ends there."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(index(layout, "tap")).insert(db.Box(0, 0, 5000, 410))
    for number in range(licons):
        cell.shapes(index(layout, "licon")).insert(db.Box(205 + 340 * number, 120, 375 + 340 * number, 290))
    cell.shapes(index(layout, "li1")).insert(db.Box(120, 120, 460 + 340 * (licons - 1), 290))
    if diffusion_right is not None:
        cell.shapes(index(layout, "diff")).insert(db.Box(1000, 1000, diffusion_right, 2000))
    return layout, cell


def test_tap_contact_of_the_bound_passes_and_one_licon_more_fails():
    contacts = trim.check_tap_contacts(trim.tap_contacts(*tap_strip(TAP_GROUP)))
    print(f"at the bound: {contacts}")
    with pytest.raises(ValueError, match=f"holds {TAP_GROUP + 1} licons, more than {TAP_GROUP}"):
        trim.check_tap_contacts(trim.tap_contacts(*tap_strip(TAP_GROUP + 1)))
    with pytest.raises(ValueError, match="no tap contacts"):
        trim.check_tap_contacts([])


def test_diffusion_at_the_reach_is_tapped_and_5_nm_past_is_not():
    centre = 290
    assert trim.untapped_diffusion(*tap_strip(1, centre + RULES["latchup"])).is_empty()
    past = trim.untapped_diffusion(*tap_strip(1, centre + RULES["latchup"] + 5))
    print(f"untapped just past the reach: {past}")
    assert past.area() == 5 * 1000


def unit_fingers(cells, body="vss"):
    """Fingers of unit stacks of two, one cell a drain net, each unit at (x, 0) and (x, 1), with a switch
    finger on every drain. cells maps a drain net to the x of its units."""
    fingers = []
    for drain, places in cells.items():
        for number, x in enumerate(places):
            middle = f"{drain}_m{number}"
            fingers += [DrawnFinger(x, 1.0, 1.0, 17.35, "ibias", drain, middle),
                        DrawnFinger(x, 0.0, 1.0, 17.35, "ibias", middle, body)]
        fingers.append(DrawnFinger(100.0, 0.0, 0.5, 0.15, f"trim_{drain}", "xp", drain))
    return fingers


def offset_cells(small=0.0, large=0.0):
    """A 2-unit cell inside a 4-unit cell, each moved right by its offset in um; the outer units keep the middle at 0."""
    return {"da": [-1 + small, 1 + small], "db": [-3, -2 + 2 * large, 2 + 2 * large, 3]}


def test_trim_centroid_just_inside_passes_and_just_past_fails():
    limit = trim.CENTROID_TOLERANCE
    errors = trim.check_centroids(unit_fingers(offset_cells(small=limit - 0.001)), (2, 4))
    print(f"just inside: {errors}")
    with pytest.raises(ValueError, match="2-unit"):
        trim.check_centroids(unit_fingers(offset_cells(small=limit + 0.001)), (2, 4))


def test_trim_centroid_names_the_worse_cell_in_either_order():
    with pytest.raises(ValueError, match="the 2-unit cell"):
        trim.check_centroids(unit_fingers(offset_cells(small=0.03, large=0.01)), (2, 4))
    with pytest.raises(ValueError, match="the 4-unit cell"):
        trim.check_centroids(unit_fingers(offset_cells(small=0.01, large=0.03)), (2, 4))


def test_trim_centroid_refuses_missing_and_garbled_fingers():
    with pytest.raises(ValueError, match="no unit devices"):
        trim.unit_cells([])
    broken = unit_fingers(offset_cells())
    broken[1] = DrawnFinger(broken[1].x, broken[1].y, 1.0, 17.35, "ibias", broken[1].left, "vdd")
    with pytest.raises(ValueError, match="belong to no chain"):
        trim.unit_cells(broken)
    with pytest.raises(ValueError, match="0 cells of 16 units"):
        trim.check_centroids(unit_fingers(offset_cells()), (16,))


def test_trim_plan_must_place_every_unit_once():
    counts = {"tc4": 16, "tc3": 8, "tc2": 4, "tc1": 2, "tc0": 1, "tcal": 1}
    trim.check_plan(trim.UNIT_ROWS, counts)
    with pytest.raises(ValueError, match="the netlist has"):
        trim.check_plan(trim.UNIT_ROWS[:-1] + ("43",), counts)
    with pytest.raises(ValueError, match="two of"):
        trim.check_plan(trim.UNIT_ROWS[:-1] + ("444",), counts)


def test_missing_trim_sizes_fail(tmp_path, capsys):
    import json
    from pathlib import Path

    assert cli.main(["layout", "comparator_trim", "--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    missing = capsys.readouterr().err
    assert f"sugtrim layout: {tmp_path / 'none.json'} is missing: run `sugtrim netlist`" in missing
    core = json.loads((Path(__file__).parent / "cases" / "trim_sizes.json").read_text())
    del core["trim"]
    (tmp_path / "core_only.json").write_text(json.dumps(core))
    assert cli.main(["layout", "comparator_trim", "--sizes", str(tmp_path / "core_only.json"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(f"missing sizes: {missing.strip()}\nno trim sizes: {error.strip()}")
    assert f"sugtrim layout: {tmp_path / 'core_only.json'}: trim: missing" in error
    assert not (tmp_path / "comparator_trim.gds").exists()
