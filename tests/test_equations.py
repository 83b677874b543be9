"""Sizing equations against hand calculations"""

import math

import pytest

from sugtrim import equations as eq


def test_pelgrom_hand():
    # 4.68 / sqrt(19 x 1)
    assert eq.pelgrom_sigma(4.68, 19.0, 1.0) == pytest.approx(1.0737, rel=1e-3)


def test_area_for_sigma_inverts_pelgrom():
    area = eq.area_for_sigma(4.68, 1.0737)
    assert area == pytest.approx(19.0, rel=1e-3)


def test_gm_ekv_hand():
    # UT 25.852 mV, IC = 20 / (0.45 x 19) = 2.339, 2 / (1 + sqrt(1 + 4 IC)) = 0.4741
    gm = eq.gm_ekv(20e-6, 19.0, 0.45e-6, 1.35, 27.0)
    assert gm == pytest.approx(2.717e-4, rel=2e-3)


def test_gm_ekv_weak_inversion_limit():
    gm = eq.gm_ekv(1e-9, 100.0, 0.45e-6, 1.35, 27.0)
    assert gm == pytest.approx(1e-9 / (1.35 * eq.thermal_voltage(27.0)), rel=1e-3)


def test_preamp_gain_hand():
    assert eq.preamp_gain(0.36e-3, 0.081e-3, 0.052e-3) == pytest.approx(12.41, rel=1e-3)


def test_preamp_gain_latches_when_cross_wins():
    with pytest.raises(eq.SizingError):
        eq.preamp_gain(0.36e-3, 0.050e-3, 0.0501e-3)
    assert eq.preamp_gain(0.36e-3, 0.0501e-3, 0.050e-3) > 1000


def test_cross_ratio_hand():
    assert eq.cross_ratio_for_gain(10, 0.272e-3, 0.1333e-3) == pytest.approx(0.661, abs=1e-3)


def test_cross_ratio_out_of_range():
    # gain below gm_in / g_load needs a negative ratio
    with pytest.raises(eq.SizingError):
        eq.cross_ratio_for_gain(1.9, 0.272e-3, 0.1333e-3)
    assert eq.cross_ratio_for_gain(2.1, 0.272e-3, 0.1333e-3) >= 0


def test_offset_sigma_hand():
    # terms 1, 0.06/0.3 x 2, 0.03/0.3 x 2, 6/10
    value = eq.offset_sigma(1.0, 2.0, 2.0, 6.0, 0.3, 0.06, 0.03, 10.0)
    assert value == pytest.approx(math.sqrt(1 + 0.16 + 0.04 + 0.36), rel=1e-9)


def test_offset_sigma_each_term_counts():
    base = eq.offset_sigma(1.0, 2.0, 2.0, 6.0, 0.3, 0.06, 0.03, 10.0)
    assert eq.offset_sigma(1.0, 2.0, 2.0, 6.0, 0.3, 0.06, 0.03, 5.0) > base
    assert eq.offset_sigma(1.0, 2.0, 4.0, 6.0, 0.3, 0.06, 0.03, 10.0) > base


def test_noise_hand():
    # 2 x 4kT x 0.7 / 0.3 mS x 1.5 = 1.160e-16 V2/Hz over (0.05 mS / 160 fF) = 3.125e8 Hz
    density = eq.preamp_noise_density(0.3e-3, 0.1e-3, 0.05e-3, 27.0, 0.7)
    assert density == pytest.approx(1.1603e-16, rel=2e-3)
    rms = eq.preamp_noise_rms(0.3e-3, 0.1e-3, 0.05e-3, 40e-15, 27.0, 0.7)
    assert rms == pytest.approx(1.904e-4, rel=2e-3)


def test_comparator_noise_hand():
    assert eq.comparator_noise(0.2, 3.0, 10.0) == pytest.approx(math.sqrt(0.13), rel=1e-9)


def test_latch_noise_hand():
    assert eq.latch_noise_rms(15e-15, 27.0) == pytest.approx(7.433e-4, rel=2e-3)


@pytest.mark.parametrize("call", [
    lambda: eq.pelgrom_sigma(0, 1, 1),
    lambda: eq.pelgrom_sigma(4.0, -1, 1),
    lambda: eq.area_for_sigma(4.0, 0),
    lambda: eq.gm_ekv(-1e-6, 10, 0.45e-6, 1.35, 27),
    lambda: eq.gm_ekv(1e-6, 10, 0.45e-6, 0.9, 27),
    lambda: eq.preamp_noise_rms(0.3e-3, 0.05e-3, 0.06e-3, 40e-15, 27, 0.7),
    lambda: eq.latch_noise_rms(0, 27),
    lambda: eq.comparator_noise(-0.1, 1, 10),
    lambda: eq.round_up(1.0, 0),
])
def test_bad_inputs_fail(call):
    with pytest.raises(eq.SizingError):
        call()


