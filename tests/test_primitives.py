"""MOSFET primitive geometry"""

import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from sugtrim.layout.layers import LABELS, LAYERS, index
from sugtrim.layout.metal import pin, via_stack
from sugtrim.layout.primitives import TAP_GROUP, Finger, guard_ring, interdigitate, mosfet, mosfet_row, place

PAIR = {"A": ("inp", "outn"), "B": ("inn", "outp")}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(drawn, layer):
    return db.Region(drawn.cell.begin_shapes_rec(index(drawn.cell.layout(), layer))).merged()


def gates(drawn):
    found = list((region(drawn, "poly") & region(drawn, "diff")).each())
    return sorted((one.bbox() for one in found), key=lambda box: box.left)


def test_fingers_read_back():
    drawn = mosfet(new_layout(), "row", "nfet_01v8", 10, 1, nf=2, body="vss")
    found = gates(drawn)
    print(f"gates: {len(found)}, {[(box.width(), box.height()) for box in found]}")
    assert len(found) == 2
    assert all(box.width() == 1000 and box.height() == 10_000 for box in found)
    assert drawn.fingers == [Finger("g", "s", "d"), Finger("g", "d", "s")]


def test_least_sizes_pass_and_just_below_fail():
    drawn = mosfet(new_layout(), "row", "pfet_01v8", 0.42, 0.15, nf=1, body="vdd")
    assert [(box.width(), box.height()) for box in gates(drawn)] == [(150, 420)]
    print("least w and l drawn")
    with pytest.raises(ValueError, match="w = 0.415"):
        mosfet(new_layout(), "row", "pfet_01v8", 0.415, 0.15, body="vdd")
    with pytest.raises(ValueError, match="l = 0.145"):
        mosfet(new_layout(), "row", "nfet_01v8", 1, 0.145, body="vss")


@pytest.mark.parametrize("arguments, message", [
    (dict(nf=0), "nf = 0"),
    (dict(nf=1.5), "nf = 1.5"),
    (dict(model="nfet_nokit"), "unknown device kind"),
    (dict(w=1.0025), "not on the 5 nm grid"),
    (dict(tap="bogus"), "tap = 'bogus'"),
    (dict(gate_side="left"), "gate_side"),
    (dict(dummies=-1), "dummies = -1"),
    (dict(body=""), "every net must be a name"),
    (dict(tap="ring", tap_pitch=5), "tap_pitch needs tap='strip'"),
    (dict(tap_pitch=0), "not positive"),
    (dict(tap_pitch=2.0025), "not on the 5 nm grid"),
])
def test_bad_arguments_raise(arguments, message):
    chosen = dict(model="nfet_01v8", w=1, l=0.15, nf=2, body="vss") | arguments
    model, w, l = chosen.pop("model"), chosen.pop("w"), chosen.pop("l")
    with pytest.raises(ValueError, match=message):
        mosfet(new_layout(), "row", model, w, l, **chosen)


def test_neighbours_must_share_diffusion():
    with pytest.raises(ValueError, match="share their diffusion"):
        mosfet_row(new_layout(), "row", "nfet_01v8", 1, 0.15, [("a", "s", "d"), ("b", "x", "s")], "vss")
    with pytest.raises(ValueError, match="at least one finger"):
        mosfet_row(new_layout(), "row", "nfet_01v8", 1, 0.15, [], "vss")


def test_interdigitate_turns_either_way():
    assert interdigitate("ABBA", PAIR, "tail") == [
        Finger("inp", "outn", "tail"), Finger("inn", "tail", "outp"), Finger("inn", "outp", "tail"), Finger("inp", "tail", "outn")]
    assert interdigitate("AABB", PAIR, "tail")[0] == Finger("inp", "tail", "outn")
    with pytest.raises(ValueError, match="can't share one source"):
        interdigitate("ABAB", PAIR, "tail")
    with pytest.raises(ValueError, match="not given: C"):
        interdigitate("ABCA", PAIR, "tail")
    with pytest.raises(ValueError, match="empty"):
        interdigitate("", PAIR, "tail")


def test_pattern_with_dummies():
    fingers = interdigitate("ABBA", PAIR, "tail")
    drawn = mosfet_row(new_layout(), "row", "pfet_01v8", 2, 0.15, fingers, "vdd", dummies=1, tap="ring")
    found = gates(drawn)
    print(f"gates with dummies: {len(found)}")
    assert len(found) == 6
    assert drawn.fingers[0] == Finger("vdd", "vdd", "outn") and drawn.fingers[-1] == Finger("vdd", "outn", "vdd")
    for net in ("inp", "inn", "outn", "outp", "tail"):
        assert drawn.shapes(net, "met2"), f"{net} has no met2 rail"
    assert len(drawn.shapes("vdd", "met1")) >= 4


def test_gate_side_top_puts_poly_contacts_above():
    for side in ("bottom", "top"):
        drawn = mosfet(new_layout(), "row", "nfet_01v8", 2, 0.5, nf=4, body="vss", gate_side=side)
        diff = region(drawn, "diff").bbox()
        contacts = (region(drawn, "licon") & region(drawn, "poly")).bbox()
        print(f"{side}: poly contacts {contacts}, diffusion {diff}")
        assert contacts.bottom > diff.top if side == "top" else contacts.top < diff.bottom


