import argparse
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_main(*arguments):
    errors = io.StringIO()
    with tempfile.TemporaryDirectory() as runs, contextlib.redirect_stderr(errors), \
            contextlib.redirect_stdout(io.StringIO()):
        status = datasheet.main([*arguments, "--runs", runs, "--out", os.path.join(runs, "doc"), "--no-runs"])
    return status, errors.getvalue()


class SignoffTables(unittest.TestCase):
    def test_report(self):
        report = datasheet.read_report(CASES / "datasheet_report.json")
        self.assertEqual(report["verdict"], "OPEN")

    def test_garbled_report_fails(self):
        with self.assertRaisesRegex(DatasheetError, "not valid JSON"):
            datasheet.read_report(CASES / "datasheet_signoff_garbled" / "report.json")

    def test_report_without_verdict_fails(self):
        with self.assertRaisesRegex(DatasheetError, "'verdict'"):
            datasheet.read_report(CASES / "datasheet_blocks.json")

    def test_values(self):
        values = datasheet.read_values(CASES / "datasheet_values.csv")
        self.assertEqual(len(values), 8)
        self.assertEqual(values[5]["where"], "cold, 3sigma of 30 samples")
        self.assertAlmostEqual(values[1]["value"], 7.2945584224)

    def test_garbled_values_fail(self):
        with self.assertRaisesRegex(DatasheetError, "line 3: '7.29 dB' is not a number"):
            datasheet.read_values(CASES / "datasheet_values_garbled.csv")
        with self.assertRaisesRegex(DatasheetError, "header"):
            datasheet.read_values(CASES / "datasheet_table.md")

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "cannot read"):
            datasheet.read_values(CASES / "datasheet_signoff_no_values" / "spec" / "values.csv")

    def test_table_status_by_row(self):
        status = datasheet.read_table(CASES / "datasheet_table.md")
        self.assertEqual(status["S21 at 27 GHz"], "met on the schematic")
        self.assertEqual(status["Collector |Z(2f0)| over Re Z(f0) at 24 GHz, the output network's design target"],
                         "missed on the schematic (stretch)")
        self.assertEqual(status["PAE at 24 GHz, 3 dBm input, model"], "not measured")

    def test_table_header_checked(self):
        with self.assertRaisesRegex(DatasheetError, "header"):
            datasheet.read_table(CASES / "datasheet_values.csv")


