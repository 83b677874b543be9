"""Command line refusals"""

import json
import os
import pathlib
import shutil
import time
from pathlib import Path

import pytest

from sugtrim import build, cli, size
from sugtrim.equations import SizingError
from sugtrim.fit import measure
from sugtrim.netlist.comparator import comparator
from sugtrim.netlist.trim import trimmed_comparator

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "quantizer.yaml"
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "trim_sizes.json"
FIT = CASES / "mismatch_fixture.json"


def run(capsys, *argv):
    """Exit code and stderr of one sugtrim command, printed with the command. What the test printed before is
    printed again, since reading the command's output takes it out of the capture."""
    earlier = capsys.readouterr().out
    code = cli.main([str(one) for one in argv])
    captured = capsys.readouterr()
    error = captured.err.strip()
    print(earlier + captured.out, end="")
    print(f"sugtrim {' '.join(str(one) for one in argv)} -> {code}: {error}")
    return code, error


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


# Job counts

@pytest.mark.parametrize("jobs", ["0", "-3"])
@pytest.mark.parametrize("command", ["size", "design", "fit"])
def test_job_count_below_one_is_refused(tmp_path, monkeypatch, capsys, command, jobs):
    def ran(*args, **kwargs):
        pytest.fail(f"sugtrim {command} ran with -j {jobs}")

    monkeypatch.setattr(size, "run", ran)
    monkeypatch.setattr(build, "design_step", ran)
    monkeypatch.setattr(measure, "run_fit", ran)
    code, error = run(capsys, command, SPEC, "-j", jobs)
    assert code == 1
    assert error == f"sugtrim {command}: -j {jobs}: expected at least 1 job at a time"


# Layout sizes

def base_sizes():
    return json.loads(SIZES.read_text())


def change(*keys, value=None, remove=False):
    """A change of the sizes at keys: set to value, or removed."""
    def apply(data):
        part = data
        for key in keys[:-1]:
            part = part[key]
        if remove:
            del part[keys[-1]]
        else:
            part[keys[-1]] = value
    return apply


def device(role, **values):
    def apply(data):
        data["comparator"][role].update(values)
    return apply


LAYOUT_BAD = [
    ("comparator", change("comparator", "tail", "l", remove=True), "comparator.tail.l: missing"),
    ("comparator", change("comparator", "nor_p", remove=True), "comparator.nor_p: missing"),
    ("comparator", change("comparator", value=[1, 2]), "comparator: expected a mapping"),
    ("comparator_trim", change("trim", "steer", remove=True), "trim.steer: missing"),
    ("comparator_trim", change("trim", "unit", "series", remove=True), "trim.unit.series: missing"),
    ("comparator", device("input", w=-20), "comparator.input.w: expected a positive number, got -20"),
    ("comparator", device("input", w=0), "comparator.input.w: expected a positive number, got 0"),
    ("comparator", device("input", w="20"), "comparator.input.w: expected a positive number, got '20'"),
    ("comparator", device("input", w=float("nan")), "comparator.input.w: expected a positive number, got nan"),
    ("comparator", device("input", w=1e6), "comparator.input.w: expected at most 400 um in total, got 1e+06"),
    ("comparator", device("input", w=400.5, nf=16), "comparator.input.w: expected at most 400 um in total, got 400.5"),
    ("comparator", device("input", nf=2.5), "comparator.input.nf: expected a whole number of fingers, got 2.5"),
    ("comparator", device("input", nf=True), "comparator.input.nf: expected a positive number, got True"),
    ("comparator", device("input", nf=17), "comparator.input.nf: expected 1 to 16 fingers, got 17"),
    ("comparator", device("input", nf=-2), "comparator.input.nf: expected a positive number, got -2"),
    ("comparator", device("input", l=0.14), "comparator.input.l: expected 0.15 to 20 um, got 0.14"),
    ("comparator", device("input", l=20.05), "comparator.input.l: expected 0.15 to 20 um, got 20.05"),
    ("comparator", device("nor_n", w=0.41, nf=1), "comparator.nor_n: finger width w / nf = 0.41 um, expected 0.42 to 100 um"),
    ("comparator", device("input", w=201, nf=2), "comparator.input: finger width w / nf = 100.5 um, expected 0.42 to 100 um"),
    ("comparator_trim", change("trim", "unit", "nf", value=2), "trim.unit.nf: expected 1, got 2"),
    ("comparator_trim", change("trim", "unit", "series", value=0), "trim.unit.series: expected a whole number from 1 to 8, got 0"),
    ("comparator_trim", change("trim", "unit", "series", value=9), "trim.unit.series: expected a whole number from 1 to 8, got 9"),
    ("comparator_trim", change("trim", "unit", "series", value=1.5), "trim.unit.series: expected a whole number from 1 to 8"),
    ("comparator_trim", change("trim", "steer", "w", value=-0.5), "trim.steer.w: expected a positive number, got -0.5"),
    ("comparator_trim", change("trim", "cells", value=[1, 2, 4, 8]), "trim.cells: expected [1, 2, 4, 8, 16], got [1, 2, 4, 8]"),
    ("comparator_trim", change("trim", "cal_units", value=2), "trim.cal_units: expected 1, got 2"),
    ("comparator_trim", change("trim", "gate", value="vcm"), "trim.gate: expected 'ibias', got 'vcm'"),
]


