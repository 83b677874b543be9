"""Conversion codes of the d_cosim quantizer bench"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sugtrim.spice import SpiceError, parse_figures  # noqa: E402

LSB_V = 0.0375
BITS = 6
DECISIONS = 6
# Each input level lies half an LSB from its code's edges, so the code must be the ideal one.
TOLERANCE = 0
# Two runs of the bench at different maximum steps must agree on the top-plate difference
# before each decision within 0.5 mV, a thirtieth of the least margin that a decision of a
# level half an LSB from its code edges keeps (half an LSB times an attenuation near 0.89,
# about 16.6 mV).
TOP_TOLERANCE_V = 0.5e-3
LEVEL = re.compile(r"\bd(\d+)\s*=\s*([-+]?\d*\.?\d+(?:e[-+]?\d+)?)", re.IGNORECASE)


class CheckError(RuntimeError):
    """A log or deck that cannot be judged."""


def ideal_code(level):
    """Code of an ideal 6-bit quantizer for a differential input level in volts."""
    top = (1 << BITS) - 1
    return min(top, max(0, (1 << (BITS - 1)) + math.floor(level / LSB_V + 1e-9)))


def input_levels(deck_text):
    """The differential input of each conversion, from the deck's .param d1=... line."""
    for line in deck_text.splitlines():
        if line.lower().startswith(".param") and LEVEL.search(line):
            found = {int(index): float(value) for index, value in LEVEL.findall(line)}
            if sorted(found) != list(range(1, len(found) + 1)):
                raise CheckError(f"input levels are not numbered 1 to {len(found)}: {line.strip()}")
            return [found[index] for index in sorted(found)]
    raise CheckError("the deck has no .param line with the input levels d1, d2, ...")


def judge(log_text, levels):
    """(conversion, level, code, ideal, residue, passed) for each conversion; a missing or garbled figure raises CheckError.

    The residue is the top-plate difference after the sixth decision, which the attenuation keeps within half an LSB.
    """
    if not levels:
        raise CheckError("no conversions to judge")
    try:
        figures = parse_figures(log_text)
    except SpiceError as error:
        raise CheckError(str(error)) from None
    rows = []
    for conversion, level in enumerate(levels, 1):
        name = f"code{conversion}"
        if name not in figures:
            raise CheckError(f"no line {name} = N in the log")
        value = figures[name]
        if value != int(value) or not 0 <= value < (1 << BITS):
            raise CheckError(f"{name} = {value:g} is not a {BITS}-bit code")
        residue = figures.get(f"residue{conversion}")
        if residue is None or not math.isfinite(residue):
            raise CheckError(f"no line residue{conversion} = V in the log")
        code, ideal = int(value), ideal_code(level)
        passed = abs(code - ideal) <= TOLERANCE and abs(residue) <= LSB_V / 2
        rows.append((conversion, level, code, ideal, residue, passed))
    return rows


def compare(log_text, other_text, conversions):
    """(name, value, other, passed) for the top-plate difference before each decision of two runs.

    Both logs must print top<conversion>_<decision> = V for every conversion and decision.
    """
    if conversions < 1:
        raise CheckError("no conversions to compare")
    tops = []
    for text in (log_text, other_text):
        try:
            tops.append(parse_figures(text))
        except SpiceError as error:
            raise CheckError(str(error)) from None
    rows = []
    for conversion in range(1, conversions + 1):
        for decision in range(1, DECISIONS + 1):
            name = f"top{conversion}_{decision}"
            values = [figures.get(name) for figures in tops]
            for which, value in zip(("log", "other log"), values):
                if value is None or not math.isfinite(value):
                    raise CheckError(f"no line {name} = V in the {which}")
            rows.append((name, values[0], values[1], abs(values[0] - values[1]) <= TOP_TOLERANCE_V))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the codes printed by the d_cosim quantizer bench.")
    parser.add_argument("log", help="ngspice log of the bench")
    parser.add_argument("--deck", default=str(Path(__file__).with_name("quantizer_tt.sp")), help="the bench deck")
    parser.add_argument("--against", metavar="LOG",
                        help="log of a run at another maximum step, compared by the top-plate difference before each decision")
    args = parser.parse_args(argv)
    try:
        levels = input_levels(Path(args.deck).read_text())
        log_text = Path(args.log).read_text(errors="replace")
        rows = judge(log_text, levels)
        if args.against:
            compared = compare(log_text, Path(args.against).read_text(errors="replace"), len(levels))
    except (OSError, CheckError) as error:
        print(f"cosim check: FAIL: {error}")
        return 1
    for conversion, level, code, ideal, residue, passed in rows:
        verdict = "PASS" if passed else "FAIL"
        print(f"conversion {conversion}: input {level:+.4f} V, code {code}, ideal {ideal}, "
              f"residue {residue * 1e3:+.2f} mV: {verdict}")
    failed = sum(not row[-1] for row in rows)
    print(f"cosim check: {len(rows) - failed} of {len(rows)} conversions at their ideal code "
          f"and with a residue within {LSB_V / 2 * 1e3:g} mV: "
          + ("PASS" if not failed else "FAIL"))
    if args.against:
        for name, value, other, passed in compared:
            print(f"{name}: {value * 1e3:+9.4f} mV against {other * 1e3:+9.4f} mV: {'PASS' if passed else 'FAIL'}")
        worst = max(compared, key=lambda row: abs(row[1] - row[2]))
        differing = sum(not row[-1] for row in compared)
        print(f"step check: {len(compared) - differing} of {len(compared)} top-plate differences agree within "
              f"{TOP_TOLERANCE_V * 1e3:g} mV, the largest gap {abs(worst[1] - worst[2]) * 1e6:.1f} uV at {worst[0]}: "
              + ("PASS" if not differing else "FAIL"))
        failed += differing
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
