import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Block, ptap, row, taps, unit_width, UNIT_GAP, MOS_PITCH  # noqa: E402

# Wire widths follow the maximum current densities of the SG13G2 Process Specification, section 2.15
# (11 years at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a Via1 to Via4 and
# 1.2 mA/um of rppd width. The output tail's 5.5 mA and the whole 7.1 mA are carried at that
# density even when a held input steers every tail to one side.

EDGE = 17.1             # outer edge of the substrate taps
PAIR = 5.0              # finger of both pairs
TAIL = 4.0              # finger of a tail unit
TAIL_PITCH = 6.0
TAIL_ROWS = [("SRC2", 0.0), ("SRC2", 6.0), ("SRC2", 12.0), ("SRC2", 18.0), ("SRC2", 24.0),
             ("SRC1", 30.0), ("SRC1", 36.0)]
RAIL = 25.8             # inner edge of the VDD rails


def tail_rows(block):
    """Output tail in five rows of eleven units and the first tail in two rows of eight, all on VBN."""
    for drain, y in TAIL_ROWS:
        count = 11 if drain == "SRC2" else 8
        units = ["dummy"] + ["tail"] * count + ["dummy"]
        left = row(block, units, y, TAIL, 0.5, {"tail": "VBN", "dummy": "VSS"}, {"tail": drain, "dummy": "VSS"},
                   {"tail": "VSS", "dummy": "VSS"}, {"VBN": y - 1.6, "VSS": y}, below=True)
        pitch = unit_width(2, 0.5) + UNIT_GAP
        block.box("Metal2", left, y, -left, y + 1.2, "VSS")
        block.box("Metal2", left + pitch, y + 2.8, -left - pitch, y + 4.0, drain)
        block.box("Metal2", min(left, -14.5), y - 1.6, max(-left, 14.5), y - 1.0, "VBN")

    # ground columns, the output tail's columns and the bias column
    for x in (-8.0, 0.0, 8.0):
        block.box("Metal3", x - 0.75, -4.4, x + 0.75, 37.2, "VSS")
    for side in (-1, 1):
        block.box("Metal3", side * 4.0 - 0.8, 2.8, side * 4.0 + 0.8, 42.6, "SRC2")
        block.box("Metal3", side * 14.0 - 0.25, -1.6, side * 14.0 + 0.25, 35.0, "VBN")

        # first tail up to its pair on Metal5, over the output stage's Metal3 and Metal4
        x = side * 6.0
        for _, y in TAIL_ROWS[5:]:
            block.box("Metal3", x - 0.5, y + 2.8, x + 0.5, y + 4.0, "SRC1")
            block.box("Metal4", x - 0.5, y + 2.8, x + 0.5, y + 4.0, "SRC1")
        block.box("Metal4", x - 0.5, 51.0, x + 0.5, 52.6, "SRC1")
        block.box("Metal5", x - 0.5, 32.8, x + 0.5, 52.6, "SRC1")


def pair(block, y, units, gate, drain, bus, source, low, high):
    """A pair row, gates strapped above, with a Metal2 strip over every source and drain stripe.

    The strips take each stripe's current onto Metal3 bars along its whole length, because a
    shared drain stripe of the output pair carries 0.69 mA with the tail steered to one side and
    Metal1 that narrow is rated for 0.36 mA. low and high name the drain bars in the lower and
    upper half of the row; the source bar lies below the row.
    """
    left = row(block, units, y, PAIR, 0.13, {**gate, "dummy": "VSS"}, {**drain, "dummy": "VSS"},
               {name: source for name in gate} | {"dummy": "VSS"}, bus, taps=EDGE, tie=0.35)
    pitch = unit_width(2, 0.13) + UNIT_GAP
    for index, name in enumerate(units):
        if name == "dummy":
            continue
        x = left + index * pitch
        for stripe, net in enumerate((source, drain[name], source)):
            centre = x + 0.15 + stripe * (0.13 + MOS_PITCH)
            bottom = y - 2.0 if net == source else y
            block.box("Metal2", centre - 0.145, bottom, centre + 0.145, y + PAIR, net)

    block.box("Metal3", left, y - 2.0, -left, y - 0.4, source)
    block.box("Metal3", left, y, -left, y + 2.3, low)
    block.box("Metal3", left, y + 2.7, -left, y + PAIR, high)
    for net, top in bus.items():
        block.box("Metal2", left, top - 0.5, -left, top, net)
    return left


def load(block, x, y, width, length, mirror, signal, signal_low, signal_high, supply_net="VDD"):
    """An rppd load at (x, y), signal head on top, supply head below, both heads on Metal2.

    The heads' Metal1 is drawn 0.9 um tall for two rows of Via1. The signal's Metal2 reaches
    from signal_low to signal_high and inwards to the taps, where it meets the drain bar.
    """
    block.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    top = y + length + 0.13
    block.box("Metal1", x + 0.02, top, x + width - 0.02, top + 0.9, signal)
    block.box("Metal1", x + 0.02, y - 1.03, x + width - 0.02, y - 0.13, supply_net)
    inner = -EDGE + 0.1 if mirror < 0 else EDGE - 0.1
    block.box("Metal2", min(x, inner), signal_low, max(x + width, inner), signal_high, signal)
    rail = -RAIL - 3.6 if mirror < 0 else RAIL + 3.6
    block.box("Metal2", rail, y - 1.03, x + width if mirror < 0 else x, y - 0.13, supply_net)


