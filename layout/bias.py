import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Block, ly, mos, ptap, row, taps, um, unit_width, UNIT_GAP  # noqa: E402

NWELL = (31, 0)
LENGTH = 0.5
EDGE = 10.0             # outer edge of the substrate ring

# rows from the bottom
MIRROR_Y = 0.0          # reference diode and its copy, 4 um fingers
TREF_Y = 7.0            # tail reference, the tail DAC's 4.25 um half units
PMOS_Y = 16.5
FINGER = 4.0
TREF_FINGER = 4.25
REP_WIDTH = 3.2
REP_X = 7.65

# metal3 columns beside the rows
COLUMN = {"IREF": -11.0, "PMIR": -12.0, "VBT": -13.0, "VSS": -14.5, "VDD": 11.0, "VSS_RIGHT": 12.5}
LEFT_VSS = COLUMN["VSS"] - 0.3
RIGHT_VSS = COLUMN["VSS_RIGHT"] + 0.3

# capacitors, lower left corners of the MIM
CAP_Y = 26.0
VBT_CAPS = (-41.2, 1.2)
VBN_CAP = (16.0, 0.0)
RES = (13.9, 15.0)


def bar(block, net, y1, y2, x1, x2):
    block.box("Metal2", x1, y1, x2, y2, net)


def column(block, net, y1, y2, x=None):
    x = COLUMN[net] if x is None else x
    block.box("Metal3", x - 0.3, y1, x + 0.3, y2, net)


def replica(block, x, y):
    """The driver pair's one-finger copy, poly widened under its strap contact."""
    strap = mos(block, x, y, REP_WIDTH, 1, 0.13, "VDD", ["VTAIL", "VBT"])
    centre = (strap.left + strap.right) / 2000
    block.box("GatPoly", centre - 0.15, y + REP_WIDTH + 0.18, centre + 0.15, y + REP_WIDTH + 0.50)
    return centre


def pmos_row(block, units, y, gate, drain, stub):
    pitch = unit_width(2, LENGTH) + UNIT_GAP
    left = -(len(units) * pitch - UNIT_GAP) / 2
    for index, name in enumerate(units):
        strap = mos(block, left + index * pitch, y, FINGER, 2, LENGTH, gate[name], ["VDD", drain[name], "VDD"],
                    device="pmos")
        centre = (strap.left + strap.right) / 2000
        block.box("Metal1", centre - 0.15, strap.bottom / 1000, centre + 0.15, stub[gate[name]], gate[name])
    return left


def stack(block, net, x1, y1, x2, y2, low="Metal2", high="Metal5"):
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for metal in metals[metals.index(low):metals.index(high) + 1]:
        block.box(metal, x1, y1, x2, y2, net)


