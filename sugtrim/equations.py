"""Quantizer sizing equations"""

import math
from typing import NamedTuple

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class SizingError(ValueError):
    """An equation that was given an input it cannot use."""


class Bound(NamedTuple):
    """A size or a limit that one equation sets, with the reason."""

    value: float
    reason: str


def _require(condition, message):
    if not condition:
        raise SizingError(message)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def pelgrom_sigma(a_vt, w, l):
    """Sigma of the threshold difference of a pair, in the unit of a_vt / um."""
    _require(a_vt > 0 and w > 0 and l > 0, f"pelgrom_sigma: a_vt, w and l must be positive (got {a_vt}, {w}, {l})")
    return a_vt / math.sqrt(w * l)


def area_for_sigma(a_vt, sigma):
    """Gate area (um2) of each device of a pair whose threshold difference has this sigma."""
    _require(a_vt > 0 and sigma > 0, f"area_for_sigma: a_vt and sigma must be positive (got {a_vt}, {sigma})")
    return (a_vt / sigma) ** 2


def gm_ekv(current, ratio, specific_current, slope, temp_c):
    """Transconductance from the EKV interpolation; ratio is W/L, specific_current per square."""
    _require(current > 0 and ratio > 0 and specific_current > 0 and slope >= 1,
             "gm_ekv: current, ratio and specific current must be positive, slope at least 1")
    inversion = current / (specific_current * ratio)
    return current / (slope * thermal_voltage(temp_c)) * 2.0 / (1.0 + math.sqrt(1.0 + 4.0 * inversion))


def inversion_coefficient(current, ratio, specific_current):
    _require(current > 0 and ratio > 0 and specific_current > 0, "inversion_coefficient: inputs must be positive")
    return current / (specific_current * ratio)


def preamp_gain(gm_input, gm_diode, gm_cross, g_out=0.0):
    """Differential gain of the pre-amplifier with diode and cross-coupled loads."""
    net = gm_diode - gm_cross + g_out
    _require(gm_input > 0 and gm_diode > 0 and gm_cross >= 0, "preamp_gain: transconductances must be positive")
    _require(net > 0, f"preamp_gain: the cross-coupled pair ({gm_cross}) must be weaker than the diodes plus output conductance ({gm_diode + g_out}), or the stage latches")
    return gm_input / net


def cross_ratio_for_gain(gain, gm_input, g_load):
    """Width ratio cross/diode that gives this gain when the loads share g_load in proportion to width."""
    _require(gain > 0 and gm_input > 0 and g_load > 0, "cross_ratio_for_gain: inputs must be positive")
    ratio = (gain * g_load - gm_input) / (gain * g_load + gm_input)
    _require(0 <= ratio < 1, f"cross_ratio_for_gain: no cross-coupled ratio in [0, 1) gives gain {gain} (got {ratio:.3f})")
    return ratio


def offset_sigma(sigma_input, sigma_diode, sigma_cross, sigma_latch, gm_input, gm_diode, gm_cross, gain):
    """Input-referred offset sigma: input pair, both loads referred by gm, latch divided by the gain."""
    _require(gm_input > 0 and gain > 0, "offset_sigma: gm_input and gain must be positive")
    terms = (sigma_input, (gm_diode / gm_input) * sigma_diode, (gm_cross / gm_input) * sigma_cross, sigma_latch / gain)
    _require(all(term >= 0 for term in terms), "offset_sigma: sigmas must not be negative")
    return math.sqrt(sum(term * term for term in terms))


def preamp_noise_density(gm_input, gm_diode, gm_cross, temp_c, gamma):
    """Input-referred thermal noise density (V2/Hz) of the differential pre-amplifier."""
    _require(gm_input > 0 and gamma > 0, "preamp_noise_density: gm_input and gamma must be positive")
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    return 2 * four_kt * gamma / gm_input * (1 + (gm_diode + gm_cross) / gm_input)


def preamp_noise_rms(gm_input, gm_diode, gm_cross, c_out, temp_c, gamma):
    """Input-referred rms noise (V) over the noise bandwidth of the output pole, (gm_d - gm_x)/(4 C)."""
    _require(c_out > 0, "preamp_noise_rms: c_out must be positive")
    bandwidth = (gm_diode - gm_cross) / (4 * c_out)
    _require(bandwidth > 0, "preamp_noise_rms: the output pole must be in the left half plane")
    return math.sqrt(preamp_noise_density(gm_input, gm_diode, gm_cross, temp_c, gamma) * bandwidth)


