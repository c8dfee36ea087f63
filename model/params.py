import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from model import ekv

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Latch sweeps: file name, gate and drain offsets from the common mode in volts
LATCH_SWEEPS = {
    "latch_gate0_drain0.txt": (0.0, 0.0),
    "latch_gate0_drain-300.txt": (0.0, -0.3),
    "latch_gate100_drain0.txt": (0.1, 0.0),
    "latch_gate-100_drain0.txt": (-0.1, 0.0),
}

# Restore sweeps: file name, gate level as a fraction of VDD
RESTORE_SWEEPS = {
    "restore_gate0.txt": 0.0,
    "restore_gate30.txt": 0.3,
    "restore_gate55.txt": 0.55,
}

# Currents below this are leakage and junction noise, not the channel law.
FIT_FLOOR = 1e-8


# LOG FIGURES

def read_figures(text, names):
    """Last value of each named 'name = number' line; a missing or unreadable figure raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"figure {match.group(1)} is not finite: {value!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


def all_values(text, name):
    """Every value printed under one name, for figures that a deck prints once a case."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"figure {name} is not finite: {value!r}")
            values.append(value)
    if not values:
        raise ValueError(f"missing figure: {name}")
    return values


def read_sweep(path):
    """Two columns written by ngspice's wrdata with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep {path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"sweep {path} is garbled: {error}") from None
    if data.shape[0] < 6 or data.shape[1] < 2:
        raise ValueError(f"sweep {path} holds {data.shape[0]} rows, at least 6 are needed")
    if not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"sweep {path} holds non-finite values")
    return data[:, 0], data[:, 1]


# TRANSISTOR LAWS

def fit_latch(folder, v_cm, temp_c):
    """EKV law of one latch side from its source sweeps around the common mode."""
    gates, sources, drains, currents = [], [], [], []
    for name, (gate, drain) in LATCH_SWEEPS.items():
        source, current = read_sweep(Path(folder) / name)
        gates.append(np.full(source.size, v_cm + gate))
        drains.append(np.full(source.size, v_cm + drain))
        sources.append(source)
        currents.append(current)
    vg, vs, vd, current = (np.concatenate(a) for a in (gates, sources, drains, currents))
    keep = (current > FIT_FLOOR) & (vs < vd - 0.02)
    return ekv.fit_ekv(vg[keep], vs[keep], vd[keep], current[keep], ekv.thermal_voltage(temp_c))


def fit_restore(folder, vdd, temp_c):
    """EKV law of the high side's PMOS with its rail switch, mirrored about VDD."""
    gates, drains, currents = [], [], []
    for name, fraction in RESTORE_SWEEPS.items():
        drain, current = read_sweep(Path(folder) / name)
        gates.append(np.full(drain.size, fraction * vdd))
        drains.append(drain)
        currents.append(current)
    vg, vd, current = (np.concatenate(a) for a in (gates, drains, currents))
    keep = (current > FIT_FLOOR) & (vd < vdd - 0.02)
    vg, vd, current = vg[keep], vd[keep], current[keep]
    return ekv.fit_ekv(vdd - vg, np.zeros(vg.size), vdd - vd, current, ekv.thermal_voltage(temp_c))


def fit_tail_knee(folder, name="leg_i1.txt"):
    """Saturated current and knee voltage of one leg, fitted as I tanh(V / knee)."""
    level, current = read_sweep(Path(folder) / name)
    if current[-1] <= 0:
        raise ValueError(f"the leg in {name} carries no current at the top of its sweep")
    scale = current[-1]
    try:
        (saturated, knee), _ = curve_fit(lambda v, i, k: i * np.tanh(v / k), level, current / scale,
                                         p0=(1.0, 0.1), bounds=([0.0, 1e-3], [10.0, 1.0]))
    except RuntimeError as error:
        raise ValueError(f"the leg in {name} did not fit: {error}") from None
    return float(saturated * scale), float(knee)


# BITLINE CAPACITANCE

