import importlib.util
import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import ModelError, rapp, records  # noqa: E402
from model.amplifier import idle_logic_w  # noqa: E402
from model.bias import Calibration, worst  # noqa: E402
from model.blocks import GRID_HZ  # noqa: E402
from model.fit import fit_blocks, fit_stages, summary  # noqa: E402
from model.stage import Stage, dbm, pae_pct, watts  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

KNOWN = {"psat_dbm": 12.3, "smoothness": 3.0, "expansion": 0.3, "growth_ma": 40.0, "growth_exponent": 0.7}
LEVELS_DBM = (-9.0, -3.0, 3.0, 6.0)


def stage(psat_dbm=20.0, smoothness=2.0, expansion=0.0, growth_ma=1e-6, growth_exponent=1.0, gain_db=10.0,
          array_ma=6.0, supply_ma=7.0, vcc=1.3, logic_w=0.0):
    return Stage(small_signal_gain=10 ** (gain_db / 10), array_a=1e-3 * array_ma, supply_a=1e-3 * supply_ma,
                 vcc_v=vcc, logic_w=logic_w, saturation_w=float(watts(psat_dbm)), smoothness=smoothness,
                 expansion=expansion, growth_a=1e-3 * growth_ma, growth_exponent=growth_exponent)


def drive_points(known, freq_hz, levels, gain_db=9.0, role="fit"):
    """Drive points of a known stage, as the bench writes them."""
    truth = stage(gain_db=gain_db, **known)
    points = []
    for pin_dbm in levels:
        pout = float(truth.pout_w(watts(pin_dbm)))
        pdc = float(truth.pdc_w(watts(pin_dbm)))
        points.append({"freq_hz": freq_hz, "pin_dbm": pin_dbm, "pout_dbm": float(dbm(pout)),
                       "gain_db": float(dbm(pout)) - pin_dbm, "pdc_mw": 1e3 * pdc,
                       "pae_pct": float(pae_pct(pout, watts(pin_dbm), pdc)), "role": role,
                       **({"ilogic_ua": 0.0} if role == "fit" else {})})
    return points


def synthetic_blocks():
    """Block runs of a made-up corner: S21 of 9 dB at the held code 13 with a
    1 dB rise from 24 to 30 GHz, 4 mA + 0.16 mA a code, and the stage of KNOWN."""
    codes = list(range(32))
    array = [4.0 + 0.16 * code for code in codes]
    gains = []
    for code in (13, 0, 16, 31):
        base = 9.0 + 0.5 * (array[code] - array[13])
        gains.append({"code": code, "freq_hz": GRID_HZ, "s21_db": [base + (f - 24e9) / 6e9 for f in GRID_HZ]})
    drive = []
    for freq_hz in (24e9, 27e9, 30e9):
        gain_db = 9.0 + (freq_hz - 24e9) / 6e9
        known = dict(KNOWN, array_ma=array[13], supply_ma=array[13] + 1.0)
        drive += drive_points(known, freq_hz, LEVELS_DBM if freq_hz != 27e9 else (-9.0, -3.0, 0.0, 6.0), gain_db)
    drive += drive_points(dict(KNOWN, array_ma=array[13], supply_ma=array[13] + 1.0), 27e9, [3.0], 9.5, "check")
    return {
        "corner": "typical", "process": "tt", "temp_c": 27.0, "vcc_v": 1.3, "vdd_v": 1.2, "held_code": 13,
        "small_signal": gains,
        "quiescent": [{"code": c, "iarray_ma": array[c], "isupply_ma": array[c] + 1.0, "ilogic_ua": 0.0} for c in codes],
        "search": [{"code": c, "iarray_ma": array[c], "vrep_v": 0.2 + 0.008 * c, "vref_v": 0.3064} for c in (0, 8, 16, 24, 31)],
        "drive": drive,
    }


def write_run(folder, blocks, fit=None):
    folder = Path(folder)
    (folder / "blocks.json").write_text(json.dumps(blocks))
    if fit is None:
        fit = fit_blocks(model.blocks.read_blocks(folder / "blocks.json"))
    (folder / "fit.json").write_text(json.dumps(fit))
    return fit