def comparator_noise(preamp_rms, latch_rms, gain):
    """Input-referred comparator noise: pre-amplifier plus latch divided by the gain."""
    _require(preamp_rms >= 0 and latch_rms >= 0 and gain > 0, "comparator_noise: bad input")
    return math.hypot(preamp_rms, latch_rms / gain)


def latch_noise_rms(c_node, temp_c, gamma=1.0):
    """Latch input noise (V), approximated as sqrt(2 gamma kT / C) on the regeneration nodes."""
    _require(c_node > 0, "latch_noise_rms: c_node must be positive")
    return math.sqrt(2 * gamma * BOLTZMANN * (temp_c + 273.15) / c_node)


def round_up(value, step):
    _require(value > 0 and step > 0, "round_up: inputs must be positive")
    return round(math.ceil(value / step - 1e-9) * step, 9)


def steered_threshold_shift(units, step_units=2.0):
    """Threshold shift, in trim steps, of a cell of this many units.

    A steered cell moves the current difference by twice its size, so one code
    step is two units. A cell that is only switched on moves it by its size.
    """
    _require(units >= 0 and step_units > 0, "steered_threshold_shift: bad input")
    return units / step_units


# capacitor DAC

def quantization_noise(lsb):
    """Rms quantization noise of a uniform quantizer."""
    _require(lsb > 0, "quantization_noise: lsb must be positive")
    return lsb / math.sqrt(12)


