"""Budgets at every corner"""

import math
import tempfile

from sugtrim import equations as eq
from sugtrim import estimates
from sugtrim.equations import SizingError
from sugtrim.kit import mim_parameters
from sugtrim.sizing_op import input_levels

REFERENCE_CORNER = "tt_27"
SUPPLY_JOBS = 2


# device sigmas and DAC units

def comparator_sigmas(matching, sizes):
    """Pair sigma (mV) of the input, both loads and the latch input, each at its own geometry."""
    return {
        "input": eq.device_sigma(matching, "nfet", sizes["input"]["w"], sizes["input"]["l"]),
        "diode": eq.device_sigma(matching, "pfet", sizes["load_diode"]["w"], sizes["load_diode"]["l"]),
        "cross": eq.device_sigma(matching, "pfet", sizes["load_cross"]["w"], sizes["load_cross"]["l"]),
        "latch": eq.device_sigma(matching, "pfet", sizes["latch_input"]["w"], sizes["latch_input"]["l"]),
    }


def dac_units(spec):
    """Units of each side: binary groups for all bits but the first decision, and one terminating unit."""
    return 2 ** (spec.bits - 1)


# pre-amplifier at one operating point

def preamp_gain(point):
    """Differential gain from the transconductances and output conductances of the operating point."""
    g_out = point["mip_gds"] + point["mdp_gds"] + point["mxp_gds"]
    return eq.preamp_gain(point["mip_gm"], point["mdp_gm"], point["mxp_gm"], g_out)


def equalizer_imbalance(point):
    """Input-referred imbalance (V) that the equalizer leaves under a saturating input, at most the linear range."""
    tail = point["mt_id"]
    return min(eq.linear_range(tail, point["mip_gm"]), eq.equalized_imbalance(tail, point["ron_eq"], preamp_gain(point)))


# equations at every corner