class RappCurve(unittest.TestCase):
    def test_saturation_point(self):
        # At a linear output equal to Psat the curve sits 10 log10(2)/s below it
        self.assertAlmostEqual(float(rapp.output_power(0.1, 0.1, 2.0)), 0.1 / math.sqrt(2), places=12)
        self.assertAlmostEqual(float(rapp.output_power(0.1, 0.1, 10.0)), 0.1 / 2 ** 0.1, places=12)

    def test_limits(self):
        self.assertAlmostEqual(float(rapp.output_power(1e-6, 0.1, 2.0)), 1e-6, delta=1e-15)
        self.assertAlmostEqual(float(rapp.output_power(1e3, 0.1, 2.0)), 0.1, delta=1e-7)

    def test_one_db_point_of_plain_rapp(self):
        # Psat 20 dBm, s = 2: the linear output at 1 dB compression is
        # Psat sqrt(10^0.2 - 1), so OP1dB = 17.835 dBm, whatever the gain.
        expected = 20.0 + 10 * math.log10(math.sqrt(10 ** 0.2 - 1)) - 1.0
        self.assertAlmostEqual(expected, 17.835, places=3)
        for gain_db in (6.0, 10.0):
            plain = stage(psat_dbm=20.0, smoothness=2.0, gain_db=gain_db)
            self.assertAlmostEqual(float(dbm(plain.op1db_w())), expected, places=3)
        linear = rapp.compressed_linear_power(0.1, 2.0)
        self.assertAlmostEqual(10 * math.log10(linear / float(rapp.output_power(linear, 0.1, 2.0))), 1.0, places=9)

    def test_sharper_curve_compresses_later(self):
        soft = float(dbm(stage(smoothness=1.0).op1db_w()))
        hard = float(dbm(stage(smoothness=8.0).op1db_w()))
        self.assertAlmostEqual(soft, 20.0 + 10 * math.log10(10 ** 0.1 - 1) - 1.0, places=3)
        self.assertGreater(hard, soft + 2.0)


class Efficiency(unittest.TestCase):
    def test_pae_of_known_powers(self):
        self.assertAlmostEqual(float(pae_pct(100e-3, 10e-3, 300e-3)), 30.0)
        self.assertAlmostEqual(float(pae_pct(10e-3, 20e-3, 100e-3)), -10.0)
        with self.assertRaises(ModelError):
            pae_pct(1e-3, 1e-4, 0.0)

    def test_stage_pae_counts_every_supply(self):
        # 10 dB of gain far below saturation: 1 mW in, 10 mW out, 1.3 V x 10 mA + 1 mW of DC
        linear = stage(psat_dbm=60.0, supply_ma=10.0, logic_w=1e-3)
        self.assertAlmostEqual(float(linear.pout_w(1e-3)), 10e-3, delta=1e-9)
        self.assertAlmostEqual(float(linear.pae_pct(1e-3)), 100 * 9e-3 / 14e-3, places=4)


class Expansion(unittest.TestCase):
    def test_fixed_point_holds_the_equations(self):
        expanding = stage(psat_dbm=12.3, smoothness=3.0, expansion=0.3, growth_ma=40.0, growth_exponent=0.7)
        for pin_dbm in (-9.0, 0.0, 6.0):
            pin = float(watts(pin_dbm))
            pout, growth = expanding.solve(pin)
            self.assertAlmostEqual(float(growth), 40e-3 * (float(pout) / float(watts(12.3))) ** 0.7, delta=1e-12)
            gain = expanding.small_signal_gain * (1 + float(growth) / 6e-3) ** 0.3
            self.assertAlmostEqual(float(pout), float(rapp.output_power(gain * pin, float(watts(12.3)), 3.0)),
                                   delta=1e-12)

    def test_gain_rises_with_the_dc_current_only_when_expanding(self):
        flat = stage(psat_dbm=12.3, smoothness=3.0, expansion=0.0, growth_ma=40.0, growth_exponent=0.7)
        rising = stage(psat_dbm=12.3, smoothness=3.0, expansion=0.3, growth_ma=40.0, growth_exponent=0.7)
        pin = float(watts(-6.0))
        self.assertLess(float(dbm(flat.pout_w(pin))) + 6.0, 10.0)
        self.assertGreater(float(dbm(rising.pout_w(pin))) + 6.0, 10.5)

    def test_op1db_passes_over_the_expansion(self):
        rising = stage(psat_dbm=12.3, smoothness=3.0, expansion=0.3, growth_ma=40.0, growth_exponent=0.7)
        op1db = float(dbm(rising.op1db_w()))
        grid = np.arange(-40.0, 25.0, 0.05)
        gain = dbm(rising.pout_w(watts(grid))) - grid
        first = np.argmax(gain <= 9.0)
        self.assertAlmostEqual(op1db, float(dbm(rising.pout_w(watts(grid[first])))), delta=0.02)
        pin = op1db - 9.0
        self.assertAlmostEqual(float(dbm(rising.pout_w(watts(pin)))) - pin, 9.0, delta=0.01)

    def test_no_compression_in_range_fails(self):
        with self.assertRaises(ModelError):
            stage(psat_dbm=60.0).op1db_w()