# reference model: offset left by a sign-only trim search, a cell of shift steps on while it runs
def trim_search_residual(offset, step, shift, bits=5):
    code = 0
    middle = (2 ** bits - 1) / 2
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset + (trial - middle) * step - shift * step < 0:
            code = trial
    return offset + (code - middle) * step


def worst_residual(shift):
    offsets = [-14.9 + 29.8 * index / 4000 for index in range(4001)]
    return max(abs(trim_search_residual(offset, 1.0, shift)) for offset in offsets)


def test_trim_search_truncates_without_rounding_cell():
    assert worst_residual(0.0) == pytest.approx(1.0, abs=0.01)


def test_half_unit_cell_leaves_three_quarters_step():
    # a half-unit cell switched on moves the threshold by a quarter step (second review, R2-2)
    assert eq.steered_threshold_shift(0.5) == 0.25
    assert worst_residual(eq.steered_threshold_shift(0.5)) == pytest.approx(0.75, abs=0.01)


def test_one_unit_cell_rounds_to_half_step():
    assert worst_residual(eq.steered_threshold_shift(1.0)) == pytest.approx(0.5, abs=0.01)


def test_trim_search_sense():
    # a positive offset needs codes below mid-scale
    assert trim_search_residual(5.2, 1.0, 0.5) == pytest.approx(5.2 + (10 - 15.5), abs=1e-9)
    assert trim_search_residual(-5.2, 1.0, 0.5) == pytest.approx(-5.2 + (21 - 15.5), abs=1e-9)


# capacitor DAC

def test_quantization_noise_hand():
    assert eq.quantization_noise(37.5e-3) == pytest.approx(10.825e-3, rel=1e-3)


def test_ktc_hand():
    # 2 x 1.380649e-23 x 300.15 / (32 x 18 fF) = 1.4389e-8 V2
    assert eq.ktc_noise(18e-15, 32, 27.0) == pytest.approx(1.1995e-4, rel=1e-3)
    bound = eq.unit_cap_for_ktc(1e-3, 32, 27.0)
    assert bound.value == pytest.approx(2.590e-16, rel=1e-3)
    assert "kT/C" in bound.reason


def test_ktc_just_past():
    c_unit = eq.unit_cap_for_ktc(1e-3, 32, 85.0).value
    assert eq.ktc_noise(c_unit * 1.01, 32, 85.0) < 1e-3 < eq.ktc_noise(c_unit * 0.99, 32, 85.0)


def test_mim_hand():
    # 2 fF/um2 on (3 + 0.15) um squared
    assert eq.mim_capacitance(3.0, 3.0, 2e-15, 0.15) == pytest.approx(19.845e-15, rel=1e-9)
    assert eq.mim_side(19.845e-15, 2e-15, 0.15) == pytest.approx(3.0, rel=1e-9)


def test_mim_min_side():
    assert eq.mim_min_side(1.0, 0.2, 0.14).value == 1.0
    via = eq.mim_min_side(0.4, 0.2, 0.14)
    assert via.value == pytest.approx(0.48)
    assert "via" in via.reason


def test_dnl_hand():
    # 0.47 / 3 = 0.1567 %, sqrt(2 x 31) x 0.5 LSB x 0.001567 = 0.00617 LSB
    sigma = eq.unit_sigma(0.47, 9.0)
    assert sigma == pytest.approx(0.15667, rel=1e-3)
    assert eq.dnl_sigma(sigma, 31, 0.5, 2) == pytest.approx(0.006168, rel=1e-3)
    # unit sigma 100 x 0.0625 / (sqrt(62) x 0.5) = 1.5875 %, area (0.47 / 1.5875)^2
    assert eq.unit_area_for_dnl(0.47, 0.0625, 31, 0.5, 2).value == pytest.approx(0.08765, rel=1e-3)
    assert eq.unit_area_for_sigma(0.47, 1.0).value == pytest.approx(0.2209, rel=1e-9)


def test_dnl_just_past():
    area = eq.unit_area_for_dnl(0.47, 0.0625).value
    assert eq.dnl_sigma(eq.unit_sigma(0.47, area * 1.01)) < 0.0625 < eq.dnl_sigma(eq.unit_sigma(0.47, area * 0.99))


