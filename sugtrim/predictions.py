"""Predicted figures against measured ones"""

from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from sugtrim import spec as specification
from sugtrim import spice, summary
from sugtrim.equations import BOLTZMANN
from sugtrim.size import CHOICES
from sugtrim.spice import SpiceError

BAND = (0.75, 1.25)
OFFSET_FIGURE = "pretrim_mv"
OFFSET_CORNER = "tt"
SAMPLES_MIN = 30
TABLE_SAMPLES_MIN = 200
SIZING_CORNER = "tt_27"
PROCESS, TEMP = "tt", 27.0

CELL = "quantizer"
TOP_PLATES = ("topp", "topn")
REFERENCE_FF = 1000.0
KTC_FIGURES = ("held_v", "tracking_v", "switch_v", "top_d", "array_d")

# ports the deck drives itself, or leaves to the cell
DRIVEN = {"vinp", "vinn", "vrefp", "vrefn", "vcm", "ibias", "clk", "track", "cal", "vdd", "vss",
          "outp", "outn", "valid", "topp", "topn"}
TRIM_MID = "trim4"


class PredictionError(RuntimeError):
    """A predicted or measured figure that cannot be had."""


@dataclass(frozen=True)
class Row:
    figure: str
    predicted: float
    measured: float
    judged: bool = True

    @property
    def ratio(self):
        return self.measured / self.predicted

    @property
    def within(self):
        return BAND[0] <= self.ratio <= BAND[1]


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{what} is {value!r}, expected a positive number")
    return float(value)


def make_row(figure, predicted, measured, judged=True):
    return Row(figure, _finite(predicted, f"{figure}: predicted"), _finite(measured, f"{figure}: measured"), judged)


def offset_table(path, minimum=TABLE_SAMPLES_MIN):
    """(sigma in mV, samples) of a committed offset table of quantity,value,unit lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PredictionError(f"{path}: {error.strerror or error}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#") or line == "quantity,value,unit":
            continue
        cells = line.split(",")
        if len(cells) != 3 or not cells[0]:
            raise PredictionError(f"{path}: line {number} is not quantity,value,unit: {line!r}")
        try:
            values[cells[0]] = float(cells[1])
        except ValueError:
            raise PredictionError(f"{path}: line {number}: {cells[0]} is not a number: {cells[1]!r}") from None
    for name in ("samples", "sigma"):
        if name not in values:
            raise PredictionError(f"{path}: no {name} line")
    count = values["samples"]
    if count != int(count) or count < minimum:
        raise PredictionError(f"{path}: {count:g} samples, fewer than {minimum}")
    return _finite(values["sigma"], f"{path}: sigma"), int(count)


# Predictions from the sizing report

def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def sizing_value(text, column, corner=SIZING_CORNER, source="sizing report"):
    """One number of the sizing report: the row `corner` of the only table with a column `column`."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not line.lstrip().startswith("|"):
            continue
        header = _cells(line)
        if column not in header or (index > 0 and lines[index - 1].lstrip().startswith("|")):
            continue
        position = header.index(column)
        for row in lines[index + 2:]:
            if not row.lstrip().startswith("|"):
                break
            cells = _cells(row)
            if cells and cells[0] == corner:
                found.append((cells, position, row))
    if not found:
        raise PredictionError(f"{source}: no row {corner} in a table with a column {column!r}")
    if len(found) > 1:
        raise PredictionError(f"{source}: {len(found)} rows {corner} under a column {column!r}, expected one")
    cells, position, row = found[0]
    if len(cells) <= position:
        raise PredictionError(f"{source}: row {corner} has no {column!r} cell: {row.strip()}")
    try:
        value = float(cells[position])
    except ValueError:
        raise PredictionError(f"{source}: {column} of {corner} is not a number: {cells[position]!r}") from None
    return _finite(value, f"{source}: {column} of {corner}")


def predicted(sizing_path):
    """(offset sigma mV, kT/C mV) that the sizing report gives at SIZING_CORNER."""
    sizing_path = Path(sizing_path)
    try:
        text = sizing_path.read_text()
    except OSError as error:
        raise PredictionError(f"{sizing_path}: cannot read ({error.strerror})") from None
    return (sizing_value(text, "Offset (mV)", source=str(sizing_path)),
            sizing_value(text, "kT/C (mV)", source=str(sizing_path)))


