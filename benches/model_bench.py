#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise, params as measured, sense  # noqa: E402

SIGNAL = 0.05
TRIM_UNITS = 4
SENSE_UNITS = (4, 15)      # trim codes that the sense deck forces
COLUMN_FIGURES = ["bitline_noise_uv", "bl_se_mv", "blb_se_mv", "sn_se_mv", "tap1_ps", "tap2_ps",
                  "c_bl_ff", "c_blb_ff", "c_bl_one_ff", "c_blb_one_ff",
                  "bl_from_bl_mv", "blb_from_bl_mv", "bl_from_blb_mv", "blb_from_blb_mv"]
INJECTED_CHARGE = 1e-15
BLOCK_FIGURES = ["pair_gm_us", "latch_noise_nv", "i1_ua", "i2_ua", "sn_slope_mv_per_ns",
                 "jump_before_0", "jump_middle_0", "jump_after_0",
                 "jump_before_1", "jump_middle_1", "jump_after_1"]
# Storage capacitor of the cell, 1.8 um square MIM with the model's 0.15 um edge on each side
CELL_CAPACITANCE = 2e-15 * (1.8 + 0.3) ** 2
# Bound of the offset_after_cal row. The cal bench fails any part that keeps more after trim, and
# the model bench cannot read the cal bench's own worst, so the bound stands in for it.
RESIDUAL_OFFSET = 10e-3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


# DECKS

def write_deck(work, name, settings, netlist_text):
    """A bench deck on the run's header and netlist, with its .param defaults replaced."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/spice/"):
            continue
        line = line.replace("$ROOT", str(ROOT))
        if line.startswith(".param"):
            for key, value in settings.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}", line)
        body.append(line)
    text = "\n".join(body)

    # The schematic core names the drive's inner nodes through its instance.
    if "xdrive_d1" not in netlist_text:
        text = text.replace("xcore.xdrive_d1", "xcore.xdrive.d1").replace("xcore.xdrive_d2", "xcore.xdrive.d2")
    deck = work / name
    deck.write_text("\n".join([lines[0], f".include {environment('SIGNOFF_HEADER')}",
                               f".include {environment('SIGNOFF_NETLIST')}", text, ""]))
    return deck


def run(work, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"model: ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    errors = [line for line in text.splitlines() if re.match(r"(Error|ERROR)\b", line)]
    if errors:
        raise SystemExit(f"model: ngspice reported {errors[0]!r} on {deck.name}, see {log}")
    return text


# TRANSISTOR FIGURES

def column_parameters(work, netlist_text):
    text = run(work, write_deck(work, "model_column.sp", {}, netlist_text))
    return measured.read_figures(text, COLUMN_FIGURES)


def block_parameters(work, netlist_text, v_ref):
    text = run(work, write_deck(work, "model_blocks.sp", {"vcm": v_ref}, netlist_text))
    return measured.read_figures(text, BLOCK_FIGURES)


def transistor_sense(work, netlist_text):
    text = run(work, write_deck(work, "sense.sp", {"sig": SIGNAL}, netlist_text))
    times = measured.all_values(text, "sense_time_ns")
    droops = measured.all_values(text, "droop_pct")
    if len(times) != 8 or len(droops) != 8:
        raise SystemExit(f"model: the sense deck printed {len(times)} sense times, eight cases expected")
    return max(times), max(droops)


# MODEL

def model_parameters(vdd, temp_c, column, blocks, latch, restore, knee):
    v_ref = (column["bl_se_mv"] + column["blb_se_mv"]) / 2e3
    se_gain, se_offset, tap_gain, tap_offset = measured.sn_jumps(
        [blocks["jump_before_0"], blocks["jump_before_1"]],
        [blocks["jump_middle_0"], blocks["jump_middle_1"]],
        [blocks["jump_after_0"], blocks["jump_after_1"]])
    c_sn = measured.sn_capacitance(blocks["i1_ua"] * 1e-6, blocks["sn_slope_mv_per_ns"] * 1e6)
    c_bl, c_blb, c_couple = measured.capacitance_matrix(
        INJECTED_CHARGE, column["bl_from_bl_mv"] * 1e-3, column["blb_from_bl_mv"] * 1e-3,
        column["bl_from_blb_mv"] * 1e-3, column["blb_from_blb_mv"] * 1e-3)
    values = dict(
        vdd=vdd, temp_c=temp_c, c_bl=c_bl, c_blb=c_blb, c_couple=c_couple,
        c_sn=c_sn, c_sn_tap1=c_sn / tap_gain,
        i1=blocks["i1_ua"] * 1e-6, i2=blocks["i2_ua"] * 1e-6,
        latch_is=latch[0], latch_vt0=latch[1], latch_n=latch[2],
        restore_is=restore[0], restore_vt0=restore[1], restore_n=restore[2],
        t_tap1=column["tap1_ps"] * 1e-12, t_tap2=column["tap2_ps"] * 1e-12,
        v_cm=v_ref, v_sn0=column["sn_se_mv"] * 1e-3,
        se_share_gain=se_gain, se_share_offset=se_offset,
        tap1_share_gain=tap_gain, tap1_share_offset=tap_offset,
        tail_knee=knee[0], tail_knee2=knee[1])
    return values


def trimmed_cases(base, signal, c_unit):
    """The sense deck's eight cases: 4 and 15 trim units on either bitline, either data, offset cancelled."""
    cases = []
    for units in SENSE_UNITS:
        extra = (units - TRIM_UNITS) * c_unit
        if base.c_bl >= base.c_blb:
            trimmed = base.replace(c_bl=base.c_bl + extra)
        else:
            trimmed = base.replace(c_blb=base.c_blb + extra)
        for p in (trimmed, trimmed.replace(c_bl=trimmed.c_blb, c_blb=trimmed.c_bl)):
            trip = sense.trip_signal(p)
            for polarity in (1, -1):
                cases.append((p.replace(v_cm=base.v_cm + polarity * signal / 2), trip + polarity * signal))
    return cases


