import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import integrator  # noqa: E402
from integrator import InputError, RunError  # noqa: E402

KIT = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "JOBS": "2"}


def drive_log(levels, op1db=None):
    lines = ["gain_small_db = 1.0e+01"]
    for pin, pout, pae in levels:
        lines.append(f"drive_level pin_dbm={pin} pout_dbm={pout} gain_db={pout - pin} pae_pct={pae}")
    if op1db is not None:
        lines.append(f"op1db_dbm = {op1db}")
    return "\n".join(lines) + "\n"


class Refusals(unittest.TestCase):
    def refuse(self, target, given, environ=KIT):
        with self.assertRaises(InputError) as caught:
            integrator.check(target, given, environ)
        return str(caught.exception)

    def test_frequency_not_a_number(self):
        self.assertIn("not a number", self.refuse("pae", {"FREQ": "abc"}))

    def test_frequency_outside_the_band(self):
        self.assertIn("outside the band", self.refuse("pae", {"FREQ": "100e9"}))
        self.assertIn("outside the band", self.refuse("pae", {"FREQ": "23.9e9"}))

    def test_supplies_and_temperature_outside_the_specification(self):
        self.assertIn("VCC=5", self.refuse("pae", {"VCC": "5"}))
        self.assertIn("VCC=1.19", self.refuse("cal-mc", {"VCC": "1.19"}))
        self.assertIn("VDD=1.4", self.refuse("sparams", {"VDD": "1.4"}))
        self.assertIn("TEMP=200", self.refuse("cal-mc", {"TEMP": "200"}))
        self.assertIn("TEMP=-40", self.refuse("pae", {"TEMP": "-40"}))

    def test_unknown_corner(self):
        self.assertIn("CORNER=nokit", self.refuse("sparams", {"CORNER": "nokit"}))

    def test_kit_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertIn("holds no ihp-sg13g2 kit", self.refuse("pae", {}, {"PDK_ROOT": folder}))
        self.assertIn("holds no ihp-sg13g2 kit", self.refuse("pae", {}, {"PDK_ROOT": ""}))

    def test_parameters_a_target_ignores(self):
        self.assertIn("does not take FREQ", self.refuse("sparams", {"FREQ": "24e9"}))
        self.assertIn("does not take TEMP", self.refuse("model-check", {"TEMP": "85"}))
        self.assertIn("does not take SAMPLES", self.refuse("pae", {"SAMPLES": "3"}))
        self.assertIn("does not take CORNER", self.refuse("datasheet", {"CORNER": "slow"}))
        self.assertIn("does not take CORNER", self.refuse("latchup", {"CORNER": "slow"}))

    def test_bad_core_count(self):
        self.assertIn("JOBS=0", self.refuse("pae", {}, {**KIT, "JOBS": "0"}))
        self.assertIn("JOBS=two", self.refuse("pae", {}, {**KIT, "JOBS": "two"}))

    def test_bad_sample_count(self):
        self.assertIn("SAMPLES=0", self.refuse("cal-mc", {"SAMPLES": "0"}))


class Settings(unittest.TestCase):
    def test_corner_conditions_unless_given(self):
        settings = integrator.check("cal-mc", {"CORNER": "fast"}, KIT)
        self.assertEqual(settings["corner"], "fast")
        self.assertEqual(settings["at"], {})
        settings = integrator.check("cal-mc", {"CORNER": "fast", "VCC": "1.3"}, KIT)
        self.assertEqual(settings["at"], {"vcc": 1.3})

    def test_defaults(self):
        self.assertEqual(integrator.check("cal-mc", {}, KIT)["corner"], "cold")
        self.assertEqual(integrator.check("cal-mc", {}, KIT)["samples"], 30)
        self.assertEqual(integrator.check("pae", {}, KIT)["at"], {"freq": 27e9})

    def test_records_are_named_by_their_parameters(self):
        first = integrator.record_name(integrator.check("pae", {"FREQ": "24e9", "VCC": "1.3"}, KIT))
        second = integrator.record_name(integrator.check("pae", {"FREQ": "27e9"}, KIT))
        self.assertEqual(first, "pae.typical.24GHz.vcc1.3")
        self.assertEqual(second, "pae.typical.27GHz")
        self.assertEqual(integrator.record_name(integrator.check("cal-mc", {"CORNER": "slow"}, KIT)),
                         "cal-mc.slow.samples30")

    def test_command_carries_the_core_count_and_the_sweep(self):
        settings = integrator.check("pae", {"FREQ": "24e9"}, {**KIT, "JOBS": "3"})
        line = integrator.command(settings, Path("out"))
        self.assertEqual(line[line.index("-j") + 1], "3")
        self.assertIn("freq=2.4e+10", line)
        self.assertIn("levels=8", line)
        self.assertEqual(line[line.index("--corner") + 1], "typical")


