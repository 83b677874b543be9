"""Supply and area estimates"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sugtrim import equations as eq
from sugtrim import spice
from sugtrim.equations import SizingError
from sugtrim.kit import mim_parameters
from sugtrim.netlist.elements import NFET, PFET, Capacitor, Cell, Instance, Mosfet, write_library
from sugtrim.netlist.switches import PORTS as SWITCH_PORTS
from sugtrim.netlist.trim import PORTS as COMPARATOR_PORTS
from sugtrim.spice import SpiceError

TOP = "quantizer"
GLUE = "quantizer_logic"
RAILS = ("vdd", "vss")
REFERENCES = {"vrefp": "vrefp_v", "vrefn": "vrefn_v", "vcm": "vcm_v"}

# Control levels of a bottom-plate switch cell in each state it holds
CONTROLS = ("trkb", "hold", "late", "en", "bit")
STATES = {
    "precharge": {"trkb": 0, "hold": 0, "late": 0, "en": 0, "bit": 0},
    "vcm": {"trkb": 1, "hold": 1, "late": 0, "en": 0, "bit": 0},
    "vrefp": {"trkb": 1, "hold": 1, "late": 0, "en": 1, "bit": 1},
    "vrefn": {"trkb": 1, "hold": 1, "late": 0, "en": 1, "bit": 0},
}
TRACKING = {"trkb": 0, "hold": 0, "late": 1, "en": 0, "bit": 0}
EDGE_S = 0.1e-9

# Inputs of the quantizer's own logic in each state; validc is the comparator's valid
GLUE_INPUTS = ("track", "cal", "validc")
GLUE_STATES = {
    "track": {"track": 1, "cal": 0, "validc": 0},
    "hold": {"track": 0, "cal": 0, "validc": 0},
    "valid": {"track": 0, "cal": 0, "validc": 1},
}

# Operating points of the supply deck: the switch cells' state and the logic's state in each
OPERATING_POINTS = (("precharge", "track"), ("vcm", "hold"), ("vrefp", "valid"), ("vrefn", "hold"))

# Terminal charges and junction capacitances of a MOSFET at its operating point
TERMINALS = {"qd": "drain", "qg": "gate", "qs": "source", "qb": "body"}
JUNCTIONS = {"capbd": "drain", "capbs": "source"}
PARAMETERS = tuple(TERMINALS) + tuple(JUNCTIONS) + ("cgg",)

# Parts of the supply estimate, the comparator's first
PARTS = ("tracking", "static", "switched", "logic", "references")
SUPPLY_PARTS = ("tail", "bias", "trim", "latch") + PARTS


# the netlist as drawn

def quantizer_library(spec, sizes):
    """The quantizer's cells by name, with its own logic as a cell of its own."""
    # Import these here, because switch_sizes reads size.CHOICES and size imports this module.
    from sugtrim.netlist.quantizer import library as quantizer_cells
    from sugtrim.switch_sizes import support_sizes

    support = support_sizes(sizes, mim_parameters(spec, "tt"))
    library = {cell.name: cell for cell in quantizer_cells(sizes, support)}
    library[GLUE] = glue_cell(library)
    return library


def glue_cell(library, top=TOP):
    """The top cell's own logic as one cell: its devices and, flattened, every instance that is not a switch cell,
    a capacitor array or the comparator. Its ports are the nets it shares with the rest of the top cell."""
    cell = library[top]
    glue = Cell(GLUE, [])
    shared = set(cell.ports)

    def flatten(instance):
        inner = library[instance.subckt]
        nets = dict(zip(inner.ports, instance.pins))
        for element in inner.elements:
            if not isinstance(element, Mosfet):
                raise SizingError(f"{top}: {instance.name} holds {element.name}, which the logic estimate cannot count")
            rename = {net: nets.get(net, f"{instance.name.lower()}_{net}") for net in element.nets}
            glue.add("logic", Mosfet(f"{instance.name}_{element.name}", element.model, rename[element.drain],
                                     rename[element.gate], rename[element.source], rename[element.body],
                                     element.w, element.l, element.nf))

    for element in cell.elements:
        if isinstance(element, Mosfet):
            glue.add("logic", element)
        elif isinstance(element, Instance):
            if _kind(library, element) == "logic":
                flatten(element)
            else:
                shared.update(element.pins)
    glue.ports = sorted(net for net in glue.nets if net in shared)
    missing = [net for net in GLUE_INPUTS + RAILS if net not in glue.ports]
    if missing:
        raise SizingError(f"{top}: its own logic does not reach {', '.join(missing)}")
    return glue


