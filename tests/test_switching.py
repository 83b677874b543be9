"""Bottom-plate switching, bootstrap and residue"""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from sugtrim import kit, size, sizing_op, spec, spice, switch_sizes
from sugtrim import equations as eq
from sugtrim.netlist import elements, quantizer, trim
from sugtrim.netlist.elements import Instance, Mosfet

from test_cells import TIMING_BAND, agrees, break_before_make, crossing, decay_time_constant, longest_above, settled_after

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = json.loads((CASES / "cells_sizes.json").read_text())
VDD = 1.8
STRESS_LIMIT = VDD + 0.1
ON_VOLTS = 0.3
MOSFETS_MAX = 500
LSB = 0.0375
STATIC_UA_MAX = 2.0
RUNS_AT_ONCE = 3

# Edges push a few logic nodes and the bootstrap's inner nodes up to about 0.2 V past the
# rails for some tens of ps, so every pair gets this peak and a bound on the time it spends
# above STRESS_LIMIT.
SPIKE_PEAK = VDD + 0.25
SPIKE_OVER_S = 100e-12

# The drain of the pull-down's upper cascode sits on the boosted gate, so its junction to
# the substrate holds the input plus vdd while tracking, as the boosted gate does in any
# bootstrap. It is printed and held below that level, not below VDD.
JUNCTION_EXEMPT = {("bootstrap", "MCU", "bulk-drain")}
JUNCTION_MAX = 1.5 + VDD + 0.1

PAIRS = {"gate-source": ("g", "s"), "gate-drain": ("g", "d"), "drain-source": ("d", "s"),
         "bulk-source": ("b", "s"), "bulk-drain": ("b", "d")}
CORNERS = [("tt", 27), ("ss", -40), ("ff", -40)]
SWITCHING = ("bootstrap", "terminal") + tuple(f"group{units}" for units in SIZES["dac"]["groups"])


@pytest.fixture(scope="module")
def library():
    return quantizer.library(SIZES, switch_sizes.support_sizes(SIZES, kit.mim_parameters(QUANTIZER, "tt")))


def write_cells(library, path, stub_comparator):
    """The quantizer library; a stub comparator holds only its outputs, so that the supply feeds the switching alone."""
    cells = [cell for cell in library if not (stub_comparator and cell.name == "comparator_trim")]
    elements.write_library(cells, path, "quantizer", "tests/test_switching.py")
    if stub_comparator:
        with open(path, "a") as handle:
            handle.write(f"\n.subckt comparator_trim {' '.join(trim.PORTS)}\nRo1 outp vss 1e9\nRo2 outn vss 1e9\n"
                         "Ro3 valid vss 1e9\n.ends comparator_trim\n")
    return path


# waveforms

def steps(levels, edge_ns=0.1):
    """A pwl source from (time in ns, level) pairs, with edges of edge_ns."""
    points = [(0.0, levels[0][1])]
    for when, value in levels[1:]:
        points += [(when, points[-1][1]), (round(when + edge_ns, 4), value)]
    return "pwl(" + " ".join(f"{when:g}n {value:g}" for when, value in points) + ")"


def read_waves(path, names):
    """Columns of an ngspice wrdata file: time and one value per name."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    return waves


def level(waves, name, at_ns):
    return float(np.interp(at_ns * 1e-9, waves["time"], waves[name]))


def mean_between(waves, name, start_ns, stop_ns):
    inside = (waves["time"] >= start_ns * 1e-9) & (waves["time"] <= stop_ns * 1e-9)
    return float(np.mean(waves[name][inside]))


def device_nodes(library, cells=SWITCHING):
    """(cell, device, label, terminal -> deck node) of every MOSFET of the switching cells and the quantizer's own."""
    by_name = {cell.name: cell for cell in library}

    def top(net):
        if net in quantizer.PORTS:
            return "0" if net == "vss" else net
        return f"xdut.{net}"

    found = []
    for element in by_name["quantizer"].elements:
        if isinstance(element, Mosfet):
            found.append(("quantizer", element.name, element.name, dict(zip("dgsb", map(top, element.nets)))))
        elif isinstance(element, Instance) and element.subckt in cells:
            cell = by_name[element.subckt]
            pins = dict(zip(cell.ports, element.pins))
            for device in cell.mosfets:
                nodes = {terminal: top(pins[net]) if net in pins else f"xdut.x{element.name.lower()}.{net}"
                         for terminal, net in zip("dgsb", device.nets)}
                kind = "group" if cell.name.startswith("group") else cell.name
                found.append((kind, device.name, f"{element.name}.{device.name}", nodes))
    return found


