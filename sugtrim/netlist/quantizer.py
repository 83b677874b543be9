"""Quantizer netlist"""

from sugtrim.switch_sizes import split

from . import trim
from .dac import cdac
from .elements import NFET, PFET, Cell, Instance
from .gates import Logic
from .switches import bootstrap, group_switches, terminal_switches
from .trim import trimmed_comparator

GROUP_BITS = 5
SIDES = ("p", "n")

# Inverter stages from track to trk, which lets the top-plate switches open first, and
# from trk's rise to the boost request (late), with the pre-charge closing after the first
# PRECHARGE_TAP of them. The tap leaves the reference and vcm switches time to open.
SAMPLE_STAGES = 4
PRECHARGE_STAGES = 6
PRECHARGE_TAP = 4
DELAY_LENGTH_UM = 0.5
RISE_DELAY_LENGTH_UM = 0.7
RISE_DELAY_WIDTH_UM = 0.42

# Length of the pull-up that delays the gate's pull-down after the capacitor's bottom plate is grounded
GROUND_LENGTH_UM = 1.0

# The comparator's valid can rise before its SR latch outputs (42 ps before outp at tt), so
# the logic could capture the old outp. The quantizer's valid therefore comes out through
# four long-channel inverters, which tests/test_valid.py checks at every corner.
VALID_STAGES = 4

PORTS = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "ibias", "clk", "track"]
         + [f"dac_p{bit}" for bit in range(GROUP_BITS)]
         + [f"dac_n{bit}" for bit in range(GROUP_BITS)]
         + [f"dac_en{bit}" for bit in range(GROUP_BITS)]
         + ["term_p", "term_n", "cal"] + [f"trim{bit}" for bit in range(GROUP_BITS)]
         + ["outp", "outn", "valid", "topp", "topn", "vdd", "vss"])


