"""Quantizer sizing"""

import dataclasses
import hashlib
import json
import math
import os
from pathlib import Path

from sugtrim import budgets, estimates, report
from sugtrim import equations as eq
from sugtrim.budgets import REFERENCE_CORNER, comparator_sigmas, dac_units
from sugtrim.equations import SizingError
from sugtrim.fit.coefficients import load_matching
from sugtrim.kit import mim_parameters
from sugtrim.sizing_op import run_ops

DEFAULT_FIT = Path("build/fit/mismatch.json")
OUT_DIR = Path("build/quantizer")

# Design choices that the equations take as given
CHOICES = {
    # comparator
    "mirror_ratio": 4,            # tail current over ibias
    "gain_target": 10.0,
    "input_length_um": 1.0,
    "input_fingers": 2,
    "load_length_um": 2.0,
    "load_fingers": 2,
    "load_overdrive_v": 0.3,      # loads in strong inversion
    "load_min_area_um2": 16.0,
    "tail_unit_w_um": 4.0,
    "tail_length_um": 2.0,
    "offset_design_fraction": 0.7,  # design the offset sigma to this share of its limit
    "input_variance_share": 0.6,
    "load_variance_share": 0.15,
    "nfet_specific_current_ua": 0.45,  # 2 n mu Cox UT^2 per square, tt 27 C estimate
    "slope_factor": 1.35,
    "noise_gamma": 0.7,
    "preamp_output_ff": 40.0,
    "latch_node_ff": 15.0,
    "finger_step_um": 0.5,
    "imbalance_share": 0.25,      # share of the residual offset left to the equalizer's imbalance
    "equalizer_level_v": 0.65,    # source of the equalizer probe, above the pre-amplifier output at any corner
    # capacitor DAC
    "lsb_per_unit": 0.5,          # one unit on one side moves the threshold by half an LSB
    "ktc_share": 0.1,             # kT/C rms at most this share of the quantization noise
    "dnl_sigmas": 4.0,
    "attenuation_min": 0.8,
    "top_plate_wiring_ff": 24.0,  # 10 fF to the comparator, and 14 fF for 150 um of met3 to the topp and topn ports
    "mim_grid_um": 0.05,
    # trim
    "range_sigmas": 5.0,
    "cell_sigmas": 3.0,
    "noise_sigmas": 3.0,
    "trim_start_w_um": 0.5,
    "trim_start_l_um": 20.0,
    "trim_length_grid_um": 0.05,
    "length_max_um": 20.0,        # longest nfet_01v8 bin; longer units are stacked
    "trim_current_tolerance": 0.03,
    # switches
    "switch_length_um": 0.15,
    "switch_min_w_um": 0.5,
    "switch_finger_max_um": 5.0,
    "tg_p_ratio": 2.0,            # PMOS over NMOS width of a transmission gate
    "settling_time_constants": 7.0,
    "nonoverlap_ns": 2.0,         # lost from tracking to break-before-make
    "decision_ns": 2.5,           # lost from each DAC half cycle to the latch and the logic
    "boot_fraction": 0.9,         # share of vdd the bootstrap puts across the input switch
    "switch_samples": 13,
    # supply and area
    "boot_cap_ratio": 10.0,       # bootstrap capacitor over the gate it drives
    "mos_width_extra_um": 0.68,   # poly past the diffusion at both ends of a drawn finger
    "mos_length_extra_um": 0.29,  # contacted diffusion between two drawn fingers
    "mos_drawn_density": 4.40,    # drawn area over device footprints, comparator and comparator_trim as drawn
    "mim_spacing_um": 2.0,
    "passes_max": 8,
}

# Latch and logic: minimum-length devices, even finger counts for common centroid
FIXED = {
    "kickback": None,
    "clock_n": {"w": 1.0, "l": 0.15, "nf": 1},
    "clock_p": {"w": 2.0, "l": 0.15, "nf": 1},
    "latch_tail": {"w": 4.0, "l": 0.15, "nf": 2},
    "latch_input": {"w": 4.0, "l": 0.5, "nf": 2},
    "latch_cross_p": {"w": 2.0, "l": 0.15, "nf": 2},
    "latch_cross_n": {"w": 1.0, "l": 0.15, "nf": 2},
    "latch_reset": {"w": 0.5, "l": 0.15, "nf": 1},
    "nor_n": {"w": 0.65, "l": 0.15, "nf": 1},
    "nor_p": {"w": 1.3, "l": 0.15, "nf": 1},
    "equalizer": {"w": 4.0, "l": 0.15, "nf": 2},
}

