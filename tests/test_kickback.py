"""Kickback bench deck, figures and hand check"""

import json
import re
import tomllib
from pathlib import Path

import pytest

from sugtrim import kickback, kit, size, sizing_op, spec, spice, switch_sizes
from sugtrim import equations as eq
from sugtrim.netlist import elements, quantizer

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = json.loads((CASES / "cells_sizes.json").read_text())
LSB = QUANTIZER.lsb_v
SUPPLY = 1.8
ATTENUATION = 0.88

# A factor of 2 either way or a swapped sense falls outside this band of simulated over hand figure
HAND_BAND = (0.67, 1.5)


# deck

def test_deck_is_current():
    assert (ROOT / "benches" / "kickback.sp").read_text() == kickback.deck(QUANTIZER)


def test_deck_rules():
    deck = kickback.deck(QUANTIZER)
    lines = deck.splitlines()
    assert lines[0].endswith("written by python3 -m sugtrim.kickback")
    assert deck.count("set num_threads=1") == 1
    assert "Vdd vdd 0 {vdd}\n" in deck
    assert "Xdut " + " ".join(quantizer.PORTS) + " quantizer\n" in deck
    assert "tran 200p 400n 0 200p\n" in deck
    assert "echo cycles = 16\n" in deck
    assert not re.search(r"^\s*\.(include|lib|subckt|model)\b", deck, re.MULTILINE | re.IGNORECASE)
    assert "d_cosim" not in deck


def pwl_points(deck, source):
    """(time in s, value text) pairs of one PWL source of the deck."""
    match = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", deck, re.MULTILINE | re.DOTALL)
    words = match.group(1).replace("\n+", " ").split()
    return [(spice.parse_number(words[index]), words[index + 1]) for index in range(0, len(words), 2)]


def rising_edges(points, high="{vdd}"):
    return [round(when * 1e9, 3) for (when, value), (_, before) in zip(points[1:], points) if value == high and before != high]


def test_clock_fires_only_at_the_planned_edges_and_never_while_tracking():
    deck = kickback.deck(QUANTIZER)
    edges = rising_edges(pwl_points(deck, "Vclk"))
    assert edges == [75.05, 100.05, 150.05, 175.05, 275.05, 300.05, 350.05, 375.05]
    track = pwl_points(deck, "Vtrack")
    tracking = list(zip(rising_edges(track), [round(when * 1e9, 3) for (when, value), (_, before)
                                              in zip(track[1:], track) if value == "0" and before != "0"]))
    assert tracking == [(0.6, 40.1), (200.6, 240.1)]
    assert not [edge for edge in edges for start, stop in tracking if start <= edge <= stop]


def test_dac_moves_in_the_quiet_cycle_against_each_sample():
    deck = kickback.deck(QUANTIZER)
    for bit in (4, 3):
        assert rising_edges(pwl_points(deck, f"Ven{bit}")) == [125.1, 325.1]
        assert pwl_points(deck, f"Vp{bit}")[0][1] == "0" and pwl_points(deck, f"Vn{bit}")[0][1] == "{vdd}"
    for bit in (2, 1, 0):
        assert f"Ven{bit} dac_en{bit} 0 0\n" in deck
    assert "Vinp vinp 0 PWL(0 0.91875 200n 0.91875 200.1n 0.88125)" in deck


def test_readings_fall_around_each_edge():
    deck = kickback.deck(QUANTIZER)
    times = {name: spice.parse_number(at) * 1e9 for name, at in re.findall(r"meas tran (c\dd\d_\w+) find \S+ at=(\S+)", deck)}
    for conversion, start in ((1, 0), (2, 200)):
        for index, edge in enumerate((75, 100, 150, 175), 1):
            name = f"c{conversion}d{index}"
            assert times[f"{name}_before"] == pytest.approx(start + edge - 0.2)
            assert times[f"{name}_latched"] == pytest.approx(start + edge + 12.3)
            assert times[f"{name}_reset"] == pytest.approx(start + edge + 24.8)
            assert times[f"{name}_outp"] == times[f"{name}_latched"]


