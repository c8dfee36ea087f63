import contextlib
import dataclasses
import io
import json
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import ekv, noise, sense, sweep  # noqa: E402  (before numpy, which reads the thread settings)
import numpy as np  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL_FILE = os.path.join(CASES, "model_params_tt.json")

with open(TYPICAL_FILE) as handle:
    TYPICAL = sense.SenseParams.from_dict(json.load(handle)["tt"])

# SQUARE-LAW SETUP
# n = 1 so that the EKV law's strong inversion is the thesis's square law, a small SN capacitance
# because the thesis has none, and a common mode high enough that SN stays clear of the tail's knee.
VT = 0.40
C_BL = 90e-15
SIGNAL = 0.05
V_CM = 1.4
UT = ekv.thermal_voltage(27.0)
BETA = sense.square_law_beta(TYPICAL.replace(latch_n=1.0))
I_ONE = 0.5 * BETA * VT ** 2  # normalized current 0.5, the thesis's choice in section 6.7


def square_law(current, c_bl=C_BL, i2=0.0, t_tap1=50e-9):
    v_sn0 = sense.thesis_source_start(V_CM - SIGNAL / 2.0, BETA, VT, current, SIGNAL, c_bl)
    return TYPICAL.replace(c_bl=c_bl, c_blb=c_bl, c_sn=0.1e-15, c_sn_tap1=0.1e-15, i1=current, i2=i2, latch_vt0=VT,
                           latch_n=1.0, t_tap1=t_tap1, t_tap2=60e-9, v_cm=V_CM, v_sn0=v_sn0,
                           se_share_gain=1.0, se_share_offset=0.0, tap1_share_gain=1.0,
                           tap1_share_offset=0.0)


class ThesisKnownAnswers(unittest.TestCase):

    def test_saturation_time_one_level(self):
        model = sense.split_time(square_law(I_ONE), SIGNAL, VT, t_end=3e-9)
        thesis = sense.thesis_saturation_time(C_BL, BETA, VT, I_ONE, SIGNAL)
        self.assertAlmostEqual(model / thesis, 1.0, delta=0.03)

    def test_half_saturation_split_one_level(self):
        model_time = sense.split_time(square_law(I_ONE), SIGNAL, VT / 2.0, t_end=3e-9)
        thesis_split = sense.thesis_split(model_time, C_BL, BETA, VT, I_ONE, SIGNAL)
        self.assertAlmostEqual(thesis_split / (VT / 2.0), 1.0, delta=0.03)

    def test_two_levels_normalized_table(self):
        # thesis section 7.4, table 7.3: I1 = 0.5, I2 = 1, v = 0.05, split Vt/2 at the switch
        total = sense.thesis_two_level_saturation_time(1.0, 1.0, 1.0, 0.5, 1.5, 0.05, 2.0)
        self.assertAlmostEqual(total, 3.89, delta=0.01)
        total = sense.thesis_two_level_saturation_time(1.0, 1.0, 1.0, 0.5, 1.5, 0.05, 4.0)
        self.assertAlmostEqual(total, 3.45, delta=0.01)

    def test_saturation_time_two_levels(self):
        # I2 added where the thesis's split reaches Vt/2 (section 7.1)
        switch = sense.split_time(square_law(I_ONE), SIGNAL, VT / 2.0, t_end=3e-9)
        params = square_law(I_ONE, i2=2.0 * I_ONE, t_tap1=switch)
        model = sense.split_time(params, SIGNAL, VT, t_end=3e-9)
        thesis = sense.thesis_two_level_saturation_time(C_BL, BETA, VT, I_ONE, 3.0 * I_ONE, SIGNAL, 2.0)
        self.assertAlmostEqual(model / thesis, 1.0, delta=0.03)


