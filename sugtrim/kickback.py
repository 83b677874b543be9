"""Kickback bench"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sugtrim import spec as specification
from sugtrim import spice
from sugtrim.netlist import quantizer

BENCH_DIR = Path("benches")
SPEC_PATH = Path("specs") / "quantizer.yaml"
CONVERSIONS = 2
DECISIONS = 4
TRIM_CODE = 16

# Accepted range of the attenuation that the run measures, and the share of the supply
# between outp and outn that counts as a resolved decision
ATTENUATION_RANGE = (0.5, 1.0)
RESOLVED_SHARE = 0.5


@dataclass(frozen=True)
class Plan:
    """Levels and timing of the bench, times in clock periods from the start of a conversion.

    Each conversion tracks small_lsb, fires the comparator at the first two edges, then moves
    the DAC by small_lsb + large_lsb against the sample and fires at the last two edges. The
    second conversion repeats the first with the opposite sign. The DAC moves while the clock
    is held low for a cycle, so the reading after the second reset is not disturbed by it.
    """

    # The sixth decision sees at most 1 LSB, and the latched kick peaks near 23 LSB at tt and
    # ff_cold (0.5 to 31.5 LSB tried at tt and 16 to 31.5 LSB at ff_cold, the DAC held).
    small_lsb: float = 1.0
    large_lsb: float = 23.0
    track_rise: float = 0.02
    track_fall: float = 1.6
    edges: tuple[float, ...] = (3.0, 4.0, 6.0, 7.0)
    move: float = 5.0
    read_before_ns: float = 0.2
    edge_ps: float = 100.0
    clock_edge_ps: float = 50.0
    max_step_ps: float = 200.0

    @property
    def moved_lsb(self):
        return self.small_lsb + self.large_lsb

    def groups(self, bits):
        """Binary groups that move the top-plate difference by moved_lsb, MSB first."""
        count = self.moved_lsb
        if count != round(count) or not 0 < count < 2**bits:
            raise ValueError(f"the DAC cannot move {count:g} LSB with {bits} binary groups")
        return [bit for bit in reversed(range(bits)) if int(round(count)) >> bit & 1]

    def check(self, cycles):
        if not 0 < self.small_lsb < self.large_lsb:
            raise ValueError("the small level must be positive and below the large one")
        if not 0 < self.track_rise < self.track_fall < self.edges[0] - 0.5:
            raise ValueError("tracking must end at least half a cycle before the first edge")
        if len(self.edges) != DECISIONS or list(self.edges) != sorted(self.edges):
            raise ValueError(f"the plan needs {DECISIONS} edges in order")
        if not self.edges[1] + 1 <= self.move <= self.edges[2] - 1:
            raise ValueError("the DAC must move in the quiet cycle between the second and the third edge")
        if self.edges[-1] + 1 > cycles:
            raise ValueError("the last reading after reset falls outside the conversion")
        if self.read_before_ns <= 0 or self.edge_ps <= 0 or self.clock_edge_ps <= 0 or self.max_step_ps <= 0:
            raise ValueError("reading offset, edges and step must be positive")


@dataclass(frozen=True)
class Decision:
    """Readings of one decision: differential and common-mode top-plate voltage before the
    edge, while latched and after reset, the outputs while latched, and the level in LSB."""

    conversion: int
    index: int
    level_lsb: float
    before: float
    latched: float
    reset: float
    common_before: float
    common_latched: float
    common_reset: float
    outp: float
    outn: float

    @property
    def name(self):
        return f"c{self.conversion}d{self.index}"


class KickbackError(ValueError):
    """A run log that cannot give the kickback figures."""


def _time(value_s):
    picoseconds = round(value_s * 1e12)
    return f"{picoseconds}p" if abs(picoseconds) < 1000 else f"{picoseconds / 1000:g}n"


def _pwl(points, edge_s):
    """PWL text from (time in s, level) pairs; each change takes edge_s."""
    words = [f"0 {points[0][1]}"]
    last = points[0][1]
    for when, value in points[1:]:
        if value == last:
            continue
        words.append(f"{_time(when)} {last} {_time(when + edge_s)} {value}")
        last = value
    return "PWL(" + " ".join(words) + ")"


def timeline(design: specification.Spec, plan: Plan = Plan()):
    """(clock period, conversion length, conversion starts, rising edges of each conversion), in seconds."""
    period = 1e-6 / design.clock_mhz
    length = design.conversion_cycles * period
    starts = [conversion * length for conversion in range(CONVERSIONS)]
    edges = [[start + edge * period for edge in plan.edges] for start in starts]
    return period, length, starts, edges


def deck(design: specification.Spec, plan: Plan = Plan()) -> str:
    """Kickback bench deck for the quantizer cell."""
    plan.check(design.conversion_cycles)
    period, length, starts, edges = timeline(design, plan)
    edge = plan.edge_ps * 1e-12
    clock_edge = plan.clock_edge_ps * 1e-12
    before = plan.read_before_ns * 1e-9
    groups = plan.groups(design.bits - 1)
    high = "{vdd}"
    lsb = design.lsb_v
    signs = [1 if conversion % 2 == 0 else -1 for conversion in range(CONVERSIONS)]

    # fire the clock at the planned edges only
    clock = ["0 0"]
    for edge_times in edges:
        for rise in edge_times:
            clock.append(f"{_time(rise)} 0 {_time(rise + clock_edge)} {high} "
                         f"{_time(rise + period / 2)} {high} {_time(rise + period / 2 + clock_edge)} 0")

    # step the inputs as each conversion starts
    inputs = {}
    for port, polarity in (("vinp", 1), ("vinn", -1)):
        levels = [(start, round(design.vcm_v + polarity * sign * plan.small_lsb * lsb / 2, 9))
                  for start, sign in zip(starts, signs)]
        inputs[port] = _pwl(levels, edge)

    # track, then move the groups against the sample in the quiet cycle and release them as the next conversion starts
    track = ["0 0"]
    enable = [(0, "0")]
    for start in starts:
        track.append(f"{_time(start + plan.track_rise * period)} 0 {_time(start + plan.track_rise * period + edge)} {high} "
                     f"{_time(start + plan.track_fall * period)} {high} {_time(start + plan.track_fall * period + edge)} 0")
        enable += [(start + plan.move * period, high), (start + length, "0")]
    enable = enable[:-1]
    positive = [(0 if index == 0 else start + period / 2, "0" if sign > 0 else high)
                for index, (start, sign) in enumerate(zip(starts, signs))]
    negative = [(when, "0" if level == high else high) for when, level in positive]

    lines = ["quantizer kickback with the DAC held, written by python3 -m sugtrim.kickback",
             "* supplies, references, bias and clock",
             f"Vdd vdd 0 {high}", "Vss vss 0 0",
             f"Vrefp vrefp 0 {design.vrefp_v:g}", f"Vrefn vrefn 0 {design.vrefn_v:g}", f"Vcm vcm 0 {design.vcm_v:g}",
             f"Ibias vdd ibias {design.ibias_ua:g}u",
             "Vclk clk 0 PWL(" + "\n+ ".join(clock) + ")",
             "",
             f"* +{plan.small_lsb:g} LSB tracked in the first conversion, -{plan.small_lsb:g} LSB in the second",
             f"Vinp vinp 0 {inputs['vinp']}",
             f"Vinn vinn 0 {inputs['vinn']}",
             "Vtrack track 0 PWL(" + " ".join(track) + ")",
             "",
             f"* group{'s' if len(groups) > 1 else ''} {' and '.join(str(bit) for bit in groups)} move {plan.moved_lsb:g} LSB "
             "against the sample in the quiet cycle before the third edge",
             "* the other groups and both terminating units stay at vcm"]
    for bit in range(design.bits - 1):
        if bit in groups:
            lines += [f"Ven{bit} dac_en{bit} 0 {_pwl(enable, edge)}",
                      f"Vp{bit} dac_p{bit} 0 {_pwl(positive, edge)}",
                      f"Vn{bit} dac_n{bit} 0 {_pwl(negative, edge)}"]
        else:
            lines += [f"Ven{bit} dac_en{bit} 0 0", f"Vp{bit} dac_p{bit} 0 {high}", f"Vn{bit} dac_n{bit} 0 0"]
    lines += ["Vtermp term_p 0 0", "Vtermn term_n 0 0", "",
              f"* trim at code {TRIM_CODE}, calibration off", "Vcal cal 0 0"]
    lines += [f"Vtrim{bit} trim{bit} 0 {high if TRIM_CODE >> bit & 1 else 0}" for bit in range(design.trim_bits)]
    lines += ["",
              "* the top plates float until the first track, so the operating point starts them at vcm",
              f".ic v(topp)={design.vcm_v:g} v(topn)={design.vcm_v:g}",
              "Xdut " + " ".join(quantizer.PORTS) + " quantizer",
              ""]

    # read the plates before each edge, while latched and after reset
    control = [".control", "set num_threads=1",
               f"tran {_time(plan.max_step_ps * 1e-12)} {_time(CONVERSIONS * length)} 0 {_time(plan.max_step_ps * 1e-12)}",
               "let diff = v(topp) - v(topn)",
               "let common = (v(topp) + v(topn)) / 2",
               f"meas tran supply find v(vdd) at={_time(period)}"]
    for conversion, (edge_times, sign) in enumerate(zip(edges, signs), 1):
        for index, rise in enumerate(edge_times, 1):
            name = f"c{conversion}d{index}"
            level = sign * (plan.small_lsb if index <= 2 else -plan.large_lsb)
            readings = {"before": rise - before, "latched": rise + period / 2 - before, "reset": rise + period - before}
            control.append(f"* decision {index} of conversion {conversion}, {level:+g} LSB")
            for reading, when in readings.items():
                control.append(f"meas tran {name}_{reading} find diff at={_time(when)}")
            for reading, when in readings.items():
                control.append(f"meas tran {name}_common_{reading} find common at={_time(when)}")
            control += [f"meas tran {name}_outp find v(outp) at={_time(readings['latched'])}",
                        f"meas tran {name}_outn find v(outn) at={_time(readings['latched'])}",
                        f"echo {name}_level = {level:g}"]
    control += [f"echo lsb_v = {lsb:g}", f"echo cycles = {CONVERSIONS * design.conversion_cycles}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def write(spec_path=SPEC_PATH, out_dir=BENCH_DIR, plan: Plan = Plan()) -> Path:
    design = specification.load(spec_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "kickback.sp"
    path.write_text(deck(design, plan))
    print(f"wrote {path} ({CONVERSIONS} conversions, {CONVERSIONS * design.conversion_cycles} cycles)")
    return path


# figures of a run

def _value(figures, name):
    if name not in figures:
        raise KickbackError(f"{name} is missing from the log")
    value = figures[name]
    if not math.isfinite(value):
        raise KickbackError(f"{name} = {value} is not a finite number")
    return value


def decisions(figures) -> list[Decision]:
    """Every decision of the run, from the figures of its log."""
    found = []
    for conversion in range(1, CONVERSIONS + 1):
        for index in range(1, DECISIONS + 1):
            name = f"c{conversion}d{index}"
            values = {key: _value(figures, f"{name}_{key}") for key in ("before", "latched", "reset", "outp", "outn", "level")}
            commons = {key: _value(figures, f"{name}_common_{key}") for key in ("before", "latched", "reset")}
            found.append(Decision(conversion, index, values["level"], values["before"], values["latched"], values["reset"],
                                  commons["before"], commons["latched"], commons["reset"], values["outp"], values["outn"]))
    return found


def attenuation(found: list[Decision], lsb_v: float) -> float:
    """Top-plate difference per input difference at the first decisions of the two conversions.

    The first decision of each conversion sits at the tracked level, so the difference
    between the two conversions cancels the charge that the top-plate switches leave.
    """
    first = [decision for decision in found if decision.index == 1]
    high = max(first, key=lambda decision: decision.level_lsb)
    low = min(first, key=lambda decision: decision.level_lsb)
    if high.level_lsb <= 0 or low.level_lsb >= 0:
        raise KickbackError("the first decisions of the two conversions must have opposite signs")
    value = (high.before - low.before) / ((high.level_lsb - low.level_lsb) * lsb_v)
    if not ATTENUATION_RANGE[0] <= value <= ATTENUATION_RANGE[1]:
        raise KickbackError(f"attenuation {value:.4f} is outside {ATTENUATION_RANGE[0]:g} to {ATTENUATION_RANGE[1]:g}")
    return value


def check_decisions(found: list[Decision], supply_v: float):
    """Every decision must be resolved and follow the sign of its level."""
    if supply_v <= 0:
        raise KickbackError(f"supply {supply_v:g} V is not positive")
    for decision in found:
        if decision.level_lsb == 0:
            raise KickbackError(f"{decision.name}: a level of zero has no expected decision")
        split = decision.outp - decision.outn
        if abs(split) < RESOLVED_SHARE * supply_v:
            raise KickbackError(f"{decision.name}: outp - outn = {split:.3f} V, not resolved")
        if (split > 0) != (decision.level_lsb > 0):
            raise KickbackError(f"{decision.name}: decided {'high' if split > 0 else 'low'} at {decision.level_lsb:+g} LSB")


def worst(values):
    """(label, value) of largest magnitude among (label, value) pairs; the first of equals."""
    if not values:
        raise KickbackError("no values to pick from")
    return max(values, key=lambda pair: abs(pair[1]))


def figures_of(text: str) -> dict:
    """The bench's figures from the text of one run log."""
    try:
        figures = spice.parse_figures(text)
    except spice.SpiceError as error:
        raise KickbackError(str(error)) from None
    lsb = _value(figures, "lsb_v")
    if lsb <= 0:
        raise KickbackError(f"lsb_v = {lsb:g} is not positive")
    found = decisions(figures)
    check_decisions(found, _value(figures, "supply"))
    share = attenuation(found, lsb)
    step = lsb * share

    latched = [(f"{decision.name} latched", (decision.latched - decision.before) / step) for decision in found]
    reset = [(f"{decision.name} after reset", (decision.reset - decision.before) / step) for decision in found]
    common = [(f"{decision.name} {kind}", (value - decision.common_before) * 1e3)
              for decision in found for kind, value in (("latched", decision.common_latched), ("after reset", decision.common_reset))]
    return {"decisions": found, "attenuation": share, "latched": latched, "reset": reset, "common": common,
            "worst": worst(latched + reset), "worst_latched": worst(latched), "worst_reset": worst(reset),
            "worst_common": worst(common), "cycles": _value(figures, "cycles")}


