"""Bench decks"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from sugtrim import spec as specification

BENCH_DIR = Path("benches")


@dataclass(frozen=True)
class Bisection:
    """Successive approximation of the comparator's trip point, in mV of vinp - vinn.

    The input starts at 0 and decision k moves it by range_mv / 2**(k + 1) towards the
    trip point, down after outp and up after outn. After the last decision the input sits
    at the midpoint of an interval of resolution_mv, which is the figure. Each decision is
    read, and the input stepped, step_delay_ns after its rising clock edge.
    """

    range_mv: float = 25.6
    decisions: int = 9
    step_delay_ns: float = 10.0
    edge_ps: float = 100.0
    clock_edge_ps: float = 50.0
    logic_delay_ps: float = 10.0
    max_step_ps: float = 200.0

    @property
    def weights_mv(self):
        return [self.range_mv / 2 ** (k + 1) for k in range(self.decisions)]

    @property
    def resolution_mv(self):
        return 2 * self.range_mv / 2 ** self.decisions

    def check(self, period_s):
        if self.decisions < 2:
            raise ValueError("the bisection needs two decisions or more")
        if self.range_mv <= 0:
            raise ValueError("the range must be positive")
        if min(self.edge_ps, self.clock_edge_ps, self.logic_delay_ps, self.max_step_ps) <= 0:
            raise ValueError("edges, delays and the time step must be positive")
        # bridge, gate and flip-flop delays, then the input edge
        settled_s = self.step_delay_ns * 1e-9 + (3 * self.logic_delay_ps + self.edge_ps) * 1e-12
        if self.step_delay_ns <= 0 or settled_s >= period_s / 2:
            raise ValueError(f"the input must step while the clock is high, within {period_s / 2 * 1e9:g} ns of its rising edge")


def _time(value_s):
    picoseconds = round(value_s * 1e12)
    return f"{picoseconds}p" if picoseconds < 1000 else f"{picoseconds / 1000:g}n"


OFFSET = """\
comparator pre-trim offset by bisection, written by python3 -m sugtrim.benches
* supplies, bias and clock
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
Vclk clk 0 PULSE(0 {{vdd}} {half} {clock_edge} {clock_edge} {high} {period})

Xdut vinp vinn vcm ibias clk outp outn valid vdd vss comparator

* The extracted latch takes up to 5 ns to decide near its trip point, so each decision
* is read {step_delay} after its rising clock edge. The input steps at the same time,
* while the equalizer still holds the pre-amplifier outputs together.
Vread read 0 PULSE(0 {{vdd}} {read} {clock_edge} {clock_edge} {high} {period})

* Hold the decisions in flip-flops. A behavioural source fed straight from outp and
* outn stalled the Newton solver in an earlier trial, so the input is set from the
* bridged flip-flop outputs only.
Abridge [read outp outn] [read_d high_d low_d] logic_in
.model logic_in adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay={delay} fall_delay={delay})
Azero zero_d low_level
.model low_level d_pulldown

* move a one-hot cycle token on each falling read edge
{tokens}

* take decision k at the read edge of cycle k
{takes}
.model flop_set d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} ic=1)
.model flop d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} ic=0)
.model gate d_and(rise_delay={delay} fall_delay={delay})

* An unknown level comes back as 0.3, so an unread decision never sums to one.
{backs}
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0.3 t_rise={edge} t_fall={edge})

* set the input from the held decisions
Bdiff vdiff 0 V = 1e-3 * (
{terms})
Einp vinp vcm vdiff 0 0.5
Einn vinn vcm vdiff 0 -0.5

.control
set num_threads=1
tran {tstep} {stop} 0 {max_step}

* read the held decisions at the end of the run
let last = length(time) - 1
let up = vector({decisions}) * 0
let down = vector({decisions}) * 0
{reads}
let weight = {range} / 2 ^ (vector({decisions}) + 1)

* void the run when a decision was not exactly one of outp and outn
if mean(abs(up + down - 1)) > 1e-3
  echo error: a decision was read as neither or both of outp and outn
  quit 1
end

* check the input against the decisions
let figure = {decisions} * mean((up - down) * weight)
let applied = 1000 * (v(vinp)[last] - v(vinn)[last])
if abs(applied - figure) > 1e-3
  echo error: the input ended at $&applied mV, the decisions give $&figure mV
  quit 1
end

* give the range end when the decision never changed
if mean(up) > 0.999
  let figure = {range}
end
if mean(down) > 0.999
  let figure = -{range}
end
echo pretrim_mv = $&figure
echo cycles = {decisions}
.endc
.end
"""


def offset_deck(design: specification.Spec, bisection: Bisection = Bisection()) -> str:
    """Offset bench deck for the comparator cell."""
    period = 1e-6 / design.clock_mhz
    bisection.check(period)
    clock_edge = bisection.clock_edge_ps * 1e-12
    count = bisection.decisions

    # chain the cycle token
    tokens = ["Atoken0 zero_d ~read_d NULL NULL cycle0 NULL flop_set"]
    tokens += [f"Atoken{k} cycle{k - 1} ~read_d NULL NULL cycle{k} NULL flop" for k in range(1, count)]
    # gate each read edge into its own pair of decision flip-flops
    takes = []
    for k in range(count):
        takes.append(f"Agate{k} [read_d cycle{k}] take{k} gate")
        takes.append(f"Aup{k} low_d take{k} NULL NULL up{k}_d NULL flop")
        takes.append(f"Adown{k} high_d take{k} NULL NULL down{k}_d NULL flop")
    # weigh each held decision into the input
    terms = [f"+ {weight:g} * (v(up{k}) - v(down{k}))" for k, weight in enumerate(bisection.weights_mv)]
    backs = [f"Aback{k} [up{k}_d down{k}_d] [up{k} down{k}] logic_out" for k in range(count)]
    # read the held decisions back in the control block
    reads = []
    for k in range(count):
        reads.append(f"let up[{k}] = up{k}[last]")
        reads.append(f"let down[{k}] = down{k}[last]")

    return OFFSET.format(
        vcm=f"{design.vcm_v:g}",
        ibias=f"{design.ibias_ua:g}u",
        half=_time(period / 2),
        read=_time(period / 2 + bisection.step_delay_ns * 1e-9),
        clock_edge=_time(clock_edge),
        high=_time(period / 2 - clock_edge),
        period=_time(period),
        step_delay=f"{bisection.step_delay_ns:g} ns",
        delay=_time(bisection.logic_delay_ps * 1e-12),
        edge=_time(bisection.edge_ps * 1e-12),
        tokens="\n".join(tokens),
        takes="\n".join(takes),
        backs="\n".join(backs),
        terms=" +\n".join(terms),
        tstep=_time(period),
        stop=_time(count * period),
        max_step=_time(bisection.max_step_ps * 1e-12),
        decisions=count,
        reads="\n".join(reads),
        range=f"{bisection.range_mv:g}",
    )


def write_offset(spec_path, out_dir=BENCH_DIR, bisection: Bisection = Bisection()) -> Path:
    design = specification.load(spec_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "offset.sp"
    path.write_text(offset_deck(design, bisection))
    print(f"wrote {path} ({bisection.decisions} decisions over ±{bisection.range_mv:g} mV,"
          f" resolution {bisection.resolution_mv:g} mV)")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugtrim.benches", description="Writes the bench decks.")
    parser.add_argument("spec", help="specification YAML")
    parser.add_argument("--out", default=str(BENCH_DIR), help="folder for the decks")
    args = parser.parse_args(argv)
    try:
        write_offset(args.spec, args.out)
    except (specification.SpecError, ValueError) as error:
        print(f"sugtrim benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
