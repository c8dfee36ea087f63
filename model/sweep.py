import argparse
import json
import sys
from pathlib import Path

from . import noise, sense

SIGNALS_MV = tuple(range(20, 201, 10))
C_UNIT = 2.3e-15  # four 2 um x 2 um MIM units in series
SIGMA_OFFSET = 3.9e-3
CODES_PER_SIDE = 15
SAMPLES = 10000
SEED = 1


def load_corners(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not data:
        raise ValueError(f"{path}: expected an object of corners, each an object of parameters")
    corners = {}
    for corner, values in data.items():
        if not isinstance(values, dict):
            raise ValueError(f"{path}: corner {corner} is not an object of parameters")
        try:
            corners[corner] = sense.SenseParams.from_dict(values)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {corner}: {error}") from None
    return corners


def load_runs(folder):
    """Parameters and trim unit of every corner that the model bench wrote under folder/CORNER/."""
    files = sorted(Path(folder).glob("*/model_params.json"))
    if not files:
        raise ValueError(f"{folder}: no CORNER/model_params.json from the model bench")
    corners, units = {}, {}
    for path in files:
        try:
            data = json.loads(path.read_text())
            corner = data["corner"] or path.parent.name
            corners[corner] = sense.SenseParams.from_dict(data["params"])
            units[corner] = float(data["c_unit"])
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: {error}") from None
    return corners, units


def worst(values):
    """(key, value) of the largest value, ties going to the first key in sorted order."""
    if not values:
        raise ValueError("no values to take the worst of")
    return max(sorted(values.items()), key=lambda item: item[1])


def sweep_corner(params, signals_mv=SIGNALS_MV):
    rows = []
    for signal_mv in signals_mv:
        try:
            run = sense.simulate(params, signal_mv * 1e-3)
        except sense.NoDecision:
            rows.append((signal_mv, None))
            continue
        rows.append((signal_mv, run))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sense time, droop and trim yield of the sense amplifier model.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="JSON file, corner -> parameters")
    source.add_argument("--runs", help="the model bench's run folder, holding CORNER/model_params.json")
    parser.add_argument("--c-unit", type=float, default=C_UNIT, help="trim unit capacitance (F) for --params")
    parser.add_argument("--sigma-offset", type=float, nargs="+", default=[SIGMA_OFFSET],
                        help="pre-trim offset sigmas (V)")
    parser.add_argument("--codes", type=int, default=CODES_PER_SIDE, help="trim codes a side")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    try:
        if args.runs:
            corners, units = load_runs(args.runs)
        else:
            corners = load_corners(args.params)
            units = {corner: args.c_unit for corner in corners}
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # SENSE TIME AND DROOP
    results = {}
    missing = []
    print(f"{'corner':<8}{'signal_mv':>10}{'sense_ns':>10}{'droop_pct':>11}{'tap1_mv':>10}{'low_peak_mv':>13}")
    for corner, params in corners.items():
        results[corner] = sweep_corner(params)
        for signal_mv, run in results[corner]:
            if run is None:
                missing.append(f"{corner} {signal_mv} mV")
                print(f"{corner:<8}{signal_mv:>10}{'none':>10}")
                continue
            print(f"{corner:<8}{signal_mv:>10}{run.sense_time * 1e9:>10.3f}{run.droop_pct:>11.2f}"
                  f"{run.split_tap1 * 1e3:>10.1f}{run.low_peak * 1e3:>13.1f}")

    # TRIM
    print()
    print(f"{'corner':<8}{'trim_step_mv':>13}{'range_mv':>10}{'sigma_mv':>10}{'offset_yield':>14}")
    yields = {}
    for corner, params in corners.items():
        step = abs(sense.trim_step(params, units[corner]))
        for sigma in args.sigma_offset:
            fraction = noise.offset_yield(sigma, step, args.codes, args.samples, args.seed)
            yields[f"{corner} {sigma * 1e3:g} mV"] = fraction
            print(f"{corner:<8}{step * 1e3:>13.4f}{args.codes * step * 1e3:>10.2f}{sigma * 1e3:>10.2f}"
                  f"{fraction:>14.4f}")

    # FIGURES
    print()
    at_50mv = {corner: run.sense_time for corner, rows in results.items() for mv, run in rows
               if mv == 50 and run is not None}
    droops = {corner: max(run.droop_pct for _, run in rows if run is not None)
              for corner, rows in results.items() if any(run is not None for _, run in rows)}
    if at_50mv:
        corner, value = worst(at_50mv)
        print(f"sense_time_50mv_ns = {value * 1e9:.4f}  ({corner})")
    if droops:
        corner, value = worst(droops)
        print(f"droop_max_pct = {value:.3f}  ({corner})")
    corner, value = worst({name: -fraction for name, fraction in yields.items()})
    print(f"offset_yield_min = {-value:.4f}  ({corner})")

    if missing:
        print(f"error: no decision within the run for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
