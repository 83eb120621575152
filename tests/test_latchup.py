"""The latch-up script (layout/latchup.drc) on drawn cases and on a planted layout bug."""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "layout", "latchup.drc")
RING = os.path.join(ROOT, "tests", "cases", "latchup", "ring.py")
CORNER = os.path.join(ROOT, "tests", "cases", "latchup", "corner.py")
PATCH = os.path.join(ROOT, "tests", "cases", "latchup_wide_pair.patch")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
MARKER = re.compile(r"^LU\.b marker at \((-?\d+\.\d+), (-?\d+\.\d+)\)", re.M)


def check(gds, folder):
    """Run the script on one GDS: its exit status and the centres of its markers."""
    report = os.path.join(folder, "latchup.lyrdb")
    run = subprocess.run(["klayout", "-b", "-r", SCRIPT, "-rd", f"input={gds}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=600)
    return run.returncode, [(float(x), float(y)) for x, y in MARKER.findall(run.stdout)], run.stdout + run.stderr


def draw(script, folder, **values):
    """Draw one case with its KLayout script into folder/case.gds."""
    gds = os.path.join(folder, "case.gds")
    settings = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    subprocess.run(["klayout", "-b", "-r", script, "-rd", f"out={gds}", *settings], check=True, capture_output=True, timeout=600)
    return gds


def ring(folder, width, height):
    return draw(RING, folder, width=width, height=height)


def corner(folder, distance, angle):
    return draw(CORNER, folder, distance=distance, angle=angle)


class Ring(unittest.TestCase):
    """One N+ diffusion in a substrate tie ring: 41.8 by 25 um is one of the input pair's four-finger devices as drawn, 41.8 by 50 um the same with 50 um fingers."""

    def test_50um_fingers_marked_at_the_middle(self):
        with tempfile.TemporaryDirectory() as folder:
            status, markers, output = check(ring(folder, 41.8, 50.0), folder)
        self.assertNotEqual(status, 0, output)
        self.assertEqual(markers, [(0.0, 0.0)], output)

    def test_25um_fingers_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            status, markers, output = check(ring(folder, 41.8, 25.0), folder)
        self.assertEqual(status, 0, output)
        self.assertEqual(markers, [], output)
        self.assertIn("LU.b: 0 marker(s)", output)

    def test_missing_layout_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, markers, output = check(os.path.join(folder, "none.gds"), folder)
        self.assertNotEqual(status, 0, output)
        self.assertIn("no layout", output)

    def test_missing_report_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status, markers, output = check(ring(folder, 41.8, 25.0), os.path.join(folder, "none"))
        self.assertNotEqual(status, 0, output)
        self.assertIn("no folder for the report", output)


class Distance(unittest.TestCase):
    """A 20 nm N+ diffusion off a small tie's corner: the reach is 20 um, to within 24 nm, in every direction."""

    def test_beyond_20um_marked_in_every_direction(self):
        for angle in (0, 22.5, 45, 67.5):
            with self.subTest(angle=angle), tempfile.TemporaryDirectory() as folder:
                status, markers, output = check(corner(folder, 20.1, angle), folder)
                self.assertNotEqual(status, 0, output)
                self.assertEqual(len(markers), 1, output)

    def test_within_20um_clean_in_every_direction(self):
        for angle in (0, 22.5, 45, 67.5):
            with self.subTest(angle=angle), tempfile.TemporaryDirectory() as folder:
                status, markers, output = check(corner(folder, 19.9, angle), folder)
                self.assertEqual(status, 0, output)


class PlantedWidePair(unittest.TestCase):
    """The mirror drawn from a copy of layout/ with the planted patch: its two input devices are marked."""

    def test_wide_pair_marked(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(os.path.join(ROOT, "layout"), os.path.join(folder, "layout"))
            with open(PATCH) as handle:
                subprocess.run(["patch", "-p1", "--quiet"], stdin=handle, cwd=folder, check=True, timeout=60)
            with open(os.path.join(folder, "magic.log"), "w") as log:
                subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "layout/bias_mirror.tcl"],
                               stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, cwd=folder, timeout=900)
            gds = os.path.join(folder, "build", "layout", "bias_mirror.gds")
            self.assertTrue(os.path.getsize(gds) > 0)
            status, markers, output = check(gds, folder)
        self.assertNotEqual(status, 0, output)
        self.assertEqual(len(markers), 2, output)
        # One at the middle of each device, on the row's centre line
        self.assertEqual(markers[0][1], markers[1][1], output)