# cap_mim_m3_1 layout rules: capm.1 width, via3.1 size, capm.4 enclosure of the via
CAPM_WIDTH_UM = 1.0
VIA3_UM = 0.2
CAPM_VIA_ENCLOSURE_UM = 0.14


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# comparator

def _area_width(matching, kind, sigma, length, step, fingers, start):
    """Total width whose pair sigma at its own A_VT meets sigma, on whole finger steps."""
    width = start
    for _ in range(20):
        a_vt = matching.a_vt(kind, width, length)
        area = eq.area_for_sigma(a_vt, sigma)
        new = fingers * eq.round_up(area / length / fingers, step)
        if new == width:
            break
        width = new
    return width, a_vt, area


def size_comparator(spec, matching, choices=None):
    """Returns (sizes, budget): device sizes with the reason for each, and the comparator budget at tt from the EKV estimate."""
    choices = dict(CHOICES, **(choices or {}))
    temp = 27.0
    sizes = {}

    # tail current from the mirror
    ratio = int(choices["mirror_ratio"])
    tail_current = ratio * spec.ibias_ua * 1e-6
    side_current = tail_current / 2

    # input pair area from its share of the offset budget
    sigma_design = choices["offset_design_fraction"] * spec.offset_sigma_max_mv
    sigma_input_target = sigma_design * math.sqrt(choices["input_variance_share"])
    length = choices["input_length_um"]
    input_w, a_input, area = _area_width(matching, "nfet", sigma_input_target, length, choices["finger_step_um"],
                                         choices["input_fingers"], 20.0)
    finger = input_w / choices["input_fingers"]
    sizes["input"] = {"w": input_w, "l": length, "nf": choices["input_fingers"],
                      "reason": f"offset: A_VT {a_input:.2f} mV um over sigma {sigma_input_target:.3f} mV gives {area:.1f} um2"}

    # replica at the input's current density
    sizes["replica_input"] = {"w": finger, "l": length, "nf": 1,
                              "reason": "replica: one input finger"}

    # kickback dummies: drain-edge width equal to the input device's
    sizes["kickback"] = {"w": input_w / 2, "l": length, "nf": 2,
                         "reason": "kickback: four shorted edges equal the input's two drain edges"}

    # tail and its replica, as equal units
    unit = choices["tail_unit_w_um"]
    sizes["replica_tail"] = {"w": unit, "l": choices["tail_length_um"], "nf": 1, "reason": "bias: one unit at ibias"}
    sizes["tail"] = {"w": unit * ratio, "l": choices["tail_length_um"], "nf": ratio,
                     "reason": f"bias: {ratio} units give {tail_current * 1e6:.0f} uA"}

    # input transconductance
    specific_current = choices["nfet_specific_current_ua"] * 1e-6
    gm_input = eq.gm_ekv(side_current, input_w / length, specific_current, choices["slope_factor"], temp)
    inversion = eq.inversion_coefficient(side_current, input_w / length, specific_current)

    # loads: cross-coupled ratio from the gain, diode area from the load share of the offset
    g_load = 2 * side_current / choices["load_overdrive_v"]
    cross_ratio = eq.cross_ratio_for_gain(choices["gain_target"], gm_input, g_load)
    gm_diode = g_load / (1 + cross_ratio)
    load_length = choices["load_length_um"]
    sigma_load_target = sigma_design * math.sqrt(choices["load_variance_share"])
    step = choices["finger_step_um"] * choices["load_fingers"]
    cross_min_w = eq.round_up(choices["load_min_area_um2"] / load_length, step)
    diode_w = 12.0
    for _ in range(20):
        a_load = matching.a_vt("pfet", diode_w, load_length)
        diode_area = max(choices["load_min_area_um2"], eq.area_for_sigma(a_load * gm_diode / gm_input, sigma_load_target))
        new = eq.round_up(max(diode_area / load_length, cross_min_w / cross_ratio), step)
        if new == diode_w:
            break
        diode_w = new
    cross_w = max(round(cross_ratio * diode_w / step) * step, cross_min_w)
    sizes["load_diode"] = {"w": diode_w, "l": load_length, "nf": choices["load_fingers"],
                           "reason": f"offset: referred by gm_d/gm_in {gm_diode / gm_input:.2f}, "
                                     f"at least {choices['load_min_area_um2']:g} um2"}
    sizes["load_cross"] = {"w": cross_w, "l": load_length, "nf": choices["load_fingers"],
                           "reason": f"gain {choices['gain_target']:g}: width ratio {cross_ratio:.3f} to the diode"}

    for role, size in FIXED.items():
        if size is not None:
            sizes[role] = dict(size, reason="latch and logic: minimum length, even fingers in pairs")
    sizes["equalizer"]["reason"] = ("memory: fixed size, the imbalance left while xp and xn are shorted, half the tail "
                                    "current through the on-resistance, is checked against its share of the residual offset")

    # budget at tt from the estimate
    gm_diode_sized = g_load / (1 + cross_w / diode_w)
    gm_cross_sized = g_load - gm_diode_sized
    gain = eq.preamp_gain(gm_input, gm_diode_sized, gm_cross_sized)
    sigma = comparator_sigmas(matching, sizes)
    offset = eq.offset_sigma(sigma["input"], sigma["diode"], sigma["cross"], sigma["latch"],
                             gm_input, gm_diode_sized, gm_cross_sized, gain)
    preamp = eq.preamp_noise_rms(gm_input, gm_diode_sized, gm_cross_sized, choices["preamp_output_ff"] * 1e-15, temp,
                                 choices["noise_gamma"])
    latch = eq.latch_noise_rms(choices["latch_node_ff"] * 1e-15, temp)
    noise = eq.comparator_noise(preamp, latch, gain)
    budget = {
        "tail_current_ua": tail_current * 1e6,
        "gm_input_ms": gm_input * 1e3,
        "inversion_coefficient": inversion,
        "gain": gain,
        "offset_sigma_mv": offset,
        "offset_sigma_max_mv": spec.offset_sigma_max_mv,
        "noise_mv": noise * 1e3,
        "noise_max_mv": spec.noise_rms_max_mv,
        "sigma_mv": sigma,
    }
    return sizes, budget


