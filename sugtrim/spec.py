"""Specification reader"""

from __future__ import annotations

import dataclasses
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_TEMPS = (-40, 27, 85)
DEFAULT_PDK_ROOT = "/opt/pdk"
MODEL_LIB = Path("libs.tech", "combined", "sky130.lib.spice")

# Quantizer that the generators build
BITS = 6
TRIM_BITS = 5
TRACKING_CYCLES = 2
VOTES_MAX = 15
IDEAL_SNDR_DB = round(6.02 * BITS + 1.76, 2)

# Exponents that YAML 1.1 reads as text: no decimal point or no sign on the power
EXPONENT = re.compile(r"([-+]?)(\d*)(?:\.(\d*))?[eE]([-+]?)(\d+)")


class SpecError(ValueError):
    """A specification that cannot be used, with the field that is wrong."""


def _positive(value):
    return value > 0


def _nonnegative(value):
    return value >= 0


def _negative(value):
    return value < 0


def _odd(value):
    return value > 0 and value % 2 == 1


CHECKS = {
    "positive": (_positive, "expected a positive value"),
    "nonnegative": (_nonnegative, "expected zero or a positive value"),
    "negative": (_negative, "expected a negative value"),
    "odd": (_odd, "expected a positive odd count"),
}


@dataclass(frozen=True)
class Bounds:
    """The range a designer would accept for a field, with the unit and why where it is not obvious."""

    low: float
    high: float
    unit: str = ""
    reason: str = ""


def _number(check, low, high, unit="", reason=""):
    return field(metadata={"check": check, "bounds": Bounds(low, high, unit, reason)})


def _fixed(value, reason):
    return field(metadata={"check": "positive", "fixed": (value, reason)})


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Spec:
    design: str
    kit: str

    vdd_v: float = _number("positive", 1.62, 1.98, "V", "the kit's 1.8 V devices within 10 %")
    vrefp_v: float = _number("positive", 0.9, 1.98, "V")
    vrefn_v: float = _number("nonnegative", 0.0, 0.9, "V")
    vcm_v: float = _number("positive", 0.6, 1.2, "V", "headroom of the NMOS input pair and its PMOS loads")
    vref_v: float = _number("positive", 0.2, 1.98, "V")
    fs_vppd: float = _number("positive", 0.4, 3.96, "V")
    bits: int = _fixed(BITS, f"the SAR logic and the capacitor DAC (32 units a side) are built for exactly {BITS} bits")

    rate_msps: float = _number("positive", 0.1, 25.0, "MS/s")
    clock_mhz: float = _number("positive", 0.8, 200.0, "MHz")
    # Leave the cycle counts to the agreements with the fixed bits and tracking_cycles
    conversion_cycles: int = field(metadata={"check": "positive"})
    tracking_cycles: int = _fixed(TRACKING_CYCLES, f"the SAR logic tracks for exactly {TRACKING_CYCLES} of its 8 phases")
    comparing_cycles: int = field(metadata={"check": "positive"})
    ibias_ua: float = _number("positive", 1.0, 100.0, "uA")

    offset_sigma_max_mv: float = _number("positive", 0.5, 10.0, "mV")
    residual_offset_max_mv: float = _number("positive", 0.1, 10.0, "mV")
    noise_rms_max_mv: float = _number("positive", 0.05, 10.0, "mV")
    trim_bits: int = _fixed(TRIM_BITS, f"the trim cells and the calibration logic are built for exactly {TRIM_BITS} bits")
    votes: int = _number("odd", 1, VOTES_MAX, "", "the calibration logic counts votes in 4 bits")
    dnl_max_lsb: float = _number("positive", 0.01, 1.0, "LSB")
    inl_max_lsb: float = _number("positive", 0.01, 2.0, "LSB")
    sndr_min_db: float = _number("positive", 10.0, IDEAL_SNDR_DB, "dB", f"{IDEAL_SNDR_DB:g} dB is the ideal {BITS}-bit quantizer's")
    supply_current_max_ua: float = _number("positive", 1.0, 10000.0, "uA")
    area_max_um2: float = _number("positive", 1000.0, 1e6, "um2")
    tracking_hd3_max_dbc: float = _number("negative", -150.0, -20.0, "dBc")
    dac_unit_sigma_max_pct: float = _number("positive", 0.01, 10.0, "%")
    trim_cell_sigma_max_pct: float = _number("positive", 0.01, 10.0, "%")

    corners: tuple[Corner, ...] = ()
    pdk_root: Path = field(default=Path(DEFAULT_PDK_ROOT), metadata={"derived": True})

    @property
    def lsb_v(self) -> float:
        """Differential LSB in volts."""
        return self.fs_vppd / 2**self.bits

    @property
    def lsb_mv(self) -> float:
        return 1e3 * self.lsb_v

    @property
    def conversion_ns(self) -> float:
        return 1e3 / self.rate_msps

    @property
    def kit_path(self) -> Path:
        return self.pdk_root / self.kit

    @property
    def model_lib(self) -> Path:
        return self.kit_path / MODEL_LIB

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner named {name}")

    def summary(self) -> str:
        lines = [
            f"design {self.design} on {self.kit} ({self.kit_path})",
            f"supply {self.vdd_v:g} V, references {self.vrefp_v:g} / {self.vcm_v:g} / {self.vrefn_v:g} V",
            f"{self.bits} bits over {self.fs_vppd:g} Vppd, LSB {self.lsb_mv:g} mV",
            f"{self.rate_msps:g} MS/s from a {self.clock_mhz:g} MHz clock, {self.conversion_cycles} cycles"
            f" ({self.tracking_cycles} tracking, {self.comparing_cycles} comparing)",
            f"bias {self.ibias_ua:g} uA, trim {self.trim_bits} bits, {self.votes} votes",
            "budgets:",
        ]
        for item in dataclasses.fields(self):
            if item.name.endswith(("_max_mv", "_max_lsb", "_min_db", "_max_ua", "_max_um2", "_max_dbc", "_max_pct")):
                lines.append(f"  {item.name:26} {getattr(self, item.name):g}")
        lines.append(f"{len(self.corners)} corners: " + ", ".join(corner.name for corner in self.corners))
        return "\n".join(lines)