def test_attenuation_hand():
    assert eq.attenuation(640e-15, 160e-15) == pytest.approx(0.8)
    assert eq.unit_cap_for_attenuation(160e-15, 32, 0.8).value == pytest.approx(20e-15, rel=1e-9)


def test_attenuation_just_past():
    c_unit = eq.unit_cap_for_attenuation(155e-15, 32, 0.8).value
    assert eq.attenuation(32 * c_unit * 0.99, 155e-15) < 0.8 < eq.attenuation(32 * c_unit * 1.01, 155e-15)


# offset at each geometry

class TwoGeometries:
    def a_vt(self, kind, w, l):
        return 10.0 if l < 0.5 else 5.0


def test_device_sigma_uses_own_geometry():
    assert eq.device_sigma(TwoGeometries(), "nfet", 20.0, 1.0) == pytest.approx(5.0 / math.sqrt(20.0))
    assert eq.device_sigma(TwoGeometries(), "nfet", 1.0, 0.15) == pytest.approx(10.0 / math.sqrt(0.15))


# trim

def test_trim_step_and_range_hand():
    # a steered cell moves the difference by two units: 2 x 100 nA / 0.35 mS
    step = eq.trim_step(100e-9, 0.35e-3)
    assert step == pytest.approx(0.5714e-3, rel=1e-3)
    assert eq.trim_range(step, 5) == pytest.approx(15.5 * 0.5714e-3, rel=1e-3)


def test_trim_unit_for_range_hand():
    # 5 x 1.4 mV x 0.35 mS / 31
    bound = eq.trim_unit_for_range(1.4e-3, 0.35e-3, 5, 5)
    assert bound.value == pytest.approx(7.903e-8, rel=1e-3)
    assert eq.trim_range(eq.trim_step(bound.value, 0.35e-3), 5) == pytest.approx(7.0e-3, rel=1e-9)


def test_trim_range_just_past():
    unit = eq.trim_unit_for_range(1.4e-3, 0.35e-3, 5, 5).value
    assert eq.trim_range(eq.trim_step(unit * 0.99, 0.35e-3), 5) < 7.0e-3 < eq.trim_range(eq.trim_step(unit * 1.01, 0.35e-3), 5)


def test_local_step_hand():
    # the 15/16 step moves with sqrt(31) unit sigmas
    assert eq.carry_step_spread(0.01, 5) == pytest.approx(0.05568, rel=1e-3)
    assert eq.largest_local_step(1e-3, 0.01, 5, 3) == pytest.approx(1.16703e-3, rel=1e-4)


def test_majority_hand():
    assert eq.majority_slope(1) == 1.0
    assert eq.majority_slope(3) == pytest.approx(1.5)
    # 7 x C(6, 3) / 2^6
    assert eq.majority_slope(7) == pytest.approx(2.1875)
    assert eq.voted_noise(0.1, 7) == pytest.approx(0.045714, rel=1e-4)


