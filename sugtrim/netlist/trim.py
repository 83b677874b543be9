"""Trimmed comparator netlist"""

from .comparator import comparator
from .elements import NFET, PFET

PORTS = ["vinp", "vinn", "vcm", "ibias", "clk", "trim0", "trim1", "trim2", "trim3", "trim4", "cal",
         "outp", "outn", "valid", "vdd", "vss"]


def trimmed_comparator(sizes, trim, name="comparator_trim"):
    """Comparator core with the 5 binary trim cells and the calibration cell.

    Each cell is a group of unit current sinks mirrored from ibias, every unit a
    stack of trim["unit"]["series"] devices. Trim bit k steers cell k into xp
    when high, which acts as a positive input, and into xn when low. The
    calibration cell sinks one unit from xn while cal is high, so the threshold
    moves by minus half a step during the search.
    """
    cell = comparator(sizes, name)
    cell.ports = list(PORTS)
    unit, steer = trim["unit"], trim["steer"]
    series = int(unit["series"])

    def stack(group, label, count):
        for copy in range(count):
            drain = f"t{label}"
            for index in range(series):
                source = "vss" if index == series - 1 else f"t{label}u{copy}s{index + 1}"
                cell.mosfet(group, f"MTU{label.upper()}U{copy}S{index}", NFET, drain, trim["gate"], source, unit)
                drain = source

    # binary cells, steered by each trim bit and its complement
    for bit, count in enumerate(trim["cells"]):
        group, label = f"trim cell {bit}", f"c{bit}"
        stack(group, label, int(count))
        cell.mosfet(group, f"MTSP{bit}", NFET, "xp", f"trim{bit}", f"t{label}", steer)
        cell.mosfet(group, f"MTSN{bit}", NFET, "xn", f"trimb{bit}", f"t{label}", steer)
        cell.mosfet(group, f"MTIN{bit}", NFET, f"trimb{bit}", f"trim{bit}", "vss", sizes["clock_n"])
        cell.mosfet(group, f"MTIP{bit}", PFET, f"trimb{bit}", f"trim{bit}", "vdd", sizes["clock_p"])

    # calibration cell
    group = "calibration cell"
    stack(group, "cal", int(trim["cal_units"]))
    cell.mosfet(group, "MTSC", NFET, "xn", "cal", "tcal", steer)
    return cell
