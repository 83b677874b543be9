"""Predicted figures against measured ones"""

import json
import math
import re
from pathlib import Path

import pytest

from sugtrim import cli, kit, predictions, spec, spice, switch_sizes
from sugtrim import equations as eq
from sugtrim.netlist import elements, quantizer
from sugtrim.predictions import Ktc, PredictionError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SIZING = (ROOT / "doc" / "sizing.md").read_text()
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
SIZES = json.loads((CASES / "cells_sizes.json").read_text())
KT = eq.BOLTZMANN * 300.15


def replace_cell(text, column, value, corner="tt_27"):
    """The sizing report with one cell of the row `corner` under `column` replaced."""
    lines = text.splitlines()
    position = None
    for index, line in enumerate(lines):
        cells = line.split("|")
        if line.startswith("| Corner |"):
            position = next((number for number, cell in enumerate(cells) if cell.strip() == column), None)
        elif position is not None and line.startswith(f"| {corner} |"):
            cells[position] = f" {value} "
            lines[index] = "|".join(cells)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"no {column} cell at {corner}")


def sizing_with(offset="1.400", ktc="0.112"):
    return replace_cell(replace_cell(SIZING, "Offset (mV)", offset), "kT/C (mV)", ktc)


def write_runs(folder, values, corner="tt", figure="pretrim_mv"):
    for index, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"{figure} = {value}\ncycles = 39\n")
    return folder


def spread(count, sigma):
    """count values whose sample sigma is exactly sigma and whose mean is zero."""
    half = [(-1) ** index for index in range(count)]
    mean = sum(half) / count
    raw = [value - mean for value in half]
    scale = sigma / math.sqrt(sum(value * value for value in raw) / (count - 1))
    return [value * scale for value in raw]


# Sizing report

def test_predictions_from_the_committed_sizing(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text(SIZING)
    offset, ktc = predictions.predicted(path)
    print(f"sizing tt_27: offset {offset} mV, kT/C {ktc} mV")
    assert (offset, ktc) == (1.400, 0.112)


def test_replaced_cells_are_read(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text(sizing_with("1.9", "0.2"))
    assert predictions.predicted(path) == (1.9, 0.2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| Offset (mV) |", "| Offset mV |"), "Offset"),
    (lambda text: text.replace("| kT/C (mV) |", "| kTC (mV) |"), "kT/C"),
    (lambda text: text.replace("| tt_27 |", "| tt_28 |"), "tt_27"),
    (lambda text: sizing_with(offset="1.4.0"), "not a number"),
    (lambda text: sizing_with(ktc="nan"), "positive"),
    (lambda text: sizing_with(ktc="0"), "positive"),
    (lambda text: text + "\n| Corner | Offset (mV) |\n|---|---|\n| tt_27 | 1.5 |\n", "expected one"),
])
def test_missing_or_garbled_prediction_fails(tmp_path, change, message):
    path = tmp_path / "sizing.md"
    path.write_text(change(SIZING))
    with pytest.raises(PredictionError, match=message):
        predictions.predicted(path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(PredictionError, match="cannot read"):
        predictions.predicted(tmp_path / "absent.md")


# Offset sigma

def test_offset_sigma_hand(tmp_path):
    # values 1, 2, 4 and 27 more at 7/3: mean 7/3, sample variance (16/9 + 1/9 + 25/9) / 29
    values = [1.0, 2.0, 4.0] + [7 / 3] * 27
    sigma, mean, count = predictions.offset_sigma(write_runs(tmp_path, values))
    assert count == 30
    assert mean == pytest.approx(7 / 3)
    assert sigma == pytest.approx(math.sqrt(42 / 9 / 29))


def test_too_few_samples_fail(tmp_path):
    write_runs(tmp_path, spread(29, 1.0))
    with pytest.raises(PredictionError, match="29 samples"):
        predictions.offset_sigma(tmp_path)
    assert predictions.offset_sigma(tmp_path, minimum=29)[2] == 29


@pytest.mark.parametrize("text", ["cycles = 39\n", "pretrim_mv = 1.2.3\n", "pretrim_mv = nan\n"])
def test_missing_or_garbled_offset_fails(tmp_path, text):
    write_runs(tmp_path, spread(30, 1.0))
    (tmp_path / "tt_sample_7" / "run.log").write_text(text)
    with pytest.raises(PredictionError):
        predictions.offset_sigma(tmp_path)


def test_missing_folder_or_corner_fails(tmp_path):
    with pytest.raises(PredictionError, match="no such run folder"):
        predictions.offset_sigma(tmp_path / "absent")
    write_runs(tmp_path, spread(30, 1.0), corner="ss_hot")
    with pytest.raises(PredictionError, match="no runs at corner tt"):
        predictions.offset_sigma(tmp_path)


def test_identical_samples_fail(tmp_path):
    write_runs(tmp_path, [0.4] * 30)
    with pytest.raises(PredictionError, match="no mismatch"):
        predictions.offset_sigma(tmp_path)


@pytest.mark.parametrize("probability, freedom, expected", [
    (0.95, 1, 3.841), (0.975, 1, 5.024), (0.025, 10, 3.247), (0.975, 10, 20.483),
    (0.025, 29, 16.047), (0.975, 29, 45.722), (0.025, 100, 74.222), (0.975, 100, 129.561),
])
def test_chi_square_quantiles_against_tables(probability, freedom, expected):
    assert predictions.chi2_quantile(probability, freedom) == pytest.approx(expected, abs=1.5e-3)


def test_sigma_interval_brackets_sigma():
    low, high = predictions.sigma_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 45.722), rel=1e-4)
    assert high == pytest.approx(math.sqrt(29 / 16.047), rel=1e-4)
    with pytest.raises(PredictionError):
        predictions.sigma_interval(1.0, 1)


