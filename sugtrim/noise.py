"""Noise bench"""

from __future__ import annotations

import argparse
import math
import os
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sugtrim import spec as specification

BENCH_DIR = Path("benches")
SPEC_PATH = Path("specs") / "quantizer.yaml"
LOG_NAME = "run.log"

CLOCK_DELAY_PS = 12500
CLOCK_EDGE_PS = 50
LEVEL_SHIFT_NS = 10.0
LEVEL_EDGE_NS = 0.1
READ_NS = 12.0
NODES = ("xp", "xn", "lp", "ln")
FORCE_SIEMENS = 1.0
TIE_SIEMENS = 1e-3

# Least distance between a noise corner and a corner of the clock, the S-curve or the
# other noise sequence. A noise corner that meets a clock corner within rounding stops
# ngspice with "timestep too small". While the clock switches, a noise corner close to
# a clock edge also costs a run of small steps: one in the middle of each falling edge
# made a run three times slower, so the sequences that run with the clock keep further off.
CLEARANCE_PS = 20
EDGE_CLEARANCE_PS = 50

# Node voltages of the tied latch and the response of each injection node to its
# source, outside which the bench stops (an unknown node reads 0 V or floats)
TIED_RANGE = (0.15, 0.85)
RESPONSE_OHMS = (10.0, 1e6)

# Transient rms over the rms that .noise predicts for the same source
STATIC_BAND = (0.8, 1.25)

# The white floor of a .noise spectrum is its least value where the power gain is at
# least BAND_SHARE of its low-frequency value. Further up, capacitive feedthrough holds
# the schematic's gain near 1 % of its low-frequency value while the noise keeps falling,
# so the input-referred density dips below the floor (3.4 nV/rtHz at 10 GHz against
# 15.5 nV/rtHz at tt).
BAND_SHARE = 0.01

