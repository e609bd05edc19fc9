"""Layout of tobrel_opamp on IHP SG13G2 from the kit's PCells: build/layout/tobrel_opamp.gds and
doc/tobrel_opamp.png. Run from the project's root: klayout -zz -r layout/tobrel_opamp.py

Devices sit in rows. Each row's drains and sources rise on Metal1 to horizontal Metal2 tracks in
the channel above it, its gates fall to tracks in the channel below it, and a net that has tracks
in more than one channel (or is a port) joins them on a Metal3 column left of the rows."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(message):
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


def load_kit():
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    python = os.path.join(kit, "libs.tech/klayout/python")
    fixed = os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    for path in (python, fixed):
        if not os.path.exists(path):
            fail(f"the IHP SG13G2 kit is missing ({path}); set PDK_ROOT")
    sys.path += [python, os.path.join(python, "pycell4klayout-api/source/python")]
    try:
        import sg13g2_pycell_lib  # noqa: F401 (registers the library SG13_dev)
    except Exception as error:
        fail(f"the kit's PCell library does not load: {error}")
    return fixed


import pya  # noqa: E402

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "topm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0), "m3text": (30, 25)}
PITCH = 0.8          # track pitch
COLUMN = 1.6         # column pitch: wide, so that pins couple little to their neighbours
WIRE = 0.3           # track, column and pad-stub width
PAD = 0.4            # metal square around a 0.19 via
CUT = 0.19


class Row:
    """Devices placed left to right; connections are kept in row coordinates until the rows stack."""

    def __init__(self, block, well=None, thick=True):
        self.block, self.well, self.thick = block, well, thick
        self.cell = block.layout.create_cell(f"{block.name}_row{len(block.rows)}")
        self.x, self.connections, self.mos = 0.0, [], []
        block.rows.append(self)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.block.layer(layer)).insert(pya.DBox(x1, y1, x2, y2))

    def place(self, cell, x, y=0.0):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def pcell(self, name, **values):
        cell = self.block.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            fail(f"the kit has no PCell {name} in SG13_dev")
        return cell

    def shapes(self, cell, layer):
        found = []
        it = cell.begin_shapes_rec(self.block.layer(layer))
        while not it.at_end():
            if not it.shape().is_text():
                found.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return found

    def connect(self, net, x, y, side, layer=1, width=0.16):
        self.connections.append((net, x, y, side, layer, width))

    def mosfet(self, kind, w, l, d, g, s, ng=1, gap=1.0):
        cell = self.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        frame = cell.dbbox()
        x = self.x - frame.left
        self.place(cell, x)
        finger = w / ng
        strips = sorted((b for b in self.shapes(cell, "m1") if b.height() > finger - 0.01), key=lambda b: b.left)
        gates = sorted((b for b in self.shapes(cell, "poly") if b.height() > finger), key=lambda b: b.left)
        if len(strips) != ng + 1 or len(gates) != ng:
            fail(f"{kind} w={w} l={l} ng={ng}: {len(strips)} strips and {len(gates)} gates drawn")
        for i, strip in enumerate(strips):
            self.connect(s if i % 2 == 0 else d, x + strip.center().x, finger, "up", 1, strip.width())

        # gate strap below the fingers
        left, right = x + gates[0].left, x + gates[-1].right
        for gate in gates:
            self.box("poly", x + gate.left, -0.5, x + gate.right, gate.bottom + 0.01)
        self.box("poly", left, -0.84, right, -0.5)
        self.box("m1", left, -0.84, right, -0.5)
        count = max(1, int((right - left - 0.2) // 0.4))
        start = (left + right) / 2 - (count - 1) * 0.2
        for k in range(count):
            cx = start + 0.4 * k
            self.box("cont", cx - 0.08, -0.75, cx + 0.08, -0.59)
        self.connect(g, (left + right) / 2, -0.84, "down", 1, min(WIRE, right - left))
        self.mos.append((x + frame.left, x + frame.right))
        self.x = x + frame.right + gap
        return self

    def tap(self, net, gap=1.0):
        kind = "ntap1" if self.well else "ptap1"
        cell = self.pcell(kind, w="1u", l="1u")
        x = self.x + 0.3
        self.place(cell, x, 0.5)
        self.connect(net, x + 0.5, 1.47, "up", 1, WIRE)
        self.x = x + 1.0 + 0.3 + gap
        return self

    def resistor(self, w, l, top, bottom, gap=1.0):
        cell = self.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
        x = self.x + 0.2
        self.place(cell, x)
        width = min(WIRE, w - 0.04)
        if top:
            self.connect(top, x + w / 2, l + 0.43, "up", 1, width)
        if bottom:
            self.connect(bottom, x + w / 2, -0.43, "down", 1, width)
        self.x = x + w + 0.2 + gap
        return x

    def tap_at(self, net, x, y):
        """A tap beside a long device, its Metal1 rising to the channel above."""
        self.place(self.pcell("ntap1" if self.well else "ptap1", w="1u", l="1u"), x, y)
        self.connect(net, x + 0.5, y + 0.97, "up", 1, WIRE)

    def finish(self):
        frame = self.cell.dbbox()
        if self.mos and self.thick:
            self.box("tgo", self.mos[0][0], -1.3, self.mos[-1][1], frame.top + 0.4)
        if self.well:
            self.box("nwell", frame.left - 0.4, -1.3, frame.right + 0.4, frame.top + 0.4)


class Block:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports.split()
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.rows = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, cut, x, y, below, above):
        h = PAD / 2
        self.box(below, x - h, y - h, x + h, y + h)
        self.box(above, x - h, y - h, x + h, y + h)
        self.box(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def down_to_m2(self, layer, x, y):
        """The stub's end on a Metal2 track: Metal1 through Via1, Metal3 through Via2, Metal4 through both."""
        if layer == 1:
            self.via("via1", x, y, "m1", "m2")
        if layer >= 3:
            self.via("via2", x, y, "m2", "m3")
        if layer == 4:
            self.via("via3", x, y, "m3", "m4")

    def stack(self):
        """Stacks the rows with a channel of tracks between each two, and draws every wire."""
        for row in self.rows:
            row.finish()
        # groups: (channel, part) -> net -> x positions; the lower part serves the row below
        groups = {}
        for index, row in enumerate(self.rows):
            for net, x, _, side, _, _ in row.connections:
                key = (index + 1, 0) if side == "up" else (index, 1)
                groups.setdefault(key, {}).setdefault(net, []).append(x)
        seen = {}
        for key, nets in groups.items():
            for net in nets:
                seen.setdefault(net, []).append(key)
        for port in self.ports:
            if port not in seen:
                fail(f"port {port} has no connection")
        left = min(row.cell.dbbox().left for row in self.rows) - 1.5
        columns = {}
        for net in sorted(seen, key=lambda n: (n not in self.ports, n)):
            if len(seen[net]) > 1 or net in self.ports:
                columns[net] = left - COLUMN * len(columns)

        # left-edge packing of each part's intervals into tracks
        tracks = {}
        for key, nets in groups.items():
            spans = []
            for net, xs in nets.items():
                low, high = min(xs), max(xs)
                if net in columns:
                    low = columns[net]
                spans.append((low, high, net))
            ends = []
            for low, high, net in sorted(spans):
                for k, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[k] = high
                        break
                else:
                    k = len(ends)
                    ends.append(high)
                tracks[key + (net,)] = (k, low, high)
            groups[key] = len(ends)

        # vertical stacking
        y, offsets, heights = 0.0, [], {}
        for index in range(len(self.rows) + 1):
            lower, upper = groups.get((index, 0), 0), groups.get((index, 1), 0)
            bottom = y + 0.6
            heights[(index, 0)] = bottom
            heights[(index, 1)] = bottom + PITCH * lower + (0.4 if lower and upper else 0)
            top = heights[(index, 1)] + PITCH * max(upper - 1, 0) + 0.6
            y = max(top, y + 2.4)
            if index < len(self.rows):
                frame = self.rows[index].cell.dbbox()
                offsets.append(y - frame.bottom)
                self.top.insert(pya.DCellInstArray(self.rows[index].cell.cell_index(),
                                                   pya.DTrans(pya.DVector(0, offsets[-1]))))
                y = offsets[-1] + frame.top

        def track_y(key, net):
            k, _, _ = tracks[key + (net,)]
            return heights[key] + PITCH * k + 0.15

        # tracks, stubs and columns
        for key_net, (k, low, high) in tracks.items():
            ty = track_y(key_net[:2], key_net[2])
            self.box("m2", low - 0.2, ty - WIRE / 2, high + 0.2, ty + WIRE / 2)
        for index, row in enumerate(self.rows):
            for net, x, y0, side, layer, width in row.connections:
                key = (index + 1, 0) if side == "up" else (index, 1)
                ty, y0 = track_y(key, net), y0 + offsets[index]
                name = {1: "m1", 3: "m3", 4: "m4"}[layer]
                self.box(name, x - width / 2, y0, x + width / 2, ty)
                self.down_to_m2(layer, x, ty)
        for net, x in columns.items():
            ys = [track_y(key[:2], key[2]) for key in tracks if key[2] == net]
            for ty in ys:
                self.via("via2", x, ty, "m2", "m3")
            self.box("m3", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)
            if net in self.ports:
                self.top.shapes(self.layer("m3text")).insert(pya.DText(net, x, (min(ys) + max(ys)) / 2))

    def write(self):
        folder = os.path.join(ROOT, "build/layout")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".gds")
        self.top.flatten(True)
        self.layout.cleanup()
        self.layout.write(path)
        frame = self.top.dbbox()
        print(f"{self.name}: {frame.width():.2f} x {frame.height():.2f} um = {frame.width() * frame.height():.0f} um^2, {path}")
        if hasattr(pya, "LayoutView"):
            view = pya.LayoutView()
            view.load_layout(path)
            view.max_hier()
            # the PCells' annotation text (63/0) would hide the devices
            for layer in view.each_layer():
                if (layer.source_layer, layer.source_datatype) == (63, 0):
                    layer.visible = False
            view.zoom_fit()
            width = 640
            view.save_image(os.path.join(ROOT, "doc", self.name + ".png"), width, round(width * frame.height() / frame.width()))


