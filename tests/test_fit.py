"""Mismatch fit tests"""

import copy
import json
import math
from pathlib import Path

import pytest

from sugtrim import cli, spec, spice
from sugtrim.fit import FitError, coefficients, form, measure
from sugtrim.kit import MODELS, Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
QUANTIZER = spec.load(ROOT / "specs" / "quantizer.yaml")
RESULT = CASES / "fit_mismatch.json"

# nfet-like and pfet-like coefficients, the second with a negative term
KNOWN = [
    {"a0": 4.5, "p": 0.07, "q": 0.25, "r": 0.05},
    {"a0": 8.3, "p": -0.04, "q": 0.02, "r": 0.01},
]


@pytest.fixture(scope="module")
def result():
    return json.loads(RESULT.read_text())


@pytest.fixture(scope="module")
def kit():
    return Kit(spice.corner_header(QUANTIZER, "tt", 27, mismatch=True))


def committed_points(result, kind):
    return [(row["w_total_um"], row["l_um"], row["a_vt_mv_um"], row["pairs"])
            for row in result["geometries"] if row["kind"] == kind]


def committed_row(result, kind, finger_w, l, nf=1):
    for row in result["geometries"]:
        if (row["kind"], row["finger_w_um"], row["l_um"], row["nf"]) == (kind, finger_w, l, nf):
            return row
    raise AssertionError(f"no {kind} {finger_w}/{l} nf={nf} in {RESULT}")


def write_changed(tmp_path, data, change):
    changed = copy.deepcopy(data)
    change(changed)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(changed))
    return path


# form fit

@pytest.mark.parametrize("known", KNOWN)
def test_form_recovers_known_coefficients(result, known):
    points = [(w, l, form.form_a_vt(known, w, l), 200) for w, l, _, _ in committed_points(result, "nfet")]
    print(f"fitting {len(points)} synthetic geometries")
    fitted = form.fit_form("nfet", points)
    for name, value in known.items():
        assert fitted["coefficients"][name] == pytest.approx(value, rel=1e-5, abs=1e-7), name
    assert fitted["chi_square"] < 1e-9


def test_form_matches_the_kit_form(result, kit):
    # nfet_01v8: sqrt(2) * 3.356 mV um * 0.992 * 0.965 * 0.999, then 0.064/0.992, 0.245/0.965, 0.056/0.999
    points = [(w, l, kit.mos_pair_sigma_mv("nfet", w, l) * math.sqrt(w * l), 200)
              for w, l, _, _ in committed_points(result, "nfet")]
    fitted = form.fit_form("nfet", points)["coefficients"]
    assert fitted["a0"] == pytest.approx(math.sqrt(2) * 3.356 * 0.992 * 0.965 * 0.999, rel=1e-6)
    assert fitted["p"] == pytest.approx(0.064 / 0.992, rel=1e-5)
    assert fitted["q"] == pytest.approx(0.245 / 0.965, rel=1e-5)
    assert fitted["r"] == pytest.approx(0.056 / 0.999, rel=1e-5)


def test_form_needs_more_geometries_than_coefficients():
    points = [(w, 1.0, 5.0, 200) for w in (1.0, 2.0, 4.0, 8.0)]
    with pytest.raises(FitError, match="4 geometries for 4 coefficients"):
        form.fit_form("nfet", points)


@pytest.mark.parametrize("pairs, fails", [(199, True), (200, False)])
def test_form_minimum_pairs(result, pairs, fails):
    points = committed_points(result, "pfet")
    points[0] = points[0][:3] + (pairs,)
    if fails:
        with pytest.raises(FitError, match="199 pairs, at least 200 needed"):
            form.fit_form("pfet", points)
    else:
        form.fit_form("pfet", points)


def test_form_unknown_kind(result):
    with pytest.raises(FitError, match="no form for kind 'zfet'"):
        form.fit_form("zfet", committed_points(result, "nfet"))