# Offset sigma from the run logs

def offset_sigma(bench_dir, corner=OFFSET_CORNER, minimum=SAMPLES_MIN, figure=OFFSET_FIGURE):
    """(sigma, mean, count) in mV of the samples of one corner in a bench's run logs."""
    try:
        corners = summary.read_offsets(bench_dir, figure)
    except summary.SummaryError as error:
        raise PredictionError(str(error)) from None
    if corner not in corners:
        raise PredictionError(f"{bench_dir}: no runs at corner {corner}")
    values = list(corners[corner]["samples"].values())
    if len(values) < minimum:
        raise PredictionError(f"{bench_dir}: {len(values)} samples at {corner}, expected at least {minimum}")
    for value in values:
        if not math.isfinite(value):
            raise PredictionError(f"{bench_dir}: a sample of {figure} at {corner} is {value}")
    if max(values) == min(values):
        raise PredictionError(f"{bench_dir}: all {len(values)} samples at {corner} read {values[0]}, so no mismatch was drawn")
    mean, sigma = summary.statistics(values)
    return _finite(sigma, f"{bench_dir}: offset sigma"), mean, len(values)


def write_offset_table(bench_dir, path, source, predicted_sigma, corner=OFFSET_CORNER):
    """Write the offset table of the samples of one corner; source names the run in the first line."""
    corners = summary.read_offsets(bench_dir, OFFSET_FIGURE) if Path(bench_dir).is_dir() else {}
    sigma, mean, count = offset_sigma(bench_dir, corner, minimum=TABLE_SAMPLES_MIN)
    values = list(corners[corner]["samples"].values())
    nominal = corners[corner]["nominal"]
    if nominal is None:
        raise PredictionError(f"{bench_dir}: no run without mismatch at {corner}")
    low, high = sigma_interval(sigma, count)
    lines = [f"# written by python3 -m sugtrim.predictions --write-table from {source}",
             "quantity,value,unit", f"samples,{count},", f"no_mismatch,{nominal:g},mV", f"mean,{mean:.3f},mV",
             f"sigma,{sigma:.3f},mV", f"sigma_95_low,{low:.3f},mV", f"sigma_95_high,{high:.3f},mV",
             f"least,{min(values):g},mV", f"greatest,{max(values):g},mV",
             f"predicted_sigma_{SIZING_CORNER},{predicted_sigma:.3f},mV", f"ratio,{sigma / predicted_sigma:.3f},"]
    Path(path).write_text("\n".join(lines) + "\n")


def _gamma_lower(a, x):
    """Regularized lower incomplete gamma P(a, x)."""
    if x <= 0:
        return 0.0
    front = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        n = a
        for _ in range(10000):
            n += 1
            term *= x / n
            total += term
            if abs(term) < abs(total) * 1e-15:
                return front * total
        raise PredictionError(f"incomplete gamma series did not converge at a={a}, x={x}")

    # continued fraction for the upper part (modified Lentz)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        h *= step
        if abs(step - 1) < 1e-15:
            return 1 - front * h
    raise PredictionError(f"incomplete gamma fraction did not converge at a={a}, x={x}")


