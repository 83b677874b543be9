"""Common-centroid patterns and row placement"""

from __future__ import annotations

import dataclasses
import itertools

import klayout.db as db

from .layers import DBU, GRID, LAYERS, RULES, index
from .primitives import Drawn, Finger, Terminal, guard_ring, model_name, mosfet_row

# Keep parts of one row a diffusion space apart, plus a margin for the rails that overhang the diffusion
PART_GAP = 0.3
RING_MARGIN = 0.4
IMPLANT_MARGIN = RULES["implant_diff"] * DBU


@dataclasses.dataclass(frozen=True)
class Role:
    """One device of a pattern: its netlist name and its gate, drain and source nets."""

    name: str
    gate: str
    drain: str
    source: str


@dataclasses.dataclass
class Pin:
    """Shapes of one net that are already joined inside a drawn cell."""

    net: str
    shapes: list[Terminal]

    def moved(self, move: db.DTrans) -> Pin:
        return Pin(self.net, [Terminal(one.layer, one.box.transformed(move)) for one in self.shapes])


@dataclasses.dataclass
class Row:
    """A drawn row of one or more diffusions, with the pins that a router joins, in its own um."""

    cell: db.Cell
    box: db.DBox
    pins: list[Pin]
    diffusion: db.DBox
    model: str
    parts: list[Drawn]


# Patterns

def centroid(places: list[float]) -> float:
    if not places:
        raise ValueError("no fingers to take a centroid of")
    return sum(places) / len(places)


def check_pattern(pattern: str, counts: dict[str, int] | None = None) -> str:
    """Return pattern if every letter's fingers share one centroid, and, with counts, each letter has its count of fingers."""
    if not pattern or not pattern.isalpha():
        raise ValueError(f"pattern {pattern!r} must be letters, one a finger")
    letters = sorted(set(pattern))
    if len(letters) < 2:
        raise ValueError(f"pattern {pattern} has only one device")
    if counts is not None:
        found = {letter: pattern.count(letter) for letter in letters}
        if found != counts:
            raise ValueError(f"pattern {pattern} has fingers {found}, but the devices have {counts}")
    middles = {letter: centroid([place for place, one in enumerate(pattern) if one == letter]) for letter in letters}
    if len(set(middles.values())) != 1:
        spread = ", ".join(f"{letter} at {middle:g}" for letter, middle in middles.items())
        raise ValueError(f"pattern {pattern} is not common-centroid: {spread}")
    return pattern


