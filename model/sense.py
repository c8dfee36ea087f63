import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import ekv

SENSE_FRACTION = 0.9
RTOL = 1e-8
ATOL = 1e-9  # V
GRID_POINTS = 2001  # dense-output samples a phase, for the minimum and the peak


class NoDecision(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class SenseParams:
    vdd: float
    temp_c: float
    c_bl: float
    c_blb: float
    c_sn: float  # SN with D1, after SE
    c_sn_tap1: float  # SN with D1 and D2, after tap 1
    c_couple: float  # between BL and BLB
    i1: float
    i2: float
    latch_is: float
    latch_vt0: float
    latch_n: float
    restore_is: float
    restore_vt0: float  # magnitude
    restore_n: float
    t_tap1: float
    t_tap2: float
    v_cm: float
    v_sn0: float
    se_share_gain: float
    se_share_offset: float
    tap1_share_gain: float
    tap1_share_offset: float
    tail_knee: float  # V, where the I1 leg drops out of saturation
    tail_knee2: float  # V, the same for the I2 leg

    def __post_init__(self):
        self.check()

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} must be finite, got {value!r}")
        for name in ("vdd", "c_bl", "c_blb", "c_sn", "c_sn_tap1", "i1", "latch_is", "restore_is", "restore_vt0",
                     "tail_knee", "tail_knee2"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if self.c_couple < 0:
            raise ValueError(f"c_couple must not be negative, got {self.c_couple!r}")
        # I2 may be zero, which leaves the single current level of thesis chapter 6.
        if self.i2 < 0:
            raise ValueError(f"i2 must not be negative, got {self.i2!r}")
        for name in ("latch_n", "restore_n"):
            if not 1.0 <= getattr(self, name) <= 3.0:
                raise ValueError(f"{name} must lie between 1 and 3, got {getattr(self, name)!r}")
        if self.temp_c <= -273.15:
            raise ValueError(f"temp_c must be above absolute zero, got {self.temp_c!r}")
        if self.t_tap1 <= 0:
            raise ValueError(f"t_tap1 must be positive, got {self.t_tap1!r}")
        if self.t_tap2 <= self.t_tap1:
            raise ValueError(f"t_tap2 ({self.t_tap2!r}) must be later than t_tap1 ({self.t_tap1!r})")
        if not 0 < self.v_cm < self.vdd:
            raise ValueError(f"v_cm must lie between 0 and vdd, got {self.v_cm!r}")
        if not 0 <= self.v_sn0 <= self.vdd:
            raise ValueError(f"v_sn0 must lie between 0 and vdd, got {self.v_sn0!r}")
        for name in ("se_share_gain", "tap1_share_gain"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values))
        unknown = sorted(set(values) - names)
        if missing:
            raise ValueError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


@dataclasses.dataclass
class SenseRun:
    signal: float
    t: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    vs: np.ndarray
    sense_time: float
    split_tap1: float
    droop_pct: float
    low_peak: float
    high_side: str


# NODE EQUATIONS
# The equations follow the thesis "Study and simulation of MOS DRAM sense amplifiers", chapters 6
# and 7, which use the square law, equal bitlines, no capacitance on SN and a second current started
# at a chosen split. The thesis leaves out what is added here: the EKV law in place of the square law,
# the SN capacitance with its charge sharing and kicks, the delay chain's fixed tap times, the PMOS
# restore and unequal bitlines.