def chi2_quantile(probability, freedom):
    """x with P(chi-square of `freedom` degrees <= x) = probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise PredictionError(f"chi-square quantile needs 0 < p < 1 and at least one degree, got {probability}, {freedom}")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if _gamma_lower(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(sigma, count, confidence=0.95):
    """Two-sided confidence interval of a normal sigma estimated from `count` samples."""
    if count < 2:
        raise PredictionError(f"an interval of sigma needs two samples or more, got {count}")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2_quantile(tail, freedom)))


# kT/C of the tracking network

def split_cell(text, cell=CELL):
    """(other lines, ports, body lines) of a netlist whose cell `cell` is to be laid out flat."""
    others, body, ports = [], None, None
    inside = False
    for line in spice.logical_lines(text):
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if ports is not None:
                raise PredictionError(f"cell {cell} is defined twice")
            inside, ports, body = True, [word.lower() for word in words[2:]], []
        elif inside and key == ".ends":
            inside = False
        elif inside:
            body.append(line)
        else:
            others.append(line)
    if ports is None:
        raise PredictionError(f"no cell {cell} in the netlist")
    if inside:
        raise PredictionError(f"cell {cell} is not closed by .ends")
    return others, ports, body


def _is_mosfet(words):
    return len(words) >= 6 and words[0][:1].lower() in ("x", "m") and "fet" in words[5].lower()


def tap_top_switches(body, plates=TOP_PLATES, supply="vcm"):
    """(body, reference) with each top-plate switch fed from its own net vcm_<plate>.

    A switch is found by connection: a MOSFET with one diffusion on a top plate and the
    other on vcm. Every plate must have one. The reference lines are a copy of the first
    plate's switch that drives the net refsw instead.
    """
    out, reference = [], []
    found = {plate: 0 for plate in plates}
    for line in body:
        words = line.split()
        if _is_mosfet(words):
            ends = (words[1].lower(), words[3].lower())
            for plate in plates:
                if set(ends) == {plate, supply}:
                    index = 1 if ends[0] == plate else 3
                    if plate == plates[0]:
                        copy = list(words)
                        copy[0] = f"{copy[0]}_ref"
                        copy[index] = "refsw"
                        reference.append(" ".join(copy))
                    words[index] = f"{plate}_switch"
                    line = " ".join(words)
                    found[plate] += 1
        out.append(line)
    missing = [plate for plate, count in found.items() if count == 0]
    if missing:
        raise PredictionError(f"no top-plate switch between vcm and {', '.join(missing)}")
    if found[plates[0]] != found[plates[1]]:
        raise PredictionError(f"top-plate switches differ: {found}")
    return out, reference


DECK = """\
kT/C of the quantizer's tracking network at {corner}, written by sugtrim predictions
{header}
{cells}

* quantizer while tracking, laid out flat so that its top-plate switches can be tapped
{body}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias {ibias}u

* inputs at vcm
Vinp vinp vcm dc 0 ac 0
Vinn vinn vcm dc 0 ac 0

* tracking, comparator in reset, trim at mid code
Vtrack track 0 {vdd}
Vclk clk 0 0
Vcal cal 0 0
{controls}

* The boosted gates are held by sources, because the bootstrap capacitor has no DC path.
Vgp gp 0 {boosted}
Vgn gn 0 {boosted}
.nodeset v(outp)={vdd} v(outn)=0

* sense the top-plate switches' currents into the plates
Vsensep topp_switch topp dc 0 ac 0
Vsensen topn_switch topn dc 0 ac 0

* The charge that the switches bring onto the plates is what stays once they open. The
* plates' own voltage while tracking reads higher, because at high frequency the bottom
* plates float with them.
* integrate the difference of the sensed currents on {reference}f
Fqp 0 q Vsensep 1
Fqn q 0 Vsensen 1
Cq q 0 {reference}f
Rq q 0 1e15 noisy=0

* one top-plate switch alone on {reference}f
{switch}
Cref refsw 0 {reference}f

* ngspice's noise analysis does not run with KLU, and the shunt settles the floating
* nodes of the bootstrap and the latches
.option rshunt=1e12

.control
set num_threads=1
op

* noise of the held charge, of the top plates while tracking, and of the switch alone
noise v(q) vinp dec {points} {start} {stop}
let held_v = onoise_total
echo held_v = $&held_v
noise v(topp,topn) vinp dec {points} {start} {stop}
let tracking_v = onoise_total
echo tracking_v = $&tracking_v
noise v(refsw) vinp dec {points} {start} {stop}
let switch_v = onoise_total
echo switch_v = $&switch_v

* differential top-plate capacitance from the vcm feeds in antiphase
alter vsensep acmag=1
alter vsensen acmag=1
alter vsensen acphase=180
ac lin 1 {frequency} {frequency}
let top_d = mag(v(q))
echo top_d = $&top_d
alter vsensep acmag=0
alter vsensen acmag=0

