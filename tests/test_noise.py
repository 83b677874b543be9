"""Noise bench deck, S-curve fit and runs on a small comparator model"""

import math
import random
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sugtrim import noise, spec, spice
from sugtrim import equations as eq

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
PLAN = noise.Plan(spacing_mv=noise.spacing_for(QUANTIZER))
LIMIT_MV = QUANTIZER.noise_rms_max_mv
BOLTZMANN = 1.380649e-23

# small model: pre-amplifier gain 2 GM RO and pole RO CO, latch nodes RL and CL
MODEL = {"RIN": 1.2e3, "GM": 0.25e-3, "RO": 20e3, "CO": 150e-15, "RL": 100e3, "CL": 17e-15, "LATCHDT": 0.0}
TEMP_C = 27.0
OPTIONS = tomllib.loads((ROOT / "signoff" / "quantizer.toml").read_text())["spice"]["options"]
EXPECT = ("trip_mv", "integration_ps", "latch_step_ps", "preamp_step_ps", "preamp_nv", "preamp_gain", "preamp_rms_mv", "latch_pa",
          "preamp_static_ratio", "latch_static_ratio", "cycles")


def model_text(**changes):
    values = {**MODEL, **changes}
    text = (CASES / "comparator_noise_model.spice").read_text()
    for name, value in values.items():
        text = text.replace(name, f"{value:g}")
    return text


def with_model(deck, **changes):
    """The deck on the small model, with the solver options of signoff/quantizer.toml as signoff gives them."""
    title, rest = deck.replace("{vdd}", "1.8").split("\n", 1)
    return f"{title}\n.option {OPTIONS}\n{model_text(**changes)}\n{rest}"


def planted(deck, old, new, reason):
    """A copy of the deck with a deliberate test bug, named on the line after the title."""
    assert deck.count(old) == 1, f"the planted bug no longer applies: {old!r}"
    title, rest = deck.replace(old, new).split("\n", 1)
    return f"{title}\n* deliberate test bug: {reason}\n{rest}"


def run_fails(deck, folder, message):
    """Run a deck that must stop, and find the bench's own reason in its log."""
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder, expect=EXPECT)
    log = (folder / "run.log").read_text()
    assert message in log, f"{message!r} not in {folder / 'run.log'}"


def run_model(tmp_path, deck, name="run", **changes):
    print(f"noise deck on the small model, {name}")
    folder = tmp_path / name
    figures = spice.run(with_model(deck, **changes), folder, expect=EXPECT)
    return figures, noise.fit_log(folder / "run.log")


def model_preamp_density():
    """Input-referred white density (V2/Hz) of the model: both input resistors and both loads."""
    four_kt = 4 * BOLTZMANN * (TEMP_C + 273.15)
    gain = 2 * MODEL["GM"] * MODEL["RO"]
    return 2 * four_kt * (MODEL["RIN"] + MODEL["RO"] / gain ** 2)


def shaped(tau, step):
    """Share of a single pole's noise that a trnoise source of this step delivers (sinc^4 shaping)."""
    frequency = np.linspace(0, 200 / step, 400001)[1:]
    pole = 1 / (1 + (2 * math.pi * frequency * tau) ** 2)
    return float(np.trapezoid(np.sinc(frequency * step) ** 4 * pole, frequency) / np.trapezoid(pole, frequency))


def expected_sigma_mv(latch_temp_c, plan=None):
    """Input-referred noise of the model that comparator_noise gives, with the shaping of the sequences."""
    plan = plan or PLAN
    gain = 2 * MODEL["GM"] * MODEL["RO"]
    tau_pre = MODEL["RO"] * MODEL["CO"]
    tau_latch = MODEL["RL"] * MODEL["CL"]
    preamp = math.sqrt(model_preamp_density() / (4 * tau_pre) * shaped(tau_pre, plan.preamp_step_ps * 1e-12))
    latch = eq.latch_noise_rms(MODEL["CL"], latch_temp_c) * math.sqrt(shaped(tau_latch, plan.latch_step_ps * 1e-12))
    return eq.comparator_noise(preamp, latch, gain) * 1e3


# committed deck

def test_deck_is_current():
    assert (ROOT / "benches" / "noise.sp").read_text() == noise.deck(QUANTIZER)


