"""Supply and area estimates"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sugtrim import equations as eq
from sugtrim import spice
from sugtrim.equations import SizingError
from sugtrim.kit import mim_parameters
from sugtrim.netlist.elements import NFET, PFET, Capacitor, Cell, Instance, Mosfet, write_library
from sugtrim.netlist.trim import PORTS as COMPARATOR_PORTS
from sugtrim.spice import SpiceError

TOP = "quantizer"
GLUE = "quantizer_logic"
RAILS = ("vdd", "vss")
REFERENCES = {"vrefp": "vrefp_v", "vrefn": "vrefn_v", "vcm": "vcm_v"}
INPUTS = ("vinp", "vinn")
EDGE_S = 0.1e-9
TRACK_START_S = 1e-9

# Inputs of the quantizer's own logic in each of its states; validc is the comparator's valid
GLUE_INPUTS = ("track", "cal", "validc")
GLUE_STATES = {
    "track": {"track": 1, "cal": 0, "validc": 0},
    "hold": {"track": 0, "cal": 0, "validc": 0},
    "valid": {"track": 0, "cal": 0, "validc": 1},
}

# Ports of a switching cell that move it: an enable, with the decision's two bits or
# without them for a terminating unit, which only ever goes to vrefn.
ENABLE, TERMINATE, BITS = "en", "term", ("bitp", "bitn")

# Operating points: whether the moved cells have moved (a: bitp high, b: bitn high) and the logic's state
OPERATING_POINTS = {"vcm": (None, "hold"), "valid": (None, "valid"), "a": ("a", "hold"), "b": ("b", "hold")}
MOVES = ("a", "b")

# Terminal charges and junction capacitances of a MOSFET at its operating point
TERMINALS = {"qd": "drain", "qg": "gate", "qs": "source", "qb": "body"}
JUNCTIONS = {"capbd": "drain", "capbs": "source"}
PARAMETERS = tuple(TERMINALS) + tuple(JUNCTIONS)

# A supply that sources a little in an operating point only leaks through a junction, so it counts as none.
LEAK_A = 1e-9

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
    """The top cell's own logic as one cell: its devices and, flattened, every instance that is not a switching cell,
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
    """switching, array, comparator or logic, from the instanced cell's ports, elements and pins.

    A switching cell is any other cell on a reference, on vcm or on an input.
    """
    if instance.subckt not in library:
        raise SizingError(f"no cell {instance.subckt} for {instance.name}")
    cell = library[instance.subckt]
    if cell.ports == COMPARATOR_PORTS:
        return "comparator"
    if cell.elements and all(isinstance(element, Capacitor) for element in cell.elements):
        return "array"
    if set(instance.pins) & (set(REFERENCES) | set(INPUTS)):
        return "switching"
    return "logic"


@dataclass
class Member:
    """One cell of the supply deck: its name, cell, deck net of each port, kind, and what moves it."""

    name: str
    cell: Cell
    pins: dict
    kind: str
    decision: int = None
    enable: str = None
    bits: tuple = ()
    plates: list = field(default_factory=list)

    def net(self, net):
        """Deck net of one of the cell's nets."""
        return self.pins[net] if net in self.pins else f"x{self.name}.{net}".lower()


def _deck_pins(name, ports, pins):
    found = {}
    for port, net in zip(ports, pins):
        found[port] = "0" if net == "vss" else f"vdd_{name.lower()}" if net == "vdd" else net
    return found


def decision_of(spec, instance, cell):
    """The decision that moves a switching cell, or None when nothing moves it.

    Group g moves on decision bits - 1 - g through its enable on dac_en<g>, and a
    terminating unit on the last decision through its own enable.
    """
    pins = dict(zip(cell.ports, instance.pins))
    if pins.get(ENABLE, "vss") != "vss":
        enable = pins[ENABLE]
        number = enable[len("dac_en"):]
        if not enable.startswith("dac_en") or not number.isdigit():
            raise SizingError(f"{instance.name}: enable on {enable}, not on a dac_en bit")
        decision = spec.bits - 1 - int(number)
        if not 1 <= decision < spec.bits:
            raise SizingError(f"{instance.name}: group {number} is moved by no decision of {spec.bits}")
        return decision
    if pins.get(TERMINATE, "vss") != "vss":
        return spec.bits
    return None


def plate_units(library, net, top=TOP):
    """DAC units whose bottom plate is on a net of the top cell."""
    count = 0
    for element in library[top].elements:
        if isinstance(element, Instance) and net in element.pins and _kind(library, element) == "array":
            array = library[element.subckt]
            port = array.ports[element.pins.index(net)]
            count += sum(1 for unit in array.elements if unit.bottom == port)
    return count