def main():
    work = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    netlist_text = Path(environment("SIGNOFF_NETLIST")).read_text()

    # PARAMETER DECKS
    column = column_parameters(work, netlist_text)
    v_ref = (column["bl_se_mv"] + column["blb_se_mv"]) / 2e3
    blocks = block_parameters(work, netlist_text, v_ref)
    latch = measured.fit_latch(work, v_ref, temp_c)
    restore = measured.fit_restore(work, vdd, temp_c)
    _, knee = measured.fit_tail_knee(work, "leg_i1.txt")
    _, knee2 = measured.fit_tail_knee(work, "leg_i2.txt")
    values = model_parameters(vdd, temp_c, column, blocks, latch, restore, (knee, knee2))
    base = sense.SenseParams.from_dict(values)

    # SENSE TIME AND DROOP
    c_unit = measured.trim_unit(column["c_bl_ff"], column["c_bl_one_ff"], column["c_blb_ff"],
                                column["c_blb_one_ff"], TRIM_UNITS) * 1e-15
    model_times, model_droops = [], []
    for p, signal in trimmed_cases(base, SIGNAL, c_unit):
        result = sense.simulate(p, signal)
        model_times.append(result.sense_time)
        model_droops.append(result.droop_pct)
    model_time = max(model_times) * 1e9
    model_droop = max(model_droops)
    transistor_time, transistor_droop = transistor_sense(work, netlist_text)
    error_pct = abs(model_time - transistor_time) / transistor_time * 100

    # ERROR RATE
    # The calibration's last decision sees the same noise as the read, so the two noises add. The
    # residual offset is taken at its bound and always against the signal.
    untrimmed = min(base.c_bl, base.c_blb)
    step = abs(sense.trim_step(base.replace(c_bl=untrimmed, c_blb=untrimmed), c_unit))
    ktc = measured.ktc_ratio(column["bitline_noise_uv"] * 1e-6, base.c_bl, base.c_blb, temp_c)
    if not 0.5 < ktc < 2.0:
        raise SystemExit(f"model: the bitline .noise figure is {ktc:.2f} times kT/C, the noise run is wrong")
    sigma, sigma_latch, sigma_cell = measured.decision_noise(
        column["bitline_noise_uv"] * 1e-6, blocks["latch_noise_nv"] * 1e-9, blocks["pair_gm_us"] * 1e-6,
        untrimmed, CELL_CAPACITANCE, temp_c)
    sigma_total = math.sqrt(2.0) * sigma
    rate_30mv = noise.error_rate(0.03, sigma_total, RESIDUAL_OFFSET)
    rate_30mv_log10 = noise.log10_error_rate(0.03, sigma_total, RESIDUAL_OFFSET)
    signal_1e6 = noise.signal_for_error_rate(1e-6, sigma_total, RESIDUAL_OFFSET)
    signal_1e9 = noise.signal_for_error_rate(1e-9, sigma_total, RESIDUAL_OFFSET)

    # RECORD
    (work / "model_params.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "params": values, "c_unit": c_unit,
         "sigma_noise": sigma_total, "trim_step": step}, indent=2) + "\n")
    figures = [
        ("sense_time_ns", model_time),
        ("transistor_sense_time_ns", transistor_time),
        ("sense_time_error_pct", error_pct),
        ("droop_pct", model_droop),
        ("transistor_droop_pct", transistor_droop),
        ("error_rate_30mv", rate_30mv),
        ("error_rate_30mv_log10", rate_30mv_log10),
        ("signal_1e6_mv", signal_1e6 * 1e3),
        ("signal_1e9_mv", signal_1e9 * 1e3),
        ("residual_offset_mv", RESIDUAL_OFFSET * 1e3),
        ("noise_uv", sigma_total * 1e6),
        ("latch_noise_uv", sigma_latch * 1e6),
        ("bitline_noise_uv", column["bitline_noise_uv"]),
        ("ktc_ratio", ktc),
        ("trim_step_mv", step * 1e3),
        ("c_bl_ff", values["c_bl"] * 1e15),
        ("c_blb_ff", values["c_blb"] * 1e15),
        ("c_couple_ff", values["c_couple"] * 1e15),
        ("c_sn_ff", values["c_sn"] * 1e15),
        ("c_sn_tap1_ff", values["c_sn_tap1"] * 1e15),
        ("c_unit_ff", c_unit * 1e15),
        ("i1_ua", values["i1"] * 1e6),
        ("i2_ua", values["i2"] * 1e6),
        ("latch_is_ua", values["latch_is"] * 1e6),
        ("latch_vt0_mv", values["latch_vt0"] * 1e3),
        ("latch_n", values["latch_n"]),
        ("restore_is_ua", values["restore_is"] * 1e6),
        ("restore_vt0_mv", values["restore_vt0"] * 1e3),
        ("restore_n", values["restore_n"]),
        ("tail_knee_mv", values["tail_knee"] * 1e3),
        ("tail_knee2_mv", values["tail_knee2"] * 1e3),
        ("tap1_ps", column["tap1_ps"]),
        ("tap2_ps", column["tap2_ps"]),
        ("v_ref_mv", v_ref * 1e3),
        ("sn_se_mv", column["sn_se_mv"]),
        ("se_share_gain", values["se_share_gain"]),
        ("tap1_share_gain", values["tap1_share_gain"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print("note: noise_uv and the error rates are estimates from .noise, "
          "because ngspice's devices are silent in transient")


if __name__ == "__main__":
    main()
