"""Netlist elements"""

from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_MODELS = (NFET, PFET, MIM)


def number(value):
    """A size as SPICE text, at most four decimals and no trailing zeros."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


@dataclass
class Mosfet:
    """One MOSFET; w is the total width of all nf fingers, in um."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    nf: int = 1

    @property
    def kind(self):
        return "nfet" if self.model == NFET else "pfet"

    @property
    def finger_width(self):
        return self.w / self.nf

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)

    def spice(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{self.model} w={number(self.w)} l={number(self.l)} nf={self.nf}")


@dataclass
class Capacitor:
    """One cap_mim_m3_1; top is c0, the capm plate reached through via3 from met4."""

    name: str
    top: str
    bottom: str
    w: float
    l: float

    @property
    def nets(self):
        return (self.top, self.bottom)

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} {MIM} w={number(self.w)} l={number(self.l)}"


@dataclass
class Instance:
    name: str
    subckt: str
    pins: list

    @property
    def nets(self):
        return tuple(self.pins)

    def spice(self):
        return f"X{self.name} {' '.join(self.pins)} {self.subckt}"


@dataclass
class Cell:
    """A subcircuit: its elements, and the named groups that order them in the netlist."""

    name: str
    ports: list
    elements: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)

    def add(self, group, element):
        self.elements.append(element)
        self.groups.setdefault(group, []).append(element.name)
        return element.name

    def mosfet(self, group, name, model, drain, gate, source, size, body=None):
        """Adds a MOSFET of size (w, l, nf) with its body on the rail of its kind unless given."""
        if body is None:
            body = "vss" if model == NFET else "vdd"
        return self.add(group, Mosfet(name, model, drain, gate, source, body,
                                      float(size["w"]), float(size["l"]), int(size["nf"])))

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise KeyError(f"{self.name}: no element {name}")

    @property
    def mosfets(self):
        return [element for element in self.elements if isinstance(element, Mosfet)]

    @property
    def nets(self):
        names = set()
        for element in self.elements:
            names.update(element.nets)
        return names

    def count(self):
        """(MOSFETs, capacitors, instances) placed directly in this cell."""
        kinds = [type(element) for element in self.elements]
        return kinds.count(Mosfet), kinds.count(Capacitor), kinds.count(Instance)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for group, members in self.groups.items():
            lines.append(f"* {group}")
            lines.extend(self.element(name).spice() for name in members)
        return "\n".join(lines + [f".ends {self.name}"]) + "\n"


def write_spice(cell, path, generator="sugtrim netlist"):
    with open(path, "w") as handle:
        handle.write(f"* {cell.name}, written by {generator}\n")
        handle.write(cell.spice())


def write_library(cells, path, title, generator):
    with open(path, "w") as handle:
        handle.write(f"* {title}, written by {generator}\n")
        for cell in cells:
            handle.write("\n" + cell.spice())


def flat_count(cells, top):
    """(MOSFETs, capacitors) of top with its instances expanded."""
    by_name = {cell.name: cell for cell in cells}

    def walk(cell):
        mos, caps, _ = cell.count()
        for element in cell.elements:
            if isinstance(element, Instance):
                inner = walk(by_name[element.subckt])
                mos, caps = mos + inner[0], caps + inner[1]
        return mos, caps

    return walk(by_name[top])


def foreign_elements(text):
    """Element lines of a netlist that are not kit MOSFETs, MiM capacitors without mult, or defined subcircuits."""
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    allowed = {model.lower() for model in KIT_MODELS} | defined
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if not words[0].lower().startswith("x"):
            found.append(line)
            continue
        subckt = next((word for word in reversed(words) if "=" not in word), "").lower()
        parameters = {word.split("=", 1)[0].lower() for word in words if "=" in word}
        if subckt not in allowed or (subckt == MIM and parameters & {"mult", "m"}):
            found.append(line)
    return found
