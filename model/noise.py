import math
import numbers

import numpy as np
from scipy.stats import norm


def _check(sigma_noise, offset):
    if not (math.isfinite(sigma_noise) and sigma_noise > 0):
        raise ValueError(f"sigma_noise must be positive and finite, got {sigma_noise!r}")
    if not (math.isfinite(offset) and offset >= 0):
        raise ValueError(f"offset must be zero or positive and finite, got {offset!r}")


def _margin(signal, sigma_noise, offset):
    _check(sigma_noise, offset)
    if not math.isfinite(signal):
        raise ValueError(f"signal must be finite, got {signal!r}")
    return (abs(signal) - offset) / sigma_noise


def error_rate(signal, sigma_noise, offset):
    """Probability of a wrong decision, Gaussian decision noise and a residual offset against the signal."""
    return float(norm.sf(_margin(signal, sigma_noise, offset)))


def log10_error_rate(signal, sigma_noise, offset):
    """log10 of error_rate, which stays finite where the rate itself underflows."""
    return float(norm.logsf(_margin(signal, sigma_noise, offset)) / math.log(10.0))


def signal_for_error_rate(target, sigma_noise, offset):
    """Signal at which error_rate equals target."""
    _check(sigma_noise, offset)
    if not (math.isfinite(target) and 0 < target < 0.5):
        raise ValueError(f"target must lie between 0 and 0.5, got {target!r}")
    return float(offset + sigma_noise * norm.isf(target))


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
