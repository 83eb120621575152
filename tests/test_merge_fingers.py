import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "tools", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "extracted_parallel.spice")


def run(source, target, *gates):
    return subprocess.run([sys.executable, SCRIPT, source, target, *gates], capture_output=True, text=True)


class MergeFingers(unittest.TestCase):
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

    def test_fingers_on_a_kept_gate_stay_one_by_one(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            self.assertEqual(run(CASE, target, "gate").returncode, 0)
            with open(target) as handle:
                mos = [line.split() for line in handle if line.startswith("X") and "sg13_hv_pmos" in line]
        self.assertEqual(len(mos), 3)
        self.assertTrue(all("m=1" in line for line in mos))
        self.assertEqual(sorted(line[0] for line in mos), ["X0", "X1", "X2"])

    def test_many_fingers_on_a_kept_gate_merge_into_the_limit(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "sense.spice")
            with open(source, "w") as handle:
                handle.write(".subckt sense vcc gate out\n")
                for k in range(180):
                    handle.write(f"X{k} out gate vcc vcc sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=28u l=0.5u\n")
                for k in range(6):
                    handle.write(f"X{200 + k} copy gate vcc vcc sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=28u l=0.5u\n")
                handle.write(".ends sense\n")
            target = os.path.join(folder, "merged.spice")
            self.assertEqual(run(source, target, "gate").returncode, 0)
            with open(target) as handle:
                mos = [line.split() for line in handle if line.startswith("X")]
        sense = [line for line in mos if line[1] == "out"]
        copy = [line for line in mos if line[1] == "copy"]
        self.assertEqual(len(sense), 18)
        self.assertEqual({line[-1] for line in sense}, {"m=10"})
        self.assertEqual(len(copy), 6)

    def test_an_unknown_gate_merges_as_before(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "merged.spice")
            self.assertEqual(run(CASE, target, "absent_net").returncode, 0)
            with open(target) as handle:
                mos = [line for line in handle if line.startswith("X") and "sg13_hv_pmos" in line]
        self.assertEqual(len(mos), 2)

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
