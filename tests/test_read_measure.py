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


class PhaseWindows(unittest.TestCase):
    # Select draws 1 uW and the bias share 1.125 uW, so their figures follow the window lengths in ns.
    # The 3.3 V wordline crosses VDD/2 at 4.25 ns between its samples, and PRE rises at 17.9 ns.
    LENGTHS = {"precharge": 6.35, "wl_open": 3.75, "i1": 2.0, "i2_restore": 2.0, "csl": 3.0, "closing": 2.9}

    def check_larger_read(self, result):
        for window, length in self.LENGTHS.items():
            self.assertAlmostEqual(result[f"window_select_{window}_fj"], length, delta=0.02 * length)
            self.assertAlmostEqual(result[f"window_bias_{window}_fj"], 1.125 * length, delta=0.02 * 1.125 * length)

        # 1 uW of sense power from SE2 to CSL, 2 uW of phase power in precharge
        self.assertAlmostEqual(result["window_sense_i2_restore_fj"], 2.0, delta=0.04)
        self.assertAlmostEqual(result["window_phase_precharge_fj"], 12.7, delta=0.254)
        for window in self.LENGTHS:
            if window != "i2_restore":
                self.assertAlmostEqual(result[f"window_sense_{window}_fj"], 0.0, delta=0.2)
            if window != "precharge":
                self.assertAlmostEqual(result[f"window_phase_{window}_fj"], 0.0, delta=0.2)

    def test_known_power_in_each_window(self):
        result = figures("read_windows.txt")
        self.assertAlmostEqual(result["energy_cycle_ns"], 40.0, delta=0.01)
        self.check_larger_read(result)

    def test_windows_of_larger_read_other_order(self):
        # the smaller read has SE2 at 9 ns and 0.2 uW of sense power
        result = figures("read_windows_swapped.txt")
        self.assertAlmostEqual(result["energy_cycle_ns"], 20.0, delta=0.01)
        self.check_larger_read(result)

    def test_windows_add_up_to_read_energy(self):
        for name in ("read_two.txt", "read_two_swapped.txt", "read_right_way.txt", "read_kick.txt",
                     "read_windows.txt", "read_windows_swapped.txt"):
            result = figures(name)
            totals = [result[f"window_{window}_fj"] for window in read_measure.WINDOWS]
            self.assertAlmostEqual(sum(totals), 1e3 * result["energy_pj"], delta=1e-6 * abs(sum(totals)), msg=name)
            blocks = sorted(set(read_measure.BLOCKS.values())) + ["bias"]
            for window, total in zip(read_measure.WINDOWS, totals):
                parts = sum(result[f"window_{block}_{window}_fj"] for block in blocks)
                self.assertAlmostEqual(parts, total, delta=1e-9 + 1e-9 * abs(total), msg=f"{name} {window}")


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

    def test_missing_se2_column_fails(self):
        with self.assertRaisesRegex(read_measure.MeasureError, "lacks se2"):
            read_measure.load(os.path.join(CASES, "read_no_se2_column.txt"))

    def test_missing_se2_edge_in_larger_read_fails(self):
        with self.assertRaisesRegex(read_measure.MeasureError, "no rise of se2"):
            figures("read_no_se2.txt")
        run = subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "read_measure.py"),
             "--wave", os.path.join(CASES, "read_no_se2.txt"), "--vdd", "1.8", "--reads", "2"],
            capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertEqual(run.stdout, "")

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
