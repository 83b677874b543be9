"""Static CMOS gates"""

from .elements import NFET, PFET


class Logic:
    """Static CMOS gates from the comparator's logic sizes; stacks are widened by their depth."""

    def __init__(self, cell, sizes):
        self.cell = cell
        self.n = sizes["clock_n"]
        self.p = sizes["clock_p"]
        self.group = "logic"

    def device(self, name, model, drain, gate, source, w, l, nf=1):
        self.cell.mosfet(self.group, name, model, drain, gate, source, {"w": w, "l": l, "nf": nf})

    def inv(self, name, a, y, strength=None, length=None):
        n, p = strength or (self.n, self.p)
        n_l = float(length or n["l"])
        p_l = float(length or p["l"])
        self.device(f"M{name}N", NFET, y, a, "vss", float(n["w"]), n_l, int(n["nf"]))
        self.device(f"M{name}P", PFET, y, a, "vdd", float(p["w"]), p_l, int(p["nf"]))

    def nand(self, name, inputs, y, strength=None):
        n, p = strength or (self.n, self.p)
        depth = len(inputs)
        node = "vss"
        for index, a in enumerate(reversed(inputs)):
            drain = y if index == depth - 1 else f"{name.lower()}s{index}"
            self.device(f"M{name}N{index}", NFET, drain, a, node, float(n["w"]) * depth, float(n["l"]), int(n["nf"]))
            node = drain
        for index, a in enumerate(inputs):
            self.device(f"M{name}P{index}", PFET, y, a, "vdd", float(p["w"]), float(p["l"]), int(p["nf"]))

    def nor(self, name, inputs, y, strength=None):
        n, p = strength or (self.n, self.p)
        depth = len(inputs)
        for index, a in enumerate(inputs):
            self.device(f"M{name}N{index}", NFET, y, a, "vss", float(n["w"]), float(n["l"]), int(n["nf"]))
        node = "vdd"
        for index, a in enumerate(inputs):
            drain = y if index == depth - 1 else f"{name.lower()}s{index}"
            self.device(f"M{name}P{index}", PFET, drain, a, node, float(p["w"]) * depth, float(p["l"]), int(p["nf"]))
            node = drain

    def chain(self, name, a, y, stages, length=None):
        node = a
        for index in range(stages):
            out = y if index == stages - 1 else f"{name.lower()}{index}"
            self.inv(f"{name}{index}", node, out, length=length)
            node = out

    def delay(self, name, a, y, stages, length, width):
        """Inverters that delay the rising edge of a: each stage's device that turns on as a rises is long and narrow.

        The long device is narrow, because the charge of its channel kicks the output past the rail when it turns off.
        """
        node = a
        for index in range(stages):
            out = y if index == stages - 1 else f"{name.lower()}{index}"
            n = (width, length) if index % 2 == 0 else (float(self.n["w"]), float(self.n["l"]))
            p = (float(self.p["w"]), float(self.p["l"])) if index % 2 == 0 else (width, length)
            self.device(f"M{name}{index}N", NFET, out, node, "vss", *n)
            self.device(f"M{name}{index}P", PFET, out, node, "vdd", *p)
            node = out
