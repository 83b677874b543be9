"""Capacitor DAC, switches and quantizer netlists"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from sugtrim import build, kit, spec, spice, switch_sizes
from sugtrim.netlist import elements, quantizer

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = json.loads((CASES / "cells_sizes.json").read_text())
ON_VOLTS = 0.3


@pytest.fixture(scope="module")
def library():
    return quantizer.library(SIZES, switch_sizes.support_sizes(SIZES, kit.mim_parameters(QUANTIZER, "tt")))


@pytest.fixture(scope="module")
def library_file(library, tmp_path_factory):
    path = tmp_path_factory.mktemp("cells") / "quantizer.spice"
    elements.write_library(library, path, "quantizer", "tests/test_cells.py")
    return path


# waveforms

def read_waves(path, names):
    """Columns of an ngspice wrdata file: time and one value per name."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return waves


def peak(time, values):
    """(greatest value, its time)."""
    index = int(np.argmax(values))
    return float(values[index]), float(time[index])


def longest_above(time, values, limit):
    """Longest stretch of time (s) that values spend above limit, with the crossings interpolated."""
    above = values > limit
    longest = 0.0
    start = None
    for index in range(len(time)):
        if above[index] and start is None:
            start = time[index] if index == 0 else np.interp(limit, values[index - 1:index + 1], time[index - 1:index + 1])
        elif not above[index] and start is not None:
            end = np.interp(limit, values[index:index - 2:-1], time[index:index - 2:-1])
            longest, start = max(longest, end - start), None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest


def test_longest_above_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 3.0, 0.0])
    assert longest_above(time, values, 1.0) == pytest.approx(2.0)
    assert longest_above(time, values[::-1], 1.0) == pytest.approx(2.0)
    assert longest_above(time, values, 3.5) == 0.0


def break_before_make(time, states):
    """(most switches on at once, least time from one switch off to the next on) of boolean traces."""
    names = list(states)
    stacked = np.array([states[name] for name in names], dtype=bool)
    most = int(stacked.sum(axis=0).max())
    last_on = {name: None for name in names}
    gap = np.inf
    for index in range(len(time)):
        for row, name in enumerate(names):
            if stacked[row, index] and (index == 0 or not stacked[row, index - 1]):
                others = [last_on[other] for other in names if other != name and last_on[other] is not None]
                if others:
                    gap = min(gap, time[index] - max(others))
        for row, name in enumerate(names):
            if stacked[row, index]:
                last_on[name] = time[index]
    return most, gap


def test_break_before_make_counts_overlap():
    time = np.arange(6.0)
    states = {"a": [1, 1, 1, 0, 0, 0], "b": [0, 0, 1, 1, 1, 0]}
    assert break_before_make(time, states)[0] == 2


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_break_before_make_gap_either_order(first, second):
    time = np.array([0.0, 1.0, 1.2, 2.0])
    states = {first: [1, 1, 0, 0], second: [0, 0, 1, 1]}
    most, gap = break_before_make(time, states)
    assert most == 1 and gap == pytest.approx(1.2 - 1.0)


def test_peak_either_order():
    time = np.array([0.0, 1.0, 2.0])
    assert peak(time, np.array([1.0, 1.91, 1.89])) == (1.91, 1.0)
    assert peak(time, np.array([1.89, 1.0, 1.91])) == (1.91, 2.0)


def test_read_waves_rejects_wrong_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        read_waves(path, ["a", "b", "c"])


# netlists

def test_cdac_has_every_unit_as_its_own_instance(library):
    cdac = next(cell for cell in library if cell.name == "cdac")
    assert cdac.ports == ["top", "b4", "b3", "b2", "b1", "b0", "bt"]
    counts = {}
    for element in cdac.elements:
        assert isinstance(element, elements.Capacitor) and element.top == "top"
        counts[element.bottom] = counts.get(element.bottom, 0) + 1
    assert counts == {"b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bt": 1}
    text = cdac.spice()
    assert text.count(elements.MIM) == 32 and "mult" not in text and " m=" not in text
    assert all(line.split()[1] == "top" for line in text.splitlines() if line.startswith("XC"))