def test_groups():
    assert kickback.Plan().groups(5) == [4, 3]
    assert kickback.Plan(small_lsb=1, large_lsb=6).groups(5) == [2, 1, 0]


@pytest.mark.parametrize("plan", [
    kickback.Plan(large_lsb=22.5),
    kickback.Plan(small_lsb=8, large_lsb=24),
    kickback.Plan(small_lsb=0),
    kickback.Plan(small_lsb=24, large_lsb=7),
    kickback.Plan(edges=(3.0, 4.0, 7.0, 6.0)),
    kickback.Plan(move=4.9),
    kickback.Plan(track_fall=2.6),
    kickback.Plan(edges=(3.0, 4.0, 6.0, 7.01)),
    kickback.Plan(max_step_ps=0),
])
def test_plan_rejected(plan):
    with pytest.raises(ValueError):
        kickback.deck(QUANTIZER, plan)


# figures from a log

def log_text(attenuation=ATTENUATION, kicks=None, common=None, outputs=None, drop=(), extra=""):
    """A run log with every reading; kicks, common and outputs map c1d1_latched and the like to LSB, mV and (outp, outn)."""
    kicks, common, outputs = kicks or {}, common or {}, outputs or {}
    lines = ["Circuit: quantizer kickback", f"supply = {SUPPLY}"]
    for conversion, sign in ((1, 1), (2, -1)):
        for index in range(1, 5):
            name = f"c{conversion}d{index}"
            level = sign * (1 if index <= 2 else -23)
            before = level * LSB * attenuation
            values = {"before": before, "common_before": 0.9}
            for reading in ("latched", "reset"):
                values[reading] = before + kicks.get(f"{name}_{reading}", 0.0) * LSB * attenuation
                values[f"common_{reading}"] = 0.9 + common.get(f"{name}_{reading}", 0.0) * 1e-3
            high = SUPPLY if level > 0 else 0.0
            values["outp"], values["outn"] = outputs.get(name, (high, SUPPLY - high))
            values["level"] = level
            lines += [f"{name}_{key} = {value:.12g}" for key, value in values.items() if f"{name}_{key}" not in drop]
    lines += [f"lsb_v = {LSB:g}", "cycles = 16"]
    return "\n".join(line for line in lines if line.split(" = ")[0] not in drop) + "\n" + extra


def test_figures_of_a_clean_log():
    result = kickback.figures_of(log_text(kicks={"c2d3_latched": 0.4, "c1d1_reset": -0.02}, common={"c1d3_latched": 2.5}))
    assert result["attenuation"] == pytest.approx(ATTENUATION)
    assert result["worst"] == ("c2d3 latched", pytest.approx(0.4))
    assert result["worst_reset"] == ("c1d1 after reset", pytest.approx(-0.02))
    assert result["worst_common"] == ("c1d3 latched", pytest.approx(2.5))
    assert result["cycles"] == 16
    text = kickback.report(result)
    assert "top_plate_lsb = 0.4\n" in text and "reset_lsb = 0.02\n" in text and "common_mv = 2.5\n" in text


@pytest.mark.parametrize("first, second, expected", [(-0.3, 0.2, ("c1d3 latched", -0.3)), (-0.2, 0.3, ("c2d3 latched", 0.3))])
def test_worst_latched_in_both_orders(first, second, expected):
    result = kickback.figures_of(log_text(kicks={"c1d3_latched": first, "c2d3_latched": second}))
    assert result["worst"] == (expected[0], pytest.approx(expected[1]))
    assert kickback.report(result).count("top_plate_lsb = 0.3\n") == 1


@pytest.mark.parametrize("latched, reset, label", [(0.1, -0.15, "c2d1 after reset"), (0.15, -0.1, "c2d1 latched")])
def test_worst_over_latched_and_reset_in_both_orders(latched, reset, label):
    result = kickback.figures_of(log_text(kicks={"c2d1_latched": latched, "c2d1_reset": reset}))
    assert result["worst"][0] == label and abs(result["worst"][1]) == pytest.approx(0.15)


@pytest.mark.parametrize("pairs, expected", [([("a", 0.1), ("b", -0.2)], ("b", -0.2)), ([("b", -0.2), ("a", 0.1)], ("b", -0.2)),
                                             ([("a", -0.1), ("b", 0.2)], ("b", 0.2)), ([("b", 0.2), ("a", -0.1)], ("b", 0.2))])
