"""Quantizer sizing"""

import dataclasses
import json
import math
import shutil
from pathlib import Path

import pytest

from sugtrim import budgets, build, cli, kit, report, size, sizing_op, spec
from sugtrim.netlist import comparator
from sugtrim.equations import SizingError
from sugtrim.fit import coefficients

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "quantizer.yaml"
FIXTURE = ROOT / "tests" / "cases" / "mismatch_fixture.json"
CHOICES = size.CHOICES


@pytest.fixture(scope="module")
def design():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def matching():
    return coefficients.load_matching(FIXTURE)


# comparator

def test_budgets_met(design, matching):
    sizes, budget = size.size_comparator(design, matching)
    assert budget["offset_sigma_mv"] < design.offset_sigma_max_mv
    assert budget["noise_mv"] < design.noise_rms_max_mv
    assert 5 < budget["gain"] < 20


def test_every_size_has_a_reason(design, matching):
    sizes, _ = size.size_comparator(design, matching)
    for role, value in sizes.items():
        assert value["reason"], role
        assert value["w"] / value["nf"] >= 0.42, role


def test_paired_devices_have_even_fingers_on_the_grid(design, matching):
    sizes, _ = size.size_comparator(design, matching)
    for role in ("input", "load_diode", "load_cross", "latch_input", "latch_cross_p", "latch_cross_n"):
        assert sizes[role]["nf"] % 2 == 0, role
    for role in ("input", "load_diode", "load_cross"):
        finger = sizes[role]["w"] / sizes[role]["nf"]
        assert finger / 0.5 == pytest.approx(round(finger / 0.5)), role


def test_tighter_offset_widens_input(design, matching):
    tight = dataclasses.replace(design, offset_sigma_max_mv=1.0)
    loose_sizes, _ = size.size_comparator(design, matching)
    tight_sizes, _ = size.size_comparator(tight, matching)
    assert tight_sizes["input"]["w"] > 3 * loose_sizes["input"]["w"]


def test_input_area_from_its_own_a_vt(design, matching):
    sizes, _ = size.size_comparator(design, matching)
    target = CHOICES["offset_design_fraction"] * design.offset_sigma_max_mv * math.sqrt(CHOICES["input_variance_share"])
    w, l = sizes["input"]["w"], sizes["input"]["l"]
    assert matching.a_vt("nfet", w, l) / math.sqrt(w * l) <= target
    narrower = w - 2 * CHOICES["finger_step_um"] / 2 * sizes["input"]["nf"]
    assert matching.a_vt("nfet", narrower, l) / math.sqrt(narrower * l) > target


def test_netlist_uses_sizes(design, matching):
    sizes, _ = size.size_comparator(design, matching)
    cell = comparator.comparator(sizes)
    assert cell.ports == comparator.PORTS
    assert cell.element("MIP").w == sizes["input"]["w"]
    assert cell.element("MDN").l == sizes["load_diode"]["l"]
    text = cell.spice()
    assert text.startswith(".subckt comparator vinp vinn vcm ibias clk outp outn valid vdd vss")
    assert "XMIP xp vinp tail vss sky130_fd_pr__nfet_01v8" in text


def test_netlist_missing_size_fails(design, matching):
    sizes, _ = size.size_comparator(design, matching)
    del sizes["tail"]
    with pytest.raises(KeyError):
        comparator.comparator(sizes)


# fit file

def test_fixture_hand(matching):
    # a0 + a_w / w + a_l / l
    assert matching.a_vt("nfet", 10.0, 1.0) == pytest.approx(4.2 + 0.2 + 0.6)
    assert matching.a_vt("nfet", 1.0, 0.15) == pytest.approx(4.2 + 2.0 + 4.0)
    assert matching.a_vt("pfet", 12.0, 2.0) == pytest.approx(8.1 + 1.0 / 12 + 0.15)
    assert matching.k_c() == 0.47


def test_fixture_unknown_kind_fails(matching):
    with pytest.raises(SizingError, match="nokind"):
        matching.a_vt("nokind", 1.0, 1.0)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        coefficients.load_matching(tmp_path / "none.json")


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"fixture": true, "a_vt": ')
    with pytest.raises(SizingError, match="not valid JSON"):
        coefficients.load_matching(path)


