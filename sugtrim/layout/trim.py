"""Trim current-sink array"""

from __future__ import annotations

import dataclasses
from collections import Counter, defaultdict

import klayout.db as db

from .layers import DBU, RULES, index
from .place import DrawnFinger, Pin, Row, finger_width, place_row, row
from .primitives import TAP_GROUP, Finger, Terminal
from .route import snap

# Two units a row, left unit then right unit, top row first. Rows i and 15 - i hold the same cells with left and
# right exchanged, so every binary cell of two or more units is point-symmetric about the array centre. The
# 1-unit cell and the calibration unit take the two middle rows with half of the 2-unit cell.
UNIT_ROWS = ("44", "33", "44", "22", "44", "33", "44", "01", "1c", "44", "33", "44", "22", "44", "33", "44")
CELLS = {"0": "tc0", "1": "tc1", "2": "tc2", "3": "tc3", "4": "tc4", "c": "tcal"}
STRAPS = ("vss", "tc0", "tc1", "tc2", "tc3", "tc4", "tcal", "ibias")
CENTROID_TOLERANCE = 0.005
# Contact the tap strips with single licons at most TAP_PITCH apart, within the latch-up reach. Magic joins every
# tap licon of the array through one substrate sheet, so strips contacted along their length extract to a vss mesh
# in which each node ties to hundreds of others.
TAP_PITCH = 20.0

ROW_GAP = 0.6
STRAP = 0.4
STRAP_PITCH = 0.8
STRAP_REACH = 1.5
# Put the two drains of a row on separate met2 tracks, 0.2 um from each edge of the 1 um diffusion
TRACKS = (0.2, 0.8)
VIA1 = 0.15
VIA2 = 0.2
TRACK = 0.26
PAD = 0.37


@dataclasses.dataclass
class Unit:
    """One current sink: its series devices from the drain net down to the body."""

    drain: str
    devices: list

    def fingers(self, drain_left: bool) -> list[Finger]:
        fingers = [Finger(device.gate, device.drain, device.source) for device in self.devices]
        if drain_left:
            return fingers
        return [Finger(one.gate, one.right, one.left) for one in reversed(fingers)]


def units(cell, body: str = "vss") -> dict[str, list[Unit]]:
    """The netlist's unit sinks by drain net, each followed from its drain through its series devices to body."""
    by_drain = defaultdict(list)
    for device in cell.mosfets:
        if device.name.startswith("MTU"):
            by_drain[device.drain].append(device)
    found = defaultdict(list)
    for net in CELLS.values():
        for top in by_drain.get(net, []):
            chain = [top]
            while chain[-1].source != body:
                below = by_drain.get(chain[-1].source, [])
                if len(below) != 1:
                    raise ValueError(f"unit {top.name}: no single device below {chain[-1].source}")
                chain.append(below[0])
            found[net].append(Unit(net, chain))
    return dict(found)


def check_plan(plan: tuple[str, ...], counts: dict[str, int]):
    """Raise unless plan holds two units a row and every cell's units once."""
    if any(len(line) != 2 or set(line) - set(CELLS) for line in plan):
        raise ValueError(f"every row of the plan holds two of {''.join(CELLS)}: {plan}")
    found = Counter(CELLS[letter] for line in plan for letter in line)
    if found != Counter(counts):
        raise ValueError(f"the plan places {dict(found)}, but the netlist has {counts}")


def array(layout: db.Layout, cell, plan: tuple[str, ...] = UNIT_ROWS, body: str = "vss", bias: str = "ibias") -> Row:
    """Draw the unit sinks of a trimmed comparator as rows of two units with dummies at both ends, wired to one
    met3 strap a net near the array's middle. Returns it as a Row with one pin a net: its strap, tracks and pads."""
    found = units(cell, body)
    check_plan(plan, {net: len(members) for net, members in found.items()})
    first = next(iter(found.values()))[0].devices[0]
    if any(device.gate != bias for members in found.values() for unit in members for device in unit.devices):
        raise ValueError(f"every unit device must have its gate on {bias}")
    w, l = finger_width(first.w, first.nf), first.l
    pool = {net: list(members) for net, members in found.items()}

    # Draw every row: the left unit's drain on the left end, the right unit's on the right, sources shared
    rows = []
    for number, line in enumerate(plan):
        left, right = (pool[CELLS[letter]].pop(0) for letter in line)
        fingers = left.fingers(drain_left=True) + right.fingers(drain_left=False)
        rows.append(row(layout, f"trim_row_{number}", first.model, w, l, [fingers], body, dummies=True,
                        rails=False, dummy_tap="strip", tap_pitch=TAP_PITCH))

    # Stack the rows, top row first
    top = layout.create_cell("trim_array")
    height = max(one.box.height() for one in rows)
    placed = []
    for number, one in enumerate(rows):
        y = (len(rows) - 1 - number) * (height + ROW_GAP)
        pins = place_row(top, one, 0.0, y)
        placed.append((pins, one.diffusion.moved(db.DVector(-one.box.left, y - one.box.bottom))))
    return _wire(top, placed, body, bias)


