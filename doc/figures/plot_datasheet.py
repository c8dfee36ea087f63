#!/usr/bin/env python3

import argparse
import csv
import json
import math
import sys
import tomllib
from functools import partial
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

LIMITS = ROOT / "signoff" / "brasense.limits.toml"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}
SIGNALS = ("0.05", "0.1", "0.2")  # V, the sense bench's sig values
MODEL_SIGNALS = np.linspace(0.02, 0.2, 12)  # V
WAVE_CASES = ((0, 1), (0, 0), (1, 1), (1, 0))  # trim side and data, in the order the deck runs them
WAVE_FILE = "sense_wave_{side}{data}"  # the sense deck's wrdata name
WAVE_COLUMNS = ["time", "v(bl)", "v(blb)", "v(xcore.sn)", "v(se)", "v(se2)", "v(rstb)"]
WAVE_WINDOW = (27e-9, 36e-9)  # s, the second read cycle
ENERGY_BLOCKS = {"energy_phase_fj": "phase drivers", "energy_sense_fj": "sense core",
                 "energy_wordline_fj": "wordline driver", "energy_timing_fj": "delay chain",
                 "energy_select_fj": "column select", "energy_io_fj": "column I/O",
                 "energy_bias_share_fj": "bias (share of 16)", "energy_precharge_fj": "precharge (VBLP rail)"}
NETLISTS = {"schematic": "schematic", "extracted": "extracted sense core"}
ROW_BENCH = {"sense_time": "sense", "droop": "sense", "offset_after_cal": "cal", "read_energy": "read"}


class FigureError(Exception):
    pass


# LOGS AND TABLES

def figure_values(path, name, count=None):
    """Every value printed as 'name = number', in the order printed."""
    values = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        head, _, tail = line.strip().partition(" = ")
        if head == name:
            try:
                values.append(float(tail))
            except ValueError:
                raise FigureError(f"{path}:{number}: {name} is not a number: {tail!r}") from None
            if not math.isfinite(values[-1]):
                raise FigureError(f"{path}:{number}: {name} is not finite")
    if not values or (count is not None and len(values) != count):
        raise FigureError(f"{path}: {name} was printed {len(values)} times, {count or 'at least 1'} expected")
    return values


def limit(row, key):
    for spec in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if spec.get("name") == row and key in spec:
            return spec[key]
    raise FigureError(f"{LIMITS}: row {row} has no {key}")


def transistor_label(run, row):
    """Which view of the sense core the row's bench simulated, from the cells that the run wrote."""
    bench = ROW_BENCH[row]
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise FigureError(f"{Path(run) / 'spec' / bench}: no run wrote its cells")
    views = {"extracted" if "extracted by Magic" in path.read_text() else "schematic" for path in cells}
    return "transistors, " + " and ".join(NETLISTS[view] for view in sorted(views))


# SENSE WAVEFORMS