def report(result) -> str:
    """Each decision's kicks, then the figures as name = number."""
    lines = [f"kickback: attenuation {result['attenuation']:.4f}, kicks in LSB of the input, common mode in mV"]
    latched = dict(result["latched"])
    reset = dict(result["reset"])
    common = dict(result["common"])
    for decision in result["decisions"]:
        name = decision.name
        lines.append(f"kickback: {name} at {decision.level_lsb:+g} LSB, outp {'high' if decision.outp > decision.outn else 'low'}: "
                     f"latched {latched[name + ' latched']:+.4f}, after reset {reset[name + ' after reset']:+.4f}, "
                     f"common mode {common[name + ' latched']:+.3f} and {common[name + ' after reset']:+.3f}")
    label, value = result["worst"]
    lines.append(f"kickback: worst {label}, {value:+.4f} LSB")
    lines += [f"top_plate_lsb = {abs(value):.6g}",
              f"latched_lsb = {abs(result['worst_latched'][1]):.6g}",
              f"reset_lsb = {abs(result['worst_reset'][1]):.6g}",
              f"common_mv = {abs(result['worst_common'][1]):.6g}",
              f"attenuation = {result['attenuation']:.6g}"]
    return "\n".join(lines)


def post(log_path) -> int:
    """Print the figures of one run log; 1 when the log cannot give them."""
    path = Path(log_path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"kickback: FAIL: cannot read {path} ({error.strerror})")
        return 1
    try:
        result = figures_of(text)
    except KickbackError as error:
        print(f"kickback: FAIL: {path}: {error}")
        return 1
    print(report(result))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugtrim.kickback",
                                     description="Writes the kickback bench deck, or prints the figures of one of its runs.")
    parser.add_argument("--spec", default=str(SPEC_PATH), help="specification YAML")
    parser.add_argument("--out", default=str(BENCH_DIR), help="folder for the deck")
    parser.add_argument("--post", nargs="?", const="", metavar="LOG",
                        help="print the figures of a run log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.post is not None:
        log = args.post
        if not log:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                print("kickback: FAIL: no log given and SIGNOFF_DIR is not set")
                return 1
            log = Path(folder) / "run.log"
        return post(log)
    try:
        write(args.spec, args.out)
    except (specification.SpecError, ValueError) as error:
        print(f"sugtrim kickback: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
