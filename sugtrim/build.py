"""Build steps behind the command line"""

import json
import math
from pathlib import Path

from sugtrim import kit, size, spec, switch_sizes
from sugtrim.equations import SizingError
from sugtrim.netlist import elements, quantizer
from sugtrim.netlist.comparator import comparator
from sugtrim.netlist.trim import trimmed_comparator

QUANTIZER_SIZES = Path("build/quantizer/sizes.json")

# Device bounds of the kit and the drawing. The router's time grows with the area it routes over and with how
# crowded it is, and a comparator whose devices add up to a few mm of gate width takes minutes, so wide devices
# and wide cells are refused before anything is drawn.
LENGTH_UM = (0.15, size.CHOICES["length_max_um"])
FINGER_WIDTH_UM = (0.42, 100.0)
FINGERS_MAX = 16
WIDTH_MAX_UM = 400.0
CELL_WIDTH_MAX_UM = 2000.0
SERIES_MAX = 8

COMPARATOR_ROLES = ("replica_input", "replica_tail", "tail", "input", "kickback", "load_diode", "load_cross",
                    "clock_n", "clock_p", "latch_tail", "latch_input", "latch_cross_p", "latch_cross_n",
                    "latch_reset", "equalizer", "nor_n", "nor_p")
TRIM_CELLS = [1, 2, 4, 8, 16]
CELLS = ("comparator", "comparator_trim")


def _exists(path):
    return path.exists() or path.is_symlink()