* differential array capacitance from the inputs in antiphase
alter vinn acmag=1
alter vinp acmag=1
alter vinp acphase=180
ac lin 1 {frequency} {frequency}
let array_d = mag(v(q))
echo array_d = $&array_d
.endc
.end
"""


def ktc_deck(netlist_text, design, process=PROCESS, temp=TEMP, boost=None):
    """The tracking-network deck of a quantizer netlist at one corner."""
    others, ports, body = split_cell(netlist_text)
    body, switch = tap_top_switches(body)
    boost = CHOICES["boot_fraction"] if boost is None else boost

    # drive every control port low but the trim MSB
    controls = []
    for port in ports:
        if port not in DRIVEN:
            level = design.vdd_v if port == TRIM_MID else 0.0
            controls.append(f"V{port} {port} 0 {level:g}")
    if TRIM_MID not in ports:
        raise PredictionError(f"cell {CELL} has no port {TRIM_MID}")
    missing = sorted(port for port in DRIVEN if port not in ports)
    if missing:
        raise PredictionError(f"cell {CELL} lacks the ports {', '.join(missing)}")

    return DECK.format(corner=f"{process} {temp:g} C", header=spice.corner_header(design, process, temp),
                       cells="\n".join(others).strip(), body="\n".join(body), switch="\n".join(switch),
                       vdd=f"{design.vdd_v:g}", vcm=f"{design.vcm_v:g}", vrefp=f"{design.vrefp_v:g}",
                       vrefn=f"{design.vrefn_v:g}", ibias=f"{design.ibias_ua:g}", controls="\n".join(controls),
                       boosted=f"{design.vcm_v + boost * design.vdd_v:g}", reference=f"{REFERENCE_FF:g}",
                       points=20, start=1, stop="1t", frequency="1meg")


@dataclass(frozen=True)
class Ktc:
    """Sampled kT/C of the tracking network, from the deck's figures; voltages differential rms."""
    temp: float
    held_v: float
    tracking_v: float
    switch_v: float
    top_d: float
    array_d: float

    @property
    def kt(self):
        return BOLTZMANN * (self.temp + 273.15)

    @property
    def c_top(self):
        """Differential top-plate capacitance (F): each side's total with the coupling between the sides."""
        return self.top_d / 2 * REFERENCE_FF * 1e-15

    @property
    def c_array(self):
        return self.array_d / 2 * REFERENCE_FF * 1e-15

    @property
    def attenuation(self):
        return self.c_array / self.c_top

    @property
    def input_v(self):
        """Held noise referred to the input: the held charge over the array capacitance."""
        return self.held_v * 2 / self.array_d

    @property
    def top_v(self):
        return self.held_v * 2 / self.top_d

    @property
    def hand_input_v(self):
        return math.sqrt(2 * self.kt * self.c_top) / self.c_array

    @property
    def switch_factor(self):
        """Noise of the kit's switch on a capacitor over sqrt(kT/C)."""
        return self.switch_v / math.sqrt(self.kt / (REFERENCE_FF * 1e-15))


def read_ktc(figures, temp):
    values = {}
    for name in KTC_FIGURES:
        if name not in figures:
            raise PredictionError(f"kT/C deck: {name} not printed")
        values[name] = _finite(figures[name], f"kT/C deck: {name}")
    return Ktc(temp=temp, **values)


def measure_ktc(design, netlist, folder, process=PROCESS, temp=TEMP):
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise PredictionError(f"{netlist}: cannot read ({error.strerror})") from None
    figures = spice.run(ktc_deck(text, design, process, temp), folder, expect=KTC_FIGURES)
    return read_ktc(figures, temp)


# Table