def test_worst_picks_the_largest_magnitude(pairs, expected):
    assert kickback.worst(pairs) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(kickback.KickbackError):
        kickback.worst([])


def test_common_mode_is_kept_apart():
    both = {f"c1d2_{reading}": 5.0 for reading in ("latched", "reset")}
    text = log_text(common=both)
    result = kickback.figures_of(text)
    assert result["worst"][1] == pytest.approx(0.0, abs=1e-9)
    assert result["worst_common"][1] == pytest.approx(5.0)
    result = kickback.figures_of(log_text(kicks={"c1d2_latched": 0.1}))
    assert result["worst_common"][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("attenuation, passed", [(0.501, True), (0.499, False), (0.999, True), (1.001, False)])
def test_attenuation_just_past_each_bound(attenuation, passed):
    if passed:
        assert kickback.figures_of(log_text(attenuation=attenuation))["attenuation"] == pytest.approx(attenuation)
    else:
        with pytest.raises(kickback.KickbackError, match="attenuation"):
            kickback.figures_of(log_text(attenuation=attenuation))


@pytest.mark.parametrize("split, passed", [(0.5 * SUPPLY + 0.001, True), (0.5 * SUPPLY - 0.001, False)])
def test_decision_just_past_resolved(split, passed):
    text = log_text(outputs={"c1d2": (split, 0.0)})
    if passed:
        kickback.figures_of(text)
    else:
        with pytest.raises(kickback.KickbackError, match="not resolved"):
            kickback.figures_of(text)


def test_decision_against_its_level_fails():
    with pytest.raises(kickback.KickbackError, match="decided low"):
        kickback.figures_of(log_text(outputs={"c1d1": (0.0, SUPPLY)}))


@pytest.mark.parametrize("drop", ["c2d4_reset", "c1d3_common_latched", "c1d1_outn", "c2d2_level", "lsb_v", "supply", "cycles"])
def test_missing_figure_fails(drop):
    with pytest.raises(kickback.KickbackError, match="missing"):
        kickback.figures_of(log_text(drop=(drop,)))


@pytest.mark.parametrize("line", ["c1d2_latched = nan", "c1d2_latched = 1.2.3", "lsb_v = 0", "supply = -1.8"])
def test_garbled_figure_fails(line):
    name = line.split(" = ")[0]
    with pytest.raises(kickback.KickbackError):
        kickback.figures_of(log_text(drop=(name,), extra=line + "\n"))


def test_first_levels_of_one_sign_fail():
    text = log_text(outputs={"c2d1": (SUPPLY, 0.0)}).replace("c2d1_level = -1", "c2d1_level = 1")
    with pytest.raises(kickback.KickbackError, match="opposite signs"):
        kickback.figures_of(text)


def test_level_of_zero_fails():
    with pytest.raises(kickback.KickbackError, match="level of zero"):
        kickback.figures_of(log_text().replace("c1d2_level = 1", "c1d2_level = 0"))


def test_post_prints_the_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(kicks={"c1d4_latched": -0.25}))
    assert kickback.post(log) == 0
    out = capsys.readouterr().out
    assert "top_plate_lsb = 0.25\n" in out and "worst c1d4 latched" in out


def test_post_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    assert kickback.post(tmp_path / "none.log") == 1
    log = tmp_path / "run.log"
    log.write_text(log_text(drop=("c1d1_before",)))
    assert kickback.post(log) == 1
    assert "FAIL" in capsys.readouterr().out