def load_wave(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != WAVE_COLUMNS:
        raise FigureError(f"{path}: columns {lines[:1]}, expected {' '.join(WAVE_COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path}: garbled: {error}") from None
    if data.shape[1] != len(WAVE_COLUMNS) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: garbled, {data.shape[0]} rows of {data.shape[1]} columns")
    return dict(zip(WAVE_COLUMNS, data.T))


def slowest_case(log):
    times = figure_values(log, "sense_time_ns", len(WAVE_CASES))
    index = int(np.argmax(times))
    return WAVE_CASES[index], times[index]


def rising_edge(time, values, start, stop):
    """First 50 % rise inside the window, interpolated."""
    inside = (time >= start) & (time <= stop)
    time, values = time[inside], values[inside]
    level = 0.5 * (values.min() + values.max()) if values.size else 0.0
    rise = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not rise.size:
        raise FigureError(f"no rise between {start * 1e9:g} and {stop * 1e9:g} ns")
    k = rise[0]
    return float(np.interp(level, values[k:k + 2], time[k:k + 2]))


def draw_sense_waveforms(run, options):
    folder = Path(run) / "spec" / "sense" / "ss_sig_0.05"
    (side, data), sense_ns = slowest_case(folder / "run.log")
    path = folder / WAVE_FILE.format(side=side, data=data)
    wave = load_wave(path)
    try:
        t_se = rising_edge(wave["time"], wave["v(se)"], *WAVE_WINDOW)
    except FigureError as error:
        raise FigureError(f"{path}: SE: {error}") from None
    keep = (wave["time"] >= WAVE_WINDOW[0]) & (wave["time"] <= WAVE_WINDOW[1])

    figure, axes = new_figure()
    for name, width in (("BL", 1.8), ("BLB", 1.8), ("SN", 1.8), ("SE", 0.8), ("SE2", 0.8), ("RSTB", 0.8)):
        column = "v(xcore.sn)" if name == "SN" else f"v({name.lower()})"
        axes.plot((wave["time"][keep] - t_se) * 1e9, wave[column][keep], linewidth=width, label=name)
    axes.set_xlabel("time from SE rising (ns)")
    axes.set_ylabel("voltage (V)")
    axes.legend(title=f"ss, 50 mV, trim side {side}, data {data}: {sense_ns:.2f} ns\n"
                      f"{transistor_label(run, 'sense_time')}", fontsize=8, title_fontsize=8, ncol=2)
    return save(figure, options, "sense_waveforms_ss.png")


# SIGNAL SWEEPS

def sense_points(run, name):
    """Worst of the four cases, {corner: [(signal in mV, value)]}."""
    logs = Path(run) / "spec" / "sense"
    return {corner: [(float(signal) * 1e3,
                      max(figure_values(logs / f"{corner}_sig_{signal}" / "run.log", name, len(WAVE_CASES))))
                     for signal in SIGNALS] for corner in CORNERS}


def model_params(run, stand_in):
    """SenseParams values by corner, from the run's model bench or from a stand-in file."""
    folder = Path(run) / "spec" / "model"
    paths = [Path(stand_in)] if stand_in else [folder / corner / "model_params.json" for corner in CORNERS]
    params = {}
    for path in paths:
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FigureError(f"{path}: garbled: {error}") from None
        # The model bench writes one corner a file, and a stand-in holds its corners by name.
        if isinstance(data, dict) and "params" in data:
            data = {data.get("corner"): data["params"]}
        if not (isinstance(data, dict) and data and all(key in CORNERS and isinstance(values, dict)
                                                        for key, values in data.items())):
            raise FigureError(f"{path}: expected SenseParams values by corner")
        params.update(data)
    if not stand_in and sorted(params) != sorted(CORNERS):
        raise FigureError(f"{folder}: corners {sorted(params)}, one file each expected")
    return params


def model_curves(params):
    """Worse of both signs, {corner: (signal in mV, sense time in ns, droop in %)}."""
    from model import sense

    curves = {}
    for corner, values in params.items():
        try:
            p = sense.SenseParams.from_dict(values)
            reads = [(sense.simulate(p, s), sense.simulate(p, -s)) for s in MODEL_SIGNALS]
        except (ValueError, RuntimeError) as error:
            raise FigureError(f"model at {corner}: {error}") from None
        curves[corner] = (MODEL_SIGNALS * 1e3, np.array([max(a.sense_time, b.sense_time) for a, b in reads]) * 1e9,
                          np.array([max(a.droop_pct, b.droop_pct) for a, b in reads]))
    return curves


def draw_signal_sweep(run, options, name, column, row, ylabel, png):
    points = sense_points(run, name)
    if "model" not in options:
        options["model"] = model_curves(model_params(run, options["model_params"]))
    handles = [Line2D([], [], color=COLOURS[c], marker="s", linestyle="none", label=c) for c in CORNERS]
    handles += [Line2D([], [], color="black", marker="o", linestyle="none", label=transistor_label(run, row)),
                Line2D([], [], color="black", label="model")]

    figure, axes = new_figure()
    for corner in CORNERS:
        axes.plot(*zip(*points[corner]), "o", color=COLOURS[corner])
        if corner in options["model"]:
            axes.plot(options["model"][corner][0], options["model"][corner][column], color=COLOURS[corner])
    if row == "droop":
        handles.append(axes.axhline(limit("droop", "max"), color="black", linestyle="--", linewidth=1,
                                    label="droop limit"))
    axes.set_xlim(15, 205)
    axes.set_xlabel("signal at SE (mV)")
    axes.set_ylabel(ylabel)
    axes.legend(handles=handles, fontsize=8, ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1.0))
    return save(figure, options, png)


# OFFSET CALIBRATION

def offset_samples(run, count):
    """{corner: (before, after)} in mV, in sample order."""
    logs = Path(run) / "spec" / "cal"
    return {corner: tuple(np.array([figure_values(logs / f"{corner}_sample_{n}" / "run.log", name, 1)[0]
                                    for n in range(1, count + 1)]) for name in ("offset_before_mv", "offset_mv"))
            for corner in CORNERS}


