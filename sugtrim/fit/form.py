"""Mismatch form fits"""

import math

import numpy as np

from sugtrim.fit import FitError
from sugtrim.kit import MODELS

MIN_PAIRS = 200

# Fitted form of A_VT (mV um, pair difference times sqrt(W L), W total), the three geometry
# factors nfet_01v8 puts on its vth0 mismatch. pfet_01v8 adds its mismatch term after those
# factors, but its gate-voltage difference at L = 0.15 um comes out up to 30 % below that
# term, so the same form is fitted for both kinds.
FORM = "a0 * (1 + p/l) * (1 + q/w) * (1 + r/(w*l))"
TERMS = ("p", "q", "r")
SMALLEST = {"w": 0.42, "l": 0.15}


# samples

def sample_sigma(values):
    """Sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise FitError(f"sigma of {len(values)} values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def relative_uncertainty(pairs):
    """Relative standard error of a sample sigma of this many pairs."""
    return 1 / math.sqrt(2 * (pairs - 1))


def require_pairs(pairs, what):
    if pairs < MIN_PAIRS:
        raise FitError(f"{what}: {pairs} pairs, at least {MIN_PAIRS} needed")


# fits

def form_a_vt(coefficients, w_total, l):
    """A_VT (mV um) of the fitted form at one geometry, W total width."""
    if not (math.isfinite(w_total) and math.isfinite(l) and w_total >= SMALLEST["w"] and l >= SMALLEST["l"]):
        raise FitError(f"A_VT asked at w {w_total} um, l {l} um, below the kit's smallest device "
                       f"({SMALLEST['w']:g}/{SMALLEST['l']:g})")
    return (coefficients["a0"] * (1 + coefficients["p"] / l) * (1 + coefficients["q"] / w_total)
            * (1 + coefficients["r"] / (w_total * l)))


def _inverse_sizes(w_total, l):
    return [1 / l, 1 / w_total, 1 / (w_total * l)]


def _levenberg(points):
    """Weighted least squares of ln A_VT over ln a0, p, q and r; returns values, covariance and chi-square."""
    y = np.array([math.log(a_vt) for _, _, a_vt, _ in points])
    weight = np.sqrt([2.0 * (pairs - 1) for _, _, _, pairs in points])
    x = np.array([_inverse_sizes(w, l) for w, l, _, _ in points])
    smallest = np.array(_inverse_sizes(SMALLEST["w"], SMALLEST["l"]))

    def residual(theta):
        factors = 1 + x * theta[1:]
        if np.any(factors <= 0) or np.any(1 + smallest * theta[1:] <= 0):
            return None
        return weight * (theta[0] + np.log(factors).sum(axis=1) - y)

    def jacobian(theta):
        return weight[:, None] * np.column_stack([np.ones(len(points)), x / (1 + x * theta[1:])])

    theta = np.zeros(1 + len(TERMS))
    theta[0] = np.average(y, weights=weight ** 2)
    cost = float(np.sum(residual(theta) ** 2))
    damping = 1e-3
    for _ in range(2000):
        j = jacobian(theta)
        normal = j.T @ j
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -(j.T @ residual(theta)))
        trial = theta + step
        trial_residual = residual(trial)
        if trial_residual is not None and float(np.sum(trial_residual ** 2)) <= cost:
            theta, cost = trial, float(np.sum(trial_residual ** 2))
            damping = max(damping / 3, 1e-12)
            if np.max(np.abs(step)) < 1e-10:
                break
        else:
            damping *= 4
            if damping > 1e12:
                break
    else:
        raise FitError("form fit did not converge")
    j = jacobian(theta)
    return theta, np.linalg.pinv(j.T @ j), cost


def fit_form(kind, points):
    """Coefficients of FORM for one kind by weighted least squares on ln A_VT.

    points are (w_total, l, a_vt, pairs). Each point's weight is the inverse variance
    of a sample sigma, 2 (pairs - 1). A term may come out negative, but every factor
    is kept positive down to the kit's smallest device.
    """
    if kind not in MODELS:
        raise FitError(f"no form for kind {kind!r}")
    for w, l, a_vt, pairs in points:
        require_pairs(pairs, f"{kind} {w:g}/{l:g}")
        if not (a_vt > 0 and math.isfinite(a_vt)):
            raise FitError(f"{kind} {w:g}/{l:g}: A_VT {a_vt} is not a positive number")
    if len({(w, l) for w, l, _, _ in points}) <= 1 + len(TERMS):
        raise FitError(f"{kind}: {len(points)} geometries for {1 + len(TERMS)} coefficients")

    theta, covariance, cost = _levenberg(points)
    coefficients = {"a0": math.exp(theta[0]), **{term: float(theta[1 + index]) for index, term in enumerate(TERMS)}}
    errors = {"a0": coefficients["a0"] * math.sqrt(covariance[0, 0]),
              **{term: float(math.sqrt(covariance[1 + index, 1 + index])) for index, term in enumerate(TERMS)}}
    misses = [form_a_vt(coefficients, w, l) / a_vt - 1 for w, l, a_vt, _ in points]
    return {"form": FORM, "coefficients": coefficients, "standard_errors": errors, "geometries": len(points),
            "chi_square": cost, "degrees_of_freedom": len(points) - 1 - len(TERMS),
            "worst_miss_pct": 100 * worst(misses)}


def worst(misses):
    """The miss of largest magnitude, with its sign."""
    if not misses:
        raise FitError("no misses to judge")
    return max(misses, key=abs)


def single_coefficient(points):
    """One A_VT for every geometry (weighted geometric mean) and its worst miss (%)."""
    weights = [2.0 * (pairs - 1) for *_, pairs in points]
    logs = [math.log(a_vt) for _, _, a_vt, _ in points]
    value = math.exp(sum(weight * log for weight, log in zip(weights, logs)) / sum(weights))
    return value, 100 * worst([value / a_vt - 1 for _, _, a_vt, _ in points])


def fit_k_c(areas):
    """K_C (% um) of sigma(dC/C) = K_C / sqrt(A) for one capacitor.

    areas are (area_um2, sigma_pair_pct, pairs). A pair's sigma is sqrt(2) times one
    capacitor's. Each area gives K_C = sigma_pair / sqrt(2) * sqrt(A), and the fit is
    their mean weighted by pairs - 1, which is least squares when every sigma carries
    the same relative error.
    """
    if len(areas) < 2:
        raise FitError(f"K_C from {len(areas)} areas, at least 2 needed")
    total = weights = 0.0
    for area, sigma_pair, pairs in areas:
        require_pairs(pairs, f"mim {area:g} um2")
        if not (area > 0 and sigma_pair > 0):
            raise FitError(f"mim {area:g} um2: area and sigma must be positive")
        total += (pairs - 1) * sigma_pair / math.sqrt(2) * math.sqrt(area)
        weights += pairs - 1
    return total / weights


def kit_check(geometry, sigma_mv, pairs, kit_sigma_mv):
    """Monte Carlo sigma against the kit's, allowed 3 standard errors of the Monte Carlo."""
    tolerance = 3 * relative_uncertainty(pairs)
    ratio = sigma_mv / kit_sigma_mv
    return {"kind": geometry.kind, "finger_w_um": geometry.finger_w, "l_um": geometry.l, "nf": geometry.nf,
            "pairs": pairs, "sigma_mv": sigma_mv, "kit_sigma_mv": kit_sigma_mv, "ratio": ratio,
            "tolerance": tolerance, "agrees": abs(ratio - 1) <= tolerance}
