#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

from plot_datasheet import CORNERS, ROOT, FigureError, figure_values

OUT = ROOT / "doc" / "datasheet_tables.rst"


class TableError(Exception):
    pass


# RUN FOLDER

def logged(path, name, pick):
    try:
        return pick(figure_values(path, name))
    except FigureError as error:
        raise TableError(str(error)) from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None


def row_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    for entry in csv.DictReader(path.read_text().splitlines()):
        corner = entry["where"].replace(",", " ").split()[0]
        rows.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return rows


# SOURCES

def judged(row, pick):
    def source(run, rows, corner):
        if row not in rows:
            raise TableError(f"values.csv has no row {row}")
        values = rows[row].get(corner)
        return pick(values) if values else None
    return source


def sense_log(name, pick=max):
    return lambda run, rows, corner: logged(run / "spec" / "sense" / f"{corner}_sig_0.05" / "run.log", name, pick)


def model_log(name):
    return lambda run, rows, corner: logged(run / "spec" / "model" / corner / "command.log", name, lambda v: v[0])


def largest_magnitude(values):
    return max(values, key=abs)


# Label, limit, view, format, source. A row with no value at a corner is not judged there.
CHARACTERISTICS = [
    ("Cell signal at SE, worst read", "at least 50 mV", "extracted", "{:.1f} mV", judged("cell_signal", min)),
    ("Signal with the trim at full scale", "at least 50 mV", "extracted", "{:.1f} mV", judged("signal_full_trim", min)),
    ("Sense time, 50 mV", "at most 4 ns (ss)", "extracted", "{:.2f} ns", sense_log("sense_time_ns")),
    ("Sense time, 50 mV", "", "model", "{:.2f} ns", model_log("sense_time_ns")),
    ("Model against transistors", "within 20 %", "model", "{:.1f} %", model_log("sense_time_error_pct")),
    ("Droop, 50 mV", "", "extracted", "{:.1f} %", sense_log("droop_pct")),
    ("Droop, 50 mV", "", "model", "{:.1f} %", model_log("droop_pct")),
    ("Droop, 50 to 200 mV", "at most 20 %", "extracted", "{:.1f} %", judged("droop", max)),
    ("Split at tap 1, 50 mV", "at least 150 mV", "extracted", "{:.1f} mV", judged("split_at_tap1", min)),
    ("Low bitline after restore", "at most 300 mV", "extracted", "{:.0f} mV", judged("restore_low_peak", max)),
    ("Bitlines from VDD/2 at WL rise", "at most 10 mV", "extracted", "{:.1f} mV", judged("precharge_settled", max)),
    ("Offset after calibration, 10 samples", "within 10 mV", "extracted", "{:+.2f} mV",
     judged("offset_after_cal", largest_magnitude)),
    ("Offset before trim, sigma", "reported", "extracted", "{:.2f} mV", judged("offset_before_trim", max)),
    ("Calibration cycles", "at most 40", "extracted", "{:.0f}", judged("cal_cycles", max)),
    ("Trim step", "under 3 mV", "model", "{:.2f} mV", model_log("trim_step_mv")),
    ("Decision noise, rms", "", "model", "{:.0f} uV", model_log("noise_uv")),
    ("Error rate at 30 mV, log10", "at most -6", "model", "{:.0f}", model_log("error_rate_30mv_log10")),
    ("Signal for an error rate of 1e-6", "", "model", "{:.2f} mV", model_log("signal_1e6_mv")),
    ("Signal for an error rate of 1e-9", "", "model", "{:.2f} mV", model_log("signal_1e9_mv")),
]

TYPICAL = [
    ("Read energy, largest read", "at most 0.4 pJ", "extracted", "{:.3f} pJ", judged("read_energy", max)),
    ("Wordline energy, one pulse", "at most 70 fJ", "schematic", "{:.1f} fJ", judged("wordline_pulse_energy", max)),
]

FLOW = [
    ("Route violations", "0", "logic_route", "{:.0f}"),
    ("Worst setup slack, slow and fast, 5 % derate", "at least 0 ns", "logic_setup_slack", "{:.3f} ns"),
    ("Worst hold slack, slow and fast, 5 % derate", "at least 0 ns", "logic_hold_slack", "{:.3f} ns"),
]


# TABLES

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def characteristics(run, rows):
    table = []
    for label, limit, view, form, source in CHARACTERISTICS:
        cells = []
        for corner in CORNERS:
            value = source(run, rows, corner)
            cells.append(form.format(value) if value is not None else "")
        if not any(cells):
            raise TableError(f"{label} ({view}) has no value at any corner")
        table.append([label, limit, view] + cells)
    return list_table(["Parameter", "Limit", "View", *CORNERS], table, [30, 14, 10] + [9] * 5)


def typical(run, rows):
    table = []
    for label, limit, view, form, source in TYPICAL:
        value = source(run, rows, "tt")
        if value is None:
            raise TableError(f"{label} has no value at tt")
        table.append([label, limit, view, form.format(value)])
    for label, limit, row, form in FLOW:
        value = judged(row, max)(run, rows, "tt")
        if value is None:
            raise TableError(f"{row} has no value")
        table.append([label, limit, "flow", form.format(value)])
    return list_table(["Parameter", "Limit", "View", "Value"], table, [40, 16, 10, 12])


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's tables from one sign-off run.")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "brasense"))
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        rows = row_values(run)
        text = "\n".join([
            f".. Generated by doc/figures/datasheet_tables.py from {args.name}. Not edited by hand.",
            "",
            ".. _characteristics:",
            "",
            characteristics(run, rows),
            ".. _typical:",
            "",
            typical(run, rows),
        ])
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: from {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
