"""Bottom-plate switch netlist"""

from .elements import NFET, PFET, Capacitor, Cell
from .gates import Logic

PORTS = ["in", "plate", "vrefp", "vrefn", "vcm", "trkb", "hold", "late", "en", "bit", "vdd", "vss"]


def group_switches(sizes, support, units, name=None):
    """Bottom-plate switches of one group with their break-before-make drivers.

    The plate follows `in` while trk is high, goes to vrefp (bit high) or vrefn (bit
    low) while en and hold are high, and sits at vcm otherwise. hold is low while trk
    or cal is high, and late is trk delayed by the pre-charge time. Each switch closes
    only once the gates of the other three are seen open.
    """
    group_sizes = support[units]
    cell = Cell(name or f"switch{units}", list(PORTS))
    logic = Logic(cell, sizes["comparator"])

    # decode the requests
    logic.group = "requests"
    logic.inv("IBIT", "bit", "bitb")
    logic.nand("RQP", ["hold", "en", "bit"], "reqpb")
    logic.nand("RQN", ["hold", "en", "bitb"], "reqnb")
    logic.nand("RQV", ["trkb", "reqpb", "reqnb"], "reqvb")

    # close each switch only once the other three are open
    logic.group = "break-before-make"
    logic.nor("BBI", ["trkb", "onv", "onp", "gn"], "ain")
    logic.nor("BBV", ["reqvb", "onin", "onp", "gn"], "av")
    logic.nor("BBP", ["reqpb", "onin", "onv", "gn"], "ap")
    logic.nor("BBN", ["reqnb", "onin", "onv", "onp"], "an")

    # drive the vcm transmission gate, the PMOS first on and first off
    logic.group = group = "vcm switch"
    logic.inv("DVP", "av", "gvp", strength=group_sizes["drive_vcm"])
    logic.inv("DVN", "gvp", "gvn", strength=group_sizes["drive_vcm"])
    logic.inv("SVN", "gvn", "gvnb")
    logic.nand("SVS", ["gvnb", "gvp"], "onv")
    cell.mosfet(group, "MSVN", NFET, "plate", "gvn", "vcm", group_sizes["vcm_n"])
    cell.mosfet(group, "MSVP", PFET, "plate", "gvp", "vcm", group_sizes["vcm_p"])

    # drive the vrefp switch
    logic.group = group = "vrefp switch"
    logic.inv("DPP", "ap", "gp", strength=group_sizes["drive_vrefp"])
    logic.inv("SPP", "gp", "onp")
    cell.mosfet(group, "MSP", PFET, "plate", "gp", "vrefp", group_sizes["vrefp"])

    # drive the vrefn switch
    logic.group = group = "vrefn switch"
    logic.inv("DNA", "an", "anb")
    logic.inv("DNN", "anb", "gn", strength=group_sizes["drive_vrefn"])
    cell.mosfet(group, "MSN", NFET, "plate", "gn", "vrefn", group_sizes["vrefn"])

    # pre-charge the plate until the boosted gate is up
    logic.group = group = "input pre-charge"
    logic.nand("PCS", ["ain", "gsxb"], "pcb", strength=group_sizes["drive_precharge"])
    logic.inv("PCN", "pcb", "pcn", strength=group_sizes["drive_precharge"])
    cell.mosfet(group, "MPCN", NFET, "plate", "pcn", "in", group_sizes["precharge_n"])
    cell.mosfet(group, "MPCP", PFET, "plate", "pcb", "in", group_sizes["precharge_p"])

    # request the boost with late once ain is up
    logic.group = "boost timing"
    logic.nand("BRQ", ["ain", "late"], "phib")
    logic.inv("BRI", "phib", "phi")

    # sense the boosted gate through a clamp
    logic.group = group = "gate sense"
    cell.mosfet(group, "MGSC", NFET, "gsx", "vdd", "g", group_sizes["boot_small_n"])
    logic.inv("GS1", "gsx", "gsxb")
    logic.inv("GS2", "gsxb", "gsh")
    logic.nand("ONI", ["phib", "pcb", "gsxb"], "onin")

    # boost the gate to in + vdd.
    # The capacitor's bottom plate stays grounded until the gate is seen high, because a
    # floating capacitor would follow the gate's charge below ground.
    group = "bootstrap"
    cell.add(group, Capacitor("CB", "bt", "bb", float(group_sizes["boot_cap"]["w"]), float(group_sizes["boot_cap"]["l"])))
    cell.mosfet(group, "MBCH", PFET, "bt", "g", "vdd", group_sizes["boot_small_p"], body="bt")
    cell.mosfet(group, "MBDS", NFET, "bb", "gsxb", "vss", group_sizes["boot_hold"])
    cell.mosfet(group, "MBIN", NFET, "bb", "g", "in", group_sizes["boot_bottom"])
    cell.mosfet(group, "MBPS", PFET, "g", "bx", "bt", group_sizes["boot_pass"], body="bt")
    cell.mosfet(group, "MBXU", PFET, "bx", "phi", "vdd", group_sizes["boot_small_p"])
    cell.mosfet(group, "MBXR", NFET, "bx", "phi", "bb", group_sizes["boot_small_n"])
    cell.mosfet(group, "MBXG", NFET, "bx", "g", "bb", group_sizes["boot_small_n"])
    cell.mosfet(group, "MBOP", NFET, "g", "vdd", "gm", group_sizes["boot_small_n"])
    cell.mosfet(group, "MBOF", NFET, "gm", "phib", "vss", group_sizes["boot_small_n"])

    # input switch
    cell.mosfet("input switch", "MSI", NFET, "plate", "g", "in", group_sizes["input"])
    return cell