def _rates(params, ut, i2_on, restore, c_sn):
    p = params
    # The coupling between the bitlines makes their capacitance a matrix, inverted once here.
    c11, c22, c12 = p.c_bl + p.c_couple, p.c_blb + p.c_couple, p.c_couple
    det = c11 * c22 - c12 * c12

    def rates(t, y):
        v1, v2, vs = y
        # thesis 6.1, each bitline discharged by the latch device it drains
        id1 = ekv.drain_current(v2, vs, v1, p.latch_is, p.latch_vt0, p.latch_n, ut)
        id2 = ekv.drain_current(v1, vs, v2, p.latch_is, p.latch_vt0, p.latch_n, ut)
        ip1 = ip2 = 0.0
        if restore:
            ip1 = ekv.pmos_current(v2, p.vdd, v1, p.restore_is, p.restore_vt0, p.restore_n, ut, p.vdd)
            ip2 = ekv.pmos_current(v1, p.vdd, v2, p.restore_is, p.restore_vt0, p.restore_n, ut, p.vdd)
        # thesis 6.1 (6.3) and 7.5, constant tail current. The tanh takes it to zero at 0 V, so the
        # source never pulls SN below ground.
        i_tail = p.i1 * math.tanh(vs / p.tail_knee)
        if i2_on:
            i_tail += p.i2 * math.tanh(vs / p.tail_knee2)
        into1, into2 = -id1 + ip1, -id2 + ip2
        return [(c22 * into1 + c12 * into2) / det, (c12 * into1 + c11 * into2) / det,
                (id1 + id2 - i_tail) / c_sn]

    return rates


def _phases(params, t_end):
    p = params
    # thesis 7.5, I1 alone and then I1 + I2, here switched at the delay chain's taps
    phases = [(0.0, p.t_tap1, False, False, p.c_sn), (p.t_tap1, p.t_tap2, True, False, p.c_sn_tap1),
              (p.t_tap2, t_end, True, True, p.c_sn_tap1)]
    return [(start, min(stop, t_end), i2_on, restore, c_sn)
            for start, stop, i2_on, restore, c_sn in phases if start < t_end]


def _integrate(params, signal, t_end, polarity=None):
    p = params
    ut = ekv.thermal_voltage(p.temp_c)
    y = np.array([p.v_cm + signal / 2.0, p.v_cm - signal / 2.0, p.v_sn0], dtype=float)

    # SE charge sharing and kick
    y[2] = p.se_share_gain * y[2] + p.se_share_offset

    target = SENSE_FRACTION * p.vdd
    event = None
    if polarity is not None:
        def event(t, state):
            return polarity * (state[0] - state[1]) - target
        event.direction = 1.0

    times, states, crossings, dense = [], [], [], []
    for index, (start, stop, i2_on, restore, c_sn) in enumerate(_phases(p, t_end)):
        if index == 1:
            # tap 1 charge sharing and kick
            y[2] = p.tap1_share_gain * y[2] + p.tap1_share_offset
        solution = solve_ivp(_rates(p, ut, i2_on, restore, c_sn), (start, stop), y, method="Radau",
                             rtol=RTOL, atol=ATOL, dense_output=True,
                             events=event, max_step=(stop - start) / 20.0)
        if not solution.success:
            raise RuntimeError(f"the node equations did not integrate from {start:g} s: {solution.message}")
        times.append(solution.t)
        states.append(solution.y)
        dense.append((start, stop, solution.sol))
        if event is not None and solution.t_events[0].size:
            crossings.append(solution.t_events[0][0])
        y = solution.y[:, -1].copy()

    t = np.concatenate(times)
    states = np.concatenate(states, axis=1)
    return t, states, crossings, dense


def _sampled(dense, start, stop):
    samples = []
    for phase_start, phase_stop, solution in dense:
        low, high = max(start, phase_start), min(stop, phase_stop)
        if high > low:
            grid = np.linspace(low, high, GRID_POINTS)
            samples.append(solution(grid))
    return np.concatenate(samples, axis=1)


def _polarity(signal):
    if not math.isfinite(signal):
        raise ValueError(f"signal must be finite, got {signal!r}")
    if signal == 0:
        raise ValueError("signal must not be zero, because its sign names the side that should end high")
    return 1 if signal > 0 else -1


def _check_end(t_end):
    if not (math.isfinite(t_end) and t_end > 0):
        raise ValueError(f"t_end must be positive and finite, got {t_end!r}")