class RunFiles(unittest.TestCase):
    def test_printed_takes_the_last_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text("pae_pct = 1.0e+01\nout_c = 3e-10 from= 2e-09 to= 3e-09\npae_pct = 2.0314837056e+01\n")
            self.assertEqual(datasheet.read_printed(path, ["pae_pct"]), {"pae_pct": 20.314837056})
            with self.assertRaisesRegex(DatasheetError, "prints no out_c"):
                datasheet.read_printed(path, ["out_c"])
            path.write_text("v2_v1 = nan\n")
            with self.assertRaisesRegex(DatasheetError, "not finite"):
                datasheet.read_printed(path, ["v2_v1"])

    def test_touchstone_pairs_in_order(self):
        frequency, s = datasheet.read_touchstone(CASES / "datasheet_two_port.s2p")
        self.assertEqual(list(frequency), [1e9, 2e9])
        self.assertEqual(s[0, 0, 0], 0.1)
        self.assertEqual(s[0, 1, 0], 2.0)   # S21, the second pair
        self.assertEqual(s[0, 0, 1], 0.01)  # S12, the third
        self.assertEqual(s[1, 1, 0], -3j)
        self.assertEqual(s[1, 1, 1], 0.4 + 0.1j)

    def test_touchstone_magnitude_and_angle(self):
        frequency, s = datasheet.read_touchstone(CASES / "datasheet_two_port_ma.s2p")
        self.assertAlmostEqual(s[0, 0, 0], 0.5j)
        self.assertAlmostEqual(s[0, 1, 0], -2.0)
        self.assertAlmostEqual(s[0, 1, 1], -0.3j)
        self.assertAlmostEqual(20 * math.log10(abs(s[1, 1, 0])), 9.542, places=3)

    def test_touchstone_without_option_line_fails(self):
        with self.assertRaisesRegex(DatasheetError, "option line"):
            datasheet.read_touchstone(CASES / "datasheet_mu.txt")

    def test_stability(self):
        frequency, mu, k, s21_db = datasheet.read_stability(CASES / "datasheet_mu.txt")
        self.assertEqual(list(mu), [1.5, 1.2, 1.1])
        self.assertEqual(list(k), [3.0, 2.5, 2.2])
        with self.assertRaisesRegex(DatasheetError, "one frequency scale"):
            datasheet.read_stability(CASES / "datasheet_mu_scales.txt")
        with self.assertRaisesRegex(DatasheetError, "line 1: not a row of numbers"):
            datasheet.read_stability(CASES / "datasheet_two_port_ma.s2p")

    def test_collector_file(self):
        moment, voltage, current = datasheet.read_collector(CASES / "datasheet_collector.txt")
        self.assertEqual(len(moment), 401)
        self.assertAlmostEqual(voltage.max(), 2.5, places=6)
        with self.assertRaisesRegex(DatasheetError, "header"):
            datasheet.read_collector(CASES / "datasheet_collector_header.txt")

    def test_collector_current_against_its_dc(self):
        moment, voltage, current = datasheet.read_collector(CASES / "datasheet_collector.txt")
        self.assertAlmostEqual(datasheet.check_collector_current(moment, current, 48.0, "case"), 48.0, places=3)
        with self.assertRaises(DatasheetError):
            datasheet.check_collector_current(moment, -current, 48.0, "case")
        with self.assertRaises(DatasheetError):
            datasheet.check_collector_current(moment, 2 * current, 48.0, "case")
        with self.assertRaises(DatasheetError):
            datasheet.check_collector_current(moment, current, 48.0 * 1.02, "case")

    def test_calibration_signs(self):
        before, after = datasheet.read_calibration(
            [CASES / "datasheet_cal" / "cold_sample_1", CASES / "datasheet_cal" / "cold_sample_2"])
        self.assertEqual(list(before), [-0.35346, 4.1])
        self.assertAlmostEqual(after[0], -0.568333, places=4)
        self.assertAlmostEqual(after[1], 2.686667, places=4)

    def test_calibration_that_disagrees_fails(self):
        with self.assertRaisesRegex(DatasheetError, "does not give the printed iq_error_pct"):
            datasheet.read_calibration([CASES / "datasheet_cal_garbled" / "cold_sample_1"])
        with self.assertRaisesRegex(DatasheetError, "cannot read"):
            datasheet.read_calibration([CASES / "datasheet_cal" / "cold_sample_3"])

    def test_drive_points(self):
        blocks = datasheet.read_json(CASES / "datasheet_blocks.json")
        points = datasheet.drive_points(blocks, "case")
        self.assertEqual([point["role"] for point in points], ["fit", "check"])
        with self.assertRaisesRegex(DatasheetError, "role 'guess'"):
            datasheet.drive_points(datasheet.read_json(CASES / "datasheet_blocks_role.json"), "case")
        with self.assertRaisesRegex(DatasheetError, "no list of drive points"):
            datasheet.drive_points({"corner": "typical"}, "case")


def two_port(s11, s21, s12, s22):
    s = datasheet.np.empty((1, 2, 2), complex)
    s[0] = [[s11, s12], [s21, s22]]
    return s


class Stability(unittest.TestCase):
    def test_matched_pad(self):
        # S11 = S22 = 0 and S21 = S12 = 0.5: K = (1 + 1/16)/(1/2), mu = 1/(1/4)
        s = two_port(0, 0.5, 0.5, 0)
        self.assertAlmostEqual(datasheet.rollett_k(s)[0], 2.125, places=12)
        self.assertAlmostEqual(datasheet.edwards_mu(s)[0], 4.0, places=12)

    def test_potentially_unstable(self):
        # delta = 0.25 - 0.6 = -0.35, K = 0.6225/1.2, mu = 0.75/(0.675 + 0.6)
        s = two_port(0.5, 2, 0.3, 0.5)
        self.assertAlmostEqual(datasheet.rollett_k(s)[0], 0.51875, places=12)
        self.assertAlmostEqual(datasheet.edwards_mu(s)[0], 0.75 / 1.275, places=12)

    def test_mu_tells_the_ports_apart(self):
        # delta = 0.1 - 0.6 = -0.5: mu = 0.75/1.05 with port 2 loaded, 0.96/1.2 with the ports swapped
        forward = two_port(0.5, 2, 0.3, 0.2)
        swapped = two_port(0.2, 2, 0.3, 0.5)
        self.assertAlmostEqual(datasheet.edwards_mu(forward)[0], 0.75 / 1.05, places=12)
        self.assertAlmostEqual(datasheet.edwards_mu(swapped)[0], 0.8, places=12)
        self.assertAlmostEqual(datasheet.rollett_k(forward)[0], datasheet.rollett_k(swapped)[0], places=12)

    def test_phase_counts(self):
        # S11 = 0.5j against 0.5: |delta| and the mu denominator change
        s = two_port(0.5j, 2, 0.3, 0.5)
        delta = 0.25j - 0.6
        self.assertAlmostEqual(datasheet.rollett_k(s)[0], (0.5 + abs(delta) ** 2) / 1.2, places=12)
        self.assertAlmostEqual(datasheet.edwards_mu(s)[0], 0.75 / (abs(0.5 - delta * -0.5j) + 0.6), places=12)