def test_fixture_without_coefficients_fails(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text('{"fixture": true}')
    with pytest.raises(SizingError, match="a_vt"):
        coefficients.load_matching(path)


def test_negative_coefficient_fails(tmp_path):
    data = json.loads(FIXTURE.read_text())
    data["a_vt"]["pfet"]["a0"] = -20.0
    path = tmp_path / "negative.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="pfet"):
        coefficients.load_matching(path)


class Stub:
    def a_vt(self, kind, w, l):
        return 5.0

    def k_c(self):
        return 0.45


def test_fit_file_goes_through_fit_load(tmp_path, monkeypatch):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps({"generator": "sugtrim fit specs/quantizer.yaml", "seed": 7,
                                "geometries": [{"pairs": 200, "seed": 123}], "mim": {"areas": [{"pairs": 200}]}}))
    calls = []
    monkeypatch.setattr(coefficients, "load", lambda given: calls.append(given) or Stub())
    assert coefficients.load_matching(path).k_c() == 0.45
    assert calls == [path]
    assert coefficients.fit_provenance(path) == "written by `sugtrim fit specs/quantizer.yaml`, seed 7, 200 pairs a structure"


def test_fit_load_error_fails(tmp_path, monkeypatch):
    path = tmp_path / "mismatch.json"
    path.write_text("{}")

    def broken(given):
        raise RuntimeError("no fitted forms")
    monkeypatch.setattr(coefficients, "load", broken)
    with pytest.raises(SizingError, match="no fitted forms"):
        coefficients.load_matching(path)


def test_fixture_provenance():
    assert coefficients.fit_provenance(FIXTURE) == "test fixture, no Monte Carlo seeds or pairs"


# kit capacitor

def test_mim_parameters_from_kit(design):
    area_cap, offset = kit.mim_parameters(design, "tt")
    assert area_cap == pytest.approx(2e-15)
    assert offset == pytest.approx(0.15)


def test_mim_parameters_unknown_section_fails(design):
    with pytest.raises(Exception, match="nokit"):
        kit.mim_parameters(design, "nokit")


# operating points

@pytest.fixture(scope="module")
def real(design, matching, tmp_path_factory):
    """Sizes of the first pass and one real ngspice run at tt_27."""
    sizes = size.build_sizes(design, matching, size.start_plan(CHOICES), CHOICES)
    folder = tmp_path_factory.mktemp("size_op") / "tt_27"
    print(f"running the sizing operating point at tt_27 in {folder}")
    point = sizing_op.run_corner(design, design.corner("tt_27"), sizes, CHOICES, folder)
    return sizes, point


def test_real_point_at_tt(real):
    sizes, point = real
    comparator, unit = sizes["comparator"], sizes["trim"]["unit"]

    # 4 tail units at the replica's 10 uA
    ratio = (comparator["tail"]["w"] / comparator["tail"]["l"]) / (comparator["replica_tail"]["w"] / comparator["replica_tail"]["l"])
    assert point["mt_id"] == pytest.approx(ratio * 10e-6, rel=0.05)
    assert point["mip_id"] == pytest.approx(point["mt_id"] / 2, rel=0.02)

    # the trim unit mirrors the replica: 10 uA x (0.5 / 20) / (4 / 2) = 125 nA
    expected = 10e-6 * (unit["w"] / (unit["l"] * unit["series"])) / (comparator["replica_tail"]["w"] / comparator["replica_tail"]["l"])
    print(f"trim unit {point['mtup0_id'] * 1e9:.1f} nA against {expected * 1e9:.1f} nA from the hand calculation")
    assert point["mtup0_id"] == pytest.approx(expected, rel=0.3)

    # the gain from gm and from the AC run agree
    gain = point["mip_gm"] / (point["mdp_gm"] - point["mxp_gm"] + point["mip_gds"] + point["mdp_gds"] + point["mxp_gds"])
    assert point["pre_gain"] == pytest.approx(gain, rel=0.02)
    assert 1e3 < point["ron_in0"] < 20e3


def test_op_deck(design, real):
    sizes, _ = real
    _, deck, names = sizing_op.op_deck(design, design.corner("ss_m40"), sizes, CHOICES, "cell.spice")
    assert deck.count("set num_threads=1") == 1
    assert ".temp -40" in deck
    assert {"ron_in0", "ron_in12", "ron_top", "mip_gm", "mtup0_gm", "pre_f3db", "latch_c", "top_c"} <= set(names)
    assert "XSin12 din12 gin12 sin12 vss sky130_fd_pr__nfet_01v8" in deck