# sizes the passes adjust

@dataclasses.dataclass(frozen=True)
class Plan:
    trim_w: float
    trim_l: float
    cu_side: float
    input_w: float
    vcm_w: float
    vrefp_w: float
    vrefn_w: float
    top_w: float
    equalizer_w: float


def start_plan(choices):
    width = choices["switch_min_w_um"]
    return Plan(choices["trim_start_w_um"], choices["trim_start_l_um"], CAPM_WIDTH_UM,
                width, width, width, width, width, FIXED["equalizer"]["w"])


def _stack(length, choices):
    """(devices in series, length of each) for a unit longer than the kit's longest bin."""
    series = math.ceil(length / choices["length_max_um"] - 1e-9)
    return series, eq.round_up(length / series, choices["trim_length_grid_um"])


def _fingers(width, finger_max, step):
    """(total width, fingers): fingers no wider than finger_max, each on the step grid."""
    count = max(1, math.ceil(width / finger_max - 1e-9))
    return round(count * eq.round_up(width / count, step), 9), count


def build_sizes(spec, matching, plan, choices, reasons=None):
    """Every size of the quantizer for this plan, with a reason for each."""
    reasons = reasons or {}
    comparator, _ = size_comparator(spec, matching, choices)
    length = choices["switch_length_um"]
    ca, dw = mim_parameters(spec, "tt")
    series, segment = _stack(plan.trim_l, choices)

    def switch(width, per, reason):
        total, count = _fingers(width, choices["switch_finger_max_um"], choices["finger_step_um"])
        return {"w": total, "l": length, "nf": count, "per": per, "reason": reason}

    # equalizer in an even number of fingers
    fingers = 2 * math.ceil(plan.equalizer_w / (2 * choices["switch_finger_max_um"]) - 1e-9)
    comparator["equalizer"] = {"w": round(fingers * eq.round_up(plan.equalizer_w / fingers, choices["finger_step_um"]), 9),
                               "l": FIXED["equalizer"]["l"], "nf": fingers,
                               "reason": reasons.get("equalizer", comparator["equalizer"]["reason"])}

    return {
        "comparator": comparator,
        "trim": {
            "unit": {"w": plan.trim_w, "l": segment, "nf": 1, "series": series, "reason": reasons.get("trim_unit", "start")},
            "steer": {"w": choices["switch_min_w_um"], "l": length, "nf": 1,
                      "reason": f"minimum size, carries at most {1 << (spec.trim_bits - 1)} units"},
            "cells": [1 << bit for bit in range(spec.trim_bits)],
            "cal_units": 1,
            "gate": "ibias",
        },
        "dac": {
            "unit": {"w": plan.cu_side, "l": plan.cu_side, "c_ff": 1e15 * eq.mim_capacitance(plan.cu_side, plan.cu_side, ca, dw),
                     "reason": reasons.get("cu", "start")},
            "units_per_side": dac_units(spec),
            "groups": [1 << bit for bit in reversed(range(spec.bits - 1))],
            "terminating_units": 1,
            "array_slots": list(eq.array_slots(dac_units(spec))),
        },
        "switches": {
            "input": switch(plan.input_w, "unit", reasons.get("input", "start")),
            "vcm_n": switch(plan.vcm_w, "unit", reasons.get("vcm", "start")),
            "vcm_p": switch(plan.vcm_w * choices["tg_p_ratio"], "unit", "transmission gate PMOS at the set ratio to its NMOS"),
            "vrefp": switch(plan.vrefp_w, "unit", reasons.get("vrefp", "start")),
            "vrefn": switch(plan.vrefn_w, "unit", reasons.get("vrefn", "start")),
            "top_n": switch(plan.top_w, "side", reasons.get("top", "start")),
            "top_p": switch(plan.top_w * choices["tg_p_ratio"], "side", "transmission gate PMOS at the set ratio to its NMOS"),
        },
    }