# device stress

def pair_stress(time, waves, devices, limit=STRESS_LIMIT):
    """(label, cell, device, pair, peak V, longest s above limit) of every terminal pair of every device."""
    rows = []
    for cell, device, label, nodes in devices:
        for pair, (first, second) in PAIRS.items():
            across = np.abs(waves[nodes[first]] - waves[nodes[second]])
            rows.append((label, cell, device, pair, float(across.max()), longest_above(time, across, limit)))
    return rows


def overstressed(rows, peak=SPIKE_PEAK, over_s=SPIKE_OVER_S, exempt=JUNCTION_EXEMPT):
    """Rows past the spike peak or longer than over_s above the limit, leaving out the exempt junctions."""
    return [row for row in rows if (row[1], row[2], row[3]) not in exempt and (row[4] > peak or row[5] > over_s)]


def spike(peak, width, start=1e-9, rise=10e-12, points=4001):
    """A trapezoid from 0 to peak with a flat top of width, on a 5 ns trace."""
    time = np.linspace(0.0, 5e-9, points)
    values = np.interp(time, [0.0, start, start + rise, start + rise + width, start + 2 * rise + width, 5e-9],
                       [0.0, 0.0, peak, peak, 0.0, 0.0])
    return time, values


@pytest.mark.parametrize("peak, width, passed", [
    (STRESS_LIMIT - 0.001, 4e-9, True), (STRESS_LIMIT + 0.001, 4e-9, False),
    (SPIKE_PEAK - 0.001, SPIKE_OVER_S - 15e-12, True), (SPIKE_PEAK + 0.001, 20e-12, False),
    (STRESS_LIMIT + 0.05, SPIKE_OVER_S + 5e-12, False)])
def test_stress_checker_just_past_each_bound(peak, width, passed):
    time, values = spike(peak, width)
    waves = {"a": values, "0": np.zeros_like(time)}
    devices = [("group", "MX", "SW4.MX", {"d": "a", "g": "0", "s": "0", "b": "0"})]
    rows = pair_stress(time, waves, devices)
    assert (overstressed(rows) == []) is passed


def test_stress_checker_exempts_only_the_named_junction():
    time, values = spike(3.2, 4e-9)
    waves = {"g": values, "0": np.zeros_like(time)}
    devices = [("bootstrap", "MCU", "BSTP.MCU", {"d": "g", "g": "0", "s": "0", "b": "0"})]
    found = {row[3] for row in overstressed(pair_stress(time, waves, devices))}
    assert found == {"gate-drain", "drain-source"}


# one quantizer, its comparator stubbed, at three corners

STRESS_DECK = """bottom-plate switching with full-scale input steps at {process} {temp} C
{header}
.include {library}
.option klu
Vdd vdd 0 1.8
Vss vss 0 0
Vrefp vrefp 0 1.5
Vrefn vrefn 0 0.3
Vcm vcm 0 0.9
Vibias ibias 0 0
Vclk clk 0 0
Vcal cal 0 0
Vinp vinp 0 {vinp}
Vinn vinn 0 {vinn}
Vtrack track 0 {track}
Vtermp term_p 0 {term_p}
Vtermn term_n 0 {term_n}
{controls}
* the top plates float until the first track
.ic v(topp)=0.9 v(topn)=0.9
Xdut {ports} quantizer
.control
set num_threads=1
tran 10p {stop}n 0 20p
wrdata waves.txt {vectors}
.endc
.end
"""

# The deck holds first, so that the bootstrap capacitors charge, then tracks three times for
# two clock cycles. Each conversion leaves the plates at the reference opposite to the next
# input: the positive side samples vinn, 1.5 V then 0.3 V, and sits at vrefn then vrefp
# before it. The inputs step while the plates hold, and vinp dips by 50 mV in the third
# tracking phase, so the input switches alone move the plates. The groups move half a clock
# cycle and a decision after track falls. Times in ns:
TRACKS = [(20, 70), (130, 180), (240, 290)]
INPUT_STEPS = (95, 205)
TERMINATING = {"p": (110, 130), "n": (220, 240)}
DIP = (250, 255, 0.05)
EN_DELAY_NS = 13.5
STOP_NS = 320


