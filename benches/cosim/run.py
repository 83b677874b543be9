"""Run the d_cosim quantizer bench"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sugtrim import spec, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check  # noqa: E402


TRAN = re.compile(r"^(tran[ \t]+)(\S+)([ \t]+\S+[ \t]+\S+[ \t]+)(\S+)[ \t]*$", re.MULTILINE)


def with_step(deck, step):
    """The deck with its transient's print step and maximum step set to step (a SPICE number such as 50p)."""
    spice.parse_number(step)
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise ValueError(f"the deck holds {len(lines)} lines 'tran STEP STOP START MAXSTEP', expected one")
    return TRAN.sub(lambda match: f"{match.group(1)}{step}{match.group(3)}{step}", deck)


def simulate(deck, folder):
    """Run one deck in its folder; the error text, or None."""
    start = time.monotonic()
    try:
        spice.run(deck, folder)
    except spice.SpiceError as error:
        return str(error)
    print(f"cosim: ngspice took {time.monotonic() - start:.0f} s in {folder}")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile the SAR logic, run the quantizer bench and judge its codes.")
    parser.add_argument("--spec", default=str(ROOT / "specs" / "quantizer.yaml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "quantizer.spice"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sar_logic.v"))
    parser.add_argument("--deck", default=str(Path(__file__).with_name("quantizer_tt.sp")))
    parser.add_argument("--out", default=str(ROOT / "build" / "cosim" / "quantizer_tt"))
    parser.add_argument("--compare", metavar="STEP",
                        help="also run the deck at this maximum step (such as 50p), side by side, and compare "
                             "the top-plate difference before each decision")
    args = parser.parse_args(argv)
    folder = Path(args.out)

    # fill the run folder
    for needed in (args.netlist, args.rtl, args.deck):
        if not Path(needed).is_file():
            print(f"cosim: FAIL: {needed} is missing")
            return 1
    iverilog = shutil.which("iverilog")
    if not iverilog:
        print("cosim: FAIL: iverilog not found on PATH")
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    print(f"cosim: compiling {args.rtl}")
    compiled = subprocess.run([iverilog, "-o", str(folder / "sar_logic.vvp"), args.rtl], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"cosim: FAIL: iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
        return 1
    shutil.copyfile(args.netlist, folder / "quantizer.spice")
    (folder / "models.spice").write_text(spice.corner_header(spec.load(args.spec), "tt", 27))

    # run ngspice, the second deck in a folder of its own
    deck = Path(args.deck).read_text()
    runs = [(deck, folder)]
    if args.compare:
        try:
            runs.append((with_step(deck, args.compare), folder / f"step_{args.compare}"))
        except ValueError as error:
            print(f"cosim: FAIL: {error}")
            return 1
        runs[1][1].mkdir(exist_ok=True)
        for name in ("sar_logic.vvp", "quantizer.spice", "models.spice"):
            shutil.copyfile(folder / name, runs[1][1] / name)
    print(f"cosim: running {args.deck} in {', '.join(str(run_folder) for _, run_folder in runs)}")
    with ThreadPoolExecutor(len(runs)) as pool:
        errors = list(pool.map(lambda run: simulate(*run), runs))
    for error in errors:
        if error:
            print(f"cosim: FAIL: {error}")
    if any(errors):
        return 1

    # judge the codes, and the second run against the first
    if args.compare:
        print(f"cosim: the run at a maximum step of {args.compare}")
        if check.main([str(runs[1][1] / "run.log"), "--deck", args.deck]) != 0:
            return 1
        print("cosim: the run at the deck's maximum step, against it")
        return check.main([str(folder / "run.log"), "--deck", args.deck, "--against", str(runs[1][1] / "run.log")])
    return check.main([str(folder / "run.log"), "--deck", args.deck])


if __name__ == "__main__":
    sys.exit(main())