def test_read_point_missing_fails(real):
    _, point = real
    figures = dict(point)
    del figures["mip_gm"]
    with pytest.raises(SizingError, match="mip_gm was not printed"):
        sizing_op.read_point(figures, list(point), "case")


@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, math.inf])
def test_read_point_garbled_fails(real, value):
    _, point = real
    figures = dict(point, ron_top=value)
    with pytest.raises(SizingError, match="ron_top"):
        sizing_op.read_point(figures, list(point), "case")


def test_run_corner_failed_run_fails(design, real, tmp_path):
    sizes, _ = real
    broken = json.loads(json.dumps(sizes))
    broken["switches"]["top_n"]["l"] = 0.01
    with pytest.raises(SizingError, match="tt_27"):
        sizing_op.run_corner(design, design.corner("tt_27"), broken, CHOICES, tmp_path / "tt_27")


# equations at every corner, from the real point spread over the corners

def spread(design, point):
    """The real point at every corner: the input gm rising towards cold, and every figure a little apart."""
    points = {}
    for index, corner in enumerate(design.corners):
        moved = {name: value * (1 + index * 1e-3 * (1 + number % 5)) for number, (name, value) in enumerate(sorted(point.items()))}
        moved["mip_gm"] *= 1 + (27 - corner.temp) / 400
        points[corner.name] = moved
    return points


@pytest.fixture(scope="module")
def evaluated(design, matching, real):
    sizes, point = real
    rows, common = budgets.evaluate(design, matching, sizes, spread(design, point), CHOICES)
    return sizes, rows, common


def test_evaluate_every_corner(design, evaluated):
    _, rows, common = evaluated
    assert list(rows) == [corner.name for corner in design.corners]
    for name, row in rows.items():
        assert all(math.isfinite(value) for value in row.values()), name
    assert common["area_um2"] > 0


def test_range_binds_cold_and_residual_hot(design, evaluated):
    _, rows, _ = evaluated
    found = {item["name"]: item for item in budgets.budgets(design, rows, evaluated[2], CHOICES)}
    assert found["trim range against 5 offset sigmas"]["corner"].endswith("m40")
    assert found["trim residual"]["corner"].endswith("85")


def test_budgets_either_order(design, evaluated):
    _, rows, common = evaluated
    forward = budgets.budgets(design, rows, common, CHOICES)
    backward = budgets.budgets(design, dict(reversed(list(rows.items()))), common, CHOICES)
    distinct = 0
    for one, other in zip(forward, backward):
        assert (one["name"], one["value"]) == (other["name"], other["value"])
        if one["corner"] == "all":
            continue

        # a tie (kT/C is the same at every process of one temperature) may go either way
        values = sorted(row[one["key"]] for row in rows.values())
        if values.count(rows[one["corner"]][one["key"]]) == 1:
            assert one["corner"] == other["corner"], one["name"]
            distinct += 1
        else:
            assert rows[other["corner"]][one["key"]] == rows[one["corner"]][one["key"]]
    assert distinct >= 10


@pytest.mark.parametrize("value, met", [(0.999, True), (1.001, False)])
def test_residual_just_past(design, evaluated, value, met):
    _, rows, common = evaluated
    changed = {name: dict(row, residual_mv=0.5) for name, row in rows.items()}
    changed["sf_27"]["residual_mv"] = value
    item = next(item for item in budgets.budgets(design, changed, common, CHOICES) if item["name"] == "trim residual")
    assert (item["corner"], item["met"]) == ("sf_27", met)


def budget(design, rows, common, key=None, name=None):
    """The budget of one row key, or of a corner-free name."""
    found = budgets.budgets(design, rows, common, CHOICES)
    return next(item for item in found if (item.get("key") == key if key else item["name"].startswith(name)))


def with_rows(rows, everywhere, **corners):
    """A copy of rows with the keys of everywhere set at every corner, then each named corner's own keys."""
    changed = {name: dict(row, **everywhere) for name, row in rows.items()}
    for name, values in corners.items():
        changed[name].update(values)
    return changed


