import math

import control
import numpy as np
from scipy.optimize import least_squares

SCALE_HZ = 25e6


class FitError(Exception):
    pass


def rational(freq, response, zeros, poles, fmax, tolerance=0.01):
    """A transfer function with the given numbers of zeros and poles, fitted to a measured response
    below fmax by its relative error, as a control.TransferFunction in s.

    A linear (Levy) solve starts the fit and scipy refines it, on s scaled to 25 MHz so that the
    coefficients stay near one. A fit worse than the tolerance anywhere in band is an error."""
    band = (freq > 0) & (freq <= fmax)
    if np.count_nonzero(band) < 2 * (zeros + poles + 1):
        raise FitError(f"{np.count_nonzero(band)} points below {fmax:.3g} Hz are too few for the fit")
    x = 1j * freq[band] / SCALE_HZ
    h = response[band]

    # levy: h * (1 + a1 x + ...) = b0 + b1 x + ...
    columns = [x ** k for k in range(zeros + 1)] + [-h * x ** k for k in range(1, poles + 1)]
    matrix = np.column_stack(columns) / h[:, None]
    right = np.ones(len(h))
    stacked = np.vstack([matrix.real, matrix.imag])
    start, *_ = np.linalg.lstsq(stacked, np.concatenate([right, np.zeros(len(h))]), rcond=None)

    def evaluate(coefficients, points):
        numerator = sum(coefficients[k] * points ** k for k in range(zeros + 1))
        denominator = 1 + sum(coefficients[zeros + k] * points ** k for k in range(1, poles + 1))
        return numerator / denominator

    def error(coefficients):
        relative = evaluate(coefficients, x) / h - 1
        return np.concatenate([relative.real, relative.imag])

    found = least_squares(error, start, method="lm", max_nfev=2000)
    worst = np.max(np.abs(evaluate(found.x, x) / h - 1))
    if not np.isfinite(worst) or worst > tolerance:
        raise FitError(f"the fit with {zeros} zeros and {poles} poles is off by {100 * worst:.2f}% below "
                       f"{fmax / 1e6:.0f} MHz")

    omega = 2 * math.pi * SCALE_HZ
    numerator = [found.x[k] / omega ** k for k in range(zeros, -1, -1)]
    denominator = [found.x[zeros + k] / omega ** k for k in range(poles, 0, -1)] + [1.0]
    return control.tf(numerator, denominator)


def at(system, freq):
    """A transfer function's value at each frequency in Hz."""
    return np.asarray(system(2j * math.pi * np.asarray(freq, float)), complex)


def flicker(freq, density, fmax=10e6):
    """White density and 1/f corner of an input-referred noise density in V/rtHz, from its power
    sw * (1 + corner / f) fitted in log space below fmax."""
    band = (freq > 0) & (freq <= fmax)
    if np.count_nonzero(band) < 4:
        raise FitError("too few noise points for the flicker fit")
    power = density[band] ** 2

    def error(parameters):
        white, corner = np.exp(parameters)
        return np.log(white * (1 + corner / freq[band])) - np.log(power)

    start = np.log([power[-1], freq[band][0] * power[0] / power[-1]])
    found = least_squares(error, start)
    worst = np.max(np.abs(found.fun))
    if worst > math.log(1.5 ** 2):
        raise FitError(f"the noise density departs {math.exp(worst / 2):.2f}x from white plus 1/f")
    white, corner = np.exp(found.x)
    return math.sqrt(white), corner
