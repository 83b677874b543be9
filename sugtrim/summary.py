"""Offset figures of a sign-off run"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from sugtrim.spice import SpiceError, parse_figures

RUN = re.compile(r"^(?P<corner>[a-z_]+?)(?:_sample_(?P<sample>\d+))?$")


class SummaryError(RuntimeError):
    """A run folder or log that cannot be read."""


def read_offsets(bench_dir, figure="pretrim_mv"):
    """corner -> {"nominal": value or None, "samples": {index: value}} from every run log.

    No row of the specification judges the pre-trim offset, so report.json does not hold it and
    the run logs are read.
    """
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        raise SummaryError(f"{bench_dir}: no such run folder")
    corners = {}
    for folder in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        match = RUN.match(folder.name)
        if not match:
            raise SummaryError(f"{folder}: run folder name not understood")
        log = folder / "run.log"
        if not log.is_file():
            raise SummaryError(f"{log}: missing")
        try:
            figures = parse_figures(log.read_text(errors="replace"))
        except SpiceError as error:
            raise SummaryError(f"{log}: {error}") from None
        if figure not in figures:
            raise SummaryError(f"{log}: {figure} not printed")
        entry = corners.setdefault(match["corner"], {"nominal": None, "samples": {}})
        if match["sample"] is None:
            entry["nominal"] = figures[figure]
        else:
            entry["samples"][int(match["sample"])] = figures[figure]
    if not corners:
        raise SummaryError(f"{bench_dir}: no runs")
    return corners


def statistics(values):
    """Mean and sample sigma; needs two values or more."""
    values = list(values)
    if len(values) < 2:
        raise SummaryError(f"sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def report(corners):
    lines = ["corner   runs  nominal_mv  mean_mv  sigma_mv  least_mv  greatest_mv"]
    for corner, entry in corners.items():
        samples = list(entry["samples"].values())
        nominal = "-" if entry["nominal"] is None else f"{entry['nominal']:.2f}"
        if len(samples) >= 2:
            mean, sigma = statistics(samples)
            lines.append(f"{corner:8s} {len(samples):5d} {nominal:>11s} {mean:8.3f} {sigma:9.3f} {min(samples):9.2f} {max(samples):12.2f}")
        else:
            lines.append(f"{corner:8s} {len(samples):5d} {nominal:>11s}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pre-trim offset of each corner of a sign-off run")
    parser.add_argument("bench_dir", nargs="?", default="build/signoff/quantizer/spec/offset")
    parser.add_argument("--report", default=None, help="signoff's report.json, default three folders above bench_dir")
    parser.add_argument("--times", action="store_true", help="also print the run times of every bench against its budget")
    args = parser.parse_args(argv)
    bench_dir = Path(args.bench_dir)
    report_path = Path(args.report) if args.report else bench_dir.parent.parent / "report.json"
    try:
        print(report(read_offsets(bench_dir)))
        if args.times:
            print()
            print(budget_report(bench_dir.parent, report_path=report_path))
    except SummaryError as error:
        print(f"offset summary: {error}", file=sys.stderr)
        return 1
    return 0


# CPU budgets of the benches, in seconds for all their runs in one sign-off. The three come to
# 2,100 s of the plan's 150 CPU-minutes, which leaves the rest to calibration, carry and FFT.
BUDGETS = {"offset": 600.0, "noise": 1200.0, "kickback": 300.0}


def run_seconds(bench_dir):
    """Wall seconds of each run of a bench, from its deck's write to its log's last write.

    signoff records no time for a single run, so the run folder's file times stand in. With one
    ngspice thread a run and no more runs than cores, a run's wall time is at least its CPU time.
    """
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        raise SummaryError(f"{bench_dir}: no such run folder")
    seconds = {}
    for folder in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        deck, log = folder / "run.sp", folder / "run.log"
        if not deck.is_file() or not log.is_file():
            raise SummaryError(f"{folder}: run.sp or run.log missing")
        elapsed = log.stat().st_mtime - deck.stat().st_mtime
        if elapsed < 0:
            raise SummaryError(f"{folder}: log older than its deck")
        seconds[folder.name] = elapsed
    if not seconds:
        raise SummaryError(f"{bench_dir}: no runs")
    return seconds


def check_seconds(report_path, check="spec"):
    """Wall seconds of one check of a sign-off, as report.json records them."""
    report_path = Path(report_path)
    try:
        data = json.loads(report_path.read_text())
        seconds = data["checks"][check]["seconds"]
    except OSError as error:
        raise SummaryError(f"{report_path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError):
        raise SummaryError(f"{report_path}: no seconds recorded for the {check} check") from None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
        raise SummaryError(f"{report_path}: {check} check seconds {seconds!r} is not a time")
    return float(seconds)


def budget_report(spec_dir, budgets=BUDGETS, report_path=None):
    """One line a bench: runs, total and longest wall time of its runs, against its CPU budget.

    With report_path, a last line gives the wall time of the whole spec check from report.json.
    """
    lines = ["bench     runs  wall_total_s  wall_longest_s  cpu_budget_s  status"]
    for bench, budget in budgets.items():
        seconds = run_seconds(Path(spec_dir) / bench)
        total = sum(seconds.values())
        status = "within" if total <= budget else "over"
        lines.append(f"{bench:8s} {len(seconds):5d} {total:13.0f} {max(seconds.values()):15.1f} {budget:13.0f}  {status}")
    if report_path is not None:
        lines.append(f"spec check: {check_seconds(report_path):.0f} s of wall time (report.json)")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