@pytest.mark.parametrize("factor, met", [(0.99, True), (1.01, False)])
def test_imbalance_just_past(design, evaluated, factor, met):
    _, rows, common = evaluated
    changed = with_rows(rows, {"equalized_mv": 0.1, "equalized_max_mv": 0.25}, ff_85={"equalized_mv": 0.25 * factor})
    item = budget(design, changed, common, "equalized_mv")
    assert (item["corner"], item["met"]) == ("ff_85", met)


@pytest.mark.parametrize("value, met", [(0.999, True), (1.001, False)])
def test_residual_with_the_imbalance_limit_just_past(design, evaluated, value, met):
    _, rows, common = evaluated
    changed = with_rows(rows, {"residual_shared_mv": 0.8}, tt_m40={"residual_shared_mv": value})
    item = budget(design, changed, common, "residual_shared_mv")
    assert (item["corner"], item["met"]) == ("tt_m40", met)


def test_imbalance_rows(design, evaluated):
    _, rows, _ = evaluated
    share = CHOICES["imbalance_share"] * design.residual_offset_max_mv
    for name, row in rows.items():
        assert row["equalized_max_mv"] == pytest.approx(share), name
        assert row["residual_shared_mv"] == pytest.approx(row["residual_mv"] + share), name


def test_equalizer_imbalance_hand():
    # 20 uA through 390 ohm over a gain of 0.5 mS / (0.06 mS - 0.01 mS) = 10
    point = {"mt_id": 40e-6, "ron_eq": 390.0, "mip_gm": 0.5e-3, "mdp_gm": 0.06e-3, "mxp_gm": 0.02e-3,
             "mip_gds": 0.0, "mdp_gds": 0.0, "mxp_gds": 0.0}
    assert budgets.preamp_gain(point) == pytest.approx(12.5)
    assert budgets.equalizer_imbalance(point) == pytest.approx(20e-6 * 390.0 / 12.5)

    # never more than the linear range, sqrt(2) x 40 uA / 0.5 mS
    assert budgets.equalizer_imbalance(dict(point, ron_eq=1e6)) == pytest.approx(math.sqrt(2) * 40e-6 / 0.5e-3)


# each limit just inside and just past

@pytest.mark.parametrize("factor, met", [(1.001, True), (0.999, False)])
def test_trim_range_just_past(design, evaluated, factor, met):
    _, rows, common = evaluated
    changed = with_rows(rows, {"range_mv": 14.0, "range_need_mv": 7.0}, sf_27={"range_mv": 7.0 * factor})
    item = budget(design, changed, common, "range_mv")
    assert (item["corner"], item["met"]) == ("sf_27", met)


@pytest.mark.parametrize("value, met", [(0.8008, True), (0.7992, False)])
def test_attenuation_just_past(design, evaluated, value, met):
    _, rows, common = evaluated
    changed = with_rows(rows, {"attenuation": 0.9}, ff_m40={"attenuation": value})
    item = budget(design, changed, common, "attenuation")
    assert (item["corner"], item["met"]) == ("ff_m40", met)


@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)])
def test_dnl_just_past(design, evaluated, factor, met):
    _, rows, common = evaluated
    sigma = design.dnl_max_lsb / CHOICES["dnl_sigmas"] * factor
    item = budget(design, rows, dict(common, dnl_sigma_lsb=sigma), name="DNL at the major carry")
    assert item["met"] is met
    assert item["value"] == pytest.approx(design.dnl_max_lsb * factor)


@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)])
def test_dac_unit_sigma_just_past(design, evaluated, factor, met):
    _, rows, common = evaluated
    item = budget(design, rows, dict(common, unit_sigma_pct=design.dac_unit_sigma_max_pct * factor), name="DAC unit sigma")
    assert item["met"] is met


@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)])
def test_area_just_past(design, evaluated, factor, met):
    _, rows, common = evaluated
    item = budget(design, rows, dict(common, area_um2=design.area_max_um2 * factor), name="area estimate")
    assert item["met"] is met


# worst corner of two unequal values, either corner and either order