# choosing the sizes

def choose(spec, matching, plan, rows, choices):
    """The next plan from the budgets at every corner, with the requirement behind each size."""
    decisions = {}
    grid = choices["finger_step_um"]
    minimum = choices["switch_min_w_um"]

    # trim unit current from the window between range and residual
    low_corner, low = eq.worst({name: row["unit_low_na"] for name, row in rows.items()})
    high_corner, high = eq.worst({name: row["unit_high_na"] for name, row in rows.items()}, greatest=False)
    target = math.sqrt(low * high) if 0 < low <= high else low
    measured = rows[REFERENCE_CORNER]["unit_na"]
    trim_w, trim_l = plan.trim_w, plan.trim_l
    aspect = trim_w / trim_l
    if abs(measured / target - 1) > choices["trim_current_tolerance"]:
        aspect *= target / measured
    area_corner, area = eq.worst({name: row["cell_area_um2"] for name, row in rows.items()})
    trim_w = max(trim_w, eq.round_up(max(math.sqrt(area * aspect), minimum), grid))
    series, segment = _stack(max(0.15, trim_w / aspect), choices)
    trim_l = round(series * segment, 9)
    if abs(trim_l - plan.trim_l) <= choices["trim_length_grid_um"] / 2 and trim_w == plan.trim_w:
        trim_l = plan.trim_l
    decisions["trim_unit"] = {"corner": low_corner, "target_na": target, "low_na": low, "high_na": high,
                              "low_corner": low_corner, "high_corner": high_corner,
                              "area_um2": area, "area_corner": area_corner}

    # unit capacitor
    ca, dw = mim_parameters(spec, "tt")
    k_c = matching.k_c()
    sides = {}
    ktc_corner, ktc = eq.worst({name: row["cu_ktc_ff"] for name, row in rows.items()})
    attenuation_corner, attenuation = eq.worst({name: row["cu_attenuation_ff"] for name, row in rows.items()})
    sides["kT/C"] = (eq.mim_side(ktc * 1e-15, ca, dw), ktc_corner)
    sides["attenuation"] = (eq.mim_side(attenuation * 1e-15, ca, dw), attenuation_corner)
    sides["DNL"] = (math.sqrt(eq.unit_area_for_dnl(k_c, spec.dnl_max_lsb / choices["dnl_sigmas"], dac_units(spec) - 1,
                                                   choices["lsb_per_unit"]).value), "all")
    sides["unit sigma"] = (math.sqrt(eq.unit_area_for_sigma(k_c, spec.dac_unit_sigma_max_pct).value), "all")
    sides["minimum MiM"] = (eq.mim_min_side(CAPM_WIDTH_UM, VIA3_UM, CAPM_VIA_ENCLOSURE_UM).value, "all")
    binding = max(sides, key=lambda name: sides[name][0])
    cu_side = max(plan.cu_side, eq.round_up(sides[binding][0], choices["mim_grid_um"]))
    decisions["cu"] = {"corner": sides[binding][1], "binding": binding, "sides": sides}

    # switches
    def grow(name, width, resistance_key, limit_key):
        needed = {}
        for corner_name, row in rows.items():
            if row[limit_key] <= 0:
                needed[corner_name] = math.inf
            else:
                needed[corner_name] = eq.width_for_resistance(width, row[resistance_key], row[limit_key], grid, minimum).value
        corner_name, value = eq.worst(needed)
        if not math.isfinite(value):
            raise SizingError(f"{name} switch: no resistance settles in time at {corner_name}")
        decisions[name] = {"corner": corner_name, "width_um": value}
        return max(width, value)

    input_w = plan.input_w
    hd3_corner, hd3 = eq.worst({name: row["hd3_dbc"] for name, row in rows.items()})
    if hd3 > spec.tracking_hd3_max_dbc:
        input_w = max(input_w, eq.round_up(input_w * 10 ** ((hd3 - spec.tracking_hd3_max_dbc) / 20) * 1.05, grid))
    decisions["input"] = {"corner": hd3_corner, "hd3_dbc": hd3}
    top_w = grow("top", plan.top_w, "r_top_kohm", "r_top_need_kohm")
    vcm_w = grow("vcm", plan.vcm_w, "r_vcm_kohm", "r_dac_need_kohm")
    vrefp_w = grow("vrefp", plan.vrefp_w, "r_vrefp_kohm", "r_dac_need_kohm")
    vrefn_w = grow("vrefn", plan.vrefn_w, "r_vrefn_kohm", "r_dac_need_kohm")
    equalizer_w = grow("equalizer", plan.equalizer_w, "r_eq_ohm", "r_eq_need_ohm")

    new = Plan(trim_w, trim_l, cu_side, input_w, vcm_w, vrefp_w, vrefn_w, top_w, equalizer_w)
    return new, decisions


