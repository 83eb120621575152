import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "tools", "merge_parallel.py")
CASE = os.path.join(ROOT, "tests", "cases", "extracted_parallel.spice")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


class MergeParallel(unittest.TestCase):
    def test_parallel_elements_merge_and_dummies_drop(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            self.assertEqual(run(CASE, target).returncode, 0)
            with open(target) as handle:
                lines = [line.split() for line in handle if line.startswith(("X", "C"))]
        mos = [line for line in lines if "sg13_hv_pmos" in line]
        self.assertEqual(len(mos), 2)
        output = [line for line in mos if "out" in line[1:4]][0]
        params = dict(item.split("=") for item in output[6:])
        self.assertEqual(params["m"], "2")
        self.assertAlmostEqual(float(params["ad"]), 2.4e-12)
        self.assertEqual(sum("npn13g2" in line for line in lines), 2)
        self.assertEqual(sum(line[0].startswith("C") for line in lines), 1)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(os.path.join(folder, "absent.spice"), os.path.join(folder, "merged.spice"))
        self.assertNotEqual(result.returncode, 0)

    def test_netlist_without_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "garbled.spice")
            with open(source, "w") as handle:
                handle.write("X0 a b c d sg13_hv_pmos w=1u l=1u\n")
            result = run(source, os.path.join(folder, "merged.spice"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