def _read_json(path):
    """The data of a JSON file; SizingError names the file when it cannot be read or parsed."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror or error})") from None
    except ValueError as error:
        raise SizingError(f"{path} is not a sizes file: not valid JSON ({error})") from None


def read_quantizer_sizes(path):
    """sizes.json as sugtrim size writes it; SizingError names the file when it cannot be read or is not one."""
    data = _read_json(path)
    for keys in (("inputs", "spec_sha256"), ("inputs", "fit"), ("comparator",)):
        part = data
        for key in keys:
            if not isinstance(part, dict) or key not in part:
                raise SizingError(f"{path} is not a sizes file of sugtrim size (no {'.'.join(keys)})")
            part = part[key]
    return data


def stale_reason(sizes_path, spec_path):
    """Why sizes.json cannot be used for this specification, or None when it can."""
    path = Path(sizes_path)
    if not _exists(path):
        return f"{path} is missing"
    try:
        data = read_quantizer_sizes(path)
    except SizingError as error:
        return str(error)
    inputs = data["inputs"]
    recorded_spec, recorded_fit = inputs["spec_sha256"], Path(str(inputs["fit"]))
    if recorded_spec != size.digest(spec_path):
        return f"{path} was sized from another specification"
    if not recorded_fit.is_file() or size.digest(recorded_fit) != inputs.get("fit_sha256"):
        return f"the fit file {recorded_fit} has changed since {path} was written"
    return None


def quantizer_sizes(spec_path, sizes_path=QUANTIZER_SIZES, jobs=None, log=print):
    """The quantizer sizes from sizes_path, sized first when they are missing or stale."""
    # Refuse a file that is there but unreadable, since sizing would write a new one beside it
    if _exists(Path(sizes_path)):
        read_quantizer_sizes(sizes_path)

    reason = stale_reason(sizes_path, spec_path)
    if reason is None:
        return read_quantizer_sizes(sizes_path)
    log(f"netlist: {reason}, sizing first")
    if not size.DEFAULT_FIT.is_file():
        raise SizingError(f"{size.DEFAULT_FIT} is missing: run `sugtrim fit` or `sugtrim design` first")
    data, _ = size.run(spec_path, size.DEFAULT_FIT, Path(sizes_path).parent, jobs or size.default_jobs(), log=log)
    return data


def netlist_step(spec_path, out_dir="build/netlist", sizes_path=QUANTIZER_SIZES):
    """Writes the comparator's and the quantizer's SPICE netlists and a copy of sizes.json from the quantizer sizes."""
    design = spec.load(spec_path)
    data = quantizer_sizes(spec_path, sizes_path)
    check_sizes(data, sizes_path, "comparator_trim")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sizes.json").write_text(json.dumps(data, indent=2) + "\n")
    cell = comparator(data["comparator"])
    elements.write_spice(cell, out / "comparator.spice", generator=f"sugtrim netlist {spec_path}")
    print(f"wrote {out / 'sizes.json'} and {out / 'comparator.spice'} ({len(cell.elements)} devices)")
    quantizer_netlists(design, data, out, f"sugtrim netlist {spec_path}")
    return cell


def quantizer_netlists(design, data, out, generator):
    """Writes quantizer.spice (every subcircuit of the quantizer) and comparator_trim.spice (that cell alone)."""
    support = switch_sizes.support_sizes(data, kit.mim_parameters(design, "tt"))
    library = quantizer.library(data, support)
    by_name = {cell.name: cell for cell in library}
    elements.write_library(library, out / "quantizer.spice", "quantizer", generator)
    foreign = elements.foreign_elements((out / "quantizer.spice").read_text())
    if foreign:
        raise SizingError(f"{out / 'quantizer.spice'} holds an element that is not a kit device: {foreign[0]}")
    elements.write_spice(by_name["comparator_trim"], out / "comparator_trim.spice", generator=generator)
    mos, caps = elements.flat_count(library, "quantizer")
    print(f"wrote {out / 'quantizer.spice'} ({mos} MOSFETs and {caps} MiM capacitors flat) "
          f"and {out / 'comparator_trim.spice'} ({len(by_name['comparator_trim'].elements)} devices)")

    # count each cell's MOSFETs, its own and all its copies in the quantizer
    copies = {cell.name: 0 for cell in library}
    copies["quantizer"] = 1
    for element in by_name["quantizer"].elements:
        if isinstance(element, elements.Instance):
            copies[element.subckt] += 1
    for cell in library:
        own = elements.flat_count(library, cell.name)[0]
        print(f"  {cell.name}: {own} MOSFETs, {copies[cell.name]} in the quantizer, {own * copies[cell.name]} in all"
              if cell.name != "quantizer" else f"  quantizer: {cell.count()[0]} MOSFETs of its own, {mos} flat")
    return library


def load_sizes(path="build/netlist/sizes.json", cell=None):
    """The data of sizes.json, checked for every size that cell reads when a cell is named."""
    if not _exists(Path(path)):
        raise SizingError(f"{path} is missing: run `sugtrim netlist` or `sugtrim design` first")
    data = _read_json(path)
    if cell is not None:
        check_sizes(data, path, cell)
    return data


def _part(data, keys, path):
    part = data
    for depth, key in enumerate(keys):
        if not isinstance(part, dict) and depth == 0:
            raise SizingError(f"{path} is not a sizes file: expected a mapping at the top")
        if not isinstance(part, dict):
            raise SizingError(f"{path}: {'.'.join(keys[:depth])}: expected a mapping")
        if key not in part:
            raise SizingError(f"{path}: {'.'.join(keys[:depth + 1])}: missing")
        part = part[key]
    return part


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool) or isinstance(value, float) and value.is_integer()


def _positive(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return value > 0 and (isinstance(value, int) or math.isfinite(value))


def _check_device(data, keys, path):
    """Raise SizingError unless the device at keys has w, l and nf the kit and the drawing accept."""
    device = _part(data, keys, path)
    name = ".".join(keys)
    for key in ("w", "l", "nf"):
        value = _part(data, keys + (key,), path)
        if not _positive(value):
            raise SizingError(f"{path}: {name}.{key}: expected a positive number, got {value!r}")
    w, l, nf = device["w"], device["l"], device["nf"]
    if not _whole(nf):
        raise SizingError(f"{path}: {name}.nf: expected a whole number of fingers, got {nf!r}")
    if nf > FINGERS_MAX:
        raise SizingError(f"{path}: {name}.nf: expected 1 to {FINGERS_MAX} fingers, got {nf!r} "
                          f"(the drawing turns at most {FINGERS_MAX} fingers a row)")
    if not LENGTH_UM[0] <= l <= LENGTH_UM[1]:
        raise SizingError(f"{path}: {name}.l: expected {LENGTH_UM[0]:g} to {LENGTH_UM[1]:g} um, got {l:g} "
                          "(the kit's least length to its longest bin)")
    if w > WIDTH_MAX_UM:
        raise SizingError(f"{path}: {name}.w: expected at most {WIDTH_MAX_UM:g} um in total, got {w:g}")
    finger = w / nf
    if not FINGER_WIDTH_UM[0] <= finger <= FINGER_WIDTH_UM[1]:
        raise SizingError(f"{path}: {name}: finger width w / nf = {finger:g} um, expected "
                          f"{FINGER_WIDTH_UM[0]:g} to {FINGER_WIDTH_UM[1]:g} um")
    return device


def check_sizes(data, path, cell="comparator_trim"):
    """Raise SizingError, naming path and the key, unless data holds every size that the netlist and the
    drawing of cell read, each within the kit's and the drawing's bounds."""
    if cell not in CELLS:
        raise SizingError(f"unknown cell {cell!r}, expected one of {', '.join(CELLS)}")
    for role in COMPARATOR_ROLES:
        _check_device(data, ("comparator", role), path)
    if cell == "comparator_trim":
        _check_trim(data, path)

    # bound the cell's gate width, which sets the area the router works over
    if cell == "comparator_trim":
        netlist = trimmed_comparator(data["comparator"], data["trim"])
    else:
        netlist = comparator(data["comparator"])
    total = sum(device.w for device in netlist.mosfets)
    if total > CELL_WIDTH_MAX_UM:
        raise SizingError(f"{path}: the {len(netlist.mosfets)} devices of {cell} add up to {total:g} um of gate width, "
                          f"expected at most {CELL_WIDTH_MAX_UM:g} um")


def _check_trim(data, path):
    """Raise SizingError unless the trim sizes are those of the 5 binary cells that the trim array draws."""
    unit = _check_device(data, ("trim", "unit"), path)
    _check_device(data, ("trim", "steer"), path)
    if unit["nf"] != 1:
        raise SizingError(f"{path}: trim.unit.nf: expected 1, got {unit['nf']!r} (the trim array draws one finger a unit device)")
    series = _part(data, ("trim", "unit", "series"), path)
    if not _whole(series) or not 1 <= series <= SERIES_MAX:
        raise SizingError(f"{path}: trim.unit.series: expected a whole number from 1 to {SERIES_MAX}, got {series!r}")
    expected = {"cells": TRIM_CELLS, "cal_units": 1, "gate": "ibias"}
    for key, wanted in expected.items():
        value = _part(data, ("trim", key), path)
        if value != wanted or isinstance(value, bool):
            raise SizingError(f"{path}: trim.{key}: expected {wanted!r}, got {value!r} "
                              "(the trimmed comparator is drawn with 5 binary cells and one calibration unit from ibias)")


def layout_step(cell_name, sizes_path="build/netlist/sizes.json", out_dir="build/gds"):
    """Draws cell_name from checked sizes into out_dir; returns the GDS path and the netlist cell."""
    sizes = load_sizes(sizes_path, cell_name)

    from sugtrim.layout import comparator as drawing
    from sugtrim.layout.route import RoutingError
    if cell_name == "comparator_trim":
        cell = trimmed_comparator(sizes["comparator"], sizes["trim"])
    else:
        cell = comparator(sizes["comparator"])
    failed = f"{sizes_path}: {cell_name} cannot be drawn from these sizes"
    try:
        path = drawing.write(cell, Path(out_dir) / f"{cell_name}.gds")
    except (ValueError, RoutingError) as error:
        raise SizingError(f"{failed}: {error}") from None
    return path, cell


def fitted_keys(fit_path):
    """(kind, finger w, l, nf) of every MOS structure in a fit result."""
    try:
        data = json.loads(Path(fit_path).read_text())
        return {(item["kind"], round(item["finger_w_um"], 4), round(item["l_um"], 4), int(item["nf"]))
                for item in data["geometries"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{fit_path}: no MOS structures readable ({error!r})") from None


def design_step(spec_path, jobs=None, rounds=3, log=print):
    """Fits and sizes until the fit holds every geometry of the sized comparator, then writes the netlist."""
    from sugtrim.fit import measure

    design = spec.load(spec_path)

    # fit the standard structures alone when there is no fit to size from yet
    if not size.DEFAULT_FIT.is_file():
        log(f"design: {size.DEFAULT_FIT} is missing, fitting the standard structures first")
        measure.run_fit(design, None, jobs=jobs)
    netlist_step(spec_path)
    for round_number in range(1, rounds + 1):
        measure.run_fit(design, "build/netlist/sizes.json", jobs=jobs)
        _, found = size.run(spec_path, size.DEFAULT_FIT, QUANTIZER_SIZES.parent, jobs or size.default_jobs(),
                            command=f"sugtrim size {spec_path} --fit {size.DEFAULT_FIT}", log=log)
        netlist_step(spec_path)
        wanted = {geometry.key for geometry in measure.comparator_geometries("build/netlist/sizes.json")}
        missing = wanted - fitted_keys(size.DEFAULT_FIT)
        if not missing:
            log(f"design: the fit holds every comparator geometry after {round_number} round(s)")
            return found
        log(f"design: round {round_number} left {len(missing)} geometries out of the fit, fitting again")
    raise SizingError(f"the comparator's geometries still move after {rounds} rounds of fitting and sizing")