def _box(x: float, y: float, half_x: float, half_y: float | None = None) -> db.DBox:
    half_y = half_x if half_y is None else half_y
    return db.DBox(x - half_x, y - half_y, x + half_x, y + half_y)


def _wire(top: db.Cell, placed: list[tuple[list[Pin], db.DBox]], body: str, bias: str) -> Row:
    layout = top.layout()

    def draw(layer, box):
        top.shapes(index(layout, layer)).insert(box)

    # Find each row's drain stripes, gate bar and tap bars
    levels = []
    for pins, diffusion in placed:
        met1 = [(pin.net, shape.box) for pin in pins for shape in pin.shapes if shape.layer == "met1"]
        drains = sorted(((net, box) for net, box in met1 if net in CELLS.values()), key=lambda item: item[1].left)
        gates = [box for net, box in met1 if net == bias]
        if len(drains) != 2 or len(gates) != 1:
            raise ValueError(f"a trim row has drains {[net for net, _ in drains]} and {len(gates)} gate bars")
        taps = sorted((box for net, box in met1 if net == body and box.bottom >= diffusion.top), key=lambda box: box.left)
        levels.append((drains, gates[0], taps, diffusion.bottom, diffusion.top))

    # Join each row's tap bars across the gaps between its parts
    for _, _, taps, _, _ in levels:
        for one, other in zip(taps, taps[1:]):
            draw("met1", db.DBox(one.right, one.bottom, other.left, one.top))

    # Put the straps around the middle of the drains, one a net
    drains = levels[0][0]
    middle = snap((drains[0][1].center().x + drains[1][1].center().x) / 2)
    nets = [{"vss": body, "ibias": bias}.get(net, net) for net in STRAPS]
    straps = {net: snap(middle + (place - (len(nets) - 1) / 2) * STRAP_PITCH) for place, net in enumerate(nets)}
    shapes = defaultdict(list)
    lowest = defaultdict(lambda: float("inf"))

    def via_stack(net, x, y, with_via1=True):
        if with_via1:
            draw("via", _box(x, y, VIA1 / 2))
        draw("via2", _box(x, y, VIA2 / 2))
        pad = _box(x, y, PAD / 2)
        draw("met2", pad)
        shapes[net].append(Terminal("met2", pad))
        lowest[net] = min(lowest[net], y - PAD / 2)

    for drains, gate, taps, bottom, top_edge in levels:
        # Run each drain to its strap on its own track
        for (net, stripe), track in zip(drains, TRACKS):
            x, y = stripe.center().x, snap(bottom + track * (top_edge - bottom))
            draw("via", _box(x, y, VIA1 / 2))
            wire = db.DBox(min(x, straps[net]) - PAD / 2, y - TRACK / 2, max(x, straps[net]) + PAD / 2, y + TRACK / 2)
            draw("met2", wire)
            shapes[net].append(Terminal("met2", wire))
            via_stack(net, straps[net], y, with_via1=False)

        # Tie the gate bar and the middle tap bar to their straps
        via_stack(bias, straps[bias], gate.center().y)
        tap = next((box for box in taps if box.left < straps[body] < box.right), None)
        if tap is None:
            raise ValueError(f"the {body} strap at x = {straps[body]:.3f} um meets no tap bar of its row")
        via_stack(body, straps[body], tap.center().y)

    # Draw the straps up past the top row
    ceiling = max(box.top for level in levels for box in level[2]) + STRAP_REACH
    pins = []
    for net, x in straps.items():
        if net not in shapes:
            continue
        strap = db.DBox(x - STRAP / 2, lowest[net], x + STRAP / 2, ceiling)
        draw("met3", strap)
        pins.append(Pin(net, shapes[net] + [Terminal("met3", strap)]))
    box = top.dbbox()
    diffusion = top.dbbox_per_layer(index(layout, "diff"))
    return Row(top, box, pins, diffusion, "sky130_fd_pr__nfet_01v8", [])


# Read back from the drawing

@dataclasses.dataclass(frozen=True)
class CellCentroid:
    """A binary cell as drawn: its unit count and the centroid of its unit devices, in um."""

    drain: str
    units: int
    x: float
    y: float


