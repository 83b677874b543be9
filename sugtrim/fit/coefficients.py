"""Matching coefficients of a fit file"""

import json
import math
from pathlib import Path

from sugtrim.equations import SizingError
from sugtrim.fit import FitError
from sugtrim.fit.form import MIN_PAIRS, SMALLEST, TERMS, form_a_vt


# fit results

class Matching:
    """Fitted matching of one mismatch.json."""

    def __init__(self, path, data):
        self.path = Path(path)
        self.data = data

    def a_vt(self, kind, w_total, l):
        """A_VT (mV um, pair difference times sqrt(W L)) of the fitted form, W total width in um."""
        forms = self.data["forms"]
        if kind not in forms:
            raise FitError(f"{self.path}: no fitted form for kind {kind!r} (has {', '.join(sorted(forms))})")
        return form_a_vt(forms[kind]["coefficients"], w_total, l)

    def k_c(self):
        """K_C (% um): sigma(dC/C) of one MiM capacitor is K_C / sqrt(area in um2)."""
        return self.data["mim"]["k_c_pct_um"]


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def load(path="build/fit/mismatch.json"):
    """Matching of a fit result; a missing, garbled or incomplete file raises FitError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no fit result, run `sugtrim fit` first") from None
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: garbled fit result ({error})") from None

    def fail(message):
        raise FitError(f"{path}: {message}")

    # check the forms
    if not isinstance(data, dict):
        fail("not a fit result")
    forms = data.get("forms")
    if not isinstance(forms, dict) or not forms:
        fail("no fitted forms")
    for kind, form in forms.items():
        coefficients = form.get("coefficients") if isinstance(form, dict) else None
        if not isinstance(coefficients, dict) or not _positive(coefficients.get("a0")):
            fail(f"{kind}: no positive a0")
        for term in TERMS:
            value = coefficients.get(term)
            if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
                fail(f"{kind}: coefficient {term} is {value!r}, expected a number")
        if not form_a_vt(coefficients, SMALLEST["w"], SMALLEST["l"]) > 0:
            fail(f"{kind}: the form is not positive at the kit's smallest device")

    # check the geometries, K_C and the kit check
    geometries = data.get("geometries")
    if not isinstance(geometries, list) or not geometries:
        fail("no geometries")
    for row in geometries:
        pairs = row.get("pairs") if isinstance(row, dict) else None
        if not isinstance(pairs, int) or pairs < MIN_PAIRS:
            fail(f"geometry {row!r:.80} has {pairs} pairs, at least {MIN_PAIRS} needed")
    mim = data.get("mim")
    if not isinstance(mim, dict) or not _positive(mim.get("k_c_pct_um")):
        fail("no positive K_C")
    for entry in mim.get("areas", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("pairs"), int) or entry["pairs"] < MIN_PAIRS:
            fail(f"MiM area {entry!r:.80} has too few pairs, at least {MIN_PAIRS} needed")
    check = data.get("kit_check")
    if not isinstance(check, dict) or check.get("agrees") is not True:
        fail("the Monte Carlo does not agree with the kit's own matching parameters")
    return Matching(path, data)


# fit files for the sizing

class FixtureMatching:
    """A_VT and K_C from the test fixture's form, a0 + a_w / w + a_l / l."""

    def __init__(self, data, path):
        try:
            self.coefficients = {kind: (float(value["a0"]), float(value["a_w"]), float(value["a_l"]))
                                 for kind, value in data["a_vt"].items()}
            self.k_c_value = float(data["k_c_pct_um"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SizingError(f"{path}: fixture without a usable a_vt or k_c_pct_um ({error})") from None

    def a_vt(self, kind, w_total, l):
        if kind not in self.coefficients:
            raise SizingError(f"no A_VT for {kind}")
        a0, a_w, a_l = self.coefficients[kind]
        return a0 + a_w / w_total + a_l / l

    def k_c(self):
        return self.k_c_value


def load_matching(path):
    """Matching coefficients from a fit file: the test fixture directly, anything else through load."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read the fit file ({error.strerror}); run `sugtrim fit` first") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None

    if isinstance(data, dict) and data.get("fixture") is True:
        matching = FixtureMatching(data, path)
    else:
        try:
            matching = load(path)
        except (OSError, ValueError, KeyError, TypeError, RuntimeError) as error:
            raise SizingError(f"{path}: {error}") from None

    # check the coefficients once
    for kind in ("nfet", "pfet"):
        value = matching.a_vt(kind, 10.0, 1.0)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{path}: A_VT of {kind} at 10/1 is {value!r}, not a positive number")
    k_c = matching.k_c()
    if not (isinstance(k_c, (int, float)) and math.isfinite(k_c) and k_c > 0):
        raise SizingError(f"{path}: K_C is {k_c!r}, not a positive number")
    return matching


def fit_provenance(path):
    """Generator, seeds and pair counts of a fit file, as one phrase."""
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise SizingError(f"{path}: not a fit result")
    if data.get("fixture") is True:
        return "test fixture, no Monte Carlo seeds or pairs"
    seeds, pairs = set(), set()

    def walk(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if isinstance(value, int) and not isinstance(value, bool):
                    if "seed" in key:
                        seeds.add(value)
                    elif key == "pairs":
                        pairs.add(value)
                walk(value)
        elif isinstance(node, list):
            for item in node:
                walk(item)

    walk(data)

    # the top-level seed, when there is one, stands for the seeds derived from it
    if isinstance(data.get("seed"), int):
        seeds = {data["seed"]}
    parts = [f"written by `{data['generator']}`"] if isinstance(data.get("generator"), str) else []
    parts.append("seed " + ", ".join(str(value) for value in sorted(seeds)) if seeds else "no seed recorded")
    if not pairs:
        parts.append("no pair count recorded")
    elif len(pairs) == 1:
        parts.append(f"{next(iter(pairs))} pairs a structure")
    else:
        parts.append(f"{min(pairs)} to {max(pairs)} pairs a structure")
    return ", ".join(parts)