class FactorOfTwo(unittest.TestCase):

    def test_double_current_is_faster(self):
        single = sense.split_time(square_law(I_ONE), SIGNAL, VT, t_end=3e-9)
        double = sense.split_time(square_law(2.0 * I_ONE), SIGNAL, VT, t_end=3e-9)
        self.assertLess(double, 0.8 * single)

    def test_double_bitline_is_slower(self):
        single = sense.split_time(square_law(I_ONE), SIGNAL, VT, t_end=3e-9)
        double = sense.split_time(square_law(I_ONE, c_bl=2.0 * C_BL), SIGNAL, VT, t_end=3e-9)
        self.assertAlmostEqual(double / single, 2.0, delta=0.1)

    def test_known_answer_catches_factor_of_two(self):
        model = sense.split_time(square_law(I_ONE), SIGNAL, VT, t_end=3e-9)
        for wrong in (sense.thesis_saturation_time(2.0 * C_BL, BETA, VT, I_ONE, SIGNAL),
                      sense.thesis_saturation_time(C_BL, BETA, VT, 2.0 * I_ONE, SIGNAL),
                      sense.thesis_saturation_time(C_BL, 2.0 * BETA, VT, I_ONE, SIGNAL)):
            self.assertGreater(abs(model / wrong - 1.0), 0.1)

    def test_typical_sense_time_and_bitline(self):
        base = sense.simulate(TYPICAL, SIGNAL)
        heavy = sense.simulate(TYPICAL.replace(c_bl=2 * TYPICAL.c_bl, c_blb=2 * TYPICAL.c_blb), SIGNAL)
        self.assertGreater(base.sense_time, 1.5e-9)
        self.assertLess(base.sense_time, 3.5e-9)
        self.assertGreater(heavy.sense_time, 1.08 * base.sense_time)
        self.assertGreater(heavy.droop_pct, base.droop_pct)

    def test_split_at_tap1_follows_i1(self):
        base = sense.split_at_tap1(TYPICAL, SIGNAL)
        double = sense.split_at_tap1(TYPICAL.replace(i1=2 * TYPICAL.i1), SIGNAL)
        self.assertGreater(double, 1.5 * base)


class Polarity(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.positive = sense.simulate(TYPICAL, SIGNAL)
        cls.negative = sense.simulate(TYPICAL, -SIGNAL)

    def test_positive_signal_puts_bl_high(self):
        self.assertEqual(self.positive.high_side, "BL")
        self.assertGreater(self.positive.v1[-1], 0.9 * TYPICAL.vdd)
        self.assertLess(self.positive.v2[-1], 0.1 * TYPICAL.vdd)
        self.assertGreater(self.positive.split_tap1, 0)

    def test_negative_signal_puts_blb_high(self):
        self.assertEqual(self.negative.high_side, "BLB")
        self.assertGreater(self.negative.v2[-1], 0.9 * TYPICAL.vdd)
        self.assertLess(self.negative.v1[-1], 0.1 * TYPICAL.vdd)
        self.assertLess(self.negative.split_tap1, 0)

    def test_equal_bitlines_are_symmetric(self):
        self.assertAlmostEqual(self.negative.sense_time, self.positive.sense_time, delta=1e-12)
        self.assertAlmostEqual(self.negative.droop_pct, self.positive.droop_pct, delta=1e-3)
        self.assertAlmostEqual(self.negative.split_tap1, -self.positive.split_tap1, delta=1e-6)

    def test_droop_is_taken_on_the_high_side(self):
        run = self.negative
        before = run.t <= TYPICAL.t_tap2
        expected = (run.v2[0] - run.v2[before].min()) / (TYPICAL.vdd / 2) * 100
        self.assertAlmostEqual(run.droop_pct, expected, delta=0.05)
        self.assertGreater(run.droop_pct, 1.0)

    def test_trip_moves_toward_the_heavier_bitline(self):
        # the heavier bitline falls slower in common mode, so it wins with less signal
        unit = 4 * 2.3e-15
        heavy_bl = sense.trip_signal(TYPICAL.replace(c_bl=TYPICAL.c_bl + unit))
        heavy_blb = sense.trip_signal(TYPICAL.replace(c_blb=TYPICAL.c_blb + unit))
        self.assertLess(heavy_bl, -1e-3)
        self.assertAlmostEqual(heavy_blb, -heavy_bl, delta=1e-5)
        self.assertAlmostEqual(sense.split_at_tap1(TYPICAL.replace(c_bl=TYPICAL.c_bl + unit), heavy_bl), 0.0,
                               delta=1e-6)


class BadInput(unittest.TestCase):

    def assertNames(self, name, **changes):
        with self.assertRaises(ValueError) as caught:
            TYPICAL.replace(**changes)
        self.assertIn(name, str(caught.exception))

    def test_negative_capacitance(self):
        self.assertNames("c_blb", c_blb=-90e-15)
        self.assertNames("c_sn", c_sn=0.0)

    def test_not_a_number(self):
        self.assertNames("i1", i1=float("nan"))
        self.assertNames("restore_is", restore_is=float("inf"))

    def test_tap_order(self):
        self.assertNames("t_tap2", t_tap1=2e-9, t_tap2=1e-9)
        self.assertNames("t_tap1", t_tap1=0.0)

    def test_slope_factor_and_common_mode(self):
        self.assertNames("latch_n", latch_n=0.9)
        self.assertNames("restore_n", restore_n=3.5)
        self.assertNames("v_cm", v_cm=1.8)
        self.assertNames("i2", i2=-1e-6)

    def test_no_decision_raises(self):
        # restore never comes, so the NMOS latch alone cannot reach 90 % of VDD
        late = TYPICAL.replace(t_tap2=20e-9)
        with self.assertRaises(sense.NoDecision):
            sense.sense_time(late, SIGNAL, t_end=4e-9)
        with self.assertRaises(sense.NoDecision):
            sense.droop_pct(TYPICAL, SIGNAL, t_end=1.5e-9)

    def test_zero_signal_has_no_side(self):
        with self.assertRaises(ValueError):
            sense.simulate(TYPICAL, 0.0)

    def test_parameter_file_errors(self):
        with self.assertRaises(ValueError):
            sense.SenseParams.from_dict({"vdd": 1.8})
        values = dataclasses.asdict(TYPICAL)
        values["c_bitline"] = 1e-15
        with self.assertRaises(ValueError):
            sense.SenseParams.from_dict(values)
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "garbled.json")
            with open(garbled, "w") as handle:
                handle.write('{"tt": {"vdd": 1.8,')
            negative = os.path.join(folder, "negative.json")
            with open(negative, "w") as handle:
                json.dump({"tt": dict(dataclasses.asdict(TYPICAL), c_sn=-1e-15)}, handle)
            with self.assertRaises(ValueError):
                sweep.load_corners(garbled)
            with self.assertRaises(ValueError) as caught:
                sweep.load_corners(negative)
            self.assertIn("c_sn", str(caught.exception))
            with self.assertRaises(ValueError):
                sweep.load_corners(os.path.join(folder, "missing.json"))
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(sweep.main(["--params", garbled]), 2)
            self.assertIn("garbled.json", errors.getvalue())

    def test_parameter_file_loads(self):
        corners = sweep.load_corners(TYPICAL_FILE)
        self.assertEqual(list(corners), ["tt"])
        self.assertEqual(corners["tt"].c_bl, 90e-15)