WORST_CASES = [
    # key, every corner, the worse corner, the milder one; with a limit key the worse has the larger raw value
    ("offset_mv", {"offset_mv": 0.5}, {"offset_mv": 1.3}, {"offset_mv": 1.2}),
    ("attenuation", {"attenuation": 0.9}, {"attenuation": 0.81}, {"attenuation": 0.82}),
    ("range_mv", {"range_mv": 20.0, "range_need_mv": 7.0}, {"range_mv": 12.0, "range_need_mv": 10.0},
     {"range_mv": 10.0, "range_need_mv": 7.7}),
    ("equalized_mv", {"equalized_mv": 0.1, "equalized_max_mv": 0.25}, {"equalized_mv": 0.19, "equalized_max_mv": 0.2},
     {"equalized_mv": 0.2, "equalized_max_mv": 0.25}),
    ("settle_track_ns", {"settle_track_ns": 10.0, "settle_track_max_ns": 48.0},
     {"settle_track_ns": 30.0, "settle_track_max_ns": 40.0}, {"settle_track_ns": 33.0, "settle_track_max_ns": 48.0}),
]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("worse, milder", [("ss_m40", "ff_85"), ("ff_85", "ss_m40")])
@pytest.mark.parametrize("key, everywhere, worse_values, milder_values", WORST_CASES)
def test_worst_of_two_unequal_corners(design, evaluated, key, everywhere, worse_values, milder_values, worse, milder, reverse):
    _, rows, common = evaluated
    changed = with_rows(rows, everywhere, **{worse: worse_values, milder: milder_values})
    if reverse:
        changed = dict(reversed(list(changed.items())))
    item = budget(design, changed, common, key)
    assert (item["corner"], item["value"]) == (worse, worse_values[key])