def corner_name(process: str, temp: float) -> str:
    """Corner name such as tt_27 or ss_m40."""
    tag = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{tag}"


def kit_path(kit: str, pdk_root: str | Path | None = None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    return Path(root) / kit


def load(path: str | Path, pdk_root: str | Path | None = None) -> Spec:
    """Read and validate a specification file.

    pdk_root defaults to $PDK_ROOT, else /opt/pdk. Every fault raises SpecError
    naming the field.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML ({error})") from None
    return from_dict(data, pdk_root)


def from_dict(data, pdk_root: str | Path | None = None) -> Spec:
    if not isinstance(data, dict):
        raise SpecError("specification: expected a mapping of fields")

    # read scalar fields
    names = [item.name for item in dataclasses.fields(Spec) if not item.metadata.get("derived")]
    _reject_unknown(data, names, "")
    values = {}
    for item in dataclasses.fields(Spec):
        if item.metadata.get("derived") or item.name == "corners":
            continue
        if item.name not in data:
            raise SpecError(f"{item.name}: missing")
        values[item.name] = _value(item.name, data[item.name], item.type, item.metadata)

    # check consistency
    _agree("vref_v", values["vref_v"], values["vrefp_v"] - values["vrefn_v"], "vrefp_v - vrefn_v")
    _agree("vcm_v", values["vcm_v"], (values["vrefp_v"] + values["vrefn_v"]) / 2, "(vrefp_v + vrefn_v) / 2")
    _agree("fs_vppd", values["fs_vppd"], 2 * values["vref_v"], "2 vref_v")
    if values["vrefp_v"] > values["vdd_v"]:
        raise SpecError(f"vrefp_v: {values['vrefp_v']:g} is above vdd_v {values['vdd_v']:g}")
    _agree("conversion_cycles", values["conversion_cycles"],
           values["tracking_cycles"] + values["comparing_cycles"], "tracking_cycles + comparing_cycles")
    _agree("comparing_cycles", values["comparing_cycles"], values["bits"], "bits")
    _agree("rate_msps", values["rate_msps"], values["clock_mhz"] / values["conversion_cycles"],
           "clock_mhz / conversion_cycles")

    # read corners
    if "corners" not in data:
        raise SpecError("corners: missing")
    values["corners"] = _corners(data["corners"], values["vdd_v"])

    # find the kit
    root = kit_path(values["kit"], pdk_root).parent
    _check_kit(values["kit"], root)
    values["pdk_root"] = root
    return Spec(**values)


def _value(name, raw, kind, rules=None):
    rules = rules or {}
    if kind in ("str", str):
        if not isinstance(raw, str) or not raw.strip():
            raise SpecError(f"{name}: expected a non-empty string")
        return raw
    if isinstance(raw, str) and (match := EXPONENT.fullmatch(raw.strip())) and (match[2] or match[3]):
        sign, whole, fraction, power_sign, power = match.groups()
        written = f"{sign}{whole or '0'}.{fraction or '0'}e{power_sign or '+'}{power}"
        raise SpecError(f"{name}: expected a number, got {raw!r}, which YAML reads as text because an exponent needs "
                        f"a decimal point and a signed power: write {written}")
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise SpecError(f"{name}: expected a number, got {raw!r}")
    if kind in ("int", int):
        if not isinstance(raw, int):
            raise SpecError(f"{name}: expected a whole number, got {raw!r}")
    elif not math.isfinite(raw):
        raise SpecError(f"{name}: expected a finite number, got {raw!r}")
    else:
        raw = float(raw)
    if check := rules.get("check"):
        test, message = CHECKS[check]
        if not test(raw):
            raise SpecError(f"{name}: {message}, got {raw!r}")
    if "fixed" in rules:
        wanted, reason = rules["fixed"]
        if raw != wanted:
            raise SpecError(f"{name}: expected {wanted}, got {raw!r}; {reason}")
    if bounds := rules.get("bounds"):
        if not bounds.low <= raw <= bounds.high:
            unit = f" {bounds.unit}" if bounds.unit else ""
            reason = f" ({bounds.reason})" if bounds.reason else ""
            raise SpecError(f"{name}: expected {bounds.low:g} to {bounds.high:g}{unit}, got {raw:g}{reason}")
    return raw


def _agree(name, value, expected, formula):
    if not math.isclose(value, expected, rel_tol=1e-9, abs_tol=1e-12):
        raise SpecError(f"{name}: expected {formula} = {expected:g}, got {value:g}")


def _reject_unknown(data, names, prefix):
    for key in data:
        if key not in names:
            raise SpecError(f"{prefix}{key}: unknown field")


def _corners(raw, vdd_v):
    if not isinstance(raw, list):
        raise SpecError("corners: expected a list of corners")
    corners = []
    seen = set()
    for index, entry in enumerate(raw):
        where = f"corners[{index}]"
        if not isinstance(entry, dict):
            raise SpecError(f"{where}: expected a mapping with name, process, temp and vdd")
        _reject_unknown(entry, ("name", "process", "temp", "vdd"), f"{where}.")
        for key in ("name", "process", "temp", "vdd"):
            if key not in entry:
                raise SpecError(f"{where}.{key}: missing")
        name = _value(f"{where}.name", entry["name"], str)
        process = _value(f"{where}.process", entry["process"], str)
        if process not in PROCESSES:
            raise SpecError(f"{where}.process: unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
        temp = _value(f"{where}.temp", entry["temp"], float)
        vdd = _value(f"{where}.vdd", entry["vdd"], float, {"check": "positive"})
        if not math.isclose(vdd, vdd_v, rel_tol=1e-9):
            raise SpecError(f"{where}.vdd: expected vdd_v ({vdd_v:g}), got {vdd:g}")
        if name != corner_name(process, temp):
            raise SpecError(f"{where}.name: expected {corner_name(process, temp)} for {process} at {temp:g} C, got {name}")
        if name in seen:
            raise SpecError(f"{where}.name: duplicated corner {name}")
        seen.add(name)
        corners.append(Corner(name, process, temp, vdd))

    # compare with the full set
    wanted = [corner_name(process, temp) for process in PROCESSES for temp in CORNER_TEMPS]
    missing = [name for name in wanted if name not in seen]
    extra = [name for name in seen if name not in wanted]
    if missing or extra:
        detail = "; ".join(part for part in (
            "missing " + ", ".join(missing) if missing else "",
            "not expected " + ", ".join(sorted(extra)) if extra else "") if part)
        raise SpecError(f"corners: expected the {len(wanted)} corners {', '.join(PROCESSES)} at "
                        f"{', '.join(str(temp) for temp in CORNER_TEMPS)} C ({detail})")
    return tuple(corners)


def _check_kit(kit, root):
    if "/" in kit or kit in (".", ".."):
        raise SpecError(f"kit: expected a kit name under {root}, got {kit!r}")
    lib = root / kit / MODEL_LIB
    if not (root / kit).is_dir():
        raise SpecError(f"kit: {kit} is not installed (no folder {root / kit})")
    if not lib.is_file():
        raise SpecError(f"kit: {kit} has no model library {lib}")


class _UniqueKeyLoader(yaml.SafeLoader):
    """Safe loader that rejects a key given twice in one mapping."""


def _construct_mapping(loader, node, deep=False):
    keys = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in keys:
            raise SpecError(f"{key}: given twice (line {key_node.start_mark.line + 1})")
        keys.add(key)
    return yaml.SafeLoader.construct_mapping(loader, node, deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)