class Fit(unittest.TestCase):
    # Three frequencies with their own saturation, expansion and growth, and one smoothness
    TRUTH = {
        24e9: dict(KNOWN, psat_dbm=12.0, expansion=0.38, growth_ma=45.0, growth_exponent=0.62),
        27e9: dict(KNOWN),
        30e9: dict(KNOWN, psat_dbm=12.7, expansion=0.14, growth_ma=27.0, growth_exponent=0.73),
    }

    def fit(self, levels=LEVELS_DBM):
        givens = {f: stage(gain_db=9.0, array_ma=6.0, supply_ma=7.0) for f in self.TRUTH}
        points = {f: drive_points(dict(known, array_ma=6.0, supply_ma=7.0), f, levels) for f, known in self.TRUTH.items()}
        return fit_stages(givens, points)

    def test_recovers_known_parameters(self):
        found, bounded = self.fit()
        self.assertEqual(bounded, {})
        for freq_hz, known in self.TRUTH.items():
            self.assertAlmostEqual(found[freq_hz]["smoothness"], 3.0, delta=0.05)
            self.assertAlmostEqual(found[freq_hz]["psat_dbm"], known["psat_dbm"], delta=0.02)
            self.assertAlmostEqual(found[freq_hz]["expansion"], known["expansion"], delta=0.01)
            self.assertAlmostEqual(found[freq_hz]["growth_ma"], known["growth_ma"], delta=0.02 * known["growth_ma"])
            self.assertAlmostEqual(found[freq_hz]["growth_exponent"], known["growth_exponent"], delta=0.01)

    def test_recovered_stage_predicts_between_levels(self):
        found, _ = self.fit()
        for freq_hz, known in self.TRUTH.items():
            fitted = stage(gain_db=9.0, **found[freq_hz])
            truth = stage(gain_db=9.0, **known)
            for pin_dbm in (0.0, 4.5):
                self.assertAlmostEqual(float(fitted.pae_pct(watts(pin_dbm))), float(truth.pae_pct(watts(pin_dbm))),
                                       delta=0.05)

    def test_too_few_points_fail(self):
        with self.assertRaises(ModelError):
            self.fit(levels=(-3.0, 3.0, 6.0))

    def test_summary_picks_the_largest_magnitude_in_both_orders(self):
        first = {"pout_db": 0.1, "pdc_pct": 1.0, "pae_pp": -0.3}
        second = {"pout_db": -0.2, "pdc_pct": -2.0, "pae_pp": 0.2}
        for residuals in ([first, second], [second, first]):
            picked = summary(residuals)
            self.assertAlmostEqual(picked["pout_max_db"], 0.2)
            self.assertAlmostEqual(picked["pdc_max_pct"], 2.0)
            self.assertAlmostEqual(picked["pae_max_pp"], 0.3)
            self.assertAlmostEqual(picked["pout_rms_db"], math.sqrt((0.01 + 0.04) / 2))

    def test_whole_fit_checks_the_unseen_point(self):
        fit = fit_blocks(model.blocks.blocks_from(synthetic_blocks()))
        self.assertLess(fit["summary"]["pout_max_db"], 0.01)
        self.assertEqual(len(fit["checks"]), 1)
        self.assertLess(fit["checks"][0]["error_pp"], 0.1)