def quantizer(sizes, support, name="quantizer"):
    """Both arrays, their switches and drivers, the top-plate switches and the trimmed comparator.

    The array on the comparator's vinp (topp, moved by dac_p) samples vinn, and the
    array on vinn (topn, moved by dac_n) samples vinp, because bottom-plate sampling
    inverts the sample. outp is then high when vinp - vinn is above the DAC level.
    """
    comparator, switches = sizes["comparator"], sizes["switches"]
    drivers = support["drivers"]
    dac = sizes["dac"]
    cell = Cell(name, list(PORTS))
    logic = Logic(cell, comparator)
    top_drive = tuple(split(float(comparator[role]["w"]) * 2, float(comparator[role]["l"])) for role in ("clock_n", "clock_p"))

    # close the top-plate switches while track or cal is high
    logic.group = "top-plate drivers"
    logic.nor("TOP", ["track", "cal"], "topb")
    logic.inv("TDN", "topb", "tn", strength=top_drive)
    logic.inv("TDP", "tn", "tp", strength=top_drive)

    # let the inputs follow track after the top plates, never while cal is high
    logic.group = "track drivers"
    logic.inv("TRI", "track", "trackb")
    logic.nor("TRC", ["trackb", "cal"], "trk0")
    logic.chain("TRD", "trk0", "trk", SAMPLE_STAGES)

    # pre-charge from the tap until the boost is up, and request the boost at late
    logic.group = "pre-charge timing"
    logic.delay("PCT", "trk", "late1", PRECHARGE_STAGES - 1, RISE_DELAY_LENGTH_UM, RISE_DELAY_WIDTH_UM)
    logic.inv("PCL", "late1", "late", strength=top_drive)
    logic.nand("PCS", ["trk", f"pct{PRECHARGE_TAP - 1}", "pd"], "pcx")
    logic.inv("PCN", "pcx", "pcn", strength=drivers["precharge_n"])
    logic.inv("PCP", "pcn", "pcb", strength=drivers["precharge_p"])

    # sequence the boost: phib at once, pd at once when the boost starts and a delay after it ends, phid after pd.
    # pd's pull-up is a long PMOS alone, because a long device on both sides would kick pd past the rails.
    logic.group = "boost timing"
    logic.nand("BST", ["late", "trk"], "phib", strength=drivers["ground"])
    logic.inv("BSI", "phib", "phi")
    cell.mosfet(logic.group, "MBSPN", NFET, "pd", "phi", "vss", comparator["clock_n"])
    cell.mosfet(logic.group, "MBSPP", PFET, "pd", "phi", "vdd", {"w": RISE_DELAY_WIDTH_UM, "l": GROUND_LENGTH_UM, "nf": 1})
    logic.inv("BSD", "pd", "phid")

    # let the plates leave their inputs once both boosted gates and the pre-charge are seen open
    logic.group = "hold"
    logic.nor("VOK", ["trk0", "m1p", "m1n", "pcn"], "vokx")
    logic.inv("VOB", "vokx", "vokb", strength=drivers["vok_buffer"])
    logic.inv("VOD", "vokb", "vok", strength=drivers["vok"])
    logic.nor("HLD", ["vokb", "cal"], "h", strength=drivers["hold"])

    # delay valid until outp and outn have settled
    cell.add("valid delay", Instance("VLD", "valid_delay", ["validc", "valid", "vdd", "vss"]))

    # top-plate switches
    for side in SIDES:
        group = f"top-plate switch {side}"
        cell.mosfet(group, f"MT{side.upper()}N", NFET, f"top{side}", "tn", "vcm", switches["top_n"])
        cell.mosfet(group, f"MT{side.upper()}P", PFET, f"top{side}", "tp", "vcm", switches["top_p"])

    # arrays
    groups = [int(units) for units in dac["groups"]]
    bits = [len(groups) - 1 - index for index in range(len(groups))]
    for side in SIDES:
        pins = [f"top{side}"] + [f"b{side}{bit}" for bit in bits] + [f"b{side}t"]
        cell.add("arrays", Instance(f"DAC{side.upper()}", "cdac", pins))

    # one bootstrap a side
    for side, sampled in (("p", "vinn"), ("n", "vinp")):
        pins = [sampled, f"g{side}", "phib", "phid", "pd", f"m1{side}", "vdd", "vss"]
        cell.add("bootstraps", Instance(f"BST{side.upper()}", "bootstrap", pins))

    # both plates of every group, and each side's terminating unit
    for units, bit in zip(groups, bits):
        pins = ["vinn", "vinp", f"bp{bit}", f"bn{bit}", "gp", "gn", "vrefp", "vrefn", "vcm", "pcn", "pcb",
                "h", "vok", f"dac_en{bit}", f"dac_p{bit}", f"dac_n{bit}", "vdd", "vss"]
        cell.add("switches", Instance(f"SW{bit}", f"group{units}", pins))
    for side, sampled in (("p", "vinn"), ("n", "vinp")):
        pins = [sampled, f"b{side}t", f"g{side}", "vrefn", "vcm", "pcn", "pcb", "h", "vok", f"term_{side}", "vdd", "vss"]
        cell.add("switches", Instance(f"SWT{side.upper()}", "terminal", pins))

    # trimmed comparator on the top plates
    pins = ["topp", "topn"] + ["validc" if port == "valid" else port for port in trim.PORTS[2:]]
    cell.add("comparator", Instance("CMP", "comparator_trim", pins))
    return cell


def valid_delay(sizes, name="valid_delay"):
    """The comparator's valid through VALID_STAGES long-channel inverters."""
    cell = Cell(name, ["validc", "valid", "vdd", "vss"])
    logic = Logic(cell, sizes["comparator"])
    logic.group = "valid delay"
    logic.chain("VLD", "validc", "valid", VALID_STAGES, length=DELAY_LENGTH_UM)
    return cell


def library(sizes, support):
    """Every subcircuit of the quantizer, leaves first; support is from switch_sizes.support_sizes."""
    cells = [trimmed_comparator(sizes["comparator"], sizes["trim"]), valid_delay(sizes), cdac(sizes), bootstrap(support)]
    for units in sorted({int(units) for units in sizes["dac"]["groups"]}, reverse=True):
        cells.append(group_switches(sizes, support, units))
    cells.append(terminal_switches(sizes, support))
    cells.append(quantizer(sizes, support))
    return cells
