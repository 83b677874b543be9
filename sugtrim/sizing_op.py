"""Operating points of the sizing"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sugtrim import spice
from sugtrim.netlist.comparator import comparator
from sugtrim.netlist.elements import NFET, PFET, write_spice
from sugtrim.equations import SizingError
from sugtrim.spice import SpiceError

OP_SEED = 1
SIZING_CELL = "comparator_sizing"
PROBED = {
    "MIP": ["gm", "gds", "id", "cgg"],
    "MKP": ["cgg"],
    "MDP": ["gm", "gds"],
    "MXP": ["gm", "gds"],
    "MT": ["id"],
}
SEGMENT = ["gm", "gmbs", "gds", "id"]
LATCH_GROUPS = ["clock inverter", "strongarm latch", "sr latch"]


def sizing_cell(sizes):
    """The comparator with one trim unit (its segments in series) and its steering switch on each pre-amplifier output."""
    cell = comparator(sizes["comparator"], name=SIZING_CELL)
    unit, steer = sizes["trim"]["unit"], sizes["trim"]["steer"]
    for side, output in (("P", "xp"), ("N", "xn")):
        drain = f"tu{side.lower()}"
        cell.mosfet("trim", f"MTS{side}", NFET, output, "vdd", drain, steer)
        for index in range(int(unit["series"])):
            source = "vss" if index == int(unit["series"]) - 1 else f"tu{side.lower()}{index + 1}"
            cell.mosfet("trim", f"MTU{side}{index}", NFET, drain, sizes["trim"]["gate"], source, unit)
            drain = source
    return cell


def _model(kind):
    return NFET if kind == "nfet" else PFET


def _param(path, model, name):
    return f"@m.{path}.m{model}[{name}]"


def input_levels(spec, count):
    return [spec.vrefn_v + (spec.vrefp_v - spec.vrefn_v) * index / (count - 1) for index in range(count)]


def op_deck(spec, corner, sizes, choices, subckt_path):
    """Operating point and pre-amplifier AC of the comparator, and the on-resistance of every switch, at one corner."""
    cell = sizing_cell(sizes)
    switches = sizes["switches"]
    vdd = corner.vdd
    lines = [f"quantizer sizing operating point at {corner.name}, written by sugtrim size",
             spice.corner_header(spec, corner.process, corner.temp).rstrip(),
             f".include {Path(subckt_path).resolve()}",
             "",
             "* supplies, bias, clock low and the input at balance",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vcm vcm 0 {spec.vcm_v:g}",
             f"Ibias vdd ibias {spec.ibias_ua:g}u", "Vclk clk 0 0",
             "Vip vinp vcm dc 0 ac 0.5", "Vin vinn vcm dc 0 ac -0.5",
             f"Xdut vinp vinn vcm ibias clk outp outn valid vdd vss {SIZING_CELL}",
             f".nodeset v(outp)={vdd:g} v(outn)=0",
             ""]
    control = [".control", "set num_threads=1", "op"]

    def device(name, kind, drain, gate, source, size):
        body = "vss" if kind == "nfet" else "vdd"
        lines.append(f"X{name} {drain} {gate} {source} {body} {_model(kind)} w={size['w']:g} l={size['l']:g} nf={int(size['nf'])}")

    def resistance(name, level):
        lines.extend([f"Vs{name} s{name} 0 {level:g}", f"Vd{name} d{name} 0 {level + 1e-3:g}"])
        control.extend([f"let ron_{name} = 1e-3 / abs(i(vd{name}))", f"echo ron_{name} = $&ron_{name}"])

    # bootstrapped input switch at each input level
    lines.append("* input switch, gate at the input plus the bootstrap voltage")
    for index, level in enumerate(input_levels(spec, int(choices["switch_samples"]))):
        name = f"in{index}"
        lines.append(f"Vg{name} g{name} 0 {level + choices['boot_fraction'] * vdd:g}")
        device(f"S{name}", "nfet", f"d{name}", f"g{name}", f"s{name}", switches["input"])
        resistance(name, level)

    # transmission gates at vcm, reference switches at their references
    lines.append("* vcm and top-plate transmission gates, reference switches")
    for name, n_role, p_role in (("vcm", "vcm_n", "vcm_p"), ("top", "top_n", "top_p")):
        device(f"S{name}n", "nfet", f"d{name}", "vdd", f"s{name}", switches[n_role])
        device(f"S{name}p", "pfet", f"d{name}", "vss", f"s{name}", switches[p_role])
        resistance(name, spec.vcm_v)
    device("Svrefp", "pfet", "dvrefp", "vss", "svrefp", switches["vrefp"])
    resistance("vrefp", spec.vrefp_v)
    device("Svrefn", "nfet", "dvrefn", "vdd", "svrefn", switches["vrefn"])
    resistance("vrefn", spec.vrefn_v)
    device("Seq", "nfet", "deq", "vdd", "seq", sizes["comparator"]["equalizer"])
    resistance("eq", choices["equalizer_level_v"])

    # comparator device figures
    names = [f"ron_in{index}" for index in range(int(choices["switch_samples"]))]
    names += [f"ron_{name}" for name in ("vcm", "top", "vrefp", "vrefn", "eq")]
    probed = dict(PROBED, **{f"MTUP{index}": SEGMENT for index in range(int(sizes["trim"]["unit"]["series"]))})
    for name, parameters in probed.items():
        model = _model(cell.element(name).kind)
        for parameter in parameters:
            figure = f"{name.lower()}_{parameter}"
            control.extend([f"let {figure} = {_param('xdut.x' + name.lower(), model, parameter)}", f"echo {figure} = $&{figure}"])
            names.append(figure)

    # capacitances the supply and the top plate see
    latch_terms = []
    for group in LATCH_GROUPS:
        for name in cell.groups[group]:
            model = _model(cell.element(name).kind)
            latch_terms += [f"abs({_param('xdut.x' + name.lower(), model, 'cgg')})",
                            f"abs({_param('xdut.x' + name.lower(), model, 'cdd')})"]
    gates = {
        "gate_input": [("xsin" + str(int(choices["switch_samples"]) // 2), NFET)],
        "gate_vcm": [("xsvcmn", NFET), ("xsvcmp", PFET)],
        "gate_vrefp": [("xsvrefp", PFET)],
        "gate_vrefn": [("xsvrefn", NFET)],
        "gate_top": [("xstopn", NFET), ("xstopp", PFET)],
    }
    sums = {"latch_c": latch_terms,
            "top_c": [f"abs({_param(path, model, name)})" for path, model in gates["gate_top"] for name in ("cdd", "capbd")]}
    sums.update({figure: [f"abs({_param(path, model, 'cgg')})" for path, model in members] for figure, members in gates.items()})
    for figure, terms in sums.items():
        control.extend([f"let {figure} = " + " + ".join(terms), f"echo {figure} = $&{figure}"])
        names.append(figure)

    # pre-amplifier gain and pole
    control += ["ac dec 40 1k 10g",
                "let vdiff = mag(v(xdut.xp) - v(xdut.xn))",
                "meas ac pre_gain find vdiff at=1e3",
                "let target = pre_gain / sqrt(2)",
                "meas ac pre_f3db when vdiff=target fall=1",
                ".endc", ".end"]
    names += ["pre_gain", "pre_f3db"]
    return cell, "\n".join(lines + [""] + control) + "\n", names


def read_point(figures, names, where):
    """The figures of one run as positive finite numbers (currents and capacitances by magnitude)."""
    point = {}
    for name in names:
        if name not in figures:
            raise SizingError(f"{where}: {name} was not printed")
        value = figures[name]
        if name.endswith(("_id", "_cgg")):
            value = abs(value)
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{where}: {name} = {value:g} is not a positive number")
        point[name] = value
    return point


def run_corner(spec, corner, sizes, choices, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subckt = folder / f"{SIZING_CELL}.spice"
    cell, deck, names = op_deck(spec, corner, sizes, choices, subckt)
    write_spice(cell, subckt, generator="sugtrim size")
    try:
        figures = spice.run(deck, folder, seed=OP_SEED)
    except SpiceError as error:
        raise SizingError(f"{corner.name}: {error}") from None
    return read_point(figures, names, f"{corner.name} ({folder / 'run.log'})")


# equalizer imbalance in a transient

IMBALANCE_FIGURES = [f"{name}_{cycle}" for cycle in ("first", "second") for name in ("diff", "lp", "ln")]


def imbalance_deck(spec, corner, subckt_path, swing_v=None):
    """Two clock cycles of the sizing cell: a saturating input of one sign, then of the other, each held while the equalizer shorts the outputs."""
    swing = (spec.vrefp_v - spec.vrefn_v) / 2 if swing_v is None else swing_v
    period = 1e3 / spec.clock_mhz
    vdd, vcm = corner.vdd, spec.vcm_v
    flip = 1.1 * period
    lines = [f"equalizer imbalance at {corner.name}, written by sugtrim size",
             spice.corner_header(spec, corner.process, corner.temp).rstrip(),
             f".include {Path(subckt_path).resolve()}",
             "",
             "* supplies, bias, clk high in the second half of each cycle, the input flipped while clk is low",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0", f"Vcm vcm 0 {vcm:g}",
             f"Ibias vdd ibias {spec.ibias_ua:g}u",
             f"Vclk clk 0 pulse(0 {vdd:g} {period / 2:g}n 50p 50p {period / 2 - 0.05:g}n {period:g}n)",
             f"Vip vinp 0 pwl(0 {vcm + swing / 2:g} {flip:g}n {vcm + swing / 2:g} {flip + 0.1:g}n {vcm - swing / 2:g})",
             f"Vin vinn 0 pwl(0 {vcm - swing / 2:g} {flip:g}n {vcm - swing / 2:g} {flip + 0.1:g}n {vcm + swing / 2:g})",
             f"Xdut vinp vinn vcm ibias clk outp outn valid vdd vss {SIZING_CELL}",
             ""]

    # each cycle's figures just before clk falls
    control = [".control", "set num_threads=1", f"tran 10p {2 * period:g}n 0 20p", "let diff = v(xdut.xp) - v(xdut.xn)"]
    for cycle, end in (("first", period), ("second", 2 * period)):
        for name, vector in (("diff", "diff"), ("lp", "v(xdut.lp)"), ("ln", "v(xdut.ln)")):
            control.append(f"meas tran {name}_{cycle} find {vector} at={end - 0.02 * period:g}n")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_imbalance(figures, vdd, where):
    """Output differences (V) of both cycles, positive input first, once each shows a decided latch of its own sign."""
    missing = [name for name in IMBALANCE_FIGURES if name not in figures]
    if missing:
        raise SizingError(f"{where}: {', '.join(missing)} not printed")
    differences = []
    for cycle, high in (("first", "lp"), ("second", "ln")):
        low = "ln" if high == "lp" else "lp"
        values = {name: figures[f"{name}_{cycle}"] for name in ("diff", "lp", "ln")}
        if not all(math.isfinite(value) for value in values.values()):
            raise SizingError(f"{where}: {cycle} cycle has a figure that is not a number: {values}")

        # A positive input pulls xp down and raises lp, so the equalizer holds xp below xn.
        if not (values[high] > 0.9 * vdd and values[low] < 0.1 * vdd):
            raise SizingError(f"{where}: the latch did not decide {high} in the {cycle} cycle "
                              f"(lp {values['lp']:.3f} V, ln {values['ln']:.3f} V), so the equalizer was not on")
        sign = -1 if high == "lp" else 1
        if values["diff"] * sign <= 0:
            raise SizingError(f"{where}: xp - xn is {values['diff'] * 1e3:.3f} mV in the {cycle} cycle, of the wrong sign")
        differences.append(abs(values["diff"]))
    return differences


def run_imbalance(spec, corner, sizes, folder, swing_v=None):
    """Output differences (V) that the equalizer leaves at one corner, from ngspice, positive input first."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    subckt = folder / f"{SIZING_CELL}.spice"
    write_spice(sizing_cell(sizes), subckt, generator="sugtrim size")
    try:
        figures = spice.run(imbalance_deck(spec, corner, subckt, swing_v), folder)
    except SpiceError as error:
        raise SizingError(f"{corner.name}: {error}") from None
    return read_imbalance(figures, corner.vdd, f"{corner.name} ({folder / 'run.log'})")


def run_ops(spec, sizes, choices, folder, jobs):
    """Operating points of every corner, one ngspice a folder, `jobs` at a time."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(run_corner, spec, corner, sizes, choices, folder / corner.name)
                   for corner in spec.corners}
        return {name: future.result() for name, future in futures.items()}
