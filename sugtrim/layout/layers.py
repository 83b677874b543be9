"""sky130A layers and rules"""

from __future__ import annotations

import klayout.db as db

# Map layer names to (GDS layer, datatype), as in the kit's sky130A.lyp
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
}

# Map each metal to its (label layer, pin layer)
LABELS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
}

METALS = ("li1", "met1", "met2", "met3")
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}

GRID = 5  # nm
DBU = 0.001  # um

# Rules in nm, areas in nm². Names follow the kit's rule numbers where one exists.
RULES = {
    "gate_length": 150,         # poly.1a, least l of nfet_01v8 and pfet_01v8
    "gate_width": 420,          # difftap.2, least w of nfet_01v8 and pfet_01v8
    "poly_space": 210,          # poly.2
    "poly_endcap": 130,         # poly.8
    "poly_diff_space": 75,      # poly.4
    "diff_space": 270,          # difftap.3
    "licon": 170,               # licon.1
    "licon_space": 170,         # licon.2
    "licon_gate_space": 55,     # licon.11
    "diff_licon": 40,           # licon.5a
    "diff_licon_end": 60,       # licon.5c
    "tap_licon_end": 120,       # licon.7
    "poly_licon": 50,           # licon.8
    "poly_licon_end": 80,       # licon.8a
    "poly_licon_diff": 190,     # licon.14
    "poly_licon_pdiff": 235,    # Magic's licon.9 + psdm.5a
    "npc_licon": 100,           # licon.15
    "npc_width": 270,           # npc.1
    "npc_space": 270,           # npc.2
    "li_width": 170,            # li.1
    "li_space": 170,            # li.3
    "li_licon_end": 80,         # li.5
    "li_area": 56_100,          # li.6
    "mcon": 170,                # ct.1
    "mcon_space": 190,          # ct.2
    "met1_width": 140,          # m1.1
    "met1_space": 140,          # m1.2
    "met1_mcon": 30,            # m1.4
    "met1_mcon_end": 60,        # m1.5
    "met1_area": 83_000,        # m1.6
    "via": 150,                 # via.1a
    "via_space": 170,           # via.2
    "met1_via": 55,             # via.4a
    "met1_via_end": 85,         # via.5a
    "met2_width": 140,          # m2.1
    "met2_space": 140,          # m2.2
    "met2_via": 55,             # m2.4
    "met2_via_end": 85,         # m2.5
    "met2_area": 67_600,        # m2.6
    "via2": 200,                # via2.1a
    "via2_space": 200,          # via2.2
    "met2_via2": 40,            # via2.4
    "met2_via2_end": 85,        # via2.5
    "met3_width": 300,          # m3.1
    "met3_space": 300,          # m3.2
    "met3_via2": 65,            # m3.4
    "met3_area": 240_000,       # m3.6
    "implant_width": 380,       # nsdm.2, psdm.2
    "implant_diff": 125,        # nsd.5a, psd.5a
    "nwell_width": 840,         # nwell.1
    "nwell_space": 1270,        # nwell.2a
    "nwell_pdiff": 180,         # difftap.8
    "nwell_ntap": 180,          # difftap.10
    "nwell_ndiff": 340,         # difftap.9
    "nwell_ptap": 130,          # difftap.11
    "latchup": 15_000,          # LU.2, LU.3: diffusion to its tap
}


def index(layout: db.Layout, name: str) -> int:
    """The layout's index of a named layer."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


# Size the via cuts, half widths in nm
CUT_HALF = {"mcon": RULES["mcon"] // 2, "via": RULES["via"] // 2, "via2": RULES["via2"] // 2}


def grid_nm(value: float, what: str) -> int:
    """A length in um as whole nm, which must lie on the grid."""
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{what} = {value} um is not on the {GRID} nm grid")
    return nm


def grid_down(value: float) -> int:
    return int(value // GRID) * GRID


def grid_up(value: float) -> int:
    return -grid_down(-value)
