import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Block, ptap, row, taps, unit_width, UNIT_GAP  # noqa: E402


def mux_core():
    block = Block("mux_core")
    pitch = unit_width(2, 0.13) + UNIT_GAP

    # clock row, common centroid, gates strapped below
    clock = ["dummy", "CK0", "CK1", "CK1", "CK0", "dummy"]
    clock_x0 = row(block, clock, 0.0, 6.5, 0.13, {"CK0": "G_P", "CK1": "G_N", "dummy": "VSS"},
                   {"CK0": "SRC0", "CK1": "SRC1", "dummy": "VSS"}, {"CK0": "VSS", "CK1": "VSS", "dummy": "VSS"},
                   {"G_P": -1.5, "G_N": -2.3, "VSS": -3.4}, below=True)

    # data row, both halves interleaved about the centre, dummies tied to the side taps
    data = ["dummy", "IN0P", "IN1P", "IN0N", "IN1N", "IN1N", "IN0N", "IN1P", "IN0P", "dummy"]
    bus = {"IN0_P": 14.8, "IN0_N": 15.7, "IN1_P": 16.6, "IN1_N": 17.5}
    data_x0 = row(block, data, 7.3, 6.0, 0.13,
                  {"IN0P": "IN0_P", "IN0N": "IN0_N", "IN1P": "IN1_P", "IN1N": "IN1_N", "dummy": "VSS"},
                  {"IN0P": "OUT_N", "IN0N": "OUT_P", "IN1P": "OUT_N", "IN1N": "OUT_P", "dummy": "VSS"},
                  {"IN0P": "SRC0", "IN0N": "SRC0", "IN1P": "SRC1", "IN1N": "SRC1", "dummy": "VSS"},
                  bus, taps=9.6, tie=0.5)

    taps(block, 9.6, -4.9, 13.9)

    # metal2 bars over the rows
    for net, y1, y2 in (("SRC0", 0.0, 1.4), ("VSS", 2.55, 3.95), ("SRC1", 5.1, 6.5)):
        block.box("Metal2", clock_x0, y1, -clock_x0, y2, net)
    for net, y1, y2 in (("OUT_P", 7.3, 8.2), ("SRC0", 9.0, 9.9), ("SRC1", 10.7, 11.6), ("OUT_N", 12.4, 13.3)):
        block.box("Metal2", data_x0, y1, -data_x0, y2, net)

    # clock gate buses and ground below
    block.box("Metal2", clock_x0, -1.5, -clock_x0, -1.0, "G_P")
    block.box("Metal2", clock_x0, -2.3, -clock_x0, -1.8, "G_N")
    block.box("Metal2", -9.6, -4.9, 9.6, -2.8, "VSS")

    # data gate buses above
    for net, top in bus.items():
        block.box("Metal2", data_x0, top - 0.5, -data_x0, top, net)

    # metal3 columns, mirrored about the centre
    for side in (-1, 1):
        block.box("Metal3", side * 4.5 - 0.5, -4.9, side * 4.5 + 0.5, 3.95, "VSS")
        block.box("Metal3", side * 3.0 - 0.3, 0.0, side * 3.0 + 0.3, 9.9, "SRC0")
        block.box("Metal3", side * 1.6 - 0.3, 5.1, side * 1.6 + 0.3, 11.6, "SRC1")
        block.box("Metal3", side * 6.0 - 0.5, 7.3, side * 6.0 + 0.5, 19.4, "OUT_P")
        block.box("Metal3", side * 7.4 - 0.5, 12.4, side * 7.4 + 0.5, 21.4, "OUT_N")
    block.box("Metal3", -0.5, -4.9, 0.5, 3.95, "VSS")

    # output bars and the schematic's 150 ohm loads
    block.box("Metal2", data_x0, 18.2, -data_x0, 19.4, "OUT_P")
    block.box("Metal2", data_x0, 20.2, -data_x0, 21.4, "OUT_N")
    load_y = 22.2
    for x, net in ((-7.0, "OUT_P"), (1.0, "OUT_N")):
        block.pcell("rppd", {"w": "6u", "l": "3.195u", "b": 0}, x, load_y)
        block.box("Metal1", x + 0.02, load_y - 0.43, x + 5.98, load_y - 0.13, net)
        block.box("Metal1", x + 0.02, load_y + 3.325, x + 5.98, load_y + 3.625, "VDD")
        bottom = 18.2 if net == "OUT_P" else 20.2
        block.box("Metal1", x + 2.2, bottom, x + 3.8, load_y - 0.13, net)
    block.box("Metal2", data_x0, load_y + 3.3, -data_x0, load_y + 5.8, "VDD")
    block.box("Metal3", -2.5, load_y + 3.3, 2.5, load_y + 5.8, "VDD")

    # ports
    block.label("Metal2", "IN0_P", data_x0 + 0.2, bus["IN0_P"] - 0.25)
    block.label("Metal2", "IN0_N", data_x0 + 0.2, bus["IN0_N"] - 0.25)
    block.label("Metal2", "IN1_P", data_x0 + 0.2, bus["IN1_P"] - 0.25)
    block.label("Metal2", "IN1_N", data_x0 + 0.2, bus["IN1_N"] - 0.25)
    block.label("Metal2", "G_P", clock_x0 + 0.2, -1.25)
    block.label("Metal2", "G_N", clock_x0 + 0.2, -2.05)
    block.label("Metal2", "OUT_P", data_x0 + 0.2, 18.8)
    block.label("Metal2", "OUT_N", data_x0 + 0.2, 20.8)
    block.label("Metal3", "VDD", 0.0, load_y + 4.0)
    block.label("Metal2", "VSS", 0.0, -4.0)
    block.finish()