def _kind(library, instance):
    """switch, array, comparator or logic, from the instanced cell's ports and elements."""
    if instance.subckt not in library:
        raise SizingError(f"no cell {instance.subckt} for {instance.name}")
    cell = library[instance.subckt]
    if cell.ports == SWITCH_PORTS:
        return "switch"
    if cell.ports == COMPARATOR_PORTS:
        return "comparator"
    if cell.elements and all(isinstance(element, Capacitor) for element in cell.elements):
        return "array"
    return "logic"


def switch_instances(library, top=TOP):
    """Bottom-plate switch instances of the top cell, each with its cell."""
    found = [(element, library[element.subckt]) for element in library[top].elements
             if isinstance(element, Instance) and _kind(library, element) == "switch"]
    if not found:
        raise SizingError(f"{top} holds no bottom-plate switch cells")
    return found


def switch_cells(library, top=TOP):
    names = sorted({cell.name for _, cell in switch_instances(library, top)})
    return [library[name] for name in names]


def pin(instance, cell, port):
    return instance.pins[cell.ports.index(port)]


def decision_of(spec, instance, cell):
    """The decision that moves this switch's group (group g moves on decision bits - 1 - g), or None when its enable is tied low."""
    enable = pin(instance, cell, "en")
    if enable == "vss":
        return None
    number = enable[len("dac_en"):]
    if not enable.startswith("dac_en") or not number.isdigit():
        raise SizingError(f"{instance.name}: enable on {enable}, not on a dac_en bit")
    decision = spec.bits - 1 - int(number)
    if not 1 <= decision < spec.bits:
        raise SizingError(f"{instance.name}: group {number} is moved by no decision of {spec.bits}")
    return decision


def plate_units(library, instance, cell, top=TOP):
    """DAC units whose bottom plate is on this switch's plate."""
    plate = pin(instance, cell, "plate")
    count = 0
    for element in library[top].elements:
        if isinstance(element, Instance) and plate in element.pins and element.subckt in library:
            array = library[element.subckt]
            port = array.ports[element.pins.index(plate)]
            count += sum(1 for unit in array.elements if isinstance(unit, Capacitor) and unit.bottom == port)
    return count


# the deck of one corner

def _model(device):
    return NFET if device.kind == "nfet" else PFET


def _parameter(instance, device, parameter):
    return f"@m.{instance}.x{device.name.lower()}.m{_model(device).lower()}[{parameter}]"


def _level(high, vdd):
    return f"{vdd:g}" if high else "0"


def _switch_pins(cell):
    """Deck nets of a switch cell's ports: shared references, input and controls, a plate and a supply of its own."""
    pins = {port: port for port in cell.ports}
    pins.update(plate=f"plate_{cell.name}", vdd=f"vdd_{cell.name}", vss="0")
    return pins


def _glue_pins(glue):
    pins = {}
    for port in glue.ports:
        if port == "vdd":
            pins[port] = f"vdd_{GLUE}"
        elif port == "vss":
            pins[port] = "0"
        elif port in REFERENCES:
            pins[port] = port
        else:
            pins[port] = f"{port}_{GLUE}"
    return pins


