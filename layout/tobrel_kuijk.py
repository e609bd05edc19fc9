"""Layout of tobrel_kuijk on IHP SG13G2: build/layout/tobrel_kuijk.gds and doc/tobrel_kuijk.png.
Run from the project's root: klayout -zz -r layout/tobrel_kuijk.py
The rows, tracks and columns are drawn as in layout/tobrel_opamp.py."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
import pya  # noqa: E402
from tobrel_opamp import ROOT, WIRE, Block, Row, fail, load_kit  # noqa: E402


def schematic():
    """Each chain's resistor units as (top, bottom) nodes, and the number of tiles, read from the netlist."""
    path = os.path.join(ROOT, "spice/tobrel_kuijk.spice")
    units, npns = {"A": [], "B": [], "P": []}, {"va": 0, "vq2": 0}
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 4 and words[4] == "rppd":
                match = re.match(r"xr(a|b|p1_)", words[0])
                if match is None:
                    fail(f"{path}: resistor {words[0]} belongs to no chain")
                units[{"a": "A", "b": "B", "p1_": "P"}[match.group(1)]].append((words[1], words[2]))
            elif len(words) > 5 and words[5] == "npn13G2":
                npns[words[1]] += 1
    tiles = math.isqrt(npns["va"])
    if tiles * tiles != npns["va"] or npns["vq2"] != 8 * npns["va"] or len(units["A"]) != len(units["B"]):
        fail(f"{path}: {npns['va']} Q1 and {npns['vq2']} Q2 units, {len(units['A'])} and {len(units['B'])} R_P2 units")
    return units, tiles


def resistor_order(count):
    """R_P1's four units spread symmetrically, R_P2a and R_P2b as ABBA groups between."""
    slots = 4 + 2 * count
    first, second = round(0.11 * slots), round(0.36 * slots)
    spread = (first, second, slots - 1 - second, slots - 1 - first)
    groups = "ABBA" * (count // 2)
    middle = len(groups) // 2 // 4 * 4
    pattern = iter(groups[:middle] + "AB" * (count % 2) + groups[middle:])
    return ["P" if slot in spread else next(pattern) for slot in range(slots)]


def npn(row, cell, net, gap=1.0):
    """One npn13G2 with its collector tied to its base: the pair rises on Metal1, the emitter falls on Metal3."""
    frame = cell.dbbox()
    x, y = row.x - frame.left, -frame.bottom
    row.place(cell, x, y)
    row.box("m1", x + 0.6, y - 1.26, x + 0.9, y + 1.25)
    row.connect(net, x + 0.75, y + 1.25, "up", 1, WIRE)
    row.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    row.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    row.connect("vss", x, y, "down", 3, WIRE)
    row.x = x + frame.right + gap


def draw():
    fixed = load_kit()
    block = Block("tobrel_kuijk", "vdda vss pd vref va vb")
    kit = pya.Layout()
    kit.read(fixed)
    if kit.cell("npn13G2") is None:
        fail(f"{fixed} has no cell npn13G2")
    transistor = block.layout.create_cell("npn13G2")
    transistor.copy_tree(kit.cell("npn13G2"))

    # start-up, NMOS
    row = Row(block)
    row.tap("vss")
    row.mosfet("nmosHV", 0.5, 4, "sx", "vref", "vss").mosfet("nmosHV", 0.5, 0.5, "sx", "pd", "vss")
    row.mosfet("nmosHV", 0.5, 1, "sy", "sx", "vss")
    row.tap("vss")

    # start-up, PMOS; taps on both sides of the 100 um pull-up
    row = Row(block, well="vdda")
    row.tap("vdda").mosfet("pmosHV", 0.5, 0.5, "spu", "pd", "vdda").mosfet("pmosHV", 0.5, 1, "sy", "sx", "vdda")
    row.tap("vdda")
    start = row.x
    # sx, the sense node, on the left end and close to the columns: spu crosses the row instead
    row.mosfet("pmosHV", 0.3, 100, "spu", "vref", "sx").tap("vdda")
    for k in range(1, 4):
        row.tap_at("vdda", start + 25 * k, 1.2)
    row.mosfet("pmosHV", 0.5, 4, "va", "sy", "vdda").mosfet("pmosHV", 0.5, 4, "vq2", "sy", "vdda")
    row.tap("vdda")

    # R_P1 and both R_P2 interleaved, a dummy at each end
    units, tiles = schematic()
    row = Row(block, thick=False)
    row.tap("vss")
    row.resistor(1, 12.7, "vss", "vss", gap=0.6)
    placed = {"A": 0, "B": 0, "P": 0}
    for name in resistor_order(len(units["A"])):
        k = placed[name]
        placed[name] += 1
        top, bottom = units[name][k]
        upper, lower = (bottom, top) if k % 2 == 0 else (top, bottom)
        row.resistor(1, 12.7, upper, lower, gap=0.6)
    row.resistor(1, 12.7, "vss", "vss", gap=0.6)
    row.tap("vss")

    # npn13G2 array: tiles of 3x3, Q1 in the centre of each, a substrate tap between tiles
    side = 3 * tiles
    for index in range(side):
        row = Row(block, thick=False)
        row.tap("vss")
        for column in range(side):
            centre = index % 3 == 1 and column % 3 == 1
            npn(row, transistor, "va" if centre else "vq2")
            if column % 3 == 2:
                row.tap("vss")

    block.stack()
    block.write()


if __name__ == "__main__":
    draw()