def test_deck_rules():
    deck = noise.deck(QUANTIZER)
    assert deck.splitlines()[0].endswith("written by python3 -m sugtrim.noise")
    assert deck.count("set num_threads=1") == 1
    assert "Vdd vdd 0 {vdd}\n" in deck
    assert "Xdut vinp vinn vcm ibias clk outp outn valid vdd vss comparator\n" in deck
    assert "PULSE({clock_low} {clock_high} 12.5n 50p 50p 12.45n 25n)" in deck
    trans = [line for line in deck.splitlines() if line.strip().startswith("tran ")]
    assert len(trans) == 4 and all(line.endswith(" 0 200p") for line in trans)
    assert f"echo cycles = {PLAN.cycles}\n" in deck
    assert "option sparse" in deck and deck.index("option sparse") < deck.index("option klu")


def test_plan_counts():
    assert PLAN.spacing_mv == pytest.approx(0.125)
    assert PLAN.decisions == 80
    assert PLAN.cycles == 2 * 8 + 81
    order = PLAN.order()
    assert len(order) == PLAN.scurve_cycles
    assert all(order[1:].count(level) == PLAN.repeats for level in PLAN.levels)


@pytest.mark.parametrize("plan", [noise.Plan(levels=(1.0,)), noise.Plan(levels=(1.0, 1.0)), noise.Plan(repeats=0),
                                  noise.Plan(step_fraction=0), noise.Plan(step_fraction=1.5), noise.Plan(spacing_mv=0)])
def test_plan_rejected(plan):
    with pytest.raises(ValueError):
        noise.deck(QUANTIZER, plan)


# noise corners against the other corners

def test_default_plan_is_clear():
    noise.check_clearance(PLAN)
    for times, step in ((noise.preamp_times(PLAN), PLAN.preamp_step_ps),
                        (noise.latch_static_times(PLAN), PLAN.latch_step_ps),
                        (noise.latch_window_times(PLAN), PLAN.latch_step_ps)):
        corners = noise.sequence_corners(times, step)
        assert all(b[0] > a[0] for a, b in zip(corners, corners[1:]))
        offset = PLAN.preamp_offset_ps if step == PLAN.preamp_step_ps else PLAN.latch_offset_ps
        assert all((time - offset) % step == 0 for time, _ in corners[1:])


def test_noise_corner_on_a_clock_edge_is_refused():
    with pytest.raises(ValueError, match="corner at 12500 ps lies within 20 ps of a clock"):
        noise.deck(QUANTIZER, noise.Plan(latch_step_ps=500, latch_offset_ps=0))


@pytest.mark.parametrize("offset, clear", [(450, True), (451, False)])
def test_noise_corner_just_past_the_edge_clearance(offset, clear):
    # a latch window corner at 12000 + offset ps, against the rising clock edge at 12500 ps
    plan = noise.Plan(latch_step_ps=500, latch_offset_ps=offset)
    if clear:
        noise.check_clearance(plan)
    else:
        with pytest.raises(ValueError, match="latch window noise corner at 12451 ps lies within 50 ps of a clock"):
            noise.check_clearance(plan)


@pytest.mark.parametrize("offset, clear", [(145, True), (144, False)])
def test_noise_corner_just_past_the_other_sequence(offset, clear):
    # a latch window corner at 12000 + offset ps, against the pre-amplifier's at 12125 ps
    plan = noise.Plan(latch_step_ps=500, latch_offset_ps=offset)
    if clear:
        noise.check_clearance(plan)
    else:
        with pytest.raises(ValueError, match="within 20 ps of a pre-amplifier corner"):
            noise.check_clearance(plan)


@pytest.mark.parametrize("latch, preamp", [(240, 1000), (250, 1750)])
def test_steps_must_divide_the_period(latch, preamp):
    with pytest.raises(ValueError):
        noise.deck(QUANTIZER, noise.Plan(latch_step_ps=latch, preamp_step_ps=preamp))