@pytest.mark.parametrize("w, l", [(0.41, 1.0), (1.0, 0.14), (0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_form_below_smallest_device(w, l):
    with pytest.raises(FitError, match="below the kit's smallest device"):
        form.form_a_vt(KNOWN[0], w, l)


# committed fit result

def test_geometry_factor_between_short_and_long(result):
    short = committed_row(result, "nfet", 1.0, 0.15)["a_vt_mv_um"]
    long = committed_row(result, "nfet", 8.0, 1.0)["a_vt_mv_um"]
    print(f"A_VT {short:.2f} mV um at 1/0.15, {long:.2f} mV um at 8/1, ratio {short / long:.2f}")
    assert short / long == pytest.approx(2.2, rel=0.2)

    # the best single coefficient for both points still misses each by more than 25 %
    best = 2 * short * long / (short + long)
    assert abs(best / short - 1) > 0.25 and abs(best / long - 1) > 0.25

    # the form reproduces both within 3 standard errors
    matching = coefficients.load(RESULT)
    for row in (committed_row(result, "nfet", 1.0, 0.15), committed_row(result, "nfet", 8.0, 1.0)):
        predicted = matching.a_vt("nfet", row["w_total_um"], row["l_um"])
        assert predicted / row["a_vt_mv_um"] - 1 == pytest.approx(0, abs=3 * form.relative_uncertainty(row["pairs"]))


def test_single_coefficient_misses_committed(result):
    value, miss = form.single_coefficient(committed_points(result, "nfet"))
    print(f"one coefficient {value:.2f} mV um, worst miss {miss:+.1f} %")
    assert abs(miss) > 25


@pytest.mark.parametrize("misses, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_miss_either_order(misses, expected):
    assert form.worst(misses) == expected


def test_kit_check_committed(result, kit):
    check = result["kit_check"]
    recomputed = kit.mos_pair_sigma_mv(check["kind"], check["finger_w_um"] * check["nf"], check["l_um"], check["nf"])
    print(f"Monte Carlo {check['sigma_mv']:.3f} mV against kit {recomputed:.3f} mV")
    assert recomputed == pytest.approx(check["kit_sigma_mv"], rel=1e-9)
    assert check["sigma_mv"] / recomputed - 1 == pytest.approx(0, abs=3 * form.relative_uncertainty(check["pairs"]))
    assert check["agrees"] is True


@pytest.mark.parametrize("ratio, agrees", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_kit_check_limit(ratio, agrees):
    # 201 pairs: 3 / sqrt(2 * 200) = 0.15
    check = form.kit_check(measure.Geometry(*measure.CHECK), ratio * 10.0, 201, 10.0)
    assert check["tolerance"] == pytest.approx(0.15)
    assert check["agrees"] is agrees


# K_C

def test_k_c_by_hand():
    # sigma_pair / sqrt(2) * sqrt(A): 0.22 / 1.41421 * 3 = 0.466690, 0.11 / 1.41421 * 6 = 0.466690,
    # 0.056 / 1.41421 * 12 = 0.475176; weights 200, 400, 200 give 0.468811
    areas = [(9.0, 0.22, 201), (36.0, 0.11, 401), (144.0, 0.056, 201)]
    assert form.fit_k_c(areas) == pytest.approx(0.468811, rel=1e-5)


@pytest.mark.parametrize("areas, message", [
    ([(9.0, 0.22, 199), (36.0, 0.11, 200)], "199 pairs, at least 200 needed"),
    ([(9.0, 0.22, 200)], "from 1 areas"),
    ([(9.0, 0.0, 200), (36.0, 0.11, 200)], "must be positive"),
])
def test_k_c_rejects(areas, message):
    with pytest.raises(FitError, match=message):
        form.fit_k_c(areas)


# samples and decks

def test_pair_sigma_from_log():
    # differences -0.702751, 0.8785153, 0.1886073, -1.24385 mV: mean -0.2198696 mV,
    # squared deviations 0.233175, 1.206449, 0.166853, 1.048536, so sigma sqrt(2.655013 / 3) = 0.940747 mV
    figures = spice.parse_figures((CASES / "fit_pairs.txt").read_text())
    values = measure.printed_values(figures, "difference", 4, "fit_pairs.txt")
    assert form.sample_sigma(values) * 1e3 == pytest.approx(0.940747, rel=1e-5)


def test_missing_pair_fails():
    figures = spice.parse_figures((CASES / "fit_pairs.txt").read_text())
    with pytest.raises(FitError, match="1 of 5 difference values not printed"):
        measure.printed_values(figures, "difference", 5, "fit_pairs.txt")


@pytest.mark.parametrize("measure_pairs, structure",
                         [(measure.measure_mos, measure.Geometry("nfet", 8.0, 1.0, 1)), (measure.measure_mim, 3.0)])
def test_measure_minimum_pairs(tmp_path, measure_pairs, structure):
    with pytest.raises(FitError, match="199 pairs, at least 200 needed"):
        measure_pairs("", structure, 199, 1, tmp_path)
    assert not any(tmp_path.iterdir())


def test_mim_deck_separate_instances():
    deck = measure.mim_deck("* models", 3.0, 200, 11)
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("XC")]
    assert len(instances) == len(set(instances)) == 400
    assert "mult" not in deck.lower() and " m=" not in deck.lower()
    assert deck.splitlines()[1] == ".option seed=11"


def test_mos_deck_seeded():
    deck = measure.mos_deck("* models", measure.Geometry("pfet", 2.0, 0.5, 2), 200, 12)
    assert deck.splitlines()[1] == ".option seed=12"
    assert deck.count("sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2") == 400


def test_deck_seeds_differ():
    seeds = {measure.deck_seed(7, geometry.label) for geometry in measure.all_geometries([])}
    assert len(seeds) == len(measure.OTHERS)
    assert measure.deck_seed(7, "nfet_8x1_nf1") == measure.deck_seed(7, "nfet_8x1_nf1") != measure.deck_seed(8, "nfet_8x1_nf1")


# geometries

def test_geometries_from_sizes():
    comparator = measure.comparator_geometries(CASES / "fit_sizes.json")
    keys = {geometry.key: geometry for geometry in comparator}
    assert keys[("nfet", 11.0, 1.0, 2)].devices == ("MIP", "MIN")
    assert keys[("pfet", 6.5, 2.0, 2)].devices == ("MDP", "MDN")
    assert len(keys) == len(comparator)

    every = measure.all_geometries(comparator)
    for kind in MODELS:
        others = [geometry for geometry in every if geometry.kind == kind and geometry.key not in keys]
        print(f"{kind}: {sum(geometry.kind == kind for geometry in comparator)} comparator geometries, {len(others)} others")
        assert len(others) >= 4
    assert {("nfet", 1.0, 0.15, 1), ("nfet", 8.0, 1.0, 1)} <= {geometry.key for geometry in every}


def test_missing_sizes(tmp_path):
    with pytest.raises(FitError, match="run `sugtrim netlist` first"):
        measure.comparator_geometries(tmp_path / "sizes.json")


def test_garbled_sizes():
    with pytest.raises(FitError, match="unusable sizes"):
        measure.comparator_geometries(CASES / "fit_garbled.json")


def test_cli_fails_without_sizes(tmp_path, capsys):
    code = cli.main(["fit", str(ROOT / "specs" / "quantizer.yaml"), "--sizes", str(tmp_path / "none.json"),
                     "--out", str(tmp_path / "fit")])
    assert code == 1
    assert "run `sugtrim netlist` first" in capsys.readouterr().err


# the kit reader

@pytest.fixture(scope="module")
def small_kit():
    header = "\n".join([".param mismatch_factor=1", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
                        ".param corner_factor=1", ".param process_mc_factor=1", f".include {CASES / 'fit_models.spice'}"])
    return Kit(header)


def test_kit_reader_slope(small_kit):
    # 2e-3 / sqrt(2 * 0.5) * (0.5 / 0.5 + 1) = 4e-3, around a corner value of 0.01 * 2
    slope, middle = small_kit.mismatch("scaled", "m", "delvto", {"w": 2.0, "l": 0.5, "mult": 1})
    assert slope == pytest.approx(4e-3, rel=1e-12)
    assert middle == pytest.approx(0.02, rel=1e-12)


def test_kit_reader_capacitor(small_kit):
    # 0.01 / sqrt(4 * 4) = 0.25 % of 32 fF
    slope, middle = small_kit.mismatch("cap", "c", "c", {"w": 4.0, "l": 4.0, "mult": 1})
    assert middle == pytest.approx(32e-15)
    assert slope / middle == pytest.approx(0.0025)


@pytest.mark.parametrize("model, message", [
    ("twice", "holds 2 random draws"), ("squared", "not linear"), ("unknown", "sw_mm_missing is not defined"),
    ("absent", "no subcircuit absent"),
])
def test_kit_reader_rejects(small_kit, model, message):
    with pytest.raises(FitError, match=message):
        small_kit.mismatch(model, "m", "delvto", {"w": 1.0, "l": 1.0, "mult": 1})


def test_kit_mim_matching(kit):
    # sw_mm_cmim 4.7e-3 over sqrt((3 + 0.15) * (3 + 0.15)) um
    assert kit.mim_sigma_pct(3.0, 3.0) == pytest.approx(0.47 / 3.15, rel=1e-9)


# the result file

def test_load_committed(result):
    matching = coefficients.load(RESULT)
    row = committed_row(result, "nfet", 8.0, 1.0)
    assert matching.a_vt("nfet", 8.0, 1.0) == pytest.approx(row["form_a_vt_mv_um"], rel=1e-12)
    assert matching.k_c() == pytest.approx(result["mim"]["k_c_pct_um"])
    assert 0.35 < matching.k_c() < 0.6
    for kind in MODELS:
        assert result["forms"][kind]["coefficients"]["a0"] > 0


def test_load_missing(tmp_path):
    with pytest.raises(FitError, match="no fit result, run `sugtrim fit` first"):
        coefficients.load(tmp_path / "mismatch.json")


def test_load_garbled():
    with pytest.raises(FitError, match="garbled fit result"):
        coefficients.load(CASES / "fit_garbled.json")


def test_load_missing_kind():
    with pytest.raises(FitError, match="no fitted form for kind 'zfet'"):
        coefficients.load(RESULT).a_vt("zfet", 8.0, 1.0)


def drop_pfet(data):
    del data["forms"]["pfet"]


def set_path(keys, value):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_path(["forms"], {}), "no fitted forms"),
    (set_path(["forms", "nfet", "coefficients", "a0"], -1.0), "nfet: no positive a0"),
    (set_path(["forms", "nfet", "coefficients", "q"], "x"), "coefficient q is 'x'"),
    (set_path(["forms", "pfet", "coefficients", "p"], -0.2), "not positive at the kit's smallest device"),
    (set_path(["geometries", 0, "pairs"], 199), "199 pairs, at least 200 needed"),
    (set_path(["mim", "k_c_pct_um"], None), "no positive K_C"),
    (set_path(["mim", "areas", 0, "pairs"], 20), "too few pairs"),
    (set_path(["kit_check", "agrees"], False), "does not agree"),
    (set_path(["geometries"], []), "no geometries"),
])
def test_load_rejects(tmp_path, result, change, message):
    with pytest.raises(FitError, match=message):
        coefficients.load(write_changed(tmp_path, result, change))


def test_load_without_pfet(tmp_path, result):
    matching = coefficients.load(write_changed(tmp_path, result, drop_pfet))
    with pytest.raises(FitError, match="no fitted form for kind 'pfet'"):
        matching.a_vt("pfet", 8.0, 1.0)


# one real run

def test_live_pairs_agree_with_kit(tmp_path, kit):
    geometry = measure.Geometry(*measure.CHECK)
    header = spice.corner_header(QUANTIZER, "tt", 27, mismatch=True)
    print(f"running {form.MIN_PAIRS} pairs of {geometry.label}")
    sigma = measure.measure_mos(header, geometry, form.MIN_PAIRS, 101, tmp_path / geometry.label)
    expected = kit.mos_pair_sigma_mv(geometry.kind, geometry.w_total, geometry.l)
    print(f"Monte Carlo {sigma:.3f} mV, kit {expected:.3f} mV")
    assert form.kit_check(geometry, sigma, form.MIN_PAIRS, expected)["agrees"]