def bias():
    block = Block("bias")

    # reference diode beside its copy, dummies at both ends
    y = MIRROR_Y
    units = ["dummy", "DIODE", "COPY", "dummy"]
    left = row(block, units, y, FINGER, LENGTH,
               {"dummy": "VSS", "DIODE": "IREF", "COPY": "IREF"},
               {"dummy": "VSS", "DIODE": "IREF", "COPY": "PMIR"},
               {name: "VSS" for name in units},
               {"IREF": y + FINGER + 1.3, "VSS": y + FINGER + 2.1})
    bar(block, "IREF", y + 0.1, y + 0.9, COLUMN["IREF"] - 0.3, -left)
    bar(block, "VSS", y + 1.6, y + 2.4, LEFT_VSS, RIGHT_VSS)
    bar(block, "PMIR", y + 3.1, y + 3.9, COLUMN["PMIR"] - 0.3, -left)
    bar(block, "IREF", y + FINGER + 0.9, y + FINGER + 1.3, COLUMN["IREF"] - 0.3, -left)
    bar(block, "VSS", y + FINGER + 1.7, y + FINGER + 2.1, LEFT_VSS, RIGHT_VSS)

    # tail reference, four half units, and the replica of the driver pair beside them
    y = TREF_Y
    units = ["dummy"] + ["TREF"] * 4 + ["dummy"]
    left = row(block, units, y, TREF_FINGER, LENGTH,
               {"dummy": "VSS", "TREF": "VBT"},
               {"dummy": "VSS", "TREF": "VTAIL"},
               {name: "VSS" for name in units},
               {"VBT": y + TREF_FINGER + 1.3, "VSS": y + TREF_FINGER + 2.1})
    replica_gate = replica(block, REP_X, y)
    link = REP_X + 1.45
    block.box("Metal1", replica_gate - 0.15, y + REP_WIDTH + 0.21, replica_gate + 0.15, y + 4.5, "VDD")
    bar(block, "VDD", y + 4.1, y + 4.5, replica_gate - 0.15, COLUMN["VDD"] + 0.3)
    bar(block, "VTAIL", y + 0.1, y + 0.9, left, REP_X + 0.81)
    bar(block, "VSS", y + 1.6, y + 2.4, LEFT_VSS, RIGHT_VSS)
    bar(block, "VBT", y + 2.7, y + REP_WIDTH, REP_X + 0.35, link)
    bar(block, "VBT", y + TREF_FINGER + 0.9, y + TREF_FINGER + 1.3, COLUMN["VBT"] - 0.3, link)
    block.box("Metal3", link - 0.6, y + 2.7, link, y + TREF_FINGER + 1.3, "VBT")
    bar(block, "VSS", y + TREF_FINGER + 1.7, y + TREF_FINGER + 2.1, LEFT_VSS, RIGHT_VSS)

    # substrate ring around both nmos rows
    ring_top = y + TREF_FINGER + 2.55
    taps(block, EDGE, MIRROR_Y - 1.5, ring_top)
    ptap(block, -EDGE, ring_top, 2 * EDGE, 0.8)

    # pmos mirror, the diode in the middle of its four outputs
    y = PMOS_Y
    units = ["dummy", "OUT", "OUT", "DIODE", "OUT", "OUT", "dummy"]
    left = pmos_row(block, units, y,
                    {"dummy": "VDD", "OUT": "PMIR", "DIODE": "PMIR"},
                    {"dummy": "VDD", "OUT": "VBT", "DIODE": "PMIR"},
                    {"PMIR": y + FINGER + 1.3, "VDD": y + FINGER + 2.1})
    well_tap = -left + 1.0

    # one implant over the row, since the gaps between the units' own are below the pSD space
    block.cell.shapes(ly.layer(14, 0)).insert(db.Box(um(left - 0.18), um(y - 0.3), um(-left + 0.18), um(y + FINGER + 0.3)))
    bar(block, "PMIR", y + 0.1, y + 0.9, COLUMN["PMIR"] - 0.3, -left)
    bar(block, "VDD", y + 1.6, y + 2.4, -well_tap - 1.0, COLUMN["VDD"] + 0.3)
    bar(block, "VBT", y + 3.1, y + 3.9, COLUMN["VBT"] - 0.3, -left)
    bar(block, "PMIR", y + FINGER + 0.9, y + FINGER + 1.3, COLUMN["PMIR"] - 0.3, -left)
    bar(block, "VDD", y + FINGER + 1.7, y + FINGER + 2.1, -well_tap - 1.0, COLUMN["VDD"] + 0.3)

    # well and its ties on both sides
    well_top = y + FINGER + 2.6
    for x in (-well_tap - 1.0, well_tap):
        block.pcell("ntap1", {"w": "1u", "l": f"{well_top - 0.5 - y:.3f}u"}, x, y)
        block.box("Metal1", x + 0.08, y + 0.18, x + 0.92, well_top - 0.68, "VDD")
    block.cell.shapes(ly.layer(*NWELL)).insert(
        db.Box(um(-well_tap - 1.5), um(y - 1.0), um(well_tap + 1.5), um(well_top)))

    # the row columns
    column(block, "IREF", MIRROR_Y + 0.1, ring_top + 1.0)
    column(block, "PMIR", MIRROR_Y + 3.1, PMOS_Y + FINGER + 1.3)
    column(block, "VBT", TREF_Y + TREF_FINGER + 0.9, well_top + 1.5)
    column(block, "VSS", MIRROR_Y + 1.6, well_top + 0.2)
    column(block, "VDD", TREF_Y + 4.1, PMOS_Y + FINGER + 2.1)
    column(block, "VSS", MIRROR_Y + 1.6, TREF_Y + TREF_FINGER + 2.1, COLUMN["VSS_RIGHT"])

    # VBT decoupling, both top plates joined on TopMetal1 through the gap between them
    for x in VBT_CAPS:
        block.pcell("cmim", {"w": "40u", "l": "40u"}, x, CAP_Y)
    riser = (well_top + 0.3, well_top + 1.8)
    block.box("Metal3", COLUMN["VBT"] - 0.3, riser[0] + 0.2, 2.0, riser[1] - 0.2, "VBT")
    stack(block, "VBT", -2.0, riser[0], 2.0, riser[1], low="Metal3")
    block.box("TopMetal1", -2.0, riser[0], 2.0, CAP_Y + 20.0, "VBT")

    # left capacitor's bottom plate down to the left ground column
    plate = CAP_Y - 0.6
    block.box("Metal5", -30.0, riser[0] - 0.8, -26.0, plate, "VSS")
    stack(block, "VSS", -30.0, riser[0] - 0.8, -26.0, plate - 0.6, low="Metal3", high="Metal4")
    block.box("Metal3", -30.0, riser[0] - 0.8, LEFT_VSS + 0.6, riser[0], "VSS")

    # VBN decoupling and its filter resistor
    x, y = VBN_CAP
    block.pcell("cmim", {"w": "20u", "l": "20u"}, x, y)
    # kept low so that its TopMetal1 clears the VBT plate above by the 1.64 um rule
    vbn_riser = (y + 21.5, y + 23.0)
    block.box("TopMetal1", x, y + 19.0, x + 4.0, vbn_riser[1], "VBN")
    stack(block, "VBN", x, vbn_riser[0], x + 4.0, vbn_riser[1])
    rx, ry = RES
    block.pcell("rppd", {"w": "1u", "l": "5u", "b": 0}, rx, ry)
    block.box("Metal1", rx + 0.02, ry + 5.13, rx + 0.98, vbn_riser[1] - 0.4, "VBN")
    block.box("Metal2", rx + 0.02, vbn_riser[0], x + 4.0, vbn_riser[1] - 0.4, "VBN")
    block.box("Metal1", rx + 0.02, ring_top + 0.2, rx + 0.98, ry - 0.13, "IREF")
    block.box("Metal2", COLUMN["IREF"] - 0.3, ring_top + 0.2, rx + 0.98, ring_top + 1.0, "IREF")

    # right ground run, under the VBN plate and up to the right capacitor's plate
    side = x + 20.6
    block.box("Metal3", COLUMN["VSS_RIGHT"] - 0.3, y + 2.0, side + 3.9, y + 4.0, "VSS")
    stack(block, "VSS", side + 1.0, y + 2.0, side + 3.9, y + 6.0, low="Metal3", high="Metal4")
    block.box("Metal5", side, y + 2.0, side + 3.9, y + 6.0, "VSS")
    block.box("Metal3", side + 1.0, y + 2.0, side + 3.9, plate - 0.6, "VSS")
    block.box("Metal4", side + 1.0, riser[0] - 0.8, side + 3.9, plate - 0.6, "VSS")
    block.box("Metal5", side + 1.0, riser[0] - 0.8, side + 3.9, plate, "VSS")

    # ports
    block.label("Metal3", "IREF", COLUMN["IREF"], MIRROR_Y + 7.0)
    block.label("Metal2", "VBN", rx + 2.0, vbn_riser[0] + 0.4)
    block.label("Metal3", "VBT", -6.0, (riser[0] + riser[1]) / 2)
    block.label("Metal3", "VDD", COLUMN["VDD"], PMOS_Y + 2.0)
    block.label("Metal3", "VSS", COLUMN["VSS"], MIRROR_Y + 5.0)
    block.finish()


if __name__ == "__main__":
    bias()