def test_only_kit_devices(library_file):
    text = library_file.read_text()
    assert elements.foreign_elements(text) == []
    for extra in ("C1 top 0 1p", "R1 a b 1k", "E1 a 0 b 0 1", "XCX top b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=2",
                  "XU1 a b nokit_cell"):
        assert elements.foreign_elements(text + extra + "\n") == [extra]


def test_quantizer_ports(library):
    top = next(cell for cell in library if cell.name == "quantizer")
    expected = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "ibias", "clk", "track"]
                + [f"dac_p{bit}" for bit in range(5)] + [f"dac_n{bit}" for bit in range(5)]
                + [f"dac_en{bit}" for bit in range(5)] + ["term_p", "term_n", "cal"] + [f"trim{bit}" for bit in range(5)]
                + ["outp", "outn", "valid", "topp", "topn", "vdd", "vss"])
    assert top.ports == expected


def test_switches_scale_with_units(library):
    switches = SIZES["switches"]
    roles = (("MSI", "input"), ("MSVN", "vcm_n"), ("MSVP", "vcm_p"), ("MSP", "vrefp"), ("MSN", "vrefn"))
    for units in (1, 2, 4, 8, 16):
        cell = next(cell for cell in library if cell.name == f"group{units}")
        for side in "PN":
            for device, role in roles:
                assert cell.element(device + side).w == pytest.approx(switches[role]["w"] * units, abs=0.05 * units)
    terminal = next(cell for cell in library if cell.name == "terminal")
    for device, role in roles:
        if device != "MSP":
            assert terminal.element(device).w == pytest.approx(switches[role]["w"], abs=0.05)


def test_arrays_sample_the_opposite_input(library):
    # bottom-plate sampling inverts the sample, so the array on the comparator's vinp samples vinn
    top = next(cell for cell in library if cell.name == "quantizer")
    by_name = {element.name: element for element in top.elements}
    assert by_name["SW4"].pins[:4] == ["vinn", "vinp", "bp4", "bn4"]
    assert by_name["SW4"].pins[-5:-2] == ["dac_en4", "dac_p4", "dac_n4"]
    assert by_name["CMP"].pins[:2] == ["topp", "topn"]
    assert by_name["SWTP"].pins[:2] == ["vinn", "bpt"] and by_name["SWTP"].pins[-3] == "term_p"
    assert by_name["SWTN"].pins[:2] == ["vinp", "bnt"] and by_name["SWTN"].pins[-3] == "term_n"


def test_written_files_name_their_generator(tmp_path):
    build.quantizer_netlists(QUANTIZER, SIZES, tmp_path, "sugtrim netlist specs/quantizer.yaml")
    for name in ("quantizer.spice", "comparator_trim.spice"):
        first = (tmp_path / name).read_text().splitlines()[0]
        assert first == f"* {name.split('.')[0]}, written by sugtrim netlist specs/quantizer.yaml"
    assert "\n.subckt comparator_trim " in (tmp_path / "quantizer.spice").read_text()


# capacitor DAC at tt

CDAC_DECK = """capacitor DAC weights at tt
{header}
.include {library}
Rtop top 0 1e15
Vb4 b4 0 pwl(0 0 10n 0 10.1n 1)
Vb3 b3 0 pwl(0 0 20n 0 20.1n 1)
Vb2 b2 0 pwl(0 0 30n 0 30.1n 1)
Vb1 b1 0 pwl(0 0 40n 0 40.1n 1)
Vb0 b0 0 pwl(0 0 50n 0 50.1n 1)
Vbt bt 0 pwl(0 0 60n 0 60.1n 1)
Xdac top b4 b3 b2 b1 b0 bt cdac
.ic v(top)=0
.control
set num_threads=1
tran 100p 70n
{measures}
.endc
.end
"""


