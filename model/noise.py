import math
import numbers

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import logsumexp
from scipy.stats import norm


def _check(sigma_noise, step):
    if not (math.isfinite(sigma_noise) and sigma_noise > 0):
        raise ValueError(f"sigma_noise must be positive and finite, got {sigma_noise!r}")
    if not (math.isfinite(step) and step >= 0):
        raise ValueError(f"step must be zero or positive and finite, got {step!r}")


def error_rate(signal, sigma_noise, step):
    """Probability of a wrong decision, Gaussian decision noise and a residual offset uniform over one step."""
    _check(sigma_noise, step)
    if not math.isfinite(signal):
        raise ValueError(f"signal must be finite, got {signal!r}")
    margin = abs(signal)
    if step == 0:
        return float(norm.sf(margin / sigma_noise))

    # Mean of the Gaussian tail over the uniform offset. quad on the tail keeps its relative accuracy
    # far out, where the closed form loses it to cancellation.
    low = (margin - step / 2.0) / sigma_noise
    high = (margin + step / 2.0) / sigma_noise
    area, _ = quad(norm.sf, low, high, epsabs=0.0, epsrel=1e-10, limit=200)
    return float(area * sigma_noise / step)


def log10_error_rate(signal, sigma_noise, step, points=4001):
    """log10 of error_rate, which stays finite where the rate itself underflows."""
    _check(sigma_noise, step)
    if not math.isfinite(signal):
        raise ValueError(f"signal must be finite, got {signal!r}")
    margin = abs(signal)
    if step == 0:
        return float(norm.logsf(margin / sigma_noise) / math.log(10.0))

    # Trapezoid rule on the log of the tail, summed with logsumexp.
    low = (margin - step / 2.0) / sigma_noise
    high = (margin + step / 2.0) / sigma_noise
    x = np.linspace(low, high, points)
    weights = np.full(points, (high - low) / (points - 1))
    weights[[0, -1]] /= 2.0
    log_area = logsumexp(norm.logsf(x) + np.log(weights))
    return float((log_area + math.log(sigma_noise / step)) / math.log(10.0))


def signal_for_error_rate(target, sigma_noise, step):
    """Signal at which error_rate equals target."""
    _check(sigma_noise, step)
    if not (math.isfinite(target) and 0 < target < 0.5):
        raise ValueError(f"target must lie between 0 and 0.5, got {target!r}")
    high = step / 2.0 + sigma_noise
    for _ in range(60):
        if error_rate(high, sigma_noise, step) < target:
            break
        high *= 2.0
    else:
        raise RuntimeError("no signal up to the search limit reaches the target error rate")
    # Solved on the log of the rate, which stays well scaled over many decades.
    return brentq(lambda s: math.log(error_rate(s, sigma_noise, step)) - math.log(target),
                  0.0, high, xtol=1e-15, rtol=1e-12)


def offset_yield(sigma_offset, step, codes_per_side, samples, seed):
    """Fraction of parts whose offset the trim cancels to within half a step."""
    if not (math.isfinite(sigma_offset) and sigma_offset > 0):
        raise ValueError(f"sigma_offset must be positive and finite, got {sigma_offset!r}")
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"step must be positive and finite, got {step!r}")
    for name, value, least in (("codes_per_side", codes_per_side, 0), ("samples", samples, 1)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
            raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")

    offsets = np.random.default_rng(seed).normal(0.0, sigma_offset, int(samples))
    codes = np.clip(np.rint(offsets / step), -codes_per_side, codes_per_side)
    residual = offsets - codes * step
    return float(np.mean(np.abs(residual) <= step / 2.0))