def supply_deck(spec, corner, library, subckt_path, track_time):
    """Every switch cell and the top cell's logic, in one deck.

    A transient holds the switch cells from their pre-charge state through the
    tracking time with the boost requested, because an operating point cannot
    hold the bootstrap capacitor's charge. A charge meter on each cell's supply
    integrates its current. Operating points then give every static state,
    each written to a file of its own.
    """
    vdd = corner.vdd
    cells = switch_cells(library)
    glue = library[GLUE]
    lines = [f"supply estimate at {corner.name}, written by sugtrim size",
             spice.corner_header(spec, corner.process, corner.temp).rstrip(),
             f".include {Path(subckt_path).resolve()}", "",
             "* references and the input at vcm"]
    lines += [f"V{name} {name} 0 {getattr(spec, key):g}" for name, key in REFERENCES.items()]
    lines += [f"Vin in 0 {spec.vcm_v:g}", ""]

    # hold the switch cells from pre-charge into tracking, with a charge meter on each supply
    lines.append("* switch cells")
    for port in CONTROLS:
        start, end = _level(STATES["precharge"][port], vdd), _level(TRACKING[port], vdd)
        lines.append(f"V{port} {port} 0 dc {start} pwl(0 {start} {EDGE_S:g} {start} {2 * EDGE_S:g} {end})")
    for cell in cells:
        pins = _switch_pins(cell)
        lines += [f"V{pins['vdd']} {pins['vdd']} 0 {vdd:g}",
                  f"x{cell.name} {' '.join(pins[port] for port in cell.ports)} {cell.name}",
                  f"Fq_{cell.name} 0 q_{cell.name} V{pins['vdd']} 1",
                  f"Cq_{cell.name} q_{cell.name} 0 1", f"Rq_{cell.name} q_{cell.name} 0 1e12",
                  f".ic v(q_{cell.name})=0"]

    # add the top cell's logic
    lines.append("* top-cell logic")
    pins = _glue_pins(glue)
    for port, net in pins.items():
        if port in GLUE_INPUTS:
            lines.append(f"V{net} {net} 0 {_level(GLUE_STATES['hold'][port], vdd)}")
        elif port not in RAILS and port not in REFERENCES:
            # Outputs and the top plates leak to vcm, so that every node has a DC path.
            lines.append(f"R{net} {net} vcm 1e12")
    lines += [f"V{pins['vdd']} {pins['vdd']} 0 {vdd:g}", f"x{GLUE} {' '.join(pins[port] for port in glue.ports)} {GLUE}"]

    # run the tracking transient, then every operating point
    probes = [_parameter(f"x{cell.name}", device, parameter) for cell in cells + [glue] for device in cell.mosfets
              for parameter in PARAMETERS]
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "save all"]
    control += ["save " + " ".join(probes[index:index + 50]) for index in range(0, len(probes), 50)]
    control += [f"tran 1n {track_time:g}", "wrdata tracking.txt all"]
    for state, logic in OPERATING_POINTS:
        control += [f"alter V{port} dc = {_level(STATES[state][port], vdd)}" for port in CONTROLS]
        control += [f"alter V{pins[port]} dc = {_level(GLUE_STATES[logic][port], vdd)}" for port in GLUE_INPUTS]
        control += ["op", f"print all > {state}.txt"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def read_values(path):
    """name -> value of a file that `print all` wrote after an operating point."""
    values = {}
    try:
        text = Path(path).read_text()
    except OSError:
        raise SizingError(f"{path} was not written") from None
    for line in text.splitlines():
        name, equals, rest = line.partition(" = ")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(rest.split()[0])
        except (ValueError, IndexError):
            raise SizingError(f"{path}: {name.strip()} has no number: {line.strip()!r}") from None
    if not values:
        raise SizingError(f"{path} holds no values")
    return values


def read_last(path):
    """name -> value at the last time point of a file that `wrdata` wrote with its vector names."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError:
        raise SizingError(f"{path} was not written") from None
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]):
        raise SizingError(f"{path} holds no complete row of values")
    try:
        return {name.lower(): float(value) for name, value in zip(rows[0], rows[-1])}
    except ValueError:
        raise SizingError(f"{path}: its last row is not all numbers") from None


# charges

class State:
    """Node voltages and device figures of one cell instance in one state, read by the cell's own net names."""

    def __init__(self, values, instance, cell, pins, where):
        self.values, self.instance, self.cell, self.pins, self.where = values, instance, cell, pins, where

    def _value(self, name):
        if name not in self.values:
            raise SizingError(f"{self.where}: {name} was not printed")
        number = self.values[name]
        if not math.isfinite(number):
            raise SizingError(f"{self.where}: {name} = {number} is not a number")
        return number

    def voltage(self, net):
        if net in self.pins:
            top = self.pins[net]
            return 0.0 if top == "0" else self._value(top)
        return self._value(f"{self.instance}.{net}")

    def parameter(self, device, parameter):
        return self._value(_parameter(self.instance, device, parameter))

    def current(self):
        """Current (A) drawn from the cell's own supply."""
        return -self._value(f"v{self.pins['vdd']}#branch")


def net_charges(state, mim=None, keep=()):
    """Charge (C) on every inner net of a cell in one state: its devices' terminal charges and junctions, and its MiM capacitors.

    mim is the kit's (F/um2, width offset um). Ports are left out, except those named in keep.
    """
    cell = state.cell
    charges = {net: 0.0 for net in cell.nets}
    for device in cell.mosfets:
        nets = {"drain": device.drain, "gate": device.gate, "source": device.source, "body": device.body}
        for parameter, terminal in TERMINALS.items():
            charges[nets[terminal]] += state.parameter(device, parameter)
        for parameter, terminal in JUNCTIONS.items():
            held = abs(state.parameter(device, parameter)) * (state.voltage(nets[terminal]) - state.voltage(device.body))
            charges[nets[terminal]] += held
            charges[device.body] -= held
    for element in cell.elements:
        if isinstance(element, Capacitor):
            if mim is None:
                raise SizingError(f"{cell.name}: {element.name} needs the kit's MiM parameters")
            held = eq.mim_capacitance(element.w, element.l, *mim) * (state.voltage(element.top) - state.voltage(element.bottom))
            charges[element.top] += held
            charges[element.bottom] -= held
    return {net: charge for net, charge in charges.items() if net not in cell.ports or net in keep}


def input_capacitance(state, port):
    """Gate capacitance (F) that one input of a cell presents, from its devices' cgg."""
    return sum(abs(state.parameter(device, "cgg")) for device in state.cell.mosfets if device.gate == port)


# the estimate of one corner

def switch_state(run, cell, state):
    """One switch cell in one state of a run: a static state, or the end of tracking."""
    if state == "tracking":
        return State(run["tracking"], f"x{cell.name}", cell, _switch_pins(cell), run["folder"] / "tracking_end.txt")
    if state not in STATES:
        raise SizingError(f"no switch state {state}")
    if state not in run["points"]:
        raise SizingError(f"{run['folder']}: no operating point of {state}")
    return State(run["points"][state], f"x{cell.name}", cell, _switch_pins(cell), run["folder"] / f"{state}.txt")


def logic_state(run, glue, state):
    """The top cell's logic in one of its states in a run."""
    found = [switch for switch, logic in OPERATING_POINTS if logic == state]
    if not found:
        raise SizingError(f"no logic state {state}")
    return State(run["points"][found[0]], f"x{glue.name}", glue, _glue_pins(glue), run["folder"] / f"{found[0]}.txt")


def cell_states(run, cell, mim):
    """Static current and net charges of each state, and the tracking charge, of one switch cell."""
    found = {"current": {}, "charges": {}}
    for state in STATES:
        one = switch_state(run, cell, state)
        found["current"][state] = one.current()
        found["charges"][state] = net_charges(one, mim)
    found["charges"]["tracking"] = net_charges(switch_state(run, cell, "tracking"), mim)
    meter = f"q_{cell.name}"
    if meter not in run["tracking"]:
        raise SizingError(f"{run['folder'] / 'tracking_end.txt'}: {meter} was not written")
    found["tracking"] = -run["tracking"][meter]
    return found


def group_times(spec, decision):
    """(tracking, at vcm, at a reference) in s for a switch moved by `decision`, or never moved (None)."""
    period = 1 / (spec.clock_mhz * 1e6)
    if decision is None:
        return spec.tracking_cycles * period, spec.comparing_cycles * period, 0.0
    return eq.group_state_times(decision, spec.tracking_cycles, spec.comparing_cycles, period)


def conversion_charge(states, times, moved=True, previous=None, bit=None):
    """Supply charge (C) of one switch cell through one conversion, as {tracking, static, switched}.

    times is (tracking, at vcm, at a reference) in s. A cell that is not moved
    sits at vcm from the end of tracking on. previous and bit name the
    reference before tracking and after the move; None averages vrefp and vrefn.
    """
    charges, current = states["charges"], states["current"]
    references = ("vrefp", "vrefn")
    before = (references if previous is None else (previous,)) if moved else ("vcm",)
    after = (references if bit is None else (bit,)) if moved else ()
    unknown = [state for state in before + after if state not in STATES]
    if unknown:
        raise SizingError(f"no switch state {', '.join(unknown)}")
    _, vcm_time, reference_time = times

    # count the edges into pre-charge, out of tracking and onto a reference
    switched = sum(eq.switched_charge(charges[state], charges["precharge"]) for state in before) / len(before)
    switched += eq.switched_charge(charges["tracking"], charges["vcm"])
    if after:
        switched += sum(eq.switched_charge(charges["vcm"], charges[state]) for state in after) / len(after)

    # weight the static states by their time
    static = eq.state_charge(current["vcm"], vcm_time)
    if after:
        static += sum(eq.state_charge(current[state], reference_time) for state in after) / len(after)
    else:
        static += eq.state_charge(current["vcm"], reference_time)
    return {"tracking": states["tracking"], "static": static, "switched": switched}


def logic_charge(spec, library, run):
    """Supply charge (C) of the top cell's own logic through one conversion, with the switch cells' inputs as its load.

    track rises and falls once a conversion, and the comparator's valid once every clock cycle.
    """
    glue = library[GLUE]
    period = 1 / (spec.clock_mhz * 1e6)
    loads = {}
    for instance, cell in switch_instances(library):
        vcm = switch_state(run, cell, "vcm")
        for port in CONTROLS:
            net = pin(instance, cell, port)
            if net in glue.ports and net not in RAILS:
                loads[net] = loads.get(net, 0.0) + input_capacitance(vcm, port)

    # The block's own inputs are driven from outside it, so only the nets it drives count.
    driven = [net for net in glue.ports if net not in RAILS and net not in REFERENCES and net not in GLUE_INPUTS[:2]]
    charges, currents = {}, {}
    for state in GLUE_STATES:
        one = logic_state(run, glue, state)
        found = net_charges(one, keep=driven)
        for net, capacitance in loads.items():
            found[net] += capacitance * one.voltage(net)
        charges[state], currents[state] = found, one.current()
    track = eq.switched_charge(charges["track"], charges["hold"]) + eq.switched_charge(charges["hold"], charges["track"])
    valid = eq.switched_charge(charges["hold"], charges["valid"]) + eq.switched_charge(charges["valid"], charges["hold"])
    static = eq.state_charge(currents["track"], spec.tracking_cycles * period) \
        + eq.state_charge(currents["hold"], spec.comparing_cycles * period)
    return track + spec.conversion_cycles * valid + static


# runs

def run_corner(spec, corner, sizes, folder, library=None):
    """The supply deck of one corner, run: its folder, the tracking transient's end and every operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = library or quantizer_library(spec, sizes)
    subckt = folder / "supply_cells.spice"
    write_library(switch_cells(library) + [library[GLUE]], subckt, "supply cells", "sugtrim size")
    track_time = spec.tracking_cycles / (spec.clock_mhz * 1e6)
    deck = supply_deck(spec, corner, library, subckt, track_time)
    for stale in [folder / "tracking.txt", folder / "tracking_end.txt"] + [folder / f"{state}.txt" for state in STATES]:
        stale.unlink(missing_ok=True)
    try:
        spice.run(deck, folder)
    except SpiceError as error:
        raise SizingError(f"{corner.name}: supply: {error}") from None

    # keep only the end of the tracking transient, which is all the estimate reads
    end = read_last(folder / "tracking.txt")
    (folder / "tracking_end.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in end.items()))
    (folder / "tracking.txt").unlink()
    return {"folder": folder, "tracking": end, "points": {state: read_values(folder / f"{state}.txt") for state in STATES}}


def corner_parts(spec, corner, library, run, unit):
    """Supply current (A) of every part at one corner: switch cells while tracking, in their static states and
    through their edges, the top cell's logic, and the DAC's draw on vrefp. unit is the DAC unit's (w, l) in um."""
    mim = mim_parameters(spec, corner.process)
    rate = spec.rate_msps * 1e6
    states = {cell.name: cell_states(run, cell, mim) for cell in switch_cells(library)}
    c_unit = eq.mim_capacitance(unit[0], unit[1], *mim)
    charges = {part: 0.0 for part in PARTS}
    for instance, cell in switch_instances(library):
        decision = decision_of(spec, instance, cell)
        parts = conversion_charge(states[cell.name], group_times(spec, decision), moved=decision is not None)
        for part, charge in parts.items():
            charges[part] += charge
        if decision is not None:
            charges["references"] += eq.reference_charge(plate_units(library, instance, cell) * c_unit,
                                                         spec.vrefp_v, spec.vcm_v)
    charges["logic"] = logic_charge(spec, library, run)
    return {part: charge * rate for part, charge in charges.items()}


def run_supply(spec, sizes, folder, jobs):
    """Supply current (A) of every part at every corner, {corner: {part: current}}, `jobs` corners at a time."""
    library = quantizer_library(spec, sizes)
    unit = (float(sizes["dac"]["unit"]["w"]), float(sizes["dac"]["unit"]["l"]))
    folder = Path(folder)

    def one(corner):
        run = run_corner(spec, corner, sizes, folder / corner.name, library)
        return corner_parts(spec, corner, library, run, unit)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(one, corner) for corner in spec.corners}
        return {name: future.result() for name, future in futures.items()}