def test_implants_and_wells():
    nfet = mosfet(new_layout(), "row", "nfet_01v8", 1, 0.15, nf=2, body="vss")
    assert region(nfet, "nwell").is_empty()
    assert (region(nfet, "diff") - region(nfet, "nsdm")).is_empty()
    assert (region(nfet, "tap") - region(nfet, "psdm")).is_empty()
    pfet = mosfet(new_layout(), "row", "pfet_01v8", 1, 0.15, nf=2, body="vdd", tap="ring")
    well = region(pfet, "nwell")
    assert (region(pfet, "diff").sized(180) - well).is_empty()
    assert (region(pfet, "tap").sized(180) - well).is_empty()
    assert (region(pfet, "tap") - region(pfet, "nsdm")).is_empty()


def test_terminals_lie_on_their_metal():
    drawn = mosfet_row(new_layout(), "row", "nfet_01v8", 1, 0.15, interdigitate("AB", PAIR, "tail"), "vss", dummies=2)
    layout = drawn.cell.layout()
    for net, shapes in drawn.terminals.items():
        for one in shapes:
            box = db.Region(one.box.to_itype(layout.dbu))
            assert (box - region(drawn, one.layer)).is_empty(), f"{net} {one.layer} {one.box}"
    assert drawn.box == drawn.cell.dbbox()
    assert drawn.box.left == 0 and drawn.box.bottom == 0


def test_guard_ring():
    ring = guard_ring(new_layout(), "ring", "pfet_01v8", 3, 2, "vdd")
    inner = db.Region(db.Box(0, 0, 3000, 2000))
    assert len(ring.shapes("vdd", "met1")) == 4
    assert (region(ring, "tap") & inner).is_empty()
    assert (inner - region(ring, "nwell")).is_empty()
    assert (region(ring, "tap") - region(ring, "nsdm")).is_empty()
    assert region(guard_ring(new_layout(), "ring", "nfet_01v8", 3, 2, "vss"), "nwell").is_empty()
    print(f"ring box {ring.box}")
    assert guard_ring(new_layout(), "ring", "nfet_01v8", 0.63, 2, "vss").shapes("vss")
    with pytest.raises(ValueError, match="too small"):
        guard_ring(new_layout(), "ring", "nfet_01v8", 0.625, 2, "vss")


def test_far_tap_strip_raises():
    with pytest.raises(ValueError, match="use tap='ring'"):
        mosfet(new_layout(), "row", "nfet_01v8", 20, 1, nf=2, body="vss")
    assert mosfet(new_layout(), "row", "nfet_01v8", 20, 1, nf=2, body="vss", tap="ring").box.height() > 20


def tap_licons(drawn):
    return sorted((one.bbox() for one in (region(drawn, "licon") & region(drawn, "tap")).each()), key=lambda box: box.left)


def test_tap_strip_is_contacted_in_groups_with_a_pitch():
    along = tap_licons(mosfet(new_layout(), "row", "nfet_01v8", 1, 10, nf=4, body="vss"))
    drawn = mosfet(new_layout(), "row", "nfet_01v8", 1, 10, nf=4, body="vss", tap_pitch=12)
    grouped = tap_licons(drawn)
    centres = [box.center().x / 1000 for box in grouped]
    pieces = region(drawn, "li1").interacting(region(drawn, "tap"))
    print(f"{len(along)} tap licons along the strip, {len(grouped)} with tap_pitch 12 at {centres}, {pieces.count()} li1 pieces")
    assert len(along) > 100
    assert len(grouped) == 4 * TAP_GROUP and pieces.count() == 4
    assert all(later - earlier <= 12 for earlier, later in zip(centres, centres[1:]))
    assert centres[0] <= 6 and drawn.box.width() - centres[-1] <= 6


def test_tap_groups_reach_the_diffusion_just_inside_and_fail_just_past():
    # One group in the middle of the strip; 28.96 um is the longest finger whose diffusion it still reaches
    drawn = mosfet(new_layout(), "row", "nfet_01v8", 1, 28.96, nf=1, body="vss", tap_pitch=40)
    assert len(tap_licons(drawn)) == TAP_GROUP
    print(f"one group reaches a {drawn.box.width():.3f} um row")
    with pytest.raises(ValueError, match="from a tap contact"):
        mosfet(new_layout(), "row", "nfet_01v8", 1, 28.965, nf=1, body="vss", tap_pitch=40)


def test_place_pin_and_via_stack():
    layout = new_layout()
    top = layout.create_cell("top")
    drawn = mosfet(layout, "row", "nfet_01v8", 1, 0.15, nf=2, body="vss")
    moved = place(top, drawn, 10, 5)
    assert moved["d"][0].box == drawn.terminals["d"][0].box.moved(10, 5)
    pin(top, "met2", moved["d"][0].box, "d")
    texts = [shape.text.string for shape in top.shapes(layout.layer(*LABELS["met2"][0])).each()]
    assert texts == ["d"]
    pads = via_stack(top, 0, 0, "li1", "met3")
    assert list(pads) == ["li1", "met1", "met2", "met3"]
    assert all(top.shapes(index(layout, cut)).size() == 1 for cut in ("mcon", "via", "via2"))
    with pytest.raises(ValueError, match="no via stack"):
        via_stack(top, 0, 0, "met2", "met1")
    with pytest.raises(ValueError, match="no pin layer"):
        pin(top, "poly", db.DBox(0, 0, 1, 1), "x")


def test_layers_match_the_kit():
    properties = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp").read_text()
    named = {name: (int(number), int(datatype)) for name, number, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", properties)}
    spelled = {"licon": "licon1"}
    for name, numbers in LAYERS.items():
        assert named[f"{spelled.get(name, name)}.drawing"] == numbers, name
    for metal, (label, shape) in LABELS.items():
        assert named[f"{metal}.label"] == label and named[f"{metal}.pin"] == shape, metal
    print(f"{len(LAYERS)} layers and {len(LABELS)} label pairs match the kit")
