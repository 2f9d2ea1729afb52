import os

import klayout.db as db

OUT = os.environ.get("LAYOUT_OUT", "build/gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# cut size, cut space and the metal margin kept around a via array
CUT_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42)}

MOS_PITCH = 0.38        # contact stripe pitch is l + 0.38
UNIT_GAP = 0.42         # diffusion to diffusion between separate units

# klayout -r exits 0 on SystemExit, so every failure raises this instead
class LayoutError(Exception):
    pass


ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def layer(name, datatype=None):
    number, kind = LAYERS[name]
    return ly.layer(number, kind if datatype is None else datatype)


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = ly.create_cell(name)
        self.wires = {metal: [] for metal in METALS}
        self.placed = {cut: db.Region() for cut in CUT_RULES}
        self.landings = set()

    def box(self, name, x1, y1, x2, y2, net=None, landing=False):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        # a landing is drawn only as pads under the vias that fall on it
        if landing:
            self.landings.add((name, net, box.left, box.bottom, box.right, box.top))
        else:
            self.cell.shapes(layer(name)).insert(box)
        if name in self.wires:
            self.wires[name].append((net, box))
        return box

    def pcell(self, device, params, x, y, trans=db.Trans.R0):
        cell = ly.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit has no PCell {device}")
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(trans, um(x), um(y))))
        return cell

    def label(self, metal, net, x, y):
        number, _ = LAYERS[metal]
        self.cell.shapes(ly.layer(number, 25)).insert(db.Text(net, db.Trans(um(x), um(y))))
        hits = [box for wire_net, box in self.wires[metal]
                if wire_net == net and box.contains(db.Point(um(x), um(y)))]
        if not hits:
            raise LayoutError(f"{self.name} label {net} is on no {metal} wire of that net")
        self.cell.shapes(ly.layer(number, 2)).insert(hits[0])

    def cuts(self):
        # a via array wherever two stacked wires of one net overlap
        for lower, upper in zip(METALS, METALS[1:]):
            cut = CUTS[lower]
            size, space, margin = CUT_RULES[cut]
            for net_low, low in self.wires[lower]:
                for net_up, up in self.wires[upper]:
                    if net_low is None or net_low != net_up or not low.overlaps(up):
                        continue
                    pad = lower if (lower, net_low, low.left, low.bottom, low.right, low.top) in self.landings else None
                    self.array(cut, low & up, size, space, margin, pad)

    def array(self, cut, box, size, space, margin, pad=None):
        width = box.width() * ly.dbu - 2 * margin
        height = box.height() * ly.dbu - 2 * margin
        if width < size - 1e-6 or height < size - 1e-6:
            return
        columns = int((width - size) / (size + space) + 1e-6) + 1
        rows = int((height - size) / (size + space) + 1e-6) + 1
        x0 = box.left * ly.dbu + (box.width() * ly.dbu - (columns * size + (columns - 1) * space)) / 2
        y0 = box.bottom * ly.dbu + (box.height() * ly.dbu - (rows * size + (rows - 1) * space)) / 2
        shapes = self.cell.shapes(layer(cut))
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                via = db.Box(um(x), um(y), um(x + size), um(y + size))
                # arrays of two overlaps of one net may meet, so keep the first
                if not self.placed[cut].interacting(db.Region(via.enlarged(um(space) - 1))).is_empty():
                    continue
                self.placed[cut].insert(via)
                shapes.insert(via)
                if pad:
                    self.cell.shapes(layer(pad)).insert(via.enlarged(um(margin)))

    def shorts(self):
        # two nets on one metal must never touch
        for metal, wires in self.wires.items():
            for i, (net_a, box_a) in enumerate(wires):
                for net_b, box_b in wires[i + 1:]:
                    if net_a != net_b and box_a.touches(box_b):
                        raise LayoutError(f"{self.name} shorts {net_a} and {net_b} on {metal} at {box_a}")

    def finish(self):
        self.shorts()
        self.cuts()
        os.makedirs(OUT, exist_ok=True)
        self.cell.write(os.path.join(OUT, f"{self.name}.gds"))


