"""MOSFET rows and taps"""

from __future__ import annotations

import dataclasses
from collections import defaultdict

import klayout.db as db

from .layers import CUT_HALF, CUTS, DBU, RULES, grid_down, grid_nm, grid_up, index

MODELS = {"nfet_01v8": "n", "pfet_01v8": "p"}
PREFIX = "sky130_fd_pr__"

# Size the parts of a row, in nm
CONTACT_GATE = 60
STRIPE = RULES["licon"] + 2 * CONTACT_GATE
LI_END = 85
PAD_HEIGHT = RULES["licon"] + 2 * RULES["poly_licon_end"]
PAD_WIDTH = RULES["licon"] + 2 * RULES["poly_licon"]
BAR_MARGIN = 45
LINE = RULES["via"] + 2 * RULES["met1_via"]
RAIL = RULES["via"] + 2 * RULES["met2_via_end"]
RAIL_END = RULES["via"] // 2 + RULES["met2_via_end"]
RAIL_PITCH = RAIL + 200
TAP = RULES["licon"] + 2 * RULES["tap_licon_end"]
TAP_INSET = 40
TAP_GROUP = 1
CLEAR = 250
RING_MARGIN = 400

# Put the poly contacts 300 nm from the diffusion, past Magic's 235 nm to pdiff, so that the gate bar's met1
# clears the met1 of the source and drain stripes.
GATE_GAP = 300



@dataclasses.dataclass(frozen=True)
class Finger:
    """One gate finger: its gate net and the nets of the diffusion on its left and right."""

    gate: str
    left: str
    right: str


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A shape that a router may connect to, in um."""

    layer: str
    box: db.DBox


@dataclasses.dataclass
class Drawn:
    """A drawn cell, with its bounding box and terminals in its own um. It holds its layout, which Python would
    otherwise free while the cell is in use."""

    layout: db.Layout
    cell: db.Cell
    box: db.DBox
    terminals: dict[str, list[Terminal]]
    fingers: list[Finger]
    model: str
    w: float
    l: float
    body: str

    def shapes(self, net: str, layer: str | None = None) -> list[db.DBox]:
        """The boxes of a net's terminals, on one layer or all."""
        return [one.box for one in self.terminals.get(net, []) if layer in (None, one.layer)]


# Geometry helpers

