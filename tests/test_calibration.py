import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
import calibration  # noqa: E402
import top  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
BASE_A, PER_CODE_A = 4.0e-3, 0.12e-3     # array current = base + per_code x units
VOLTS_PER_AMP = 50.0                      # vrep - vref against the array current's error
PD_SHIFT = 0.01


def search(target):
    """Trial codes of the search and the held code, for a real-valued target."""
    code, trials = 0, []
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        trials.append(trial)
        if trial <= target:
            code = trial
    return trials, code


def synthetic(target, threshold_error=0.0, decisions=5, done_rises=True, t_stop=5e-6, glitch=False, taus=None):
    """A calibration run with exact bit levels, 1 ns edges, settled currents.

    taus: time constants of vrep's first-order tail after each of the four code
    steps; without them vrep steps at once."""
    t = np.linspace(0, t_stop, 50001)
    trials, held = search(target)
    edges = [1.5e-6 + 0.5e-6 * k for k in range(decisions)]
    t_done = edges[-1] + 0.1e-6
    code = np.full(t.size, 16)
    for k, trial in enumerate(trials[:decisions]):
        code[t >= edges[k] - 0.4e-6] = trial
    after = t >= t_done
    code[after] = held
    current = BASE_A + PER_CODE_A * code
    balance = 6e-3 * (1 + threshold_error)
    difference = VOLTS_PER_AMP * (current - balance)
    if taus is not None:
        changes = [edge - 0.4e-6 for edge in edges[1:]]
        settled = difference.copy()
        for k in range(1, t.size):
            step = sum(t[k] >= change for change in changes)
            tau = taus[step - 1] if step else taus[0]
            settled[k] = settled[k - 1] + (difference[k] - settled[k - 1]) * (1 - np.exp(-(t[k] - t[k - 1]) / tau))
        difference = settled
    current[after] = (BASE_A + PER_CODE_A * (held + 0.5)) * (1 + PD_SHIFT)
    wave = {"time": t, "vdd": np.full(t.size, VDD), "vcc": np.full(t.size, 1.3),
            "vref": np.full(t.size, 0.3), "vrep": 0.3 + difference, "i_array": current,
            "replica_collector": np.full(t.size, 1.2),
            "done": np.where(after & done_rises, VDD, 0.0), "rst_n": np.where(t >= 1e-6, VDD, 0.0),
            "cmp_clk": np.zeros(t.size), "i_vcc": -current - 0.8e-3, "i_vdd": np.full(t.size, -10e-6)}
    for edge in edges:
        wave["cmp_clk"][(t >= edge) & (t < edge + 50e-9)] = VDD
    if glitch:
        # outputs at mid-rail while the rail ramps, before the reset release
        ramp = t < 0.3e-6
        wave["vdd"] = np.where(ramp, VDD * t / 0.3e-6, VDD)
        for name in ("done", "cmp_clk"):
            wave[name][ramp] = wave["vdd"][ramp] * 0.6
            wave[name][(t >= 0.3e-6) & (t < 0.35e-6)] = 0.0
    for bit in range(5):
        wave[f"code{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return wave, held


class Calibration(unittest.TestCase):
    def test_held_code_and_errors(self):
        target = (6e-3 - BASE_A) / PER_CODE_A  # 16.67 units
        wave, held = synthetic(target)
        figures, window = calibration.analyse(wave, t_stop=5e-6)
        self.assertEqual(held, 16)
        self.assertEqual(figures["code"], 16)
        quiescent = (BASE_A + PER_CODE_A * 16.5) * (1 + PD_SHIFT)
        self.assertAlmostEqual(figures["iq_ma"], 1e3 * quiescent, places=6)
        self.assertAlmostEqual(figures["iq_error_pct"], 100 * abs(quiescent / 6e-3 - 1), places=4)
        self.assertAlmostEqual(figures["iq_signed_error_pct"], 100 * (quiescent / 6e-3 - 1), places=4)
        self.assertAlmostEqual(figures["iq_pretrim_error_pct"], 100 * ((BASE_A + PER_CODE_A * 16) / 6e-3 - 1), places=4)
        self.assertAlmostEqual(figures["pd_shift_pct"], 100 * PD_SHIFT, places=3)
        self.assertAlmostEqual(figures["threshold_pct"], 0.0, places=3)
        self.assertAlmostEqual(figures["lsb_pct"], 2.0, places=3)
        self.assertAlmostEqual(calibration.quiescent_supply_ma(wave, window), 1e3 * quiescent + 0.81, places=5)

    def test_threshold_error_is_found_with_either_sign(self):
        for error in (0.03, -0.02):
            wave, _ = synthetic(20.3, threshold_error=error)
            figures, _ = calibration.analyse(wave, t_stop=5e-6)
            self.assertAlmostEqual(figures["threshold_pct"], 100 * error, places=3)

    def test_error_below_target_reads_positive(self):
        wave, held = synthetic(9.9)
        figures, _ = calibration.analyse(wave, t_stop=5e-6)
        self.assertEqual(held, 9)
        self.assertGreater(figures["iq_error_pct"], 0)
        self.assertLess(figures["iq_signed_error_pct"], 0)
        self.assertAlmostEqual(figures["iq_signed_error_pct"], -figures["iq_error_pct"], places=9)

    def test_error_above_target_keeps_its_sign(self):
        wave, _ = synthetic(16.67, threshold_error=0.03)
        figures, _ = calibration.analyse(wave, t_stop=5e-6)
        self.assertGreater(figures["iq_signed_error_pct"], 0)
        self.assertAlmostEqual(figures["iq_signed_error_pct"], figures["iq_error_pct"], places=9)

    def test_edges_before_the_reset_release_are_ignored(self):
        wave, held = synthetic(20.3, glitch=True)
        figures, _ = calibration.analyse(wave, t_stop=5e-6)
        self.assertEqual(figures["code"], held)

    def test_no_reset_release_fails(self):
        wave, _ = synthetic(20.3)
        wave["rst_n"] = np.zeros(wave["time"].size)
        with self.assertRaises(MeasureError):
            calibration.analyse(wave, t_stop=5e-6)

    def test_missing_decision_fails(self):
        wave, _ = synthetic(12.2, decisions=4)
        with self.assertRaises(MeasureError):
            calibration.analyse(wave, t_stop=5e-6)

    def test_no_done_fails(self):
        wave, _ = synthetic(12.2, done_rises=False)
        with self.assertRaises(MeasureError):
            calibration.analyse(wave, t_stop=5e-6)

    def test_too_little_quiet_time_fails(self):
        wave, _ = synthetic(12.2, t_stop=4.3e-6)
        with self.assertRaises(MeasureError):
            calibration.analyse(wave, t_stop=4.3e-6)


def expected_settling(target, taus, wait=0.4e-6 - calibration.SAMPLE_BEFORE_S):
    """Settling time and error left for each code step of synthetic()."""
    trials, _ = search(target)
    times, errors = [], []
    for k in range(1, 5):
        jump = VOLTS_PER_AMP * PER_CODE_A * abs(trials[k] - trials[k - 1])
        error = jump * np.exp(-wait / taus[k - 1])
        times.append(taus[k - 1] * np.log(jump / (calibration.SETTLE_BAND_V + error)))
        errors.append(error)
    return times, errors


class Settling(unittest.TestCase):
    def check(self, taus):
        wave, _ = synthetic(20.3, taus=taus)
        _, edges, _ = calibration.search_times(wave)
        figures = calibration.settling(wave, edges)
        times, errors = expected_settling(20.3, taus)
        self.assertAlmostEqual(figures["settle_ns"], 1e9 * max(times), delta=0.3)
        self.assertAlmostEqual(figures["settle_error_mv"], 1e3 * max(errors), delta=0.02 * 1e3 * max(errors))
        self.assertAlmostEqual(figures["wait_ns"], 398, delta=0.3)
        self.assertAlmostEqual(figures["wait_over_settle"], 398 / (1e9 * max(times)), delta=0.01)
        return times, errors

    def test_first_step_slowest(self):
        times, _ = self.check([60e-9, 20e-9, 20e-9, 20e-9])
        self.assertEqual(int(np.argmax(times)), 0)

    def test_last_step_slowest(self):
        times, errors = self.check([20e-9, 20e-9, 20e-9, 110e-9])
        self.assertEqual(int(np.argmax(times)), 3)
        self.assertEqual(int(np.argmax(errors)), 3)

    def test_drift_that_does_not_settle_fails(self):
        wave, _ = synthetic(20.3)
        wave["vrep"] = wave["vrep"] + 0.02 * wave["time"] / 1e-6
        _, edges, _ = calibration.search_times(wave)
        with self.assertRaises(MeasureError):
            calibration.settling(wave, edges)


class PowerUp(unittest.TestCase):
    def test_ready_drops_are_counted_after_its_first_rise(self):
        wave, _ = synthetic(12.2)
        t = wave["time"]
        ready = (t >= 1.2e-6) & ~((t >= 2.0e-6) & (t < 2.1e-6))
        ready[(t > 0.2e-6) & (t < 0.3e-6)] = True  # before the release: not counted
        wave["ready"] = np.where(ready, VDD, 0.0)
        t_release, _, t_done = calibration.search_times(wave)
        log = calibration.ready_log(wave, t_release, t_done)
        self.assertEqual(log["ready_drops"], 1)
        self.assertAlmostEqual(log["ready_low_ns"], 100, delta=0.2)

    def test_ready_never_high_fails(self):
        wave, _ = synthetic(12.2)
        wave["ready"] = np.zeros(wave["time"].size)
        with self.assertRaises(MeasureError):
            calibration.ready_log(wave, 1e-6, 4e-6)

    def test_peak_is_read_before_the_first_decision(self):
        wave, _ = synthetic(12.2)
        t = wave["time"]
        wave["i_array"] = np.where((t > 0.5e-6) & (t < 0.6e-6), 9e-3, 5e-3) + np.where(t > 3e-6, 5e-3, 0)
        self.assertEqual(calibration.peak_before(wave, "i_array", 1.5e-6), 9e-3)
        self.assertEqual(calibration.peak_before(wave, "i_array", 4e-6), 10e-3)
        with self.assertRaises(MeasureError):
            calibration.peak_before(wave, "i_array", -1.0)


class Parameters(unittest.TestCase):
    def test_reads_and_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "top_params.txt")
            with open(path, "w") as handle:
                handle.write("freq_hz = 2.7E+10\npavail_dbm = 3\nt_rf = 5e-06\nt_drive = 2e-08\n")
            self.assertEqual(top.read_parameters(path)["freq_hz"], 27e9)
            with open(path, "w") as handle:
                handle.write("freq_hz = 2.7E+10\npavail_dbm = \n")
            with self.assertRaises(MeasureError):
                top.read_parameters(path)
            with self.assertRaises(MeasureError):
                top.read_parameters(os.path.join(folder, "none.txt"))


if __name__ == "__main__":
    unittest.main()