class Ekv(unittest.TestCase):
    I_S, VT0, N = 3e-6, 0.40, 1.35

    def current(self, vg, vs=0.0, vd=1.8):
        return ekv.drain_current(vg, vs, vd, self.I_S, self.VT0, self.N, UT)

    def test_weak_inversion_asymptote(self):
        vg = 0.0
        expected = self.I_S * math.exp(((vg - self.VT0) / self.N) / UT)
        self.assertAlmostEqual(self.current(vg) / expected, 1.0, delta=0.01)
        slope = math.log(self.current(0.02) / self.current(0.0)) / 0.02
        self.assertAlmostEqual(slope * self.N * UT, 1.0, delta=0.01)

    def test_strong_inversion_asymptote(self):
        vg = 1.8
        expected = self.I_S / 4.0 * (((vg - self.VT0) / self.N) / UT) ** 2
        self.assertAlmostEqual(self.current(vg) / expected, 1.0, delta=0.01)

    def test_drain_and_source_swap(self):
        forward = self.current(1.2, vs=0.1, vd=0.5)
        reverse = self.current(1.2, vs=0.5, vd=0.1)
        self.assertGreater(forward, 0)
        self.assertAlmostEqual(forward, -reverse, delta=abs(forward) * 1e-12)
        self.assertEqual(self.current(1.2, vs=0.3, vd=0.3), 0.0)

    def test_pmos_mirrors_about_vdd(self):
        vdd = 1.8
        # gate at 0 V, drain low: full drive, current into the drain
        on = ekv.pmos_current(0.0, vdd, 0.2, self.I_S, self.VT0, self.N, UT, vdd)
        self.assertAlmostEqual(on, ekv.drain_current(vdd, 0.0, vdd - 0.2, self.I_S, self.VT0, self.N, UT), delta=0)
        off = ekv.pmos_current(vdd, vdd, 0.2, self.I_S, self.VT0, self.N, UT, vdd)
        self.assertGreater(on, 1e-4)
        self.assertLess(off, 1e-9)

    def test_fit_recovers_parameters(self):
        vg = np.concatenate([np.linspace(0.0, 1.8, 37)] * 2)
        vs = np.repeat([0.0, 0.2], 37)
        vd = np.full(vg.size, 1.8)
        current = ekv.drain_current(vg, vs, vd, self.I_S, self.VT0, self.N, UT)
        i_s, vt0, n = ekv.fit_ekv(vg, vs, vd, current, UT)
        self.assertAlmostEqual(i_s / self.I_S, 1.0, delta=1e-3)
        self.assertAlmostEqual(vt0, self.VT0, delta=1e-4)
        self.assertAlmostEqual(n, self.N, delta=1e-4)

    def test_fit_recovers_other_parameters(self):
        vg = np.linspace(0.0, 1.8, 40)
        vd = np.linspace(0.1, 1.8, 40)[::-1]
        current = ekv.drain_current(vg, 0.0, vd, 1e-7, 0.7, 1.6, UT)
        i_s, vt0, n = ekv.fit_ekv(vg, np.zeros(40), vd, current, UT)
        self.assertAlmostEqual(i_s / 1e-7, 1.0, delta=1e-3)
        self.assertAlmostEqual(vt0, 0.7, delta=1e-4)
        self.assertAlmostEqual(n, 1.6, delta=1e-4)

    def test_fit_rejects_bad_sweeps(self):
        with self.assertRaises(ValueError):
            ekv.fit_ekv([0.5, 1.0, 1.5], [0, 0, 0], [1.8, 1.8, 1.8], [1e-6, 1e-5, 1e-4], UT)
        vg = np.linspace(0.0, 1.8, 20)
        current = ekv.drain_current(vg, 0.0, 1.8, self.I_S, self.VT0, self.N, UT)
        current[5] = float("nan")
        with self.assertRaises(ValueError):
            ekv.fit_ekv(vg, np.zeros(20), np.full(20, 1.8), current, UT)
        current[5] = -1e-9
        with self.assertRaises(ValueError):
            ekv.fit_ekv(vg, np.zeros(20), np.full(20, 1.8), current, UT)