def comparator_current(spec, corner, point, trim):
    """Supply current (A) of the trimmed comparator from the sizing's operating point: tail, bias, trim cells and latch.

    Every trim cell sinks its units on one output or the other, and the latch
    charges its nodes once every clock cycle.
    """
    for name in ("mt_id", "mtup0_id", "latch_c"):
        if name not in point:
            raise SizingError(f"{corner.name}: {name} is not in the operating point")
    return {"tail": point["mt_id"], "bias": spec.ibias_ua * 1e-6, "trim": sum(trim["cells"]) * point["mtup0_id"],
            "latch": eq.dynamic_current(point["latch_c"], corner.vdd, spec.clock_mhz * 1e6)}


# area

def footprints(cells, top, width_extra, length_extra):
    """Summed drawn footprints (um2) of every MOSFET under top, each finger grown by its gate ends and its contacts."""
    by_name = {cell.name: cell for cell in cells}

    def walk(cell):
        total = 0.0
        for element in cell.elements:
            if isinstance(element, Mosfet):
                total += eq.mos_area(element.w, element.l, element.nf, width_extra, length_extra)
            elif isinstance(element, Instance):
                if element.subckt not in by_name:
                    raise SizingError(f"{cell.name}: no cell {element.subckt} for {element.name}")
                total += walk(by_name[element.subckt])
        return total
    return walk(by_name[top])