SCURVE_LINE = re.compile(r"^scurve\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
COUNT_LINE = re.compile(r"^scurve_count\s+(\S+)\s*$")

# A decision counts when outp and outn differ by more than this share of the supply
DECIDED_SHARE = 0.5

# Drop of the log-likelihood that bounds sigma at 95 % when at most one level of the S-curve is mixed
BOUND_DROP = 1.92


@dataclass(frozen=True)
class Plan:
    """Search, S-curve and noise sequences of the bench.

    The trip point is found without noise by bisection over +-range_mv, two cycles a run.
    The S-curve then visits each level `repeats` times in a fixed shuffled order, after
    one warm-up cycle, with the levels in units of `spacing_mv` around the trip point.

    Each noise source is a unit Gaussian sequence drawn here with a fixed seed, one value
    per step and linear in between, which the run scales from .noise. Both steps divide
    the clock period, and the values sit an offset after multiples of the step, clear of
    the clock's corners and of each other. The latch's step must stay within step_fraction
    of the integration time that the run measures. In the S-curve the latch sequence runs
    only from window_before_ns before each rising clock edge to window_after_ns after it,
    because the latch is reset or saturated at every other time, and the static case has
    a continuous sequence of its own.
    """

    range_mv: float = 5.12
    bisections: int = 8
    spacing_mv: float = 0.125
    levels: tuple[float, ...] = (-6.0, -3.0, -1.5, -0.5, 0.5, 1.5, 3.0, 6.0)
    repeats: int = 10
    order_seed: int = 11
    noise_seed: int = 23
    latch_step_ps: int = 200
    latch_offset_ps: int = 25
    preamp_step_ps: int = 1000
    preamp_offset_ps: int = 125
    step_fraction: float = 0.25
    window_before_ns: float = 0.5
    window_after_ns: float = 6.0
    preamp_static_ns: float = 2000.0
    preamp_settle_ns: float = 50.0
    latch_static_ns: float = 200.0
    latch_settle_ns: float = 5.0
    noise_start_hz: float = 1e3
    noise_stop_hz: float = 10e9
    noise_points: int = 20
    max_step_ps: float = 200.0
    period_ns: float = 25.0

    @property
    def decisions(self):
        return len(self.levels) * self.repeats

    @property
    def scurve_cycles(self):
        return self.decisions + 1

    @property
    def cycles(self):
        return 2 * self.bisections + self.scurve_cycles

    @property
    def scurve_stop_ns(self):
        return self.scurve_cycles * self.period_ns

    def order(self):
        """Unit level of each S-curve cycle, the warm-up first."""
        sequence = [level for level in self.levels for _ in range(self.repeats)]
        random.Random(self.order_seed).shuffle(sequence)
        return [sequence[0]] + sequence

    def check(self):
        if self.bisections < 1 or self.repeats < 1 or len(self.levels) < 2:
            raise ValueError("the plan needs a bisection, a repeat and two levels")
        if len(set(self.levels)) != len(self.levels):
            raise ValueError("the S-curve levels must differ")
        if not 0 < self.step_fraction <= 1:
            raise ValueError("step_fraction must lie in (0, 1]")
        if self.spacing_mv <= 0 or self.range_mv <= 0:
            raise ValueError("spacing and range must be positive")
        period = round(self.period_ns * 1000)
        for step in (self.latch_step_ps, self.preamp_step_ps):
            if step <= 0 or period % step:
                raise ValueError(f"a noise step of {step} ps does not divide the {period} ps clock period")
        if not 0 < LEVEL_SHIFT_NS < READ_NS < self.period_ns / 2:
            raise ValueError("levels must move after the decision and be read before the clock falls")


def spacing_for(design: specification.Spec) -> float:
    """Level spacing in mV: a quarter of the noise limit, near the sizing's prediction."""
    return design.noise_rms_max_mv / 4


def other_corners(plan: Plan):
    """Times in ps of the corners of the clock and of the S-curve levels."""
    period = round(plan.period_ns * 1000)
    high = period // 2 - CLOCK_EDGE_PS
    stop = round(max(plan.scurve_stop_ns, plan.preamp_static_ns) * 1000)
    times = {0, round(plan.scurve_stop_ns * 1000), round(plan.preamp_static_ns * 1000), round(plan.latch_static_ns * 1000)}
    start = CLOCK_DELAY_PS
    while start <= stop:
        times.update((start, start + CLOCK_EDGE_PS, start + CLOCK_EDGE_PS + high, start + 2 * CLOCK_EDGE_PS + high))
        start += period
    for cycle in range(1, plan.scurve_cycles):
        move = round((plan.period_ns * (cycle - 1) + LEVEL_SHIFT_NS) * 1000) + CLOCK_DELAY_PS
        times.update((move, move + round(LEVEL_EDGE_NS * 1000)))
    return sorted(times)


def _grid(start_ps, stop_ps, step_ps, offset_ps):
    """Grid times offset + k * step from start_ps to stop_ps, both included when on the grid."""
    first = -(-(start_ps - offset_ps) // step_ps)
    return [offset_ps + k * step_ps for k in range(max(first, 0), (stop_ps - offset_ps) // step_ps + 1)]


def preamp_times(plan: Plan):
    stop = round(max(plan.scurve_stop_ns, plan.preamp_static_ns) * 1000)
    return _grid(0, stop, plan.preamp_step_ps, plan.preamp_offset_ps)


def latch_static_times(plan: Plan):
    return _grid(0, round(plan.latch_static_ns * 1000), plan.latch_step_ps, plan.latch_offset_ps)


def latch_window_times(plan: Plan):
    """Times in ps of the latch sequence of the S-curve, in a window at each rising clock edge."""
    stop = round(plan.scurve_stop_ns * 1000)
    period = round(plan.period_ns * 1000)
    before, after = round(plan.window_before_ns * 1000), round(plan.window_after_ns * 1000)
    times = set()
    for edge in range(CLOCK_DELAY_PS, stop, period):
        times.update(_grid(edge - before, min(edge + after, stop), plan.latch_step_ps, plan.latch_offset_ps))
    return sorted(times)


def sequence_corners(times_ps, step_ps):
    """Corners of a sequence's PWL: (time in ps, True for a random value, False for zero).

    The sequence is zero before its first value, between runs of values and after its
    last, and reaches each run one step before it and leaves it one step after.
    """
    corners = [(0, False)]
    last = None
    for time in times_ps:
        if last is None:
            if time - step_ps > 0:
                corners.append((time - step_ps, False))
        elif time - last > step_ps:
            corners.append((last + step_ps, False))
            if time - step_ps > last + step_ps:
                corners.append((time - step_ps, False))
        corners.append((time, True))
        last = time
    if last is not None:
        corners.append((last + step_ps, False))
    return corners


def _gaps(times, against):
    """Distance from each time to the nearest of `against`, in ps."""
    against = sorted(against)
    return [(time, abs(against[_nearest(against, time)] - time)) for time in times]


def check_clearance(plan: Plan):
    """Refuse a plan whose noise corners come within CLEARANCE_PS of a clock or S-curve corner
    or of each other, or, for the sequences that run while the clock switches, within
    EDGE_CLEARANCE_PS of a clock or S-curve corner."""
    others = other_corners(plan)[1:]
    sequences = {
        "pre-amplifier": (sequence_corners(preamp_times(plan), plan.preamp_step_ps), EDGE_CLEARANCE_PS),
        "latch static": (sequence_corners(latch_static_times(plan), plan.latch_step_ps), CLEARANCE_PS),
        "latch window": (sequence_corners(latch_window_times(plan), plan.latch_step_ps), EDGE_CLEARANCE_PS),
    }
    times = {name: [time for time, _ in corners[1:]] for name, (corners, _) in sequences.items()}
    for name, (_, clearance) in sequences.items():
        for time, gap in _gaps(times[name], others):
            if gap < clearance:
                raise ValueError(f"a {name} noise corner at {time} ps lies within {clearance} ps of a clock or S-curve corner")
    for time, gap in _gaps(times["latch window"], times["pre-amplifier"]):
        if gap < CLEARANCE_PS:
            raise ValueError(f"a latch window noise corner at {time} ps lies within {CLEARANCE_PS} ps of a pre-amplifier corner")


def _nearest(values, target):
    low, high = 0, len(values) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if values[middle] <= target:
            low = middle
        else:
            high = middle
    return low if abs(values[low] - target) <= abs(values[high] - target) else high


def _time(value_ns):
    picoseconds = round(value_ns * 1000, 3)
    if picoseconds < 1000:
        return f"{picoseconds:g}p"
    return f"{picoseconds / 1000:g}n"


def _stair(plan: Plan):
    """PWL points of the S-curve levels in V, scaled by stair_on."""
    order = plan.order()
    spacing = plan.spacing_mv * 1e-3
    points = [f"+ 0 {{stair_on*{order[0] * spacing:.6g}}}"]
    for cycle in range(1, len(order)):
        move = plan.period_ns * (cycle - 1) + CLOCK_DELAY_PS / 1000 + LEVEL_SHIFT_NS
        points.append(f"+ {_time(move)} {{stair_on*{order[cycle - 1] * spacing:.6g}}}"
                      f" {_time(move + LEVEL_EDGE_NS)} {{stair_on*{order[cycle] * spacing:.6g}}}")
    return points


def _sequence(times_ps, step_ps, rng):
    """PWL points of a unit Gaussian sequence."""
    return [f"+ {time}p {rng.gauss(0, 1):.4f}" if random_value else f"+ {time}p 0"
            for time, random_value in sequence_corners(times_ps, step_ps)]


DECK = """\
comparator input-referred noise, transient S-curve, written by python3 -m sugtrim.noise
* supplies, bias and clock
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
.param clock_low=0 clock_high={{vdd}}
Vclk clk 0 PULSE({{clock_low}} {{clock_high}} {delay} {edge} {edge} {high} {period})

* differential input: trip point, S-curve level and the pre-amplifier's noise
.param vbase=0 stair_on=0 preamp_rms=0 latch_rms=0
Vbase base 0 {{vbase}}
Vstair stair base PWL(
{stair}
+ )
Vpre input stair dc 0 ac 1
Epre diff input preamp_unit 0 {{preamp_rms}}
Einp vinp vcm diff 0 0.5
Einn vinn vcm diff 0 -0.5

Xdut vinp vinn vcm ibias clk outp outn valid vdd vss comparator

* latch noise, a differential current on the regeneration nodes, and its source for .noise
Glatch {lp} {ln} latch_unit 0 {{latch_rms}}
Ilatch {lp} {ln} dc 0 ac 1

* Hold the latch at its metastable point for .noise: the pre-amplifier outputs are
* forced to their balanced level and a noiseless conductance ties lp to ln. All three
* are off (zero gain) in the search and the S-curve.
.param force=0 tie=0 vforce=0.5
Vforce force 0 {{vforce}}
Gforcep {xp} force {xp} force {{force}}
Gforcen {xn} force {xn} force {{force}}
Gtie {lp} {ln} {lp} {ln} {{tie}}
Bcommon common 0 V = (v({lp}) + v({ln})) / 2

* Unit noise sequences, drawn by the generator with seed {noise_seed}, because ngspice's
* trnoise does not repeat from run to run and trrandom holds one value after a reset.
* A delay of 1 s moves a sequence and its corners out of the run while it is not used.
.param preamp_delay=1 static_delay=1 window_delay=1
Vpreamp_unit preamp_unit 0 PWL(
{preamp_sequence}
+ ) td={{preamp_delay}}
Vlatch_static latch_static 0 PWL(
{latch_static_sequence}
+ ) td={{static_delay}}
Vlatch_window latch_unit latch_static PWL(
{latch_window_sequence}
+ ) td={{window_delay}}

.control
set num_threads=1

* ngspice runs .noise with its sparse solver only, and cannot return to it once KLU
* has run. Each reset takes KLU back from the options, so both noise analyses come
* first, each after its own option line.

* Every analysis starts a new plot, and a vector lives in its plot only, so the
* values that later steps need are carried in shell variables.

* pre-amplifier noise with the clock held low
alterparam clock_high = 0
reset
option sparse
op
let supply = v(vdd)
set supply = "$&supply"
let balance = (v({xp}) + v({xn})) / 2
set balance = "$&balance"
noise v({xp},{xn}) Vpre dec {points} {noise_start} {noise_stop}
setplot previous
set preamp_plot = $curplot
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let density = vecmin(inoise_spectrum + {out_of_band} * (gain2 lt gain2[0] * {band_share}))
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set preamp_density = "$&density"
set preamp_gain = "$&gain"

* latch noise at its tied metastable point, with the clock held high
alterparam clock_low = $supply
alterparam clock_high = $supply
alterparam force = {force}
alterparam tie = {tie}
alterparam vforce = $balance
reset
option sparse
op
let tied_p = v({lp}) / $supply
let tied_n = v({ln}) / $supply
let forced = abs(v({xp}) - $balance) + abs(v({xn}) - $balance)
if tied_p < {tied_low} or tied_p > {tied_high} or tied_n < {tied_low} or tied_n > {tied_high}
  echo error: the tied latch sits at lp $&tied_p and ln $&tied_n of the supply
  quit 1
end
if abs(tied_p - tied_n) * $supply > 1e-3 or forced > 1e-3
  echo error: the tie or the forced pre-amplifier outputs did not hold
  quit 1
end

* prove that the latch source reaches both nodes, in opposite senses
ac lin 1 1meg 1meg
let response_p = -real(v({lp}))
let response_n = real(v({ln}))
if response_p < {response_low} or response_p > {response_high} or response_n < {response_low} or response_n > {response_high}
  echo error: the latch source moves lp by $&response_p ohm and ln by $&response_n ohm, with the sign of lp flipped
  quit 1
end
noise v({lp},{ln}) Ilatch dec {points} {noise_start} {noise_stop}
setplot previous
set latch_plot = $curplot
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let density = vecmin(inoise_spectrum + {out_of_band} * (gain2 lt gain2[0] * {band_share}))
set latch_density = "$&density"

* Find the trip point without noise by bisection. Each run takes the second decision,
* because the first starts from the operating point, where the pre-amplifier has
* settled to its full gain instead of developing from balance.
option klu
alterparam clock_low = 0
alterparam force = 0
alterparam tie = 0
set low = -{range_v}
set high = {range_v}
repeat {bisections}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vbase = $middle
  reset
  tran {period} {search_stop} 0 {max_step}
  meas tran decided_p find v(outp) at={read}
  meas tran decided_n find v(outn) at={read}
  if decided_p > decided_n
    set high = $middle
  else
    set low = $middle
  end
end
let trip = ($low + $high) / 2
set trip = "$&trip"

* integration time of the latch in the last search run, to lp and ln at a quarter of the supply
let half = $supply / 2
let quarter = $supply / 4
meas tran clock_time when v(clk)=$&half rise=2
meas tran common_time when v(common)=$&quarter rise=2
let integration = common_time - clock_time
set integration = "$&integration"
if {latch_step_s} > $integration * {step_fraction}
  echo error: the latch noise step of {latch_step_s} s is longer than {step_fraction} of the integration time, $integration s
  quit 1
end

* Expected static rms from .noise: the source's white density, shaped by the linear
* steps of its sequence (sinc(f step) to the fourth power), through each analysis' own gain.
setplot $preamp_plot
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let last = length(frequency) - 1
let width = real(frequency[1,$&last] - frequency[0,$&last - 1])
let y = $preamp_density ^ 2 * gain2
let steady = sqrt(mean(0.5 * (y[1,$&last] + y[0,$&last - 1]) * width) * last) / $preamp_gain
let x = pi * real(frequency) * {preamp_step_s}
let y = y * (sin(x) / x) ^ 4
let expected = sqrt(mean(0.5 * (y[1,$&last] + y[0,$&last - 1]) * width) * last)
set preamp_steady = "$&steady"
set preamp_expected = "$&expected"
setplot $latch_plot
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let last = length(frequency) - 1
let width = real(frequency[1,$&last] - frequency[0,$&last - 1])
let x = pi * real(frequency) * {latch_step_s}
let y = $latch_density ^ 2 * gain2 * (sin(x) / x) ^ 4
let expected = sqrt(mean(0.5 * (y[1,$&last] + y[0,$&last - 1]) * width) * last)
set latch_expected = "$&expected"

* Size both sources. Unit values every step T, linear in between, give a one-sided
* density of 2 T at low frequency, so a density S needs a gain of sqrt(S / (2 T)).
let amplitude = $preamp_density / sqrt(2 * {preamp_step_s})
set preamp_amplitude = "$&amplitude"
let amplitude = $latch_density / sqrt(2 * {latch_step_s})
set latch_amplitude = "$&amplitude"
alterparam vbase = $trip

* static latch case, tied as for .noise, latch source only
alterparam clock_low = $supply
alterparam force = {force}
alterparam tie = {tie}
alterparam vforce = $balance
alterparam latch_rms = $latch_amplitude
alterparam static_delay = 0
reset
tran {period} {latch_static} 0 {max_step}
let dv = v({lp}) - v({ln})
let dv = dv - dv[0]
meas tran static_rms rms dv from={latch_settle} to={latch_static}
let ratio = static_rms / $latch_expected
set latch_ratio = "$&ratio"

* static pre-amplifier case, clock held low, pre-amplifier source only
alterparam clock_low = 0
alterparam clock_high = 0
alterparam force = 0
alterparam tie = 0
alterparam latch_rms = 0
alterparam static_delay = 1
alterparam preamp_rms = $preamp_amplitude
alterparam preamp_delay = 0
reset
tran {period} {preamp_static} 0 {max_step}

* The input sits at the comparator's trip point, not at the pre-amplifier's own balance,
* so the noise-free output at the operating point is taken off before the rms.
let dv = v({xp}) - v({xn})
let dv = dv - dv[0]
meas tran static_rms rms dv from={preamp_settle} to={preamp_static}
let ratio = static_rms / $preamp_expected
set preamp_ratio = "$&ratio"
if $preamp_ratio < {static_low} or $preamp_ratio > {static_high} or $latch_ratio < {static_low} or $latch_ratio > {static_high}
  echo error: static rms over .noise is $preamp_ratio for the pre-amplifier and $latch_ratio for the latch
  quit 1
end

* S-curve with both sources, after one warm-up cycle
alterparam clock_high = $supply
alterparam latch_rms = $latch_amplitude
alterparam window_delay = 0
alterparam stair_on = 1
reset
tran {period} {scurve_stop} 0 {max_step}
let cycle = 1
while cycle < {scurve_cycles}
  let edge = {delay_s} + cycle * {period_s}
  let at_read = edge + {read_s}
  meas tran level find v(stair) at=$&edge
  meas tran high_p find v(outp) at=$&at_read
  meas tran high_n find v(outn) at=$&at_read
  let level_mv = (level - $trip) * 1000
  let decided = (high_p - high_n) / $supply
  echo scurve $&cycle $&level_mv $&decided
  let cycle = cycle + 1
end
echo scurve_count {decisions}

* figures of the sizing and the checks
let value = $trip * 1000
echo trip_mv = $&value
let value = $integration * 1e12
echo integration_ps = $&value
echo latch_step_ps = {latch_step_ps}
echo preamp_step_ps = {preamp_step_ps}
let value = $preamp_density * 1e9
echo preamp_nv = $&value
echo preamp_gain = $preamp_gain
let value = $preamp_steady * 1000
echo preamp_rms_mv = $&value
let value = $latch_density * 1e12
echo latch_pa = $&value
echo preamp_static_ratio = $preamp_ratio
echo latch_static_ratio = $latch_ratio
echo cycles = {cycles}
.endc
.end
"""


def deck(design: specification.Spec, plan: Plan | None = None) -> str:
    """Noise bench deck for the comparator cell."""
    plan = plan or Plan(spacing_mv=spacing_for(design))
    plan.check()
    period_ns = 1e3 / design.clock_mhz
    if abs(period_ns - plan.period_ns) > 1e-9:
        raise ValueError(f"the plan's period of {plan.period_ns:g} ns differs from the clock's {period_ns:g} ns")
    check_clearance(plan)
    rng = random.Random(plan.noise_seed)
    preamp_sequence = _sequence(preamp_times(plan), plan.preamp_step_ps, rng)
    latch_static_sequence = _sequence(latch_static_times(plan), plan.latch_step_ps, rng)
    latch_window_sequence = _sequence(latch_window_times(plan), plan.latch_step_ps, rng)
    nodes = {name: f"xdut.{name}" for name in NODES}
    return DECK.format(
        vcm=f"{design.vcm_v:g}",
        ibias=f"{design.ibias_ua:g}u",
        delay=_time(CLOCK_DELAY_PS / 1000),
        edge=_time(CLOCK_EDGE_PS / 1000),
        high=_time(plan.period_ns / 2 - CLOCK_EDGE_PS / 1000),
        period=_time(plan.period_ns),
        stair="\n".join(_stair(plan)),
        noise_seed=plan.noise_seed,
        preamp_sequence="\n".join(preamp_sequence),
        latch_static_sequence="\n".join(latch_static_sequence),
        latch_window_sequence="\n".join(latch_window_sequence),
        range_v=f"{plan.range_mv * 1e-3:g}",
        bisections=plan.bisections,
        max_step=_time(plan.max_step_ps / 1000),
        read=_time(CLOCK_DELAY_PS / 1000 + plan.period_ns + READ_NS),
        search_stop=_time(2 * plan.period_ns),
        points=plan.noise_points,
        noise_start=f"{plan.noise_start_hz:g}",
        noise_stop=f"{plan.noise_stop_hz:g}",
        force=f"{FORCE_SIEMENS:g}",
        band_share=f"{BAND_SHARE:g}",
        out_of_band="1",
        tie=f"{TIE_SIEMENS:g}",
        tied_low=f"{TIED_RANGE[0]:g}",
        tied_high=f"{TIED_RANGE[1]:g}",
        response_low=f"{RESPONSE_OHMS[0]:g}",
        response_high=f"{RESPONSE_OHMS[1]:g}",
        static_low=f"{STATIC_BAND[0]:g}",
        static_high=f"{STATIC_BAND[1]:g}",
        latch_step_s=f"{plan.latch_step_ps * 1e-12:g}",
        latch_step_ps=plan.latch_step_ps,
        preamp_step_s=f"{plan.preamp_step_ps * 1e-12:g}",
        preamp_step_ps=plan.preamp_step_ps,
        step_fraction=f"{plan.step_fraction:g}",
        latch_static=_time(plan.latch_static_ns),
        latch_settle=_time(plan.latch_settle_ns),
        preamp_static=_time(plan.preamp_static_ns),
        preamp_settle=_time(plan.preamp_settle_ns),
        scurve_stop=_time(plan.scurve_stop_ns),
        scurve_cycles=plan.scurve_cycles,
        delay_s=f"{CLOCK_DELAY_PS * 1e-12:g}",
        period_s=f"{plan.period_ns * 1e-9:g}",
        read_s=f"{READ_NS * 1e-9:g}",
        cycles=plan.cycles,
        decisions=plan.decisions,
        **nodes,
    )


def write(spec_path=SPEC_PATH, out_dir=BENCH_DIR) -> Path:
    design = specification.load(spec_path)
    plan = Plan(spacing_mv=spacing_for(design))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "noise.sp"
    path.write_text(deck(design, plan))
    print(f"wrote {path} ({plan.bisections} search runs of 2 cycles and {plan.scurve_cycles} S-curve cycles)")
    return path

# S-curve fit

class FitError(ValueError):
    """An S-curve that gives no noise figure."""


@dataclass(frozen=True)
class Fit:
    sigma_mv: float
    centre_mv: float
    error_mv: float
    bounded: bool


def _phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2 * math.pi)


def _cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def _groups(levels, decisions):
    """(level, highs, count) for each distinct level."""
    table = {}
    for level, high in zip(levels, decisions):
        highs, count = table.get(level, (0, 0))
        table[level] = (highs + high, count + 1)
    return [(level, highs, count) for level, (highs, count) in sorted(table.items())]


def _log_likelihood(groups, a, b):
    total = 0.0
    for x, highs, count in groups:
        eta = a + b * x
        if highs:
            total += highs * math.log(max(_cdf(eta), 1e-300))
        if count - highs:
            total += (count - highs) * math.log(max(_cdf(-eta), 1e-300))
    return total


def _probit(groups, iterations=200):
    """Maximum-likelihood a, b of p = Phi(a + b x), by Newton steps, and the information matrix."""
    levels = [x for x, _, _ in groups]
    total = sum(count for _, _, count in groups)
    b = 1.0 / (max(levels) - min(levels))
    a = -b * sum(x * count for x, _, count in groups) / total
    current = _log_likelihood(groups, a, b)
    for _ in range(iterations):
        gradient = [0.0, 0.0]
        hessian = [[0.0, 0.0], [0.0, 0.0]]
        for x, highs, count in groups:
            eta = a + b * x
            for sign, weight_count in ((1.0, highs), (-1.0, count - highs)):
                if not weight_count:
                    continue
                q = max(_cdf(sign * eta), 1e-300)
                ratio = sign * _phi(eta) / q
                weight = weight_count * ratio * (ratio + eta)
                gradient[0] += weight_count * ratio
                gradient[1] += weight_count * ratio * x
                hessian[0][0] += weight
                hessian[0][1] += weight * x
                hessian[1][1] += weight * x * x
        determinant = hessian[0][0] * hessian[1][1] - hessian[0][1] ** 2
        if determinant <= 0:
            raise FitError("the S-curve fit has a singular information matrix")
        step_a = (hessian[1][1] * gradient[0] - hessian[0][1] * gradient[1]) / determinant
        step_b = (hessian[0][0] * gradient[1] - hessian[0][1] * gradient[0]) / determinant

        # halve the step until the likelihood does not fall
        scale = 1.0
        trial = _log_likelihood(groups, a + step_a, b + step_b)
        while trial < current - 1e-12 and scale > 1e-9:
            scale /= 2
            trial = _log_likelihood(groups, a + scale * step_a, b + scale * step_b)
        a, b = a + scale * step_a, b + scale * step_b
        change = trial - current
        current = trial
        if abs(change) < 1e-12 and abs(scale * step_b) <= 1e-9 * abs(b):
            return a, b, hessian
    raise FitError("the S-curve fit did not converge")


def _profile(groups, sigma):
    """Greatest log-likelihood over the centre at a given sigma, and that centre."""
    low, high = groups[0][0] - 5 * sigma, groups[-1][0] + 5 * sigma
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _log_likelihood(groups, -left / sigma, 1 / sigma) < _log_likelihood(groups, -right / sigma, 1 / sigma):
            low = left
        else:
            high = right
    centre = (low + high) / 2
    return _log_likelihood(groups, -centre / sigma, 1 / sigma), centre


def fit(levels_mv, decisions) -> Fit:
    """Noise sigma (mV) of an S-curve: decisions (1 for outp high) at input levels (mV).

    The fit is the maximum likelihood of a Gaussian CDF with free centre and sigma.
    When at most one level is mixed and the others step cleanly from low to high, sigma
    has no finite estimate, and the figure is the 95 % upper bound from the profile
    likelihood instead. An S-curve that never crosses, or that falls as the input rises,
    raises FitError.
    """
    levels = [float(level) for level in levels_mv]
    decisions = [int(value) for value in decisions]
    if len(levels) != len(decisions) or len(levels) < 2:
        raise FitError("the S-curve needs matching levels and decisions, at least two")
    if not all(math.isfinite(level) for level in levels) or any(value not in (0, 1) for value in decisions):
        raise FitError("the S-curve holds a level that is not a number or a decision that is not 0 or 1")
    highs = [level for level, value in zip(levels, decisions) if value]
    lows = [level for level, value in zip(levels, decisions) if not value]
    if not highs or not lows:
        side = "high" if highs else "low"
        raise FitError(f"the S-curve never crosses: all {len(levels)} decisions are {side}")
    if max(highs) < min(lows):
        raise FitError("the S-curve falls as the input rises: every high decision lies below every low one")

    groups = _groups(levels, decisions)
    # at most one mixed level between clean lows and highs: no finite fit
    mixed = [index for index, (_, up, count) in enumerate(groups) if 0 < up < count]
    clean_below = all(up == 0 for _, up, _ in groups[:mixed[0]]) if mixed else True
    clean_above = all(up == count for _, up, count in groups[mixed[-1] + 1:]) if mixed else True
    if len(mixed) <= 1 and clean_below and clean_above and max(lows) <= min(highs):
        return _bound(groups)
    try:
        a, b, hessian = _probit(groups)
    except FitError:
        return _bound(groups)
    if b <= 0:
        raise FitError("the S-curve falls as the input rises")
    determinant = hessian[0][0] * hessian[1][1] - hessian[0][1] ** 2
    variance_b = hessian[0][0] / determinant
    return Fit(1 / b, -a / b, math.sqrt(variance_b) / b ** 2, False)


def _bound(groups) -> Fit:
    """95 % upper bound of sigma from the profile likelihood, for an S-curve without a finite fit.

    With at most one mixed level the likelihood grows as sigma falls to zero, so the
    figure is the sigma at which the profile has dropped BOUND_DROP below its greatest value.
    """
    spread = groups[-1][0] - groups[0][0]
    sigmas = [spread * 10 ** (exponent / 5) for exponent in range(-30, 6)]
    profile = [_profile(groups, sigma)[0] for sigma in sigmas]
    best = max(range(len(sigmas)), key=lambda index: profile[index])
    target = profile[best] - BOUND_DROP
    if profile[-1] > target:
        raise FitError("the S-curve bounds no sigma within ten times its span")
    small, large = sigmas[best], sigmas[-1]
    for _ in range(50):
        middle = math.sqrt(small * large)
        if _profile(groups, middle)[0] > target:
            small = middle
        else:
            large = middle
    bound = math.sqrt(small * large)
    return Fit(bound, _profile(groups, bound)[1], float("nan"), True)


def read_scurve(text: str):
    """Levels (mV) and decisions of the S-curve lines of a run's log.

    The log must hold one count line and exactly that many S-curve lines, numbered
    from 1 in order. A number that does not parse, or outp and outn closer than
    DECIDED_SHARE of the supply, raises FitError.
    """
    counts = []
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("scurve_count"):
            match = COUNT_LINE.match(stripped)
            if not match:
                raise FitError(f"line {number}: garbled count line: {stripped!r}")
            counts.append(match.group(1))
        elif stripped.startswith("scurve"):
            match = SCURVE_LINE.match(stripped)
            if not match:
                raise FitError(f"line {number}: garbled S-curve line: {stripped!r}")
            try:
                rows.append((number, int(match.group(1)), float(match.group(2)), float(match.group(3))))
            except ValueError:
                raise FitError(f"line {number}: S-curve line without numbers: {stripped!r}") from None
    if len(counts) != 1:
        raise FitError(f"expected one scurve_count line, found {len(counts)}")
    try:
        count = int(counts[0])
    except ValueError:
        raise FitError(f"the S-curve count is not a whole number: {counts[0]!r}") from None
    if count < 2 or len(rows) != count:
        raise FitError(f"expected {count} S-curve lines, found {len(rows)}")
    levels, decisions = [], []
    for index, (number, cycle, level, decided) in enumerate(rows, 1):
        if cycle != index:
            raise FitError(f"line {number}: S-curve cycle {cycle} where {index} was expected")
        if not (math.isfinite(level) and math.isfinite(decided)):
            raise FitError(f"line {number}: S-curve value is not finite")
        if abs(decided) < DECIDED_SHARE:
            raise FitError(f"line {number}: cycle {cycle} did not decide (outp - outn is {decided:g} of the supply)")
        levels.append(level)
        decisions.append(1 if decided > 0 else 0)
    return levels, decisions


def fit_log(path) -> Fit:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    return fit(*read_scurve(text))


def figures(result: Fit) -> list[str]:
    lines = [f"input_rms_mv = {result.sigma_mv:.4g}", f"centre_mv = {result.centre_mv:.4g}",
             f"bounded = {int(result.bounded)}"]
    if not result.bounded:
        lines.append(f"input_rms_error_mv = {result.error_mv:.3g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugtrim.noise",
                                     description="Writes benches/noise.sp, or fits the S-curve of a run (fit).")
    parser.add_argument("command", nargs="?", default="write", choices=("write", "fit"))
    parser.add_argument("--spec", default=str(SPEC_PATH), help="specification YAML, for write")
    parser.add_argument("--out", default=str(BENCH_DIR), help="folder for the deck, for write")
    parser.add_argument("--log", help="run log to fit, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            write(args.spec, args.out)
            return 0
        log = args.log
        if not log:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FitError("no --log given and SIGNOFF_DIR is not set")
            log = Path(folder) / LOG_NAME
        for line in figures(fit_log(log)):
            print(line)
    except (specification.SpecError, ValueError) as error:
        print(f"sugtrim noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