def table(rows):
    lines = [f"{'figure':46s} {'predicted':>10s} {'measured':>10s} {'ratio':>7s}  within {BAND[0]:g} to {BAND[1]:g}"]
    for row in rows:
        lines.append(f"{row.figure:46s} {row.predicted:#10.4g} {row.measured:#10.4g} {row.ratio:7.3f}  "
                     f"{'yes' if row.within else 'no'}{'' if row.judged else ' (score, not judged)'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sugtrim predictions",
                                     description="predicted offset sigma and kT/C noise against measured ones")
    parser.add_argument("--offset-runs", default="build/signoff/quantizer/spec/offset",
                        help="offset bench folder of a signoff run or sim")
    parser.add_argument("--samples-min", type=int, default=SAMPLES_MIN)
    parser.add_argument("--offset-table", default="doc/offset_sigma.csv",
                        help=f"committed offset sigma of {TABLE_SAMPLES_MIN} samples or more")
    parser.add_argument("--sizing", default="build/quantizer/sizing.md")
    parser.add_argument("--netlist", default="build/netlist/quantizer.spice")
    parser.add_argument("--spec", default="specs/quantizer.yaml")
    parser.add_argument("--out", default="build/predictions/ktc")
    parser.add_argument("--write-table", metavar="CSV",
                        help="write the offset table of the samples in --offset-runs to CSV and stop")
    parser.add_argument("--source", default="", help="the run that made --offset-runs, for the table's first line")
    args = parser.parse_args(argv)

    if args.write_table:
        try:
            if not args.source:
                raise PredictionError("--write-table needs --source, the run that made the samples")
            write_offset_table(args.offset_runs, args.write_table, args.source, predicted(args.sizing)[0])
        except (PredictionError, summary.SummaryError) as error:
            print(f"sugtrim predictions: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.write_table}")
        return 0

    try:
        if args.samples_min < 2:
            raise PredictionError(f"--samples-min {args.samples_min}: a sigma needs two samples or more")
        design = specification.load(args.spec)
        offset_predicted, ktc_predicted = predicted(args.sizing)

        # read the committed offset table and the sign-off's samples
        table_sigma, table_count = offset_table(args.offset_table)
        low, high = sigma_interval(table_sigma, table_count)
        print(f"offset: {table_count} samples at {OFFSET_CORNER} in {args.offset_table}, "
              f"sigma {table_sigma:.3f} mV, 95 % interval {low:.3f} to {high:.3f} mV")
        sigma, mean, count = offset_sigma(args.offset_runs, minimum=args.samples_min)
        low, high = sigma_interval(sigma, count)
        print(f"offset: {count} samples at {OFFSET_CORNER} in {args.offset_runs}, mean {mean:.3f} mV, "
              f"sigma {sigma:.3f} mV, 95 % interval {low:.3f} to {high:.3f} mV")

        # run the tracking network
        start = time.monotonic()
        print(f"kT/C: running the tracking network at {PROCESS} {TEMP:g} C in {args.out}")
        ktc = measure_ktc(design, args.netlist, args.out)
        print(f"kT/C: took {time.monotonic() - start:.1f} s; differential top plate {ktc.c_top * 1e15:.1f} fF, "
              f"array {ktc.c_array * 1e15:.1f} fF, attenuation {ktc.attenuation:.3f}")
        print(f"kT/C: held {ktc.input_v * 1e3:.4f} mV at the input ({ktc.top_v * 1e3:.4f} mV at the top plates), "
              f"hand sqrt(2kT C_top)/C_array {ktc.hand_input_v * 1e3:.4f} mV, ratio {ktc.input_v / ktc.hand_input_v:.3f}; "
              f"one switch alone gives {ktc.switch_factor:.3f} of sqrt(kT/C)")
        print(f"kT/C: the top plates while tracking, not sampled, read {ktc.tracking_v * 1e3:.4f} mV")

        # A sigma of a few tens of samples is known to about 13 %, so the sign-off's own samples
        # are printed as a score and the committed table of many samples is judged.
        rows = [make_row(f"offset sigma {OFFSET_CORNER}, {table_count} samples, mV", offset_predicted, table_sigma),
                make_row(f"kT/C {PROCESS} {TEMP:g} C at the input, mV", ktc_predicted, ktc.input_v * 1e3),
                make_row(f"offset sigma {OFFSET_CORNER}, {count} sign-off samples, mV", offset_predicted, sigma,
                         judged=False)]
    except (PredictionError, SpiceError, specification.SpecError) as error:
        print(f"sugtrim predictions: {error}", file=sys.stderr)
        return 1

    print()
    print(table(rows))
    outside = [row.figure for row in rows if row.judged and not row.within]
    if outside:
        print(f"sugtrim predictions: outside {BAND[0]:g} to {BAND[1]:g}: {'; '.join(outside)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
