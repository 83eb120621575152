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
