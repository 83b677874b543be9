"""Supply current of the quantizer at every corner"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sugtrim import estimates, size, sizing_op, spec  # noqa: E402
from sugtrim.equations import SizingError  # noqa: E402


def one_corner(design, sizes, library, corner, folder):
    """Simulated and estimated supply current (A) of one corner, vdd plus vrefp."""
    start = time.monotonic()
    point = sizing_op.run_corner(design, corner, sizes, size.CHOICES, folder / "op")
    run = estimates.run_corner(design, corner, sizes, folder / "supply", library)
    parts = dict(estimates.comparator_current(design, corner, point, sizes["trim"]),
                 **estimates.corner_parts(design, corner, library, run))
    simulated = estimates.simulate_conversion(design, corner, library, folder / "conversion")
    print(f"supply: {corner.name}: simulated {sum(simulated.values()) * 1e6:.2f} uA, estimate "
          f"{sum(parts.values()) * 1e6:.2f} uA ({time.monotonic() - start:.0f} s)", flush=True)
    return simulated, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate one conversion of the quantizer at every corner "
                                                 "and compare its supply current with the sizing's estimate.")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "quantizer.yaml"))
    parser.add_argument("--sizes", default=str(ROOT / "build" / "quantizer" / "sizes.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "supply"))
    parser.add_argument("--corners", nargs="*", help="corner names, every corner of the spec if left out")
    parser.add_argument("--jobs", type=int, default=2, help="corners at a time, one ngspice each")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # read the design
    design = spec.load(args.spec)
    try:
        sizes = json.loads(Path(args.sizes).read_text())
    except (OSError, ValueError) as error:
        print(f"supply: FAIL: {args.sizes}: {error}")
        return 1
    corners = [design.corner(name) for name in args.corners] if args.corners else design.corners
    library = estimates.quantizer_library(design, sizes)
    print(f"supply: one conversion at {len(corners)} corners, {args.jobs} at a time, sizes {args.sizes}", flush=True)

    # run every corner
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner.name: pool.submit(one_corner, design, sizes, library, corner, out / corner.name)
                       for corner in corners}
            found = {name: future.result() for name, future in futures.items()}
    except SizingError as error:
        print(f"supply: FAIL: {error}")
        return 1

    # write the table
    lines = ["| Corner | Simulated (uA) | Estimate (uA) | Ratio |", "|---|---:|---:|---:|"]
    for name, (simulated, parts) in found.items():
        measured, estimate = sum(simulated.values()), sum(parts.values())
        lines.append(f"| {name} | {measured * 1e6:.2f} | {estimate * 1e6:.2f} | {estimate / measured:.3f} |")
    text = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text)
    print(text, end="")
    print(f"supply: wrote {out / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