# Band

@pytest.mark.parametrize("measured, within", [(0.7499, False), (0.75, True), (1.25, True), (1.2501, False)])
@pytest.mark.parametrize("scale", [1.0, 0.112])
def test_band_just_past_each_end(measured, within, scale):
    row = predictions.make_row("figure", scale, measured * scale)
    assert row.within is within
    assert row.ratio == pytest.approx(measured)


@pytest.mark.parametrize("predicted, measured", [(2.0, 1.0), (1.0, 2.0)])
def test_ratio_is_measured_over_predicted_in_both_orders(predicted, measured):
    row = predictions.make_row("figure", predicted, measured)
    assert row.ratio == measured / predicted
    assert not row.within
    assert f"{measured / predicted:7.3f}" in predictions.table([row])


@pytest.mark.parametrize("predicted, measured", [(0.0, 1.0), (1.0, 0.0), (1.0, float("nan")), (-1.0, 1.0),
                                                 (1.0, float("inf")), (None, 1.0)])
def test_row_refuses_a_value_that_is_not_a_figure(predicted, measured):
    with pytest.raises(PredictionError):
        predictions.make_row("figure", predicted, measured)


# kT/C figures

def test_ktc_figures_hand():
    # 1 pF a side, 0.9 pF of array: 2kT/C at the top plates, and the charge over the array at the input
    ktc = Ktc(temp=27.0, held_v=90e-6, tracking_v=1e-4, switch_v=64.37e-6, top_d=2.0, array_d=1.8)
    assert ktc.c_top == pytest.approx(1e-12)
    assert ktc.c_array == pytest.approx(0.9e-12)
    assert ktc.top_v == pytest.approx(90e-6)
    assert ktc.input_v == pytest.approx(100e-6)
    assert ktc.hand_input_v == pytest.approx(math.sqrt(2 * KT * 1e-12) / 0.9e-12)
    assert ktc.switch_factor == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("figures", [{"held_v": 1e-4}, dict(held_v=float("nan"), tracking_v=1e-4, switch_v=1e-4, top_d=2.0, array_d=1.8),
                                     dict(held_v=1e-4, tracking_v=1e-4, switch_v=1e-4, top_d=0.0, array_d=1.8)])
def test_missing_or_garbled_ktc_figures_fail(figures):
    with pytest.raises(PredictionError):
        predictions.read_ktc(figures, 27.0)


