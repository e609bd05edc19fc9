"""Tests of tools/extracted_merge.py: parallel MOS fingers merged, shorted dummies left out, series
rppd chains merged, small capacitors left out, every other line kept."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "extracted_merge.py")

NETLIST = """* cell, extracted by Magic
.subckt cell vdda vss inp out
X0 out inp vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 vss inp out vss sg13_hv_nmos ad=3p pd=12u as=1p ps=4u w=2u l=1u pre_layout=0
X2 out inp vdda vdda sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 out inp vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 inp out vss rppd l=9.5u w=0.5u b=0
X6 vss vss vss rppd l=12.7u w=1u b=0
+
Cw0 out vss 1e-15
.ends
"""


CHAIN = """* cell, extracted by Magic
.subckt cell a b c vss
X0 a n1 vss rppd l=9.5u w=0.5u b=0
X1 n1 n2 vss rppd l=9.5u w=0.5u b=0
X2 n2 b vss rppd l=9.5u w=0.5u b=0
X3 b n3 vss rppd l=9.5u w=1u b=0
X4 n3 c vss rppd l=9.5u w=0.5u b=0
C0 n1 vss 1e-15
C1 n1 n2 1e-15
C2 b c 3e-16
.ends
"""


class ExtractedMergeTest(unittest.TestCase):
    def run_tool(self, text, *options):
        with tempfile.TemporaryDirectory() as d:
            source, target = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
            if text is not None:
                with open(source, "w") as f:
                    f.write(text)
            result = subprocess.run([sys.executable, TOOL, *options, source, target],
                                    capture_output=True, text=True)
            out = None
            if os.path.exists(target):
                with open(target) as f:
                    out = f.read()
            return result, out

    def devices(self, out):
        return {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("X")}

    def test_parallel_fingers_in_either_order_become_one(self):
        result, out = self.run_tool(NETLIST)
        self.assertEqual(result.returncode, 0, result.stderr)
        devices = self.devices(out)
        self.assertNotIn("X1", devices)
        merged = dict(word.split("=") for word in devices["X0"] if "=" in word)
        self.assertEqual(devices["X0"][1:5], ["out", "inp", "vss", "vss"])
        self.assertAlmostEqual(float(merged["w"]), 4e-6)
        self.assertEqual(merged["ng"], "2")
        # X1 has its drain on vss: its source side adds to X0's drain side
        self.assertAlmostEqual(float(merged["ad"]), 2e-12)
        self.assertAlmostEqual(float(merged["as"]), 5e-12)
        self.assertAlmostEqual(float(merged["pd"]), 8e-6)
        self.assertAlmostEqual(float(merged["ps"]), 20e-6)
        self.assertEqual(merged["l"], "1u")

    def test_other_devices_kept(self):
        result, out = self.run_tool(NETLIST)
        devices = self.devices(out)
        self.assertIn("X2", devices)  # other model
        self.assertIn("X3", devices)  # other length
        self.assertEqual(" ".join(devices["X5"]), "X5 inp out vss rppd l=9.5u w=0.5u b=0")
        self.assertIn("Cw0 out vss 1e-15", out.splitlines())

    def test_shorted_dummies_left_out(self):
        result, out = self.run_tool(NETLIST)
        devices = self.devices(out)
        self.assertNotIn("X4", devices)
        self.assertNotIn("X6", devices)

    def test_series_chain_becomes_one_resistor(self):
        result, out = self.run_tool(CHAIN, "--series")
        self.assertEqual(result.returncode, 0, result.stderr)
        devices = self.devices(out)
        self.assertEqual(" ".join(devices["X0"]), "X0 a b vss rppd l=28.5u w=0.5u b=0")
        self.assertNotIn("X1", devices)
        self.assertNotIn("X2", devices)
        # the other width and the port-ended unit stay apart
        self.assertIn("X3", devices)
        self.assertIn("X4", devices)
        capacitors = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("C")}
        self.assertNotIn("C0", capacitors)
        self.assertEqual(capacitors["C0_0"][1:3], ["a", "vss"])
        self.assertAlmostEqual(float(capacitors["C0_0"][3]), 0.5e-15)
        self.assertEqual(capacitors["C0_1"][1:3], ["b", "vss"])
        # between two inner nodes: a quarter onto each pair of ends that differ
        self.assertAlmostEqual(sum(float(capacitors[name][3]) for name in capacitors if name.startswith("C1_")),
                               0.5e-15)
        self.assertEqual(capacitors["C2"][1:], ["b", "c", "3e-16"])

    def test_series_chain_order_does_not_matter(self):
        lines = CHAIN.splitlines()
        shuffled = "\n".join(lines[:2] + [lines[4], lines[2], lines[3]] + lines[5:]) + "\n"
        result, out = self.run_tool(shuffled, "--series")
        devices = self.devices(out)
        self.assertEqual(len([name for name in devices if devices[name][-3] == "l=28.5u"]), 1)
        self.assertEqual(sorted(devices[[name for name in devices if devices[name][-3] == "l=28.5u"][0]][1:3]),
                         ["a", "b"])

    def test_without_series_chain_stays(self):
        result, out = self.run_tool(CHAIN)
        devices = self.devices(out)
        self.assertIn("X1", devices)
        self.assertIn("X2", devices)

    def test_cthresh_leaves_out_small_capacitors(self):
        result, out = self.run_tool(NETLIST.replace("Cw0 out vss 1e-15", "Cw0 out vss 1e-15\nCw1 out inp 5e-17"),
                                    "--cthresh", "0.1f")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Cw0 out vss 1e-15", out.splitlines())
        self.assertNotIn("Cw1", out)

    def test_garbled_cthresh_fails(self):
        result, out = self.run_tool(NETLIST, "--cthresh", "small")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)

    def test_netlist_without_subcircuit_fails(self):
        result, out = self.run_tool("X0 a b c d sg13_hv_nmos w=1u l=1u\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)

    def test_garbled_number_fails(self):
        result, out = self.run_tool(NETLIST.replace("w=4u l=1u", "w=4x l=1u"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)

    def test_missing_netlist_fails(self):
        result, out = self.run_tool(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)


if __name__ == "__main__":
    unittest.main()
