"""Specification reader tests"""

import copy
import dataclasses
from pathlib import Path

import pytest
import yaml

from sugtrim import cli, spec
from sugtrim.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
QUANTIZER = ROOT / "specs" / "quantizer.yaml"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def data():
    return yaml.safe_load(QUANTIZER.read_text())


def load_changed(tmp_path, data):
    path = tmp_path / "changed.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return spec.load(path)


def test_quantizer_loads():
    quantizer = spec.load(QUANTIZER)
    assert quantizer.bits == 6
    assert quantizer.lsb_v == pytest.approx(0.0375)
    assert quantizer.lsb_mv == pytest.approx(37.5)
    assert quantizer.conversion_ns == pytest.approx(200)
    assert len(quantizer.corners) == 15
    assert quantizer.corner("ss_m40").temp == -40
    assert quantizer.corner("ff_85").process == "ff"
    assert quantizer.model_lib.is_file()
    assert quantizer.kit_path == quantizer.model_lib.parents[2]


def test_corner_names():
    assert spec.corner_name("tt", 27) == "tt_27"
    assert spec.corner_name("ss", -40) == "ss_m40"
    assert spec.corner_name("fs", 85.0) == "fs_85"


def delete(key):
    def change(data):
        del data[key]
    return change


def put(key, value):
    def change(data):
        data[key] = value
    return change


def put_corner(index, key, value):
    def change(data):
        data["corners"][index][key] = value
    return change


def drop_corner(data):
    data["corners"].pop()


def duplicate_corner(data):
    data["corners"][1] = copy.deepcopy(data["corners"][0])


def add_corner(data):
    data["corners"].append(copy.deepcopy(data["corners"][4]))


def corner_not_mapping(data):
    data["corners"][5] = "tt_27"


CASES_BAD = [
    (delete("bits"), "bits: missing"),
    (delete("corners"), "corners: missing"),
    (delete("kit"), "kit: missing"),
    (put("bits", "six"), "bits: expected a number"),
    (put("bits", 6.5), "bits: expected a whole number"),
    (put("bits", True), "bits: expected a number"),
    (put("design", ""), "design: expected a non-empty string"),
    (put("kit", 130), "kit: expected a non-empty string"),
    (put("ibias_ua", 0), "ibias_ua: expected a positive value"),
    (put("ibias_ua", -10), "ibias_ua: expected a positive value"),
    (put("area_max_um2", float("nan")), "area_max_um2: expected a finite number"),
    (put("vrefn_v", -0.001), "vrefn_v: expected zero or a positive value"),
    (put("votes", 6), "votes: expected a positive odd count"),
    (put("votes", 0), "votes: expected a positive odd count"),
    (put("tracking_hd3_max_dbc", 0), "tracking_hd3_max_dbc: expected a negative value"),
    (put("vddd_v", 1.8), "vddd_v: unknown field"),
    (put("vref_v", 1.2001), "vref_v: expected vrefp_v - vrefn_v"),
    (put("vcm_v", 0.91), "vcm_v: expected (vrefp_v + vrefn_v) / 2"),
    (put("fs_vppd", 2.5), "fs_vppd: expected 2 vref_v"),
    (put("rate_msps", 5.001), "rate_msps: expected clock_mhz / conversion_cycles"),
    (put("conversion_cycles", 9), "conversion_cycles: expected tracking_cycles + comparing_cycles"),
    (put("corners", {"tt_27": 27}), "corners: expected a list"),
    (put_corner(3, "temp", "cold"), "corners[3].temp: expected a number"),
    (put_corner(2, "process", "xx"), "corners[2].process: unknown process 'xx'"),
    (put_corner(0, "name", "tt_cold"), "corners[0].name: expected tt_m40"),
    (put_corner(0, "vdd", 1.7), "corners[0].vdd: expected vdd_v"),
    (put_corner(0, "vdd", -1.8), "corners[0].vdd: expected a positive value"),
    (put_corner(0, "res", "high"), "corners[0].res: unknown field"),
    (put_corner(7, "temp", 26), "corners[7].name: expected ff_26"),
    (corner_not_mapping, "corners[5]: expected a mapping"),
    (drop_corner, "missing fs_85"),
    (duplicate_corner, "corners[1].name: duplicated corner tt_m40"),
    (add_corner, "corners[15].name: duplicated corner ss_27"),
]


