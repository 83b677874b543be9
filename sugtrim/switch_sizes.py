"""Switch, bootstrap and driver sizes"""

import math

from sugtrim import size

# Load of the boosted gate per um of device width on it. An ngspice op of nfet_01v8 at
# l = 0.15 um and tt gives 0.81 fF/um of gate alone. The drains, wells and the channel
# charge of the input switch bring it to 1.8 fF/um, which keeps the gate at 0.9 VDD
# above the input (size.CHOICES boot_fraction) at tt.
BOOT_NODE_FF_PER_UM = 1.8


def on_grid(value, step=0.05):
    return round(math.ceil(value / step - 1e-9) * step, 4)


def scaled(per_unit, units, finger_max=None):
    """Total width and fingers of a switch made of `units` copies of a per-unit size."""
    finger_max = finger_max or size.CHOICES["switch_finger_max_um"]
    width = float(per_unit["w"]) * units
    fingers = max(int(per_unit["nf"]), math.ceil(width / finger_max - 1e-9))
    return {"w": on_grid(width / fingers) * fingers, "l": float(per_unit["l"]), "nf": fingers}


def split(w, l, finger_max=None):
    """Width w in fingers no wider than finger_max, each on the grid."""
    finger_max = finger_max or size.CHOICES["switch_finger_max_um"]
    fingers = max(1, math.ceil(w / finger_max - 1e-9))
    return {"w": on_grid(w / fingers) * fingers, "l": l, "nf": fingers}


def support_sizes(sizes, mim):
    """Bootstrap, driver and delay sizes that sizes.json does not hold, from the sizes it does.

    mim is (area capacitance in F/um2, width offset in um) of cap_mim_m3_1 at tt.
    Returns role -> units -> size, each with a reason.
    """
    comparator, switches = sizes["comparator"], sizes["switches"]
    n_unit, p_unit = comparator["clock_n"], comparator["clock_p"]
    n_w, p_w, length = float(n_unit["w"]), float(p_unit["w"]), float(n_unit["l"])
    area_cap, width_offset = mim
    ratio = size.CHOICES["boot_cap_ratio"]
    result = {}
    for units in sorted(set(sizes["dac"]["groups"]) | {1}):
        main = scaled(switches["input"], units)
        bottom = split(max(n_w, main["w"] / 2), length)
        boost = split(max(p_w, main["w"] / 4), length)
        small_n = {"w": n_w, "l": length, "nf": 1}
        small_p = {"w": p_w, "l": length, "nf": 1}

        # size the capacitor over the widths on the boosted node
        on_gate = main["w"] + bottom["w"] + n_w + p_w + boost["w"] + 2 * n_w
        c_boot = ratio * BOOT_NODE_FF_PER_UM * on_gate * 1e-15
        side = on_grid(math.sqrt(c_boot / area_cap) - width_offset)

        def driver(gate_w):
            strength = max(1, math.ceil(gate_w / 16.0))
            return ({"w": n_w * strength, "l": length, "nf": strength},
                    {"w": p_w * strength, "l": length, "nf": strength})

        vcm_n, vcm_p = scaled(switches["vcm_n"], units), scaled(switches["vcm_p"], units)
        vrefp, vrefn = scaled(switches["vrefp"], units), scaled(switches["vrefn"], units)
        result[units] = {
            "input": dict(main, reason="sizes.json input switch per unit"),
            "precharge_n": dict(vcm_n, reason="as the vcm transmission gate"),
            "precharge_p": dict(vcm_p, reason="as the vcm transmission gate"),
            "vcm_n": dict(vcm_n, reason="sizes.json per unit"),
            "vcm_p": dict(vcm_p, reason="sizes.json per unit"),
            "vrefp": dict(vrefp, reason="sizes.json per unit"),
            "vrefn": dict(vrefn, reason="sizes.json per unit"),
            "boot_bottom": dict(bottom, reason="half the input switch, at least the logic nfet"),
            "boot_pass": dict(boost, reason="PMOS that lifts the gate, a quarter of the input switch, at least the logic pfet"),
            "boot_hold": dict(bottom, reason="holds the bottom plate while the gate rises, as the bottom switch"),
            "boot_small_n": dict(small_n, reason="logic nfet"),
            "boot_small_p": dict(small_p, reason="logic pfet"),
            "boot_cap": {"w": side, "l": side, "c_ff": round(c_boot * 1e15, 2),
                         "reason": f"{ratio:g} x the boosted node ({on_gate:g} um at {BOOT_NODE_FF_PER_UM} fF/um)"},
            "drive_vcm": driver(vcm_p["w"]),
            "drive_vrefp": driver(vrefp["w"]),
            "drive_vrefn": driver(vrefn["w"]),
            "drive_precharge": driver(vcm_p["w"]),
        }
    return result