def test_cdac_weights(library_file, tmp_path):
    names = ["b4", "b3", "b2", "b1", "b0", "bt"]
    measures = "\n".join(f"meas tran after_{name} find v(top) at={10 * index + 9.5}n" for index, name in enumerate(names, 1))
    deck = CDAC_DECK.format(header=spice.corner_header(QUANTIZER, "tt", 27).rstrip(), library=library_file,
                            measures=measures)
    print("cdac: each group's bottom plate stepped by 1 V in turn")
    figures = spice.run(deck, tmp_path, expect=[f"after_{name}" for name in names])
    levels = [0.0] + [figures[f"after_{name}"] for name in names]
    weights = [(after - before) * 32 for before, after in zip(levels, levels[1:])]
    print("cdac: weights in units " + ", ".join(f"{name} {weight:.4f}" for name, weight in zip(names, weights)))
    assert weights == pytest.approx([16, 8, 4, 2, 1, 1], abs=1e-3)


def window(waves, start_ns, stop_ns):
    return (waves["time"] >= start_ns * 1e-9) & (waves["time"] <= stop_ns * 1e-9)


def level(waves, name, at_ns):
    return float(np.interp(at_ns * 1e-9, waves["time"], waves[name]))


# switch timing against the sizing

TIMING_BAND = (0.7, 1.4)


def crossing(time, values, level, start):
    """First time (s) after start at which values cross level, interpolated; ValueError if they never do."""
    after = np.nonzero(time >= start)[0]
    if not np.all(np.isfinite(values[after])):
        raise ValueError(f"values after {start * 1e9:g} ns that are not numbers")
    above = values[after] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if not len(changes):
        raise ValueError(f"no crossing of {level:g} after {start * 1e9:g} ns")
    first, second = after[changes[0]], after[changes[0] + 1]
    share = (level - values[first]) / (values[second] - values[first])
    return float(time[first] + share * (time[second] - time[first]))