@pytest.mark.parametrize("change, message", CASES_BAD, ids=[message for _, message in CASES_BAD])
def test_bad_field_names_it(tmp_path, data, change, message):
    change(data)
    with pytest.raises(SpecError) as caught:
        load_changed(tmp_path, data)
    print(caught.value)
    assert message in str(caught.value)


def test_wrong_corner_set(tmp_path, data):
    data["corners"][14] = {"name": "tt_0", "process": "tt", "temp": 0, "vdd": 1.8}
    with pytest.raises(SpecError, match=r"corners: expected the 15 corners .*missing fs_85; not expected tt_0"):
        load_changed(tmp_path, data)


def test_corner_temp_just_off(tmp_path, data):
    data["corners"][1]["temp"] = 27.001
    with pytest.raises(SpecError, match=r"corners\[1\]\.name"):
        load_changed(tmp_path, data)


def test_unknown_kit(tmp_path, data):
    data["kit"] = "nokit"
    with pytest.raises(SpecError, match="kit: nokit is not installed"):
        load_changed(tmp_path, data)


def test_kit_path_name(tmp_path, data):
    data["kit"] = "../sky130A"
    with pytest.raises(SpecError, match="kit: expected a kit name"):
        load_changed(tmp_path, data)


def test_kit_follows_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpecError, match=f"kit: sky130A is not installed .*{tmp_path}"):
        spec.load(QUANTIZER)

    (tmp_path / "sky130A").mkdir()
    with pytest.raises(SpecError, match="kit: sky130A has no model library"):
        spec.load(QUANTIZER)

    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* empty\n")
    assert spec.load(QUANTIZER).model_lib == lib


def test_garbled_yaml():
    with pytest.raises(SpecError, match="not valid YAML"):
        spec.load(CASES / "garbled.yaml")


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        spec.load(tmp_path / "none.yaml")