def reasons_from(plan, decisions, choices):
    """One line for each size: the equation that set it and the corner that binds."""
    trim = decisions["trim_unit"]
    cu = decisions["cu"]
    text = {
        "trim_unit": f"unit current {trim['target_na']:.1f} nA at {REFERENCE_CORNER}, between range ({trim['low_na']:.1f} nA at "
                     f"{trim['low_corner']}) and residual ({trim['high_na']:.1f} nA at {trim['high_corner']}); "
                     f"cell sigma needs {trim['area_um2']:.1f} um2 at {trim['area_corner']}",
        "cu": f"{cu['binding']} ({cu['corner']})",
        "input": f"bootstrapped NMOS, third harmonic {decisions['input']['hd3_dbc']:.1f} dBc at {decisions['input']['corner']}"
                 + (", minimum width" if plan.input_w <= choices["switch_min_w_um"] else ""),
        "top": f"tracking in {choices['settling_time_constants']:g} time constants at {decisions['top']['corner']}",
        "equalizer": f"memory: the imbalance left while xp and xn are shorted, half the tail current through the "
                     f"on-resistance, within {choices['imbalance_share']:g} of the residual offset at {decisions['equalizer']['corner']}",
    }
    for name in ("vcm", "vrefp", "vrefn"):
        width = getattr(plan, f"{name}_w")
        text[name] = (f"minimum width, settles in {choices['settling_time_constants']:g} time constants at every corner"
                      if width <= choices["switch_min_w_um"] else
                      f"DAC settling in {choices['settling_time_constants']:g} time constants at {decisions[name]['corner']}")
    return text


