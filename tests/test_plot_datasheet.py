import contextlib
import io
import json
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "figures"))

import plot_datasheet as sheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STAND_IN = os.path.join(CASES, "model_params_tt.json")
TT_VALUES = json.loads(Path(STAND_IN).read_text())["tt"]
WAVE_HEADER = " time v(bl) v(blb) v(xcore.sn) v(se) v(se2) v(rstb)\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def log(**figures):
    """Figures printed in the given order; a list prints one line a value."""
    lines = ["Circuit: made-up run", "No. of Data Rows : 100"]
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def make_run(folder, samples):
    run = Path(folder)
    write(run / "spec" / "values.csv", "row,where,value,unit,netlist\n"
                                       "sense_time,ss sig=0.05,3.5,ns,schematic\n"
                                       "droop,tt sig=0.05,12,%,extracted\n"
                                       "offset_after_cal,tt sample 1,1,mV,schematic\n")

    # SENSE LOGS
    # The worst case comes first at some corners and last at others.
    for index, corner in enumerate(sheet.CORNERS):
        for signal in sheet.SIGNALS:
            times = [2.0 + index, 2.1 + index, 2.2 + index, 2.9 + index]
            droops = [15.0 + index, 11.0, 12.0, 13.0]
            if index % 2:
                times, droops = times[::-1], droops[::-1]
            write(run / "spec" / "sense" / f"{corner}_sig_{signal}" / "run.log",
                  log(sense_time_ns=times, droop_pct=droops))
            write(run / "spec" / "sense" / f"{corner}_sig_{signal}" / "cells.spice",
                  "* sense_core, extracted by Magic\n")

    # CALIBRATION LOGS
    for index, corner in enumerate(sheet.CORNERS):
        for n in range(1, samples + 1):
            write(run / "spec" / "cal" / f"{corner}_sample_{n}" / "run.log",
                  log(offset_mv=0.1 * n - index, offset_before_mv=-n - index))
            write(run / "spec" / "cal" / f"{corner}_sample_{n}" / "cells.spice", ".subckt sense_core\n")

    # READ ENERGY
    blocks = dict(zip(sheet.ENERGY_BLOCKS, [400.0, 280.0, 200.0, 160.0, 80.0, 40.0, 22.5, -6.0]))
    write(run / "spec" / "read" / "tt" / "post.log", log(energy_pj=1.1765, **blocks))
    return run


