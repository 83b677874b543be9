"""sugtrim command line"""

from __future__ import annotations

import argparse
import sys

from sugtrim import __version__, spec
from sugtrim.spice import SpiceError

COMMANDS = {}


def argument(*names, **options):
    return names, options


def command(name, help, *arguments):
    """Register a subcommand: its handler takes the parsed arguments and returns an exit code."""
    def register(handler):
        COMMANDS[name] = (help, arguments, handler)
        return handler
    return register


@command("check-spec", "validate a specification and print its summary",
         argument("file", help="specification YAML"))
def check_spec(args):
    print(spec.load(args.file).summary())
    return 0


@command("size", "size the quantizer at every corner and write sizes.json and the sizing report",
         argument("file", help="specification YAML"),
         argument("--fit", default="build/fit/mismatch.json", help="mismatch fit from sugtrim fit"),
         argument("--out", default="build/quantizer", help="output folder"),
         argument("-j", "--jobs", type=int, default=None, help="ngspice runs at a time, default min(4, cpus)"))
def size_quantizer(args):
    import time

    from sugtrim import size
    from sugtrim.equations import SizingError
    start = time.monotonic()
    command = f"sugtrim size {args.file} --fit {args.fit}"
    try:
        _, found = size.run(args.file, args.fit, args.out, args.jobs or size.default_jobs(), command=command)
    except SizingError as error:
        print(f"sugtrim size: {error}", file=sys.stderr)
        return 1
    print(f"size: took {time.monotonic() - start:.1f} s")
    open_items = [item["name"] for item in found if not item["met"]]
    if open_items:
        print(f"sugtrim size: not met: {', '.join(open_items)}", file=sys.stderr)
        return 1
    return 0


@command("design", "fit and size until the fit holds every comparator geometry, then write the comparator and quantizer netlists",
         argument("file", help="specification YAML"),
         argument("-j", "--jobs", type=int, default=None, help="ngspice runs at a time, default min(4, cpus)"))
def design(args):
    from sugtrim import build
    from sugtrim.equations import SizingError
    from sugtrim.fit import FitError
    try:
        found = build.design_step(args.file, args.jobs)
    except (SizingError, FitError) as error:
        print(f"sugtrim design: {error}", file=sys.stderr)
        return 1
    open_items = [item["name"] for item in found if not item["met"]]
    if open_items:
        print(f"sugtrim design: not met: {', '.join(open_items)}", file=sys.stderr)
        return 1
    return 0


@command("netlist", "write the comparator and quantizer netlists from the quantizer sizes, sizing first when they are missing or stale",
         argument("file", help="specification YAML"),
         argument("--sizes", default="build/quantizer/sizes.json", help="sizes from sugtrim size"),
         argument("--out", default="build/netlist", help="output folder"))
def netlist(args):
    from sugtrim import build
    from sugtrim.equations import SizingError
    try:
        build.netlist_step(args.file, args.out, args.sizes)
    except SizingError as error:
        print(f"sugtrim netlist: {error}", file=sys.stderr)
        return 1
    return 0


@command("fit", "measure A_VT and K_C by Monte Carlo at tt_mm and fit them",
         argument("file", help="specification YAML"),
         argument("--pairs", type=int, default=200, help="pairs a structure, at least 200"),
         argument("--seed", type=int, default=7),
         argument("--sizes", default="build/netlist/sizes.json", help="sizes from sugtrim netlist"),
         argument("--out", default="build/fit", help="output folder"),
         argument("-j", "--jobs", type=int, default=None, help="ngspice workers, default min(4, cpus)"))
def fit(args):
    from sugtrim.fit import FitError, measure
    command = f"sugtrim fit {args.file} --pairs {args.pairs} --seed {args.seed}"
    try:
        result = measure.run_fit(spec.load(args.file), args.sizes, args.out, args.pairs, args.seed,
                                 args.jobs, generator=command)
    except FitError as error:
        print(f"sugtrim fit: {error}", file=sys.stderr)
        return 1
    if not result["kit_check"]["agrees"]:
        print("sugtrim fit: the Monte Carlo does not agree with the kit's own matching parameters", file=sys.stderr)
        return 1
    return 0


@command("layout", "draw a cell from sizes.json and write its GDS",
         argument("cell", choices=["comparator", "comparator_trim"], help="cell to draw: the core, or the core with its trim cells"),
         argument("--sizes", default="build/netlist/sizes.json", help="sizes from sugtrim netlist"),
         argument("--out", default="build/gds", help="output folder"))
def layout(args):
    from sugtrim import build
    from sugtrim.equations import SizingError
    try:
        path, cell = build.layout_step(args.cell, args.sizes, args.out)
    except SizingError as error:
        print(f"sugtrim layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({len(cell.elements)} devices)")
    return 0


@command("op", "operating point of a comparator netlist at the specification's corners",
         argument("--netlist", default="build/extracted/comparator.spice", help="comparator netlist"),
         argument("--corners", default="all", help="all, or corner names separated by commas"))
def operating_point(args):
    from sugtrim import op
    return op.main(["--netlist", args.netlist, "--corners", args.corners])


@command("offset-summary", "pre-trim offset of each corner of a sign-off run",
         argument("bench_dir", nargs="?", default="build/signoff/quantizer/spec/offset"))
def offset_summary(args):
    from sugtrim import summary
    return summary.main([args.bench_dir, "--times"])


@command("predictions", "predicted offset sigma and kT/C noise beside the measured ones, with their ratio",
         argument("--offset-runs", default="build/signoff/quantizer/spec/offset",
                  help="offset bench folder that a signoff run or sim left"),
         argument("--samples-min", type=int, default=30, help="fewest offset samples at tt"),
         argument("--offset-table", default="doc/offset_sigma.csv", help="committed offset sigma of 200 samples or more"),
         argument("--sizing", default="build/quantizer/sizing.md", help="sizing report"),
         argument("--netlist", default="build/netlist/quantizer.spice", help="quantizer netlist"),
         argument("--spec", default="specs/quantizer.yaml", help="specification YAML"),
         argument("--out", default="build/predictions/ktc", help="run folder of the kT/C deck"))
def predictions(args):
    from sugtrim import predictions
    return predictions.main(["--offset-runs", args.offset_runs, "--samples-min", str(args.samples_min),
                             "--offset-table", args.offset_table,
                             "--sizing", args.sizing, "--netlist", args.netlist, "--spec", args.spec, "--out", args.out])


def parser():
    top = argparse.ArgumentParser(prog="sugtrim", description="Sizes, draws and verifies SAR quantizers on SKY130.")
    top.add_argument("--version", action="version", version=f"sugtrim {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)
    for name, (help, arguments, handler) in COMMANDS.items():
        sub = commands.add_parser(name, help=help, description=help)
        for names, options in arguments:
            sub.add_argument(*names, **options)
        sub.set_defaults(handler=handler)
    return top


def main(argv=None):
    args = parser().parse_args(argv)

    # refuse a job count below one, which would otherwise fall back to the default
    jobs = getattr(args, "jobs", None)
    if jobs is not None and jobs < 1:
        print(f"sugtrim {args.command}: -j {jobs}: expected at least 1 job at a time", file=sys.stderr)
        return 1

    try:
        return args.handler(args)
    except (spec.SpecError, SpiceError) as error:
        print(f"sugtrim {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
