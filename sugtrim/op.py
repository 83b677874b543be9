"""Comparator operating point at each corner"""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sugtrim import spec as specification
from sugtrim import spice
from sugtrim.spice import SpiceError

COLUMNS = {
    "tail_ua": ("tail uA", "{:.2f}"),
    "tail_v": ("tail V", "{:.4f}"),
    "nrep_v": ("nrep V", "{:.4f}"),
    "latch_ua": ("latch uA", "{:.2f}"),
}
FIGURES = tuple(COLUMNS)

RISE_NS = 1.0
EDGE_PS = 50
WINDOW_PS = (150, 300)
STEP_PS = 5

DECK = """\
comparator operating point at {corner}
{header}
.include {netlist}

* supplies and bias, with the cell's own supply through Vcell
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}u
Vclk clk 0 PULSE(0 {vdd} {rise}p {edge}p {edge}p 10n 20n)

* pre-amplifier at balance
Xdut vcm vcm vcm ibias clk outp outn valid vdd_cell vss comparator

* The NOR latch's operating point can sit at its metastable point and draw crowbar
* current, so its state is set to leave only the tail in the static supply current.
.ic v(outp)={vdd} v(outn)=0

.control
set num_threads=1
tran {step}p {stop}p 0 {step}p

* read the static point just before clk rises, when only the pre-amplifier draws from vdd_cell
meas tran static_amp find i(vcell) at={static}p
meas tran tail_volts find v(xdut.tail) at={static}p
meas tran nrep_volts find v(xdut.nrep) at={static}p

* average the latch tail current after the tail node has charged and before regeneration
let latch_amp = {latch_sum}
meas tran eval_amp avg latch_amp from={start}p to={end}p

let tail_ua = static_amp * 1e6
let tail_v = tail_volts
let nrep_v = nrep_volts
let latch_ua = eval_amp * 1e6
echo tail_ua = $&tail_ua
echo tail_v = $&tail_v
echo nrep_v = $&nrep_v
echo latch_ua = $&latch_ua
.endc
.end
"""


class OpError(RuntimeError):
    """An operating-point run whose figures cannot be used."""


def _net(name):
    return name.lower().split("__")[0]


def tap_latch_tail(text: str, cell: str = "comparator", gate: str = "clkb", tail: str = "ls"):
    """Copy of a netlist with a 0 V source between each latch tail PMOS and its supply net.

    The devices are found by connection (a pfet with its gate on clkb and one diffusion
    on ls, or on their NET__* pieces), because an extracted netlist renumbers devices.
    Returns the text and the names of the sources; none found raises OpError.

    The cell's supply current is no measure of this current: kickback into the
    pre-amplifier outputs and junction currents back into vdd moved it by -44 uA to
    +12 uA at the corners, against a device current of 31 uA to 41 uA.
    """
    out = []
    sources = []
    inside = False
    for line in spice.logical_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        elif key == ".ends":
            inside = False
        elif (inside and key[:1] in ("x", "m") and len(words) >= 6 and "pfet" in words[5].lower()
              and _net(words[2]) == gate):
            on_tail = [_net(words[1]) == tail, _net(words[3]) == tail]
            if on_tail.count(True) == 1:
                supply = 3 if on_tail[0] else 1
                source = f"vlatch{len(sources)}"
                node = f"latch_tap{len(sources)}"
                out.append(" ".join(words[:supply] + [node] + words[supply + 1:]))
                out.append(f"{source} {words[supply]} {node} 0")
                sources.append(source)
                continue
        out.append(line)
    if not sources:
        raise OpError(f"no latch tail device in {cell}: a pfet with its gate on {gate} and a diffusion on {tail}")
    return "\n".join(out) + "\n", sources


def deck(design: specification.Spec, corner: specification.Corner, netlist: str | Path, sources) -> str:
    """Operating-point deck on a netlist already tapped by tap_latch_tail."""
    rise_ps = RISE_NS * 1e3
    return DECK.format(
        corner=corner.name,
        header=spice.corner_header(design, corner.process, corner.temp).rstrip(),
        netlist=Path(netlist).resolve(),
        vdd=f"{corner.vdd:g}",
        vcm=f"{design.vcm_v:g}",
        ibias=f"{design.ibias_ua:g}",
        rise=f"{rise_ps:g}",
        edge=EDGE_PS,
        step=STEP_PS,
        static=f"{rise_ps - 100:g}",
        latch_sum=" + ".join(f"i(v.xdut.{source})" for source in sources),
        start=f"{rise_ps + WINDOW_PS[0]:g}",
        end=f"{rise_ps + WINDOW_PS[1]:g}",
        stop=f"{rise_ps + WINDOW_PS[1] + 100:g}",
    )