def pair_pattern(fingers: int) -> str:
    """ABBA repeated for a pair of devices of fingers each. An odd count has no common centroid in one row."""
    if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"a common-centroid pair needs an even number of fingers a side, not {fingers!r}")
    return check_pattern("ABBA" * (fingers // 2))


def orient(pattern: str, roles: dict[str, Role]) -> list[list[tuple[str, Finger]]]:
    """Turn each finger of pattern so that neighbours share diffusion wherever they can. Returns the diffusions
    from left to right, each a list of (device name, Finger). Of the turnings with the fewest breaks, one that is
    mirror-symmetric is taken, with sources outermost where there is a choice."""
    if unknown := sorted(set(pattern) - set(roles)):
        raise ValueError(f"the pattern names devices that are not given: {', '.join(unknown)}")
    count = len(pattern)
    if count > 16:
        raise ValueError(f"pattern {pattern} is too long to turn finger by finger")

    def ends(letter, flipped):
        role = roles[letter]
        return (role.drain, role.source) if flipped else (role.source, role.drain)

    best = None
    for turns in itertools.product((False, True), repeat=count):
        stripes = [ends(letter, flip) for letter, flip in zip(pattern, turns)]
        breaks = sum(one[1] != other[0] for one, other in zip(stripes, stripes[1:]))
        mirrored = all(turns[place] != turns[count - 1 - place] or pattern[place] != pattern[count - 1 - place]
                       for place in range(count))
        outer = (stripes[0][0] == roles[pattern[0]].source) + (stripes[-1][1] == roles[pattern[-1]].source)
        score = (breaks, not mirrored, -outer)
        if best is None or score < best[0]:
            best = (score, stripes)
    segments, stripes = [], best[1]
    for place, (letter, (left, right)) in enumerate(zip(pattern, stripes)):
        if place == 0 or stripes[place - 1][1] != left:
            segments.append([])
        segments[-1].append((roles[letter].name, Finger(roles[letter].gate, left, right)))
    return segments


# Pins of a drawn cell

def joined(drawn: Drawn) -> list[Pin]:
    """Group each net's terminals into pins: shapes on one metal that touch, and met1 and met2 shapes that
    overlap over a via."""
    vias = db.Region(drawn.cell.begin_shapes_rec(index(drawn.layout, "via")))

    def touch(one, other):
        if one.layer == other.layer:
            return one.box.overlaps(other.box) or one.box.touches(other.box)
        common = one.box & other.box
        return not common.empty() and not (vias & db.Region(common.to_itype(DBU))).is_empty()

    pins = []
    for net, shapes in drawn.terminals.items():
        groups = []
        for shape in shapes:
            touching = [group for group in groups if any(touch(shape, other) for other in group)]
            merged = [shape] + [one for group in touching for one in group]
            groups = [group for group in groups if group not in touching] + [merged]
        pins += [Pin(net, group) for group in groups]
    return pins


def close_gaps(cell: db.Cell, name: str, space: int, avoid: str | None = None):
    """Fill gaps narrower than space (nm) between the shapes of one layer in cell and below, away from avoid."""
    layout = cell.layout()

    def region(layer):
        return db.Region(db.RecursiveShapeIterator(layout, cell, index(layout, layer))).merged()

    shapes = region(name)
    half = space // 2 + GRID
    fill = shapes.sized(half).sized(-half) - shapes
    if avoid:
        fill -= region(avoid)
    cell.shapes(index(layout, name)).insert(fill)


def _layer_box(cell: db.Cell, name: str) -> db.DBox:
    return cell.dbbox_per_layer(index(cell.layout(), name))


def _snap(value: float) -> float:
    return round(value / (GRID * DBU)) * GRID * DBU


# Rows

def finger_width(w: float, nf: int) -> float:
    """The width of one finger on the drawing grid; it must lie within 0.5 % of w / nf."""
    exact = w / nf
    drawn = _snap(exact)
    if abs(drawn - exact) > 0.005 * exact:
        raise ValueError(f"finger width {exact:g} um can't be drawn on the {GRID} nm grid within 0.5 %")
    return drawn


def dummy(layout: db.Layout, name: str, model: str, w: float, l: float, rail: str, gate_side: str,
          tap: str | None = None, tap_pitch: float | None = None) -> Drawn:
    """A one-finger diffusion whose gate, source and drain are all on rail, joined in met1, for the end of a row.
    LVS drops it, since all its terminals are on one net. tap "strip" gives it its own tap beyond the diffusion,
    contacted in groups with tap_pitch as in mosfet_row."""
    drawn = mosfet_row(layout, name, model, w, l, [Finger(rail, rail, rail)], rail, tap=tap, rails=False, gate_side=gate_side,
                       tap_pitch=tap_pitch if tap else None)
    diffusion = _layer_box(drawn.cell, "diff")
    shapes = drawn.shapes(rail, "met1")
    bar = next(box for box in shapes if box.top <= diffusion.bottom or box.bottom >= diffusion.top)
    stripes = [box for box in shapes if box is not bar and box.bottom < diffusion.top and box.top > diffusion.bottom]
    left, right = min(box.left for box in stripes), max(box.right for box in stripes)
    if bar.top <= diffusion.bottom:
        plate = db.DBox(left, bar.bottom, right, min(box.bottom for box in stripes) + 0.2)
    else:
        plate = db.DBox(left, max(box.top for box in stripes) - 0.2, right, bar.top)
    drawn.cell.shapes(index(layout, "met1")).insert(plate)
    drawn.terminals[rail].append(Terminal("met1", plate))
    return drawn


def row(layout: db.Layout, name: str, model: str, w: float, l: float, segments: list[list[Finger]], body: str,
        dummies: bool = False, rail: str | None = None, gate_side: str = "bottom", tap: str = "strip",
        rails: bool = True, dummy_tap: str | None = None, level_taps: bool = False, tap_pitch: float | None = None) -> Row:
    """Draw diffusions side by side in a new cell, one mosfet_row each, with their diffusions level.

    With dummies, a dummy diffusion tied wholly to rail (default body) ends the row on both sides, with its own
    tap when dummy_tap is "strip". One implant box covers every diffusion, and on a pfet row one nwell covers
    the row, so that the gaps between parts close. tap is "strip" (each part's own) or "ring" (one guard ring
    around the row); a row too tall for a strip within the latch-up distance gets a ring. Without rails, the
    parts' sources and drains keep only their met1 stripes. With level_taps, every part's tap strip lies as far
    from its diffusion as the farthest one, so that the tap implants line up. With tap_pitch (um), every tap strip
    is contacted in groups at most that far apart (see mosfet_row); a ring is contacted all round."""
    full, polarity = model_name(model)
    if tap not in ("strip", "ring"):
        raise ValueError(f"tap = {tap!r} must be 'strip' or 'ring'")
    rail = rail or body
    levels = 0
    if level_taps and rails:
        levels = max(len({net for one in fingers for net in (one.left, one.right)} - {body}) for fingers in segments)
    parts = []
    try:
        for number, fingers in enumerate(segments):
            parts.append(mosfet_row(layout, f"{name}_{number}", model, w, l, fingers, body, gate_side=gate_side,
                                    tap=tap if tap == "strip" else None, rails=rails, rail_levels=levels,
                                    tap_pitch=tap_pitch if tap == "strip" else None))
    except ValueError as error:
        if tap != "strip" or "tap" not in str(error):
            raise
        for part in parts:
            layout.delete_cell(part.cell.cell_index())
        return row(layout, name, model, w, l, segments, body, dummies, rail, gate_side, "ring", rails, dummy_tap, level_taps,
                   tap_pitch)
    if dummies:
        parts = ([dummy(layout, f"{name}_dl", model, w, l, rail, gate_side, dummy_tap, tap_pitch)] + parts
                 + [dummy(layout, f"{name}_dr", model, w, l, rail, gate_side, dummy_tap, tap_pitch)])

    # Place the parts left to right, diffusions level
    cell = layout.create_cell(name)
    pins, level, placed, edge = [], None, [], None
    for part in parts:
        diffusion = _layer_box(part.cell, "diff")
        if level is None:
            level, x = diffusion.bottom, part.box.left
        else:
            # Keep a gap between the parts' outlines, and the diffusion space even where no shape overhangs
            x = max(edge + PART_GAP - (part.box.left - diffusion.left), placed[-1].right + RULES["diff_space"] * DBU)
            x = x - diffusion.left + part.box.left
        move = db.DTrans(_snap(x - part.box.left), _snap(level - diffusion.bottom))
        cell.insert(db.DCellInstArray(part.cell.cell_index(), move))
        placed.append(diffusion.transformed(move))
        pins += [pin.moved(move) for pin in joined(part)]
        edge = part.box.transformed(move).right

    # Cover the gaps between the parts
    span = db.DBox(placed[0].left, placed[0].bottom, placed[-1].right, placed[0].top)
    implant, other = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    cell.shapes(index(layout, implant)).insert(span.enlarged(IMPLANT_MARGIN, IMPLANT_MARGIN))
    close_gaps(cell, other, RULES["implant_width"], avoid=implant)
    if polarity == "p":
        well = _layer_box(cell, "nwell")
        cell.shapes(index(layout, "nwell")).insert(well)

    # Ring the row
    if tap == "ring":
        inner = cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
        ring = guard_ring(layout, f"{name}_ring", model, _snap(inner.width()), _snap(inner.height()), body)
        move = db.DTrans(_snap(inner.left), _snap(inner.bottom))
        cell.insert(db.DCellInstArray(ring.cell.cell_index(), move))
        pins += [pin.moved(move) for pin in joined(ring)]
    return Row(cell, cell.dbbox(), pins, span, full, parts)


def matched_pair(layout: db.Layout, name: str, devices: list, body: str, rail: str | None = None,
                 gate_side: str = "bottom", tap: str = "strip", pattern: str | None = None) -> Row:
    """Two devices of one size in a common-centroid row (ABBA for two fingers a side) with dummies at both ends.
    devices are netlist Mosfets (name, gate, drain, source, w, l, nf)."""
    first, second = devices
    if (first.model, first.w, first.l, first.nf) != (second.model, second.w, second.l, second.nf):
        raise ValueError(f"{first.name} and {second.name} differ in size; a matched pair needs one size")
    pattern = check_pattern(pattern or pair_pattern(first.nf), {"A": first.nf, "B": second.nf})
    roles = {"A": Role(first.name, first.gate, first.drain, first.source), "B": Role(second.name, second.gate, second.drain, second.source)}
    segments = [[finger for _, finger in segment] for segment in orient(pattern, roles)]
    return row(layout, name, first.model, finger_width(first.w, first.nf), first.l, segments, body, dummies=True,
               rail=rail, gate_side=gate_side, tap=tap)


def chain(devices: list, order: list[str] | None = None) -> list[list[Finger]]:
    """Fingers of several devices in one row, each device's fingers together and in the order given, turned so
    that neighbours share diffusion where they can. Returns the diffusions."""
    roles = {}
    pattern = ""
    for letter, device in zip("ABCDEFGHIJKLMNOP", devices):
        roles[letter] = Role(device.name, device.gate, device.drain, device.source)
        pattern += letter * device.nf
    return [[finger for _, finger in segment] for segment in orient(pattern, roles)]


def place_row(top: db.Cell, drawn: Row, x: float, y: float) -> list[Pin]:
    """Place a row with its lower left corner at (x, y) um. Returns its pins where they now lie."""
    move = db.DTrans(_snap(x - drawn.box.left), _snap(y - drawn.box.bottom))
    top.insert(db.DCellInstArray(drawn.cell.cell_index(), move))
    return [pin.moved(move) for pin in drawn.pins]


# Read back from the drawing

CONNECTIONS = [("diff", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
               ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
LABEL_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


@dataclasses.dataclass(frozen=True)
class DrawnFinger:
    """One gate as drawn: its centre, width and length in um, its gate net and the nets of the diffusion on each side."""

    x: float
    y: float
    width: float
    length: float
    gate: str
    left: str
    right: str


def read_fingers(layout: db.Layout, cell: db.Cell) -> list[DrawnFinger]:
    """Every gate (poly over diffusion) of cell and below, with nets traced through the contacts and metals.
    Labelled nets carry their label, others a name made from their cluster."""
    # Trace a flat copy, since a net inside a subcell would otherwise carry a cluster name of that subcell only
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.flatten(True)
    layout, cell = flat, copy
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: extractor.make_polygon_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS if name not in ("nwell", "tap", "npc", "nsdm", "psdm")}
    gates = regions["poly"] & regions["diff"]
    stripes = regions["diff"] - regions["poly"]
    extractor.register(stripes, "stripes")
    layers = {**regions, "diff": stripes}
    for name in layers:
        extractor.connect(layers[name])
    for lower, upper in CONNECTIONS:
        extractor.connect(layers[lower], layers[upper])
    for metal, numbers in LABEL_LAYERS.items():
        text = extractor.make_text_layer(layout.layer(*numbers), f"{metal}_label")
        extractor.connect(regions[metal], text)
    extractor.extract_netlist()

    def name(net):
        if net is None:
            return "?"
        return net.name or f"net{net.cluster_id}"

    found = []
    for polygon in gates.merged().each():
        box = polygon.bbox()
        middle = db.Point(box.center().x, box.center().y)
        gate = extractor.probe_net(regions["poly"], middle)
        left = extractor.probe_net(stripes, db.Point(box.left - GRID, middle.y))
        right = extractor.probe_net(stripes, db.Point(box.right + GRID, middle.y))
        found.append(DrawnFinger(box.center().x * DBU, box.center().y * DBU, box.height() * DBU, box.width() * DBU, name(gate), name(left), name(right)))
    return sorted(found, key=lambda one: (round(one.y, 3), one.x))


def pair_centroids(fingers: list[DrawnFinger], gate_a: str, gate_b: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """Centroids (x, y), weighted by width, of the conducting fingers of two gate nets that share a source stripe
    net, such as an input pair; fingers with one net on both sides (shorted devices) are left out."""
    def chosen(gate):
        return [one for one in fingers if one.gate == gate and one.left != one.right]

    a, b = chosen(gate_a), chosen(gate_b)
    if not a or not b:
        raise ValueError(f"no fingers found for gate {gate_a if not a else gate_b}")
    shared = {net for one in a for net in (one.left, one.right)} & {net for one in b for net in (one.left, one.right)}
    if not shared:
        raise ValueError(f"the fingers of {gate_a} and {gate_b} share no diffusion net")
    a = [one for one in a if {one.left, one.right} & shared]
    b = [one for one in b if {one.left, one.right} & shared]

    def middle(group):
        total = sum(one.width for one in group)
        return (sum(one.x * one.width for one in group) / total, sum(one.y * one.width for one in group) / total)

    return middle(a), middle(b)


def centroid_error(fingers: list[DrawnFinger], gate_a: str, gate_b: str) -> float:
    """Distance in um between the two centroids of pair_centroids."""
    (ax, ay), (bx, by) = pair_centroids(fingers, gate_a, gate_b)
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