def members(spec, library, top=TOP):
    """The top cell's own logic and every switching cell, each a Member; the arrays as (instance, cell)."""
    glue = library[GLUE]
    found = [Member(GLUE, glue, _deck_pins(GLUE, glue.ports, glue.ports), "logic")]
    arrays = []
    for element in library[top].elements:
        if not isinstance(element, Instance):
            continue
        kind = _kind(library, element)
        cell = library[element.subckt]
        if kind == "array":
            arrays.append((element, cell))
        if kind != "switching":
            continue
        strays = [inner.name for inner in cell.elements if not isinstance(inner, (Mosfet, Capacitor))]
        if strays:
            raise SizingError(f"{cell.name} holds {', '.join(strays)}, which the supply estimate cannot count")
        member = Member(element.name, cell, _deck_pins(element.name, cell.ports, element.pins), kind,
                        decision_of(spec, element, cell))
        if member.decision is not None:
            member.enable = member.pins[ENABLE] if ENABLE in member.pins else member.pins[TERMINATE]
            if member.decision < spec.bits:
                missing = [port for port in BITS if port not in member.pins]
                if missing:
                    raise SizingError(f"{cell.name}: a moved group has no {', '.join(missing)} port")
                member.bits = tuple(member.pins[port] for port in BITS)
        member.plates = [net for net in element.pins if plate_units(library, net, top)]
        found.append(member)
    if len(found) == 1:
        raise SizingError(f"{top} holds no switching cells")
    if not any(member.bits for member in found):
        raise SizingError(f"{top}: no switching cell is moved by a decision")
    return found, arrays


def control_levels(spec, team, state):
    """Level (0 or 1) of every control net in one operating point, or at the start of tracking ("tracking")."""
    moved, logic = OPERATING_POINTS["a" if state == "tracking" else state]
    levels = dict(GLUE_STATES[logic])
    terminals = [member for member in team if member.enable and not member.bits]
    for member in team:
        if not member.enable:
            continue
        if member.bits:
            up, down = member.bits
            levels[up], levels[down] = int(moved != "b"), int(moved == "b")
            levels[member.enable] = int(moved is not None)
        else:
            # Each terminating unit moves in one of the two states, so that one of them moves a conversion.
            levels[member.enable] = int(moved is not None and terminals.index(member) % 2 == MOVES.index(moved))
    return levels


# the deck of one corner

def _model(device):
    return NFET if device.kind == "nfet" else PFET


def _parameter(instance, device, parameter):
    return f"@m.{instance}.x{device.name.lower()}.m{_model(device).lower()}[{parameter}]"


def _level(high, vdd):
    return f"{vdd:g}" if high else "0"


