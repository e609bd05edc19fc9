"""Tests of tools/extracted_npn.py: selft=0 on every npn13G2 and nothing else changed."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "extracted_npn.py")

NETLIST = """* cell, extracted by Magic
.subckt cell vdda vss va vb
X0 va va vss vss npn13g2 nx=1
X1 vb vb vss vss npn13G2 nx=1 selft=0
X2 va vb vss rppd l=12.7u w=1u b=0
Cw0 va vss 1e-15
.ends
"""


class ExtractedNpnTest(unittest.TestCase):
    def run_tool(self, text):
        with tempfile.TemporaryDirectory() as d:
            source, target = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
            if text is not None:
                with open(source, "w") as f:
                    f.write(text)
            result = subprocess.run([sys.executable, TOOL, source, target],
                                    capture_output=True, text=True)
            out = None
            if os.path.exists(target):
                with open(target) as f:
                    out = f.read()
            return result, out

    def test_every_npn_gets_selft_once(self):
        result, out = self.run_tool(NETLIST)
        self.assertEqual(result.returncode, 0)
        lines = out.splitlines()
        self.assertEqual(lines[2], "X0 va va vss vss npn13g2 nx=1 selft=0")
        self.assertEqual(lines[3], "X1 vb vb vss vss npn13G2 nx=1 selft=0")
        self.assertEqual(lines[4], "X2 va vb vss rppd l=12.7u w=1u b=0")
        self.assertEqual(len(lines), len(NETLIST.splitlines()))

    def test_netlist_without_npn_fails(self):
        result, out = self.run_tool(NETLIST.replace("npn13g2", "other").replace("npn13G2", "other"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)

    def test_missing_netlist_fails(self):
        result, out = self.run_tool(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(out)


if __name__ == "__main__":
    unittest.main()
