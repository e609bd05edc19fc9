"""Layout of tobrel_kuijk on IHP SG13G2: build/layout/tobrel_kuijk.gds and doc/tobrel_kuijk.png.
Run from the project's root: klayout -zz -r layout/tobrel_kuijk.py
The rows, tracks and columns are drawn as in layout/tobrel_opamp.py."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
import pya  # noqa: E402
from tobrel_opamp import WIRE, Block, Row, fail, load_kit  # noqa: E402


def resistor_order():
    """56 slots: R_P1's four units spread symmetrically, R_P2a and R_P2b as ABBA groups between."""
    pattern = iter("ABBA" * 13)
    return ["P" if slot in (6, 20, 35, 49) else next(pattern) for slot in range(56)]


def chain(top, bottom, inner, count):
    return [top] + [f"{inner}{k}" for k in range(1, count)] + [bottom]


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
    row = Row(block, thick=False)
    row.tap("vss")
    row.resistor(1, 12.7, "vss", "vss", gap=0.6)
    nets = {"A": chain("vref", "va", "na", 26), "B": chain("vref", "vb", "nb", 26), "P": chain("vq2", "vb", "np1", 4)}
    order = resistor_order()
    units = {"A": 0, "B": 0, "P": 0}
    for name in order:
        k = units[name]
        units[name] += 1
        path = nets[name]
        upper, lower = (path[k + 1], path[k]) if k % 2 == 0 else (path[k], path[k + 1])
        row.resistor(1, 12.7, upper, lower, gap=0.6)
    row.resistor(1, 12.7, "vss", "vss", gap=0.6)
    row.tap("vss")

    # npn13G2 3x3: Q1 in the centre, the eight Q2 units around it
    for nets in (("vq2", "vq2", "vq2"), ("vq2", "va", "vq2"), ("vq2", "vq2", "vq2")):
        row = Row(block, thick=False)
        row.tap("vss")
        for net in nets:
            npn(row, transistor, net)
        row.tap("vss")

    block.stack()
    block.write()


if __name__ == "__main__":
    draw()
