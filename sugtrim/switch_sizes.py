"""Switch, bootstrap and driver sizes"""

import math

from sugtrim import size

# Load of the boosted gate per um of device width on it. An ngspice op of nfet_01v8 at
# l = 0.15 um and tt gives 0.81 fF/um of gate alone. The drains, wells and the channel
# charge of the input switch bring it to 1.8 fF/um, which keeps the gate at 0.9 VDD
# above the input (size.CHOICES boot_fraction) at tt.
BOOT_NODE_FF_PER_UM = 1.8

# Gate width that one logic-sized driver stage drives
DRIVE_UM_PER_STAGE = 16.0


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


def driver(n_unit, p_unit, gate_w):
    """(nfet, pfet) of a driver stage for gate_w um of switch gate, in whole logic-sized fingers."""
    strength = max(1, math.ceil(gate_w / DRIVE_UM_PER_STAGE - 1e-9))
    length = float(n_unit["l"])
    return ({"w": float(n_unit["w"]) * strength, "l": length, "nf": strength},
            {"w": float(p_unit["w"]) * strength, "l": length, "nf": strength})


def support_sizes(sizes, mim):
    """Switch, bootstrap and driver sizes that sizes.json does not hold, from the sizes it does.

    mim is (area capacitance in F/um2, width offset in um) of cap_mim_m3_1 at tt.
    Returns {"groups": units -> role -> size, "bootstrap": role -> size, "drivers": role -> (n, p)},
    every switch and bootstrap size with a reason. Each side's bootstrap drives the input
    switches of every group of its side and of its terminating unit.
    """
    comparator, switches, dac = sizes["comparator"], sizes["switches"], sizes["dac"]
    n_unit, p_unit = comparator["clock_n"], comparator["clock_p"]
    n_w, p_w, length = float(n_unit["w"]), float(p_unit["w"]), float(n_unit["l"])
    area_cap, width_offset = mim
    ratio = size.CHOICES["boot_cap_ratio"]
    groups = [int(units) for units in dac["groups"]]
    terminating = int(dac["terminating_units"])

    # switches of one group and side, and the drivers that serve both sides of a group
    result = {"groups": {}, "drivers": {}}
    for units in sorted(set(groups) | {terminating}):
        vcm_n, vcm_p = scaled(switches["vcm_n"], units), scaled(switches["vcm_p"], units)
        vrefp, vrefn = scaled(switches["vrefp"], units), scaled(switches["vrefn"], units)
        drive_vcm = driver(n_unit, p_unit, 2 * vcm_p["w"])
        vcm_input = 4 * drive_vcm[0]["w"] + drive_vcm[1]["w"]
        drive_vrefp = driver(n_unit, p_unit, vrefp["w"] + vcm_input)
        drive_vrefn = driver(n_unit, p_unit, vrefn["w"] + drive_vrefp[0]["w"] + drive_vrefp[1]["w"])
        set_input = 2 * (drive_vrefn[0]["w"] + 3 * drive_vrefn[1]["w"]) + vcm_input
        result["groups"][units] = {
            "input": dict(scaled(switches["input"], units), reason="sizes.json input switch per unit"),
            "precharge_n": dict(vcm_n, reason="as the vcm transmission gate"),
            "precharge_p": dict(vcm_p, reason="as the vcm transmission gate"),
            "vcm_n": dict(vcm_n, reason="sizes.json per unit"),
            "vcm_p": dict(vcm_p, reason="sizes.json per unit"),
            "vrefp": dict(vrefp, reason="sizes.json per unit"),
            "vrefn": dict(vrefn, reason="sizes.json per unit"),
            "drive_vcm": drive_vcm,
            "drive_vcm_n": driver(n_unit, p_unit, 2 * vcm_n["w"]),
            "drive_vrefp": drive_vrefp,
            "drive_vrefn": drive_vrefn,
            "drive_set": driver(n_unit, p_unit, set_input),
        }

    # one bootstrap a side for the input switches of all its groups
    units_per_side = sum(groups) + terminating
    input_w = sum(result["groups"][units]["input"]["w"] for units in groups + [terminating])
    bottom = split(max(n_w, input_w / 2), length)
    ground = split(2 * bottom["w"], length)
    boost = split(max(p_w, input_w / 4), length)
    upper = split(max(2 * n_w, input_w / 4), length)
    lower = split(max(n_w, input_w / 8), length)
    small_n = {"w": n_w, "l": length, "nf": 1}
    small_p = {"w": p_w, "l": length, "nf": 1}
    on_gate = input_w + bottom["w"] + upper["w"] + p_w + boost["w"] + n_w
    c_boot = ratio * BOOT_NODE_FF_PER_UM * on_gate * 1e-15
    side = on_grid(math.sqrt(c_boot / area_cap) - width_offset)
    result["bootstrap"] = {
        "bottom": dict(bottom, reason=f"half the {input_w:g} um of input switches of a side, at least the logic nfet"),
        "ground": dict(ground, reason="grounds the bottom plate against the bottom switch before the gate falls, twice it"),
        "pass": dict(boost, reason="PMOS that lifts the gate, a quarter of the input switches, at least the logic pfet"),
        "cascode_upper": dict(upper, reason="upper gate pull-down cascode, a quarter of the input switches, "
                                            "wide so that its source stays near vdd minus a threshold while the gate falls"),
        "cascode_lower": dict(lower, reason="lower gate pull-down cascode and its switch, half the upper one"),
        "small_n": dict(small_n, reason="logic nfet"),
        "small_p": dict(small_p, reason="logic pfet"),
        "cap": {"w": side, "l": side, "c_ff": round(c_boot * 1e15, 2),
                "reason": f"{ratio:g} x the boosted node of {units_per_side} units "
                          f"({on_gate:g} um at {BOOT_NODE_FF_PER_UM} fF/um)"},
    }

    # drivers of nets shared by every group and side. vok reaches every vcm NAND, 4 high in a group and 3 in a
    # terminating unit, on the device next to the output, so its driver is doubled against the output's kick.
    decoders = [(units, 4) for units in groups] + [(terminating, 3), (terminating, 3)]
    vok_load = sum(depth * result["groups"][units]["drive_vcm"][0]["w"] + result["groups"][units]["drive_vcm"][1]["w"]
                   for units, depth in decoders)
    hold_load = sum(2 * result["groups"][units]["drive_set"][0]["w"] + result["groups"][units]["drive_set"][1]["w"]
                    for units, _ in decoders)
    precharge_n = sum(2 * result["groups"][units]["precharge_n"]["w"] for units in groups + [terminating])
    precharge_p = sum(2 * result["groups"][units]["precharge_p"]["w"] for units in groups + [terminating])
    result["drivers"] = {
        "precharge_n": driver(n_unit, p_unit, precharge_n),
        "precharge_p": driver(n_unit, p_unit, precharge_p),
        "ground": driver(n_unit, p_unit, 2 * ground["w"]),
        "vok": driver(n_unit, p_unit, 2 * vok_load),
        "hold": driver(n_unit, p_unit, hold_load),
    }
    vok, hold = result["drivers"]["vok"], result["drivers"]["hold"]
    result["drivers"]["vok_buffer"] = driver(n_unit, p_unit, vok[0]["w"] + vok[1]["w"] + hold[0]["w"] + 2 * hold[1]["w"])
    return result
