"""Capacitor DAC netlist"""

from .elements import Capacitor, Cell


def cdac(sizes, name="cdac"):
    """One side's array: binary groups of 16, 8, 4, 2 and 1 units and the terminating unit.

    Ports: top plate, the bottom plates b4..b0 of the groups, and bt of the terminating unit.
    Every unit is its own instance, with its top plate on c0.
    """
    dac = sizes["dac"]
    w, l = float(dac["unit"]["w"]), float(dac["unit"]["l"])
    groups = [int(units) for units in dac["groups"]]
    cell = Cell(name, ["top"] + [f"b{len(groups) - 1 - index}" for index in range(len(groups))] + ["bt"])
    for index, units in enumerate(groups):
        bit = len(groups) - 1 - index
        for unit in range(units):
            cell.add(f"group {bit}, {units} units", Capacitor(f"C{bit}U{unit}", "top", f"b{bit}", w, l))
    for unit in range(int(dac["terminating_units"])):
        cell.add("terminating unit", Capacitor(f"CTU{unit}", "top", "bt", w, l))
    return cell
