import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import read_measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def figures(name, reads=2):
    return read_measure.measure(read_measure.load(os.path.join(CASES, name)), VDD, reads)


class KnownAnswers(unittest.TestCase):

    def test_signal_signed_toward_stored_data(self):
        result = figures("read_two.txt")
        self.assertAlmostEqual(result["worst_signal_mv"], -60.0, delta=0.5)

    def test_signal_right_way_for_both_data(self):
        result = figures("read_right_way.txt")
        self.assertAlmostEqual(result["worst_signal_mv"], 70.0, delta=0.5)

    def test_largest_read_energy(self):
        # sense 300 fJ, select buffers 20 fJ, a sixteenth of 360 fJ of bias
        result = figures("read_two.txt")
        self.assertAlmostEqual(result["energy_pj"], 0.3425, delta=0.3425 * 0.02)
        self.assertAlmostEqual(result["energy_sense_fj"], 300.0, delta=15.0)
        self.assertAlmostEqual(result["energy_cycle_ns"], 40.0, delta=0.01)

    def test_largest_read_energy_other_order(self):
        result = figures("read_two_swapped.txt")
        self.assertAlmostEqual(result["energy_pj"], 0.3425, delta=0.3425 * 0.02)
        self.assertAlmostEqual(result["energy_cycle_ns"], 20.0, delta=0.01)
        self.assertAlmostEqual(result["worst_signal_mv"], -60.0, delta=0.5)

    def test_rail_taking_energy_back_is_netted(self):
        result = figures("read_right_way.txt")
        self.assertAlmostEqual(result["energy_pj"], 0.2425, delta=0.2425 * 0.02)
        self.assertAlmostEqual(result["energy_mean_pj"], 0.1925, delta=0.1925 * 0.02)

    def test_select_inputs_counted(self):
        result = figures("read_two.txt")
        self.assertAlmostEqual(result["energy_select_fj"], 20.0, delta=1.0)
        self.assertAlmostEqual(result["energy_vdd_rail_fj"], 320.0, delta=5.0)

    def test_bias_shared_by_sixteen_columns(self):
        result = figures("read_two.txt")
        self.assertAlmostEqual(result["energy_bias_share_fj"], 22.5, delta=0.5)
        self.assertAlmostEqual(result["bias_static_ua"], 10.0, delta=0.2)

    def test_precharge_drop(self):
        result = figures("read_two.txt")
        self.assertAlmostEqual(result["precharge_drop_mv"], 50.0, delta=0.5)

    def test_precharge_drop_after_eq_falls(self):
        # 80 mV inside the window, 160 mV before EQ falls and after WL rises
        result = figures("read_kick.txt")
        self.assertAlmostEqual(result["precharge_drop_mv"], 80.0, delta=0.5)

    def test_restore_overlap(self):
        self.assertAlmostEqual(figures("read_two.txt")["restore_overlap_ns"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures("read_right_way.txt")["restore_overlap_ns"], 1.0, delta=0.21)


class BadInputs(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(read_measure.MeasureError):
            read_measure.load(os.path.join(CASES, "no_such_wave.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(read_measure.MeasureError):
            read_measure.load(os.path.join(CASES, "read_garbled.txt"))

    def test_missing_wordline_fails(self):
        with self.assertRaises(read_measure.MeasureError):
            figures("read_no_wordline.txt")

    def test_wrong_read_count_fails(self):
        with self.assertRaises(read_measure.MeasureError):
            figures("read_two.txt", reads=32)

    def test_command_exits_non_zero_and_prints_nothing(self):
        run = subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "read_measure.py"),
             "--wave", os.path.join(CASES, "read_garbled.txt"), "--vdd", "1.8", "--reads", "2"],
            capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")

    def test_command_without_supply_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
        run = subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "read_measure.py"),
             "--wave", os.path.join(CASES, "read_two.txt"), "--reads", "2"],
            capture_output=True, text=True, env=environment)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