def test_not_a_mapping(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- bits\n- 6\n")
    with pytest.raises(SpecError, match="expected a mapping"):
        spec.load(path)
    path.write_text("")
    with pytest.raises(SpecError, match="expected a mapping"):
        spec.load(path)


def test_key_given_twice(tmp_path):
    path = tmp_path / "twice.yaml"
    path.write_text(QUANTIZER.read_text() + "bits: 7\n")
    with pytest.raises(SpecError, match="bits: given twice"):
        spec.load(path)


def test_check_spec_command(capsys):
    assert cli.main(["check-spec", str(QUANTIZER)]) == 0
    out = capsys.readouterr().out
    assert "LSB 37.5 mV" in out
    assert "15 corners" in out


def test_check_spec_command_fails(tmp_path, data, capsys):
    data["corners"][3]["temp"] = "cold"
    path = tmp_path / "bad.yaml"
    path.write_text(yaml.safe_dump(data))
    assert cli.main(["check-spec", str(path)]) == 1
    assert "corners[3].temp: expected a number" in capsys.readouterr().err


# Bounds

def supply(vdd):
    def change(data):
        data["vdd_v"] = vdd
        for corner in data["corners"]:
            corner["vdd"] = vdd
    return change


def references(vrefp, vrefn, vdd=None):
    def change(data):
        if vdd is not None:
            supply(vdd)(data)
        data["vrefp_v"], data["vrefn_v"] = vrefp, vrefn
        data["vref_v"] = round(vrefp - vrefn, 9)
        data["vcm_v"] = round((vrefp + vrefn) / 2, 9)
        data["fs_vppd"] = round(2 * (vrefp - vrefn), 9)
    return change


def rate(msps):
    def change(data):
        data["rate_msps"], data["clock_mhz"] = msps, round(8 * msps, 9)
    return change


# Each bound: a change just inside it, which must load, and a value just past it with the message it must give
BOUNDS = [
    ("vdd_v", supply(1.62), 1.61, "vdd_v: expected 1.62 to 1.98 V, got 1.61"),
    ("vdd_v", supply(1.98), 1.99, "vdd_v: expected 1.62 to 1.98 V, got 1.99"),
    ("vrefp_v", references(0.9, 0.3), 0.89, "vrefp_v: expected 0.9 to 1.98 V, got 0.89"),
    ("vrefp_v", references(1.98, 0.0, vdd=1.98), 1.99, "vrefp_v: expected 0.9 to 1.98 V, got 1.99"),
    ("vrefn_v", references(1.5, 0.0), -0.001, "vrefn_v: expected zero or a positive value"),
    ("vrefn_v", references(1.5, 0.9), 0.91, "vrefn_v: expected 0 to 0.9 V, got 0.91"),
    ("vcm_v", references(0.9, 0.3), 0.59, "vcm_v: expected 0.6 to 1.2 V, got 0.59"),
    ("vcm_v", references(1.5, 0.9), 1.21, "vcm_v: expected 0.6 to 1.2 V, got 1.21"),
    ("vref_v", references(1.0, 0.8), 0.19, "vref_v: expected 0.2 to 1.98 V, got 0.19"),
    ("vref_v", references(1.98, 0.0, vdd=1.98), 1.99, "vref_v: expected 0.2 to 1.98 V, got 1.99"),
    ("fs_vppd", references(1.0, 0.8), 0.39, "fs_vppd: expected 0.4 to 3.96 V, got 0.39"),
    ("fs_vppd", references(1.98, 0.0, vdd=1.98), 3.97, "fs_vppd: expected 0.4 to 3.96 V, got 3.97"),
    ("rate_msps", rate(0.1), 0.099, "rate_msps: expected 0.1 to 25 MS/s, got 0.099"),
    ("rate_msps", rate(25), 25.1, "rate_msps: expected 0.1 to 25 MS/s, got 25.1"),
    ("clock_mhz", rate(0.1), 0.79, "clock_mhz: expected 0.8 to 200 MHz, got 0.79"),
    ("clock_mhz", rate(25), 201, "clock_mhz: expected 0.8 to 200 MHz, got 201"),
    ("ibias_ua", put("ibias_ua", 1), 0.99, "ibias_ua: expected 1 to 100 uA, got 0.99"),
    ("ibias_ua", put("ibias_ua", 100), 100.1, "ibias_ua: expected 1 to 100 uA, got 100.1"),
    ("offset_sigma_max_mv", put("offset_sigma_max_mv", 0.5), 0.49, "offset_sigma_max_mv: expected 0.5 to 10 mV, got 0.49"),
    ("offset_sigma_max_mv", put("offset_sigma_max_mv", 10), 10.1, "offset_sigma_max_mv: expected 0.5 to 10 mV, got 10.1"),
    ("residual_offset_max_mv", put("residual_offset_max_mv", 0.1), 0.09, "residual_offset_max_mv: expected 0.1 to 10 mV"),
    ("residual_offset_max_mv", put("residual_offset_max_mv", 10), 10.1, "residual_offset_max_mv: expected 0.1 to 10 mV"),
    ("noise_rms_max_mv", put("noise_rms_max_mv", 0.05), 0.049, "noise_rms_max_mv: expected 0.05 to 10 mV"),
    ("noise_rms_max_mv", put("noise_rms_max_mv", 10), 10.1, "noise_rms_max_mv: expected 0.05 to 10 mV"),
    ("votes", put("votes", 1), -1, "votes: expected a positive odd count"),
    ("votes", put("votes", 15), 17, "votes: expected 1 to 15, got 17 (the calibration logic counts votes in 4 bits)"),
    ("dnl_max_lsb", put("dnl_max_lsb", 0.01), 0.009, "dnl_max_lsb: expected 0.01 to 1 LSB, got 0.009"),
    ("dnl_max_lsb", put("dnl_max_lsb", 1), 1.01, "dnl_max_lsb: expected 0.01 to 1 LSB, got 1.01"),
    ("inl_max_lsb", put("inl_max_lsb", 0.01), 0.009, "inl_max_lsb: expected 0.01 to 2 LSB, got 0.009"),
    ("inl_max_lsb", put("inl_max_lsb", 2), 2.01, "inl_max_lsb: expected 0.01 to 2 LSB, got 2.01"),
    ("sndr_min_db", put("sndr_min_db", 10), 9.9, "sndr_min_db: expected 10 to 37.88 dB, got 9.9"),
    ("sndr_min_db", put("sndr_min_db", 37.88), 37.89,
     "sndr_min_db: expected 10 to 37.88 dB, got 37.89 (37.88 dB is the ideal 6-bit quantizer's)"),
    ("supply_current_max_ua", put("supply_current_max_ua", 1), 0.99, "supply_current_max_ua: expected 1 to 10000 uA"),
    ("supply_current_max_ua", put("supply_current_max_ua", 10000), 10001, "supply_current_max_ua: expected 1 to 10000 uA"),
    ("area_max_um2", put("area_max_um2", 1000), 999, "area_max_um2: expected 1000 to 1e+06 um2, got 999"),
    ("area_max_um2", put("area_max_um2", 1e6), 1.01e6, "area_max_um2: expected 1000 to 1e+06 um2, got 1.01e+06"),
    ("tracking_hd3_max_dbc", put("tracking_hd3_max_dbc", -150), -150.1, "tracking_hd3_max_dbc: expected -150 to -20 dBc"),
    ("tracking_hd3_max_dbc", put("tracking_hd3_max_dbc", -20), -19.9, "tracking_hd3_max_dbc: expected -150 to -20 dBc"),
    ("dac_unit_sigma_max_pct", put("dac_unit_sigma_max_pct", 0.01), 0.009, "dac_unit_sigma_max_pct: expected 0.01 to 10 %"),
    ("dac_unit_sigma_max_pct", put("dac_unit_sigma_max_pct", 10), 10.1, "dac_unit_sigma_max_pct: expected 0.01 to 10 %"),
    ("trim_cell_sigma_max_pct", put("trim_cell_sigma_max_pct", 0.01), 0.009, "trim_cell_sigma_max_pct: expected 0.01 to 10 %"),
    ("trim_cell_sigma_max_pct", put("trim_cell_sigma_max_pct", 10), 10.1, "trim_cell_sigma_max_pct: expected 0.01 to 10 %"),
]


@pytest.mark.parametrize("name, inside, past, message", BOUNDS, ids=[f"{name}={past}" for name, _, past, _ in BOUNDS])
def test_bound_just_inside_passes_and_just_past_fails(tmp_path, data, name, inside, past, message):
    inside(data)
    loaded = load_changed(tmp_path, data)
    print(f"{name} = {getattr(loaded, name)} loads")

    data[name] = past
    with pytest.raises(SpecError) as caught:
        load_changed(tmp_path, data)
    print(f"{name} = {past}: {caught.value}")
    assert message in str(caught.value)


def test_every_number_is_bounded():
    tested = {name for name, *_ in BOUNDS}
    fixed = {"bits", "trim_bits", "tracking_cycles", "conversion_cycles", "comparing_cycles"}
    numbers = {item.name for item in dataclasses.fields(spec.Spec) if item.type in ("int", "float")}
    print(f"bounded: {sorted(tested)}")
    print(f"fixed: {sorted(fixed)}")
    assert numbers == tested | fixed
    for item in dataclasses.fields(spec.Spec):
        if item.name in tested:
            assert item.metadata["bounds"].low < item.metadata["bounds"].high


# Values the generators cannot build, and the examples of the review
FIXED = [
    (put("bits", 7), "bits: expected 6, got 7; the SAR logic and the capacitor DAC (32 units a side)"),
    (put("bits", 5), "bits: expected 6, got 5"),
    (put("trim_bits", 40), "trim_bits: expected 5, got 40; the trim cells and the calibration logic"),
    (put("trim_bits", 4), "trim_bits: expected 5, got 4"),
    (put("trim_bits", 6), "trim_bits: expected 5, got 6"),
    (put("tracking_cycles", 3), "tracking_cycles: expected 2, got 3; the SAR logic tracks for exactly 2 of its 8 phases"),
    (put("tracking_cycles", 1), "tracking_cycles: expected 2, got 1"),
    (lambda data: data.update(comparing_cycles=7, conversion_cycles=9), "comparing_cycles: expected bits = 6, got 7"),
    (put("sndr_min_db", 3500), "sndr_min_db: expected 10 to 37.88 dB, got 3500"),
    (put("offset_sigma_max_mv", 2000), "offset_sigma_max_mv: expected 0.5 to 10 mV, got 2000"),
]


@pytest.mark.parametrize("change, message", FIXED, ids=[message.split(";")[0] for _, message in FIXED])
def test_what_the_generators_cannot_build_is_refused(tmp_path, data, change, message):
    change(data)
    with pytest.raises(SpecError) as caught:
        load_changed(tmp_path, data)
    print(caught.value)
    assert message in str(caught.value)


def test_generators_build_the_quantizer_as_specified():
    quantizer = spec.load(QUANTIZER)
    print(f"{quantizer.bits} bits, {quantizer.trim_bits} trim bits, {quantizer.tracking_cycles} tracking cycles")
    assert (quantizer.bits, quantizer.trim_bits, quantizer.tracking_cycles) == (spec.BITS, spec.TRIM_BITS, spec.TRACKING_CYCLES)


# Exponents

EXPONENTS = [
    ("area_max_um2", "6e4", "write 6.0e+4"),
    ("area_max_um2", "6.0e4", "write 6.0e+4"),
    ("area_max_um2", "6e+4", "write 6.0e+4"),
    ("noise_rms_max_mv", "5E-1", "write 5.0e-1"),
    ("tracking_hd3_max_dbc", "-5e1", "write -5.0e+1"),
]


def with_line(name, value):
    lines = [f"{name}: {value}" if line.startswith(f"{name}:") else line for line in QUANTIZER.read_text().splitlines()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, text, advice", EXPONENTS, ids=[text for _, text, _ in EXPONENTS])
def test_exponent_read_as_text_says_how_to_write_it(tmp_path, name, text, advice):
    path = tmp_path / "exponent.yaml"
    path.write_text(with_line(name, text))
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    print(caught.value)
    assert f"{name}: expected a number, got '{text}'" in str(caught.value)
    assert "decimal point and a signed power" in str(caught.value)
    assert advice in str(caught.value)

    # The advised form loads as a number
    path.write_text(with_line(name, advice.split()[-1]))
    loaded = spec.load(path)
    print(f"{name}: {advice.split()[-1]} reads as {getattr(loaded, name)}")
    assert getattr(loaded, name) == float(text)


def test_exponent_past_a_bound_names_the_bound(tmp_path):
    path = tmp_path / "exponent.yaml"
    path.write_text(with_line("area_max_um2", "1e30"))
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    print(caught.value)
    assert "area_max_um2: expected a number, got '1e30'" in str(caught.value)
    assert "write 1.0e+30" in str(caught.value)

    # The advised form reads as a number, which is past the bound
    path.write_text(with_line("area_max_um2", "1.0e+30"))
    with pytest.raises(SpecError) as caught:
        spec.load(path)
    print(caught.value)
    assert "area_max_um2: expected 1000 to 1e+06 um2, got 1e+30" in str(caught.value)


def test_check_spec_command_refuses_a_bound(tmp_path, data, capsys):
    data["trim_bits"] = 40
    path = tmp_path / "trim40.yaml"
    path.write_text(yaml.safe_dump(data))
    assert cli.main(["check-spec", str(path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("sugtrim check-spec: trim_bits: expected 5, got 40")