def settled_after(time, values, final, step, start, stop, time_constants=7.0):
    """Time (s) from start until values stay within |step| exp(-time_constants) of final, up to stop."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    error = np.abs(values[inside] - final)
    if len(inside) < 2 or not np.all(np.isfinite(error)):
        raise ValueError("no usable samples between start and stop")
    limit = abs(step) * np.exp(-time_constants)
    if error[-1] > limit:
        raise ValueError(f"{error[-1]:g} V from the final value at {stop * 1e9:g} ns")
    outside = np.nonzero(error > limit)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    pair = slice(last, last + 2)
    return float(np.interp(limit, error[pair][::-1], time[inside][pair][::-1])) - start


def decay_time_constant(time, error, high=0.5, low=0.02):
    """Time constant (s) of a decaying error, from a fit of log |error| between high and low shares of its peak."""
    magnitude = np.abs(np.asarray(error, float))
    if not len(magnitude) or not np.all(np.isfinite(magnitude)) or magnitude.max() <= 0:
        raise ValueError("no decaying error to fit")
    peak = int(np.argmax(magnitude))
    tail, when = magnitude[peak:], time[peak:]
    begin = np.nonzero(tail < high * tail[0])[0]
    end = np.nonzero(tail < low * tail[0])[0]
    if not len(begin) or not len(end) or end[0] - begin[0] < 3:
        raise ValueError(f"fewer than 3 samples between {high:g} and {low:g} of the peak")
    slope = np.polyfit(when[begin[0]:end[0]], np.log(tail[begin[0]:end[0]]), 1)[0]
    if not slope < 0:
        raise ValueError("the error does not decay")
    return -1.0 / slope


def agrees(measured, predicted, band=TIMING_BAND):
    """Whether measured over predicted lies within the band, both positive and finite."""
    ratio = measured / predicted if predicted > 0 else math.nan
    return bool(measured > 0 and math.isfinite(ratio) and band[0] <= ratio <= band[1])


def exponential(tau, delay=0.0, step=1.0, stop=20e-9, points=4001):
    time = np.linspace(0.0, stop, points)
    return time, np.where(time < delay, 0.0, step * (1 - np.exp(-(time - delay) / tau)))


def test_decay_time_constant_of_an_exponential():
    time, values = exponential(0.3e-9)
    assert decay_time_constant(time, values - 1.0) == pytest.approx(0.3e-9, rel=1e-3)
    assert decay_time_constant(time, 1.0 - values) == pytest.approx(0.3e-9, rel=1e-3)


@pytest.mark.parametrize("error", [np.zeros(50), np.full(50, np.nan), np.linspace(0.1, 1.0, 50), np.array([1.0, 0.4, 0.01])])
def test_decay_time_constant_without_a_decay_fails(error):
    with pytest.raises(ValueError):
        decay_time_constant(np.arange(len(error)) * 1e-12, error)


def test_settled_after_counts_from_the_switch():
    # 7 time constants after the switch closes, whatever the driver's delay before it
    time, values = exponential(0.2e-9, delay=1.0e-9, step=0.6)
    gate = np.interp(time, [0.0, 0.95e-9, 1.05e-9, 20e-9], [1.8, 1.8, 0.0, 0.0])
    on = crossing(time, gate, 0.9, 0.0)
    assert on == pytest.approx(1.0e-9, rel=1e-6)
    assert settled_after(time, values, 0.6, 0.6, on, 20e-9) == pytest.approx(1.4e-9, rel=1e-3)


def test_settled_after_fails_when_unsettled_or_garbled():
    time, values = exponential(5e-9, step=0.6)
    with pytest.raises(ValueError):
        settled_after(time, values, 0.6, 0.6, 0.0, 20e-9)
    time, values = exponential(0.2e-9, step=0.6)
    values[100] = np.nan
    with pytest.raises(ValueError):
        settled_after(time, values, 0.6, 0.6, 0.0, 20e-9)
    with pytest.raises(ValueError):
        crossing(time, np.full_like(time, 1.8), 0.9, 0.0)
    with pytest.raises(ValueError):
        crossing(time, np.where(time < 1.0e-9, 1.8, np.nan), 0.9, 0.0)


@pytest.mark.parametrize("measured, passed", [(0.699, False), (0.701, True), (1.399, True), (1.401, False)])
def test_agrees_just_past_the_band(measured, passed):
    assert agrees(measured, 1.0) is passed


@pytest.mark.parametrize("measured, predicted", [(math.nan, 1.0), (1.0, math.nan), (1.0, 0.0), (-1.0, -1.0), (math.inf, 1.0)])
def test_agrees_fails_on_garbled_figures(measured, predicted):
    assert agrees(measured, predicted) is False


# quantizer in calibration

CAL_DECK = """quantizer calibration mode straight after a full-scale sample, tt
{header}
.include {library}
.option klu
Vdd vdd 0 1.8
Vss vss 0 0
Vrefp vrefp 0 1.5
Vrefn vrefn 0 0.3
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 0
Vinp vinp 0 1.5
Vinn vinn 0 0.3
Vtrack track 0 pwl(0 1.8 15n 1.8 15.1n 0 30n 0 30.1n 1.8)
Vcal cal 0 pwl(0 0 30n 0 30.1n 1.8)
Vtermp term_p 0 0
Vtermn term_n 0 pwl(0 0 22n 0 22.1n 1.8)
{controls}
.ic v(topp)=0.9 v(topn)=0.9
Xdut vinp vinn vrefp vrefn vcm ibias clk track {dac_p} {dac_n} {dac_en} term_p term_n cal {trim} outp outn valid topp topn
+ vdd vss quantizer
.control
set num_threads=1
tran 50p 45n 0 50p
wrdata waves.txt {vectors}
.endc
.end
"""
TOP_GATES = ["xdut.tn", "xdut.tp"]
BOOSTED = ["xdut.gp", "xdut.gn"]
CAL_NODES = ["topp", "topn"] + [f"xdut.b{side}{bit}" for side in "pn" for bit in "43210t"] + BOOSTED + TOP_GATES


@pytest.fixture(scope="module")
def calibration_run(library_file, tmp_path_factory):
    # the MSB groups and the negative terminating unit sit at the references after a full-scale sample, then cal
    # rises with track high
    controls = []
    for bit in range(5):
        controls.append(f"Ven{bit} dac_en{bit} 0 " + ("pwl(0 0 20n 0 20.1n 1.8)" if bit == 4 else "0"))
        controls.append(f"Vp{bit} dac_p{bit} 0 0")
        controls.append(f"Vn{bit} dac_n{bit} 0 1.8")
        controls.append(f"Vt{bit} trim{bit} 0 {1.8 if bit == 4 else 0}")
    deck = CAL_DECK.format(header=spice.corner_header(QUANTIZER, "tt", 27).rstrip(), library=library_file,
                           controls="\n".join(controls),
                           dac_p=" ".join(f"dac_p{bit}" for bit in range(5)),
                           dac_n=" ".join(f"dac_n{bit}" for bit in range(5)),
                           dac_en=" ".join(f"dac_en{bit}" for bit in range(5)),
                           trim=" ".join(f"trim{bit}" for bit in range(5)),
                           vectors=" ".join(f"v({node})" for node in CAL_NODES))
    folder = tmp_path_factory.mktemp("calibration")
    print("quantizer: full-scale sample, MSB group to the references, then cal with track high")
    spice.run(deck, folder)
    return read_waves(folder / "waves.txt", CAL_NODES)


def last_on(time, on):
    """Time of the last sample at which a switch is on."""
    return float(time[np.nonzero(on)[0][-1]])


def test_top_plates_open_before_the_input_switches(calibration_run):
    waves = calibration_run
    sample = window(waves, 10, 20)
    time = waves["time"][sample]
    top = {}
    for side in "pn":
        plate = waves[f"top{side}"][sample]
        nmos = waves["xdut.tn"][sample] - np.minimum(plate, 0.9) > ON_VOLTS
        pmos = np.maximum(plate, 0.9) - waves["xdut.tp"][sample] > ON_VOLTS
        top[side] = last_on(time, nmos | pmos)
    inputs = {}
    for side, sampled in (("p", 0.3), ("n", 1.5)):
        for bit in "43210t":
            plate = waves[f"xdut.b{side}{bit}"][sample]
            inputs[f"{side}{bit}"] = last_on(time, waves[f"xdut.g{side}"][sample] - np.minimum(plate, sampled) > ON_VOLTS)
    top = max(top.values())
    first = min(inputs, key=inputs.get)
    print(f"track falls at 15 ns: top-plate switches open by {top * 1e9:.3f} ns, the first input switch ({first}) "
          f"opens at {inputs[first] * 1e9:.3f} ns, {(inputs[first] - top) * 1e12:.0f} ps later")
    assert inputs[first] > top


def test_calibration_mode(calibration_run):
    waves = calibration_run
    before = {node: level(waves, node, 29.5) for node in ("xdut.bp4", "xdut.bn4", "xdut.bnt")}
    after = {node: level(waves, node, 44.5) for node in CAL_NODES if node not in TOP_GATES}
    print(f"before cal: bp4 {before['xdut.bp4']:.3f} V, bn4 {before['xdut.bn4']:.3f} V, bnt {before['xdut.bnt']:.3f} V; "
          "with cal: " + ", ".join(f"{node.replace('xdut.', '')} {value:.4f} V" for node, value in after.items())
          + f"; top plates differ by {(after['topp'] - after['topn']) * 1e6:.0f} uV")
    assert before["xdut.bp4"] == pytest.approx(0.3, abs=0.01) and before["xdut.bn4"] == pytest.approx(1.5, abs=0.01)
    assert before["xdut.bnt"] == pytest.approx(0.3, abs=0.01)
    for node, value in after.items():
        if node in BOOSTED:
            assert value < 0.05, f"{node} is {value:.3f} V, so an input switch is closed"
        else:
            assert value == pytest.approx(0.9, abs=1e-3), f"{node} is {value:.4f} V instead of vcm"
