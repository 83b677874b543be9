"""Budgets at every corner"""

import math

from sugtrim import equations as eq
from sugtrim.equations import SizingError
from sugtrim.kit import mim_parameters
from sugtrim.sizing_op import input_levels

REFERENCE_CORNER = "tt_27"

# Roles that the comparator netlist places twice, once a side
PAIRED_ROLES = {"input", "kickback", "load_diode", "load_cross", "latch_input", "latch_cross_p", "latch_cross_n"}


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


# equations at every corner

def evaluate(spec, matching, sizes, points, choices):
    """Every budget at every corner, from the operating points at these sizes."""
    comparator, trim, dac = sizes["comparator"], sizes["trim"], sizes["dac"]
    if REFERENCE_CORNER not in points:
        raise SizingError(f"no operating point at {REFERENCE_CORNER}")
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
        g_out = point["mip_gds"] + point["mdp_gds"] + point["mxp_gds"]
        gain = eq.preamp_gain(gm_in, gm_d, gm_x, g_out)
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

        # pre-amplifier settling
        error = choices["settle_error_lsb"] * lsb * share
        start = min(eq.linear_range(tail, gm_in), eq.equalized_imbalance(tail, point["ron_eq"], gain))
        settle = eq.preamp_settling_time(tau, start, error)
        row.update(settle_pre_ns=settle * 1e9, settle_pre_max_ns=half_cycle * 1e9, equalized_mv=start * 1e3)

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
        rate = spec.rate_msps * 1e6
        unit_gates = point["gate_input"] + point["gate_vcm"] + max(point["gate_vrefp"], point["gate_vrefn"])
        per_side = units * unit_gates + point["gate_top"]
        drivers = eq.dynamic_current(2 * per_side, corner.vdd, rate)
        bootstrap = eq.dynamic_current(2 * units * choices["boot_cap_ratio"] * point["gate_input"], corner.vdd, rate)
        latch_current = eq.dynamic_current(point["latch_c"], corner.vdd, clock)
        trim_current = sum(trim["cells"]) * unit_current
        row.update(supply_ua=(tail + spec.ibias_ua * 1e-6 + trim_current + latch_current + drivers + bootstrap) * 1e6,
                   trim_ua=trim_current * 1e6, latch_ua=latch_current * 1e6, drivers_ua=(drivers + bootstrap) * 1e6)
        rows[corner.name] = row

    # corner-free figures
    area_unit = side * side
    unit_sigma = eq.unit_sigma(k_c, area_unit)
    common = {
        "unit_sigma_pct": unit_sigma,
        "dnl_sigma_lsb": eq.dnl_sigma(unit_sigma, units - 1, choices["lsb_per_unit"]),
        "area_um2": area_estimate(sizes, choices),
        "sigma_mv": sigma,
    }
    return rows, common


def area_estimate(sizes, choices):
    """Analog area (um2): both unit arrays, and every MOSFET row grown by the routing factor."""
    units = sizes["dac"]["units_per_side"]
    cells = sizes["trim"]["cells"]

    def rows_area(size, count=1):
        return count * eq.mos_area(size["w"], size["l"], size["nf"], choices["mos_width_extra_um"],
                                   choices["mos_length_extra_um"])

    devices = sum(rows_area(size, 2 if role in PAIRED_ROLES else 1) for role, size in sizes["comparator"].items())
    trim = rows_area(sizes["trim"]["unit"], (sum(cells) + sizes["trim"]["cal_units"]) * sizes["trim"]["unit"]["series"]) \
        + rows_area(sizes["trim"]["steer"], 2 * len(cells) + 1)
    switches = sum(rows_area(size, 2 * (units if size["per"] == "unit" else 1)) for size in sizes["switches"].values())
    arrays = 2 * eq.array_area(units, sizes["dac"]["unit"]["w"], choices["mim_spacing_um"])
    return arrays + choices["routing_factor"] * (devices + trim + switches)


# budgets

def _margin(value, limit, at_most):
    if limit == 0:
        return math.inf
    return (limit - value) / abs(limit) if at_most else (value - limit) / abs(limit)


def budgets(spec, rows, common, choices):
    """Every budget at its worst corner: name, corner, value, limit, unit, at_most, met, margin."""
    found = []

    def add(name, key, limit, unit, at_most=True, scale=1.0, limit_key=None):
        values = {corner: row[key] * scale for corner, row in rows.items()}
        if limit_key:
            ratios = {corner: row[key] / row[limit_key] for corner, row in rows.items()}
            corner, _ = eq.worst(ratios, greatest=at_most)
            value, limit = values[corner], rows[corner][limit_key] * scale
        else:
            corner, value = eq.worst(values, greatest=at_most)
        met = value <= limit if at_most else value >= limit
        found.append({"name": name, "key": key, "corner": corner, "value": value, "limit": limit, "unit": unit,
                      "at_most": at_most, "met": met, "margin": _margin(value, limit, at_most)})

    add("offset sigma", "offset_mv", spec.offset_sigma_max_mv, "mV")
    add(f"trim range against {choices['range_sigmas']:g} offset sigmas", "range_mv", None, "mV", at_most=False,
        limit_key="range_need_mv")
    add("trim residual", "residual_mv", spec.residual_offset_max_mv, "mV")
    add("trim cell sigma", "cell_sigma_pct", spec.trim_cell_sigma_max_pct, "%")
    add("comparator noise", "noise_mv", spec.noise_rms_max_mv, "mV")
    add("pre-amplifier settling in half a clock cycle", "settle_pre_ns", None, "ns", limit_key="settle_pre_max_ns")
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