def test_post_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert kickback.main(["--post"]) == 0
    monkeypatch.delenv("SIGNOFF_DIR")
    assert kickback.main(["--post"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().out


# one run at tt against a hand calculation

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    cells = quantizer.library(SIZES, switch_sizes.support_sizes(SIZES, kit.mim_parameters(QUANTIZER, "tt")))
    path = tmp_path_factory.mktemp("kickback_cells") / "quantizer.spice"
    elements.write_library(cells, path, "quantizer", "tests/test_kickback.py")
    return {cell.name: cell for cell in cells}, path


def standalone(deck, library_path, process="tt", temp=27):
    """The bench deck with models, options and cells, as signoff runs it."""
    options = tomllib.loads((ROOT / "signoff" / "quantizer.toml").read_text())["spice"]["options"]
    title, rest = deck.split("\n", 1)
    return "\n".join([title, spice.corner_header(QUANTIZER, process, temp).rstrip(), f".option {options}",
                      f".param vdd={SUPPLY}", f".include {library_path}", rest])


PREAMP = ("xp", "xn", "tail")


def with_preamp_probes(deck, decision="c1d1"):
    """The deck, also reading the pre-amplifier's outputs and tail where it reads one decision's top plates."""
    probes = []
    for reading in ("before", "latched"):
        at = re.search(rf"meas tran {decision}_{reading} find diff at=(\S+)", deck).group(1)
        probes += [f"meas tran hand_{node}_{reading} find v(xdut.xcmp.{node}) at={at}" for node in PREAMP]
    return deck.replace("echo lsb_v", "\n".join(probes) + "\necho lsb_v", 1)


@pytest.fixture(scope="module")
def bench_run(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("kickback_tt")
    print(f"kickback: bench at tt on the schematic in {folder}")
    deck = with_preamp_probes(kickback.deck(QUANTIZER))
    figures = spice.run(standalone(deck, library[1]), folder, expect=["c1d1_latched", "hand_xp_latched", "cycles"])
    result = kickback.figures_of((folder / "run.log").read_text())
    print(kickback.report(result))
    return figures, result


PAIR_OP = """input pair and kickback dummies at one state of the kickback bench
{header}
Vss vss 0 0
{sources}
{devices}
.control
set num_threads=1
op
{probes}
.endc
.end
"""

PAIR = ("MIP", "MIN", "MKP", "MKN")
PATH_STEPS = 4
PARAMETERS = ("cgs", "cgd", "cgso", "cgdo", "cgg", "cgbo")


def pair_state(cell, folder, voltages):
    """Gate capacitances of the input pair and its dummies with every terminal held at the given voltages."""
    rename = {"vinp": "topp", "vinn": "topn"}
    devices, probes, names = [], [], []
    for name in PAIR:
        device = cell.element(name)
        devices.append(elements.Mosfet(name, device.model, *(rename.get(net, net) for net in device.nets),
                                       device.w, device.l, device.nf).spice())
        for parameter in PARAMETERS:
            figure = f"{name.lower()}_{parameter}"
            probes += [f"let {figure} = @m.x{name.lower()}.m{device.model}[{parameter}]", f"echo {figure} = $&{figure}"]
            names.append(figure)
    sources = [f"V{node} {node} 0 {value:.9g}" for node, value in voltages.items()]
    deck = PAIR_OP.format(header=spice.corner_header(QUANTIZER, "tt", 27).rstrip(), sources="\n".join(sources),
                          devices="\n".join(devices), probes="\n".join(probes))
    return spice.run(deck, folder, expect=names)


def coupling(state, device, terminal):
    """Capacitance from the gate to a moving terminal, overlap included; the kit reports cgs and cgd as dQg/dV."""
    if terminal == "channel":
        return -(state[f"{device}_cgs"] + state[f"{device}_cgd"]) + state[f"{device}_cgso"] + state[f"{device}_cgdo"]
    return -state[f"{device}_{terminal}"] + state[f"{device}_{terminal}o"]


def side_kick(caps, moves, c_top, device, dummy, own_drain, other_drain):
    """Top-plate step of one side: the charge that its input device's drain and source and its dummy
    couple to the plate over the plate's capacitance, each capacitance averaged along the path (trapezoid)."""
    weights = [0.5 if index in (0, len(caps) - 1) else 1.0 for index in range(len(caps))]
    average = lambda name, terminal: sum(weight * coupling(state, name, terminal)
                                         for weight, state in zip(weights, caps)) / sum(weights)
    charge = (average(device, "cgd") * moves[own_drain] + average(device, "cgs") * moves["tail"]
              + average(dummy, "channel") * moves[other_drain])
    return charge / c_top


def test_kick_at_one_lsb_against_a_hand_calculation(bench_run, library, tmp_path):
    figures, result = bench_run
    cells, _ = library
    decision = next(decision for decision in result["decisions"] if decision.name == "c1d1")
    simulated = dict(result["latched"])["c1d1 latched"]
    plates = {"topp": decision.common_before + decision.before / 2, "topn": decision.common_before - decision.before / 2}
    states = {reading: {node: figures[f"hand_{node}_{reading}"] for node in PREAMP} for reading in ("before", "latched")}
    moves = {node: states["latched"][node] - states["before"][node] for node in PREAMP}

    # Take the gate capacitances at PATH_STEPS + 1 states from before the edge to latched, the
    # plates held where they were before it. The dummy whose drain falls turns on along the
    # way (5 fF to 14 fF), so the two end states alone overstate the kick by half.
    caps = []
    for step in range(PATH_STEPS + 1):
        state = dict(plates, **{node: states["before"][node] + moves[node] * step / PATH_STEPS for node in PREAMP})
        caps.append(pair_state(cells["comparator_trim"], tmp_path / f"state{step}", state))

    # add the array, the top-plate switches (sizing operating point) and the comparator's gates on each plate
    point = sizing_op.run_corner(QUANTIZER, QUANTIZER.corner("tt_27"), SIZES, size.CHOICES, tmp_path / "sizing")
    unit = SIZES["dac"]["unit"]
    c_array = int(SIZES["dac"]["units_per_side"]) * eq.mim_capacitance(unit["w"], unit["l"], *kit.mim_parameters(QUANTIZER, "tt"))
    gates = {side: sum(caps[0][f"{name}_{parameter}"] for name in names for parameter in ("cgg", "cgso", "cgdo", "cgbo"))
             for side, names in (("p", ("mip", "mkp")), ("n", ("min", "mkn")))}
    c_top = {side: c_array + point["top_c"] + gates[side] for side in "pn"}
    attenuation = c_array / c_top["p"]

    # Refer the difference to the input through the array's share of the plate's capacitance. This
    # share leaves out the pre-amplifier's feedback that the bench's measured attenuation holds
    # (about 0.81 against 0.88), so the hand figure reads a little high.
    kick_p = side_kick(caps, moves, c_top["p"], "mip", "mkp", "xp", "xn")
    kick_n = side_kick(caps, moves, c_top["n"], "min", "mkn", "xn", "xp")
    hand = (kick_p - kick_n) / (LSB * attenuation)
    before = caps[0]
    print("hand: " + ", ".join(f"{node} {states['before'][node]:.4f} -> {states['latched'][node]:.4f} V" for node in PREAMP)
          + "; Cgd and Cgs " + ", ".join(f"{name} {coupling(before, name, 'cgd') * 1e15:.2f} and "
                                         f"{coupling(before, name, 'cgs') * 1e15:.1f} fF" for name in ("mip", "min"))
          + "; dummies " + " and ".join(f"{coupling(before, name, 'channel') * 1e15:.2f} fF" for name in ("mkp", "mkn"))
          + f"; top plates {c_top['p'] * 1e15:.1f} and {c_top['n'] * 1e15:.1f} fF, attenuation {attenuation:.4f}")
    print(f"kick at +1 LSB while latched: topp {kick_p * 1e3:+.3f} mV, topn {kick_n * 1e3:+.3f} mV, hand {hand:+.4f} LSB, "
          f"simulated {simulated:+.4f} LSB, ratio {simulated / hand:.2f}")
    assert HAND_BAND[0] <= simulated / hand <= HAND_BAND[1]


def test_run_at_tt(bench_run):
    figures, result = bench_run
    assert figures["cycles"] == 16
    assert 0.8 <= result["attenuation"] <= 0.95

    # check that the kick at the small level opposes the decision and that the conversions mirror each other
    latched = dict(result["latched"])
    assert latched["c1d1 latched"] < 0 < latched["c2d1 latched"]
    assert latched["c1d1 latched"] == pytest.approx(-latched["c2d1 latched"], rel=0.1)
    assert latched["c1d3 latched"] == pytest.approx(-latched["c2d3 latched"], rel=0.1)
