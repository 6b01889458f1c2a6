"""Tests of the finger merge, on a small made-up extraction with a known answer."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))
import merge_fingers  # noqa: E402

EXTRACTED = """\
* mirror, extracted by Magic
.subckt mirror iref out vdd vss
X0 out gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=3u pre_layout=0
X1 vdd gate out vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=3u pre_layout=0
X2 gate gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=3u pre_layout=0
X3 out gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X4 vdd gate gate vdd sg13_hv_pmos ad=0.2p pd=1.2u as=95f ps=0.88u w=0.5u l=3u pre_layout=0
X5 out iref vss vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X6 out gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=3u pre_layout=0
C0 gate out 1.5e-15
C1 out vss 2.25e-15
.ends mirror
"""

MERGED = """\
* mirror, extracted by Magic
.subckt mirror iref out vdd vss
X0 out gate vdd vdd sg13_hv_pmos ad=190f pd=1.76u as=265f ps=2.56u w=1u l=3u pre_layout=0 ng=2
X2 gate gate vdd vdd sg13_hv_pmos ad=190f pd=1.76u as=295f ps=2.08u w=1u l=3u pre_layout=0 ng=2
X3 out gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=2u pre_layout=0
X5 out iref vss vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X6 out gate vdd vdd sg13_hv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=1u l=3u pre_layout=0
C0 gate out 1.5e-15
C1 out vss 2.25e-15
.ends mirror
"""


class Merge(unittest.TestCase):
    def test_known_netlist(self):
        print("merge_fingers: two pairs in both orientations, a lone device, other lengths and widths")
        text, merged, fingers, devices, others = merge_fingers.merge_fingers(EXTRACTED)
        self.assertEqual(text, MERGED)
        self.assertEqual([[finger["name"] for finger in group] for group in merged], [["X0", "X1"], ["X2", "X4"]])
        self.assertEqual((fingers, devices, others), (7, 5, 2))

    def test_nothing_to_merge(self):
        print("merge_fingers: a netlist without parallel fingers comes back unchanged")
        text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X1 ", "X4 "))) + "\n"
        self.assertEqual(merge_fingers.merge_fingers(text)[0], text)

    def test_values(self):
        print("merge_fingers: values with and without suffixes")
        self.assertAlmostEqual(merge_fingers.parse_value("95f"), 95e-15)
        self.assertAlmostEqual(merge_fingers.parse_value("0.21689n"), 0.21689e-9)
        self.assertAlmostEqual(merge_fingers.parse_value("2meg"), 2e6)
        self.assertEqual(merge_fingers.format_value(950e-15), "950f")
        self.assertEqual(merge_fingers.format_value(6.5e-6), "6.5u")


class Garbled(unittest.TestCase):
    def check_fails(self, old, new):
        text = EXTRACTED.replace(old, new)
        self.assertNotEqual(text, EXTRACTED)
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge_fingers(text)

    def test_garbled_value(self):
        print("merge_fingers: a width of 0.5x")
        self.check_fails("w=0.5u l=3u pre_layout=0\nX2", "w=0.5x l=3u pre_layout=0\nX2")

    def test_missing_node(self):
        print("merge_fingers: a MOS with three nodes")
        self.check_fails("X5 out iref vss vss", "X5 out iref vss")

    def test_garbled_capacitor(self):
        print("merge_fingers: a capacitor without a value")
        self.check_fails("C1 out vss 2.25e-15", "C1 out vss")

    def test_unknown_line(self):
        print("merge_fingers: a line that is no element")
        self.check_fails("C0 gate out", "@@ gate out")

    def test_no_ends(self):
        print("merge_fingers: a subcircuit without .ends")
        self.check_fails(".ends mirror\n", "")


class Command(unittest.TestCase):
    def run_script(self, netlist, output):
        return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)],
                              capture_output=True, text=True)

    def test_writes_netlist(self):
        print("merge_fingers: the script writes the merged netlist")
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "mirror.spice"
            netlist.write_text(EXTRACTED)
            output = Path(folder) / "pex" / "mirror.spice"
            done = self.run_script(netlist, output)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(output.read_text(), MERGED)
            self.assertIn("7 MOS fingers as 5 devices", done.stdout)

    def test_missing_file_fails(self):
        print("merge_fingers: a missing netlist")
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "pex" / "mirror.spice"
            done = self.run_script(Path(folder) / "none.spice", output)
            self.assertEqual(done.returncode, 1)
            self.assertFalse(output.exists())

    def test_garbled_file_fails(self):
        print("merge_fingers: a garbled netlist leaves no output")
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "mirror.spice"
            netlist.write_text(EXTRACTED.replace("X5 out iref vss vss", "X5 out iref vss"))
            output = Path(folder) / "pex" / "mirror.spice"
            done = self.run_script(netlist, output)
            self.assertEqual(done.returncode, 1)
            self.assertIn("X5", done.stderr)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