class Logs(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.run_folder = make_run(cls.folder.name, sheet.limit("offset_after_cal", "samples"))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_worst_sense_time_in_both_orders(self):
        points = sheet.sense_points(self.run_folder, "sense_time_ns")
        self.assertEqual(points["tt"], [(50.0, 2.9), (100.0, 2.9), (200.0, 2.9)])
        self.assertEqual(points["ss"], [(50.0, 3.9), (100.0, 3.9), (200.0, 3.9)])
        self.assertEqual(points["fs"][0], (50.0, 6.9))

    def test_worst_droop_in_both_orders(self):
        points = sheet.sense_points(self.run_folder, "droop_pct")
        self.assertEqual(points["tt"][0], (50.0, 15.0))
        self.assertEqual(points["ss"][2], (200.0, 16.0))

    def test_slowest_case_follows_deck_order(self):
        folder = self.run_folder / "spec" / "sense"
        self.assertEqual(sheet.slowest_case(folder / "tt_sig_0.05" / "run.log"), ((1, 0), 2.9))
        self.assertEqual(sheet.slowest_case(folder / "ss_sig_0.05" / "run.log"), ((0, 1), 3.9))

    def test_offsets_in_sample_order(self):
        offsets = sheet.offset_samples(self.run_folder, 10)
        before, after = offsets["ss"]
        self.assertEqual(list(before[:3]), [-2.0, -3.0, -4.0])
        self.assertAlmostEqual(after[9], 0.0)
        self.assertAlmostEqual(after[0], -0.9)

    def test_missing_sample_raises(self):
        with self.assertRaises(OSError):
            sheet.offset_samples(self.run_folder, 11)

    def test_read_energy(self):
        blocks, total = sheet.read_energy(self.run_folder)
        self.assertEqual(total, 1.1765)
        self.assertEqual(blocks["energy_precharge_fj"], -6.0)
        self.assertEqual(blocks["energy_timing_fj"], 160.0)

    def test_netlist_named(self):
        self.assertEqual(sheet.transistor_label(self.run_folder, "sense_time"), "transistors, extracted sense core")
        self.assertEqual(sheet.transistor_label(self.run_folder, "offset_after_cal"), "transistors, schematic")
        with self.assertRaises(sheet.FigureError):
            sheet.transistor_label(self.run_folder, "read_energy")

    def test_offset_figure_drawn(self):
        with tempfile.TemporaryDirectory() as out, contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(sheet.main([str(self.run_folder), "--only", "offset_calibration", "--out", out]), 0)
            self.assertTrue(os.path.getsize(os.path.join(out, "offset_calibration.png")) > 0)
        self.assertIn(str(self.run_folder.resolve()), printed.getvalue())

    def test_missing_figures_fail(self):
        with tempfile.TemporaryDirectory() as out, contextlib.redirect_stderr(io.StringIO()) as message:
            self.assertEqual(sheet.main([str(self.run_folder), "--only", "sense_waveforms_ss", "--out", out]), 1)
            self.assertEqual(sheet.main([str(self.run_folder), "--only", "droop_signal", "--out", out]), 1)
            self.assertEqual(sheet.main([str(self.run_folder) + "_none", "--out", out]), 1)
            self.assertEqual(os.listdir(out), [])
        self.assertIn("model_params.json", message.getvalue())
        self.assertIn("sense_wave_", message.getvalue())


class BadLogs(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "run.log"

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_log_raises(self):
        with self.assertRaises(OSError):
            sheet.figure_values(self.path, "sense_time_ns")

    def test_garbled_value_raises(self):
        for text in ("sense_time_ns = 3.1x\n", "sense_time_ns = nan\n", "droop_pct = 3\n"):
            write(self.path, text)
            with self.assertRaises(sheet.FigureError):
                sheet.figure_values(self.path, "sense_time_ns")

    def test_case_count_checked(self):
        write(self.path, log(sense_time_ns=[3.1, 3.2, 3.3]))
        with self.assertRaises(sheet.FigureError):
            sheet.slowest_case(self.path)

    def test_blocks_short_of_total_raise(self):
        run = Path(self.folder.name)
        blocks = dict.fromkeys(sheet.ENERGY_BLOCKS, 50.0)
        write(run / "spec" / "read" / "tt" / "post.log", log(energy_pj=0.8, **blocks))
        with self.assertRaises(sheet.FigureError):
            sheet.read_energy(run)


class Waves(unittest.TestCase):

    def test_rising_edge_skips_the_fall(self):
        # SE falls at 27.5 ns and rises from 28.0 to 28.2 ns, 0 to 1.8 V
        time = np.array([26.0, 27.0, 27.4, 27.6, 28.0, 28.2, 30.0, 37.0]) * 1e-9
        se = np.array([1.8, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 1.8])
        self.assertAlmostEqual(sheet.rising_edge(time, se, *sheet.WAVE_WINDOW) * 1e9, 28.1, places=6)

    def test_no_rising_edge_raises(self):
        time = np.linspace(26e-9, 37e-9, 12)
        with self.assertRaises(sheet.FigureError):
            sheet.rising_edge(time, 1.8 - time * 1e8, *sheet.WAVE_WINDOW)

    def test_wave_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sense_wave_10"
            rows = "".join(f" {n * 1e-9:e} 0.9 0.8 0.4 {n * 0.1:e} 0 1.8\n" for n in range(20))
            write(path, WAVE_HEADER + rows)
            wave = sheet.load_wave(path)
            self.assertAlmostEqual(wave["v(se)"][5], 0.5)
            self.assertAlmostEqual(wave["v(xcore.sn)"][0], 0.4)
            write(path, WAVE_HEADER.replace("v(se2)", "v(se3)") + rows)
            with self.assertRaises(sheet.FigureError):
                sheet.load_wave(path)
            write(path, WAVE_HEADER + rows.replace(" 0.8 ", " 0.8 ? ", 1))
            with self.assertRaises(sheet.FigureError):
                sheet.load_wave(path)


class ModelParams(unittest.TestCase):

    def test_stand_in_by_corner(self):
        params = sheet.model_params("unused", STAND_IN)
        self.assertEqual(list(params), ["tt"])
        self.assertAlmostEqual(params["tt"]["c_bl"], 90e-15)

    def test_run_format_and_wrong_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.json"
            write(path, json.dumps({"corner": "ss", "params": TT_VALUES}))
            self.assertEqual(list(sheet.model_params("unused", path)), ["ss"])
            write(path, json.dumps({"corner": "hot", "params": TT_VALUES}))
            with self.assertRaises(sheet.FigureError):
                sheet.model_params("unused", path)

    def test_run_needs_every_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder) / "spec" / "model" / "tt" / "model_params.json",
                  json.dumps({"corner": "tt", "params": TT_VALUES}))
            with self.assertRaises(OSError):
                sheet.model_params(folder, None)

    def test_curves_take_the_worse_sign(self):
        from model import sense

        # A heavier BLB makes the two signs differ.
        values = dict(TT_VALUES, c_blb=120e-15)
        params = sense.SenseParams.from_dict(values)
        high, low = sense.simulate(params, 0.05), sense.simulate(params, -0.05)
        self.assertNotAlmostEqual(high.sense_time, low.sense_time, delta=1e-12)
        saved = sheet.MODEL_SIGNALS
        sheet.MODEL_SIGNALS = np.array([0.05])
        try:
            signal, sense_ns, droop = sheet.model_curves({"ss": values})["ss"]
        finally:
            sheet.MODEL_SIGNALS = saved
        self.assertEqual(list(signal), [50.0])
        self.assertAlmostEqual(sense_ns[0], max(high.sense_time, low.sense_time) * 1e9, places=9)
        self.assertAlmostEqual(droop[0], max(high.droop_pct, low.droop_pct), places=9)

    def test_model_rejects_unknown_parameter(self):
        with self.assertRaises(sheet.FigureError):
            sheet.model_curves({"tt": dict(TT_VALUES, c_stray=1e-15)})


if __name__ == "__main__":
    unittest.main()