def cml_latch():
    block = Block("cml_latch")
    small = unit_width(2, 0.13) + UNIT_GAP
    wide = unit_width(2, 0.5) + UNIT_GAP

    # tail row, six units of the schematic's m=6, gates strapped below
    tail = ["dummy"] + ["tail"] * 6 + ["dummy"]
    tail_x0 = row(block, tail, 0.0, 4.0, 0.5, {"tail": "VBN", "dummy": "VSS"}, {"tail": "common", "dummy": "VSS"},
                  {"tail": "VSS", "dummy": "VSS"}, {"VBN": -1.6, "VSS": -3.0}, below=True)

    # clock pair, common centroid, gates strapped below
    clock = ["dummy", "NC1", "NC2", "NC2", "NC1", "dummy"]
    clock_x0 = row(block, clock, 6.6, 5.0, 0.13, {"NC1": "CK_P", "NC2": "CK_N", "dummy": "VSS"},
                   {"NC1": "track", "NC2": "hold", "dummy": "VSS"}, {"NC1": "common", "NC2": "common", "dummy": "VSS"},
                   {"CK_P": 4.5, "CK_N": 5.3}, below=True, taps=10.35)

    # track and hold pairs, each common centroid, gates strapped above
    pairs = ["dummy", "NT1", "NT2", "NT2", "NT1", "NH1", "NH2", "NH2", "NH1", "dummy"]
    bus = {"Q_P": 16.8, "D_P": 17.6, "D_N": 18.4, "Q_N": 19.2}
    pair_x0 = row(block, pairs, 12.4, 3.0, 0.13, {"NT1": "D_P", "NT2": "D_N", "NH1": "Q_P", "NH2": "Q_N", "dummy": "VSS"},
                  {"NT1": "Q_N", "NT2": "Q_P", "NH1": "Q_N", "NH2": "Q_P", "dummy": "VSS"},
                  {"NT1": "track", "NT2": "track", "NH1": "hold", "NH2": "hold", "dummy": "VSS"},
                  bus, taps=10.35, tie=0.45)

    taps(block, 11.0, -4.4, 16.2)

    # metal2 bars over the rows
    block.box("Metal2", tail_x0, 0.0, -tail_x0, 1.2, "VSS")
    block.box("Metal2", tail_x0 + wide, 2.8, -tail_x0 - wide, 4.0, "common")
    for net, y1, y2 in (("track", 7.0, 7.6), ("common", 8.8, 9.4), ("hold", 10.6, 11.2)):
        block.box("Metal2", clock_x0 + small, y1, -clock_x0 - small, y2, net)

    # each bar spans only the units it joins
    first, last = pair_x0 + small, -pair_x0 - small
    block.box("Metal2", pair_x0 + 2 * small, 12.4, -pair_x0 - 2 * small, 12.8, "Q_P")
    block.box("Metal2", first, 13.7, -UNIT_GAP / 2, 14.1, "track")
    block.box("Metal2", UNIT_GAP / 2, 13.7, last, 14.1, "hold")
    block.box("Metal2", first, 15.0, last, 15.4, "Q_N")

    # tail bias, clock and ground buses below the rows they feed
    block.box("Metal2", -11.0, -4.4, 11.0, -2.6, "VSS")
    block.box("Metal2", tail_x0, -1.6, -tail_x0, -1.0, "VBN")
    block.box("Metal2", clock_x0, 4.5, -clock_x0, 4.95, "CK_P")
    block.box("Metal2", clock_x0, 5.3, -clock_x0, 5.75, "CK_N")

    # data and cross-coupled gate buses above
    stub = pair_x0 + small + 0.36
    block.box("Metal2", stub, bus["D_P"] - 0.4, -UNIT_GAP / 2, bus["D_P"], "D_P")
    block.box("Metal2", stub, bus["D_N"] - 0.4, -UNIT_GAP / 2, bus["D_N"], "D_N")
    block.box("Metal2", -3.2, bus["Q_P"] - 0.4, last, bus["Q_P"], "Q_P")
    block.box("Metal2", 1.7, bus["Q_N"] - 0.4, last, bus["Q_N"], "Q_N")

    # metal3 columns, mirrored about the centre
    block.box("Metal3", -0.5, -4.4, 0.5, 1.2, "VSS")
    for side in (-1, 1):
        block.box("Metal3", side * 6.6 - 0.5, -4.4, side * 6.6 + 0.5, 1.2, "VSS")
        block.box("Metal3", side * 2.9 - 0.3, 2.8, side * 2.9 + 0.3, 9.4, "common")

    # track columns on the left half and hold columns on the right
    for offset in (0.8, 1.8):
        block.box("Metal3", -offset - 0.3, 7.0, -offset + 0.3, 14.1, "track")
        block.box("Metal3", offset - 0.3, 10.6, offset + 0.3, 14.1, "hold")

    # the schematic's 920 ohm loads, mirrored
    load_y = 20.2
    for x, net in ((-4.0, "Q_P"), (2.0, "Q_N")):
        block.pcell("rppd", {"w": "2u", "l": "6.9u", "b": 0}, x, load_y)
        block.box("Metal1", x + 0.02, load_y - 0.43, x + 1.98, load_y - 0.13, net)
        block.box("Metal2", x + 0.02, load_y - 0.43, x + 1.98, load_y - 0.13, net)
        block.box("Metal1", x + 0.02, load_y + 7.03, x + 1.98, load_y + 7.33, "VDD")
        column = x + 1.0
        bottom = 12.4 if net == "Q_P" else 15.0
        block.box("Metal3", column - 0.2, bottom, column + 0.2, load_y - 0.13, net)
    block.box("Metal2", pair_x0, load_y + 7.0, -pair_x0, load_y + 8.0, "VDD")
    block.box("Metal3", -2.0, load_y + 7.0, 2.0, load_y + 8.0, "VDD")

    # ports
    block.label("Metal2", "D_P", stub + 0.1, bus["D_P"] - 0.2)
    block.label("Metal2", "D_N", stub + 0.1, bus["D_N"] - 0.2)
    block.label("Metal2", "Q_P", -3.1, bus["Q_P"] - 0.2)
    block.label("Metal2", "Q_N", 1.9, bus["Q_N"] - 0.2)
    block.label("Metal2", "CK_P", clock_x0 + 0.2, 4.7)
    block.label("Metal2", "CK_N", clock_x0 + 0.2, 5.5)
    block.label("Metal2", "VBN", tail_x0 + 0.2, -1.3)
    block.label("Metal3", "VDD", 0.0, load_y + 7.5)
    block.label("Metal3", "VSS", 0.0, -3.5)
    block.finish()