@pytest.mark.parametrize("cell, edit, message", LAYOUT_BAD, ids=[message.split(":")[0] + ":" + message.split(":")[1][:30]
                                                                 for _, _, message in LAYOUT_BAD])
def test_layout_refuses_bad_sizes_before_drawing(tmp_path, capsys, cell, edit, message):
    data = base_sizes()
    edit(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    start = time.monotonic()
    code, error = run(capsys, "layout", cell, "--sizes", path, "--out", tmp_path / "gds")
    took = time.monotonic() - start
    print(f"refused in {took:.3f} s")
    assert code == 1
    assert error.startswith(f"sugtrim layout: {path}: ")
    assert message in error
    assert took < 0.5
    assert not (tmp_path / "gds").exists()


def test_layout_refuses_a_huge_width_at_once(tmp_path, capsys):
    data = base_sizes()
    data["comparator"]["tail"]["w"] = 1e6
    path = tmp_path / "huge.json"
    path.write_text(json.dumps(data))
    for cell in build.CELLS:
        start = time.monotonic()
        code, error = run(capsys, "layout", cell, "--sizes", path, "--out", tmp_path)
        took = time.monotonic() - start
        print(f"{cell}: refused in {took:.3f} s")
        assert code == 1
        assert f"{path}: comparator.tail.w: expected at most 400 um in total, got 1e+06" in error
        assert took < 0.5


@pytest.mark.parametrize("cell", build.CELLS)
def test_layout_refuses_garbled_missing_and_odd_files(tmp_path, capsys, cell):
    cases = {
        "garbled.json": ('{"comparator": ', "is not a sizes file: not valid JSON (Expecting value"),
        "list.json": ("[1, 2]", "is not a sizes file: expected a mapping at the top"),
        "empty.json": ("", "is not a sizes file: not valid JSON"),
        "binary.json": (b"\xff\xfe\x00", "is not a sizes file: not valid JSON"),
    }
    for name, (content, message) in cases.items():
        path = tmp_path / name
        path.write_bytes(content) if isinstance(content, bytes) else path.write_text(content)
        code, error = run(capsys, "layout", cell, "--sizes", path, "--out", tmp_path / "gds")
        assert code == 1
        assert error.startswith(f"sugtrim layout: {path}")
        assert message in error

    code, error = run(capsys, "layout", cell, "--sizes", tmp_path / "none.json", "--out", tmp_path / "gds")
    assert code == 1
    assert error == f"sugtrim layout: {tmp_path / 'none.json'} is missing: run `sugtrim netlist` or `sugtrim design` first"

    (tmp_path / "folder.json").mkdir()
    code, error = run(capsys, "layout", cell, "--sizes", tmp_path / "folder.json", "--out", tmp_path / "gds")
    assert code == 1
    assert error == f"sugtrim layout: {tmp_path / 'folder.json'}: cannot read (Is a directory)"
    assert not (tmp_path / "gds").exists()


JUST_INSIDE = [
    device("input", l=0.15),
    device("input", l=20.0),
    device("nor_n", w=0.42, nf=1),
    device("tail", w=400.0, nf=16),
    device("input", w=200.0, nf=2),
    device("tail", w=400.0, nf=4),
    device("input", nf=2.0),
    change("trim", "unit", "series", value=8),
    change("trim", "unit", "series", value=1),
]


@pytest.mark.parametrize("edit", JUST_INSIDE)
def test_sizes_just_inside_the_bounds_pass_the_check(edit):
    data = base_sizes()
    edit(data)
    build.check_sizes(data, "inside.json", "comparator_trim")
    print(f"passes: {json.dumps(data['comparator']['input'])}, tail {data['comparator']['tail']['w']}, "
          f"series {data['trim']['unit']['series']}")


@pytest.mark.parametrize("cell", build.CELLS)
def test_cell_gate_width_just_inside_passes_and_just_past_fails(tmp_path, capsys, cell):
    data = base_sizes()
    device("input", w=400.0, nf=4)(data)
    device("load_diode", w=400.0, nf=4)(data)
    netlist = trimmed_comparator(data["comparator"], data["trim"]) if cell == "comparator_trim" else comparator(data["comparator"])
    others = sum(one.w for one in netlist.mosfets if one.name != "MT")
    tail = build.CELL_WIDTH_MAX_UM - others
    print(f"{cell}: {others:g} um besides the tail, which takes {tail:g} um")

    device("tail", w=round(tail - 0.05, 3), nf=4)(data)
    build.check_sizes(data, "inside.json", cell)
    print(f"{cell}: tail {data['comparator']['tail']['w']} um passes")

    device("tail", w=round(tail + 0.05, 3), nf=4)(data)
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(data))
    code, error = run(capsys, "layout", cell, "--sizes", path, "--out", tmp_path / "gds")
    assert code == 1
    assert f"sugtrim layout: {path}: the {len(netlist.mosfets)} devices of {cell} add up to" in error
    assert "um of gate width, expected at most 2000 um" in error


