"""Pole-zero fit of an amplifier's open-loop AC response, and its doublets."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from amita.response import ResponseError, read_response


class FitError(RuntimeError):
    pass


@dataclass
class Fit:
    gain: float
    poles_hz: np.ndarray
    zeros_hz: np.ndarray  # a negative entry is a right-half-plane zero
    error_pct: float
    top_hz: float = math.inf  # highest frequency fitted


@dataclass
class Doublet:
    pole_hz: float
    zero_hz: float
    side: str
    residue: float


def _polynomial_fit(x, h, poles, zeros, iterations=30):
    # Sanathanan-Koerner: N(x) - h (D(x) - 1) = h with D(0) = 1, weighted by the last |D h|
    weight = np.abs(h)
    for _ in range(iterations):
        columns = [x**k for k in range(zeros + 1)] + [-h * x**k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) / weight[:, None]
        target = h / weight
        matrix = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(matrix, axis=0)
        coefficients = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
        numerator = coefficients[: zeros + 1]
        denominator = np.concatenate([[1.0], coefficients[zeros + 1 :]])
        weight = np.abs(np.polyval(denominator[::-1], x) * h)
    return numerator, denominator


def _real_positions(coefficients):
    # Each root r as the real corner -r. A complex pair becomes two corners at its magnitude, spread
    # apart so that they stay distinct.
    roots = np.roots(coefficients[::-1])
    values = []
    for root in roots:
        if abs(root.imag) < 1e-6 * abs(root):
            values.append(-root.real)
        else:
            values.append(abs(root) * (1.1 if root.imag > 0 else 0.9))
    return np.array(values)


def _model(x, gain, poles, inverse_zeros):
    value = np.full(len(x), gain, dtype=complex)
    for inverse in inverse_zeros:
        value *= 1 + x * inverse
    for pole in poles:
        value /= 1 + x / pole
    return value


def _refine(x, h, gain, poles, inverse_zeros, iterations=300):
    # Levenberg-Marquardt on log |gain|, log of each pole and 1/zero, so that all stay real and the
    # error is relative at every frequency. A zero as 1/z can pass through infinity to the other half plane.
    sign = np.sign(gain)
    npoles = len(poles)
    params = np.concatenate([[math.log(abs(gain))], np.log(poles), inverse_zeros])

    # Poles that the data cannot place would run off, so they are held within six decades of the band.
    lower = np.full(len(params), -np.inf)
    upper = np.full(len(params), np.inf)
    lower[1 : 1 + npoles] = math.log(abs(x[0]) / 1e6)
    upper[1 : 1 + npoles] = math.log(abs(x[-1]) * 1e6)
    params = np.clip(params, lower, upper)

    def unpack(params):
        return sign * math.exp(params[0]), np.exp(params[1 : 1 + npoles]), params[1 + npoles :]

    def residual(params):
        error = np.log(_model(x, *unpack(params)) / h)
        return np.concatenate([error.real, error.imag])

    cost = np.sum(residual(params) ** 2)
    damping = 1e-3
    for _ in range(iterations):
        _, fit_poles, fit_inverses = unpack(params)
        columns = [np.ones(len(x), dtype=complex)]
        columns += [x / (x + pole) for pole in fit_poles]
        columns += [x / (1 + x * inverse) for inverse in fit_inverses]
        jacobian = np.column_stack(columns)
        jacobian = np.vstack([jacobian.real, jacobian.imag])
        error = residual(params)

        improved = False
        while damping < 1e10:
            augmented = np.vstack([jacobian, math.sqrt(damping) * np.diag(np.linalg.norm(jacobian, axis=0))])
            step = np.linalg.lstsq(augmented, np.concatenate([-error, np.zeros(len(params))]), rcond=None)[0]
            trial = np.clip(params + step, lower, upper)
            with np.errstate(all="ignore"):
                trial_cost = np.sum(residual(trial) ** 2)
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-14 * cost
                params, cost = trial, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
        if not improved:
            break
    return unpack(params)


def fit_response(freq, h, poles=5, zeros=4, fmin=None, fmax=None):
    if poles < 1 or zeros < 0:
        raise FitError(f"cannot fit {poles} poles and {zeros} zeros")
    band = (freq >= (fmin or 0)) & (freq <= (fmax or np.inf))
    if np.count_nonzero(band) < 2 * (poles + zeros + 1):
        raise FitError(f"{np.count_nonzero(band)} points in the band, too few for {poles} poles and {zeros} zeros")
    freq, h = freq[band], h[band]

    # normalized frequency keeps the polynomial columns within range
    omega0 = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    x = 2j * math.pi * freq / omega0

    numerator, denominator = _polynomial_fit(x, h, poles, zeros)
    start_poles = np.abs(_real_positions(denominator))
    start_inverses = 1 / _real_positions(numerator)
    gain, fit_poles, fit_inverses = _refine(x, h, numerator[0], start_poles, start_inverses)

    # poles and zeros left far above the band have no say in it
    far = abs(x[-1]) * 1e4
    fit_poles = fit_poles[fit_poles < far]
    fit_inverses = fit_inverses[np.abs(fit_inverses) > 1 / far]

    error = np.max(np.abs(_model(x, gain, fit_poles, fit_inverses) / h - 1)) * 100
    if not (math.isfinite(gain) and math.isfinite(error) and np.all(np.isfinite(fit_poles))):
        raise FitError("the fit did not converge")
    scale = omega0 / (2 * math.pi)
    fit_zeros = 1 / fit_inverses
    return Fit(gain, np.sort(fit_poles) * scale, fit_zeros[np.argsort(np.abs(fit_zeros))] * scale, error, freq[-1])


def residues(fit):
    # each pole's share of the step's final value: y(t) = K sum_i r_i (1 - exp(-p_i t))
    shares = []
    for index, pole in enumerate(fit.poles_hz):
        share = np.prod(1 - pole / fit.zeros_hz)
        others = np.delete(fit.poles_hz, index)
        share /= np.prod(1 - pole / others)
        shares.append(float(share))
    return np.array(shares)


def doublets(fit):
    """Dominant pole, doublets, and the poles and zeros left unpaired."""
    shares = residues(fit)
    # A pole above the fitted band can pair with a zero there into a huge, meaningless share.
    inside = np.where(fit.poles_hz <= fit.top_hz, np.abs(shares), -1)
    dominant = int(np.argmax(inside))
    poles = [index for index in range(len(fit.poles_hz)) if index != dominant]
    zeros = [index for index in range(len(fit.zeros_hz)) if fit.zeros_hz[index] > 0]

    # nearest pole and zero first, in log frequency
    pairs = []
    while poles and zeros:
        pole, zero = min(((p, z) for p in poles for z in zeros),
                         key=lambda pair: abs(math.log(fit.poles_hz[pair[0]] / fit.zeros_hz[pair[1]])))
        pole_hz, zero_hz = fit.poles_hz[pole], fit.zeros_hz[zero]
        pairs.append(Doublet(pole_hz, zero_hz, "below" if pole_hz < zero_hz else "above", shares[pole]))
        poles.remove(pole)
        zeros.remove(zero)

    pairs.sort(key=lambda doublet: doublet.pole_hz)
    other_zeros = [index for index in range(len(fit.zeros_hz)) if fit.zeros_hz[index] <= 0] + zeros
    return fit.poles_hz[dominant], pairs, fit.poles_hz[poles], fit.zeros_hz[sorted(other_zeros)]


def worst(pairs):
    """Index of the doublet with the largest residue, either sign."""
    if not pairs:
        return None
    return max(range(len(pairs)), key=lambda index: abs(pairs[index].residue))


def report(fit):
    dominant, pairs, other_poles, other_zeros = doublets(fit)
    lines = [
        f"dc_gain = {fit.gain:.6g}",
        f"gain_db = {20 * math.log10(abs(fit.gain)):.4f}",
        f"pole_hz = {dominant:.6g}",
        f"doublets = {len(pairs)}",
    ]
    for number, doublet in enumerate(pairs, 1):
        lines += [
            f"doublet{number}_p_hz = {doublet.pole_hz:.6g}",
            f"doublet{number}_z_hz = {doublet.zero_hz:.6g}",
            f"doublet{number}_side = {doublet.side}",
            f"doublet{number}_residue = {doublet.residue:.4g}",
        ]
    lines += [f"other_pole{number}_hz = {pole:.6g}" for number, pole in enumerate(other_poles, 1)]
    lines += [f"other_zero{number}_hz = {zero:.6g}" for number, zero in enumerate(other_zeros, 1)]
    index = worst(pairs)
    if index is not None:
        lines += [f"worst = doublet{index + 1}", f"worst_residue = {pairs[index].residue:.4g}"]
    lines.append(f"error_pct = {fit.error_pct:.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amita.fit", description=__doc__)
    parser.add_argument("file", help="ratio written by wrdata: frequency, real, imaginary")
    parser.add_argument("--poles", type=int, default=5)
    parser.add_argument("--zeros", type=int, default=4)
    parser.add_argument("--fmin", type=float, help="lowest frequency fitted, Hz")
    parser.add_argument("--fmax", type=float, help="highest frequency fitted, Hz")
    args = parser.parse_args(argv)
    try:
        freq, h = read_response(args.file)
        fit = fit_response(freq, h, args.poles, args.zeros, args.fmin, args.fmax)
    except (ResponseError, FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(fit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
