"""Comparator floorplan"""

from __future__ import annotations

import dataclasses
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from . import trim
from .layers import DBU, index
from .place import Pin, Row, chain, finger_width, matched_pair, place_row, row
from .route import Router, port, snap

ROW_GAP = 0.6
BAND_GAP = 1.0
COLUMN_GAP = 1.2
MARGIN = 1.5
PORT_PITCH = 1.6
# Route each pair's nets in this order. With sp first, sn lost the straight way up the latch column and went
# round its left edge past valid, which moved the extracted offset by about 2 mV. xn first trims the rest.
PAIRS = [("xn", "xp"), ("vinp", "vinn"), ("lp", "ln"), ("sn", "sp"), ("outp", "outn")]


@dataclasses.dataclass
class Slot:
    """Rows placed side by side at one height of a column, centred on the column's axis."""

    rows: list[Row]
    anchor: Row | None = None

    @property
    def width(self) -> float:
        return sum(one.box.width() for one in self.rows) + ROW_GAP * (len(self.rows) - 1)

    def extents(self) -> tuple[float, float]:
        """How far the slot reaches left and right of the axis, which runs through the anchor row's middle."""
        if self.anchor is None:
            return self.width / 2, self.width / 2
        left = 0.0
        for one in self.rows:
            if one is self.anchor:
                return left + one.box.width() / 2, self.width - left - one.box.width() / 2
            left += one.box.width() + ROW_GAP
        raise ValueError("the anchor row is not in the slot")

    @property
    def height(self) -> float:
        return max(one.box.height() for one in self.rows)

    @property
    def kind(self) -> str:
        return "p" if any("pfet" in one.model for one in self.rows) else "n"


def _by_size(devices: list) -> list[list]:
    """Devices grouped by model, finger width and length, in their first order."""
    groups = {}
    for device in devices:
        groups.setdefault((device.model, finger_width(device.w, device.nf), device.l), []).append(device)
    return list(groups.values())


def plain_rows(layout: db.Layout, name: str, devices: list, level_taps: bool = False) -> list[Row]:
    """One row for each size among devices, fingers of each device together and sharing diffusion where they can."""
    rows = []
    for number, group in enumerate(_by_size(devices)):
        first = group[0]
        rows.append(row(layout, f"{name}_{number}" if number else name, first.model, finger_width(first.w, first.nf), first.l,
                        chain(group), first.body, level_taps=level_taps))
    return rows


def floorplan(layout: db.Layout, cell) -> list[list[Slot]]:
    """The comparator's rows as columns of slots, each column from the bottom up."""
    device = cell.element

    def pair(name, first, second):
        one, other = device(first), device(second)
        return matched_pair(layout, name, [one, other], one.body)

    # Draw the pre-amplifier column around the input pair, loads above. The device named first takes the ends
    # of its row, whose drain and gate rails run the row's length; the choices even out those of xp and xn.
    kick_left = plain_rows(layout, "kick_n", [device("MKN")])
    kick_right = plain_rows(layout, "kick_p", [device("MKP")])
    replica = plain_rows(layout, "replica", [device("MRI")])
    inputs = pair("input", "MIP", "MIN")
    preamp = [Slot(replica + kick_left + [inputs] + kick_right, anchor=inputs),
              Slot([pair("cross", "MXP", "MXN")]), Slot([pair("diode", "MDN", "MDP")])]

    # Draw the bias and latch column: tail, latch NMOS, then latch PMOS
    nor_n = [device(name) for name in ("MA1", "MA2", "MB2", "MB1", "MV1", "MV2")]
    nor_p = [device(name) for name in ("MA4", "MA3", "MB3", "MB4", "MV3", "MV4")]
    resets = [device(name) for name in ("MR1", "MR2", "MR3", "MR4")]
    latch = [Slot(plain_rows(layout, "tail", [device("MRT"), device("MT")])),
             Slot(plain_rows(layout, "reset", resets) + plain_rows(layout, "clock_n", [device("MCKN")])),
             Slot([pair("equalizer", "MEP", "MEN")]),
             Slot([pair("latch_n", "MNP", "MNN")] + plain_rows(layout, "nor_n", nor_n)
                  + plain_rows(layout, "valid_n", [device("MV5")])),
             Slot([pair("latch_p", "MPP", "MPN")] + plain_rows(layout, "nor_p", nor_p)),
             Slot([pair("latch_in", "MLN", "MLP")]
                  + plain_rows(layout, "clock_p", [device("MCKP"), device("MV6"), device("MLT")]))]
    if not trimmed(cell):
        return [preamp, latch]

    # Draw the steering switches above the loads, each bit's pair around its cell's node so that xp and xn
    # alternate along the row, then the trim inverters, and the unit sinks as a column of their own
    switches = []
    for bit in range(5):
        both = [device(f"MTSP{bit}"), device(f"MTSN{bit}")]
        switches += both if bit % 2 == 0 else both[::-1]
    switches.append(device("MTSC"))
    inverters_n = [device(f"MTIN{bit}") for bit in range(5)]
    inverters_p = [device(f"MTIP{bit}") for bit in range(5)]
    preamp += [Slot(plain_rows(layout, "steer", switches)),
               Slot(plain_rows(layout, "trim_inv_n", inverters_n, level_taps=True)),
               Slot(plain_rows(layout, "trim_inv_p", inverters_p, level_taps=True))]
    return [[Slot([trim.array(layout, cell)])], preamp, latch]


