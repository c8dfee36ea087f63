#!/usr/bin/env python3

import argparse
import os
import sys

import numpy as np

PERIOD = 20e-9
SE_TIME = 8e-9           # SE rises, signal taken here
PRE_FALL = 3e-9          # the next precharge ends
MACRO_COLUMNS = 16       # columns that share one bias block
READS = 32

# METERED SOURCES
# Power columns and the block each one feeds. The bias block serves a macro, so a read counts a sixteenth of it.
BLOCKS = {
    "p_wl": "wordline",
    "p_vpp": "wordline",
    "p_sa": "sense",
    "p_tc": "timing",
    "p_io": "io",
    "p_blpt": "precharge",
    "p_blpc": "precharge",
    "p_ph": "phase",
    "p_log": "select",
}
RAILS = {
    "p_wl": "vdd",
    "p_vpp": "vpp",
    "p_sa": "vdd",
    "p_tc": "vdd",
    "p_io": "vdd",
    "p_blpt": "vblp",
    "p_blpc": "vblp",
    "p_ph": "vdd",
    "p_log": "vdd",
}
SHARED = ["p_bias"]
SIGNALS = ["bl", "blb", "read", "bl_high", "pre", "equalize", "wl", "rstb", "se", "se2", "csl"]
WINDOWS = ["precharge", "wl_open", "i1", "i2_restore", "csl", "closing"]


class MeasureError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    wanted = ["time"] + SIGNALS + list(BLOCKS) + SHARED
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None

    data = np.array(rows)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has no increasing time axis")
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def integrate(wave, name, start, stop):
    time = wave["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave[name])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def crossing(wave, name, level, start, stop, rising):
    time = wave["time"]
    values = wave[name] - level
    for index in np.nonzero((time[:-1] >= start) & (time[1:] <= stop))[0]:
        before, after = values[index], values[index + 1]
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after)
            return float(time[index] + fraction * (time[index + 1] - time[index]))
    edge = "rise" if rising else "fall"
    raise MeasureError(f"no {edge} of {name} between {start * 1e9:.2f} ns and {stop * 1e9:.2f} ns")


def worst_deviation(wave, name, level, start, stop):
    time = wave["time"]
    inside = (time > start) & (time < stop)
    values = np.concatenate(([sample(wave, name, start)], wave[name][inside], [sample(wave, name, stop)]))
    return float(np.max(np.abs(values - level)))


def phase_windows(wave, vdd, start):
    stop = start + PERIOD
    level = vdd / 2
    wl_rise = crossing(wave, "wl", level, start, stop, rising=True)
    se_rise = crossing(wave, "se", level, wl_rise, stop, rising=True)
    se2_rise = crossing(wave, "se2", level, se_rise, stop, rising=True)
    csl_rise = crossing(wave, "csl", level, se2_rise, stop, rising=True)
    csl_fall = crossing(wave, "csl", level, csl_rise, stop, rising=False)
    pre_rise = crossing(wave, "pre", level, csl_fall, stop, rising=True)
    return {
        "precharge": [(start, wl_rise), (pre_rise, stop)],
        "wl_open": [(wl_rise, se_rise)],
        "i1": [(se_rise, se2_rise)],
        "i2_restore": [(se2_rise, csl_rise)],
        "csl": [(csl_rise, csl_fall)],
        "closing": [(csl_fall, pre_rise)],
    }


def window_energies(wave, vdd, start):
    windows = phase_windows(wave, vdd, start)
    sources = {name: (block, 1.0) for name, block in BLOCKS.items()}
    sources["p_bias"] = ("bias", 1.0 / MACRO_COLUMNS)
    energies = {}
    for window, spans in windows.items():
        for name, (block, weight) in sources.items():
            part = weight * sum(integrate(wave, name, begin, end) for begin, end in spans)
            energies[block, window] = energies.get((block, window), 0.0) + part
    return energies


def read_cycles(wave, vdd):
    stop = wave["time"][-1]
    cycles = []
    start = 0.0
    while start + PERIOD <= stop + 1e-15:
        if sample(wave, "read", start + SE_TIME) > vdd / 2:
            cycles.append(start)
        start += PERIOD
    return cycles