def _cuts(start: int, stop: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = (stop - start - size) // (size + space) + 1
    if stop - start < size or count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + grid_down((stop - start - span) / 2)
    return [first + step * (size + space) for step in range(count)]


def _widen(low: int, high: int, least: int) -> tuple[int, int]:
    """A range around [low, high] at least `least` long, on the grid."""
    if high - low >= least:
        return low, high
    low = low - grid_up((least - (high - low)) / 2)
    return low, low + grid_up(least)


class _Sketch:
    """Shapes in nm by layer, and terminals by net, before they go into a cell."""

    def __init__(self):
        self.shapes = defaultdict(list)
        self.terminals = []

    def add(self, layer: str, left: int, bottom: int, right: int, top: int) -> db.Box:
        box = db.Box(left, bottom, right, top)
        self.shapes[layer].append(db.Polygon(box))
        return box

    def add_region(self, layer: str, region: db.Region):
        self.shapes[layer] += list(region.each())

    def terminal(self, net: str, layer: str, box: db.Box):
        self.terminals.append((net, layer, box))

    def extent(self, *layers: str) -> db.Box:
        found = db.Box()
        for layer in layers or list(self.shapes):
            for shape in self.shapes[layer]:
                found += shape.bbox()
        return found

    def write(self, cell: db.Cell, mirror: bool = False, shift: bool = True) -> tuple[db.DBox, dict[str, list[Terminal]]]:
        flip = db.Trans(db.Trans.M0) if mirror else db.Trans()
        whole = self.extent().transformed(flip)
        move = (db.Trans(-whole.left, -whole.bottom) if shift else db.Trans()) * flip
        layout = cell.layout()
        for layer, shapes in self.shapes.items():
            region = db.Region([shape.transformed(move) for shape in shapes])
            if layer == "npc":
                # Close gaps below the npc spacing, which the kit's deck wants merged.
                region = region.merged().sized(RULES["npc_space"] // 2).sized(-(RULES["npc_space"] // 2))
            elif layer not in CUTS.values() and layer != "licon":
                region.merge()
            cell.shapes(index(layout, layer)).insert(region)
        terminals = defaultdict(list)
        for net, layer, box in self.terminals:
            terminals[net].append(Terminal(layer, box.transformed(move).to_dtype(DBU)))
        return whole.transformed(move * flip.inverted()).to_dtype(DBU), dict(terminals)


# Parts of a row

def _contacts(sketch: _Sketch, centre: int, top: int) -> db.Box:
    """A licon column down a source or drain stripe from 0 to top, with li1 and mcon over it. Returns the met1 box it needs."""
    half = RULES["licon"] // 2
    rows = _cuts(RULES["diff_licon_end"], top - RULES["diff_licon_end"], RULES["licon"], RULES["licon_space"])
    for y in rows:
        sketch.add("licon", centre - half, y, centre + half, y + RULES["licon"])
    li = sketch.add("li1", centre - half, rows[0] - LI_END, centre + half, rows[-1] + RULES["licon"] + LI_END)
    mcons = _cuts(li.bottom, li.top, RULES["mcon"], RULES["mcon_space"])
    for y in mcons:
        sketch.add("mcon", centre - half, y, centre + half, y + RULES["mcon"])
    end = RULES["met1_mcon_end"]
    bottom, top = _widen(mcons[0] - end, mcons[-1] + RULES["mcon"] + end, grid_up(RULES["met1_area"] / LINE))
    return db.Box(centre - LINE // 2, bottom, centre + LINE // 2, top)


def _poly_contacts(sketch: _Sketch, left: int, right: int, bottom: int, along: bool, metal: bool = True) -> db.Box:
    """Licons in a row from bottom up on a poly pad from left to right, with npc, li1 and, with metal, mcon.
    With along, li1 reaches past the end licons, otherwise past their tops and bottoms. Returns the box of the cuts."""
    size = RULES["licon"]
    margin = RULES["poly_licon_end"] if along else RULES["poly_licon"]
    columns = _cuts(left + margin, right - margin, size, RULES["licon_space"])
    for x in columns:
        sketch.add("licon", x, bottom, x + size, bottom + size)
        sketch.add("npc", x - RULES["npc_licon"], bottom - RULES["npc_licon"], x + size + RULES["npc_licon"], bottom + size + RULES["npc_licon"])
    if along:
        li = sketch.add("li1", columns[0] - LI_END, bottom, columns[-1] + size + LI_END, bottom + size)
    else:
        li = sketch.add("li1", columns[0], bottom - LI_END, columns[-1] + size, bottom + size + LI_END)
    if not metal:
        return db.Box(columns[0], bottom, columns[-1] + size, bottom + size)
    mcons = _cuts(li.left, li.right, RULES["mcon"], RULES["mcon_space"])
    for x in mcons:
        sketch.add("mcon", x, bottom, x + RULES["mcon"], bottom + RULES["mcon"])
    return db.Box(mcons[0], bottom, mcons[-1] + RULES["mcon"], bottom + RULES["mcon"])


def _via(sketch: _Sketch, x: int, y: int):
    half = CUT_HALF["via"]
    sketch.add("via", x - half, y - half, x + half, y + half)


def _group_centres(low: int, high: int, spacing: int) -> list[int]:
    """Centres of the fewest groups spread evenly over [low, high] (nm), at most spacing apart and at most
    spacing / 2 from either end."""
    if spacing <= 0:
        raise ValueError(f"a group spacing of {spacing} nm is not positive")
    count = max(1, -(-(high - low) // spacing))
    return [grid_down(low + (high - low) * (2 * step + 1) / (2 * count)) for step in range(count)]


def _tap_groups(outer: db.Box, spacing: int) -> list[int]:
    """Centres of the licon groups along a tap bar, at most spacing apart."""
    span = TAP_GROUP * RULES["licon"] + (TAP_GROUP - 1) * RULES["licon_space"]
    reach = RULES["tap_licon_end"] + LI_END + span // 2
    if outer.width() < 2 * reach:
        raise ValueError(f"a tap strip {outer.width() / 1000} um long has no room for a group of {TAP_GROUP} licons")
    return _group_centres(outer.left + reach, outer.right - reach, spacing)


def _tap_bar(sketch: _Sketch, outer: db.Box, groups: list[int] | None = None) -> db.Box:
    """A horizontal tap bar, TAP high, with licons, li1, mcon and met1. Returns the met1 box. The licons run along
    the bar, or with groups sit TAP_GROUP at each of those centres, each group with its own li1 and mcons."""
    end, size = RULES["tap_licon_end"], RULES["licon"]
    sketch.add("tap", outer.left, outer.bottom, outer.right, outer.top)
    row = outer.bottom + end
    if groups is None:
        for x in _cuts(outer.left + end + LI_END, outer.right - end - LI_END, size, RULES["licon_space"]):
            sketch.add("licon", x, row, x + size, row + size)
        sketch.add("li1", outer.left + end, row, outer.right - end, row + size)
        for x in _cuts(outer.left + end, outer.right - end, RULES["mcon"], RULES["mcon_space"]):
            sketch.add("mcon", x, row, x + RULES["mcon"], row + RULES["mcon"])
    else:
        span = TAP_GROUP * size + (TAP_GROUP - 1) * RULES["licon_space"]
        for centre in groups:
            first = centre - span // 2
            for x in range(first, first + span, size + RULES["licon_space"]):
                sketch.add("licon", x, row, x + size, row + size)
            li = sketch.add("li1", first - LI_END, row, first + span + LI_END, row + size)
            for x in _cuts(li.left, li.right, RULES["mcon"], RULES["mcon_space"]):
                sketch.add("mcon", x, row, x + RULES["mcon"], row + RULES["mcon"])
    return sketch.add("met1", outer.left + TAP_INSET, outer.bottom + TAP_INSET, outer.right - TAP_INSET, outer.top - TAP_INSET)


def _tap_ring(sketch: _Sketch, inner: db.Box) -> list[db.Box]:
    """A tap ring TAP wide around inner. Returns its met1 boxes: bottom, top, left and right."""
    end, size = RULES["tap_licon_end"], RULES["licon"]
    outer = inner.enlarged(TAP, TAP)
    metals = [_tap_bar(sketch, db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
              _tap_bar(sketch, db.Box(outer.left, inner.top, outer.right, outer.top))]
    for left in (outer.left, inner.right):
        column = left + end
        sketch.add("tap", left, inner.bottom, left + TAP, inner.top)
        # Keep a licon space to the licons of the corners, which belong to the bars.
        for y in _cuts(inner.bottom - end + size, inner.top + end - size, size, RULES["licon_space"]):
            sketch.add("licon", column, y, column + size, y + size)
        sketch.add("li1", column, inner.bottom - end - size, column + size, inner.top + end + size)
        for y in _cuts(inner.bottom - end + RULES["mcon_space"], inner.top + end - RULES["mcon_space"], RULES["mcon"], RULES["mcon_space"]):
            sketch.add("mcon", column, y, column + RULES["mcon"], y + RULES["mcon"])
        metals.append(sketch.add("met1", left + TAP_INSET, inner.bottom - TAP_INSET, left + TAP - TAP_INSET, inner.top + TAP_INSET))
    return metals


# Public API

def model_name(model: str) -> tuple[str, str]:
    """The kit's full model name and its polarity ("n" or "p") for nfet_01v8 or pfet_01v8, with or without the kit prefix."""
    short = model.removeprefix(PREFIX)
    if short not in MODELS:
        raise ValueError(f"unknown device kind {model!r}; known: {', '.join(MODELS)}")
    return PREFIX + short, MODELS[short]


def interdigitate(pattern: str, devices: dict[str, tuple[str, str]], source: str) -> list[Finger]:
    """Fingers for a pattern such as "ABBA" or "AABB", one finger a letter, where devices maps each letter to
    (gate net, drain net) and every device shares the source net. The first finger is turned so that every
    stripe of diffusion is either the source or the drain of both fingers beside it; a pattern that can't be
    turned so (ABAB with one finger a letter) raises ValueError."""
    if not pattern:
        raise ValueError("the pattern is empty")
    if unknown := sorted(set(pattern) - set(devices)):
        raise ValueError(f"the pattern names devices that are not given: {', '.join(unknown)}")
    for source_first in (True, False):
        fingers = []
        left = source if source_first else devices[pattern[0]][1]
        for letter in pattern:
            gate, drain = devices[letter]
            if left not in (source, drain):
                break
            right = drain if left == source else source
            fingers.append(Finger(gate, left, right))
            left = right
        else:
            return fingers
    raise ValueError(f"the pattern {pattern} can't share one source stripe between neighbouring devices; "
                     "give each letter two fingers (AABB) or add a stripe")


def mosfet_row(layout: db.Layout, name: str, model: str, w: float, l: float, fingers: list, body: str,
               dummies: int = 0, dummy_net: str | None = None, gate_side: str = "bottom",
               tap: str | None = "strip", rails: bool = True, rail_levels: int = 0, tap_pitch: float | None = None) -> Drawn:
    """Draw one diffusion row of gate fingers in a new cell `name` of `layout`, and return it as a Drawn.

    model is nfet_01v8 or pfet_01v8 (with or without the sky130_fd_pr__ prefix); w and l are the width and
    length of each finger in um. fingers lists Finger(gate, left, right) (or plain 3-tuples) from left to
    right. Neighbouring fingers share their diffusion, so a finger's right net must be the next one's left net.
    dummies adds that many fingers at each end, whose gates and outer diffusion are tied to dummy_net (default:
    body); their gate contacts sit on the side away from the gates, joined in li1 to the outer stripe.

    The gate contacts go below the row (gate_side "bottom") or above it ("top"). Fingers of one gate net share
    one poly bar and one met1 bar. With several gate nets, each run of fingers with one gate net gets its own
    poly pad (in two staggered rows when the pads are too close), and with rails a met2 rail per gate net.
    Every source and drain stripe gets licons, li1, mcon and a met1 stripe; with rails, each net but the body
    gets a met2 rail on the side away from the gates, and stripes of the body net run in met1 to the tap.

    tap is "strip" (a tap bar beyond the rails, and beyond rail_levels rails at least), "ring" (a tap ring
    around everything) or None. nfet rows get a ptap in psdm, pfet rows an ntap in nsdm, and pfet rows an
    nwell around the diffusion and the tap. A strip is contacted along its whole length, or with tap_pitch (um)
    in groups of TAP_GROUP licons at most tap_pitch apart, which must still reach every part of the diffusion
    within the latch-up distance.

    The cell's lower left corner is at (0, 0). Drawn.terminals maps each net to its met1 and met2 shapes."""
    full, polarity = model_name(model)
    width, length = grid_nm(w, "w"), grid_nm(l, "l")
    if width < RULES["gate_width"]:
        raise ValueError(f"w = {w} um is below the kit's least width of {RULES['gate_width'] / 1000} um")
    if length < RULES["gate_length"]:
        raise ValueError(f"l = {l} um is below the kit's least length of {RULES['gate_length'] / 1000} um")
    fingers = [one if isinstance(one, Finger) else Finger(*one) for one in fingers]
    if not fingers:
        raise ValueError("a row needs at least one finger")
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies = {dummies!r} must be a whole number of at least 0")
    if gate_side not in ("bottom", "top"):
        raise ValueError(f"gate_side = {gate_side!r} must be 'bottom' or 'top'")
    if tap not in ("strip", "ring", None):
        raise ValueError(f"tap = {tap!r} must be 'strip', 'ring' or None")
    if tap_pitch is not None and tap != "strip":
        raise ValueError(f"tap_pitch needs tap='strip', not {tap!r}")
    spacing = None if tap_pitch is None else grid_nm(tap_pitch, "tap_pitch")
    dummy_net = dummy_net or body
    if not all(isinstance(net, str) and net for one in fingers for net in (one.gate, one.left, one.right)) or not body:
        raise ValueError("every net must be a name")

    # Add the dummies and check that neighbours share their diffusion
    tied = Finger(dummy_net, dummy_net, dummy_net)
    left_ends = [tied] * (dummies - 1) + [Finger(dummy_net, dummy_net, fingers[0].left)] if dummies else []
    right_ends = [Finger(dummy_net, fingers[-1].right, dummy_net)] + [tied] * (dummies - 1) if dummies else []
    row = left_ends + fingers + right_ends
    for place, (one, other) in enumerate(zip(row, row[1:])):
        if one.right != other.left:
            raise ValueError(f"finger {place} ends on {one.right} but finger {place + 1} starts on {other.left}; "
                             "neighbouring fingers share their diffusion")
    stripes = [row[0].left] + [one.right for one in row]
    pitch = length + STRIPE
    extent = len(row) * pitch + STRIPE
    sketch = _Sketch()
    sketch.add("diff", 0, 0, extent, width)

    def finger_left(place):
        return STRIPE + place * pitch

    def stripe_centre(place):
        return place * pitch + STRIPE // 2

    # Draw the source and drain contacts
    stripe_metal = [_contacts(sketch, stripe_centre(place), width) for place in range(len(stripes))]

    # Draw the gate contacts of the active fingers
    dummy_places = set(range(dummies)) | set(range(len(row) - dummies, len(row)))
    active = [place for place in range(len(row)) if place not in dummy_places]
    groups = []
    for place in active:
        if groups and groups[-1][0] == row[place].gate and groups[-1][2] == place - 1:
            groups[-1][2] = place
        else:
            groups.append([row[place].gate, place, place])
    finger_bottom = {}
    licon = RULES["licon"]
    if len({gate for gate, _, _ in groups}) == 1:
        net = groups[0][0]
        left, right = _widen(finger_left(active[0]), finger_left(active[-1]) + length, licon + 2 * RULES["poly_licon_end"])
        row_bottom = -GATE_GAP - licon
        pad_top = row_bottom + licon + RULES["poly_licon_end"]
        sketch.add("poly", left, row_bottom - RULES["poly_licon_end"], right, pad_top)
        cuts = _poly_contacts(sketch, left, right, row_bottom, along=True)
        height = licon + 2 * BAR_MARGIN
        left, right = _widen(cuts.left - RULES["met1_mcon_end"], cuts.right + RULES["met1_mcon_end"], grid_up(RULES["met1_area"] / height))
        bar = sketch.add("met1", left, row_bottom - BAR_MARGIN, right, row_bottom - BAR_MARGIN + height)
        sketch.terminal(net, "met1", bar)
        finger_bottom = dict.fromkeys(active, pad_top)
    else:
        pads, previous = [], None
        for net, first, last in groups:
            left, right = _widen(finger_left(first), finger_left(last) + length, PAD_WIDTH)
            level = 1 if previous and previous[2] == 0 and left - previous[1] < RULES["poly_space"] else 0
            row_bottom = -GATE_GAP - licon - level * (PAD_HEIGHT + RULES["poly_space"])
            pad_top = row_bottom + licon + RULES["poly_licon_end"]
            sketch.add("poly", left, row_bottom - RULES["poly_licon_end"], right, pad_top)
            cuts = _poly_contacts(sketch, left, right, row_bottom, along=False)
            height = licon + 2 * RULES["met1_mcon_end"]
            left, right = _widen(cuts.left - BAR_MARGIN, cuts.right + BAR_MARGIN, grid_up(RULES["met1_area"] / height))
            metal = sketch.add("met1", left, row_bottom - RULES["met1_mcon_end"], right, row_bottom - RULES["met1_mcon_end"] + height)
            pads.append((net, grid_down((left + right) / 2), metal))
            finger_bottom.update(dict.fromkeys(range(first, last + 1), pad_top))
            previous = (left, right, level)
        # Cover staggered pads with one npc box, since their corners come closer than the npc spacing
        hull = sketch.extent("npc")
        sketch.add("npc", hull.left, hull.bottom, hull.right, hull.top)
        lowest = min(metal.bottom for _, _, metal in pads) - CLEAR
        gate_nets = list(dict.fromkeys(net for net, _, _ in pads))
        for number, net in enumerate(gate_nets):
            rail_top = lowest - number * RAIL_PITCH
            centres = [centre for one, centre, _ in pads if one == net]
            if rails:
                rail = sketch.add("met2", min(centres) - RAIL_END, rail_top - RAIL, max(centres) + RAIL_END, rail_top)
                sketch.terminal(net, "met2", rail)
            for one, centre, metal in pads:
                if one != net:
                    continue
                if rails:
                    line = sketch.add("met1", centre - LINE // 2, rail_top - RAIL, centre + LINE // 2, metal.top)
                    _via(sketch, centre, rail_top - RAIL // 2)
                    sketch.terminal(net, "met1", line)
                sketch.terminal(net, "met1", metal)
    for place in active:
        sketch.add("poly", finger_left(place), finger_bottom[place], finger_left(place) + length, width + RULES["poly_endcap"])

    # Tie the dummy gates to their outer stripes
    pad_bottom = width + GATE_GAP - RULES["poly_licon_end"]
    for places, outer in ((range(dummies), 0), (range(len(row) - dummies, len(row)), len(stripes) - 1)):
        if not places:
            continue
        for place in places:
            sketch.add("poly", finger_left(place), -RULES["poly_endcap"], finger_left(place) + length, pad_bottom)
        left, right = _widen(finger_left(places[0]), finger_left(places[-1]) + length, PAD_WIDTH)
        sketch.add("poly", left, pad_bottom, right, pad_bottom + PAD_HEIGHT)
        cuts = _poly_contacts(sketch, left, right, width + GATE_GAP, along=False, metal=False)
        centre = stripe_centre(outer)
        half = licon // 2
        sketch.add("li1", min(centre - half, cuts.left), cuts.bottom - LI_END, max(centre + half, cuts.right), cuts.top + LI_END)
        sketch.add("li1", centre - half, 0, centre + half, cuts.top)

    # Join the sources and drains on rails
    tapped = body if tap else None
    rail_nets = [net for net in dict.fromkeys(stripes) if net != tapped] if rails else []
    first_rail = width + GATE_GAP
    rail_boxes = {}
    for number, net in enumerate(rail_nets):
        bottom = first_rail + number * RAIL_PITCH
        centres = [stripe_centre(place) for place, one in enumerate(stripes) if one == net]
        rail_boxes[net] = sketch.add("met2", min(centres) - RAIL_END, bottom, max(centres) + RAIL_END, bottom + RAIL)
        sketch.terminal(net, "met2", rail_boxes[net])
        for centre in centres:
            _via(sketch, centre, bottom + RAIL // 2)
    for place, net in enumerate(stripes):
        if net in rail_boxes:
            stripe_metal[place].top = rail_boxes[net].top

    # Draw the tap
    diff_implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    sketch.add(diff_implant, -RULES["implant_diff"], -RULES["implant_diff"], extent + RULES["implant_diff"], width + RULES["implant_diff"])
    well = db.Box(0, 0, extent, width)
    tap_metal = []
    if tap == "strip":
        levels = max(len(rail_nets), rail_levels)
        bottom = max(width + GATE_GAP + PAD_HEIGHT + CLEAR, first_rail + levels * RAIL_PITCH - RAIL_PITCH + RAIL + CLEAR)
        if bottom > RULES["latchup"]:
            raise ValueError(f"the far side of the diffusion is more than {RULES['latchup'] / 1000} um from the tap strip; use tap='ring'")
        outer = db.Box(0, bottom, extent, bottom + TAP)
        groups = None
        if spacing is not None:
            # Check the reach from the middle of the nearest group to the far corners of the diffusion
            groups = _tap_groups(outer, spacing)
            across = bottom + RULES["tap_licon_end"] + RULES["licon"] // 2
            along = max([groups[0], extent - groups[-1]] + [(right - left) / 2 for left, right in zip(groups, groups[1:])])
            if (across ** 2 + along ** 2) ** 0.5 > RULES["latchup"]:
                raise ValueError(f"tap groups {tap_pitch} um apart leave diffusion more than {RULES['latchup'] / 1000} um "
                                 "from a tap contact")
        tap_metal = [_tap_bar(sketch, outer, groups)]
        sketch.add_region(tap_implant, db.Region(outer.enlarged(RULES["implant_diff"], RULES["implant_diff"])))
        well += outer
    elif tap == "ring":
        inner = sketch.extent("diff", "poly", "li1", "met1", "met2", "npc")
        for box in stripe_metal:
            inner += box
        inner = inner.enlarged(RING_MARGIN, RING_MARGIN)
        tap_metal = _tap_ring(sketch, inner)
        outer = inner.enlarged(TAP, TAP)
        sketch.add_region(tap_implant, db.Region(outer.enlarged(RULES["implant_diff"], RULES["implant_diff"]))
                          - db.Region(inner.enlarged(-RULES["implant_diff"], -RULES["implant_diff"])))
        well += outer
    for box in tap_metal:
        sketch.terminal(body, "met1", box)
    if tapped:
        for place, net in enumerate(stripes):
            if net == tapped:
                stripe_metal[place].top = tap_metal[1 if tap == "ring" else 0].top
    for place, net in enumerate(stripes):
        box = stripe_metal[place]
        sketch.add("met1", box.left, box.bottom, box.right, box.top)
        sketch.terminal(net, "met1", box)
    if polarity == "p":
        margin = RULES["nwell_pdiff"]
        sketch.add("nwell", well.left - margin, well.bottom - margin, well.right + margin, well.top + margin)

    cell = layout.create_cell(name)
    box, terminals = sketch.write(cell, mirror=gate_side == "top")
    return Drawn(layout, cell, box, terminals, row, full, w, l, body)


def guard_ring(layout: db.Layout, name: str, model: str, width: float, height: float, body: str) -> Drawn:
    """Draw a tap ring for devices of kind model around an inner area from (0, 0) to (width, height) um, in a new
    cell. The ring lies at negative coordinates too. It is a ptap in psdm for nfet_01v8 and an ntap in nsdm for
    pfet_01v8, where an nwell also covers the inner area. Diffusion inside must keep 0.4 um from the inner edge.
    Drawn.terminals[body] holds the ring's met1 sides: bottom, top, left and right."""
    full, polarity = model_name(model)
    inner = db.Box(0, 0, grid_nm(width, "width"), grid_nm(height, "height"))
    # Keep the implant's hole at least one implant space wide
    if min(inner.width(), inner.height()) < 2 * RULES["implant_diff"] + RULES["implant_width"]:
        raise ValueError(f"the inner area of {width} x {height} um is too small for a ring")
    if not body:
        raise ValueError("every net must be a name")
    sketch = _Sketch()
    for box in _tap_ring(sketch, inner):
        sketch.terminal(body, "met1", box)
    outer = inner.enlarged(TAP, TAP)
    implant = "psdm" if polarity == "n" else "nsdm"
    sketch.add_region(implant, db.Region(outer.enlarged(RULES["implant_diff"], RULES["implant_diff"]))
                      - db.Region(inner.enlarged(-RULES["implant_diff"], -RULES["implant_diff"])))
    if polarity == "p":
        margin = RULES["nwell_ntap"]
        sketch.add("nwell", outer.left - margin, outer.bottom - margin, outer.right + margin, outer.top + margin)
    cell = layout.create_cell(name)
    box, terminals = sketch.write(cell, shift=False)
    return Drawn(layout, cell, box, terminals, [], full, 0.0, 0.0, body)


def mosfet(layout: db.Layout, name: str, model: str, w: float, l: float, nf: int = 1, gate: str = "g",
           source: str = "s", drain: str = "d", body: str = "b", **options) -> Drawn:
    """One device of nf fingers, with the source on the left of the first finger. options go to mosfet_row."""
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of at least 1")
    fingers = [Finger(gate, source, drain) if place % 2 == 0 else Finger(gate, drain, source) for place in range(nf)]
    return mosfet_row(layout, name, model, w, l, fingers, body, **options)


def place(top: db.Cell, drawn: Drawn, x: float, y: float) -> dict[str, list[Terminal]]:
    """Place a drawn cell in top with its lower left corner at (x, y) um. Returns its terminals where they now lie."""
    move = db.DTrans(grid_nm(x, "x") * DBU, grid_nm(y, "y") * DBU)
    top.insert(db.DCellInstArray(drawn.cell.cell_index(), move))
    return {net: [Terminal(one.layer, one.box.transformed(move)) for one in shapes] for net, shapes in drawn.terminals.items()}
