import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def interpolation(x):
    # ln(1 + exp(x/2)) squared, written with logaddexp so deep weak inversion does not underflow to log(1)
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2.0) ** 2


def drain_current(vg, vs, vd, i_s, vt0, n, ut):
    """NMOS drain current from drain to source, voltages referred to the bulk."""
    vp = (np.asarray(vg, dtype=float) - vt0) / n
    return i_s * (interpolation((vp - vs) / ut) - interpolation((vp - vd) / ut))


def pmos_current(vg, vs, vd, i_s, vt0, n, ut, vbulk):
    """PMOS current from source to drain, with vt0 as a magnitude and the bulk at vbulk."""
    return drain_current(vbulk - np.asarray(vg, dtype=float), vbulk - np.asarray(vs, dtype=float),
                         vbulk - np.asarray(vd, dtype=float), i_s, vt0, n, ut)


# FIT

def _log_shape(vg, vs, vd, vt0, n, ut):
    shape = drain_current(vg, vs, vd, 1.0, vt0, n, ut)
    return np.log(np.maximum(shape, 1e-300))


def fit_ekv(vg, vs, vd, id, ut):
    """Least-squares (i_s, vt0, n) on log current over a sweep."""
    arrays = [np.asarray(a, dtype=float).ravel() for a in (vg, vs, vd, id)]
    count = arrays[0].size
    if any(a.size != count for a in arrays):
        raise ValueError("fit_ekv: vg, vs, vd and id must have the same length")
    if count < 6:
        raise ValueError(f"fit_ekv: {count} points, at least 6 are needed for three parameters")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("fit_ekv: the sweep holds non-finite values")
    if not (np.isfinite(ut) and ut > 0):
        raise ValueError("fit_ekv: ut must be positive and finite")
    vg, vs, vd, current = arrays
    if np.any(current <= 0):
        raise ValueError("fit_ekv: every drain current must be positive to be fitted on a log scale")
    log_current = np.log(current)

    # Coarse grid first, because the log residual has flat regions far from the answer. For a given
    # (vt0, n) the best log(i_s) is the mean offset, so only two dimensions are searched.
    best = None
    for vt0 in np.linspace(-0.5, 1.5, 81):
        for n in np.linspace(1.0, 3.0, 21):
            shape = _log_shape(vg, vs, vd, vt0, n, ut)
            log_is = np.mean(log_current - shape)
            cost = np.sum((shape + log_is - log_current) ** 2)
            if best is None or cost < best[0]:
                best = (cost, log_is, vt0, n)

    def residual(x):
        return _log_shape(vg, vs, vd, x[1], x[2], ut) + x[0] - log_current

    result = least_squares(residual, best[1:], bounds=([-80.0, -2.0, 0.5], [10.0, 3.0, 5.0]),
                           x_scale=[1.0, 0.1, 0.1], xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise RuntimeError(f"fit_ekv: least squares did not converge ({result.message})")
    log_is, vt0, n = result.x
    return float(np.exp(log_is)), float(vt0), float(n)