def supply_deck(spec, corner, library, subckt_path, track_time):
    """The quantizer without its comparator, every switching cell and its own logic on a supply of its own.

    A transient holds the cells from the end of a conversion through tracking,
    because an operating point cannot hold the bootstrap capacitors' charge. A
    charge meter on each supply integrates its current. Operating points then
    give every later state, each written to a file of its own.
    """
    vdd = corner.vdd
    team, arrays = members(spec, library)
    start = control_levels(spec, team, "tracking")
    tracking = dict(control_levels(spec, team, "vcm"), **GLUE_STATES["track"])
    # Step the sources rather than gmin: at ff_m40 dynamic gmin stepping fails before true gmin
    # stepping recovers, and ngspice's warning would void the run.
    lines = [f"supply estimate at {corner.name}, written by sugtrim size",
             spice.corner_header(spec, corner.process, corner.temp).rstrip(),
             ".option gminsteps=0",
             f".include {Path(subckt_path).resolve()}", "",
             "* references and the inputs at vcm"]
    lines += [f"V{name} {name} 0 {getattr(spec, key):g}" for name, key in REFERENCES.items()]
    lines += [f"V{name} {name} 0 {spec.vcm_v:g}" for name in INPUTS]

    # step the controls from the end of a conversion into tracking
    lines.append("* controls")
    for net in sorted(start):
        first, then = _level(start[net], vdd), _level(tracking[net], vdd)
        lines.append(f"V{net} {net} 0 dc {first} pwl(0 {first} {TRACK_START_S:g} {first} "
                     f"{TRACK_START_S + EDGE_S:g} {then})")

    # place every cell on its own supply with a charge meter
    lines.append("* switching cells and the quantizer's own logic")
    for member in team:
        supply = member.pins["vdd"]
        lines += [f"V{supply} {supply} 0 {vdd:g}",
                  f"x{member.name} {' '.join(member.pins[port] for port in member.cell.ports)} {member.cell.name}",
                  f"Fq_{member.name} 0 q_{member.name} V{supply} 1",
                  f"Cq_{member.name} q_{member.name} 0 1", f"Rq_{member.name} q_{member.name} 0 1e12",
                  f".ic v(q_{member.name})=0"]
    lines.append("* arrays")
    lines += [f"x{instance.name} {' '.join(instance.pins)} {cell.name}" for instance, cell in arrays]

    # leak every other net to vcm, so that the comparator's inputs have a DC path
    driven = set(REFERENCES) | set(INPUTS) | set(start) | {"0"}
    loose = sorted({net for member in team for net in member.pins.values()
                    if net not in driven and not net.startswith("vdd_")}
                   | {net for instance, _ in arrays for net in instance.pins if net not in driven})
    lines.append("* leaks")
    lines += [f"Rleak_{net} {net} vcm 1e12" for net in loose]

    # run the tracking transient, then every operating point
    probes = [_parameter(f"x{member.name.lower()}", device, parameter) for member in team
              for device in member.cell.mosfets for parameter in PARAMETERS]
    stop = TRACK_START_S + track_time
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "save all"]
    control += ["save " + " ".join(probes[index:index + 50]) for index in range(0, len(probes), 50)]
    control += [f"tran 1n {stop:g} {stop - 2e-9:g} 0.2n", "wrdata tracking.txt all"]
    for state in OPERATING_POINTS:
        control += [f"alter V{net} dc = {_level(level, vdd)}" for net, level in sorted(control_levels(spec, team, state).items())]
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
        name = name.lower()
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


# the estimate of one corner

def member_state(run, member, state):
    """One member in one operating point of a run, or at the end of tracking ("tracking")."""
    if state == "tracking":
        values, where = run["tracking"], run["folder"] / "tracking_end.txt"
    elif state not in run["points"]:
        raise SizingError(f"{run['folder']}: no operating point of {state}")
    else:
        values, where = run["points"][state], run["folder"] / f"{state}.txt"
    return State(values, f"x{member.name.lower()}", member.cell, member.pins, where)


def deck_charges(run, team, state, mim):
    """Charge (C) on every deck net in one state, from every member's devices and MiM capacitors."""
    charges = {}
    for member in team:
        found = net_charges(member_state(run, member, state), mim, keep=member.cell.ports)
        for net, charge in found.items():
            deck = member.net(net)
            charges[deck] = charges.get(deck, 0.0) + charge
    return charges


def net_owners(spec, library, team):
    """Member that charges each counted deck net: the one whose devices drive it.

    Rails, sources and the arrays' nets are left out, because the references and
    the inputs charge the plates. The comparator's valid counts with the logic
    that it drives.
    """
    _, arrays = members(spec, library)
    skipped = set(REFERENCES) | set(INPUTS) | set(control_levels(spec, team, "vcm")) | {"0"}
    skipped |= {net for instance, _ in arrays for net in instance.pins}
    skipped |= {member.pins["vdd"] for member in team}
    owners = {}
    for member in team:
        for device in member.cell.mosfets:
            driving = [device.drain, device.source] + ([device.body] if device.body not in member.cell.ports else [])
            for net in driving:
                if member.net(net) not in skipped:
                    owners.setdefault(member.net(net), member.name)
        for element in member.cell.elements:
            if isinstance(element, Capacitor):
                for net in element.nets:
                    if member.net(net) not in skipped:
                        owners.setdefault(member.net(net), member.name)
    owners["validc"] = GLUE
    loose = sorted({member.net(net) for member in team for net in member.cell.nets}
                   - skipped - set(owners))
    if loose:
        raise SizingError(f"no cell drives {', '.join(loose)}")
    return owners


def gained(before, after, nets):
    """Supply charge (C) of the nets of one member going from one state to the next."""
    return eq.switched_charge({net: before[net] for net in nets}, {net: after[net] for net in nets})


def _static(current, time, where):
    if -LEAK_A < current < 0:
        current = 0.0
    if current < 0:
        raise SizingError(f"{where}: the supply sources {-current * 1e9:.1f} nA")
    return eq.state_charge(current, time)


