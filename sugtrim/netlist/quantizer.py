"""Quantizer netlist"""

from sugtrim.switch_sizes import split

from . import trim
from .dac import cdac
from .elements import NFET, PFET, Cell, Instance
from .gates import Logic
from .switches import group_switches
from .trim import trimmed_comparator

GROUP_BITS = 5
SIDES = ("p", "n")

# Inverter stages between the pre-charge and the boosted gate, and between the
# top-plate switch and the input switches.
PRECHARGE_STAGES = 6
SAMPLE_STAGES = 4
DELAY_LENGTH_UM = 0.5

# The comparator's valid can rise before its SR latch outputs (42 ps before outp at tt), so
# the logic could capture the old outp. The quantizer's valid therefore comes out through
# four long-channel inverters, which tests/test_valid.py checks at every corner.
VALID_STAGES = 4

PORTS = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "ibias", "clk", "track"]
         + [f"dac_p{bit}" for bit in range(GROUP_BITS)]
         + [f"dac_n{bit}" for bit in range(GROUP_BITS)]
         + [f"dac_en{bit}" for bit in range(GROUP_BITS)]
         + ["cal"] + [f"trim{bit}" for bit in range(GROUP_BITS)]
         + ["outp", "outn", "valid", "vdd", "vss"])


def quantizer(sizes, support, name="quantizer"):
    """Both arrays, their switches and drivers, the top-plate switches and the trimmed comparator.

    The array on the comparator's vinp (topp, moved by dac_p) samples vinn, and the
    array on vinn (topn, moved by dac_n) samples vinp, because bottom-plate sampling
    inverts the sample. outp is then high when vinp - vinn is above the DAC level.
    """
    comparator, switches = sizes["comparator"], sizes["switches"]
    dac = sizes["dac"]
    cell = Cell(name, list(PORTS))
    logic = Logic(cell, comparator)

    # close the top-plate switches while track or cal is high
    logic.group = "top-plate drivers"
    top_drive = tuple(split(float(comparator[role]["w"]) * 2, float(comparator[role]["l"])) for role in ("clock_n", "clock_p"))
    logic.nor("TOP", ["track", "cal"], "topb")
    for side in SIDES:
        logic.inv(f"TD{side.upper()}A", "topb", f"tn{side}", strength=top_drive)
        logic.inv(f"TD{side.upper()}B", "topb", f"tb{side}")
        logic.inv(f"TD{side.upper()}C", f"tb{side}", f"tp{side}", strength=top_drive)

    # let the input switches follow track after the top plates, never while cal is high
    logic.group = "track drivers"
    logic.inv("TRI", "track", "trackb")
    logic.nor("TRC", ["trackb", "cal"], "trk0")
    logic.chain("TRD", "trk0", "trk1", SAMPLE_STAGES - 2)
    logic.inv("TRB", "trk1", "trkb", strength=top_drive)
    logic.inv("TRK", "trkb", "trk")
    logic.nor("HLD", ["trk", "cal"], "hold0")
    logic.inv("HLA", "hold0", "holdb")
    logic.inv("HLB", "holdb", "hold", strength=top_drive)

    # request the boost a pre-charge time after trk
    logic.group = "pre-charge timing"
    logic.chain("PCT", "trk", "late1", PRECHARGE_STAGES - 1, length=DELAY_LENGTH_UM)
    logic.inv("PCL", "late1", "late", strength=top_drive)

    # delay valid until outp and outn have settled
    cell.add("valid delay", Instance("VLD", "valid_delay", ["validc", "valid", "vdd", "vss"]))

    # top-plate switches
    for side in SIDES:
        group = f"top-plate switch {side}"
        cell.mosfet(group, f"MT{side.upper()}N", NFET, f"top{side}", f"tn{side}", "vcm", switches["top_n"])
        cell.mosfet(group, f"MT{side.upper()}P", PFET, f"top{side}", f"tp{side}", "vcm", switches["top_p"])

    # arrays
    groups = [int(units) for units in dac["groups"]]
    bits = [len(groups) - 1 - index for index in range(len(groups))]
    for side in SIDES:
        pins = [f"top{side}"] + [f"b{side}{bit}" for bit in bits] + [f"b{side}t"]
        cell.add("arrays", Instance(f"DAC{side.upper()}", "cdac", pins))

    # bottom-plate switches of every group
    for side, sampled in (("p", "vinn"), ("n", "vinp")):
        for units, bit in zip(groups, bits):
            pins = [sampled, f"b{side}{bit}", "vrefp", "vrefn", "vcm", "trkb", "hold", "late",
                    f"dac_en{bit}", f"dac_{side}{bit}", "vdd", "vss"]
            cell.add(f"switches {side}", Instance(f"SW{side.upper()}{bit}", f"switch{units}", pins))
        pins = [sampled, f"b{side}t", "vrefp", "vrefn", "vcm", "trkb", "hold", "late", "vss", "vss", "vdd", "vss"]
        cell.add(f"switches {side}", Instance(f"SW{side.upper()}T", "switch1", pins))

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
    cells = [trimmed_comparator(sizes["comparator"], sizes["trim"]), valid_delay(sizes), cdac(sizes)]
    for units in sorted(support, reverse=True):
        cells.append(group_switches(sizes, support, units))
    cells.append(quantizer(sizes, support))
    return cells