def clock_buffer():
    block = Block("clock_buffer")

    tail_rows(block)
    taps(block, EDGE, -4.4, 61.2)
    ptap(block, -EDGE, 61.2, 2 * EDGE, 0.8)
    for side in (-1, 1):
        block.box("Metal1", side * (EDGE - 0.15), 60.9, side * (EDGE - 0.65), 61.5, "VSS")

    # output pair, common centroid, drains CK_P below and CK_N above
    output = ["dummy"] + ["B2", "B1", "B1", "B2"] * 4 + ["dummy"]
    pair(block, 43.0, output, {"B1": "S1_P", "B2": "S1_N"}, {"B1": "CK_N", "B2": "CK_P"},
         {"S1_N": 49.5, "S1_P": 50.4}, "SRC2", "CK_P", "CK_N")

    # first pair, common centroid, drains S1_N below and S1_P above
    first = ["dummy"] + ["A1", "A2", "A2", "A1"] * 2 + ["dummy"]
    first_x0 = pair(block, 53.0, first, {"A1": "CKIN_P", "A2": "CKIN_N"}, {"A1": "S1_N", "A2": "S1_P"},
                    {"CKIN_P": 59.5, "CKIN_N": 60.4}, "SRC1", "S1_N", "S1_P")

    # drain bars out over the taps to the loads, mirrored
    block.box("Metal3", -24.6, 43.0, -15.0, 45.3, "CK_P")
    block.box("Metal3", 15.0, 45.7, 24.6, 48.0, "CK_N")
    block.box("Metal3", -20.6, 53.0, -8.0, 55.3, "S1_N")
    block.box("Metal3", 8.0, 55.7, 20.6, 58.0, "S1_P")

    # first stage's outputs down to the output pair's gate buses
    block.box("Metal3", -11.0, 49.0, -10.0, 55.3, "S1_N")
    block.box("Metal3", 10.0, 49.9, 11.0, 58.0, "S1_P")

    # 100 ohm output loads and 300 ohm first loads beside the pairs
    load(block, -24.6, 43.2, 6, 2.04, -1, "CK_P", 44.6, 46.27)
    load(block, 18.6, 43.2, 6, 2.04, 1, "CK_N", 45.37, 46.8)
    load(block, -20.6, 53.2, 2, 2.045, -1, "S1_N", 54.6, 56.375)
    load(block, 18.6, 53.2, 2, 2.045, 1, "S1_P", 55.375, 56.8)

    # supply rails down both sides to a bus under the ground bus, Metal2 and Metal3 in parallel
    for side in (-1, 1):
        block.box("Metal3", side * RAIL, -8.0, side * (RAIL + 3.6), 53.07, "VDD")
    for metal in ("Metal2", "Metal3"):
        block.box(metal, -RAIL - 3.6, -8.0, RAIL + 3.6, -5.0, "VDD")
        block.box(metal, -EDGE, -4.4, EDGE, -2.6, "VSS")

    # input termination beside the centre-tap capacitor
    cap_x, cap_y = -10.0, 63.2
    block.pcell("cmim", {"w": "20u", "l": "20u"}, cap_x, cap_y)
    for side, clock, bus_bottom, bus_top in ((-1, "CKIN_P", 59.0, 59.5), (1, "CKIN_N", 59.9, 60.4)):
        x = -26.0 if side < 0 else 18.0
        block.pcell("rppd", {"w": "8u", "l": "1.27u", "b": 0}, x, 64.0)
        block.box("Metal1", x + 0.02, 62.97, x + 7.98, 63.87, clock)
        block.box("Metal1", x + 0.02, 65.4, x + 7.98, 66.3, "CKCM")

        # clock from the gate bus up to the resistor
        column = side * 22.0
        block.box("Metal2", first_x0 * -side if side > 0 else first_x0, bus_bottom, column, bus_top, clock)
        block.box("Metal2", column - 1.0, bus_bottom, column + 1.0, 63.87, clock)
        block.label("Metal2", clock, column, 61.5)

        # centre tap up to the capacitor's top plate
        stack = (-16.0, -13.0) if side < 0 else (13.0, 16.0)
        block.box("Metal2", x + 0.02 if side < 0 else stack[0], 65.4, stack[1] if side < 0 else x + 7.98,
                  66.3, "CKCM")
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            block.box(metal, stack[0], 64.5, stack[1], 67.5, "CKCM")
        block.box("TopMetal1", stack[0] if side < 0 else 9.0, 64.5, -9.0 if side < 0 else stack[1], 67.5, "CKCM")

    # capacitor's bottom plate down to the top tap strip
    for metal in ("Metal2", "Metal3", "Metal4"):
        block.box(metal, -3.0, 61.2, 3.0, 62.0, "VSS")
    block.box("Metal5", -3.0, 61.2, 3.0, 63.0, "VSS")

    # ports
    block.label("Metal3", "CK_P", -17.5, 44.0)
    block.label("Metal3", "CK_N", 17.5, 46.8)
    block.label("Metal2", "VBN", -14.5, -1.3)
    block.label("Metal2", "VDD", 0.0, -6.5)
    block.label("Metal2", "VSS", 0.0, -3.5)
    block.finish()


if __name__ == "__main__":
    clock_buffer()
