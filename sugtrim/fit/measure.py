"""Monte Carlo mismatch pairs"""

from __future__ import annotations

import json
import math
import os
import resource
import time
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sugtrim import spice
from sugtrim.fit import FitError
from sugtrim.fit.form import (MIN_PAIRS, TERMS, fit_form, fit_k_c, form_a_vt, kit_check, require_pairs, sample_sigma,
                              single_coefficient)
from sugtrim.kit import MIM, MODELS, Kit
from sugtrim.netlist.comparator import comparator

TEMP_C = 27

# Drain current per square of W/L: the input pair's density for nfet (moderate inversion)
# and the loads' for pfet. nfet pairs give the same sigma within 1 % from 0.1 to 8 uA per
# square, but pfet pairs at L = 0.15 um lose about 10 % over that span.
DENSITY_A = {"nfet": 0.5e-6, "pfet": 2e-6}

# Geometries beside the comparator's: (kind, finger w, l, nf). nfet 1/0.15 and 8/1 are the
# two ends of the kit's geometry factor, and the others span 1/W and 1/L for the form.
OTHERS = [
    ("nfet", 1.0, 0.15, 1), ("nfet", 8.0, 1.0, 1),
    ("nfet", 0.42, 0.15, 1), ("nfet", 10.0, 0.15, 1), ("nfet", 0.42, 2.0, 1), ("nfet", 20.0, 4.0, 1),
    ("pfet", 0.42, 0.15, 1), ("pfet", 10.0, 0.15, 1), ("pfet", 0.42, 2.0, 1), ("pfet", 20.0, 4.0, 1),
    ("pfet", 2.0, 1.0, 1),
]

# Square MiM units (side in um); 3 um is the DAC's starting unit
MIM_SIDES = (3.0, 6.0, 12.0)

# The geometry whose Monte Carlo sigma is checked against the kit's own matching parameters
CHECK = ("nfet", 1.0, 0.15, 1)


@dataclass(frozen=True)
class Geometry:
    """One pair structure; lengths in um, finger_w per finger."""

    kind: str
    finger_w: float
    l: float
    nf: int
    devices: tuple = ()

    @property
    def key(self):
        return (self.kind, self.finger_w, self.l, self.nf)

    @property
    def w_total(self):
        return self.finger_w * self.nf

    @property
    def current(self):
        return DENSITY_A[self.kind] * self.w_total / self.l

    @property
    def label(self):
        return f"{self.kind}_{self.finger_w:g}x{self.l:g}_nf{self.nf}"


# geometries

def comparator_geometries(sizes_path):
    """Distinct (kind, finger w, l, nf) of the comparator's devices in sizes.json."""
    path = Path(sizes_path)
    try:
        sizes = json.loads(path.read_text())
        cell = comparator(sizes["comparator"])
    except FileNotFoundError:
        raise FitError(f"{path}: no sizes, run `sugtrim netlist` first") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: unusable sizes ({error!r})") from None

    found = {}
    for device in cell.mosfets:
        key = (device.kind, round(device.finger_width, 4), round(device.l, 4), device.nf)
        found.setdefault(key, []).append(device.name)
    return [Geometry(*key, devices=tuple(names)) for key, names in found.items()]


def all_geometries(comparator):
    """The comparator's geometries followed by every other one not among them."""
    known = {geometry.key for geometry in comparator}
    others = [Geometry(*key, devices=("other",)) for key in OTHERS if key not in known]
    return list(comparator) + others


# decks

# Seed the kit's draws from the deck itself. The kit draws its mismatch while the deck
# is parsed, and rndseed in .spiceinit does not reach those draws, so without this
# option the same seed gives different samples on every run.
SEED_OPTION = ".option seed={seed}"


