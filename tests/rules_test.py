# ---------------------------------------------------------------------------
# rules_test.py  tests of the own layout rule script
# ---------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE tests/rules_test.py
# Each case is a small layout drawn here and written to a scratch folder.

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def nplus(x0, x1):
    return [(ACTIV, (x0, 0, x1, 1))]


class Rules(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="rules_test_")

    def run_case(self, shapes):
        path = os.path.join(self.folder, "case.gds")
        draw(path, shapes)
        return self.run_file(path)

    def run_file(self, path):
        result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def line(self, output, start):
        return [line for line in output.splitlines() if line.startswith(start)]

    # latch-up ties

    def test_tie_near(self):
        code, output = self.run_case(tie(0, 0) + nplus(16, 17))
        self.assertEqual(code, 0, output)
        self.assertIn("farthest N+ point 16.00 um", output)

    def test_tie_far(self):
        code, output = self.run_case(tie(0, 0) + nplus(24, 25))
        self.assertEqual(code, 1, output)
        self.assertTrue(self.line(output, "FAIL LU.b"), output)

    def test_tie_part_beyond(self):
        # an area that starts near the tie but runs past the limit
        code, output = self.run_case(tie(0, 0) + nplus(5, 30))
        self.assertEqual(code, 1, output)
        self.assertIn("beyond the limit", output)

    def test_farthest_both_orders(self):
        for areas in (nplus(8, 9) + nplus(12, 13), nplus(12, 13) + nplus(8, 9)):
            code, output = self.run_case(tie(0, 0) + areas)
            self.assertEqual(code, 0, output)
            self.assertIn("farthest N+ point 12.00 um", output)

    def test_no_tie(self):
        code, output = self.run_case(nplus(0, 1))
        self.assertEqual(code, 1, output)

    # wide-metal spacing

    def test_wide_metal2_close(self):
        shapes = tie(-30, 0) + [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 0.9))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 1, output)
        self.assertTrue(self.line(output, "FAIL Metal2    "), output)

    def test_wide_metal2_clear(self):
        shapes = tie(-30, 0) + [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.75, 5, 0.95))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 0, output)

    def test_narrow_metal2_not_judged(self):
        shapes = tie(-30, 0) + [(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.5, 5, 0.7))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 0, output)

    def test_short_run_not_judged(self):
        shapes = tie(-30, 0) + [(METAL2, (0, 0, 5, 0.5)), (METAL2, (2, 0.7, 2.8, 0.9))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 0, output)

    def test_wide_metal1_ten_micron_class(self):
        shapes = tie(-30, 0) + [(METAL1, (0, 0, 20, 12)), (METAL1, (0, 12.5, 20, 12.8))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 1, output)
        self.assertTrue(self.line(output, "FAIL Metal1    ") and
                        "0.60 um" in self.line(output, "FAIL Metal1    ")[0], output)

    def test_topmetal2(self):
        shapes = tie(-30, 0) + [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 12))]
        code, output = self.run_case(shapes)
        self.assertEqual(code, 1, output)
        self.assertTrue(self.line(output, "FAIL TopMetal2"), output)

    # unreadable input

    def test_missing_file(self):
        code, output = self.run_file(os.path.join(self.folder, "none.gds"))
        self.assertEqual(code, 2, output)

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"not a layout\n" * 10)
        code, output = self.run_file(path)
        self.assertEqual(code, 2, output)

    def test_no_active_area(self):
        code, output = self.run_case([(METAL1, (0, 0, 1, 1))])
        self.assertEqual(code, 2, output)


if __name__ == "__main__":
    unittest.main()