def draw_offset(run, options):
    offsets = offset_samples(run, limit("offset_after_cal", "samples"))
    label = transistor_label(run, "offset_after_cal")

    figure, axes = new_figure()
    for index, corner in enumerate(CORNERS):
        before, after = offsets[corner]
        axes.plot(np.full(before.size, index - 0.15), before, "o", markerfacecolor="none", color="tab:gray",
                  label=None if index else f"before calibration, {label}")
        axes.plot(np.full(after.size, index + 0.15), after, "o", color="tab:blue",
                  label=None if index else f"after calibration, {label}")
    for key, text in (("min", "bound after calibration"), ("max", None)):
        axes.axhline(limit("offset_after_cal", key), color="black", linestyle="--", linewidth=1, label=text)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlabel("corner")
    axes.set_ylabel("input offset (mV)")
    axes.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2)
    return save(figure, options, "offset_calibration.png")


# READ ENERGY

def read_energy(run):
    """Energy by block in fJ and the total in pJ, from the read bench at tt."""
    log = Path(run) / "spec" / "read" / "tt" / "post.log"
    blocks = {name: figure_values(log, name, 1)[0] for name in ENERGY_BLOCKS}
    total = figure_values(log, "energy_pj", 1)[0]
    # A block added to the measure but not to this chart would leave the bars short of the total.
    if abs(sum(blocks.values()) - total * 1e3) > 0.01 * abs(total * 1e3):
        raise FigureError(f"{log}: the blocks add up to {sum(blocks.values()):.1f} fJ, energy_pj is {total:g} pJ")
    return blocks, total


def draw_energy(run, options):
    blocks, total = read_energy(run)
    budget = limit("read_energy", "max")
    names = list(ENERGY_BLOCKS.values())[::-1] + ["total"]
    values = [blocks[name] for name in ENERGY_BLOCKS][::-1] + [total * 1e3]

    figure, axes = new_figure()
    bars = axes.barh(names, values, color=["tab:blue"] * len(blocks) + ["tab:gray"])
    bars[0].set_label("block")
    bars[-1].set_label(f"total {total:.3f} pJ")
    axes.axvline(budget * 1e3, color="black", linestyle="--", linewidth=1, label=f"budget {budget:g} pJ")
    axes.axvline(0, color="black", linewidth=0.5)
    for y, value in enumerate(values):
        axes.annotate(f"{value:.0f}", (max(value, 0), y), xytext=(3, 0), textcoords="offset points",
                      va="center", fontsize=7)
    axes.set_xlim(min(0, min(values)) - 20, max(values[-1], budget * 1e3) * 1.12)
    axes.set_xlabel(f"read energy at tt (fJ), {transistor_label(run, 'read_energy')}")
    axes.legend(fontsize=8, loc="lower right")
    return save(figure, options, "read_energy_blocks.png")


# OUTPUT

def new_figure():
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100, layout="constrained")
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, options, png):
    path = Path(options["out"]) / png
    # The PNG names its generator and its run.
    source = f"Generated by doc/figures/plot_datasheet.py from {Path(options.get('run', '')).name or 'a run'}"
    figure.savefig(path, dpi=100, metadata={"Description": source})
    plt.close(figure)
    return path


FIGURES = {
    "sense_waveforms_ss": draw_sense_waveforms,
    "sense_time_signal": partial(draw_signal_sweep, name="sense_time_ns", column=1, row="sense_time",
                                 ylabel="sense time (ns)", png="sense_time_signal.png"),
    "droop_signal": partial(draw_signal_sweep, name="droop_pct", column=2, row="droop",
                            ylabel="droop of the high bitline (% of VDD/2)", png="droop_signal.png"),
    "offset_calibration": draw_offset,
    "read_energy_blocks": draw_energy,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from one sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "brasense"))
    parser.add_argument("--only", choices=list(FIGURES))
    parser.add_argument("--model-params", metavar="FILE", help="model parameters in place of the run's spec/model")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for the PNGs")
    args = parser.parse_args(argv)

    run = Path(args.run).resolve()
    if not run.is_dir():
        print(f"plot_datasheet: {run}: no such run folder", file=sys.stderr)
        return 1
    options = {"out": args.out, "model_params": args.model_params, "run": args.run}
    failed = 0
    for name in [args.only] if args.only else FIGURES:
        try:
            path = FIGURES[name](run, options)
        except (FigureError, OSError) as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        stand_in = f", model from {args.model_params}" if args.model_params and "signal" in name else ""
        print(f"{path}: from run {run}{stand_in}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