def evaluate(spec, matching, sizes, points, choices, supply=None):
    """Every budget at every corner, from the operating points at these sizes.

    supply is the switch cells' and logic's supply estimate of every corner
    from estimates.run_supply. None runs it in a temporary folder, and False
    leaves the supply current out of the rows.
    """
    comparator, trim, dac = sizes["comparator"], sizes["trim"], sizes["dac"]
    if REFERENCE_CORNER not in points:
        raise SizingError(f"no operating point at {REFERENCE_CORNER}")
    if supply is None:
        with tempfile.TemporaryDirectory(prefix="sugtrim_supply_") as folder:
            supply = estimates.run_supply(spec, sizes, folder, SUPPLY_JOBS)
    sigma = comparator_sigmas(matching, comparator)
    units = dac_units(spec)
    bits = spec.trim_bits
    lsb = spec.lsb_v
    clock = spec.clock_mhz * 1e6
    half_cycle = 0.5 / clock
    track_time = spec.tracking_cycles / clock - choices["nonoverlap_ns"] * 1e-9
    dac_time = half_cycle - choices["decision_ns"] * 1e-9
    n_tau = choices["settling_time_constants"]
    levels = input_levels(spec, int(choices["switch_samples"]))
    unit_w, series = trim["unit"]["w"], int(trim["unit"]["series"])
    unit_l = trim["unit"]["l"] * series
    trim_a_vt = matching.a_vt("nfet", unit_w, trim["unit"]["l"])
    side = dac["unit"]["w"]
    k_c = matching.k_c()
    reference_unit = points[REFERENCE_CORNER]["mtup0_id"]
    shift = eq.steered_threshold_shift(trim["cal_units"])
    capacitor = {}

    rows = {}
    for corner in spec.corners:
        point = points[corner.name]
        temp = corner.temp
        row = {}

        # pre-amplifier
        gm_in, tail = point["mip_gm"], point["mt_id"]
        gm_d, gm_x = point["mdp_gm"], point["mxp_gm"]
        gain = preamp_gain(point)
        tau = 1 / (2 * math.pi * point["pre_f3db"])

        # The DAC moves when the latch decides and settles while the equalizer holds the
        # outputs together, so the pre-amplifier develops each input from balance over the
        # low half cycle and reaches only part of its gain.
        developed = eq.developed_gain(gain, tau, half_cycle)
        row.update(tail_ua=tail * 1e6, gm_in_ms=gm_in * 1e3, gm_over_i=gm_in / point["mip_id"], gain=gain,
                   gain_ac=point["pre_gain"], tau_pre_ns=tau * 1e9, gain_developed=developed)

        # offset
        offset = eq.offset_sigma(sigma["input"], sigma["diode"], sigma["cross"], sigma["latch"], gm_in, gm_d, gm_x, developed)
        row["offset_mv"] = offset

        # noise
        density = eq.preamp_noise_density(gm_in, gm_d, gm_x, temp, choices["noise_gamma"])
        preamp = eq.noise_over_pole(density, tau) * eq.developed_noise_factor(tau, half_cycle)
        latch = eq.latch_noise_rms(choices["latch_node_ff"] * 1e-15, temp)
        noise = eq.comparator_noise(preamp, latch, developed)
        voted = eq.voted_noise(noise, spec.votes)
        row.update(preamp_noise_mv=preamp * 1e3, latch_noise_mv=latch / developed * 1e3, noise_mv=noise * 1e3,
                   voted_noise_mv=voted * 1e3)

        # capacitor DAC
        if corner.process not in capacitor:
            capacitor[corner.process] = mim_parameters(spec, corner.process)
        ca, dw = capacitor[corner.process]
        cu = eq.mim_capacitance(side, side, ca, dw)
        c_top = point["mip_cgg"] + point["mkp_cgg"] + point["top_c"] + choices["top_plate_wiring_ff"] * 1e-15
        share = eq.attenuation(units * cu, c_top)
        ktc = eq.ktc_noise(cu, units, temp)
        ktc_max = choices["ktc_share"] * eq.quantization_noise(lsb)
        row.update(cu_ff=cu * 1e15, c_top_ff=c_top * 1e15, attenuation=share, ktc_mv=ktc * 1e3, ktc_max_mv=ktc_max * 1e3,
                   cu_ktc_ff=eq.unit_cap_for_ktc(ktc_max, units, temp).value * 1e15,
                   cu_attenuation_ff=eq.unit_cap_for_attenuation(c_top, units, choices["attenuation_min"]).value * 1e15,
                   noise_lsb=noise / (lsb * share))

        # equalizer imbalance
        equalized_max = choices["imbalance_share"] * spec.residual_offset_max_mv * 1e-3
        row.update(equalized_mv=equalizer_imbalance(point) * 1e3, r_eq_ohm=point["ron_eq"],
                   r_eq_need_ohm=equalized_max * gain / (tail / 2), equalized_max_mv=equalized_max * 1e3)

        # trim
        unit_current = point["mtup0_id"]
        unit_gm = eq.stack_gm([(point[f"mtup{index}_gm"], point[f"mtup{index}_gmbs"], point[f"mtup{index}_gds"])
                               for index in reversed(range(series))])
        cell_sigma = eq.current_cell_sigma(unit_gm / unit_current, trim_a_vt, unit_w, unit_l)
        step = eq.trim_step(unit_current, gm_in)
        local = eq.largest_local_step(step, cell_sigma, bits, choices["cell_sigmas"])
        residual = eq.trim_residual(local, voted, choices["noise_sigmas"], shift)
        scale = unit_current / reference_unit
        low = eq.trim_unit_for_range(offset * 1e-3, gm_in, bits, choices["range_sigmas"]).value / scale
        high = eq.trim_unit_for_residual(spec.residual_offset_max_mv * 1e-3, voted, gm_in, cell_sigma, bits,
                                         choices["cell_sigmas"], choices["noise_sigmas"], shift).value / scale
        row.update(unit_na=unit_current * 1e9, unit_gm_over_i=unit_gm / unit_current, cell_sigma_pct=cell_sigma * 100,
                   step_mv=step * 1e3, range_mv=eq.trim_range(step, bits) * 1e3, range_need_mv=choices["range_sigmas"] * offset,
                   local_step_mv=local * 1e3, residual_mv=residual * 1e3, unit_low_na=low * 1e9, unit_high_na=high * 1e9,
                   cell_area_um2=eq.cell_area_for_sigma(unit_gm / unit_current, trim_a_vt,
                                                        spec.trim_cell_sigma_max_pct / 100).value)
        row["residual_shared_mv"] = row["residual_mv"] + row["equalized_max_mv"]

        # switches
        resistances = [point[f"ron_in{index}"] for index in range(len(levels))]
        r_in = max(resistances)
        track_tau = eq.tracking_tau(r_in, point["ron_top"], cu, units)
        row.update(r_in_kohm=r_in * 1e-3, r_in_least_kohm=min(resistances) * 1e-3, r_top_kohm=point["ron_top"] * 1e-3,
                   r_vcm_kohm=point["ron_vcm"] * 1e-3, r_vrefp_kohm=point["ron_vrefp"] * 1e-3,
                   r_vrefn_kohm=point["ron_vrefn"] * 1e-3,
                   settle_track_ns=eq.settling_time(track_tau, n_tau) * 1e9, settle_track_max_ns=track_time * 1e9,
                   settle_dac_max_ns=dac_time * 1e9)
        for name in ("vcm", "vrefp", "vrefn"):
            row[f"settle_{name}_ns"] = eq.settling_time(point[f"ron_{name}"] * cu, n_tau) * 1e9
        row["hd3_dbc"] = eq.tracking_hd3(levels, resistances, cu, spec.rate_msps * 1e6 / 2, spec.fs_vppd / 4, spec.vcm_v)
        row["r_top_need_kohm"] = (track_time / (n_tau * cu) - r_in) / units * 1e-3
        row["r_dac_need_kohm"] = eq.resistance_for_settling(dac_time, n_tau, cu).value * 1e-3

        # supply current
        if supply is not False:
            if corner.name not in supply:
                raise SizingError(f"no supply estimate at {corner.name}")
            parts = dict(estimates.comparator_current(spec, corner, point, trim), **supply[corner.name])
            missing = [part for part in estimates.SUPPLY_PARTS if part not in parts]
            if missing:
                raise SizingError(f"{corner.name}: the supply estimate has no {', '.join(missing)}")
            row.update({f"{part}_ua": parts[part] * 1e6 for part in estimates.SUPPLY_PARTS})
            row["supply_ua"] = sum(parts[part] for part in estimates.SUPPLY_PARTS) * 1e6
        rows[corner.name] = row

    # corner-free figures
    area_unit = side * side
    unit_sigma = eq.unit_sigma(k_c, area_unit)
    common = {
        "unit_sigma_pct": unit_sigma,
        "dnl_sigma_lsb": eq.dnl_sigma(unit_sigma, units - 1, choices["lsb_per_unit"]),
        "area_um2": area_estimate(spec, sizes, choices),
        "sigma_mv": sigma,
    }
    return rows, common