def unit_cells(fingers: list[DrawnFinger], bias: str = "ibias", body: str = "vss") -> tuple[list[CellCentroid], tuple[float, float]]:
    """Group the drawn unit devices into cells by the drain net their series chain ends on, and return each cell's
    centroid with the middle of the box around every unit device. The unit devices are the conducting devices of
    the most common size among those with the gate on bias. A node between two devices of one stack is a net that
    exactly two unit devices and no other device touch. A device that belongs to no chain down to body raises
    ValueError."""
    biased = [one for one in fingers if one.gate == bias and one.left != one.right]
    if not biased:
        raise ValueError(f"no unit devices with the gate on {bias}")
    size = Counter((round(one.width, 3), round(one.length, 3)) for one in biased).most_common(1)[0][0]
    devices = [one for one in biased if (round(one.width, 3), round(one.length, 3)) == size]
    chosen = {id(one) for one in devices}
    outside = {net for one in fingers if id(one) not in chosen for net in (one.left, one.right)}
    touching = defaultdict(list)
    for one in devices:
        touching[one.left].append(one)
        touching[one.right].append(one)
    if body not in touching:
        raise ValueError(f"no unit device reaches {body}")

    # Follow each chain up from the body to the first net that is not a node between two devices of one stack
    chains = defaultdict(list)
    for bottom in touching[body]:
        chain, net = [bottom], bottom.right if bottom.left == body else bottom.left
        while len(touching[net]) == 2 and net not in outside:
            after = next(one for one in touching[net] if one is not chain[-1])
            if any(after is one for one in chain):
                break
            chain.append(after)
            net = after.right if after.left == net else after.left
        chains[net].append(chain)
    reached = {id(one) for stacks in chains.values() for chain in stacks for one in chain}
    if len(reached) != len(devices):
        raise ValueError(f"{len(devices) - len(reached)} unit devices belong to no chain down to {body}")
    lengths = {len(chain) for stacks in chains.values() for chain in stacks}
    if len(lengths) != 1:
        raise ValueError(f"unit stacks of unequal length: {sorted(lengths)} devices")

    left, right = min(one.x for one in devices), max(one.x for one in devices)
    bottom, top = min(one.y for one in devices), max(one.y for one in devices)
    cells = []
    for net, stacks in chains.items():
        members = [one for chain in stacks for one in chain]
        total = sum(one.width * one.length for one in members)
        cells.append(CellCentroid(net, len(stacks), sum(one.x * one.width * one.length for one in members) / total,
                                  sum(one.y * one.width * one.length for one in members) / total))
    return sorted(cells, key=lambda one: (-one.units, one.drain)), ((left + right) / 2, (bottom + top) / 2)


def centroid_errors(fingers: list[DrawnFinger], sizes: tuple[int, ...] = (16, 8), **nets) -> dict[int, float]:
    """Distance in um from the array middle to the centroid of the cell of each unit count in sizes. A count that
    no cell or more than one cell has raises ValueError."""
    cells, (middle_x, middle_y) = unit_cells(fingers, **nets)
    found = {}
    for size in sizes:
        chosen = [one for one in cells if one.units == size]
        if len(chosen) != 1:
            raise ValueError(f"{len(chosen)} cells of {size} units, not one; cells: {[(one.drain, one.units) for one in cells]}")
        found[size] = ((chosen[0].x - middle_x) ** 2 + (chosen[0].y - middle_y) ** 2) ** 0.5
    return found


def check_centroids(fingers: list[DrawnFinger], sizes: tuple[int, ...] = (16, 8), tolerance: float = CENTROID_TOLERANCE,
                    **nets) -> dict[int, float]:
    """centroid_errors, raising ValueError when the worst of them is more than tolerance um."""
    errors = centroid_errors(fingers, sizes, **nets)
    worst = max(errors, key=errors.get)
    if errors[worst] > tolerance:
        raise ValueError(f"the {worst}-unit cell's centroid is {errors[worst]:.4f} um from the array middle, "
                         f"more than {tolerance} um")
    return errors


@dataclasses.dataclass(frozen=True)
class TapContact:
    """The licons on tap under one piece of li1: their count and the centre of their box, in um."""

    licons: int
    x: float
    y: float


def _flat_region(layout: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(index(layout, layer))).merged()


def tap_contacts(layout: db.Layout, cell: db.Cell) -> list[TapContact]:
    """The tap contacts of cell and below, one for each li1 piece that covers licons on tap."""
    tap = _flat_region(layout, cell, "tap")
    licons = _flat_region(layout, cell, "licon").inside(tap)
    found = []
    for piece in _flat_region(layout, cell, "li1").each():
        under = licons.interacting(db.Region(piece))
        if not under.is_empty():
            centre = under.bbox().center()
            found.append(TapContact(under.count(), centre.x * DBU, centre.y * DBU))
    return sorted(found, key=lambda one: (round(one.y, 3), one.x))


def check_tap_contacts(contacts: list[TapContact], largest: int = TAP_GROUP) -> list[TapContact]:
    """Return contacts, raising ValueError when one of them holds more than largest licons."""
    if not contacts:
        raise ValueError("no tap contacts")
    worst = max(contacts, key=lambda one: one.licons)
    if worst.licons > largest:
        raise ValueError(f"the tap contact at ({worst.x:.3f}, {worst.y:.3f}) um holds {worst.licons} licons, "
                         f"more than {largest}")
    return contacts


def untapped_diffusion(layout: db.Layout, cell: db.Cell, reach: int = RULES["latchup"]) -> db.Region:
    """Diffusion of cell and below that lies farther than reach (nm, along either axis, as Magic's latch-up rules
    grow) from the centre of every licon on tap."""
    tap = _flat_region(layout, cell, "tap")
    licons = _flat_region(layout, cell, "licon").inside(tap)
    return _flat_region(layout, cell, "diff") - licons.sized(reach - RULES["licon"] // 2)
