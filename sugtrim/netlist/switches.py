"""Bottom-plate switch and bootstrap netlists"""

from .elements import NFET, PFET, Capacitor, Cell
from .gates import Logic

GROUP_PORTS = ["inp", "inn", "platep", "platen", "gp", "gn", "vrefp", "vrefn", "vcm", "pcn", "pcb",
               "h", "vok", "en", "bitp", "bitn", "vdd", "vss"]
TERMINAL_PORTS = ["in", "plate", "g", "vrefn", "vcm", "pcn", "pcb", "h", "vok", "term", "vdd", "vss"]
BOOTSTRAP_PORTS = ["in", "g", "phib", "phid", "pd", "m1", "vdd", "vss"]


def _plate_switches(cell, side, sizes, gates):
    """Input, pre-charge, vcm and reference switches of one plate; gates maps each role to its gate net."""
    plate, sampled = f"plate{side}", f"in{side}"
    suffix = side.upper()
    cell.mosfet("input switches", f"MSI{suffix}", NFET, plate, f"g{side}", sampled, sizes["input"])
    cell.mosfet("pre-charge", f"MPCN{suffix}", NFET, plate, "pcn", sampled, sizes["precharge_n"])
    cell.mosfet("pre-charge", f"MPCP{suffix}", PFET, plate, "pcb", sampled, sizes["precharge_p"])
    cell.mosfet("vcm switches", f"MSVN{suffix}", NFET, plate, "gvn", "vcm", sizes["vcm_n"])
    cell.mosfet("vcm switches", f"MSVP{suffix}", PFET, plate, "gvp", "vcm", sizes["vcm_p"])
    if "vrefp" in gates:
        cell.mosfet("reference switches", f"MSP{suffix}", PFET, plate, gates["vrefp"], "vrefp", sizes["vrefp"])
    cell.mosfet("reference switches", f"MSN{suffix}", NFET, plate, gates["vrefn"], "vrefn", sizes["vrefn"])


def group_switches(sizes, support, units, name=None):
    """Both plates of one binary group and the one decoder that serves them.

    The plates follow their inputs through the boosted gates gp and gn and the shared
    pre-charge (pcn, pcb). Once h is high and en rises, bitp high moves platep to vrefp
    and platen to vrefn (state a), bitn high the reverse (state b); otherwise they sit at
    vcm while vok is high. bitp and bitn must be complements while en is high.
    """
    group = support["groups"][units]
    cell = Cell(name or f"group{units}", list(GROUP_PORTS))
    logic = Logic(cell, sizes["comparator"])

    # decode the decision
    logic.group = "decoder"
    logic.nand("SET", ["h", "en"], "e", strength=group["drive_set"])

    # close a reference pair once the vcm switches are seen open
    logic.group = "reference drivers"
    logic.nor("RA", ["e", "bitn", "gvn"], "gna", strength=group["drive_vrefn"])
    logic.inv("RAP", "gna", "gpa", strength=group["drive_vrefp"])
    logic.nor("RB", ["e", "bitp", "gvn"], "gnb", strength=group["drive_vrefn"])
    logic.inv("RBP", "gnb", "gpb", strength=group["drive_vrefp"])

    # close the vcm switches once both reference pairs and the inputs are seen open
    logic.group = "vcm drivers"
    logic.nand("VCM", ["vok", "gpa", "gpb", "e"], "gvp", strength=group["drive_vcm"])
    logic.inv("VCN", "gvp", "gvn", strength=group["drive_vcm_n"])

    _plate_switches(cell, "p", group, {"vrefp": "gpa", "vrefn": "gnb"})
    _plate_switches(cell, "n", group, {"vrefp": "gpb", "vrefn": "gna"})
    return cell


def terminal_switches(sizes, support, name="terminal"):
    """The terminating unit of one side: it follows its input, then sits at vcm, or at vrefn while h and term are high."""
    units = int(sizes["dac"]["terminating_units"])
    group = support["groups"][units]
    cell = Cell(name, list(TERMINAL_PORTS))
    logic = Logic(cell, sizes["comparator"])

    # close vrefn once the vcm switch is seen open
    logic.group = "vrefn driver"
    logic.nand("SET", ["h", "term"], "e", strength=group["drive_set"])
    logic.nor("RN", ["e", "gvn"], "gnn", strength=group["drive_vrefn"])
    logic.inv("RNB", "gnn", "gnb")

    # close vcm once vrefn and the input are seen open
    logic.group = "vcm driver"
    logic.nand("VCM", ["vok", "e", "gnb"], "gvp", strength=group["drive_vcm"])
    logic.inv("VCN", "gvp", "gvn", strength=group["drive_vcm_n"])

    for role, device, model, gate, source in (("input switch", "MSI", NFET, "g", "in"),
                                              ("pre-charge", "MPCN", NFET, "pcn", "in"),
                                              ("pre-charge", "MPCP", PFET, "pcb", "in"),
                                              ("vcm switch", "MSVN", NFET, "gvn", "vcm"),
                                              ("vcm switch", "MSVP", PFET, "gvp", "vcm"),
                                              ("vrefn switch", "MSN", NFET, "gnn", "vrefn")):
        size_key = {"MSI": "input", "MPCN": "precharge_n", "MPCP": "precharge_p", "MSVN": "vcm_n",
                    "MSVP": "vcm_p", "MSN": "vrefn"}[device]
        cell.mosfet(role, device, model, "plate", gate, source, group[size_key])
    return cell


def bootstrap(support, name="bootstrap"):
    """Boosts g to in + vdd while phid is high.

    phib, pd and phid come from the quantizer. When the boost starts, phib and pd fall
    together and phid rises after pd. When it ends, phib rises first and pd a delay later,
    and phid falls after pd. m1 is the pull-down's node between its cascodes, at vdd
    while the boost is on and low once the gate is down.
    """
    boot = support["bootstrap"]
    cell = Cell(name, list(BOOTSTRAP_PORTS))

    # The ending boost first grounds the capacitor's bottom plate while the pass device is
    # still on, which brings g down to about vdd, and only then pulls g to ground. The
    # cascodes therefore never hold more than vdd, and m1 is at vdd all through tracking.
    group = "capacitor"
    cell.add(group, Capacitor("CB", "bt", "bb", float(boot["cap"]["w"]), float(boot["cap"]["l"])))
    cell.mosfet(group, "MCH", PFET, "bt", "g", "vdd", boot["small_p"], body="bt")
    cell.mosfet(group, "MGND", NFET, "bb", "phib", "vss", boot["ground"])
    cell.mosfet(group, "MIN", NFET, "bb", "g", "in", boot["bottom"])

    # connect the gate to the capacitor
    group = "pass"
    cell.mosfet(group, "MPS", PFET, "g", "bx", "bt", boot["pass"], body="bt")
    cell.mosfet(group, "MXU", PFET, "bx", "phid", "vdd", boot["small_p"])
    cell.mosfet(group, "MXR", NFET, "bx", "phid", "bb", boot["small_n"])
    cell.mosfet(group, "MXG", NFET, "bx", "g", "bb", boot["small_n"])

    # pull the gate down through two cascodes
    group = "gate pull-down"
    cell.mosfet(group, "MCU", NFET, "g", "vdd", "m1", boot["cascode_upper"])
    cell.mosfet(group, "MCL", NFET, "m1", "vdd", "m2", boot["cascode_lower"])
    cell.mosfet(group, "MOFF", NFET, "m2", "pd", "vss", boot["cascode_lower"])
    cell.mosfet(group, "MUP", PFET, "m1", "pd", "vdd", boot["small_p"])
    return cell