def mos_deck(header, geometry, pairs, seed):
    """Diode-connected pairs at equal current; the kit draws each instance's delvto apart."""
    model = MODELS[geometry.kind]
    size = f"w={geometry.w_total:g} l={geometry.l:g} nf={geometry.nf}"
    lines = [f"mismatch pairs {geometry.kind} {geometry.finger_w:g}/{geometry.l:g} nf={geometry.nf}, written by sugtrim fit",
             SEED_OPTION.format(seed=seed), header.rstrip(), "vdd vdd 0 1.8"]
    for index in range(pairs):
        for side in "ab":
            node = f"g{side}{index}"
            if geometry.kind == "nfet":
                lines.append(f"X{side}{index} {node} {node} 0 0 {model} {size}")
                lines.append(f"I{side}{index} vdd {node} {geometry.current:.6g}")
            else:
                lines.append(f"X{side}{index} {node} {node} vdd vdd {model} {size}")
                lines.append(f"I{side}{index} {node} 0 {geometry.current:.6g}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(pairs):
        lines += [f"let difference{index} = v(ga{index}) - v(gb{index})", f"print difference{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_deck(header, side, pairs, seed):
    """MiM pairs on one driven bottom plate, each top plate to ground through its own 0 V source.

    Every capacitor is its own instance and mult is never given, because the kit
    divides the mismatch by sqrt(mult) without multiplying the capacitance.
    """
    lines = [f"mismatch pairs {MIM} {side:g}x{side:g}, written by sugtrim fit", SEED_OPTION.format(seed=seed),
             header.rstrip(), "vbottom bottom 0 dc 0 ac 1"]
    for index in range(pairs):
        for plate in "ab":
            lines.append(f"XC{plate}{index} t{plate}{index} bottom {MIM} w={side:g} l={side:g}")
            lines.append(f"V{plate}{index} t{plate}{index} 0 0")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(pairs):
        lines += [f"let ratio{index} = mag(i(va{index})) / mag(i(vb{index}))", f"print ratio{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_seed(seed, label):
    """Seed of one deck, fixed by the run's seed and the structure, so decks never share draws."""
    return zlib.crc32(f"{seed} {label}".encode()) & 0x7FFFFFFF or 1


# samples

def printed_values(figures, prefix, count, where):
    """prefix0 .. prefix{count-1} from a run's figures; any missing one raises."""
    values = [figures.get(f"{prefix}{index}") for index in range(count)]
    missing = [index for index, value in enumerate(values) if value is None]
    if missing:
        raise FitError(f"{where}: {len(missing)} of {count} {prefix} values not printed (first {prefix}{missing[0]})")
    return values


def measure_mos(header, geometry, pairs, seed, folder):
    """Sigma (mV) of the gate-voltage difference of one geometry's pairs."""
    require_pairs(pairs, geometry.label)
    figures = spice.run(mos_deck(header, geometry, pairs, seed), folder, seed=seed)
    values = printed_values(figures, "difference", pairs, folder)
    return sample_sigma(values) * 1e3


def measure_mim(header, side, pairs, seed, folder):
    """Sigma (%) of the capacitance ratio of one area's pairs."""
    require_pairs(pairs, f"mim {side:g}x{side:g}")
    figures = spice.run(mim_deck(header, side, pairs, seed), folder, seed=seed)
    values = printed_values(figures, "ratio", pairs, folder)
    return sample_sigma(values) * 100


# the whole fit

def run_fit(spec, sizes_path="build/netlist/sizes.json", out_dir="build/fit", pairs=MIN_PAIRS, seed=7,
            jobs=None, generator="sugtrim fit"):
    """Measure every structure, fit, print the table and write mismatch.json; returns the result.

    With sizes_path None only the standard structures are measured, for a first sizing.
    """
    if pairs < MIN_PAIRS:
        raise FitError(f"{pairs} pairs a structure asked, at least {MIN_PAIRS} needed")
    jobs = min(4, os.cpu_count() or 1) if jobs is None else jobs
    if jobs < 1:
        raise FitError(f"{jobs} workers, at least 1 needed")
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    result_path = out / "mismatch.json"
    result_path.unlink(missing_ok=True)

    # read the structures and the kit
    geometries = all_geometries([] if sizes_path is None else comparator_geometries(sizes_path))
    header = spice.corner_header(spec, "tt", TEMP_C, mismatch=True)
    kit = Kit(header)
    if CHECK not in {geometry.key for geometry in geometries}:
        raise FitError(f"no structure at the check geometry {CHECK}")
    start, cpu_start = time.perf_counter(), _child_cpu()

    # measure MOS pairs, with the MiM pairs queued behind them
    print(f"tt_mm at {TEMP_C} C, {pairs} pairs a structure, {jobs} workers")
    print(f"{'kind':5} {'finger w':>8} {'l':>5} {'nf':>2} {'W*L um2':>8} {'I uA':>7} {'seed':>10} "
          f"{'sigma mV':>9} {'A_VT mV um':>10} {'kit mV':>7} {'MC/kit':>6}  devices")

    def mos_job(geometry):
        deck = deck_seed(seed, geometry.label)
        return geometry, deck, measure_mos(header, geometry, pairs, deck, out / geometry.label)

    def mim_job(side):
        label = f"mim_{side:g}x{side:g}"
        deck = deck_seed(seed, label)
        return side, deck, measure_mim(header, side, pairs, deck, out / label)

    rows = []
    areas = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        mos_results = pool.map(mos_job, geometries)
        mim_results = pool.map(mim_job, MIM_SIDES)
        for geometry, deck, sigma in mos_results:
            kit_sigma = kit.mos_pair_sigma_mv(geometry.kind, geometry.w_total, geometry.l, geometry.nf)
            area = geometry.w_total * geometry.l
            row = {"kind": geometry.kind, "finger_w_um": geometry.finger_w, "l_um": geometry.l, "nf": geometry.nf,
                   "w_total_um": geometry.w_total, "devices": list(geometry.devices), "current_a": geometry.current,
                   "pairs": pairs, "seed": deck, "sigma_mv": sigma, "a_vt_mv_um": sigma * math.sqrt(area),
                   "kit_sigma_mv": kit_sigma}
            rows.append(row)
            print(f"{geometry.kind:5} {geometry.finger_w:8g} {geometry.l:5g} {geometry.nf:2d} {area:8.3g} "
                  f"{geometry.current * 1e6:7.3g} {deck:10d} {sigma:9.3f} {row['a_vt_mv_um']:10.2f} "
                  f"{kit_sigma:7.3f} {sigma / kit_sigma:6.3f}  {' '.join(geometry.devices)}", flush=True)

        # measure MiM pairs
        print(f"\n{'mim':5} {'w x l um':>9} {'pairs':>5} {'seed':>10} {'pair %':>7} {'unit %':>7} "
              f"{'K_C % um':>8} {'kit %':>6} {'MC/kit':>6}")
        for side, deck, sigma_pair in mim_results:
            kit_sigma = kit.mim_sigma_pct(side, side)
            unit = sigma_pair / math.sqrt(2)
            entry = {"w_um": side, "l_um": side, "area_um2": side * side, "pairs": pairs, "seed": deck,
                     "sigma_pair_pct": sigma_pair, "sigma_pct": unit, "k_c_pct_um": unit * side,
                     "kit_sigma_pct": kit_sigma}
            areas.append(entry)
            print(f"{'mim':5} {f'{side:g} x {side:g}':>9} {pairs:5d} {deck:10d} {sigma_pair:7.4f} {unit:7.4f} "
                  f"{unit * side:8.4f} {kit_sigma:6.4f} {unit / kit_sigma:6.3f}", flush=True)
    wall, cpu = time.perf_counter() - start, _child_cpu() - cpu_start

    # fit the forms and K_C
    forms = {}
    for kind in MODELS:
        kind_rows = [row for row in rows if row["kind"] == kind]
        points = [(row["w_total_um"], row["l_um"], row["a_vt_mv_um"], row["pairs"]) for row in kind_rows]
        forms[kind] = fit_form(kind, points)
        value, miss = single_coefficient(points)
        forms[kind]["single_coefficient"] = {"a0": value, "worst_miss_pct": miss}
        kit_points = [(w, l, row["kit_sigma_mv"] * math.sqrt(w * l), MIN_PAIRS)
                      for (w, l, _, _), row in zip(points, kind_rows)]
        kit_form = fit_form(kind, kit_points)["coefficients"]
        forms[kind]["kit_coefficients"] = {name: round(number, 9) + 0.0 for name, number in kit_form.items()}
    for row in rows:
        row["form_a_vt_mv_um"] = form_a_vt(forms[row["kind"]]["coefficients"], row["w_total_um"], row["l_um"])
    k_c = fit_k_c([(entry["area_um2"], entry["sigma_pair_pct"], entry["pairs"]) for entry in areas])

    # compare with the kit at one geometry
    check_row = next(row for row in rows if (row["kind"], row["finger_w_um"], row["l_um"], row["nf"]) == CHECK)
    check = kit_check(Geometry(*CHECK), check_row["sigma_mv"], check_row["pairs"], check_row["kit_sigma_mv"])

    # write and report
    result = {"generator": generator, "corner": "tt_mm", "temp_c": TEMP_C, "min_pairs": MIN_PAIRS, "seed": seed,
              "current_density_a_per_square": DENSITY_A, "geometries": rows, "forms": forms,
              "mim": {"k_c_pct_um": k_c, "areas": areas}, "kit_check": check,
              "cpu_seconds": round(cpu, 1), "wall_seconds": round(wall, 1)}
    result_path.write_text(json.dumps(result, indent=2) + "\n")
    print()
    print(report(result))
    print(f"wrote {result_path}")
    return result


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(result):
    """Summary lines of a fit result: forms, K_C, kit check, time."""
    lines = []
    for kind, form in result["forms"].items():
        coefficients, errors = form["coefficients"], form["standard_errors"]
        kit = form["kit_coefficients"]
        single = form["single_coefficient"]
        lines.append(f"{kind} A_VT = {form['form']} (mV um; w, l in um)")
        lines.append("    fitted " + ", ".join(f"{name} {coefficients[name]:.4g} +- {errors[name]:.2g}"
                                             for name in ("a0", *TERMS)))
        lines.append(f"    chi-square {form['chi_square']:.1f} on {form['degrees_of_freedom']} degrees of freedom, "
                     f"worst miss {form['worst_miss_pct']:+.1f} %")
        lines.append("    kit    " + ", ".join(f"{name} {kit[name]:.4g}" for name in ("a0", *TERMS)))
        lines.append(f"    one coefficient {single['a0']:.2f} misses by up to {single['worst_miss_pct']:+.1f} %")
    lines.append(f"K_C {result['mim']['k_c_pct_um']:.4f} % um for one MiM capacitor")
    check = result["kit_check"]
    lines.append(f"kit check at {check['kind']} {check['finger_w_um']:g}/{check['l_um']:g} nf={check['nf']}: "
                 f"Monte Carlo {check['sigma_mv']:.3f} mV, kit {check['kit_sigma_mv']:.3f} mV, ratio {check['ratio']:.3f} "
                 f"within +-{check['tolerance']:.3f}: {'agrees' if check['agrees'] else 'DISAGREES'}")
    lines.append(f"ngspice CPU {result['cpu_seconds']:.1f} s, wall {result['wall_seconds']:.1f} s")
    return "\n".join(lines)