def ktc_noise(c_unit, units, temp_c):
    """Differential rms kT/C noise (V) of two sides of `units` unit capacitors each."""
    _require(c_unit > 0 and units > 0, "ktc_noise: c_unit and units must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / (units * c_unit))


def unit_cap_for_ktc(noise_max, units, temp_c):
    """Least unit capacitor (F) whose differential kT/C noise stays at noise_max (V rms)."""
    _require(noise_max > 0 and units > 0, "unit_cap_for_ktc: noise_max and units must be positive")
    c_unit = 2 * BOLTZMANN * (temp_c + 273.15) / (units * noise_max ** 2)
    return Bound(c_unit, f"kT/C: 2kT/({units} Cu) at most {noise_max * 1e3:.3g} mV rms at {temp_c:g} C")


def mim_capacitance(w, l, area_cap, width_offset):
    """Capacitance (F) of a MiM plate w x l (um): the kit's area capacitance (F/um2) on the plate grown by its width offset (um)."""
    _require(w > 0 and l > 0 and area_cap > 0, "mim_capacitance: w, l and area_cap must be positive")
    return area_cap * (w + width_offset) * (l + width_offset)


def mim_side(c_unit, area_cap, width_offset):
    """Side (um) of the square MiM plate that gives c_unit."""
    _require(c_unit > 0 and area_cap > 0, "mim_side: c_unit and area_cap must be positive")
    side = math.sqrt(c_unit / area_cap) - width_offset
    _require(side > 0, f"mim_side: {c_unit:g} F is below the width offset of the plate")
    return side


def mim_min_side(width_rule, via, enclosure):
    """Smallest MiM side (um) that meets the width rule and holds one via with its enclosure."""
    _require(width_rule > 0 and via > 0 and enclosure >= 0, "mim_min_side: rules must be positive")
    one_via = via + 2 * enclosure
    if one_via > width_rule:
        return Bound(one_via, f"one {via:g} um via with {enclosure:g} um enclosure")
    return Bound(width_rule, f"capm width rule {width_rule:g} um (one via needs {one_via:g} um)")


def unit_sigma(k_c, area):
    """Sigma (%) of one MiM unit, K_C / sqrt(A), K_C in % um and A in um2."""
    _require(k_c > 0 and area > 0, "unit_sigma: k_c and area must be positive")
    return k_c / math.sqrt(area)


def dnl_sigma(unit_sigma_pct, carry_units=31, lsb_per_unit=0.5, sides=2):
    """DNL sigma (LSB) at the major carry, where the largest group takes over from the units below it.

    Every unit of both groups on each side enters once, and one unit on one side
    moves the threshold by lsb_per_unit.
    """
    _require(unit_sigma_pct >= 0 and carry_units > 0 and lsb_per_unit > 0 and sides > 0, "dnl_sigma: bad input")
    return math.sqrt(sides * carry_units) * lsb_per_unit * unit_sigma_pct / 100


def unit_area_for_dnl(k_c, dnl_sigma_max, carry_units=31, lsb_per_unit=0.5, sides=2):
    """Least MiM unit area (um2) whose major-carry DNL sigma stays at dnl_sigma_max (LSB)."""
    _require(k_c > 0 and dnl_sigma_max > 0, "unit_area_for_dnl: k_c and dnl_sigma_max must be positive")
    sigma_max = 100 * dnl_sigma_max / (math.sqrt(sides * carry_units) * lsb_per_unit)
    return Bound((k_c / sigma_max) ** 2, f"DNL: carry sigma at most {dnl_sigma_max:.3g} LSB needs unit sigma {sigma_max:.3g} %")


def unit_area_for_sigma(k_c, sigma_max_pct):
    """Least MiM unit area (um2) whose own sigma stays at sigma_max_pct."""
    _require(k_c > 0 and sigma_max_pct > 0, "unit_area_for_sigma: k_c and sigma_max_pct must be positive")
    return Bound((k_c / sigma_max_pct) ** 2, f"unit sigma at most {sigma_max_pct:g} %")


def attenuation(c_array, c_parasitic):
    """Share of a bottom-plate step that reaches the top plate."""
    _require(c_array > 0 and c_parasitic >= 0, "attenuation: c_array must be positive, c_parasitic not negative")
    return c_array / (c_array + c_parasitic)


def unit_cap_for_attenuation(c_parasitic, units, minimum):
    """Least unit capacitor (F) that keeps the attenuation by the top-plate parasitic at minimum or above."""
    _require(c_parasitic >= 0 and units > 0 and 0 < minimum < 1, "unit_cap_for_attenuation: bad input")
    c_unit = c_parasitic * minimum / (units * (1 - minimum))
    return Bound(c_unit, f"attenuation at least {minimum:g} against {c_parasitic * 1e15:.1f} fF on the top plate")


# offset

def device_sigma(matching, kind, w, l):
    """Sigma (mV) of the threshold difference of a pair, each device w x l (total width, um) at its own A_VT."""
    return pelgrom_sigma(matching.a_vt(kind, w, l), w, l)


# trim

def trim_step(unit_current, gm_input):
    """Threshold step (V) of one code: a steered cell moves the output current difference by two units."""
    _require(unit_current > 0 and gm_input > 0, "trim_step: unit_current and gm_input must be positive")
    return 2 * unit_current / gm_input


def trim_range(step, bits):
    """Reach (V) of the trim on each side of mid-scale, (2**bits - 1) / 2 steps."""
    _require(step > 0 and bits > 0, "trim_range: step and bits must be positive")
    return (2 ** bits - 1) / 2 * step


def trim_unit_for_range(offset_sigma_v, gm_input, bits, sigmas):
    """Least unit current (A) whose trim range covers `sigmas` offset sigmas."""
    _require(offset_sigma_v > 0 and gm_input > 0 and bits > 0 and sigmas > 0, "trim_unit_for_range: bad input")
    current = sigmas * offset_sigma_v * gm_input / (2 ** bits - 1)
    return Bound(current, f"range: {(2 ** bits - 1) / 2:g} steps cover {sigmas:g} x {offset_sigma_v * 1e3:.3f} mV")


def carry_step_spread(cell_sigma, bits):
    """Relative sigma of the step at the mid code, where every cell changes side."""
    _require(cell_sigma >= 0 and bits > 0, "carry_step_spread: bad input")
    return math.sqrt(2 ** bits - 1) * cell_sigma


def largest_local_step(step, cell_sigma, bits, sigmas):
    """Step (V) at the mid code grown by `sigmas` of its current-cell spread."""
    _require(step > 0 and sigmas >= 0, "largest_local_step: step must be positive")
    return step * (1 + sigmas * carry_step_spread(cell_sigma, bits))


def majority_slope(votes):
    """Slope at balance of a majority of `votes` decisions against one decision's probability."""
    _require(votes > 0 and votes % 2 == 1, f"majority_slope: votes must be a positive odd count (got {votes})")
    half = (votes - 1) // 2
    return votes * math.comb(votes - 1, half) / 2 ** (votes - 1)


def voted_noise(noise, votes):
    """Noise (same unit) of the majority decision, from its slope at balance."""
    _require(noise >= 0, "voted_noise: noise must not be negative")
    return noise / majority_slope(votes)


def trim_residual(local_step, voted, noise_sigmas, shift=0.5):
    """Offset (V) left after the trim search: the share of the local step that the rounding shift leaves, plus the voted noise.

    A calibration cell that shifts the threshold by half a step leaves half the
    step, the least any shift can leave.
    """
    _require(local_step > 0 and voted >= 0 and noise_sigmas >= 0 and 0 <= shift <= 1, "trim_residual: bad input")
    return local_step * max(shift, 1 - shift) + noise_sigmas * voted


def trim_unit_for_residual(residual_max, voted, gm_input, cell_sigma, bits, sigmas, noise_sigmas, shift=0.5):
    """Greatest unit current (A) whose residual stays at residual_max (V); not positive when the noise alone is too large."""
    _require(residual_max > 0 and gm_input > 0 and 0 <= shift <= 1, "trim_unit_for_residual: bad input")
    spread = 1 + sigmas * carry_step_spread(cell_sigma, bits)
    current = (residual_max - noise_sigmas * voted) * gm_input / (2 * max(shift, 1 - shift) * spread)
    return Bound(current, f"residual: {max(shift, 1 - shift):g} of the local step plus {noise_sigmas:g} x {voted * 1e3:.3f} mV "
                          f"at most {residual_max * 1e3:g} mV")


def current_cell_sigma(gm_over_current, a_vt, w, l):
    """Relative current sigma of one mirror device w x l (um), A_VT (mV um) of a pair."""
    _require(gm_over_current > 0, "current_cell_sigma: gm_over_current must be positive")
    return gm_over_current * pelgrom_sigma(a_vt, w, l) * 1e-3 / math.sqrt(2)


def stack_gm(segments):
    """Transconductance (S) of MOSFETs in series with their gates tied, from the (gm, gmbs, gds) of each, source end first."""
    _require(len(segments) > 0, "stack_gm: no segments")
    _require(all(gm > 0 and gmbs >= 0 and gds > 0 for gm, gmbs, gds in segments), "stack_gm: gm and gds must be positive")
    count = len(segments)

    # unknowns: the current, then the inner node voltages from the source end
    matrix = numpy.zeros((count, count))
    right = numpy.zeros(count)
    for index, (gm, gmbs, gds) in enumerate(segments):
        matrix[index, 0] = 1.0
        if index > 0:
            matrix[index, index] = gm + gmbs + gds
        if index < count - 1:
            matrix[index, index + 1] = -gds
        right[index] = gm
    return float(numpy.linalg.solve(matrix, right)[0])


def cell_area_for_sigma(gm_over_current, a_vt, sigma_max):
    """Least gate area (um2) of a mirror device whose relative current sigma stays at sigma_max."""
    _require(gm_over_current > 0 and a_vt > 0 and sigma_max > 0, "cell_area_for_sigma: bad input")
    area = (gm_over_current * a_vt * 1e-3 / (math.sqrt(2) * sigma_max)) ** 2
    return Bound(area, f"cell sigma at most {sigma_max * 100:g} % at gm/I {gm_over_current:.2f} /V, A_VT {a_vt:.2f} mV um")


# noise

def noise_over_pole(density, tau):
    """Rms noise (V) of a white density (V2/Hz) over one pole of time constant tau (s)."""
    _require(density >= 0 and tau > 0, "noise_over_pole: density must not be negative, tau positive")
    return math.sqrt(density / (4 * tau))


# settling

def settling_time(tau, time_constants):
    _require(tau > 0 and time_constants > 0, "settling_time: inputs must be positive")
    return tau * time_constants


def tracking_tau(r_input, r_top, c_unit, units):
    """Time constant (s) of tracking: each unit's input switch in series with the top-plate switch that all units share."""
    _require(r_input > 0 and r_top > 0 and c_unit > 0 and units > 0, "tracking_tau: inputs must be positive")
    return c_unit * (r_input + units * r_top)


def resistance_for_settling(time, time_constants, c_load):
    """Greatest switch resistance (ohm) that settles c_load in `time_constants` within time."""
    _require(time > 0 and time_constants > 0 and c_load > 0, "resistance_for_settling: inputs must be positive")
    return Bound(time / (time_constants * c_load), f"settling: {time_constants:g} time constants in {time * 1e9:.3g} ns")


def width_for_resistance(width, resistance, resistance_max, grid, minimum):
    """Width (um) that brings a switch of this width and resistance down to resistance_max, on the grid, at least minimum."""
    _require(width > 0 and resistance > 0 and resistance_max > 0 and grid > 0 and minimum > 0, "width_for_resistance: bad input")
    needed = width * resistance / resistance_max
    return Bound(max(round_up(needed, grid), round_up(minimum, grid)),
                 f"{needed:.2f} um for {resistance_max / 1e3:.3g} kohm" if needed > minimum else f"minimum width {minimum:g} um")


def linear_range(tail_current, gm_input):
    """Differential input (V) that steers the tail almost whole, sqrt(2) I_tail / gm."""
    _require(tail_current > 0 and gm_input > 0, "linear_range: inputs must be positive")
    return math.sqrt(2) * tail_current / gm_input


def equalized_imbalance(tail_current, r_equalizer, gain):
    """Input-referred imbalance (V) left while the equalizer shorts the outputs under a saturating input.

    The whole tail current flows in one side, so half of it crosses the
    equalizer, and the output difference is that current times its resistance.
    """
    _require(tail_current > 0 and r_equalizer > 0 and gain > 0, "equalized_imbalance: inputs must be positive")
    return tail_current / 2 * r_equalizer / gain


def developed_gain(gain, tau, time):
    """Gain reached at the decision when the pre-amplifier starts from balance, gain (1 - exp(-time / tau))."""
    _require(gain > 0 and tau > 0 and time > 0, "developed_gain: inputs must be positive")
    return gain * (1 - math.exp(-time / tau))


def developed_noise_factor(tau, time):
    """Growth of the pre-amplifier's input-referred noise when it starts from balance.

    The output noise variance builds as 1 - exp(-2 x) of its steady value while
    the signal builds as 1 - exp(-x), with x = time / tau.
    """
    _require(tau > 0 and time > 0, "developed_noise_factor: inputs must be positive")
    x = time / tau
    return math.sqrt(1 - math.exp(-2 * x)) / (1 - math.exp(-x))


# tracking linearity

def tracking_hd3(voltages, resistances, c_unit, frequency, amplitude, vcm, points=64, degree=4):
    """Third harmonic (dBc) of the differential tracking error of a switch whose resistance follows the input.

    Each side tracks vcm +/- amplitude sin(wt) through R(v) into c_unit, with the
    first-order error R(v) C dv/dt. R(v) is a polynomial fitted to the samples.
    """
    _require(len(voltages) == len(resistances) and len(voltages) >= 3, "tracking_hd3: need at least 3 (v, R) samples")
    _require(all(r > 0 for r in resistances), "tracking_hd3: resistances must be positive")
    _require(c_unit > 0 and frequency > 0 and amplitude > 0 and points >= 8, "tracking_hd3: bad input")
    _require(min(voltages) <= vcm - amplitude + 1e-9 and max(voltages) >= vcm + amplitude - 1e-9,
             f"tracking_hd3: samples from {min(voltages):g} V to {max(voltages):g} V do not cover {vcm - amplitude:g} V to {vcm + amplitude:g} V")
    fit = numpy.polyfit(numpy.array(voltages, float), numpy.array(resistances, float), min(degree, len(voltages) - 1))
    theta = 2 * math.pi * numpy.arange(points) / points
    omega = 2 * math.pi * frequency
    slope = amplitude * omega * numpy.cos(theta)
    positive = numpy.polyval(fit, vcm + amplitude * numpy.sin(theta)) * c_unit * slope
    negative = -numpy.polyval(fit, vcm - amplitude * numpy.sin(theta)) * c_unit * slope
    output = 2 * amplitude * numpy.sin(theta) - (positive - negative)
    spectrum = numpy.abs(numpy.fft.rfft(output))
    return 20 * math.log10(max(spectrum[3], 1e-300) / spectrum[1])


# supply current and area

def dynamic_current(c_switched, voltage, rate):
    """Average supply current (A) of charging c_switched to voltage `rate` times a second."""
    _require(c_switched >= 0 and voltage > 0 and rate > 0, "dynamic_current: bad input")
    return c_switched * voltage * rate


def array_slots(units):
    """(rows, columns) of the odd-sized unit array with its dummy ring, two columns wider than tall."""
    _require(units > 0, "array_slots: units must be positive")
    rows = 1
    while rows * (rows + 2) < units:
        rows += 2
    return rows + 2, rows + 4


def array_area(units, side, spacing):
    """Area (um2) of one unit array with its dummy ring, at a pitch of side plus spacing."""
    _require(side > 0 and spacing >= 0, "array_area: side must be positive")
    rows, columns = array_slots(units)
    return rows * columns * (side + spacing) ** 2


def mos_area(w, l, nf, width_extra, length_extra):
    """Footprint (um2) of a MOSFET row: each finger grown by its gate pad and contact strip."""
    _require(w > 0 and l > 0 and nf > 0, "mos_area: w, l and nf must be positive")
    return nf * (w / nf + width_extra) * (l + length_extra)


def worst(values, greatest=True):
    """(key, value) of the greatest value, or the least; the first in order wins a tie."""
    _require(len(values) > 0, "worst: no values")
    pick = max if greatest else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def state_charge(current, time):
    """Charge (C) that a static current (A) draws over the time (s) a state lasts."""
    _require(math.isfinite(current) and current >= 0 and time >= 0,
             f"state_charge: current must be a positive number and time not negative (got {current}, {time})")
    return current * time


def switched_charge(before, after):
    """Supply charge (C) of going from one state to the next: every net whose stored charge grows draws it from the supply.

    before and after map the same nets to the charge (C) they hold in each state.
    """
    _require(set(before) == set(after),
             f"switched_charge: the states hold different nets ({', '.join(sorted(set(before) ^ set(after)))})")
    _require(all(math.isfinite(value) for value in list(before.values()) + list(after.values())),
             "switched_charge: charges must be numbers")
    return sum(max(0.0, after[net] - before[net]) for net in before)


def group_state_times(decision, tracking_cycles, comparing_cycles, period):
    """(tracking, at vcm, at a reference) in s of a group that moves on `decision`.

    Decision k is taken half a cycle into the k-th comparing cycle, and the
    group then holds its reference until tracking starts again.
    """
    _require(tracking_cycles > 0 and period > 0, "group_state_times: tracking cycles and period must be positive")
    _require(1 <= decision <= comparing_cycles,
             f"group_state_times: decision {decision} is not among {comparing_cycles} comparing cycles")
    at_vcm = (decision - 0.5) * period
    return tracking_cycles * period, at_vcm, comparing_cycles * period - at_vcm


def reference_charge(c_plate, vrefp, vcm, share=0.5):
    """Charge (C) a conversion draws from vrefp for a bottom plate that moves from vcm to vrefp `share` of the time."""
    _require(c_plate >= 0 and vrefp > vcm and 0 <= share <= 1, "reference_charge: bad input")
    return share * c_plate * (vrefp - vcm)


def mim_area(w, l, spacing):
    """Area (um2) of one MiM capacitor w x l (um) with its share of the spacing to its neighbours."""
    _require(w > 0 and l > 0 and spacing >= 0, "mim_area: w and l must be positive, spacing not negative")
    return (w + spacing) * (l + spacing)


def drawn_density(drawn, footprints):
    """Drawn area over summed device footprints, the geometric mean over cells; both map cell -> um2."""
    _require(len(drawn) > 0 and set(drawn) == set(footprints), "drawn_density: need the same cells in both")
    _require(all(drawn[name] > 0 and footprints[name] > 0 for name in drawn), "drawn_density: areas must be positive")
    return math.exp(sum(math.log(drawn[name] / footprints[name]) for name in drawn) / len(drawn))