def clock_coupling():
    block = Block("clock_coupling")

    # capacitors and bias resistors, N mirrored from P
    for side, gate, clock, bias in ((-1, "G_P", "CK_P", "VBCK_P"), (1, "G_N", "CK_N", "VBCK_N")):
        origin = -21.2 if side < 0 else 1.2
        block.pcell("cmim", {"w": "20u", "l": "20u"}, origin, 0.0)
        centre = side * 11.2

        # top plate up to a stack beside the capacitor
        block.box("TopMetal1", centre - 2.0, 19.0, centre + 2.0, 25.0, gate)
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            block.box(metal, centre - 2.0, 22.0, centre + 2.0, 25.0, gate)

        # bottom plate down to the clock input
        block.box("Metal5", centre - 2.0, -3.0, centre + 2.0, -0.6, clock)
        for metal in ("Metal2", "Metal3", "Metal4"):
            block.box(metal, centre - 2.0, -3.0, centre + 2.0, -1.2, clock)

        # bias resistor from the gate stack to its bias input
        block.pcell("rppd", {"w": "0.5u", "l": "15.3u", "b": 0}, centre - 0.25, 26.0)
        block.box("Metal1", centre - 0.25, 22.0, centre + 0.25, 25.87, gate)
        block.box("Metal1", centre - 0.23, 41.43, centre + 0.23, 41.73, bias)
        block.box("Metal2", centre - 0.6, 41.3, centre + 0.6, 41.86, bias)

        block.label("Metal2", clock, centre, -2.0)
        block.label("Metal2", gate, centre, 23.5)
        block.label("Metal2", bias, centre, 41.6)

    # substrate tie for the resistor bodies
    ptap(block, -0.5, 26.0, 1.0, 15.3)
    block.label("Metal1", "VSS", 0.0, 33.0)

    # the supply pin has no device inside this block
    block.box("Metal2", -1.0, 42.5, 1.0, 43.0, "VDD")
    block.label("Metal2", "VDD", 0.0, 42.75)
    block.finish()


if __name__ == "__main__":
    mux_core()
    cml_latch()
    clock_coupling()