def test_check_sizes_accepts_the_sized_cases():
    for name in ("trim_sizes.json", "cells_sizes.json"):
        build.load_sizes(CASES / name, "comparator_trim")
        print(f"{name}: every size within bounds")
    build.load_sizes(CASES / "fit_sizes.json", "comparator")
    print("fit_sizes.json: every comparator size within bounds")
    with pytest.raises(SizingError, match="unknown cell 'quantizer'"):
        build.check_sizes(base_sizes(), SIZES, "quantizer")


def unit(**values):
    def apply(data):
        data["trim"]["unit"].update(values)
    return apply


# Sizes within the bounds that the drawing itself refuses: a vss strap of the trim array that meets no tap bar,
# and a row of six NOR devices of 3 fingers each, longer than the 16 fingers a row can turn
@pytest.mark.parametrize("cell, edit", [("comparator_trim", unit(l=0.5, series=1)), ("comparator", device("nor_n", nf=3, w=1.95))],
                         ids=["trim strap", "long row"])
def test_drawing_refusal_is_reported(tmp_path, capsys, cell, edit):
    data = base_sizes()
    edit(data)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    code, error = run(capsys, "layout", cell, "--sizes", path, "--out", tmp_path / "gds")
    assert code == 1
    assert error.startswith(f"sugtrim layout: {path}: {cell} cannot be drawn from these sizes: ")
    assert "\n" not in error
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


# Netlist sizes

@pytest.fixture
def no_sizing(monkeypatch):
    monkeypatch.setattr(size, "run", lambda *args, **kwargs: pytest.fail("sized although the sizes file is there"))


def refused_netlist(tmp_path, capsys, sizes):
    """Runs sugtrim netlist on sizes, which must fail and leave its folder as it was and write nothing."""
    folder = Path(sizes).parent
    before = files(folder)
    code, error = run(capsys, "netlist", SPEC, "--sizes", sizes, "--out", tmp_path / "netlist")
    assert code == 1
    assert files(folder) == before
    assert not (tmp_path / "netlist").exists()
    return error


@pytest.mark.parametrize("content, message", [
    ('{"comparator": ', "is not a sizes file: not valid JSON"),
    ("", "is not a sizes file: not valid JSON"),
    ("[1, 2]", "is not a sizes file of sugtrim size (no inputs.spec_sha256)"),
    ('{"comparator": {}}', "is not a sizes file of sugtrim size (no inputs.spec_sha256)"),
    ('{"inputs": {"spec_sha256": "0", "fit": "x"}}', "is not a sizes file of sugtrim size (no comparator)"),
], ids=["garbled", "empty", "list", "no inputs", "no comparator"])
def test_netlist_refuses_an_unreadable_sizes_file(tmp_path, capsys, no_sizing, content, message):
    sizes = tmp_path / "sizes" / "mine.json"
    sizes.parent.mkdir()
    sizes.write_text(content)
    error = refused_netlist(tmp_path, capsys, sizes)
    assert error.startswith(f"sugtrim netlist: {sizes}")
    assert message in error
    assert sizes.read_text() == content


