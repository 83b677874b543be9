"""Via stacks and pins"""

from __future__ import annotations

import klayout.db as db

from .layers import CUT_HALF, CUTS, DBU, LABELS, METALS, grid_down, grid_nm, index

# Size the via stack pads, half widths in nm
PAD_HALF = {"li1": 125, "met1": 160, "met2": 185, "met3": 250}


def pin(cell: db.Cell, layer: str, box: db.DBox, net: str):
    """Mark a port: a pin shape over box and the net's name at its centre, on the label and pin layers of a metal.
    The box must lie on drawn metal of that layer in the same cell or below it."""
    if layer not in LABELS:
        raise ValueError(f"no pin layer for {layer!r}; known: {', '.join(LABELS)}")
    label, shape = LABELS[layer]
    layout = cell.layout()
    cell.shapes(layout.layer(*shape)).insert(box)
    centre = box.center()
    x, y = grid_down(centre.x / DBU), grid_down(centre.y / DBU)
    cell.shapes(layout.layer(*label)).insert(db.Text(net, db.Trans(x, y)))


def via_stack(cell: db.Cell, x: float, y: float, bottom: str, top: str) -> dict[str, db.DBox]:
    """Stack cuts from metal bottom up to metal top (li1, met1, met2, met3) centred at (x, y) um, with a pad on
    every metal between. Returns the pads by metal."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise ValueError(f"no via stack from {bottom!r} up to {top!r}; metals: {', '.join(METALS)}")
    centre_x, centre_y = grid_nm(x, "x"), grid_nm(y, "y")
    layout = cell.layout()
    chosen = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for metal in chosen:
        half = PAD_HALF[metal]
        box = db.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half)
        cell.shapes(index(layout, metal)).insert(box)
        pads[metal] = box.to_dtype(DBU)
    for lower, upper in zip(chosen, chosen[1:]):
        half = CUT_HALF[CUTS[lower, upper]]
        cell.shapes(index(layout, CUTS[lower, upper])).insert(db.Box(centre_x - half, centre_y - half, centre_x + half, centre_y + half))
    return pads