def member_charges(spec, corner, library, run):
    """Supply charge (C) of every member through one conversion, {name: {tracking, static, switched, references}}.

    A member is charged for the nets it drives. Moved cells count each move half
    the time, either state a or b.
    """
    team, _ = members(spec, library)
    mim = mim_parameters(spec, corner.process)
    period = 1 / (spec.clock_mhz * 1e6)
    comparing = spec.comparing_cycles * period
    owners = net_owners(spec, library, team)
    states = ("tracking",) + tuple(OPERATING_POINTS)
    charges = {state: deck_charges(run, team, state, mim) for state in states}
    found = {}
    for member in team:
        nets = [net for net, owner in owners.items() if owner == member.name]
        meter = f"q_{member.name.lower()}"
        if meter not in run["tracking"]:
            raise SizingError(f"{run['folder'] / 'tracking_end.txt'}: {meter} was not written")
        currents = {state: member_state(run, member, state).current() for state in OPERATING_POINTS}
        where = f"{run['folder']}: {member.name}"

        # count the edges out of tracking, and the moves or the comparator's valid
        switched = gained(charges["tracking"], charges["vcm"], nets)
        parts = {"tracking": -run["tracking"][meter], "references": 0.0}
        if member.kind == "logic":
            switched += spec.conversion_cycles * (gained(charges["vcm"], charges["valid"], nets)
                                                  + gained(charges["valid"], charges["vcm"], nets))
            static = _static(currents["vcm"], comparing, where)
        elif member.decision is None:
            static = _static(currents["vcm"], comparing, where)
        else:
            switched += sum(gained(charges["vcm"], charges[state], nets) for state in MOVES) / len(MOVES)
            _, at_vcm, at_reference = eq.group_state_times(member.decision, spec.tracking_cycles,
                                                           spec.comparing_cycles, period)
            static = _static(currents["vcm"], at_vcm, where) \
                + sum(_static(currents[state], at_reference, where) for state in MOVES) / len(MOVES)
            if "vrefp" in member.pins.values():
                units = sum(plate_units(library, net) for net in member.plates)
                unit = run["unit"]
                parts["references"] = eq.reference_charge(units * eq.mim_capacitance(unit[0], unit[1], *mim),
                                                          spec.vrefp_v, spec.vcm_v)
        parts.update(static=static, switched=switched)
        found[member.name] = parts
    return found


# runs