def draw():
    load_kit()
    block = Block("tobrel_opamp", "vdda vss inp inn out ib pd")

    # second stage, Miller zero and power-down switches
    row = Row(block)
    row.tap("vss").mosfet("nmosHV", 32, 1, "out", "o1", "vss", ng=4)
    row.mosfet("nmosHV", 1, 4.4, "nc", "vdda", "o1")
    for drain in ("pdb", "out", "o1", "tail", "xa"):
        row.mosfet("nmosHV", 1, 0.45, drain, "pd", "vss")
    row.tap("vss")

    # first-stage load, interdigitated: each side in two halves, ABBA
    row = Row(block)
    row.tap("vss")
    for drain in ("y3", "y4", "y4", "y3"):
        row.mosfet("nmosHV", 2, 4, drain, "x", "vss")
    for drain, source in (("x", "y3"), ("o1", "y4"), ("o1", "y4"), ("x", "y3")):
        row.mosfet("nmosHV", 4, 1, drain, "xa", source)
    row.tap("vss")

    # RX: 20 series units of 9.5 um
    row = Row(block, thick=False)
    row.tap("vss")
    nets = ["xa"] + [f"rx{k}" for k in range(1, 20)] + ["x"]
    for k in range(20):
        upper = nets[k + 1] if k % 2 == 0 else nets[k]
        lower = nets[k] if k % 2 == 0 else nets[k + 1]
        row.resistor(0.5, 9.5, upper, lower, gap=0.8)
    row.tap("vss")

    # input pair in its own well on tail: dummy, A B B A, dummy
    row = Row(block, well="tail")
    row.tap("tail").mosfet("pmosHV", 10, 2, "tail", "tail", "tail")
    for drain, gate in (("o1", "inp"), ("xa", "inn"), ("xa", "inn"), ("o1", "inp")):
        row.mosfet("pmosHV", 10, 2, drain, gate, "tail")
    row.mosfet("pmosHV", 10, 2, "tail", "tail", "tail").tap("tail")

    # mirror tops (2/2 units): second-stage source halves around the tail and bias units
    row = Row(block, well="vdda")
    row.tap("vdda").mosfet("pmosHV", 12, 2, "no1", "ib", "vdda", ng=6).tap("vdda")
    row.mosfet("pmosHV", 2, 2, "nt1", "ib", "vdda").mosfet("pmosHV", 2, 2, "nb1", "ib", "vdda")
    row.mosfet("pmosHV", 2, 2, "nt1", "ib", "vdda").tap("vdda").mosfet("pmosHV", 12, 2, "no1", "ib", "vdda", ng=6)
    row.mosfet("pmosHV", 1, 0.45, "pdb", "pd", "vdda").mosfet("pmosHV", 1, 0.45, "ib", "pdb", "vdda")
    row.tap("vdda")

    # mirror cascodes (8/0.5 units), the same order
    row = Row(block, well="vdda")
    row.tap("vdda").mosfet("pmosHV", 48, 0.5, "out", "ib", "no1", ng=6)
    row.mosfet("pmosHV", 8, 0.5, "tail", "ib", "nt1").mosfet("pmosHV", 8, 0.5, "ib", "ib", "nb1")
    row.mosfet("pmosHV", 8, 0.5, "tail", "ib", "nt1").mosfet("pmosHV", 48, 0.5, "out", "ib", "no1", ng=6)
    row.tap("vdda")

    # Miller capacitor: Metal5 plate to nc, TopMetal1 plate to out
    row = Row(block, thick=False)
    cap = row.pcell("cmim", w="14.1u", l="14.1u")
    row.place(cap, 1.0)
    row.box("m5", 2.5, -2.0, 3.5, 0.0)
    row.box("via4", 2.905, -1.695, 3.095, -1.505)
    row.box("m4", 2.8, -1.8, 3.2, -1.4)
    row.connect("nc", 3.0, -1.6, "down", 4, WIRE)
    row.box("topm1", 9.0, -4.4, 10.64, 1.0)
    row.box("topvia1", 9.61, -3.82, 10.03, -3.4)
    row.box("m5", 9.3, -4.1, 10.34, -3.1)
    row.box("via4", 9.725, -3.705, 9.915, -3.515)
    row.box("m4", 9.62, -3.81, 10.02, -3.41)
    row.connect("out", 9.82, -3.61, "down", 4, WIRE)

    block.stack()
    block.write()


if __name__ == "__main__":
    draw()