def test_latch_sequence_windows():
    static = noise.latch_static_times(PLAN)
    assert static[0] == PLAN.latch_offset_ps and static[-1] <= PLAN.latch_static_ns * 1000
    assert len(static) == int(PLAN.latch_static_ns * 1000 // PLAN.latch_step_ps)
    window = noise.latch_window_times(PLAN)
    for time in window:
        since_edge = (time - noise.CLOCK_DELAY_PS) % 25000
        assert since_edge <= PLAN.window_after_ns * 1000 or since_edge >= 25000 - PLAN.window_before_ns * 1000
    edges = {(time - noise.CLOCK_DELAY_PS + 1000) // 25000 for time in window}
    assert edges == set(range(PLAN.scurve_cycles))


def test_sequence_corners_return_to_zero():
    corners = noise.sequence_corners([100, 200, 300, 1000, 1100], 100)
    assert corners == [(0, False), (100, True), (200, True), (300, True), (400, False), (900, False),
                       (1000, True), (1100, True), (1200, False)]


# S-curve fit

def counted(sigma, centre=0.0, levels=(-0.75, -0.45, -0.15, 0.15, 0.45, 0.75), count=100000):
    """Levels and decisions whose high counts follow a Gaussian CDF to within one count."""
    values, decisions = [], []
    for level in levels:
        highs = round(count * noise._cdf((level - centre) / sigma))
        values += [level] * count
        decisions += [1] * highs + [0] * (count - highs)
    return values, decisions


@pytest.mark.parametrize("sigma", [0.1, 0.49, 0.51])
def test_fit_recovers_sigma(sigma):
    result = noise.fit(*counted(sigma, centre=0.05))
    assert result.sigma_mv == pytest.approx(sigma, rel=1e-3)
    assert result.centre_mv == pytest.approx(0.05, abs=1e-3)
    assert not result.bounded


def test_fit_just_past_the_limit():
    assert noise.fit(*counted(0.99 * LIMIT_MV)).sigma_mv < LIMIT_MV
    assert noise.fit(*counted(1.01 * LIMIT_MV)).sigma_mv > LIMIT_MV


def test_fit_ignores_order():
    levels, decisions = counted(0.2, count=50)
    forward = noise.fit(levels, decisions)
    backward = noise.fit(levels[::-1], decisions[::-1])
    assert backward.sigma_mv == pytest.approx(forward.sigma_mv, rel=1e-9)


@pytest.mark.parametrize("sigma, spread_max, bias_max", [(0.06, 0.3, 0.35), (0.13, 0.3, 0.1), (0.25, 0.3, 0.1),
                                                          (0.5, 0.35, 0.1)])
def test_design_error(sigma, spread_max, bias_max):
    """Spread of the fitted sigma over 200 simulated S-curves of the bench's plan.

    The trip point of each S-curve is off by up to 0.05 mV, as the bisection leaves it.
    At 0.06 mV about a third of the S-curves have one mixed level or none and give the
    95 % bound, which reads high.
    """
    rng = random.Random(5)
    spacing = PLAN.spacing_mv
    estimates = []
    for _ in range(200):
        centre = rng.uniform(-0.05, 0.05)
        levels = [level * spacing for level in PLAN.order()[1:]]
        decisions = [int(rng.gauss(centre, sigma) < level) for level in levels]
        try:
            estimates.append(noise.fit(levels, decisions).sigma_mv)
        except noise.FitError:
            estimates.append(float("inf"))
    estimates = np.array(estimates)
    finite = estimates[np.isfinite(estimates)]
    spread = np.std(finite) / sigma
    bias = np.median(finite) / sigma - 1
    print(f"sigma {sigma} mV: relative spread {spread:.3f}, median bias {bias:+.3f}, {len(finite)} of 200 fitted")
    assert len(finite) == 200
    assert spread < spread_max
    assert abs(bias) < bias_max


def test_fit_never_crosses():
    with pytest.raises(noise.FitError, match="never crosses"):
        noise.fit([-0.2, -0.1, 0.1, 0.2] * 5, [1] * 20)
    with pytest.raises(noise.FitError, match="never crosses"):
        noise.fit([-0.2, -0.1, 0.1, 0.2] * 5, [0] * 20)


def test_fit_refuses_a_falling_curve():
    with pytest.raises(noise.FitError, match="falls"):
        noise.fit([-0.2, -0.1, 0.1, 0.2], [1, 1, 0, 0])
    levels, decisions = counted(0.2, count=40)
    with pytest.raises(noise.FitError, match="falls"):
        noise.fit([-level for level in levels], decisions)


def test_fit_bounds_a_step_without_mixed_levels():
    levels = [-0.3, -0.1, 0.1, 0.3] * 20
    decisions = [int(level > 0) for level in levels]
    result = noise.fit(levels, decisions)
    assert result.bounded
    # a sigma above the bound would leave a mixed level with probability above 95 %
    probability = math.prod(noise._cdf(abs(level) / result.sigma_mv) for level in levels)
    assert probability == pytest.approx(math.exp(-noise.BOUND_DROP), rel=1e-3)
    assert 0.01 < result.sigma_mv < 0.1


def scurve_log(rows, count=None):
    lines = ["Circuit: noise", *(f"scurve {index} {level:g} {decided:g}" for index, (level, decided) in enumerate(rows, 1))]
    lines.append(f"scurve_count {len(rows) if count is None else count}")
    return "\n".join(lines) + "\n"


def test_read_scurve():
    text = scurve_log([(-0.1, -0.99), (0.1, 0.98), (0.0, 0.9)])
    assert noise.read_scurve(text) == ([-0.1, 0.1, 0.0], [0, 1, 1])


@pytest.mark.parametrize("text, message", [
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)], count=3), "expected 3"),
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)]).replace("scurve_count 2\n", ""), "one scurve_count"),
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)]).replace("scurve 2 0.1 1", "scurve 2 0.1"), "garbled"),
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)]).replace("scurve 2 0.1 1", "scurve 2 0.1 one"), "without numbers"),
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)]).replace("scurve 2 0.1 1", "scurve 2 nan 1"), "not finite"),
    (scurve_log([(-0.1, -1.0), (0.1, 0.3)]), "did not decide"),
    (scurve_log([(-0.1, -1.0), (0.1, 1.0)]).replace("scurve 1 ", "scurve 3 "), "cycle 3"),
    ("", "one scurve_count"),
])
def test_read_scurve_refuses(text, message):
    with pytest.raises(noise.FitError, match=message):
        noise.read_scurve(text)


