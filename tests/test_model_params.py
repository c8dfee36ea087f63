import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import ekv, params  # noqa: E402


def write_sweep(path, x, y):
    rows = "\n".join(f" {a:.8e}  {b:.8e}" for a, b in zip(x, y))
    Path(path).write_text(" v-sweep  current\n" + rows + "\n")


class FigureTest(unittest.TestCase):
    def test_last_value_of_each_name(self):
        text = "c_bl_ff = 96.1\nnoise\nc_bl_ff = 97.5\ntap1_ps = 897.5\n"
        found = params.read_figures(text, ["c_bl_ff", "tap1_ps"])
        self.assertEqual(found, {"c_bl_ff": 97.5, "tap1_ps": 897.5})

    def test_missing_or_empty_figure_fails(self):
        with self.assertRaisesRegex(ValueError, "tap1_ps"):
            params.read_figures("c_bl_ff = 96.1\ntap1_ps = \n", ["c_bl_ff", "tap1_ps"])

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(ValueError, "not a number"):
            params.read_figures("c_bl_ff = 9x6\n", ["c_bl_ff"])
        with self.assertRaisesRegex(ValueError, "not finite"):
            params.read_figures("c_bl_ff = nan\n", ["c_bl_ff"])

    def test_every_value_in_order(self):
        text = "sense_time_ns = 3.5\nsense_time_ns = 3.7\nsense_time_ns = 3.6\n"
        self.assertEqual(params.all_values(text, "sense_time_ns"), [3.5, 3.7, 3.6])
        with self.assertRaises(ValueError):
            params.all_values(text, "droop_pct")


class SweepTest(unittest.TestCase):
    def test_missing_and_garbled_sweeps_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                params.read_sweep(Path(folder) / "none.txt")
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text(" v-sweep current\n 0.0 1e-6\n 0.1 abc\n")
            with self.assertRaises(ValueError):
                params.read_sweep(garbled)
            short = Path(folder) / "short.txt"
            write_sweep(short, [0.0, 0.1], [1e-6, 2e-6])
            with self.assertRaisesRegex(ValueError, "at least 6"):
                params.read_sweep(short)

    def test_latch_law_recovered_from_its_sweeps(self):
        known = (3.0e-6, 0.47, 1.2)
        v_cm, temp_c = 0.81, 85.0
        ut = ekv.thermal_voltage(temp_c)
        with tempfile.TemporaryDirectory() as folder:
            for name, (gate, drain) in params.LATCH_SWEEPS.items():
                source = np.arange(0.0, v_cm, 0.005)
                current = ekv.drain_current(v_cm + gate, source, v_cm + drain, *known, ut)
                write_sweep(Path(folder) / name, source, current)
            fitted = params.fit_latch(folder, v_cm, temp_c)
            Path(folder, "latch_gate100_drain0.txt").unlink()
            with self.assertRaises(FileNotFoundError):
                params.fit_latch(folder, v_cm, temp_c)
        self.assertAlmostEqual(fitted[0] / known[0], 1.0, places=3)
        self.assertAlmostEqual(fitted[1], known[1], places=4)
        self.assertAlmostEqual(fitted[2], known[2], places=4)

    def test_restore_law_recovered_in_mirrored_voltages(self):
        known = (0.6e-6, 0.59, 1.25)
        vdd, temp_c = 1.62, 85.0
        ut = ekv.thermal_voltage(temp_c)
        with tempfile.TemporaryDirectory() as folder:
            for name, fraction in params.RESTORE_SWEEPS.items():
                drain = np.arange(0.0, vdd + 1e-9, 0.01)
                current = ekv.pmos_current(fraction * vdd, vdd, drain, *known, ut, vdd)
                write_sweep(Path(folder) / name, drain, current)
            fitted = params.fit_restore(folder, vdd, temp_c)
        self.assertAlmostEqual(fitted[0] / known[0], 1.0, places=3)
        self.assertAlmostEqual(fitted[1], known[1], places=4)

    def test_tail_knee(self):
        with tempfile.TemporaryDirectory() as folder:
            level = np.arange(0.0, 0.6001, 0.01)
            write_sweep(Path(folder) / "leg_i1.txt", level, 28e-6 * np.tanh(level / 0.17))
            saturated, knee = params.fit_tail_knee(folder)
        self.assertAlmostEqual(knee, 0.17, places=4)
        self.assertAlmostEqual(saturated / 28e-6, 1.0, places=4)