class Worst(unittest.TestCase):
    def test_least_for_a_lower_limit_in_both_orders(self):
        self.assertEqual(datasheet.worst([7.29, 9.45], low=6), 7.29)
        self.assertEqual(datasheet.worst([9.45, 7.29], low=6), 7.29)

    def test_greatest_for_an_upper_limit_in_both_orders(self):
        self.assertEqual(datasheet.worst([2.59, 2.70], high=3.8), 2.70)
        self.assertEqual(datasheet.worst([2.70, 2.59], high=3.8), 2.70)
        self.assertEqual(datasheet.worst([-10.75, -10.11], high=-10), -10.11)
        self.assertEqual(datasheet.worst([-10.11, -10.75], high=-10), -10.11)

    def test_nearest_edge_for_a_band_in_both_orders(self):
        self.assertEqual(datasheet.worst([2.0, 8.5], low=0, high=10), 8.5)
        self.assertEqual(datasheet.worst([8.5, 2.0], low=0, high=10), 8.5)
        self.assertEqual(datasheet.worst([0.5, 8.5], low=0, high=10), 0.5)

    def test_no_limit_gives_no_worst(self):
        self.assertIsNone(datasheet.worst([1.0, 2.0]))
        with self.assertRaises(DatasheetError):
            datasheet.worst([], low=0)

    def test_corner_figures_keep_the_place_of_the_worst(self):
        corners = ["typical", "slow"]
        rows = [{"where": "typical freq=24000000000.0", "value": 2.70},
                {"where": "typical freq=27000000000.0", "value": 2.59},
                {"where": "slow freq=24000000000.0", "value": 2.34}]
        for order in (rows, rows[::-1]):
            cells = datasheet.corner_figures(order, corners, high=3.8)
            self.assertEqual(cells["typical"], (2.70, 2.70, "24 GHz"))
            self.assertEqual(cells["slow"], (2.34, 2.34, ""))
        rows = [{"where": "typical freq=24000000000.0", "value": 20.3},
                {"where": "typical freq=30000000000.0", "value": 30.9}]
        for order in (rows, rows[::-1]):
            self.assertEqual(datasheet.corner_figures(order, corners, low=12)["typical"], (20.3, 20.3, "24 GHz"))

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(DatasheetError, "corner"):
            datasheet.corner_figures([{"where": "nokit_corner", "value": 1.0}], ["typical"], low=0)

    def test_places_in_words(self):
        self.assertEqual(datasheet.qualifier("typical freq=24000000000.0"), "24 GHz")
        self.assertEqual(datasheet.qualifier("cold sample 3"), "sample 3")
        self.assertEqual(datasheet.qualifier("cold, 3sigma of 30 samples"), "3sigma of 30 samples")
        self.assertEqual(datasheet.qualifier("cold sequence=1"), "sequence 1")
        self.assertEqual(datasheet.qualifier("slow"), "")

    def test_numbers_keep_a_small_margin(self):
        self.assertEqual(datasheet.number(29.2509, 18), "29.25")
        self.assertEqual(datasheet.number(1.0005437, 1), "1.0005")
        self.assertEqual(datasheet.number(1.972, 1), "1.972")


class Sources(unittest.TestCase):
    def test_extracted_core(self):
        self.assertEqual(datasheet.run_source(CASES / "datasheet_run_extracted"), "extracted core")

    def test_listed_but_unused_layout_is_schematic(self):
        self.assertEqual(datasheet.run_source(CASES / "datasheet_run_comparator"), "schematic")

    def test_missing_deck_or_cells_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "holds no deck"):
            datasheet.run_source(CASES / "datasheet_cal" / "cold_sample_1")
        with self.assertRaisesRegex(DatasheetError, "cannot read .*cells.spice"):
            datasheet.run_source(CASES / "datasheet_run_included")

    def test_cell_reached_through_an_include(self):
        self.assertEqual(datasheet.run_source(CASES / "datasheet_run_command"), "extracted core")


class Configuration(unittest.TestCase):
    def test_locked_rows_come_first(self):
        config = datasheet.read_config(datasheet.ROOT / datasheet.CONFIG)
        names = [row["name"] for row in config["spec"]]
        self.assertEqual(names[0], "pae_27g")
        self.assertLess(names.index("model_agreement"), names.index("harmonic_open_24g"))
        self.assertEqual([corner["name"] for corner in config["corner"]], ["typical", "slow", "fast", "cold"])