def test_post_prints_figures(tmp_path, capsys):
    rng = random.Random(2)
    rows = [(level, 1.0 if rng.gauss(0, 0.1) < level else -1.0)
            for level in [step * 0.05 for step in range(-6, 7)] * 10]
    (tmp_path / "run.log").write_text(scurve_log(rows))
    assert noise.main(["fit", "--log", str(tmp_path / "run.log")]) == 0
    figures = spice.parse_figures(capsys.readouterr().out)
    assert 0.05 < figures["input_rms_mv"] < 0.2
    assert figures["bounded"] == 0


def test_post_fails_without_a_log(tmp_path, monkeypatch):
    assert noise.main(["fit", "--log", str(tmp_path / "missing.log")]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main(["fit"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(scurve_log([(-0.2, 1.0), (0.2, 1.0)]))
    assert noise.main(["fit"]) == 1


# runs on the small model

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_model(tmp_path_factory.mktemp("noise_model"), noise.deck(QUANTIZER), "nominal")


def test_model_sizes_the_sources(nominal):
    figures, _ = nominal
    assert figures["preamp_nv"] == pytest.approx(math.sqrt(model_preamp_density()) * 1e9, rel=0.02)
    latch_density = 2 * BOLTZMANN * (TEMP_C + 273.15) / MODEL["RL"]
    assert figures["latch_pa"] == pytest.approx(math.sqrt(latch_density) * 1e12, rel=0.02)
    assert figures["preamp_gain"] == pytest.approx(2 * MODEL["GM"] * MODEL["RO"], rel=0.01)


def test_model_static_checks(nominal):
    figures, _ = nominal
    low, high = noise.STATIC_BAND
    print(f"static ratios: pre-amplifier {figures['preamp_static_ratio']:.3f}, latch {figures['latch_static_ratio']:.3f}")
    assert 0.9 < figures["preamp_static_ratio"] < 1.1
    assert 0.9 < figures["latch_static_ratio"] < 1.1


def model_integration_ps():
    """Time for the model's lp and ln to reach a quarter of the supply after the clock's mid-point.

    The common level follows the clock at half its swing through two poles, 1 kohm with
    3 pF and RL with CL, so it reaches a quarter of the supply at half its final value.
    """
    slow, fast = 3e-9, MODEL["RL"] * MODEL["CL"]
    time = np.linspace(0, 20e-9, 200001)
    rise = 1 - (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast)
    return float(time[np.argmax(rise >= 0.5)] * 1e12) - 25


def test_model_integration_time(nominal):
    figures, _ = nominal
    assert figures["integration_ps"] == pytest.approx(model_integration_ps(), abs=80)
    assert figures["latch_step_ps"] == PLAN.latch_step_ps
    assert abs(figures["trip_mv"]) < 0.05
    assert figures["cycles"] == PLAN.cycles


@pytest.mark.parametrize("step, offset, preamp, passes", [(625, 150, 5000, True), (1000, 25, 1000, False)])
def test_latch_step_past_a_quarter_of_the_integration_time(tmp_path, step, offset, preamp, passes):
    """The model integrates for about 3.8 ns, so a quarter of it is about 950 ps. The steps
    next to it that divide the clock period are 625 ps and 1000 ps."""
    assert 625 < model_integration_ps() / 4 < 1000
    plan = noise.Plan(spacing_mv=PLAN.spacing_mv, repeats=1, latch_step_ps=step, latch_offset_ps=offset,
                      preamp_step_ps=preamp)
    deck = with_model(noise.deck(QUANTIZER, plan))
    if passes:
        spice.run(deck, tmp_path / "run", expect=EXPECT)
    else:
        run_fails(deck, tmp_path / "run", "error: the latch noise step")


def test_model_noise_figure(nominal):
    figures, result = nominal
    expected = expected_sigma_mv(TEMP_C)
    print(f"model: {result.sigma_mv:.4f} +- {result.error_mv:.4f} mV, expected {expected:.4f} mV")
    assert result.sigma_mv == pytest.approx(expected, abs=3 * result.error_mv)


def test_latch_noise_rise(tmp_path):
    """Raising only the latch noise (its resistors at 8 times the absolute temperature) raises the
    figure as comparator_noise says, within 3 standard errors of the fits (300 decisions each)."""
    plan = noise.Plan(spacing_mv=PLAN.spacing_mv, repeats=50)
    deck = noise.deck(QUANTIZER, plan)
    hot_c = 8 * (TEMP_C + 273.15) - 273.15
    cool_figures, cool = run_model(tmp_path, deck, "latch_27C")
    hot_figures, hot = run_model(tmp_path, deck, "latch_hot", LATCHDT=hot_c - TEMP_C)
    assert hot_figures["latch_pa"] == pytest.approx(math.sqrt(8) * cool_figures["latch_pa"], rel=0.01)
    assert hot_figures["preamp_nv"] == pytest.approx(cool_figures["preamp_nv"], rel=1e-3)

    expected_cool = expected_sigma_mv(TEMP_C, plan)
    expected_hot = expected_sigma_mv(hot_c, plan)
    rise = hot.sigma_mv - cool.sigma_mv
    tolerance = 3 * math.hypot(hot.error_mv, cool.error_mv)
    print(f"latch at 27 C: {cool.sigma_mv:.4f} +- {cool.error_mv:.4f} mV, expected {expected_cool:.4f} mV")
    print(f"latch hot: {hot.sigma_mv:.4f} +- {hot.error_mv:.4f} mV, expected {expected_hot:.4f} mV")
    print(f"rise {rise:.4f} mV, expected {expected_hot - expected_cool:.4f} mV, tolerance {tolerance:.4f} mV")
    assert cool.sigma_mv == pytest.approx(expected_cool, abs=3 * cool.error_mv)
    assert hot.sigma_mv == pytest.approx(expected_hot, abs=3 * hot.error_mv)
    assert rise == pytest.approx(expected_hot - expected_cool, abs=tolerance)


# planted bugs, each on a copy of the deck

def test_misspelled_latch_node_fails(tmp_path):
    deck = planted(noise.deck(QUANTIZER), "Ilatch xdut.lp xdut.ln", "Ilatch xdut.lpx xdut.ln",
                   "the latch source's first node is misspelled and floats")
    deck = planted(deck, "Glatch xdut.lp xdut.ln", "Glatch xdut.lpx xdut.ln", "the same misspelling in the transient source")
    run_fails(with_model(deck), tmp_path / "run", "error: the latch source moves")


@pytest.mark.parametrize("share, passes", [(0.84, True), (0.86, False)])
def test_tied_latch_just_past_its_range(tmp_path, share, passes):
    """The model's latch nodes settle at this share of the supply while the clock is high."""
    plan = noise.Plan(spacing_mv=PLAN.spacing_mv, repeats=1)
    deck = with_model(noise.deck(QUANTIZER, plan)).replace("Elcm lcm0 vss clk vss 0.5", f"Elcm lcm0 vss clk vss {share}")
    assert f"Elcm lcm0 vss clk vss {share}" in deck
    if passes:
        spice.run(deck, tmp_path / "run", expect=EXPECT)
    else:
        run_fails(deck, tmp_path / "run", "error: the tied latch sits")


@pytest.mark.parametrize("scale", ["1.3", "0.75"])
def test_static_check_just_past_the_band(tmp_path, scale):
    deck = planted(noise.deck(QUANTIZER), "let amplitude = $preamp_density / sqrt(2 * 1e-09)",
                   f"let amplitude = {scale} * $preamp_density / sqrt(2 * 1e-09)",
                   f"the pre-amplifier source is {scale} times its size")
    run_fails(with_model(deck), tmp_path / "run", "error: static rms over .noise")