def cell_area(cells, top, choices):
    """Estimated area (um2) of a cell as drawn.

    Every MOSFET takes its footprint times the drawn density. A cell that holds
    only capacitors is a unit array, odd-sized with a ring of dummy units, and
    any other MiM capacitor takes its plate and the spacing around it.
    """
    by_name = {cell.name: cell for cell in cells}
    spacing = choices["mim_spacing_um"]

    def walk(cell):
        mos = capacitors = 0.0
        for element in cell.elements:
            if isinstance(element, Mosfet):
                mos += eq.mos_area(element.w, element.l, element.nf, choices["mos_width_extra_um"],
                                   choices["mos_length_extra_um"])
            elif isinstance(element, Capacitor):
                capacitors += eq.mim_area(element.w, element.l, spacing)
            elif isinstance(element, Instance):
                if element.subckt not in by_name:
                    raise SizingError(f"{cell.name}: no cell {element.subckt} for {element.name}")
                inner = by_name[element.subckt]
                if inner.elements and all(isinstance(unit, Capacitor) for unit in inner.elements):
                    sides = {(unit.w, unit.l) for unit in inner.elements}
                    if len(sides) != 1 or next(iter(sides))[0] != next(iter(sides))[1]:
                        raise SizingError(f"{inner.name}: an array needs one square unit, not {sorted(sides)}")
                    capacitors += eq.array_area(len(inner.elements), next(iter(sides))[0], spacing)
                else:
                    inner_mos, inner_capacitors = walk(inner)
                    mos, capacitors = mos + inner_mos, capacitors + inner_capacitors
        return mos, capacitors

    if top not in by_name:
        raise SizingError(f"no cell {top}")
    mos, capacitors = walk(by_name[top])
    return choices["mos_drawn_density"] * mos + capacitors


