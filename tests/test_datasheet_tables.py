import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "figures"))

import datasheet_tables as tables  # noqa: E402

MODEL_FIGURES = ["sense_time_ns", "sense_time_error_pct", "droop_pct", "trim_step_mv", "noise_uv",
                 "error_rate_30mv_log10", "signal_1e6_mv", "signal_1e9_mv"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_run(folder):
    run = Path(folder)
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(tables.CORNERS):
        # The worst value comes first at even corners and last at odd ones.
        signals = [60.0 + index, 55.0 + index, 70.0]
        droops = [12.0, 15.0 + index, 9.0]
        offsets = [1.0, -4.0 - index, 3.0]
        if index % 2:
            signals, droops, offsets = signals[::-1], droops[::-1], offsets[::-1]
        lines += [f"cell_signal,{corner},{value},mV,schematic" for value in signals]
        lines += [f"droop,{corner} sig=0.1,{value},%,schematic" for value in droops]
        lines += [f'offset_after_cal,"{corner} sample {n}",{value},mV,schematic' for n, value in enumerate(offsets)]
        for row in ("split_at_tap1", "restore_low_peak", "precharge_settled", "offset_before_trim", "cal_cycles"):
            lines.append(f"{row},{corner},{index + 1},x,schematic")
        write(run / "spec" / "sense" / f"{corner}_sig_0.05" / "run.log",
              "sense_time_ns = 3.1\ndroop_pct = 11\nsense_time_ns = 3.6\ndroop_pct = 10\n")
        write(run / "spec" / "model" / corner / "command.log",
              "".join(f"{name} = {index + 2.5}\n" for name in MODEL_FIGURES))
    lines += ["signal_full_trim,ss,52.0,mV,schematic", "signal_full_trim,fs,50.5,mV,schematic",
              "read_energy,tt,1.19,pJ,schematic", "wordline_pulse_energy,tt,98.8,fJ,schematic",
              "logic_route,tt,0,,schematic", "logic_setup_slack,tt,0.183,ns,schematic",
              "logic_hold_slack,tt,0.288,ns,schematic"]
    write(run / "spec" / "values.csv", "\n".join(lines) + "\n")
    return run


class TablesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.run = make_run(self.folder.name)
        self.rows = tables.row_values(self.run)

    def tearDown(self):
        self.folder.cleanup()

    def test_worst_in_either_order(self):
        for index, corner in enumerate(tables.CORNERS):
            self.assertEqual(tables.judged("cell_signal", min)(self.run, self.rows, corner), 55.0 + index)
            self.assertEqual(tables.judged("droop", max)(self.run, self.rows, corner), 15.0 + index)
            self.assertEqual(tables.judged("offset_after_cal", tables.largest_magnitude)(self.run, self.rows, corner),
                             -4.0 - index)

    def test_sense_log_takes_the_slowest_case(self):
        self.assertEqual(tables.sense_log("sense_time_ns")(self.run, self.rows, "ss"), 3.6)
        self.assertEqual(tables.sense_log("droop_pct")(self.run, self.rows, "ss"), 11.0)

    def test_row_missing_at_a_corner_is_blank(self):
        self.assertIsNone(tables.judged("signal_full_trim", min)(self.run, self.rows, "tt"))
        self.assertIn("52.0 mV", tables.characteristics(self.run, self.rows))

    def test_tables_written(self):
        out = Path(self.folder.name) / "tables.rst"
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(tables.main([str(self.run), "--name", "a made-up run", "--out", str(out)]), 0)
        text = out.read_text()
        self.assertIn("a made-up run", text)
        self.assertIn("0.183 ns", text)

    def test_missing_log_fails(self):
        (self.run / "spec" / "model" / "ff" / "command.log").unlink()
        out = Path(self.folder.name) / "tables.rst"
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(tables.main([str(self.run), "--name", "x", "--out", str(out)]), 1)
        self.assertIn("command.log", errors.getvalue())
        self.assertFalse(out.exists())

    def test_garbled_figure_fails(self):
        write(self.run / "spec" / "model" / "tt" / "command.log", "sense_time_ns = 3.x\n")
        with self.assertRaises(tables.TableError):
            tables.model_log("sense_time_ns")(self.run, self.rows, "tt")


if __name__ == "__main__":
    unittest.main()