def area_estimate(spec, sizes, choices):
    """Analog area (um2) of the quantizer as its netlist is drawn up: every device at the drawn density, the bootstrap
    capacitors with their spacing, and both unit arrays with their dummy rings."""
    library = estimates.quantizer_library(spec, sizes)
    cells = [cell for name, cell in library.items() if name != estimates.GLUE]
    return estimates.cell_area(cells, estimates.TOP, choices)


# budgets

def _margin(value, limit, at_most):
    if limit == 0:
        return math.inf
    return (limit - value) / abs(limit) if at_most else (value - limit) / abs(limit)


def budgets(spec, rows, common, choices):
    """Every budget at its worst corner: name, corner, value, limit, unit, at_most, met, margin."""
    found = []

    def figures(key):
        try:
            values = {corner: float(row[key]) for corner, row in rows.items()}
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"budgets: {key} is missing or not a number at some corner") from None
        garbled = [corner for corner, value in values.items() if not math.isfinite(value)]
        if garbled:
            raise SizingError(f"budgets: {key} is {values[garbled[0]]} at {garbled[0]}")
        return values

    def add(name, key, limit, unit, at_most=True, scale=1.0, limit_key=None):
        values = {corner: value * scale for corner, value in figures(key).items()}
        if limit_key:
            limits = figures(limit_key)
            ratios = {corner: values[corner] / limits[corner] for corner in rows}
            corner, _ = eq.worst(ratios, greatest=at_most)
            value, limit = values[corner], limits[corner] * scale
        else:
            corner, value = eq.worst(values, greatest=at_most)
        met = value <= limit if at_most else value >= limit
        found.append({"name": name, "key": key, "corner": corner, "value": value, "limit": limit, "unit": unit,
                      "at_most": at_most, "met": met, "margin": _margin(value, limit, at_most)})

    add("offset sigma", "offset_mv", spec.offset_sigma_max_mv, "mV")
    add(f"trim range against {choices['range_sigmas']:g} offset sigmas", "range_mv", None, "mV", at_most=False,
        limit_key="range_need_mv")
    add("trim residual", "residual_mv", spec.residual_offset_max_mv, "mV")
    add("trim residual plus the imbalance limit", "residual_shared_mv", spec.residual_offset_max_mv, "mV")
    add("trim cell sigma", "cell_sigma_pct", spec.trim_cell_sigma_max_pct, "%")
    add("comparator noise", "noise_mv", spec.noise_rms_max_mv, "mV")
    add("equalizer imbalance under a saturating input", "equalized_mv", None, "mV", limit_key="equalized_max_mv")
    add("kT/C noise", "ktc_mv", None, "mV", limit_key="ktc_max_mv")
    add("attenuation by the top-plate parasitic", "attenuation", choices["attenuation_min"], "", at_most=False)
    add(f"tracking, {choices['settling_time_constants']:g} time constants", "settle_track_ns", None, "ns",
        limit_key="settle_track_max_ns")
    for name in ("vcm", "vrefp", "vrefn"):
        add(f"DAC settling through the {name} switch", f"settle_{name}_ns", None, "ns", limit_key="settle_dac_max_ns")
    add("tracking third harmonic", "hd3_dbc", spec.tracking_hd3_max_dbc, "dBc")
    add("supply current", "supply_ua", spec.supply_current_max_ua, "uA")

    # corner-free
    dnl = choices["dnl_sigmas"] * common["dnl_sigma_lsb"]
    found.append({"name": f"DNL at the major carry, {choices['dnl_sigmas']:g} sigma", "corner": "all", "value": dnl,
                  "limit": spec.dnl_max_lsb, "unit": "LSB", "at_most": True, "met": dnl <= spec.dnl_max_lsb,
                  "margin": _margin(dnl, spec.dnl_max_lsb, True)})
    found.append({"name": "DAC unit sigma", "corner": "all", "value": common["unit_sigma_pct"],
                  "limit": spec.dac_unit_sigma_max_pct, "unit": "%", "at_most": True,
                  "met": common["unit_sigma_pct"] <= spec.dac_unit_sigma_max_pct,
                  "margin": _margin(common["unit_sigma_pct"], spec.dac_unit_sigma_max_pct, True)})
    found.append({"name": "area estimate", "corner": "all", "value": common["area_um2"], "limit": spec.area_max_um2,
                  "unit": "um2", "at_most": True, "met": common["area_um2"] <= spec.area_max_um2,
                  "margin": _margin(common["area_um2"], spec.area_max_um2, True)})
    return found