def stress_sources():
    high = VDD
    first, second = INPUT_STEPS
    track = steps([(0, 0)] + [edge for start, stop in TRACKS for edge in ((start, high), (stop, 0))])
    vinn = steps([(0, 0.3), (first, 1.5), (second, 0.3)])
    vinp = steps([(0, 1.5), (first, 0.3), (second, 1.5), (DIP[0], 1.5 - DIP[2]), (DIP[1], 1.5)], edge_ns=0.005)
    ends = [stop for _, stop in TRACKS]
    starts = [start for start, _ in TRACKS[1:]]
    enable = steps([(0, 0)] + [edge for stop, start in zip(ends, starts) for edge in ((stop + EN_DELAY_NS, high), (start, 0))]
                   + [(ends[-1] + EN_DELAY_NS, high)])
    dac_p = steps([(0, 0), (TRACKS[1][0] + 20, high), (TRACKS[2][0] + 20, 0)])
    dac_n = steps([(0, high), (TRACKS[1][0] + 20, 0), (TRACKS[2][0] + 20, high)])
    term_p = steps([(0, 0), (TERMINATING["p"][0], high), (TERMINATING["p"][1], 0)])
    term_n = steps([(0, 0), (TERMINATING["n"][0], high), (TERMINATING["n"][1], 0)])
    return {"track": track, "vinp": vinp, "vinn": vinn, "enable": enable, "dac_p": dac_p, "dac_n": dac_n,
            "term_p": term_p, "term_n": term_n}


PLATES = [f"xdut.b{side}{bit}" for side in "pn" for bit in "43210t"]