class IrefPin(unittest.TestCase):
    VCC = {"typical": 1.3, "slow": 1.2, "fast": 1.4, "cold": 1.2}
    WORDS = "from 0.29 V (cold, VCC 1.2 V) to 0.60 V (fast, VCC 1.4 V)"

    def test_voltages_of_every_corner(self):
        voltages = datasheet.iref_pin_voltages(CASES / "datasheet_iref", list(self.VCC), self.VCC)
        self.assertEqual(voltages, {"typical": 0.4912, "slow": 0.3561, "fast": 0.6034, "cold": 0.2873})

    def test_least_and_greatest_with_their_corners(self):
        voltages = {"typical": 0.4912, "slow": 0.3561, "fast": 0.6034, "cold": 0.2873}
        self.assertEqual(datasheet.iref_pin_range(voltages, self.VCC), self.WORDS)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(DatasheetError, "cannot read"):
            datasheet.iref_pin_voltages(CASES / "datasheet_iref", ["typical", "hot"], {"typical": 1.3, "hot": 1.3})

    def test_voltage_above_the_rail_fails(self):
        with self.assertRaisesRegex(DatasheetError, "outside 0 to VCC"):
            datasheet.iref_pin_voltages(CASES / "datasheet_iref_outside", ["cold"], {"cold": 1.2})

    def test_range_is_replaced_once(self):
        text = "| IREF | in | current | it reads from 0.00 V (cold, VCC 1.2 V) to 0.00 V (fast, VCC 1.4 V) here |"
        self.assertEqual(datasheet.fill_iref_pin(text, self.WORDS, "ports"),
                         f"| IREF | in | current | it reads {self.WORDS} here |")

    def test_range_missing_or_twice_fails(self):
        with self.assertRaisesRegex(DatasheetError, "0 times"):
            datasheet.fill_iref_pin("| IREF | in | current | 50 uA |", self.WORDS, "ports")
        with self.assertRaisesRegex(DatasheetError, "2 times"):
            datasheet.fill_iref_pin(f"{self.WORDS}; {self.WORDS}", self.WORDS, "ports")

    def test_own_run_of_the_top_bench_takes_every_corner(self):
        config = {"corner": [{"name": name} for name in self.VCC], "bench": [{"name": "top"}]}
        with tempfile.TemporaryDirectory() as runs:
            options = argparse.Namespace(runs=runs, config=datasheet.CONFIG, jobs=2, no_runs=True)
            with self.assertRaisesRegex(DatasheetError, "top --corner typical,slow,fast,cold -j 2"):
                datasheet.Inputs(options, config, None).run("top")

    def test_readme_gives_the_range_once(self):
        _, ports = datasheet.readme_parts(Path(datasheet.ROOT) / "README.md")
        self.assertEqual(len(datasheet.IREF_PIN.findall(ports)), 1)


class Merging(unittest.TestCase):
    def test_own_run_fills_only_unmeasured_rows(self):
        config = {"spec": [{"name": "s21_27g", "about": "S21"}, {"name": "model_pae_24g", "about": "model PAE"}]}
        report = [{"row": "s21_27g", "where": "typical", "value": 9.45}]
        own = [{"row": "s21_27g", "where": "typical", "value": 1.0},
               {"row": "model_pae_24g", "where": "typical", "value": 20.2}]
        values, status = datasheet.fill_unmeasured(
            config, report, {"S21": "met", "model PAE": "not measured"}, own,
            {"S21": "missed", "model PAE": "met on the schematic"})
        self.assertEqual([(value["row"], value["value"]) for value in values],
                         [("s21_27g", 9.45), ("model_pae_24g", 20.2)])
        self.assertEqual(status, {"S21": "met", "model PAE": "met on the schematic"})


class Command(unittest.TestCase):
    def test_garbled_report_fails_plainly(self):
        status, errors = run_main("--signoff", str(CASES / "datasheet_signoff_garbled"))
        self.assertEqual(status, 1)
        self.assertIn("report.json is not valid JSON", errors)

    def test_report_without_its_tables_fails(self):
        status, errors = run_main("--signoff", str(CASES / "datasheet_signoff_no_values"))
        self.assertEqual(status, 1)
        self.assertIn("values.csv", errors)
        self.assertIn("cannot read", errors)

    def test_named_folder_without_report_fails(self):
        status, errors = run_main("--signoff", str(CASES / "datasheet_cal"))
        self.assertEqual(status, 1)
        self.assertIn("report.json is missing", errors)

    def test_missing_run_files_fail_without_runs(self):
        status, errors = run_main("--signoff", str(CASES / "datasheet_signoff_no_runs"))
        self.assertEqual(status, 1)
        self.assertIn("holds no pae files", errors)


if __name__ == "__main__":
    unittest.main()