class IdleLogic(unittest.TestCase):
    def test_taken_from_the_drive_transients_not_the_held_points(self):
        blocks = synthetic_blocks()
        for point in blocks["quiescent"]:
            point["ilogic_ua"] = 29.0
        fits = [point for point in blocks["drive"] if point["role"] == "fit"]
        for k, point in enumerate(fits):
            point["ilogic_ua"] = 0.05 if k % 3 else 0.4
        self.assertAlmostEqual(idle_logic_w(blocks), 0.05e-6 * 1.2, places=15)

    def test_no_drive_run_fails(self):
        blocks = synthetic_blocks()
        blocks["drive"] = [point for point in blocks["drive"] if point["role"] == "check"]
        with self.assertRaises(ModelError):
            idle_logic_w(blocks)


class Bias(unittest.TestCase):
    """Held table 4 mA + 0.16 mA a code; during the search (half cell off) the
    array carries the held table's current half a code lower, and vrep - vref
    reads 50 mV for every mA above 6.048 mA, so the replica balances at code 13.3."""

    def calibration(self, sigma_v=1e-3):
        quiescent = {c: {"iarray_ma": 4.0 + 0.16 * c} for c in range(32)}
        search = {c: {"vrep_v": 0.3 + 0.05 * (4.0 + 0.16 * (c - 0.5) - 6.048), "vref_v": 0.3} for c in (0, 8, 16, 24, 31)}
        return Calibration(quiescent, search, "nokit", comparator_sigma_v=sigma_v)

    def test_terms(self):
        terms = self.calibration().terms()
        self.assertEqual(terms["landing_code"], 13)
        self.assertAlmostEqual(terms["held_error_pct"], 100 * (6.08 / 6 - 1), places=9)
        self.assertAlmostEqual(terms["quantisation_pct"], 100 * 0.08 / 6, places=9)
        self.assertAlmostEqual(terms["systematic_pct"], 0.8, places=9)
        self.assertAlmostEqual(terms["comparator_pct"], 100 * 0.02 / 6, places=9)
        self.assertAlmostEqual(terms["replica_pct"], 10 * math.sqrt(2 / 64), places=9)
        random = 3 * math.hypot(100 * 0.02 / 6, 10 * math.sqrt(2 / 64))
        self.assertAlmostEqual(terms["total_pct"], random + 100 * 0.08 / 6 + 0.8, places=9)

    def test_offset_sign(self):
        # An offset that makes the replica read high by one code's step lands one code lower
        calibration = self.calibration()
        step = 0.05 * 0.16
        self.assertEqual(calibration.landing_code(+step), 12)
        self.assertEqual(calibration.landing_code(-step), 14)
        self.assertAlmostEqual(calibration.held_ma(0.0, 0.02), 6.08 * 1.02, places=12)

    def test_draws_are_fixed_and_count_limited(self):
        calibration = self.calibration()
        first = calibration.draws(200, seed=5)
        self.assertEqual(first.size, 200)
        np.testing.assert_array_equal(first, calibration.draws(200, seed=5))
        self.assertGreater(np.std(first), 1.0)
        quiet = self.calibration(sigma_v=0.0)
        quiet.replica_sigma = 0.0
        np.testing.assert_allclose(quiet.draws(10, seed=1), 100 * (6.08 / 6 - 1))
        with self.assertRaises(ModelError):
            calibration.draws(0, seed=1)

    def test_worst_in_both_orders(self):
        self.assertEqual(worst([1.0, -3.0, 2.0]), (-3.0, 1))
        self.assertEqual(worst([-1.0, 3.0, -2.0]), (3.0, 1))
        with self.assertRaises(ModelError):
            worst([1.0, float("nan")])

    def test_unknown_corner_has_no_comparator_term(self):
        quiescent = {c: {"iarray_ma": 4.0 + 0.16 * c} for c in range(32)}
        search = {c: {"vrep_v": 0.2 + 0.008 * c, "vref_v": 0.3} for c in (0, 16, 31)}
        with self.assertRaises(ModelError):
            Calibration(quiescent, search, "nokit").terms()

    def test_search_that_never_balances_fails(self):
        quiescent = {c: {"iarray_ma": 4.0 + 0.16 * c} for c in range(32)}
        search = {c: {"vrep_v": 0.4 + 0.008 * c, "vref_v": 0.3} for c in (0, 16, 31)}
        with self.assertRaises(ModelError):
            Calibration(quiescent, search, "typical").terms()


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_good_run_loads(self):
        write_run(self.path, synthetic_blocks())
        amplifier = model.load(self.path)
        self.assertAlmostEqual(amplifier.small_signal_gain_db(24e9), 9.0, places=9)
        self.assertAlmostEqual(amplifier.small_signal_gain_db(29.75e9), 9.0 + 5.75 / 6, places=9)
        self.assertAlmostEqual(amplifier.small_signal_gain_db(24e9, 16), 9.24, places=9)
        self.assertAlmostEqual(amplifier.small_signal_gain_db(24e9, 14), 9.08, places=9)
        self.assertAlmostEqual(amplifier.pae_pct(27e9, 3.0), synthetic_blocks()["drive"][-1]["pae_pct"], delta=0.1)
        self.assertAlmostEqual(amplifier.gain_db(27e9, 3.0), amplifier.pout_dbm(27e9, 3.0) - 3.0, places=12)
        with self.assertRaises(ModelError):
            amplifier.pout_dbm(31e9, 0.0)
        with self.assertRaises(ModelError):
            amplifier.pae_pct(27e9, 3.0, code=32)

    def test_missing_files_fail(self):
        with self.assertRaises(ModelError):
            model.load(self.path / "absent")
        with self.assertRaises(ModelError):
            model.load(self.path)
        (self.path / "blocks.json").write_text(json.dumps(synthetic_blocks()))
        with self.assertRaises(ModelError):
            model.load(self.path)

    def test_garbled_files_fail(self):
        fit = write_run(self.path, synthetic_blocks())
        (self.path / "blocks.json").write_text('{"corner": "typical", "vcc_v": 1.3,')
        with self.assertRaises(ModelError):
            model.load(self.path)
        (self.path / "blocks.json").write_text(json.dumps(synthetic_blocks()))
        (self.path / "fit.json").write_text(json.dumps({"corner": "typical", "stages": [{"freq_hz": 24e9}]}))
        with self.assertRaises(ModelError):
            model.load(self.path)
        (self.path / "fit.json").write_text(json.dumps(dict(fit, corner="slow")))
        with self.assertRaises(ModelError):
            model.load(self.path)

    def test_bad_values_fail(self):
        cases = []
        blocks = synthetic_blocks()
        blocks["drive"][0]["pout_dbm"] = float("-inf")
        cases.append(blocks)
        blocks = synthetic_blocks()
        del blocks["quiescent"][5]
        cases.append(blocks)
        blocks = synthetic_blocks()
        blocks["small_signal"][0]["s21_db"] = blocks["small_signal"][0]["s21_db"][:-1]
        cases.append(blocks)
        blocks = synthetic_blocks()
        blocks["drive"][-1]["role"] = "fit"
        cases.append(blocks)
        blocks = synthetic_blocks()
        blocks["held_code"] = 7
        cases.append(blocks)
        for blocks in cases:
            (self.path / "blocks.json").write_text(json.dumps(blocks))
            with self.assertRaises(ModelError):
                model.blocks.read_blocks(self.path / "blocks.json")