def mos(block, x, y, finger, fingers, length, gate, stripes, below=False, device="nmos"):
    """One sg13_lv_nmos (or pmos) of `fingers` gates, active from (x, y) up by `finger`.

    stripes names the net of each contact stripe from the left. The gate strap
    is drawn above the active area, or below it with below=True. Returns the
    strap's Metal1 box.
    """
    assert len(stripes) == fingers + 1
    params = {"w": f"{finger * fingers:.3f}u", "l": f"{length:.3f}u", "ng": fingers}
    if below:
        block.pcell(device, params, x, y + finger, db.Trans.M0)
    else:
        block.pcell(device, params, x, y)
    pitch = length + MOS_PITCH

    # stripes widened only under their vias, to keep the side capacitance of the kit's stripes
    for index, net in enumerate(stripes):
        centre = x + 0.15 + index * pitch
        block.box("Metal1", centre - 0.145, y, centre + 0.145, y + finger, net, landing=True)

    # poly strap joining the fingers
    left, right = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    if below:
        poly, cont, metal = (y - 0.50, y - 0.18), (y - 0.42, y - 0.26), (y - 0.47, y - 0.21)
    else:
        poly, cont, metal = (y + finger + 0.18, y + finger + 0.50), (y + finger + 0.26, y + finger + 0.42), \
            (y + finger + 0.21, y + finger + 0.47)
    block.box("GatPoly", left, poly[0], right, poly[1])
    count = max(1, int((right - left - 0.14 - 0.16) // 0.36) + 1)
    start = (left + right) / 2 - ((count - 1) * 0.36 + 0.16) / 2
    for index in range(count):
        cx = start + index * 0.36
        block.box("Cont", cx, cont[0], cx + 0.16, cont[1])
    return block.box("Metal1", start - 0.05, metal[0], start + (count - 1) * 0.36 + 0.21, metal[1], gate)


def unit_width(fingers, length):
    return fingers * (length + MOS_PITCH) + 0.30


def ptap(block, x, y, width, height, net="VSS"):
    block.pcell("ptap1", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"}, x, y)
    return block.box("Metal1", x + 0.15, y + 0.16, x + width - 0.15, y + height - 0.16, net)


def taps(block, edge, bottom, top):
    """Substrate taps along the bottom and up both sides, their outer edges at x = +-edge."""
    ptap(block, -edge, bottom, 2 * edge, 0.8)
    ptap(block, -edge, bottom + 0.8, 0.8, top - bottom - 0.8)
    ptap(block, edge - 0.8, bottom + 0.8, 0.8, top - bottom - 0.8)

    # the corners of the side strips' Metal1 leave a notch
    for side in (-1, 1):
        block.box("Metal1", side * (edge - 0.15), bottom + 0.5, side * (edge - 0.65), bottom + 1.1, "VSS")


def row(block, units, y, finger, length, gate, drain, source, stub, below=False, taps=None, tie=0.35):
    """Units of two fingers side by side about x = 0, each a name in the maps of nets.

    Every gate strap runs a Metal1 stub to the y that stub gives for its net. With taps,
    a dummy instead ties its stripes and strap sideways to the substrate taps at x = +-taps,
    through a strip of height tie on the side away from its strap. Returns the left edge.
    """
    pitch = unit_width(2, length) + UNIT_GAP
    left = -(len(units) * pitch - UNIT_GAP) / 2
    for index, name in enumerate(units):
        x = left + index * pitch
        strap = mos(block, x, y, finger, 2, length, gate[name], [source[name], drain[name], source[name]], below)
        centre = (strap.left + strap.right) / 2000
        if name == "dummy" and taps:
            side = -taps if index == 0 else taps
            edge = y + finger if below else y - tie
            block.box("Metal1", side, edge, x + 1.315 if index == 0 else x + 0.005, edge + tie, "VSS")
            block.box("Metal1", side, strap.bottom / 1000, (strap.left if index == 0 else strap.right) / 1000,
                      strap.top / 1000, "VSS")
        elif below:
            block.box("Metal1", centre - 0.15, stub[gate[name]], centre + 0.15, strap.top / 1000, gate[name])
        else:
            block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, stub[gate[name]], gate[name])
    return left