# missing or garbled rows

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("key", ["offset_mv", "attenuation", "range_need_mv", "equalized_mv", "equalized_max_mv"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2 mV", None])
def test_garbled_row_fails(design, evaluated, key, value, reverse):
    _, rows, common = evaluated
    changed = with_rows(rows, {}, tt_85={key: value})
    if reverse:
        changed = dict(reversed(list(changed.items())))
    with pytest.raises(SizingError, match=key):
        budgets.budgets(design, changed, common, CHOICES)


def test_missing_row_key_fails(design, evaluated):
    _, rows, common = evaluated
    changed = with_rows(rows, {})
    del changed["fs_27"]["equalized_max_mv"]
    with pytest.raises(SizingError, match="equalized_max_mv"):
        budgets.budgets(design, changed, common, CHOICES)


def test_choose_grows_a_slow_switch(design, matching, evaluated):
    sizes, rows, _ = evaluated
    plan = size.start_plan(CHOICES)
    slow = {name: dict(row) for name, row in rows.items()}
    slow["ss_m40"]["r_top_kohm"] = 4 * slow["ss_m40"]["r_top_need_kohm"]
    new, decisions = size.choose(design, matching, plan, slow, CHOICES)
    assert decisions["top"]["corner"] == "ss_m40"
    assert new.top_w >= 4 * plan.top_w


def test_choose_unit_capacitor_from_largest_need(design, matching, evaluated):
    _, rows, _ = evaluated
    plan = size.start_plan(CHOICES)
    big = {name: dict(row) for name, row in rows.items()}
    big["tt_85"]["cu_attenuation_ff"] = 40.0
    new, decisions = size.choose(design, matching, plan, big, CHOICES)
    assert decisions["cu"]["binding"] == "attenuation" and decisions["cu"]["corner"] == "tt_85"
    assert 2e-15 * (new.cu_side + 0.15) ** 2 >= 40e-15


def test_report(design, matching, evaluated):
    sizes, rows, common = evaluated
    plan = size.start_plan(CHOICES)
    _, decisions = size.choose(design, matching, plan, rows, CHOICES)
    sizes = size.build_sizes(design, matching, plan, CHOICES, size.reasons_from(plan, decisions, CHOICES))
    text = report.report(design, "specs/quantizer.yaml", FIXTURE.relative_to(ROOT), "sugtrim size specs/quantizer.yaml",
                       sizes, rows, common, decisions, 1, CHOICES)
    again = report.report(design, "specs/quantizer.yaml", FIXTURE.relative_to(ROOT), "sugtrim size specs/quantizer.yaml",
                        sizes, rows, common, decisions, 1, CHOICES)
    assert text == again
    first = text.splitlines()[0]
    assert first.startswith("Generated by `sugtrim size specs/quantizer.yaml`")
    assert "tests/cases/mismatch_fixture.json (test fixture, no Monte Carlo seeds or pairs)" in first
    for corner in design.corners:
        assert f"| {corner.name} |" in text
    for phrase in ("kT/C noise", "trim range against 5 offset sigmas", "comparator noise", "DAC unit capacitor"):
        assert phrase in text


@pytest.mark.parametrize("value, met", [(0.2, True), (0.5, False)])
def test_report_shows_the_imbalance(design, matching, evaluated, value, met):
    sizes, rows, common = evaluated
    plan = size.start_plan(CHOICES)
    changed = with_rows(rows, {"equalized_mv": 0.1}, ss_85={"equalized_mv": value, "r_eq_ohm": 600.0})
    _, decisions = size.choose(design, matching, plan, changed, CHOICES)
    text = report.report(design, "specs/quantizer.yaml", FIXTURE.relative_to(ROOT), "sugtrim size specs/quantizer.yaml",
                         sizes, changed, common, decisions, 1, CHOICES)
    row = f"| equalizer imbalance under a saturating input | ss_85 | {value:.3f} mV | at most 0.250 mV |"
    line = next(line for line in text.splitlines() if line.startswith(row))
    print(line)
    assert line.endswith("| met |" if met else "| NOT MET |")
    assert (f"at ss_85 its 600 ohm would have to fall to about {600 * 0.25 / value:.0f} ohm" in text) is not met
    assert ("equalizer imbalance under a saturating input" in text.split("Not met: ")[-1].split("\n")[0]) is not met


# sizes.json and the netlist

@pytest.fixture
def written(design, matching, evaluated, tmp_path):
    sizes, rows, common = evaluated
    plan = size.start_plan(CHOICES)
    _, decisions = size.choose(design, matching, plan, rows, CHOICES)
    spec_copy = tmp_path / "quantizer.yaml"
    fit_copy = tmp_path / "mismatch_fixture.json"
    shutil.copy(SPEC, spec_copy)
    shutil.copy(FIXTURE, fit_copy)
    size.write_outputs(design, spec_copy, fit_copy, "sugtrim size", (sizes, rows, common, decisions, 1), tmp_path / "quantizer", CHOICES)
    return tmp_path / "quantizer" / "sizes.json", spec_copy, fit_copy


def test_sizes_json(written):
    path, _, _ = written
    data = json.loads(path.read_text())
    assert set(data["comparator"]) >= {"input", "tail", "load_diode", "latch_input"}
    assert data["inputs"]["spec_sha256"] == size.digest(written[1])
    assert data["trim"]["unit_current_na"] > 0
    assert (path.parent / "sizing.md").is_file()


def test_netlist_reads_current_sizes(written, tmp_path, monkeypatch):
    path, spec_copy, _ = written
    monkeypatch.setattr(size, "DEFAULT_FIT", tmp_path / "none.json")
    monkeypatch.setattr(size, "run", lambda *args, **kwargs: pytest.fail("sized again"))
    assert build.stale_reason(path, spec_copy) is None
    cell = build.netlist_step(spec_copy, tmp_path / "netlist", path)
    assert cell.element("MIP").w == json.loads(path.read_text())["comparator"]["input"]["w"]
    assert (tmp_path / "netlist" / "comparator.spice").is_file()
    assert json.loads((tmp_path / "netlist" / "sizes.json").read_text())["comparator"]["input"]


def test_stale_sizes(written, tmp_path, monkeypatch):
    path, spec_copy, fit_copy = written
    monkeypatch.setattr(size, "DEFAULT_FIT", tmp_path / "none.json")
    assert "missing" in build.stale_reason(tmp_path / "nowhere.json", spec_copy)

    # another specification
    spec_copy.write_text(spec_copy.read_text().replace("votes: 7", "votes: 9"))
    assert "another specification" in build.stale_reason(path, spec_copy)
    shutil.copy(SPEC, spec_copy)

    # a changed fit file
    fit_copy.write_text(fit_copy.read_text().replace("0.47,", "0.48,"))
    assert "fit file" in build.stale_reason(path, spec_copy)


def test_garbled_sizes_are_stale(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"comparator": ')
    assert "not a sizes file" in build.stale_reason(path, SPEC)


# command line

def test_size_without_fit_fails(tmp_path, capsys):
    assert cli.main(["size", str(SPEC), "--fit", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "cannot read the fit file" in capsys.readouterr().err


def test_size_garbled_spec_fails(tmp_path, capsys):
    assert cli.main(["size", str(ROOT / "tests" / "cases" / "garbled.yaml"), "--fit", str(FIXTURE), "--out", str(tmp_path)]) == 1
    assert "garbled.yaml" in capsys.readouterr().err