class ChargeSharingTest(unittest.TestCase):
    def test_gains_and_offsets_either_order(self):
        before = [0.75, 0.5]
        middle = [0.43 * v + 0.07 for v in before]
        after = [0.52 * v + 0.03 for v in middle]
        for order in (slice(None), slice(None, None, -1)):
            gains = params.sn_jumps(before[order], middle[order], after[order])
            for got, want in zip(gains, (0.43, 0.07, 0.52, 0.03)):
                self.assertAlmostEqual(got, want, places=9)

    def test_runs_too_close_fail(self):
        with self.assertRaisesRegex(ValueError, "50 mV"):
            params.sn_jumps([0.5, 0.49], [0.3, 0.29], [0.2, 0.19])
        with self.assertRaisesRegex(ValueError, "gain"):
            params.sn_jumps([0.75, 0.5], [0.2, 0.4], [0.1, 0.2])

    def test_capacitance_from_fall_rate(self):
        self.assertAlmostEqual(params.sn_capacitance(28e-6, 1.1e9), 25.45e-15, delta=0.01e-15)
        with self.assertRaises(ValueError):
            params.sn_capacitance(28e-6, -1.1e9)


class BitlineTest(unittest.TestCase):
    def responses(self, c_bl, c_blb, couple, charge=1e-15):
        matrix = np.array([[c_bl + couple, -couple], [-couple, c_blb + couple]])
        response = charge * np.linalg.inv(matrix)
        return response[0, 0], response[1, 0], response[0, 1], response[1, 1]

    def test_matrix_recovered_in_both_orders(self):
        got = params.capacitance_matrix(1e-15, *self.responses(90e-15, 100e-15, 5e-15))
        for value, want in zip(got, (90e-15, 100e-15, 5e-15)):
            self.assertAlmostEqual(value / want, 1.0, places=9)
        swapped = params.capacitance_matrix(1e-15, *self.responses(100e-15, 90e-15, 5e-15))
        self.assertAlmostEqual(swapped[0] / 100e-15, 1.0, places=9)
        self.assertAlmostEqual(swapped[1] / 90e-15, 1.0, places=9)

    def test_still_bitline_fails(self):
        with self.assertRaises(ValueError):
            params.capacitance_matrix(1e-15, 0.0, 0.0, 0.0, 0.01)

    def test_trim_unit_on_either_side(self):
        self.assertAlmostEqual(params.trim_unit(96.1, 96.1, 102.8, 97.5), (102.8 - 97.5) / 3)
        self.assertAlmostEqual(params.trim_unit(102.8, 97.5, 96.1, 96.1), (102.8 - 97.5) / 3)
        with self.assertRaises(ValueError):
            params.trim_unit(96.1, 96.1, 97.5, 97.5)


class NoiseTest(unittest.TestCase):
    def test_ktc_ratio_is_one_for_kt_over_c(self):
        kt = ekv.BOLTZMANN * 300.0
        bitline = math.sqrt(kt / 90e-15 + kt / 100e-15)
        self.assertAlmostEqual(params.ktc_ratio(bitline, 90e-15, 100e-15, 300.0 - 273.15), 1.0, places=9)
        self.assertAlmostEqual(params.ktc_ratio(2 * bitline, 90e-15, 100e-15, 300.0 - 273.15), 4.0, places=9)

    def test_latch_noise_over_its_bandwidth(self):
        # 20 nV per root Hz over 1/(4 tau), tau = 100 fF / 200 uS = 0.5 ns: 20e-9 * sqrt(0.5e9) = 447 uV
        total, latch, cell = params.decision_noise(1e-9, 20e-9, 100e-6, 100e-15, 1e-18, 27.0)
        self.assertAlmostEqual(latch, 20e-9 * math.sqrt(0.5e9), delta=1e-9)
        self.assertLess(cell, 1e-6)
        doubled = params.decision_noise(1e-9, 20e-9, 100e-6, 200e-15, 1e-18, 27.0)[1]
        self.assertAlmostEqual(latch / doubled, math.sqrt(2.0), places=6)
        with self.assertRaises(ValueError):
            params.decision_noise(1e-9, -20e-9, 100e-6, 100e-15, 1e-18, 27.0)


if __name__ == "__main__":
    unittest.main()
