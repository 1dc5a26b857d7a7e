import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "layout_rules.py")

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


# LAYOUT BUILDER

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x1, y1, x2, y2):
        return self.box(ACTIV, x1, y1, x2, y2).box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def nplus(self, x1, y1, x2, y2):
        return self.box(ACTIV, x1, y1, x2, y2)

    def write(self, folder, name="case.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def base():
    # A minimal legal case: one tie, one N+ area beside it, one metal line.
    return Drawing().tie(0, 0, 1, 1).nplus(2, 0, 3, 1).box(METAL1, 0, 5, 10, 5.2)


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, *extra], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


class LayoutRulesCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, drawing, *extra):
        result, figures = run(drawing.write(self.folder.name), *extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures


# TIE DISTANCE

class TieDistance(LayoutRulesCase):
    def test_straight_distance(self):
        figures = self.measure(base())
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 2.0, delta=0.005)

    def test_corner_distance(self):
        # The far corner of the N+ area is 3 um across and 4 um up from the tie's corner.
        drawing = Drawing().tie(0, 0, 1, 1).nplus(2, 3, 4, 5).box(METAL1, 0, 8, 10, 8.2)
        figures = self.measure(drawing)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 5.0, delta=0.005)

    def test_nearest_tie_counts(self):
        drawing = Drawing().tie(0, 0, 1, 1).tie(30, 0, 31, 1).nplus(26, 0, 27, 1)
        figures = self.measure(drawing.box(METAL1, 0, 5, 10, 5.2))
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 4.0, delta=0.005)

    def test_worst_area_in_both_orders(self):
        near = (2, 0, 3, 1)    # 2 um from the tie
        far = (-8, 0, -7, 1)   # 8 um from the tie
        for order in ((near, far), (far, near)):
            drawing = Drawing().tie(0, 0, 1, 1).box(METAL1, 0, 5, 10, 5.2)
            for area in order:
                drawing.nplus(*area)
            figures = self.measure(drawing)
            self.assertAlmostEqual(figures["lu_tie_distance_um"], 8.0, delta=0.005, msg=str(order))

    def test_worst_tie_in_both_orders(self):
        # Each N+ area has its own tie, 3 um and 6 um away.
        pairs = [((0, 0, 1, 1), (3, 0, 4, 1)), ((0, 50, 1, 51), (-6, 50, -5, 51))]
        for order in (pairs, pairs[::-1]):
            drawing = Drawing().box(METAL1, 0, 20, 10, 20.2)
            for tie, area in order:
                drawing.tie(*tie).nplus(*area)
            figures = self.measure(drawing)
            self.assertAlmostEqual(figures["lu_tie_distance_um"], 6.0, delta=0.005)

    def test_over_the_limit_is_reported(self):
        drawing = Drawing().tie(0, 0, 1, 1).nplus(25, 0, 26, 1).box(METAL1, 0, 5, 10, 5.2)
        figures = self.measure(drawing)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 25.0, delta=0.01)

    def test_nwell_areas_are_left_out(self):
        # N+ inside the well is no LU.b area, and p+ inside the well is no tie.
        drawing = base().box(NWELL, 40, -1, 50, 10).nplus(45, 0, 46, 1).tie(2.5, 3, 3, 3.5)
        drawing.box(NWELL, 2, 2.5, 3.5, 4).tie(2.4, 3.3, 2.6, 3.5)
        figures = self.measure(drawing)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 2.0, delta=0.005)

    def test_no_tie_fails(self):
        drawing = Drawing().nplus(2, 0, 3, 1).box(METAL1, 0, 5, 10, 5.2)
        result, figures = run(drawing.write(self.folder.name))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("lu_tie_distance_um", figures)

    def test_no_nplus_fails(self):
        drawing = Drawing().tie(0, 0, 1, 1).box(METAL1, 0, 5, 10, 5.2)
        result, figures = run(drawing.write(self.folder.name))
        self.assertNotEqual(result.returncode, 0)


# WIDE-METAL SPACING

