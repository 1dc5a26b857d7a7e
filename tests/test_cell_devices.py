import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "measure", "cell_devices.py")

SCHEMATIC = """* 10T NOR CAM cell
.subckt cam_cell BL BLB WL SL SLB ML VDD VSS
xmpu_q  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   $ weakest pull-up
xmpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmpu_qb QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xmpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xmpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.30u l=0.13u
xmpg_qb BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u
xmml_q  ML  Q   n_q  VSS sg13_lv_nmos w=0.50u l=0.13u
xmsl_q  n_q SLB VSS  VSS sg13_lv_nmos w=0.50u l=0.13u
.ends cam_cell
"""

# Numbered devices with drain and source in either order, as an extraction
# writes them, and a continuation line.
EXTRACTED = """.subckt cam_cell BL BLB WL SL SLB ML VDD VSS
X0 q qb VDD VDD sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X1 BLB WL qb VSS sg13_lv_nmos w=0.3u l=0.13u
X3 VSS qb q VSS sg13_lv_nmos w=0.3u l=0.13u
X4 VDD q qb VDD sg13_lv_pmos w=0.15u l=0.13u
X6 qb q VSS VSS
+ sg13_lv_nmos w=0.3u l=0.13u
X8 q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 BL ML 1.7e-17
.ends
.subckt other A B
X0 A B A A sg13_lv_pmos w=1u l=0.13u
.ends
"""

DECK = """alter @n.xweak.{pull_up_q}.nsg13_lv_pmos[delvto] = -33.4m
alter @n.xweak.{access_q}.nsg13_lv_nmos[delvto] = 38.8m
print {unrelated}
"""


class TestCellDevices(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.deck = self.write("deck.sp", DECK)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_script(self, netlist, deck=None):
        return subprocess.run([sys.executable, SCRIPT, netlist, deck or self.deck], capture_output=True, text=True)

    def test_schematic_names(self):
        result = self.run_script(self.write("cell.sp", SCHEMATIC))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("@n.xweak.xmpu_q.nsg13_lv_pmos", result.stdout)
        self.assertIn("@n.xweak.xmpg_q.nsg13_lv_nmos", result.stdout)
        self.assertIn("print {unrelated}", result.stdout)

    def test_extracted_names_either_end(self):
        result = self.run_script(self.write("cell.spice", EXTRACTED))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("@n.xweak.x0.nsg13_lv_pmos", result.stdout)
        self.assertIn("@n.xweak.x8.nsg13_lv_nmos", result.stdout)

    def test_swapped_latch_sides_are_told_apart(self):
        # Swapping the two sides of the cell moves each role to its partner.
        swap = {"Q": "QB", "QB": "Q", "BL": "BLB", "BLB": "BL"}
        swapped = "\n".join(" ".join(swap.get(token, token) for token in line.split(" "))
                             for line in SCHEMATIC.splitlines()) + "\n"
        result = self.run_script(self.write("cell.sp", swapped))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("@n.xweak.xmpu_qb.nsg13_lv_pmos", result.stdout)
        self.assertIn("@n.xweak.xmpg_qb.nsg13_lv_nmos", result.stdout)

    def test_missing_device_fails(self):
        result = self.run_script(self.write("cell.sp", SCHEMATIC.replace("xmpg_q  BL", "* xmpg_q  BL")))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("access_q", result.stderr)

    def test_doubled_device_fails(self):
        doubled = SCHEMATIC.replace(".ends", "xmpu_q2 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u\n.ends")
        result = self.run_script(self.write("cell.sp", doubled))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_cell_fails(self):
        result = self.run_script(self.write("cell.sp", SCHEMATIC.replace("cam_cell", "other_cell")))
        self.assertNotEqual(result.returncode, 0)

    def test_unended_cell_fails(self):
        result = self.run_script(self.write("cell.sp", SCHEMATIC.replace(".ends cam_cell\n", "")))
        self.assertNotEqual(result.returncode, 0)

    def test_deck_without_fields_fails(self):
        result = self.run_script(self.write("cell.sp", SCHEMATIC), self.write("plain.sp", "print v(q)\n"))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_netlist_fails(self):
        result = self.run_script(os.path.join(self.folder.name, "absent.sp"))
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
