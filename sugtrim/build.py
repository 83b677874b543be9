"""Build steps behind the command line"""

import json
from pathlib import Path

from sugtrim import kit, size, spec, switch_sizes
from sugtrim.equations import SizingError
from sugtrim.netlist import elements, quantizer
from sugtrim.netlist.comparator import comparator

QUANTIZER_SIZES = Path("build/quantizer/sizes.json")


def stale_reason(sizes_path, spec_path):
    """Why sizes.json cannot be used for this specification, or None when it can."""
    path = Path(sizes_path)
    if not path.is_file():
        return f"{path} is missing"
    try:
        data = json.loads(path.read_text())
        inputs = data["inputs"]
        recorded_spec, recorded_fit = inputs["spec_sha256"], Path(inputs["fit"])
        data["comparator"]
    except (ValueError, KeyError, TypeError):
        return f"{path} is not a sizes file of sugtrim size"
    if recorded_spec != size.digest(spec_path):
        return f"{path} was sized from another specification"
    if not recorded_fit.is_file() or size.digest(recorded_fit) != inputs.get("fit_sha256"):
        return f"the fit file {recorded_fit} has changed since {path} was written"
    return None


def quantizer_sizes(spec_path, sizes_path=QUANTIZER_SIZES, jobs=None, log=print):
    """The quantizer sizes from sizes_path, sized first when they are missing or stale."""
    reason = stale_reason(sizes_path, spec_path)
    if reason is None:
        return json.loads(Path(sizes_path).read_text())
    log(f"netlist: {reason}, sizing first")
    if not size.DEFAULT_FIT.is_file():
        raise SizingError(f"{size.DEFAULT_FIT} is missing: run `sugtrim fit` or `sugtrim design` first")
    data, _ = size.run(spec_path, size.DEFAULT_FIT, Path(sizes_path).parent, jobs or size.default_jobs(), log=log)
    return data


def netlist_step(spec_path, out_dir="build/netlist", sizes_path=QUANTIZER_SIZES):
    """Writes the comparator's and the quantizer's SPICE netlists and a copy of sizes.json from the quantizer sizes."""
    design = spec.load(spec_path)
    data = quantizer_sizes(spec_path, sizes_path)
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
    return library


def load_sizes(path="build/netlist/sizes.json"):
    return json.loads(Path(path).read_text())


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
