import math
import os
import re
import subprocess
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class KnownDeck(unittest.TestCase):
    deck = None

    @classmethod
    def setUpClass(cls):
        completed = subprocess.run(["ngspice", "-b", cls.deck], cwd=ROOT,
                                   capture_output=True, text=True, check=False)
        cls.output = completed.stdout + completed.stderr
        cls.status = completed.returncode

    def figure(self, name):
        found = re.findall(rf"^{name} = (\S+)$", self.output, re.MULTILINE)
        self.assertEqual(len(found), 1, f"{name} printed {len(found)} times:\n{self.output}")
        return float(found[0])

    def check_clean(self):
        self.assertEqual(self.status, 0, self.output)
        self.assertNotIn("rror", self.output)


class Op1dbInterpolation(KnownDeck):
    deck = "tests/cases/op1db_known.sp"

    def test_deck_runs_clean(self):
        self.check_clean()

    def test_between_levels(self):
        self.assertAlmostEqual(self.figure("between_levels"), 10.5, places=9)

    def test_before_the_first_level(self):
        self.assertAlmostEqual(self.figure("before_first"), -1.0, places=9)

    def test_first_of_two_crossings(self):
        self.assertAlmostEqual(self.figure("first_crossing"), 11.25, places=9)

    def test_no_crossing(self):
        self.assertEqual(self.figure("never_found"), 0.0)


class InteriorMinimum(KnownDeck):
    deck = "tests/cases/interior_min_known.sp"

    def test_deck_runs_clean(self):
        self.check_clean()

    def test_least_dip_late_in_the_sweep(self):
        self.assertAlmostEqual(self.figure("later_min"), 1.05, places=9)
        self.assertAlmostEqual(self.figure("later_ghz"), 7.0, places=9)

    def test_least_dip_early_in_the_sweep(self):
        self.assertAlmostEqual(self.figure("earlier_min"), 1.05, places=9)
        self.assertAlmostEqual(self.figure("earlier_ghz"), 4.0, places=9)

    def test_edges_alone_give_nothing(self):
        self.assertEqual(self.figure("monotonic_found"), 0.0)


class LoopMargin(KnownDeck):
    # 500/((1 + jf/f1)(1 + jf/f2)) crosses 0 dB at 455.09 kHz with 65.656 deg
    # of margin, by bisection on the same expression
    deck = "tests/cases/loop_margin_known.sp"

    def test_deck_runs_clean(self):
        self.check_clean()

    def test_low_frequency_gain(self):
        self.assertAlmostEqual(self.figure("loop_gain_db"), 20 * math.log10(500), delta=0.01)

    def test_unity_gain_frequency(self):
        self.assertAlmostEqual(self.figure("unity_hz") / 455089, 1.0, delta=1e-3)

    def test_phase_margin(self):
        self.assertAlmostEqual(self.figure("margin_deg"), 65.656, delta=0.05)


if __name__ == "__main__":
    unittest.main()