def size_quantizer(spec, matching, out_dir=OUT_DIR, jobs=1, choices=None, log=print):
    """Sizes the quantizer in passes of operating points until no size changes.

    Returns (sizes, rows, common, decisions, passes).
    """
    choices = dict(CHOICES, **(choices or {}))
    plan = start_plan(choices)
    out = Path(out_dir)
    for number in range(1, int(choices["passes_max"]) + 1):
        sizes = build_sizes(spec, matching, plan, choices)
        points = run_ops(spec, sizes, choices, out / "op" / f"pass{number}", jobs)
        rows, common = budgets.evaluate(spec, matching, sizes, points, choices, supply=False)
        new, decisions = choose(spec, matching, plan, rows, choices)
        changed = [field.name for field in dataclasses.fields(Plan) if getattr(new, field.name) != getattr(plan, field.name)]
        log(f"size: pass {number}: " + ("no size changed" if not changed else "changed " + ", ".join(changed)))
        if not changed:
            sizes = build_sizes(spec, matching, plan, choices, reasons_from(plan, decisions, choices))

            # estimate the supply once, on the settled sizes
            log(f"size: supply estimate at {len(spec.corners)} corners")
            supply = estimates.run_supply(spec, sizes, out / "supply", jobs)
            rows, common = budgets.evaluate(spec, matching, sizes, points, choices, supply)
            return sizes, rows, common, decisions, number
        plan = new
    raise SizingError(f"sizes still changing after {int(choices['passes_max'])} passes")


def write_outputs(spec, spec_path, fit_path, command, result, out_dir, choices):
    """Writes sizes.json and sizing.md into out_dir; returns the budgets."""
    sizes, rows, common, decisions, passes = result
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    found = budgets.budgets(spec, rows, common, choices)
    data = {
        "generator": command,
        "inputs": {"spec": str(spec_path), "spec_sha256": digest(spec_path),
                   "fit": str(fit_path), "fit_sha256": digest(fit_path)},
        **sizes,
        "budgets": {item["name"]: {key: item[key] for key in ("corner", "value", "limit", "unit", "met")} for item in found},
    }
    data["trim"]["unit_current_na"] = decisions["trim_unit"]["target_na"]
    (out / "sizes.json").write_text(json.dumps(data, indent=2) + "\n")
    text = report.report(spec, spec_path, fit_path, command, sizes, rows, common, decisions, passes, choices)
    (out / "sizing.md").write_text(text)
    return found


def run(spec_path, fit_path=DEFAULT_FIT, out_dir=OUT_DIR, jobs=1, command=None, log=print):
    """Sizes the quantizer and writes sizes.json and sizing.md; returns (sizes data, budgets)."""
    from sugtrim import spec as specification
    design = specification.load(spec_path)
    matching = load_matching(fit_path)
    command = command or f"sugtrim size {spec_path} --fit {fit_path}"
    log(f"size: {spec_path} with {fit_path}, {len(design.corners)} corners, {jobs} at a time")
    result = size_quantizer(design, matching, out_dir, jobs, log=log)
    found = write_outputs(design, spec_path, fit_path, command, result, out_dir, CHOICES)
    for item in found:
        log(f"size: {item['name']}: {report.number(item['value'])} {item['unit']} at {item['corner']}, "
            f"limit {report.number(item['limit'])}" + ("" if item["met"] else "  NOT MET"))
    log(f"wrote {Path(out_dir) / 'sizes.json'} and {Path(out_dir) / 'sizing.md'}")
    return json.loads((Path(out_dir) / "sizes.json").read_text()), found


def default_jobs():
    return min(4, os.cpu_count() or 1)