def capacitance_matrix(charge, bl_from_bl, blb_from_bl, bl_from_blb, blb_from_blb):
    """Ground capacitance of each bitline and their coupling, from one charge injected into each."""
    response = np.array([[bl_from_bl, bl_from_blb], [blb_from_bl, blb_from_blb]], dtype=float)
    if not np.all(np.isfinite(response)) or charge <= 0:
        raise ValueError("the injection responses must be finite and the charge positive")
    if min(bl_from_bl, blb_from_blb) <= 0 or abs(np.linalg.det(response)) < 1e-12:
        raise ValueError("an injected bitline did not move, so its capacitance can't be read")
    matrix = charge * np.linalg.inv(response)
    couple = -(matrix[0, 1] + matrix[1, 0]) / 2.0
    c_bl, c_blb = matrix[0, 0] - couple, matrix[1, 1] - couple
    if couple < 0 or min(c_bl, c_blb) <= 0:
        raise ValueError(f"the bitline capacitances read {c_bl!r}, {c_blb!r} and {couple!r} coupled")
    return float(c_bl), float(c_blb), float(couple)


# SN CHARGE SHARING

def sn_jumps(before, middle, after):
    """Gain and offset of SN's jump at SE and at tap 1 from two runs started at different levels."""
    if len(before) != 2 or len(middle) != 2 or len(after) != 2:
        raise ValueError("sn_jumps needs exactly two runs")
    if abs(before[0] - before[1]) < 0.05:
        raise ValueError("the two runs start within 50 mV of each other")
    if abs(middle[0] - middle[1]) < 0.01:
        raise ValueError("the two runs meet after SE, so tap 1's gain can't be read")
    se_gain = (middle[0] - middle[1]) / (before[0] - before[1])
    se_offset = middle[0] - se_gain * before[0]
    tap_gain = (after[0] - after[1]) / (middle[0] - middle[1])
    tap_offset = after[0] - tap_gain * middle[0]
    for name, gain in (("SE", se_gain), ("tap 1", tap_gain)):
        if not 0 < gain <= 1.05:
            raise ValueError(f"the charge sharing gain at {name} is {gain:.3f}, outside (0, 1]")
    return se_gain, se_offset, tap_gain, tap_offset


def sn_capacitance(current, slope):
    """Capacitance of SN with the legs it is joined to, from its fall at a known current."""
    if current <= 0 or slope <= 0:
        raise ValueError(f"SN capacitance needs a positive current and fall rate, got {current!r} and {slope!r}")
    return current / slope


def trim_unit(c_bl, c_bl_one, c_blb, c_blb_one, units=4):
    """One trim unit's capacitance, from the trimmed side with four units and with one."""
    drops = (c_bl - c_bl_one, c_blb - c_blb_one)
    unit = max(drops) / (units - 1)
    if unit <= 0:
        raise ValueError("neither bitline lost capacitance with fewer trim units")
    return unit


# NOISE

def decision_noise(bitline_v, latch_density, pair_gm, c_bl, c_cell, temp_c):
    """Differential rms noise at the latch's decision, an estimate from .noise and kT/C.

    bitline_v: the integrated bitline noise from .noise during precharge, which EQ's fall freezes.
    latch_density: the pair's differential input noise density at 100 MHz, in V per root Hz,
    integrated over the regeneration's noise bandwidth of 1/(4 tau) with tau = C_BL/gm of one side.
    c_cell: a cell's storage capacitance, whose kT/C the cell and the dummy carry onto the bitlines.
    """
    for name, value in (("bitline_v", bitline_v), ("latch_density", latch_density), ("pair_gm", pair_gm),
                        ("c_bl", c_bl), ("c_cell", c_cell)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    kt = ekv.BOLTZMANN * (temp_c + 273.15)
    gm_side = 2.0 * pair_gm
    tau = c_bl / gm_side
    latch_v2 = latch_density ** 2 / (4.0 * tau)
    cell_v2 = 2.0 * kt * c_cell / (c_cell + c_bl) ** 2
    return math.sqrt(bitline_v ** 2 + latch_v2 + cell_v2), math.sqrt(latch_v2), math.sqrt(cell_v2)


def ktc_ratio(bitline_v, c_bl, c_blb, temp_c):
    """The .noise figure against kT/C of both bitlines, which must be near 1."""
    kt = ekv.BOLTZMANN * (temp_c + 273.15)
    return bitline_v ** 2 / (kt / c_bl + kt / c_blb)