def run_stress(library, process, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_cells(library, folder / "quantizer.spice", stub_comparator=True)
    devices = device_nodes(library)
    nodes = sorted({node for *_, terminals in devices for node in terminals.values() if node != "0"}
                   | set(PLATES) | {"topp", "topn", "vinp", "vinn"})
    sources = stress_sources()
    controls = []
    for bit in range(5):
        controls += [f"Ven{bit} dac_en{bit} 0 {sources['enable']}", f"Vp{bit} dac_p{bit} 0 {sources['dac_p']}",
                     f"Vn{bit} dac_n{bit} 0 {sources['dac_n']}", f"Vt{bit} trim{bit} 0 0"]
    deck = STRESS_DECK.format(process=process, temp=temp, header=spice.corner_header(QUANTIZER, process, temp).rstrip(),
                              library=cells, controls="\n".join(controls), ports=" ".join(quantizer.PORTS),
                              stop=STOP_NS, vectors=" ".join(f"v({node})" for node in nodes) + " i(Vdd)",
                              **{key: sources[key] for key in ("vinp", "vinn", "track", "term_p", "term_n")})
    spice.run(deck, folder)
    waves = read_waves(folder / "waves.txt", nodes + ["idd"])
    waves["0"] = np.zeros_like(waves["time"])
    return waves, devices


@pytest.fixture(scope="module")
def stress_runs(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("switching")
    print(f"switching: full-scale steps both ways at {', '.join(f'{p} {t} C' for p, t in CORNERS)}, comparator stubbed")
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        runs = {f"{process}_{temp}": pool.submit(run_stress, library, process, temp, folder / f"{process}_{temp}")
                for process, temp in CORNERS}
        return {name: future.result() for name, future in runs.items()}


CORNER_NAMES = [f"{process}_{temp}" for process, temp in CORNERS]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_device_stress(stress_runs, corner):
    waves, devices = stress_runs[corner]
    rows = pair_stress(waves["time"], waves, devices)
    checked = [row for row in rows if (row[1], row[2], row[3]) not in JUNCTION_EXEMPT]
    worst = max(checked, key=lambda row: row[4])
    longest = max(checked, key=lambda row: row[5])
    junction = max(row[4] for row in rows if (row[1], row[2], row[3]) in JUNCTION_EXEMPT)
    inputs = max(row[4] for row in rows if row[2].startswith("MSI") and row[3].startswith("gate"))
    print(f"{corner}: worst pair {worst[0]} {worst[3]} {worst[4]:.3f} V ({worst[5] * 1e12:.0f} ps above "
          f"{STRESS_LIMIT:.1f} V); longest above {longest[0]} {longest[3]} {longest[5] * 1e12:.0f} ps at "
          f"{longest[4]:.3f} V peak; input switches {inputs:.3f} V gate to source or drain; pull-down cascode drain "
          f"junction {junction:.3f} V; {len(devices)} devices")
    assert overstressed(rows) == []
    assert junction <= JUNCTION_MAX


def plates_of(waves, side):
    return {bit: waves[f"xdut.b{side}{bit}"] for bit in "43210t"}


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_tracks_and_samples(stress_runs, corner):
    waves, _ = stress_runs[corner]
    (_, first), (_, second), _ = TRACKS
    step_first, step_second = INPUT_STEPS
    ends = {"p": [(first, 0.3), (second, 1.5)], "n": [(first, 1.5), (second, 0.3)]}
    errors = []
    for side, checks in ends.items():
        for stop, sampled in checks:
            errors += [abs(level(waves, f"xdut.b{side}{bit}", stop - 0.1) - sampled) for bit in "43210t"]
    tops = [abs(level(waves, top, stop - 0.1) - 0.9) for top in ("topp", "topn") for _, stop in TRACKS]

    # the top plates hold their samples while the inputs step
    held = [abs(level(waves, top, step + 14.9) - level(waves, top, step - 0.1))
            for top in ("topp", "topn") for step in INPUT_STEPS]
    vcm = [abs(level(waves, plate, stop + EN_DELAY_NS - 0.1) - 0.9) for plate in PLATES for stop in (first, second)]
    before_first, before_second = TRACKS[1][0] - 0.1, TRACKS[2][0] - 0.1
    references = ([abs(level(waves, f"xdut.bp{bit}", before_first) - 0.3) for bit in "43210t"]
                  + [abs(level(waves, f"xdut.bn{bit}", before_first) - 1.5) for bit in "43210"]
                  + [abs(level(waves, f"xdut.bp{bit}", before_second) - 1.5) for bit in "43210"]
                  + [abs(level(waves, f"xdut.bn{bit}", before_second) - 0.3) for bit in "43210t"]
                  + [abs(level(waves, "xdut.bnt", before_first) - 0.9), abs(level(waves, "xdut.bpt", before_second) - 0.9)])
    print(f"{corner}: plates within {max(errors) * 1e3:.3f} mV of the input at the end of tracking, top plates within "
          f"{max(tops) * 1e3:.3f} mV of vcm, top plates move {max(held) * 1e3:.3f} mV while the inputs step in hold, "
          f"plates within {max(vcm) * 1e3:.3f} mV of vcm before the first decision and {max(references) * 1e3:.3f} mV "
          "of their references")
    assert max(errors) < 1e-3 and max(tops) < 1e-3 and max(held) < 0.2e-3
    assert max(vcm) < 1e-3 and max(references) < 1e-3


def plate_states(waves, plate, sampled, gates):
    """Boolean traces of the switches on one plate; gates maps role to its gate nets."""
    low = lambda *values: np.minimum.reduce(values)
    high = lambda *values: np.maximum.reduce(values)
    voltage = waves[plate]
    vin = waves[sampled]
    rails = {name: np.full_like(voltage, value) for name, value in (("vrefp", 1.5), ("vrefn", 0.3), ("vcm", 0.9))}
    states = {
        "input": (waves[gates["input"]] - low(vin, voltage) > ON_VOLTS) | (waves["xdut.pcn"] - low(vin, voltage) > ON_VOLTS)
                 | (high(vin, voltage) - waves["xdut.pcb"] > ON_VOLTS),
        "vcm": (waves[gates["vcm_n"]] - low(rails["vcm"], voltage) > ON_VOLTS)
               | (high(rails["vcm"], voltage) - waves[gates["vcm_p"]] > ON_VOLTS),
        "vrefn": waves[gates["vrefn"]] - low(rails["vrefn"], voltage) > ON_VOLTS,
    }
    if "vrefp" in gates:
        states["vrefp"] = high(rails["vrefp"], voltage) - waves[gates["vrefp"]] > ON_VOLTS
    return states


def every_plate(waves):
    """(name, states) of every bottom plate."""
    for bit in range(5):
        cell = f"xdut.xsw{bit}."
        for side, sampled, vrefp, vrefn in (("p", "vinn", "gpa", "gnb"), ("n", "vinp", "gpb", "gna")):
            gates = {"input": f"xdut.g{side}", "vcm_n": cell + "gvn", "vcm_p": cell + "gvp",
                     "vrefp": cell + vrefp, "vrefn": cell + vrefn}
            yield f"b{side}{bit}", plate_states(waves, f"xdut.b{side}{bit}", sampled, gates)
    for side, sampled in (("p", "vinn"), ("n", "vinp")):
        cell = f"xdut.xswt{side}."
        gates = {"input": f"xdut.g{side}", "vcm_n": cell + "gvn", "vcm_p": cell + "gvp", "vrefn": cell + "gnn"}
        yield f"b{side}t", plate_states(waves, f"xdut.b{side}t", sampled, gates)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_break_before_make(stress_runs, corner):
    waves, _ = stress_runs[corner]
    found = {name: break_before_make(waves["time"], states) for name, states in every_plate(waves)}
    most = max(value[0] for value in found.values())
    tightest = min(found, key=lambda name: found[name][1])
    print(f"{corner}: at most {most} switch on at once on any plate, least gap {found[tightest][1] * 1e12:.0f} ps "
          f"({tightest}), over {len(found)} plates")
    assert most == 1 and found[tightest][1] > 0


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_no_static_current(stress_runs, corner):
    waves, _ = stress_runs[corner]
    tracking = -mean_between(waves, "idd", TRACKS[1][1] - 10, TRACKS[1][1] - 0.1) * 1e6
    holding = -mean_between(waves, "idd", TRACKS[2][0] - 10, TRACKS[2][0] - 0.1) * 1e6
    print(f"{corner}: switching supply {tracking:.3f} uA while tracking and {holding:.3f} uA while holding, "
          f"limit {STATIC_UA_MAX:g} uA")
    assert abs(tracking) < STATIC_UA_MAX and abs(holding) < STATIC_UA_MAX


# timing against the sizing at tt

@pytest.fixture(scope="module")
def switch_point(tmp_path_factory):
    """The sizing's operating point at tt_27 for the switches of SIZES, and the unit capacitor."""
    folder = tmp_path_factory.mktemp("switch_op")
    print(f"sizing operating point of the switches at tt_27 in {folder}")
    point = sizing_op.run_corner(QUANTIZER, QUANTIZER.corner("tt_27"), SIZES, size.CHOICES, folder)
    unit = SIZES["dac"]["unit"]
    return point, eq.mim_capacitance(unit["w"], unit["l"], *kit.mim_parameters(QUANTIZER, "tt"))


@pytest.mark.parametrize("bit", [4, 0])
def test_reference_settling_against_the_sizing(stress_runs, switch_point, bit):
    # The second conversion moves the positive plates from vcm to vrefp. The sizing leaves out
    # the drivers' delay, so the settling time runs from the gate's fall through mid-supply.
    waves, _ = stress_runs["tt_27"]
    point, c_unit = switch_point
    time_constants = size.CHOICES["settling_time_constants"]
    predicted = eq.settling_time(point["ron_vrefp"] * c_unit, time_constants)
    enable = TRACKS[1][1] + EN_DELAY_NS
    on = crossing(waves["time"], waves[f"xdut.xsw{bit}.gpa"], VDD / 2, enable * 1e-9)
    measured = settled_after(waves["time"], waves[f"xdut.bp{bit}"], 1.5, 0.6, on, (INPUT_STEPS[1] - 0.1) * 1e-9, time_constants)
    print(f"group {bit}: vcm to vrefp settles {time_constants:g} time constants {measured * 1e9:.3f} ns after its gate falls "
          f"({(on - enable * 1e-9) * 1e9:.3f} ns after en), predicted {predicted * 1e9:.3f} ns, ratio {measured / predicted:.2f}")
    assert agrees(measured, predicted)
    assert (on - enable * 1e-9) + measured < 10e-9


@pytest.mark.parametrize("bit", [4, 0])
def test_tracking_no_slower_than_the_sizing(stress_runs, switch_point, bit):
    # Every plate of the side follows the dip, so the top-plate switch that they share
    # counts, as in the sizing's tracking_tau at its input level nearest the dip.
    waves, _ = stress_runs["tt_27"]
    point, c_unit = switch_point
    start, stop, depth = DIP
    levels = sizing_op.input_levels(QUANTIZER, int(size.CHOICES["switch_samples"]))
    index = int(np.argmin([abs(value - (1.5 - depth / 2)) for value in levels]))
    predicted = eq.tracking_tau(point[f"ron_in{index}"], point["ron_top"], c_unit, int(SIZES["dac"]["units_per_side"]))
    measured = []
    for begin, end in ((start, stop), (stop, stop + 5)):
        inside = (waves["time"] >= begin * 1e-9) & (waves["time"] <= end * 1e-9)
        error = waves[f"xdut.bn{bit}"][inside] - waves["vinp"][inside]
        measured.append(decay_time_constant(waves["time"][inside], error))
    print(f"group {bit}: the plate follows a {depth * 1e3:.0f} mV dip and return with time constants "
          + " and ".join(f"{value * 1e12:.1f} ps" for value in measured)
          + f", predicted {predicted * 1e12:.1f} ps, ratios " + " and ".join(f"{value / predicted:.2f}" for value in measured))
    assert all(0 < value <= predicted * TIMING_BAND[1] for value in measured)


# device count

def test_mosfet_count(library):
    mos, caps = elements.flat_count(library, "quantizer")
    counts = {cell.name: cell.count()[0] for cell in library if cell.count()[0]}
    print(f"quantizer: {mos} MOSFETs and {caps} MiM capacitors flat; by cell " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    assert mos <= MOSFETS_MAX


def test_one_bootstrap_a_side_drives_every_input_switch(library):
    top = next(cell for cell in library if cell.name == "quantizer")
    bootstraps = [element for element in top.elements if isinstance(element, Instance) and element.subckt == "bootstrap"]
    assert sorted(element.pins[1] for element in bootstraps) == ["gn", "gp"]
    for element in top.elements:
        if isinstance(element, Instance) and element.subckt.startswith("group"):
            assert element.pins[4:6] == ["gp", "gn"]
        if isinstance(element, Instance) and element.subckt == "terminal":
            assert element.pins[2] == ("gp" if element.name == "SWTP" else "gn")


# residue after the sixth decision, at tt with the comparator

RESIDUE_DECK = """residue after the sixth decision at tt, input {level:+.5f} V{note}
{header}
.include {library}
.option klu
Vdd vdd 0 1.8
Vss vss 0 0
Vrefp vrefp 0 1.5
Vrefn vrefn 0 0.3
Vcm vcm 0 0.9
Ibias vdd ibias 10u
Vclk clk 0 pulse(0 1.8 12.5n 50p 50p 12.45n 25n)
Vcal cal 0 0
Vinp vinp 0 {vinp}
Vinn vinn 0 {vinn}
Vtrack track 0 {track}
{controls}
.ic v(topp)=0.9 v(topn)=0.9
Xdut {ports} quantizer
.control
set num_threads=1
tran 10p {stop}n 0 50p
let top_difference = v(topp) - v(topn)
meas tran sampled find top_difference at={sampled}n
meas tran residue find top_difference at={read}n
meas tran latched find top_difference at={latched}n
.endc
.end
"""
# Track falls at a falling clock edge, decision k is taken while clk is high from
# FIRST_DECISION_NS + 25 (k - 1) ns and moves the DAC MOVE_NS later, as valid does. The
# sample is read just before the first decision and the residue while clk is low after the
# sixth, and while the comparator still holds the sixth decision, which is when the SAR logic
# leaves the residue on the top plates.
TRACK_NS = (20, 75)
FIRST_DECISION_NS = 87.5
MOVE_NS = 3
SAMPLED_NS = 87
LATCHED_NS = 224
RESIDUE_NS = 236
RESIDUE_STOP_NS = 240


def ideal_conversion(level, swapped=False):
    """(group and terminating-unit moves, residue in LSB) of an ideal SAR; moves are (decision, outp) pairs."""
    residue = level / LSB
    moves = []
    for decision in range(1, 7):
        outp = residue > 0
        moves.append((decision, outp))
        if decision < 6:
            residue += -(2 ** (5 - decision)) if outp else 2 ** (5 - decision)
        else:
            positive = outp != swapped
            residue += -0.5 if positive else 0.5
    return moves, residue


def residue_within(residue_v, attenuation):
    """Whether the differential top-plate residue lies within half an LSB scaled by the attenuation."""
    return bool(abs(residue_v) <= 0.5 * LSB * attenuation)


def test_ideal_residue_stays_within_half_an_lsb():
    for level in np.linspace(-1.19, 1.19, 477):
        assert abs(ideal_conversion(level)[1]) <= 0.5 + 1e-9
        assert abs(ideal_conversion(level, swapped=True)[1]) > 0.5


def test_residue_check_fails_a_swapped_side():
    _, right = ideal_conversion(0.3 + 0.3 * LSB)
    _, wrong = ideal_conversion(0.3 + 0.3 * LSB, swapped=True)
    assert residue_within(right * LSB * 0.81, 0.81) and not residue_within(wrong * LSB * 0.81, 0.81)


def residue_deck(library_path, level, swapped):
    moves, _ = ideal_conversion(level, swapped)
    high = VDD
    controls = []
    for decision, outp in moves[:5]:
        bit = 5 - decision
        at = FIRST_DECISION_NS + 25 * (decision - 1) + MOVE_NS
        controls += [f"Ven{bit} dac_en{bit} 0 {steps([(0, 0), (at, high)])}",
                     f"Vp{bit} dac_p{bit} 0 {steps([(0, high), (at, 0 if outp else high)])}",
                     f"Vn{bit} dac_n{bit} 0 {steps([(0, 0), (at, high if outp else 0)])}"]
    _, outp = moves[5]
    at = FIRST_DECISION_NS + 25 * 5 + MOVE_NS
    positive = outp != swapped
    controls += [f"Vtermp term_p 0 {steps([(0, 0), (at, high)]) if positive else 0}",
                 f"Vtermn term_n 0 {0 if positive else steps([(0, 0), (at, high)])}"]
    controls += [f"Vt{bit} trim{bit} 0 {high if bit == 4 else 0}" for bit in range(5)]
    return RESIDUE_DECK.format(level=level, note=", terminating unit on the wrong side" if swapped else "",
                               header=spice.corner_header(QUANTIZER, "tt", 27).rstrip(), library=library_path,
                               vinp=0.9 + level / 2, vinn=0.9 - level / 2,
                               track=steps([(0, 0), (TRACK_NS[0], high), (TRACK_NS[1], 0)]), controls="\n".join(controls),
                               ports=" ".join(quantizer.PORTS), stop=RESIDUE_STOP_NS, sampled=SAMPLED_NS, read=RESIDUE_NS,
                               latched=LATCHED_NS)


# Inputs across code 40, and one with the terminating unit switched on the wrong side
RESIDUE_LEVELS = [0.3 + LSB * share for share in (0.1, 0.3, 0.5, 0.7, 0.9)]
SWAPPED_LEVEL = RESIDUE_LEVELS[3]


@pytest.fixture(scope="module")
def residue_runs(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("residue")
    cells = write_cells(library, folder / "quantizer.spice", stub_comparator=False)
    cases = [(level, False) for level in RESIDUE_LEVELS] + [(SWAPPED_LEVEL, True)]
    print(f"residue: {len(cases)} conversions at tt with ideal decisions, one with the terminating unit swapped")

    def one(index, level, swapped):
        return spice.run(residue_deck(cells, level, swapped), folder / f"case{index}", expect=["sampled", "residue", "latched"])

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        runs = [pool.submit(one, index, level, swapped) for index, (level, swapped) in enumerate(cases)]
        return [(level, swapped, future.result()) for (level, swapped), future in zip(cases, runs)]


def test_residue_across_one_code(residue_runs):
    for level, swapped, figures in residue_runs:
        attenuation = figures["sampled"] / level
        _, ideal = ideal_conversion(level, swapped)
        measured = figures["residue"] / (LSB * attenuation)
        latched = figures["latched"] / (LSB * attenuation)
        print(f"input {level * 1e3:+.2f} mV{' (swapped)' if swapped else ''}: attenuation {attenuation:.4f}, residue "
              f"{figures['residue'] * 1e3:+.3f} mV = {measured:+.3f} LSB after attenuation, ideal {ideal:+.3f} LSB; "
              f"{figures['latched'] * 1e3:+.3f} mV = {latched:+.3f} LSB while the comparator holds the sixth decision")
        assert 0.78 <= attenuation <= 0.84
        assert residue_within(figures["residue"], attenuation) is not swapped
        assert residue_within(figures["latched"], attenuation) is not swapped
        assert measured == pytest.approx(ideal, abs=0.05) and latched == pytest.approx(ideal, abs=0.05)