def simulate(params, signal, t_end=10e-9):
    """Integrate one read from SE (t = 0); a signal above zero puts BL high."""
    _check_end(t_end)
    polarity = _polarity(signal)
    t, states, crossings, dense = _integrate(params, signal, t_end, polarity)
    if not crossings:
        raise NoDecision(f"the split did not reach {SENSE_FRACTION:.0%} of vdd toward the signal "
                         f"({signal * 1e3:.3g} mV) within {t_end * 1e9:.3g} ns")
    high_index, low_index = (0, 1) if polarity > 0 else (1, 0)

    # DROOP BEFORE RESTORE
    before = _sampled(dense, 0.0, min(params.t_tap2, t_end))
    high_start = states[high_index, 0]
    high_min = min(before[high_index].min(), high_start)
    droop = (high_start - high_min) / (params.vdd / 2.0) * 100.0

    # SPLIT AT TAP 1
    split_tap1 = float("nan")
    if params.t_tap1 < t_end:
        at_tap1 = dense[0][2](params.t_tap1)
        split_tap1 = float(at_tap1[0] - at_tap1[1])

    # LOW SIDE AFTER RESTORE
    low_peak = float("nan")
    if params.t_tap2 < t_end:
        after = _sampled(dense, params.t_tap2, t_end)
        low_peak = float(after[low_index].max())

    return SenseRun(signal=signal, t=t, v1=states[0], v2=states[1], vs=states[2],
                    sense_time=float(crossings[0]), split_tap1=split_tap1, droop_pct=float(droop),
                    low_peak=low_peak, high_side="BL" if polarity > 0 else "BLB")


def sense_time(params, signal, t_end=10e-9):
    return simulate(params, signal, t_end).sense_time


def droop_pct(params, signal, t_end=10e-9):
    return simulate(params, signal, t_end).droop_pct


def split_at_tap1(params, signal):
    """V(BL) - V(BLB) at tap 1."""
    if not math.isfinite(signal):
        raise ValueError(f"signal must be finite, got {signal!r}")
    _, states, _, _ = _integrate(params, signal, params.t_tap1)
    return float(states[0, -1] - states[1, -1])


def split_time(params, signal, split, t_end=10e-9):
    """Time from SE until |V(BL) - V(BLB)| first reaches split, toward the signal."""
    _check_end(t_end)
    polarity = _polarity(signal)
    if not (math.isfinite(split) and abs(signal) < split):
        raise ValueError(f"split must be finite and larger than |signal|, got {split!r}")
    _, _, _, dense = _integrate(params, signal, t_end)
    for start, stop, solution in dense:
        grid = np.linspace(start, stop, GRID_POINTS)
        nodes = solution(grid)
        values = polarity * (nodes[0] - nodes[1]) - split
        above = np.nonzero(values >= 0)[0]
        if above.size:
            k = above[0]
            if k == 0:
                return float(grid[0])
            return brentq(lambda x: polarity * (solution(x)[0] - solution(x)[1]) - split,
                          grid[k - 1], grid[k], xtol=1e-16, rtol=1e-12)
    raise NoDecision(f"the split did not reach {split * 1e3:.4g} mV within {t_end * 1e9:.3g} ns")


# TRIP POINT AND TRIM

def trip_signal(params, limit=0.4, expansions=8):
    """Signal at SE for which the split at tap 1 is zero."""
    width = 0.01
    for _ in range(expansions):
        low, high = split_at_tap1(params, -width), split_at_tap1(params, width)
        if low == 0:
            return -width
        if high == 0:
            return width
        if low < 0 < high:
            return brentq(lambda s: split_at_tap1(params, s), -width, width, xtol=1e-10, rtol=1e-10)
        width *= 2.0
        if width > limit:
            break
    raise RuntimeError(f"the split at tap 1 does not change sign for signals within +-{min(width, limit):g} V")


def trim_step(params, c_unit):
    if not (math.isfinite(c_unit) and c_unit > 0):
        raise ValueError(f"c_unit must be positive and finite, got {c_unit!r}")
    return trip_signal(params.replace(c_bl=params.c_bl + c_unit)) - trip_signal(params)