class WideSpacing(LayoutRulesCase):
    def pair(self, layer, width, space, run, narrow=0.2):
        drawing = base()
        drawing.box(layer, 0, 20, run, 20 + width)
        drawing.box(layer, 0, 20 + width + space, run, 20 + width + space + narrow)
        return self.measure(drawing)

    def test_metal1(self):
        self.assertEqual(self.pair(METAL1, 0.40, 0.20, 2.0)["wide_space_m1_e"], 1)
        self.assertEqual(self.pair(METAL1, 0.40, 0.22, 2.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(METAL1, 0.30, 0.20, 2.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(METAL1, 0.40, 0.20, 0.9)["wide_space_violations"], 0)

    def test_metal1_very_wide(self):
        figures = self.pair(METAL1, 10.5, 0.5, 12.0)
        self.assertEqual(figures["wide_space_m1_f"], 1)
        self.assertEqual(figures["wide_space_m1_e"], 0)
        self.assertEqual(self.pair(METAL1, 10.5, 0.6, 12.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(METAL1, 10.5, 0.5, 9.0)["wide_space_m1_f"], 0)

    def test_metal3(self):
        self.assertEqual(self.pair(METAL3, 0.40, 0.22, 2.0)["wide_space_m3_e"], 1)
        self.assertEqual(self.pair(METAL3, 0.40, 0.24, 2.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(METAL3, 0.39, 0.22, 2.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(METAL3, 10.5, 0.5, 12.0)["wide_space_m3_f"], 1)

    def test_topmetal2(self):
        figures = self.pair(TOPMETAL2, 6.0, 4.0, 60.0, narrow=2.0)
        self.assertEqual(figures["wide_space_tm2_br"], 1)
        self.assertEqual(self.pair(TOPMETAL2, 6.0, 5.0, 60.0, narrow=2.0)["wide_space_violations"], 0)
        self.assertEqual(self.pair(TOPMETAL2, 6.0, 4.0, 40.0, narrow=2.0)["wide_space_violations"], 0)

    def test_every_pair_counts(self):
        drawing = base()
        for row in range(3):
            y = 20 + 2 * row
            drawing.box(METAL1, 0, y, 3, y + 0.5).box(METAL1, 0, y + 0.7, 3, y + 0.9)
        self.assertEqual(self.measure(drawing)["wide_space_violations"], 3)


# EXTRACTED NETLIST

class NetlistMatch(LayoutRulesCase):
    ONE = ".subckt top a g b\nX0 a g b VSS sg13_lv_nmos w=1u l=0.2u\n.ends\n"
    TWO = (".subckt top a g b\nX0 a g b VSS sg13_lv_nmos w=1u l=0.2u\n"
           "X1 a g b VDD\n+ sg13_lv_pmos w=1u l=0.2u\n.ends\n")

    def netlist(self, text):
        path = os.path.join(self.folder.name, "extracted.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def gated(self):
        return base().box(GATPOLY, 2.4, -0.3, 2.6, 1.3)

    def test_equal_count_passes(self):
        figures = self.measure(self.gated(), "--netlist", self.netlist(self.ONE))
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 2.0, delta=0.005)

    def test_unequal_count_fails(self):
        for drawing, text in ((self.gated(), self.TWO), (base(), self.ONE)):
            result, figures = run(drawing.write(self.folder.name), "--netlist", self.netlist(text))
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(figures, {})

    def test_other_cell_fails(self):
        text = self.ONE.replace("top", "other")
        result, figures = run(self.gated().write(self.folder.name), "--netlist", self.netlist(text))
        self.assertNotEqual(result.returncode, 0)

    def test_unterminated_cell_fails(self):
        text = self.ONE.replace(".ends\n", "")
        result, figures = run(self.gated().write(self.folder.name), "--netlist", self.netlist(text))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_netlist_fails(self):
        missing = os.path.join(self.folder.name, "absent.spice")
        result, figures = run(self.gated().write(self.folder.name), "--netlist", missing)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})


# BROKEN INPUT

class BrokenInput(LayoutRulesCase):
    def test_missing_file(self):
        result, figures = run(os.path.join(self.folder.name, "absent.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 8)
        result, figures = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_truncated_file(self):
        path = base().write(self.folder.name)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2])
        result, figures = run(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_no_metal_fails(self):
        drawing = Drawing().tie(0, 0, 1, 1).nplus(2, 0, 3, 1)
        result, figures = run(drawing.write(self.folder.name))
        self.assertNotEqual(result.returncode, 0)

    def test_two_top_cells_need_a_name(self):
        drawing = base()
        other = drawing.layout.create_cell("other")
        other.shapes(drawing.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
        path = drawing.write(self.folder.name)
        result, _ = run(path)
        self.assertNotEqual(result.returncode, 0)
        result, figures = run(path, "--top", "top")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["lu_tie_distance_um"], 2.0, delta=0.005)


if __name__ == "__main__":
    unittest.main()