def test_netlist_refuses_a_folder(tmp_path, capsys, no_sizing):
    sizes = tmp_path / "sizes" / "sizes.json"
    sizes.mkdir(parents=True)
    error = refused_netlist(tmp_path, capsys, sizes)
    assert error == f"sugtrim netlist: {sizes}: cannot read (Is a directory)"


def test_netlist_refuses_a_file_without_permission(tmp_path, capsys, monkeypatch, no_sizing):
    sizes = tmp_path / "sizes" / "sizes.json"
    sizes.parent.mkdir()
    shutil.copy(SIZES, sizes)
    sizes.chmod(0)

    # Root reads any file, so raise the error another user sees
    if os.geteuid() == 0:
        read_text = pathlib.Path.read_text

        def refuse(self, *args, **kwargs):
            if self == sizes:
                raise PermissionError(13, "Permission denied", str(self))
            return read_text(self, *args, **kwargs)
        monkeypatch.setattr(pathlib.Path, "read_text", refuse)
    error = refused_netlist(tmp_path, capsys, sizes)
    sizes.chmod(0o644)
    assert error == f"sugtrim netlist: {sizes}: cannot read (Permission denied)"


def sized_record(tmp_path, spec_digest=None, comparator=None):
    """A sizes file that records this specification (or spec_digest) and a copy of the fixture fit."""
    fit = tmp_path / "fit.json"
    shutil.copy(FIT, fit)
    data = base_sizes()
    data["inputs"] = {"spec": str(SPEC), "spec_sha256": spec_digest or size.digest(SPEC),
                      "fit": str(fit), "fit_sha256": size.digest(fit)}
    if comparator is not None:
        data["comparator"] = comparator
    sizes = tmp_path / "sizes" / "sizes.json"
    sizes.parent.mkdir()
    sizes.write_text(json.dumps(data))
    return sizes


def test_netlist_refuses_incomplete_sizes_of_this_specification(tmp_path, capsys, no_sizing):
    comparator = base_sizes()["comparator"]
    del comparator["latch_reset"]
    sizes = sized_record(tmp_path, comparator=comparator)
    error = refused_netlist(tmp_path, capsys, sizes)
    assert error == f"sugtrim netlist: {sizes}: comparator.latch_reset: missing"


def test_netlist_sizes_a_missing_file_first(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(size, "DEFAULT_FIT", tmp_path / "no_fit.json")
    sizes = tmp_path / "sizes" / "sizes.json"
    sizes.parent.mkdir()
    code = cli.main(["netlist", str(SPEC), "--sizes", str(sizes), "--out", str(tmp_path / "netlist")])
    out, error = capsys.readouterr()
    print(f"{out.strip()}\n{error.strip()}")
    assert code == 1
    assert f"netlist: {sizes} is missing, sizing first" in out
    assert error == f"sugtrim netlist: {tmp_path / 'no_fit.json'} is missing: run `sugtrim fit` or `sugtrim design` first\n"
    assert files(tmp_path / "sizes") == []


def test_netlist_sizes_again_for_another_specification(tmp_path, capsys, monkeypatch):
    calls = []

    def record(spec_path, fit_path, out_dir, jobs, **kwargs):
        calls.append((Path(out_dir), jobs))
        raise SizingError("sizing stopped by the test")

    monkeypatch.setattr(size, "DEFAULT_FIT", FIT)
    monkeypatch.setattr(size, "run", record)
    sizes = sized_record(tmp_path, spec_digest="0" * 64)
    code = cli.main(["netlist", str(SPEC), "--sizes", str(sizes), "--out", str(tmp_path / "netlist")])
    out, error = capsys.readouterr()
    print(f"{out.strip()}\n{error.strip()}\nsized into {calls}")
    assert code == 1
    assert "was sized from another specification, sizing first" in out
    assert calls and calls[0][0] == sizes.parent
    assert calls[0][1] >= 1
