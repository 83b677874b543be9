"""Comparator netlist"""

from .elements import NFET, PFET, Cell

PORTS = ["vinp", "vinn", "vcm", "ibias", "clk", "outp", "outn", "valid", "vdd", "vss"]


def comparator(sizes, name="comparator"):
    """Comparator core: pre-amplifier, StrongARM latch, NOR SR latch and bias.

    sizes is the "comparator" part of sizes.json: for each role a mapping with
    w (total, um), l (um) and nf.
    """
    cell = Cell(name, list(PORTS))

    def add(group, role, device_name, model, drain, gate, source):
        cell.mosfet(group, device_name, model, drain, gate, source, sizes[role])

    # copy the tail drain voltage onto the bias reference
    group = "bias replica"
    add(group, "replica_input", "MRI", NFET, "ibias", "vcm", "nrep")
    add(group, "replica_tail", "MRT", NFET, "nrep", "ibias", "vss")

    # pre-amplifier
    group = "pre-amplifier"
    add(group, "tail", "MT", NFET, "tail", "ibias", "vss")
    add(group, "input", "MIP", NFET, "xp", "vinp", "tail")
    add(group, "input", "MIN", NFET, "xn", "vinn", "tail")
    add(group, "kickback", "MKP", NFET, "xn", "vinp", "xn")
    add(group, "kickback", "MKN", NFET, "xp", "vinn", "xp")
    add(group, "load_diode", "MDP", PFET, "xp", "xp", "vdd")
    add(group, "load_diode", "MDN", PFET, "xn", "xn", "vdd")
    add(group, "load_cross", "MXP", PFET, "xp", "xn", "vdd")
    add(group, "load_cross", "MXN", PFET, "xn", "xp", "vdd")

    # clock inverter
    group = "clock inverter"
    add(group, "clock_n", "MCKN", NFET, "clkb", "clk", "vss")
    add(group, "clock_p", "MCKP", PFET, "clkb", "clk", "vdd")

    # StrongARM latch, outputs reset low
    group = "strongarm latch"
    add(group, "latch_tail", "MLT", PFET, "ls", "clkb", "vdd")
    add(group, "latch_input", "MLP", PFET, "sp", "xp", "ls")
    add(group, "latch_input", "MLN", PFET, "sn", "xn", "ls")
    add(group, "latch_cross_p", "MPP", PFET, "lp", "ln", "sp")
    add(group, "latch_cross_p", "MPN", PFET, "ln", "lp", "sn")
    add(group, "latch_cross_n", "MNP", NFET, "lp", "ln", "vss")
    add(group, "latch_cross_n", "MNN", NFET, "ln", "lp", "vss")
    add(group, "latch_reset", "MR1", NFET, "lp", "clkb", "vss")
    add(group, "latch_reset", "MR2", NFET, "ln", "clkb", "vss")
    add(group, "latch_reset", "MR3", NFET, "sp", "clkb", "vss")
    add(group, "latch_reset", "MR4", NFET, "sn", "clkb", "vss")

    # short xp to xn after each decision
    group = "equalizer"
    add(group, "equalizer", "MEP", NFET, "xp", "lp", "xn")
    add(group, "equalizer", "MEN", NFET, "xp", "ln", "xn")

    # raise valid once lp or ln rises
    group = "valid"
    add(group, "nor_n", "MV1", NFET, "nvalid", "lp", "vss")
    add(group, "nor_n", "MV2", NFET, "nvalid", "ln", "vss")
    add(group, "nor_p", "MV3", PFET, "nv", "lp", "vdd")
    add(group, "nor_p", "MV4", PFET, "nvalid", "ln", "nv")
    add(group, "clock_n", "MV5", NFET, "valid", "nvalid", "vss")
    add(group, "clock_p", "MV6", PFET, "valid", "nvalid", "vdd")

    # NOR SR latch
    group = "sr latch"
    add(group, "nor_n", "MA1", NFET, "outp", "ln", "vss")
    add(group, "nor_n", "MA2", NFET, "outp", "outn", "vss")
    add(group, "nor_p", "MA3", PFET, "na", "ln", "vdd")
    add(group, "nor_p", "MA4", PFET, "outp", "outn", "na")
    add(group, "nor_n", "MB1", NFET, "outn", "lp", "vss")
    add(group, "nor_n", "MB2", NFET, "outn", "outp", "vss")
    add(group, "nor_p", "MB3", PFET, "nb", "lp", "vdd")
    add(group, "nor_p", "MB4", PFET, "outn", "outp", "nb")
    return cell
