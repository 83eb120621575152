import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(t_stop, points, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * t_stop])


class Averages(unittest.TestCase):
    def test_mean_of_offset_sine(self):
        t = uneven_time(10e-9, 20000)
        x = 0.3 + np.sin(2 * math.pi * 1e9 * t)
        self.assertAlmostEqual(measure.mean_over(t, x, 2e-9, 7e-9), 0.3, places=4)

    def test_mean_of_ramp_counts_the_window_only(self):
        t = np.linspace(0, 1, 11)
        self.assertAlmostEqual(measure.mean_over(t, t, 0.25, 0.75), 0.5, places=12)
        self.assertAlmostEqual(measure.mean_over(t, 2 * t, 0.0, 0.5), 0.5, places=12)

    def test_window_outside_the_data_fails(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(MeasureError):
            measure.mean_over(t, t, 0.5e-9, 2e-9)
        with self.assertRaises(MeasureError):
            measure.mean_over(t, t, 0.7e-9, 0.2e-9)

    def test_peak(self):
        t = uneven_time(1e-9, 5000)
        x = 1.3 + 2.0 * np.sin(2 * math.pi * 27e9 * t)
        self.assertAlmostEqual(measure.peak_over(t, x, 0.2e-9, 0.9e-9), 3.3, places=3)


class Power(unittest.TestCase):
    def test_phasor_amplitude_and_phase(self):
        t = uneven_time(2e-9, 30000)
        x = 0.7 * np.cos(2 * math.pi * 27e9 * t - 0.5) + 0.2 * np.cos(2 * math.pi * 54e9 * t) + 1.1
        value = measure.phasor(t, x, 27e9, 2e-9, 20)
        self.assertAlmostEqual(abs(value), 0.7, places=3)
        self.assertAlmostEqual(math.atan2(value.imag, value.real), -0.5, places=3)

    def test_fundamental_power_of_one_volt_in_fifty_ohms(self):
        t = uneven_time(1e-9, 20000)
        v = 1.0 * np.sin(2 * math.pi * 24e9 * t) + 0.3 * np.sin(2 * math.pi * 72e9 * t)
        power = measure.fundamental_power(t, v, 50.0, 24e9, 1e-9, 12)
        self.assertAlmostEqual(power, 10e-3, delta=1e-5)
        self.assertAlmostEqual(measure.dbm(power), 10.0, places=2)

    def test_pae(self):
        self.assertAlmostEqual(measure.pae_pct(100e-3, 10e-3, 300e-3), 30.0)
        self.assertLess(measure.pae_pct(1e-3, 2e-3, 10e-3), 0)
        with self.assertRaises(MeasureError):
            measure.pae_pct(1e-3, 1e-3, 0.0)

    def test_dbm_round_trip(self):
        self.assertAlmostEqual(measure.watts(3.0), 1.9953e-3, places=7)
        self.assertAlmostEqual(measure.dbm(measure.watts(-7.5)), -7.5)
        with self.assertRaises(MeasureError):
            measure.dbm(0.0)

    def test_compression_point_of_a_rapp_stage(self):
        gain_db, saturation_dbm, smooth = 10.0, 12.0, 2.0
        p_in = np.arange(-20.0, 10.1, 1.0)
        a_in = np.sqrt(measure.watts(p_in))
        a_sat = math.sqrt(measure.watts(saturation_dbm))
        linear = a_in * 10 ** (gain_db / 20)
        a_out = linear / (1 + (linear / a_sat) ** (2 * smooth)) ** (1 / (2 * smooth))
        p_out = 10 * np.log10(a_out ** 2 / 1e-3)
        # exact answer: gain drop of 1 dB where (linear/a_sat)^(2p) = 10^(2p/20) - 1
        ratio = (10 ** (2 * smooth / 20) - 1) ** (1 / (2 * smooth))
        expected = 10 * math.log10((ratio * a_sat) ** 2 / 1e-3) - 1.0
        found = measure.compression_point(p_in, p_out, small_signal_points=3)
        self.assertAlmostEqual(found, expected, delta=0.15)
        shuffled = np.random.default_rng(3).permutation(p_in.size)
        self.assertAlmostEqual(measure.compression_point(p_in[shuffled], p_out[shuffled], small_signal_points=3),
                               found, places=9)

    def test_no_compression_fails(self):
        with self.assertRaises(MeasureError):
            measure.compression_point([-10, -5, 0, 5], [0, 5, 10, 15])


class Stability(unittest.TestCase):
    def test_k_and_mu_of_a_known_matrix(self):
        s11, s12, s21, s22 = 0.5 + 0j, 0.1 + 0j, 2.0 + 0j, 0.5 + 0j
        self.assertAlmostEqual(measure.rollett_k(s11, s12, s21, s22), 1.25625)
        self.assertAlmostEqual(measure.edwards_mu(s11, s12, s21, s22), 0.75 / 0.675)

    def test_mu_uses_the_load_side(self):
        s11, s12, s21, s22 = 0.8 + 0j, 0.05 + 0j, 3.0 + 0j, 0.2 + 0j
        delta = s11 * s22 - s12 * s21
        expected = (1 - 0.64) / (abs(s22 - delta * s11) + 0.15)
        self.assertAlmostEqual(measure.edwards_mu(s11, s12, s21, s22), expected)
        self.assertNotAlmostEqual(measure.edwards_mu(s22, s12, s21, s11), expected)

    def two_pole(self, freq, sign=1.0):
        s = 2j * math.pi * freq
        return sign * 1000.0 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))

    def test_phase_margin_of_a_two_pole_loop(self):
        freq = np.logspace(1, 9, 801)
        unity = 1e3
        for _ in range(200):
            unity = unity * abs(self.two_pole(unity)) ** 0.5
        expected = 180.0 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
        self.assertAlmostEqual(measure.phase_margin_deg(freq, self.two_pole(freq)), expected, delta=0.5)
        self.assertAlmostEqual(measure.unity_gain_freq(freq, self.two_pole(freq)) / unity, 1.0, delta=0.01)

    def test_phase_margin_refuses_an_inverted_loop_gain(self):
        freq = np.logspace(1, 9, 801)
        with self.assertRaises(MeasureError):
            measure.phase_margin_deg(freq, self.two_pole(freq, sign=-1.0))

    def test_loop_gain_below_one_fails(self):
        with self.assertRaises(MeasureError):
            measure.phase_margin_deg([1, 10], [0.5, 0.1])


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        y = np.array([0.0, 2.0, 4.0, 2.0, 0.0])
        self.assertAlmostEqual(measure.first_crossing(x, y, 3.0, rising=True), 1.5)
        self.assertAlmostEqual(measure.first_crossing(x, y, 3.0, rising=False), 2.5)
        with self.assertRaises(MeasureError):
            measure.first_crossing(x, y, 5.0)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_wrdata_columns(self):
        path = self.write("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
        scale, vectors = measure.read_columns(path, ["a", "b"])
        self.assertEqual(list(scale), [0, 1, 2])
        self.assertEqual(list(vectors["b"]), [5, 6, 7])

    def test_missing_garbled_and_short_files_fail(self):
        with self.assertRaises(MeasureError):
            measure.read_columns("/nonexistent/wave.txt", ["a"])
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write("0 1 0\n1 2 1\n"), ["a", "b"])
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write("0 1\nx y\n"), ["a"])
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write("0 nan\n1 2\n"), ["a"])


if __name__ == "__main__":
    unittest.main()