class BenchLogs(unittest.TestCase):
    DRIVE = "\n".join(
        ["code = 1.3000000000e+01", "iq_ma = 6.02"]
        + [f"drive_point freq_hz={f:g} pin_dbm={p} pout_dbm={p + 9} pdc_mw=40 pae_pct=20 isupply_ma=30 iarray_ma=29 ilogic_ua=0.03"
           for f in (24e9, 27e9, 30e9) for p in ((-9, -3, 0, 6) if f == 27e9 else (-9, -3, 3, 6))])

    def test_drive_log_reads(self):
        held, drive = bench.read_drive([self.DRIVE])
        self.assertEqual(held, 13)
        self.assertEqual(len(drive), 12)
        self.assertEqual({point["role"] for point in drive}, {"fit"})
        self.assertAlmostEqual(drive[0]["gain_db"], 9.0)
        self.assertEqual(drive[4]["freq_hz"], 27e9)

    def test_garbled_drive_lines_fail(self):
        for bad in ("pout_dbm=-INF", "pout_dbm=", "pout_dbm", "pout_dbm=1 pout_dbm=2"):
            log = self.DRIVE.replace("pout_dbm=0 ", bad + " ", 1)
            self.assertNotEqual(log, self.DRIVE)
            with self.assertRaises(bench.BenchError):
                bench.read_drive([log])

    def test_missing_figures_and_levels_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.read_drive([self.DRIVE.replace("code = 1.3000000000e+01\n", "")])
        with self.assertRaises(bench.BenchError):
            bench.read_drive([self.DRIVE + "\ncode = 1.4e+01"])
        lines = self.DRIVE.splitlines()
        with self.assertRaises(bench.BenchError):
            bench.read_drive(["\n".join(lines[:-1])])
        with self.assertRaises(bench.BenchError):
            bench.read_drive([self.DRIVE.replace("freq_hz=2.7e+10 pin_dbm=0 ", "freq_hz=2.7e+10 pin_dbm=3 ")])
        with self.assertRaises(bench.BenchError):
            bench.read_drive([""])

    def test_one_log_a_frequency(self):
        lines = self.DRIVE.splitlines()
        logs = [lines[0] + "\n" + "\n".join(lines[2 + 4 * k:6 + 4 * k]) for k in range(3)]
        held, drive = bench.read_drive(logs)
        self.assertEqual((held, len(drive)), (13, 12))
        logs[1] = logs[1].replace("code = 1.3000000000e+01", "code = 1.4000000000e+01")
        with self.assertRaisesRegex(bench.BenchError, "codes"):
            bench.read_drive(logs)

    def test_check_log_reads_the_pae_bench(self):
        log = "code = 1.3e+01\nfreq_ghz = 2.7e+01\npin_dbm = 3.0\npae_pct = 2.9e+01\npout_dbm = 1.2e+01\ngain_db = 9.0\n"
        held, check = bench.read_check(log)
        self.assertEqual((held, check["role"]), (13, "check"))
        self.assertAlmostEqual(check["pdc_mw"], (10 ** 1.2 - 10 ** 0.3) / 0.29, places=9)
        with self.assertRaises(bench.BenchError):
            bench.read_check(log.replace("2.7e+01", "2.4e+01"))
        with self.assertRaises(bench.BenchError):
            bench.read_check(log.replace("pae_pct = 2.9e+01\n", ""))

    def test_compose_places_the_corner_first_and_parameters_last(self):
        text = bench.compose("benches/pae.sp", "/h.spice", "/c.spice", [("freq", "27e9")]).splitlines()
        self.assertTrue(text[0].startswith("pae:"))
        self.assertEqual(text[1:3], [".include /h.spice", ".include /c.spice"])
        self.assertEqual(text[-2:], [".param freq=27e9", ".end"])


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        (self.path / "log").write_text("row model_pae_24g, met on the schematic: 20.2 % (at least 12) at typical\n"
                                       "row model_agreement, missed: 3.5 pp (at most 3) at typical\n")

    def tearDown(self):
        self.folder.cleanup()

    def status(self, code):
        (self.path / "status").write_text(f"{code}\n")
        return self.path / "status"

    def test_failed_run_is_recorded(self):
        out = self.path / "sweep"
        code = records.sweep(self.path / "absent", self.status(1), self.path / "log", out, "make model-sweep")
        self.assertEqual(code, 1)
        text = (self.path / "sweep.md").read_text()
        self.assertIn("exited with status 1", text)
        self.assertIn("row model_agreement, missed", text)
        self.assertNotIn("model_pae_24g", text)
        self.assertIn("No figures were recorded", text)

    def test_good_run_is_recorded_with_its_status(self):
        run = self.path / "run"
        run.mkdir()
        write_run(run, synthetic_blocks())
        self.assertEqual(records.sweep(run, self.status(0), self.path / "log", self.path / "sweep", "make model-sweep"), 0)
        rows = [line for line in (self.path / "sweep.csv").read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(len(rows), 1 + 13 * 16)
        self.assertEqual(records.mismatch(run, self.status(2), self.path / "log", self.path / "draws.md",
                                          "make model-mismatch", 100, 1), 2)
        self.assertIn("| 100 |", (self.path / "draws.md").read_text())

    def test_unreadable_status_fails(self):
        with self.assertRaises(ModelError):
            records.sweep(self.path, self.path / "absent", self.path / "log", self.path / "sweep", "make model-sweep")