def drawn_area(gds_path, cell_name=None):
    """Area (um2) of the bounding box of a GDS file's top cell, read with klayout.db."""
    import klayout.db as db

    path = Path(gds_path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SizingError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or (cell_name and tops[0].name != cell_name):
        raise SizingError(f"{path}: top cells {[top.name for top in tops]}, expected {cell_name or 'one'}")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise SizingError(f"{path}: {tops[0].name} is empty")
    return box.width() * box.height()


def drawn_overheads(gds_path):
    """(width extra, length extra) in um of the drawn fingers in a GDS file's top cell.

    The length extra is the least spacing of neighbouring gates of one row, a
    shared contacted diffusion. The width extra is how far the poly of a gate
    reaches past its diffusion at both ends, the median over the gates.
    """
    import klayout.db as db

    from sugtrim.layout.layers import LAYERS

    if not Path(gds_path).is_file():
        raise SizingError(f"{gds_path} is missing")
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.top_cells()[0]
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["poly"]))).merged()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).merged()
    gates = [polygon.bbox() for polygon in (poly & diffusion).each()]
    if not gates:
        raise SizingError(f"{gds_path}: no gates drawn")
    unit = layout.dbu

    reaches = []
    for gate in gates:
        column = poly & db.Region(db.Box(gate.left, gate.bottom - 10 ** 6, gate.right, gate.top + 10 ** 6))
        piece = next(polygon.bbox() for polygon in column.each() if polygon.bbox().overlaps(gate))
        reaches.append((piece.height() - gate.height()) * unit)
    reaches.sort()

    gaps = []
    rows = {}
    for gate in gates:
        rows.setdefault((gate.bottom, gate.top), []).append(gate)
    for members in rows.values():
        members.sort(key=lambda box: box.left)
        gaps += [(right.left - left.right) * unit for left, right in zip(members, members[1:])]
    if not gaps:
        raise SizingError(f"{gds_path}: no row holds two gates")
    return reaches[len(reaches) // 2], min(gaps)


def drawn_density(drawn, choices):
    """Density that the drawn cells give: their bounding boxes over their devices' footprints.

    drawn maps a cell name to (netlist cells, bounding box area um2); the
    result is the geometric mean over them.
    """
    areas, prints = {}, {}
    for name, (cells, area) in drawn.items():
        areas[name] = area
        prints[name] = footprints(cells, name, choices["mos_width_extra_um"], choices["mos_length_extra_um"])
    return eq.drawn_density(areas, prints)