def test_majority_slope_against_probability():
    def majority(p, votes=7):
        return sum(math.comb(votes, k) * p ** k * (1 - p) ** (votes - k) for k in range(votes // 2 + 1, votes + 1))
    slope = (majority(0.5 + 1e-6) - majority(0.5 - 1e-6)) / 2e-6
    assert slope == pytest.approx(eq.majority_slope(7), rel=1e-6)


def test_majority_even_votes_fail():
    with pytest.raises(eq.SizingError):
        eq.majority_slope(6)


def test_trim_residual_hand():
    assert eq.trim_residual(1.2e-3, 0.05e-3, 3) == pytest.approx(0.75e-3)
    # (1 mV - 3 x 0.05 mV) x 0.3 mS / 1.16703
    bound = eq.trim_unit_for_residual(1e-3, 0.05e-3, 0.3e-3, 0.01, 5, 3, 3)
    assert bound.value == pytest.approx(2.1850e-7, rel=1e-3)


def test_trim_residual_just_past():
    unit = eq.trim_unit_for_residual(1e-3, 0.05e-3, 0.3e-3, 0.01, 5, 3, 3).value

    def residual(current):
        return eq.trim_residual(eq.largest_local_step(eq.trim_step(current, 0.3e-3), 0.01, 5, 3), 0.05e-3, 3)
    assert residual(unit * 0.99) < 1e-3 < residual(unit * 1.01)


def test_trim_residual_of_a_half_unit_cell():
    # a half-unit calibration cell shifts by a quarter step and leaves three quarters (R2-2)
    shift = eq.steered_threshold_shift(0.5)
    assert eq.trim_residual(1.2e-3, 0.05e-3, 3, shift) == pytest.approx(0.9e-3 + 0.15e-3)
    half = eq.trim_unit_for_residual(1e-3, 0.05e-3, 0.3e-3, 0.01, 5, 3, 3, shift).value
    whole = eq.trim_unit_for_residual(1e-3, 0.05e-3, 0.3e-3, 0.01, 5, 3, 3, eq.steered_threshold_shift(1.0)).value
    assert half == pytest.approx(whole * 0.5 / 0.75)


def test_trim_residual_noise_alone_too_large():
    assert eq.trim_unit_for_residual(1e-3, 0.4e-3, 0.3e-3, 0.01, 5, 3, 3).value < 0


def test_cell_sigma_hand():
    # 8 /V x 5 mV um / sqrt(2 x 34 um2)
    assert eq.current_cell_sigma(8.0, 5.0, 1.0, 34.0) == pytest.approx(4.851e-3, rel=1e-3)
    # (8 x 5 mV / (sqrt(2) x 1 %))^2
    assert eq.cell_area_for_sigma(8.0, 5.0, 0.01).value == pytest.approx(8.0, rel=1e-9)


def test_cell_sigma_just_past():
    area = eq.cell_area_for_sigma(8.0, 5.0, 0.01).value
    assert eq.current_cell_sigma(8.0, 5.0, 1.0, area * 1.01) < 0.01 < eq.current_cell_sigma(8.0, 5.0, 1.0, area * 0.99)


def test_stack_gm_hand():
    assert eq.stack_gm([(1e-6, 2e-7, 1e-8)]) == pytest.approx(1e-6)
    # two in series: v_mid = (gm2 - gm1) / (gds1 + gm2 + gmbs2 + gds2), i = gm1 + gds1 v_mid
    lower, upper = (1e-7, 2e-8, 5e-6), (1e-6, 2e-7, 1e-8)
    middle = (upper[0] - lower[0]) / (lower[2] + upper[0] + upper[1] + upper[2])
    assert eq.stack_gm([lower, upper]) == pytest.approx(lower[0] + lower[2] * middle, rel=1e-9)


# noise and settling

def test_noise_over_pole_hand():
    # sqrt(1e-16 / (4 x 5 ns))
    assert eq.noise_over_pole(1e-16, 5e-9) == pytest.approx(7.0711e-5, rel=1e-4)


def test_settling_hand():
    assert eq.settling_time(1e-9, 7) == pytest.approx(7e-9)
    # 20 fF x (2 k + 32 x 2 k)
    assert eq.tracking_tau(2e3, 2e3, 20e-15, 32) == pytest.approx(1.32e-9)
    assert eq.resistance_for_settling(48e-9, 7, 20e-15).value == pytest.approx(342857, rel=1e-5)


def test_width_for_resistance_hand():
    assert eq.width_for_resistance(0.5, 190e3, 63.6e3, 0.5, 0.5).value == 1.5
    assert eq.width_for_resistance(2.0, 1e3, 10e3, 0.5, 0.5).value == 0.5


def test_linear_range_hand():
    # sqrt(2) x 40 uA / 0.35 mS
    assert eq.linear_range(40e-6, 0.35e-3) == pytest.approx(0.16162, rel=1e-4)


# tracking linearity

LEVELS = [0.3 + 0.1 * index for index in range(13)]


# reference model: third harmonic (dBc) of R = r0 (1 + curvature (v - vcm)^2) to first order
def hd3_quadratic(r0, curvature, c_unit, frequency, amplitude):
    return 20 * math.log10(r0 * c_unit * 2 * math.pi * frequency * curvature * amplitude ** 2 / 4)


def test_tracking_hd3_against_quadratic_hand():
    # 3 kohm x 20 fF x 2 pi x 2.5 MHz x 0.5 x 0.36 / 4 = 4.241e-5
    resistances = [3e3 * (1 + 0.5 * (level - 0.9) ** 2) for level in LEVELS]
    numeric = eq.tracking_hd3(LEVELS, resistances, 20e-15, 2.5e6, 0.6, 0.9)
    assert hd3_quadratic(3e3, 0.5, 20e-15, 2.5e6, 0.6) == pytest.approx(-87.45, abs=0.02)
    assert numeric == pytest.approx(-87.45, abs=0.1)


def test_tracking_hd3_cancels_a_linear_resistance():
    resistances = [3e3 * (1 + 0.3 * (level - 0.9)) for level in LEVELS]
    assert eq.tracking_hd3(LEVELS, resistances, 20e-15, 2.5e6, 0.6, 0.9) < -200


def test_tracking_hd3_just_past():
    limit = hd3_quadratic(3e3, 0.5, 20e-15, 2.5e6, 0.6)
    below = [3e3 * 0.95 * (1 + 0.5 * (level - 0.9) ** 2) for level in LEVELS]
    above = [3e3 * 1.05 * (1 + 0.5 * (level - 0.9) ** 2) for level in LEVELS]
    assert eq.tracking_hd3(LEVELS, below, 20e-15, 2.5e6, 0.6, 0.9) < limit < eq.tracking_hd3(LEVELS, above, 20e-15, 2.5e6, 0.6, 0.9)


def test_tracking_hd3_needs_the_whole_swing():
    with pytest.raises(eq.SizingError, match="do not cover"):
        eq.tracking_hd3(LEVELS[1:], [3e3] * 12, 20e-15, 2.5e6, 0.6, 0.9)


# supply current and area

def test_dynamic_current_hand():
    assert eq.dynamic_current(1e-12, 1.8, 40e6) == pytest.approx(72e-6)


def test_array_hand():
    # 32 units fit 5 x 7, with the dummy ring 7 x 9
    assert eq.array_slots(32) == (7, 9)
    assert eq.array_slots(36) == (9, 11)
    assert eq.array_area(32, 3.0, 2.0) == pytest.approx(63 * 25.0)
    assert eq.mos_area(20.0, 1.0, 2, 1.0, 0.6) == pytest.approx(2 * 11.0 * 1.6)


# worst corner

@pytest.mark.parametrize("values", [{"ss_85": 1.2, "ff_m40": 0.9}, {"ff_m40": 0.9, "ss_85": 1.2}])
def test_worst_either_order(values):
    assert eq.worst(values) == ("ss_85", 1.2)
    assert eq.worst(values, greatest=False) == ("ff_m40", 0.9)


def test_worst_of_nothing_fails():
    with pytest.raises(eq.SizingError):
        eq.worst({})


@pytest.mark.parametrize("call", [
    lambda: eq.ktc_noise(0, 32, 27),
    lambda: eq.mim_side(1e-15, 2e-15, 1.0),
    lambda: eq.attenuation(0, 1e-15),
    lambda: eq.unit_cap_for_attenuation(1e-13, 32, 1.0),
    lambda: eq.trim_step(0, 1e-3),
    lambda: eq.current_cell_sigma(0, 5.0, 1.0, 1.0),
    lambda: eq.stack_gm([]),
    lambda: eq.stack_gm([(1e-6, 0, 0)]),
    lambda: eq.linear_range(40e-6, 0),
    lambda: eq.tracking_hd3([0.3, 1.5], [1e3, 1e3], 1e-15, 1e6, 0.6, 0.9),
    lambda: eq.tracking_hd3(LEVELS, [1e3] * 12 + [-1.0], 1e-15, 1e6, 0.6, 0.9),
    lambda: eq.array_slots(0),
])
def test_new_bad_inputs_fail(call):
    with pytest.raises(eq.SizingError):
        call()


def test_equalized_imbalance_hand():
    # 40 uA tail, 390 ohm, gain 10: 20 uA x 390 ohm / 10 = 0.78 mV
    assert eq.equalized_imbalance(40e-6, 390.0, 10.0) == pytest.approx(0.78e-3, rel=1e-9)


def test_equalized_imbalance_bad_input():
    with pytest.raises(eq.SizingError):
        eq.equalized_imbalance(40e-6, 0, 10.0)


def test_developed_gain_hand():
    # x = 1: 10 (1 - 1/e) = 6.321
    assert eq.developed_gain(10.0, 8e-9, 8e-9) == pytest.approx(6.3212, rel=1e-4)


def test_developed_noise_factor_hand():
    # x = 1: sqrt(1 - e^-2) / (1 - e^-1) = 0.92988 / 0.63212 = 1.4711
    assert eq.developed_noise_factor(8e-9, 8e-9) == pytest.approx(1.4711, rel=1e-3)
    assert eq.developed_noise_factor(1e-9, 20e-9) == pytest.approx(1.0, rel=1e-6)


def test_developed_bad_input():
    with pytest.raises(eq.SizingError):
        eq.developed_gain(10.0, 0, 1e-9)
    with pytest.raises(eq.SizingError):
        eq.developed_noise_factor(1e-9, -1e-9)