class Records(unittest.TestCase):
    def fake(self, folder, status, values):
        script = Path(folder) / "fake_signoff"
        body = ['#!/bin/sh', 'out=""', 'while [ $# -gt 0 ]; do [ "$1" = --out ] && out="$2"; shift; done',
                'mkdir -p "$out/spec"']
        if values:
            body.append('echo "row,where,value" > "$out/spec/values.csv"')
        body.append(f"exit {status}")
        script.write_text("\n".join(body) + "\n")
        script.chmod(0o755)
        return str(script)

    def test_failed_run_keeps_the_earlier_record(self):
        settings = integrator.check("sparams", {}, KIT)
        with tempfile.TemporaryDirectory() as folder:
            records = Path(folder) / "records"
            os.environ["SIGNOFF"] = self.fake(folder, 0, True)
            try:
                good = integrator.run(settings, records)
                (good / "keep.s2p").write_text("kept")
                os.environ["SIGNOFF"] = self.fake(folder, 1, False)
                with self.assertRaises(RunError):
                    integrator.run(settings, records)
                self.assertEqual((good / "keep.s2p").read_text(), "kept")
                self.assertTrue((records / "sparams.typical.failed").is_dir())
                os.environ["SIGNOFF"] = self.fake(folder, 0, False)
                with self.assertRaises(RunError):
                    integrator.run(settings, records)
                self.assertTrue((good / "keep.s2p").is_file())
            finally:
                del os.environ["SIGNOFF"]

    def test_other_parameters_keep_their_own_record(self):
        with tempfile.TemporaryDirectory() as folder:
            records = Path(folder) / "records"
            os.environ["SIGNOFF"] = self.fake(folder, 0, True)
            try:
                integrator.run(integrator.check("pae", {"FREQ": "27e9"}, KIT), records)
                integrator.run(integrator.check("pae", {"FREQ": "24e9"}, KIT), records)
            finally:
                del os.environ["SIGNOFF"]
            self.assertTrue((records / "pae.typical.27GHz").is_dir())
            self.assertTrue((records / "pae.typical.24GHz").is_dir())


class DriveTable(unittest.TestCase):
    settings = {"at": {"freq": 27e9}, "corner": "typical"}
    levels = [(-3 + 1.5 * k, -3 + 1.5 * k + 10 - 0.3 * k, 2.0 + 3 * k) for k in range(8)]

    def test_levels_in_order(self):
        table = integrator.drive_table(drive_log(self.levels, op1db=11.25), self.settings)
        rows = [line for line in table.splitlines() if line.startswith("| ") and "Pin" not in line]
        self.assertEqual(len(rows), 8)
        self.assertEqual(rows[0], "| -3.00 | 7.00 | 10.00 | 2.00 |")
        self.assertEqual(rows[-1], "| 7.50 | 15.40 | 7.90 | 23.00 |")
        self.assertIn("OP1dB: 11.25 dBm", table)

    def test_no_compression_is_said(self):
        table = integrator.drive_table(drive_log(self.levels), self.settings)
        self.assertIn("OP1dB: not reached", table)

    def test_too_few_levels_fail(self):
        with self.assertRaises(RunError):
            integrator.drive_levels(drive_log(self.levels[:3]))

    def test_garbled_line_fails(self):
        log = drive_log(self.levels).replace("pae_pct=2.0", "pae_pct=nan")
        with self.assertRaises(InputError):
            integrator.drive_levels(log)
        log = drive_log(self.levels).replace("gain_db=", "gain=", 1)
        with self.assertRaises(RunError):
            integrator.drive_levels(log)


class CalibrationSummary(unittest.TestCase):
    def sample(self, folder, index, error, pretrim, settle):
        path = Path(folder) / f"cold_sample_{index}"
        path.mkdir()
        if error is not None:
            (path / "post.log").write_text(f"code = 16\niq_signed_error_pct = {error}\n"
                                           f"iq_pretrim_error_pct = {pretrim}\nsettle_ns = {settle}\n")

    def test_worst_mean_and_sigma(self):
        with tempfile.TemporaryDirectory() as folder:
            for index, (error, settle) in enumerate([(1.0, 250), (-3.0, 300), (2.0, 270)], 1):
                self.sample(folder, index, error, 0.5, settle)
            summary, incomplete = integrator.cal_summary(Path(folder), {"samples": 3, "corner": "cold", "at": {}},
                                                         "abc")
        self.assertFalse(incomplete)
        self.assertIn("Worst error after trim -3.00%, mean +0.00%, sigma 2.16%; slowest settling 300 ns.", summary)

    def test_a_sample_without_figures_is_listed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.sample(folder, 1, 1.0, 0.5, 250)
            self.sample(folder, 2, None, None, None)
            summary, incomplete = integrator.cal_summary(Path(folder), {"samples": 2, "corner": "cold", "at": {}},
                                                         "abc")
        self.assertTrue(incomplete)
        self.assertIn("Samples without figures: 2.", summary)

    def test_missing_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.sample(folder, 1, 1.0, 0.5, 250)
            with self.assertRaises(RunError):
                integrator.cal_summary(Path(folder), {"samples": 30, "corner": "cold", "at": {}}, "abc")


if __name__ == "__main__":
    unittest.main()