# THESIS CLOSED FORMS
# Square law I = beta/2 (Vgs - Vt)^2, equal bitlines, no capacitance on SN, one current level.
# Normalized as in thesis 6.1: v = V/Vt, t = t/(C/(beta Vt)), I = I/(beta Vt^2).

def _normalized(c_bl, beta, vt, current, signal):
    for name, value in (("c_bl", c_bl), ("beta", beta), ("vt", vt), ("current", current)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    scale = c_bl / (beta * vt)
    current_n = current / (beta * vt * vt)
    signal_n = abs(signal) / vt
    # thesis 6.2.2, valid for I >= 1/4 and 4 I / v^2 >= 1
    if current_n < 0.25 or 4.0 * current_n < signal_n ** 2:
        raise ValueError(f"normalized current {current_n:.3g} is outside the first regime's closed form")
    return scale, current_n, signal_n


def thesis_alpha(current_n, signal_n):
    # thesis 6.2.1
    return 2.0 * math.sqrt(current_n) / signal_n + math.sqrt(4.0 * current_n / signal_n ** 2 - 1.0)


def thesis_split(t, c_bl, beta, vt, current, signal):
    """Split g(t) of the first regime, in volts."""
    scale, current_n, signal_n = _normalized(c_bl, beta, vt, current, signal)
    alpha = thesis_alpha(current_n, signal_n)
    x = np.exp(-math.sqrt(current_n) * np.asarray(t, dtype=float) / scale)
    # thesis 6.2.1, g(t)
    return vt * 4.0 * alpha * math.sqrt(current_n) * x / (1.0 + alpha ** 2 * x ** 2)


def thesis_saturation_time(c_bl, beta, vt, current, signal):
    """Time for the split to reach Vt, where the low side's device leaves saturation."""
    scale, current_n, signal_n = _normalized(c_bl, beta, vt, current, signal)
    root = math.sqrt(current_n)
    # thesis 6.2.2 (6.14)
    return scale / root * math.log(thesis_alpha(current_n, signal_n) / (2.0 * root + math.sqrt(4.0 * current_n - 1.0)))


def thesis_source_start(v_start_low, beta, vt, current, signal, c_bl):
    """Common source voltage at t = 0 in the first regime, from the low bitline's level."""
    _, current_n, signal_n = _normalized(c_bl, beta, vt, current, signal)
    # thesis 6.2.1 (6.8) at t = 0, then 6.2.3 (6.17)
    slope = signal_n * math.sqrt(current_n - signal_n ** 2 / 4.0)
    return v_start_low - vt * (1.0 + math.sqrt(current_n - slope))


def thesis_two_level_saturation_time(c_bl, beta, vt, current1, current_total, signal, n_split):
    """Saturation time with the second current started when the split reaches Vt / n_split."""
    scale, current1_n, signal_n = _normalized(c_bl, beta, vt, current1, signal)
    _, total_n, _ = _normalized(c_bl, beta, vt, current_total, signal)
    if not 1.0 < n_split < 1.0 / signal_n:
        raise ValueError(f"n_split must lie between 1 and Vt/signal, got {n_split!r}")
    root1, root_total = math.sqrt(current1_n), math.sqrt(total_n)
    # thesis 7.1, time to the switching split
    t_switch = math.log(thesis_alpha(current1_n, signal_n)
                        / (2.0 * n_split * root1 + math.sqrt(4.0 * n_split ** 2 * current1_n - 1.0))) / root1
    # thesis 7.3, from the switching split to saturation at the total current
    t_rest = math.log((2.0 * n_split * root_total + math.sqrt(4.0 * n_split ** 2 * total_n - 1.0))
                      / (2.0 * root_total + math.sqrt(4.0 * total_n - 1.0))) / root_total
    return scale * (t_switch + t_rest)


def square_law_beta(params):
    """beta of the square law that the EKV law follows in strong inversion (Vs taken as n Vs)."""
    ut = ekv.thermal_voltage(params.temp_c)
    return params.latch_is / (2.0 * params.latch_n ** 2 * ut ** 2)