def select_corners(design: specification.Spec, wanted: str) -> list[specification.Corner]:
    """Corners named in a comma list, or every corner for "all"."""
    if wanted.strip() == "all":
        return list(design.corners)
    names = [name.strip() for name in wanted.split(",")]
    if not all(names):
        raise OpError(f"corner list {wanted!r} has an empty name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise OpError(f"corner given twice: {', '.join(repeated)}")
    corners = []
    for name in names:
        try:
            corners.append(design.corner(name))
        except KeyError:
            known = ", ".join(corner.name for corner in design.corners)
            raise OpError(f"no corner named {name} (known: {known})") from None
    return corners


def read_point(text: str, where: str = "log") -> dict[str, float]:
    """The four figures of one run's log; a missing, garbled or non-positive one raises OpError."""
    try:
        figures = spice.parse_figures(text)
    except SpiceError as error:
        raise OpError(f"{where}: {error}") from None
    point = {}
    for name in FIGURES:
        if name not in figures:
            raise OpError(f"{where}: {name} was not printed")
        value = figures[name]
        if not math.isfinite(value) or value <= 0:
            raise OpError(f"{where}: {name} = {value:g} is not a positive value")
        point[name] = value
    return point


def table(points: dict[str, dict[str, float]], corners: list[specification.Corner]) -> str:
    """Aligned table, one row a corner in the given order; a missing corner raises OpError."""
    missing = [corner.name for corner in corners if corner.name not in points]
    if missing:
        raise OpError(f"no operating point for {', '.join(missing)}")
    rows = [["corner"] + [title for title, _ in COLUMNS.values()]]
    for corner in corners:
        point = points[corner.name]
        rows.append([corner.name] + [form.format(point[name]) for name, (_, form) in COLUMNS.items()])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells))
    return "\n".join(lines)


def run_corner(design, corner, netlist, out_dir) -> dict[str, float]:
    folder = Path(out_dir) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    tapped, sources = tap_latch_tail(Path(netlist).read_text())
    (folder / "comparator.spice").write_text(tapped)
    try:
        spice.run(deck(design, corner, folder / "comparator.spice", sources), folder, expect=FIGURES)
    except SpiceError as error:
        raise OpError(f"{corner.name}: {error}") from None
    return read_point((folder / "run.log").read_text(errors="replace"), f"{corner.name} ({folder / 'run.log'})")


def run(spec_path, netlist, corners="all", out_dir="build/op", jobs=1) -> dict:
    """Runs the operating point at the chosen corners and writes op.json."""
    design = specification.load(spec_path)
    chosen = select_corners(design, corners)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OpError(f"netlist {netlist} is missing")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)

    # run every corner in its own folder
    print(f"op: {len(chosen)} corners on {netlist}, {jobs} at a time")
    points = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(run_corner, design, corner, netlist, out) for corner in chosen}
        for name, future in futures.items():
            points[name] = future.result()
            print(f"op: {name} done")

    # print and save the table
    print(table(points, chosen))
    result = {"netlist": str(netlist), "spec": str(spec_path),
              "window_ps": list(WINDOW_PS), "corners": {corner.name: points[corner.name] for corner in chosen}}
    path = out / "op.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    print(f"wrote {path}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugtrim.op",
                                     description="Operating point of the comparator at each corner.")
    parser.add_argument("--netlist", required=True, help="comparator netlist, schematic or extracted")
    parser.add_argument("--spec", default="specs/quantizer.yaml", help="specification YAML")
    parser.add_argument("--corners", default="all", help="all, or corner names with commas between them")
    parser.add_argument("--out", default="build/op", help="folder for the runs and op.json")
    parser.add_argument("-j", "--jobs", type=int, default=min(4, os.cpu_count() or 1), help="runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        run(args.spec, args.netlist, args.corners, args.out, args.jobs)
    except (OpError, specification.SpecError, SpiceError) as error:
        print(f"sugtrim op: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
