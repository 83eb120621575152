import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import readme_results  # noqa: E402
from readme_results import BEGIN, END, HEADER, ResultsError  # noqa: E402

ROWS = [HEADER, "|---|---|---|---|---|---|---|---|",
        "| S21 at 27 GHz | at least 6 | 7.31 | dB | slow | 7.31 | 10.9 | met on the schematic |"]


def run_root(folder, names, lines=ROWS):
    for name in names:
        path = Path(folder) / "build" / "signoff" / name / "spec"
        path.mkdir(parents=True)
        (path / "table.md").write_text("\n".join(lines) + "\n")
    return folder


class Results(unittest.TestCase):
    def test_section_replaces_only_the_marked_part(self):
        with tempfile.TemporaryDirectory() as folder:
            root = run_root(folder, ["alpha", "beta"])
            text = f"# Title\n\nBefore.\n\n{BEGIN}\nold\n{END}\n\nAfter.\n"
            new = readme_results.replace(text, readme_results.section(root, "the run of abc", ["alpha", "beta"]))
        self.assertTrue(new.startswith("# Title\n\nBefore.\n\n" + BEGIN))
        self.assertTrue(new.endswith(END + "\n\nAfter.\n"))
        self.assertNotIn("old", new)
        self.assertIn("Generated from the run of abc.", new)
        self.assertEqual(new.count("| S21 at 27 GHz |"), 2)
        self.assertLess(new.index("**alpha**"), new.index("**beta**"))

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = run_root(folder, ["alpha"])
            with self.assertRaises(ResultsError):
                readme_results.section(root, "x", ["alpha", "beta"])

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = run_root(folder, ["alpha"], ROWS[:2] + ["| S21 | 6 |"])
            with self.assertRaises(ResultsError):
                readme_results.section(root, "x", ["alpha"])

    def test_iref_pin_range_from_the_top_bench(self):
        voltages = {"typical": 0.4912, "slow": 0.3561, "fast": 0.6034, "cold": 0.2873}
        with tempfile.TemporaryDirectory() as folder:
            for corner, volts in voltages.items():
                path = Path(folder) / "build" / "signoff" / "iseran_pa" / "spec" / "top" / corner
                path.mkdir(parents=True)
                (path / "post.log").write_text(f"iq_ma = 6.05\niref_pin_v = {volts}\n")
            words = readme_results.iref_pin_words(folder)
        self.assertEqual(words, "from 0.29 V (cold, VCC 1.2 V) to 0.60 V (fast, VCC 1.4 V)")

    def test_iref_pin_range_without_the_top_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = run_root(folder, ["iseran_pa"])
            with self.assertRaises(readme_results.datasheet.DatasheetError):
                readme_results.iref_pin_words(root)

    def test_markers_must_stand_once(self):
        with self.assertRaises(ResultsError):
            readme_results.replace("no markers", "new")
        with self.assertRaises(ResultsError):
            readme_results.replace(f"{END}\n{BEGIN}\n", "new")


if __name__ == "__main__":
    unittest.main()