def run_corner(spec, corner, sizes, folder, library=None):
    """The supply deck of one corner, run: its folder, the tracking transient's end and every operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = library or quantizer_library(spec, sizes)
    team, arrays = members(spec, library)
    cells = [member.cell for member in team]
    cells += [cell for cell in {cell.name: cell for _, cell in arrays}.values()]
    subckt = folder / "supply_cells.spice"
    write_library(list({cell.name: cell for cell in cells}.values()), subckt, "supply cells", "sugtrim size")
    track_time = spec.tracking_cycles / (spec.clock_mhz * 1e6)
    deck = supply_deck(spec, corner, library, subckt, track_time)
    for stale in [folder / "tracking.txt", folder / "tracking_end.txt"] + [folder / f"{state}.txt" for state in OPERATING_POINTS]:
        stale.unlink(missing_ok=True)
    try:
        spice.run(deck, folder)
    except SpiceError as error:
        raise SizingError(f"{corner.name}: supply: {error}") from None

    # keep only the end of the tracking transient, which is all the estimate reads
    end = read_last(folder / "tracking.txt")
    (folder / "tracking_end.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in end.items()))
    (folder / "tracking.txt").unlink()
    return {"folder": folder, "tracking": end, "unit": (float(sizes["dac"]["unit"]["w"]), float(sizes["dac"]["unit"]["l"])),
            "points": {state: read_values(folder / f"{state}.txt") for state in OPERATING_POINTS}}


def corner_parts(spec, corner, library, run):
    """Supply current (A) of every part at one corner: switching cells while tracking, in their static states and
    through their edges, the top cell's logic, and the DAC's draw on vrefp."""
    rate = spec.rate_msps * 1e6
    team, _ = members(spec, library)
    kinds = {member.name: member.kind for member in team}
    totals = {part: 0.0 for part in PARTS}
    for name, parts in member_charges(spec, corner, library, run).items():
        if kinds[name] == "logic":
            totals["logic"] += parts["tracking"] + parts["static"] + parts["switched"]
        else:
            for part, charge in parts.items():
                totals[part] += charge
    return {part: charge * rate for part, charge in totals.items()}


def run_supply(spec, sizes, folder, jobs):
    """Supply current (A) of every part at every corner, {corner: {part: current}}, `jobs` corners at a time."""
    library = quantizer_library(spec, sizes)
    folder = Path(folder)

    def one(corner):
        run = run_corner(spec, corner, sizes, folder / corner.name, library)
        return corner_parts(spec, corner, library, run)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(one, corner) for corner in spec.corners}
        return {name: future.result() for name, future in futures.items()}


# one conversion of the whole quantizer

CONVERSION_DECK = """quantizer through one conversion at {corner}
{header}
.include {library}
.option klu gminsteps=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}u
Vclk clk 0 pulse(0 {vdd} {clock_delay:g} 50p 50p {clock_high:g} {period:g})
Vtrack track 0 {track}
Vcal cal 0 0
Vinp vinp 0 {vcm}
Vinn vinn 0 {vcm}
{sources}
.ic v(topp)={vcm} v(topn)={vcm}
Xdut {pins} {top}
.control
set num_threads=1
tran 50p {stop:g} 0 200p
meas tran q_vdd integ i(vdd) from={start:g} to={end:g}
meas tran q_vrefp integ i(vrefp) from={start:g} to={end:g}
.endc
.end
"""
CONVERSION_BEGIN_S = 5e-9
MOVE_DELAY_S = 1e-9


def _pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:g}" for moment, level in points) + ")"


def _edge(moment, start, end):
    return [(moment, start), (moment + EDGE_S, end)]


def conversion_deck(spec, corner, library, library_path):
    """Deck of the whole quantizer through one conversion from the references, as the SAR logic drives it.

    Every group moves a little after its decision, alternate groups up on the
    positive side, and the first terminating unit moves on the last decision.
    The previous conversion left every cell where this one leaves it.
    """
    from sugtrim.netlist.quantizer import PORTS

    vdd, period = corner.vdd, 1 / (spec.clock_mhz * 1e6)
    begin = CONVERSION_BEGIN_S
    conversion = spec.conversion_cycles * period
    team, _ = members(spec, library)
    terminals = [member for member in team if member.enable and not member.bits]
    sources = []
    for member in team:
        if not member.enable:
            continue
        move = begin + (spec.tracking_cycles + member.decision - 0.5) * period + MOVE_DELAY_S
        if member.bits:
            up, down = member.bits
            high = member.decision % 2 == 1
            sources += [f"V{up} {up} 0 {_level(high, vdd)}", f"V{down} {down} 0 {_level(not high, vdd)}"]
            sources.append(f"V{member.enable} {member.enable} 0 {_pwl([(0, vdd)] + _edge(begin, vdd, 0) + _edge(move, 0, vdd))}")
        elif member is terminals[0]:
            sources.append(f"V{member.enable} {member.enable} 0 {_pwl([(0, vdd)] + _edge(begin, vdd, 0) + _edge(move, 0, vdd))}")
        else:
            sources.append(f"V{member.enable} {member.enable} 0 0")
    sources += [f"Vt{bit} trim{bit} 0 {_level(bit == spec.trim_bits - 1, vdd)}" for bit in range(spec.trim_bits)]
    return CONVERSION_DECK.format(
        corner=corner.name, header=spice.corner_header(spec, corner.process, corner.temp).rstrip(),
        library=Path(library_path).resolve(), vdd=vdd, vrefp=spec.vrefp_v, vrefn=spec.vrefn_v, vcm=spec.vcm_v,
        ibias=spec.ibias_ua, clock_delay=begin + period / 2, clock_high=period / 2 - 50e-12, period=period,
        track=_pwl([(0, 0)] + _edge(begin, 0, vdd) + _edge(begin + spec.tracking_cycles * period, vdd, 0)),
        sources="\n".join(sources), pins=" ".join(PORTS), top=TOP, stop=begin + conversion + 1e-9,
        start=begin - 0.5e-9, end=begin + conversion - 0.5e-9)


def simulate_conversion(spec, corner, library, folder):
    """Supply current (A) of the whole quantizer through one conversion by transient, {vdd, vrefp}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = [cell for name, cell in library.items() if name != GLUE]
    write_library(cells, folder / "quantizer.spice", "quantizer", "sugtrim estimates")
    deck = conversion_deck(spec, corner, library, folder / "quantizer.spice")
    try:
        figures = spice.run(deck, folder, expect=["q_vdd", "q_vrefp"])
    except SpiceError as error:
        raise SizingError(f"{corner.name}: conversion: {error}") from None
    conversion = spec.conversion_cycles / (spec.clock_mhz * 1e6)
    return {"vdd": -figures["q_vdd"] / conversion, "vrefp": -figures["q_vrefp"] / conversion}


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