def trimmed(cell) -> bool:
    return "cal" in cell.ports


def _place_columns(top: db.Cell, columns: list[list[Slot]]) -> tuple[list[Pin], list[db.DBox], dict]:
    """Stack each column's slots and put the columns side by side. Returns the pins, the boxes of the PMOS
    bands, and the axis and box of each column."""
    pins, wells, columns_at = [], [], []
    x = 0.0
    for column in columns:
        reach_left = max(slot.extents()[0] for slot in column)
        width = reach_left + max(slot.extents()[1] for slot in column)
        axis = snap(x + reach_left)
        y, well, previous = 0.0, None, None
        for slot in column:
            if previous is not None:
                y += BAND_GAP if slot.kind != previous else ROW_GAP
            left = axis - slot.extents()[0]
            for one in slot.rows:
                # Centre each row on the slot's height
                pins += place_row(top, one, snap(left), snap(y + (slot.height - one.box.height()) / 2))
                left += one.box.width() + ROW_GAP
            band = db.DBox(axis - slot.extents()[0], y, axis + slot.extents()[1], y + slot.height)
            if slot.kind == "p":
                well = band if well is None else well + band
            elif well is not None:
                wells.append(well)
                well = None
            y += slot.height
            previous = slot.kind
        if well is not None:
            wells.append(well)
        columns_at.append((axis, db.DBox(x, 0, x + width, y)))
        x += width + COLUMN_GAP
    return pins, wells, columns_at


def spread(places: dict[str, float], pitch: float | None = None) -> dict[str, float]:
    """Positions along one edge, pushed right where two come nearer than pitch."""
    pitch = pitch or PORT_PITCH
    found, last = {}, None
    for net, x in sorted(places.items(), key=lambda item: item[1]):
        x = x if last is None else max(x, last + pitch)
        found[net], last = x, x
    return found


def build(cell) -> db.Layout:
    """Draw the comparator from its netlist Cell, route it, and label its ports. Returns the layout."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    columns = floorplan(layout, cell)
    pins, wells, placed = _place_columns(top, columns)

    # Cover each PMOS band with one nwell
    for well in wells:
        top.shapes(index(layout, "nwell")).insert(well)

    # Put the ports on the edges: inputs and bias below the pre-amplifier, clock and outputs above the latch
    area = top.dbbox().enlarged(MARGIN, MARGIN)
    router = Router(area)
    for one in pins:
        router.add_pin(one)
    for kind in ("via", "via2"):
        for shape in db.Region(db.RecursiveShapeIterator(layout, top, index(layout, kind))).each():
            router.add_obstacle(kind, shape.bbox().to_dtype(DBU))
    (preamp_axis, _), (latch_axis, _) = placed[-2:]
    low, high = area.bottom + 0.6, area.top - 0.6
    below = {"vinp": preamp_axis - PORT_PITCH, "vss": preamp_axis, "vinn": preamp_axis + PORT_PITCH,
             "ibias": latch_axis - PORT_PITCH / 2, "vcm": latch_axis + PORT_PITCH / 2}
    above = {"vdd": preamp_axis, "clk": latch_axis - 1.5 * PORT_PITCH, "outp": latch_axis - PORT_PITCH / 2,
             "outn": latch_axis + PORT_PITCH / 2, "valid": latch_axis + 1.5 * PORT_PITCH}
    if trimmed(cell):
        # Put the trim code and cal above the steering rows, vdd to their left
        above |= {f"trim{bit}": preamp_axis + (bit - 2.5) * PORT_PITCH for bit in range(5)}
        above |= {"cal": preamp_axis + 2.5 * PORT_PITCH, "vdd": preamp_axis - 4 * PORT_PITCH}
    places = {net: (x, low) for net, x in spread(below).items()} | {net: (x, high) for net, x in spread(above).items()}
    if sorted(places) != sorted(cell.ports):
        raise ValueError(f"the floorplan places ports {sorted(places)}, but the cell has {sorted(cell.ports)}")
    for net in cell.ports:
        port(top, router, net, *places[net])

    # Route the symmetric pairs first, one after the other on a clear field, then the other signals and the supplies
    pairs = [net for pair in PAIRS for net in pair if net in router.pins]
    signals = sorted((net for net in router.pins if net not in ("vdd", "vss") and net not in pairs),
                     key=lambda net: (-len(router.pins[net]), net))
    router.route(pairs + signals + ["vss", "vdd"])

    # Draw the routes, closing gaps to the pins of their own nets
    existing = defaultdict(dict)
    for one in (one for joined in router.pins.values() for one in joined):
        for shape in one.shapes:
            if shape.layer in ("met2", "met3"):
                existing[one.net].setdefault(shape.layer, db.Region()).insert(shape.box.to_itype(DBU))
    router.draw(top, existing)
    return layout


def write(cell, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = build(cell)
    layout.write(str(path))
    return path