def test_netlist_without_the_cell_or_its_switches_fails():
    with pytest.raises(PredictionError, match="no cell quantizer"):
        predictions.split_cell(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(PredictionError, match="not closed"):
        predictions.split_cell(".subckt quantizer a b\nR1 a b 1k\n")
    body = ["XMTPN topp tn vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1"]
    with pytest.raises(PredictionError, match="topn"):
        predictions.tap_top_switches(body)
    body.append("XMTNN vcm tn topn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1")
    tapped, reference = predictions.tap_top_switches(body)
    assert tapped == ["XMTPN topp_switch tn vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1",
                      "XMTNN vcm tn topn_switch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1"]
    assert reference == ["XMTPN_ref refsw tn vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1"]


# Command

def fake_ktc(input_mv):
    """A kT/C result whose input-referred figure is input_mv."""
    def measure(design, netlist, folder, *args, **kwargs):
        return Ktc(temp=27.0, held_v=input_mv * 1e-3 * 0.9, tracking_v=2e-4, switch_v=60e-6, top_d=2.0, array_d=1.8)
    return measure


def offset_table(sigma=1.5, samples=200):
    return f"# offset table of a test\nquantity,value,unit\nsamples,{samples},\nmean,-0.1,mV\nsigma,{sigma},mV\n"


def command(capsys, monkeypatch, tmp_path, offset_sigma, ktc_mv, sizing=None, samples=30, table=None):
    monkeypatch.setattr(predictions, "measure_ktc", fake_ktc(ktc_mv))
    runs = tmp_path / "offset"
    if samples:
        write_runs(runs, spread(samples, offset_sigma))
    path = tmp_path / "sizing.md"
    path.write_text(SIZING if sizing is None else sizing)
    table_path = tmp_path / "offset_sigma.csv"
    table_path.write_text(offset_table(offset_sigma) if table is None else table)
    code = cli.main(["predictions", "--offset-runs", str(runs), "--sizing", str(path), "--out", str(tmp_path / "ktc"),
                     "--offset-table", str(table_path)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


def test_command_prints_both_rows(capsys, monkeypatch, tmp_path):
    code, out, _ = command(capsys, monkeypatch, tmp_path, 1.5, 0.11)
    assert code == 0
    lines = out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("figure"))
    offset, ktc, score = lines[header + 1].split(), lines[header + 2].split(), lines[header + 3]
    assert offset[:5] == ["offset", "sigma", "tt,", "200", "samples,"]
    assert offset[-4:] == ["1.400", "1.500", "1.071", "yes"]
    assert ktc[-4:] == ["0.1120", "0.1100", "0.982", "yes"]
    assert "30 sign-off samples" in score and score.endswith("yes (score, not judged)")


@pytest.mark.parametrize("table_sigma, code", [(1.76, 3), (1.74, 0)])
def test_committed_table_is_judged_and_sign_off_samples_are_a_score(capsys, monkeypatch, tmp_path, table_sigma, code):
    found, out, _ = command(capsys, monkeypatch, tmp_path, 1.76, 0.112, table=offset_table(table_sigma))
    assert found == code
    score = next(line for line in out.splitlines() if "sign-off samples" in line)
    assert score.endswith("no (score, not judged)")


@pytest.mark.parametrize("table, message", [
    (None, "no such file"), ("quantity,value,unit\nsamples,200,\n", "no sigma line"),
    ("quantity,value,unit\nsigma,1.5,mV\n", "no samples line"), (offset_table(samples=199), "199 samples"),
    (offset_table(sigma="1,5"), "not quantity,value,unit"), (offset_table(sigma="x"), "not a number"),
    (offset_table(sigma="nan"), "expected a positive number"), (offset_table(sigma=0), "expected a positive number")])
def test_missing_or_garbled_offset_table_fails(capsys, monkeypatch, tmp_path, table, message):
    if table is None:
        monkeypatch.setattr(predictions, "measure_ktc", fake_ktc(0.112))
        write_runs(tmp_path / "offset", spread(30, 1.4))
        (tmp_path / "sizing.md").write_text(SIZING)
        code = cli.main(["predictions", "--offset-runs", str(tmp_path / "offset"), "--sizing", str(tmp_path / "sizing.md"),
                         "--offset-table", str(tmp_path / "missing.csv"), "--out", str(tmp_path / "ktc")])
        captured = capsys.readouterr()
        err, out = captured.err, captured.out
    else:
        code, out, err = command(capsys, monkeypatch, tmp_path, 1.4, 0.112, table=table)
    assert code == 1 and message in err.lower() and "figure" not in out


def test_committed_offset_table_is_read():
    sigma, count = predictions.offset_table(ROOT / "doc" / "offset_sigma.csv")
    assert count >= 200 and 1.0 < sigma < 2.0


@pytest.mark.parametrize("offset_sigma, ktc_mv", [(1.76, 0.112), (1.4, 0.083), (1.04, 0.112), (1.4, 0.141)])
def test_command_fails_a_figure_outside_the_band_in_either_row(capsys, monkeypatch, tmp_path, offset_sigma, ktc_mv):
    code, out, err = command(capsys, monkeypatch, tmp_path, offset_sigma, ktc_mv)
    assert code == 3
    assert [line.endswith(" no") for line in out.splitlines()].count(True) == 1
    assert out.count("no (score, not judged)") == (1 if offset_sigma in (1.76, 1.04) else 0)
    assert "outside 0.75 to 1.25" in err


def test_command_fails_missing_or_few_samples(capsys, monkeypatch, tmp_path):
    code, out, err = command(capsys, monkeypatch, tmp_path, 1.4, 0.112, samples=0)
    assert code == 1 and "no such run folder" in err and "figure" not in out
    code, out, err = command(capsys, monkeypatch, tmp_path / "few", 1.4, 0.112, samples=29)
    assert code == 1 and "29 samples" in err and "figure" not in out


def test_command_refuses_a_sample_floor_below_two(capsys, tmp_path):
    code = cli.main(["predictions", "--samples-min", "1", "--offset-runs", str(tmp_path)])
    assert code == 1 and "--samples-min 1" in capsys.readouterr().err


def test_command_fails_a_garbled_prediction(capsys, monkeypatch, tmp_path):
    code, out, err = command(capsys, monkeypatch, tmp_path, 1.4, 0.112, sizing=sizing_with(offset="-"))
    assert code == 1 and "not a number" in err and "figure" not in out


def test_command_fails_when_the_deck_fails(capsys, monkeypatch, tmp_path):
    def broken(*args, **kwargs):
        raise spice.SpiceError("ngspice exited with 1")

    monkeypatch.setattr(predictions, "measure_ktc", broken)
    write_runs(tmp_path / "offset", spread(30, 1.4))
    code = cli.main(["predictions", "--offset-runs", str(tmp_path / "offset"), "--sizing", str(ROOT / "doc" / "sizing.md"),
                     "--offset-table", str(ROOT / "doc" / "offset_sigma.csv")])
    captured = capsys.readouterr()
    assert code == 1 and "ngspice exited" in captured.err and "figure" not in captured.out


# kT/C deck, at tt 27 C

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("predictions") / "quantizer.spice"
    library = quantizer.library(SIZES, switch_sizes.support_sizes(SIZES, kit.mim_parameters(QUANTIZER, "tt")))
    elements.write_library(library, path, "quantizer", "tests/test_predictions.py")
    return path


def ideal_switches(deck):
    """The deck with each top-plate switch and the lone switch as a 1.8 kohm resistor, and the comparator unbiased."""
    lines, done = [], set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 6 and words[1] in ("topp_switch", "topn_switch", "refsw") and "fet" in words[5]:
            if words[1] not in done:
                lines.append(f"R{words[1]} {words[1]} vcm 1.8k")
                done.add(words[1])
            continue
        if line.startswith("Ibias "):
            line = "Ibias vdd ibias 0"
        lines.append(line)
    assert done == {"topp_switch", "topn_switch", "refsw"}
    return "\n".join(lines) + "\n"


def one_side(deck):
    """Deliberate test bug: the charge of the negative side is left out of the fixture."""
    assert "\nFqn q 0 Vsensen 1\n" in deck
    return deck.replace("\nFqn q 0 Vsensen 1\n", "\n")


def unit_capacitance():
    area, offset = kit.mim_parameters(QUANTIZER, "tt")
    side = SIZES["dac"]["unit"]["w"]
    return eq.mim_capacitance(side, side, area, offset)


def run_deck(netlist, folder, patch=None):
    deck = predictions.ktc_deck(Path(netlist).read_text(), QUANTIZER)
    if patch:
        deck = patch(deck)
    print(f"running the kT/C deck{' ' + patch.__name__ if patch else ''} in {folder}")
    return predictions.read_ktc(spice.run(deck, folder, expect=predictions.KTC_FIGURES), 27.0)


@pytest.fixture(scope="module")
def product_run(netlist, tmp_path_factory):
    return run_deck(netlist, tmp_path_factory.mktemp("ktc_product"))


@pytest.fixture(scope="module")
def ideal_run(netlist, tmp_path_factory):
    return run_deck(netlist, tmp_path_factory.mktemp("ktc_ideal"), ideal_switches)


def array_agrees(ktc):
    units = SIZES["dac"]["units_per_side"]
    expected = units * unit_capacitance()
    print(f"array {ktc.c_array * 1e15:.2f} fF against {units} x {unit_capacitance() * 1e15:.3f} fF = {expected * 1e15:.2f} fF")
    return abs(ktc.c_array / expected - 1) <= 0.01


def test_array_capacitance_against_the_units(product_run):
    assert array_agrees(product_run)


def test_array_check_catches_a_one_sided_fixture(netlist, tmp_path):
    assert not array_agrees(run_deck(netlist, tmp_path, one_side))


def test_ideal_switches_give_the_hand_value(ideal_run):
    ratio = ideal_run.input_v / ideal_run.hand_input_v
    print(f"ideal switches: held {ideal_run.input_v * 1e3:.4f} mV at the input, hand sqrt(2kT C_top)/C_array "
          f"{ideal_run.hand_input_v * 1e3:.4f} mV, ratio {ratio:.4f}; resistor alone {ideal_run.switch_factor:.4f}")
    assert ideal_run.switch_factor == pytest.approx(1.0, abs=0.01)
    assert ratio == pytest.approx(1.0, abs=0.02)


def test_kit_switches_within_the_band_of_the_sizing_formula(product_run):
    units = SIZES["dac"]["units_per_side"]
    formula = eq.ktc_noise(unit_capacitance(), units, 27.0)
    ratio = product_run.input_v / formula
    print(f"kit switches: held {product_run.input_v * 1e3:.4f} mV at the input, sizing formula {formula * 1e3:.4f} mV, "
          f"ratio {ratio:.3f}; hand ratio {product_run.input_v / product_run.hand_input_v:.3f}, "
          f"switch alone {product_run.switch_factor:.3f}")
    assert predictions.BAND[0] <= ratio <= predictions.BAND[1]
    assert product_run.tracking_v > product_run.top_v


# Committed offset table

def nominal_run(folder, value=-0.1):
    run = folder / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"pretrim_mv = {value}\ncycles = 9\n")


def test_written_table_reads_back(tmp_path):
    runs = write_runs(tmp_path / "offset", spread(200, 1.5))
    nominal_run(runs)
    sizing = tmp_path / "sizing.md"
    sizing.write_text(SIZING)
    table = tmp_path / "offset_sigma.csv"
    assert predictions.main(["--offset-runs", str(runs), "--sizing", str(sizing), "--write-table", str(table),
                             "--source", "a test run"]) == 0
    assert table.read_text().splitlines()[0] == "# written by python3 -m sugtrim.predictions --write-table from a test run"
    assert predictions.offset_table(table) == (pytest.approx(1.5), 200)
    assert "ratio,1.071," in table.read_text()


@pytest.mark.parametrize("samples, nominal, source, message", [
    (199, True, "a test run", "199 samples"), (200, False, "a test run", "no run without mismatch"),
    (200, True, "", "needs --source")])
def test_table_needs_enough_samples_a_nominal_run_and_a_source(tmp_path, capsys, samples, nominal, source, message):
    runs = write_runs(tmp_path / "offset", spread(samples, 1.5))
    if nominal:
        nominal_run(runs)
    sizing = tmp_path / "sizing.md"
    sizing.write_text(SIZING)
    table = tmp_path / "offset_sigma.csv"
    assert predictions.main(["--offset-runs", str(runs), "--sizing", str(sizing), "--write-table", str(table),
                             "--source", source]) == 1
    assert message in capsys.readouterr().err and not table.exists()