def measure(wave, vdd, reads=READS):
    cycles = read_cycles(wave, vdd)
    if len(cycles) != reads:
        raise MeasureError(f"{len(cycles)} read cycles found, {reads} expected")

    figures = {"read_cycles": len(cycles)}

    # SIGNAL AT SE
    signals = []
    for start in cycles:
        split = sample(wave, "bl", start + SE_TIME) - sample(wave, "blb", start + SE_TIME)
        toward = 1.0 if sample(wave, "bl_high", start + SE_TIME) > vdd / 2 else -1.0
        signals.append(toward * split)
    figures["worst_signal_mv"] = 1e3 * min(signals)

    # PRECHARGE DROP FROM THE FALL OF EQ TO THE RISE OF WL
    drops = []
    for start in cycles:
        eq_fall = crossing(wave, "equalize", vdd / 2, start, start + SE_TIME, rising=False)
        wl_rise = crossing(wave, "wl", vdd / 2, eq_fall, start + SE_TIME, rising=True)
        for name in ("bl", "blb"):
            drops.append(worst_deviation(wave, name, vdd / 2, eq_fall, wl_rise))
    figures["precharge_drop_mv"] = 1e3 * max(drops)

    # RESTORE OVERLAPPING THE NEXT PRECHARGE
    time = wave["time"]
    steps = np.diff(time)
    overlap = ((wave["rstb"] < vdd / 2) & (wave["pre"] > vdd / 2))[:-1]
    worst_overlap = 0.0
    for start in cycles:
        inside = (time[:-1] >= start + SE_TIME) & (time[:-1] < start + PERIOD + PRE_FALL)
        worst_overlap = max(worst_overlap, float(np.sum(steps[inside & overlap])))
    figures["restore_overlap_ns"] = 1e9 * worst_overlap

    # ENERGY OF THE LARGEST READ
    energies = []
    for start in cycles:
        parts = {name: integrate(wave, name, start, start + PERIOD) for name in list(BLOCKS) + SHARED}
        own = sum(parts[name] for name in BLOCKS)
        energies.append((own + parts["p_bias"] / MACRO_COLUMNS, start, parts))
    total, start, parts = max(energies, key=lambda entry: entry[0])
    figures["energy_pj"] = 1e12 * total
    figures["energy_cycle_ns"] = 1e9 * start
    for block in sorted(set(BLOCKS.values())):
        share = sum(parts[name] for name in BLOCKS if BLOCKS[name] == block)
        figures[f"energy_{block}_fj"] = 1e15 * share

    # LARGEST READ BY PHASE WINDOW
    windows = window_energies(wave, vdd, start)
    for block in sorted(set(BLOCKS.values())) + ["bias"]:
        for window in WINDOWS:
            figures[f"window_{block}_{window}_fj"] = 1e15 * windows[block, window]
    for window in WINDOWS:
        figures[f"window_{window}_fj"] = 1e15 * sum(value for (_, name), value in windows.items() if name == window)

    for rail in sorted(set(RAILS.values())):
        share = sum(parts[name] for name in RAILS if RAILS[name] == rail)
        figures[f"energy_{rail}_rail_fj"] = 1e15 * share
    figures["energy_bias_share_fj"] = 1e15 * parts["p_bias"] / MACRO_COLUMNS
    figures["bias_static_ua"] = 1e6 * parts["p_bias"] / (vdd * PERIOD)
    figures["energy_mean_pj"] = 1e12 * float(np.mean([entry[0] for entry in energies]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default=None, help="waveform file (default: $SIGNOFF_DIR/read_wave.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--reads", type=int, default=READS)
    args = parser.parse_args(argv)

    wave_path = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "read_wave.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd) or vdd <= 0:
        print("read_measure: no supply voltage given", file=sys.stderr)
        return 2

    try:
        figures = measure(load(wave_path), vdd, args.reads)
    except MeasureError as error:
        print(f"read_measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