class ErrorRate(unittest.TestCase):

    def test_plain_gaussian_without_offset(self):
        for signal in (0.5e-3, 3e-3, 10e-3):
            expected = 0.5 * math.erfc(signal / (2e-3 * math.sqrt(2.0)))
            self.assertAlmostEqual(noise.error_rate(signal, 2e-3, 0.0) / expected, 1.0, delta=1e-9)

    def test_offset_against_the_signal_known_answer(self):
        # 1 mV of noise and 10 mV of offset leave 20 sigma of margin at 30 mV
        expected = 0.5 * math.erfc(20.0 / math.sqrt(2.0))
        for signal in (30e-3, -30e-3):
            self.assertAlmostEqual(noise.error_rate(signal, 1e-3, 10e-3) / expected, 1.0, delta=1e-9)
        self.assertAlmostEqual(noise.error_rate(10e-3, 1e-3, 10e-3), 0.5, delta=1e-12)
        self.assertAlmostEqual(noise.error_rate(8e-3, 1e-3, 10e-3), 1.0 - 0.5 * math.erfc(2.0 / math.sqrt(2.0)),
                               delta=1e-12)

    def test_offset_never_helps(self):
        for small, large in ((2e-3, 10e-3), (10e-3, 2e-3)):
            for signal in (5e-3, 15e-3, 30e-3, -15e-3):
                rates = {offset: noise.error_rate(signal, 1e-3, offset) for offset in (small, large)}
                self.assertGreater(rates[max(small, large)], rates[min(small, large)])
                self.assertGreaterEqual(rates[min(small, large)], noise.error_rate(signal, 1e-3, 0.0))

    def test_monotonic_in_signal(self):
        rates = [noise.error_rate(s, 2e-3, 3e-3) for s in np.linspace(0.0, 30e-3, 31)]
        self.assertTrue(all(later < earlier for earlier, later in zip(rates, rates[1:])))
        self.assertEqual(noise.error_rate(-5e-3, 2e-3, 3e-3), noise.error_rate(5e-3, 2e-3, 3e-3))

    def test_signal_for_error_rate(self):
        signal = noise.signal_for_error_rate(1e-6, 2e-3, 0.0)
        self.assertAlmostEqual(signal / (2e-3 * 4.753424), 1.0, delta=1e-5)
        signal = noise.signal_for_error_rate(1e-6, 1e-3, 10e-3)
        self.assertAlmostEqual(signal, 10e-3 + 4.753424e-3, delta=1e-8)
        signal = noise.signal_for_error_rate(1e-9, 1e-3, 10e-3)
        self.assertAlmostEqual(signal, 10e-3 + 5.997807e-3, delta=1e-8)
        self.assertAlmostEqual(noise.error_rate(signal, 1e-3, 10e-3) / 1e-9, 1.0, delta=1e-6)

    def test_log_known_answer(self):
        # 20 sigma and 40 sigma of margin, from the tail's asymptotic series; the second underflows
        for sigma, z in ((1e-3, 20.0), (0.5e-3, 40.0)):
            series = 1 - z ** -2 + 3 * z ** -4 - 15 * z ** -6 + 105 * z ** -8
            expected = (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10.0)
            self.assertAlmostEqual(noise.log10_error_rate(30e-3, sigma, 10e-3), expected, delta=1e-6)
        self.assertEqual(noise.error_rate(30e-3, 0.5e-3, 10e-3), 0.0)
        self.assertAlmostEqual(noise.log10_error_rate(12e-3, 1e-3, 10e-3),
                               math.log10(noise.error_rate(12e-3, 1e-3, 10e-3)), places=9)

    def test_bad_arguments(self):
        cases = ((0.0, 1e-3), (-1e-3, 1e-3), (float("nan"), 0.0), (float("inf"), 0.0),
                 (2e-3, -1e-3), (2e-3, float("nan")), (2e-3, float("inf")))
        for sigma, offset in cases:
            with self.assertRaises(ValueError):
                noise.error_rate(30e-3, sigma, offset)
            with self.assertRaises(ValueError):
                noise.log10_error_rate(30e-3, sigma, offset)
            with self.assertRaises(ValueError):
                noise.signal_for_error_rate(1e-6, sigma, offset)
        for signal in (float("nan"), float("inf")):
            with self.assertRaises(ValueError):
                noise.error_rate(signal, 1e-3, 10e-3)
        for target in (0.0, 0.5, float("nan")):
            with self.assertRaises(ValueError):
                noise.signal_for_error_rate(target, 1e-3, 10e-3)

    def test_offset_yield_known_answer(self):
        sigma, step = 3.9e-3, 1.5e-3
        samples = 20000
        for codes in (0, 2):
            covered = (codes + 0.5) * step
            expected = math.erf(covered / (sigma * math.sqrt(2)))
            spread = math.sqrt(expected * (1 - expected) / samples)
            result = noise.offset_yield(sigma, step, codes, samples, 7)
            self.assertAlmostEqual(result, expected, delta=4 * spread)
        self.assertEqual(noise.offset_yield(sigma, step, 15, samples, 7), 1.0)
        self.assertEqual(noise.offset_yield(sigma, step, 2, 1000, 3), noise.offset_yield(sigma, step, 2, 1000, 3))

    def test_offset_yield_bad_arguments(self):
        with self.assertRaises(ValueError):
            noise.offset_yield(0.0, 1e-3, 15, 100, 1)
        with self.assertRaises(ValueError):
            noise.offset_yield(3.9e-3, 0.0, 15, 100, 1)
        with self.assertRaises(ValueError):
            noise.offset_yield(3.9e-3, 1e-3, 1.5, 100, 1)
        with self.assertRaises(ValueError):
            noise.offset_yield(3.9e-3, 1e-3, 15, 0, 1)

    def test_worst_does_not_depend_on_order(self):
        self.assertEqual(sweep.worst({"ss": 3.1, "ff": 1.9}), ("ss", 3.1))
        self.assertEqual(sweep.worst({"ff": 1.9, "ss": 3.1}), ("ss", 3.1))
        self.assertEqual(sweep.worst({"sf": 2.0, "fs": 2.0}), sweep.worst({"fs": 2.0, "sf": 2.0}))
        with self.assertRaises(ValueError):
            sweep.worst({})


if __name__ == "__main__":
    unittest.main()

