import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Block, row, taps, unit_width, UNIT_GAP  # noqa: E402

# Widths that carry the output current follow the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities, 11 years at 105 C: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um,
# TopMetal1 15 mA/um, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1, 0.3 mA a contact), and
# section 2.8 (Rppd: 1.2 mA/um of width). A side carries 16 mA and a load 8 mA.

LENGTH = 0.13
FINGER = 4.0
ROW_STEP = 7.0
ESD_WIDTH = 9.72
ESD_HEIGHT = 37.05


def half_width(units):
    return (units * (unit_width(2, LENGTH) + UNIT_GAP) - UNIT_GAP) / 2


def driver():
    block = Block("driver")
    main_half = half_width(18)
    edge = main_half + 1.11

    # gate columns beside the taps, output risers outside them
    gate_x = {"POSTIN_P": -edge - 1.3, "MAIN_P": -edge - 2.3, "POSTIN_N": edge + 1.3, "MAIN_N": edge + 2.3}
    inner, outer = edge + 3.2, edge + 11.2
    riser = {"OUT_P": ((-inner - 6.0, -inner), (outer, outer + 6.0)),
             "OUT_N": ((-outer - 6.0, -outer), (inner, inner + 6.0))}

    # post rows below the main rows, each half of a row one device, the two rows crossed
    post = {"C": "POSTIN_P", "D": "POSTIN_N"}
    main = {"A": "MAIN_P", "B": "MAIN_N"}
    drains = {"A": "OUT_N", "B": "OUT_P", "C": "OUT_P", "D": "OUT_N", "dummy": "VSS"}
    rows = [
        (0.0, ["C"] * 4 + ["D"] * 4, post, "TAIL_POST", 2.0),
        (ROW_STEP, ["D"] * 4 + ["C"] * 4, post, "TAIL_POST", 2.0),
        (2 * ROW_STEP, ["A"] * 8 + ["B"] * 8, main, "TAIL_MAIN", 4.5),
        (3 * ROW_STEP, ["B"] * 8 + ["A"] * 8, main, "TAIL_MAIN", 4.5),
    ]
    for y, units, gates, tail, column in rows:
        units = ["dummy"] + units + ["dummy"]
        bus = {gates[units[1]]: y + 5.4, gates[units[-2]]: y + 6.2}
        left = row(block, units, y, FINGER, LENGTH, {**gates, "dummy": "VSS"}, drains,
                   {name: tail if name != "dummy" else "VSS" for name in units}, bus, taps=edge)

        # drain bars at both ends of the fingers and the tail bar between them, so that no
        # 0.29 um Metal1 stripe carries more than the kit's 0.36 mA for stripes that narrow
        for side, net in ((-1, drains[units[1]]), (1, drains[units[-2]])):
            for bottom, top in ((y, y + 1.2), (y + 2.8, y + 4.0)):
                block.box("Metal2", side * 0.25, bottom, -side * left, top, net)
                block.box("Metal3", side * 0.25, bottom, -side * left, top, net)

            # Metal4 out to the riser, 4.8 um in all for the 8 mA of a main half
            reach = riser[net][0][0] if side < 0 else riser[net][1][1]
            block.box("Metal4", side * 0.25, y - 1.1, reach, y + 1.2, net)
            block.box("Metal4", side * 0.25, y + 2.8, reach, y + 5.3, net)

        # tail bar, 2.4 um over three metals for the 4 mA of a main half
        for metal in ("Metal2", "Metal3", "Metal4"):
            block.box(metal, left, y + 1.6, -left, y + 2.4, tail)
        block.box("Metal5", -column, y + 1.6, column, y + 2.4, tail)

        # gate buses out past the taps to their columns
        for net, top in bus.items():
            x = gate_x[net]
            block.box("Metal2", min(left, x - 0.3), top - 0.4, max(-left, x + 0.3), top, net)

    top = 3 * ROW_STEP + 6.2
    taps(block, edge, -1.5, top)

    # tail columns, 9 um for the 16 mA of main and 4 um for the 6.2 mA of post
    block.box("Metal5", -4.5, 2 * ROW_STEP + 1.6, 4.5, 3 * ROW_STEP + 2.4, "TAIL_MAIN")
    block.box("Metal5", -2.0, -6.0, 2.0, ROW_STEP + 2.4, "TAIL_POST")

    # gate columns
    for net, x in gate_x.items():
        reach = (3 if net.startswith("MAIN") else 1) * ROW_STEP + 6.2
        block.box("Metal3", x - 0.3, -3.0, x + 0.3, reach, net)

    # output buses on TopMetal1 over the rows, joined to the risers
    bus_p, bus_n = (top + 2.3, top + 5.3), (top + 7.3, top + 10.3)
    for net, (low, high) in (("OUT_P", bus_p), ("OUT_N", bus_n)):
        (left_x1, left_x2), (right_x1, right_x2) = riser[net]
        block.box("Metal5", left_x1, -1.0, left_x2, high, net)
        block.box("Metal5", right_x1, -1.0, right_x2, high, net)
        block.box("TopMetal1", left_x1, low, right_x2, high, net)

    # the schematic's 50 ohm loads, mirrored, w 20 um for 24 mA in the rppd
    load_y = bus_n[1] + 4.5
    for x, net, bus in ((-21.0, "OUT_P", bus_p), (1.0, "OUT_N", bus_n)):
        block.pcell("rppd", {"w": "20u", "l": "3.58u", "b": 0}, x, load_y)

        # load end, 14 um up to Metal5 and a 4 um Metal5 strap down to its bus
        block.box("Metal1", x + 0.02, load_y - 2.73, x + 19.98, load_y - 0.13, net)
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            block.box(metal, x + 3.0, load_y - 2.73, x + 17.0, load_y - 0.13, net)
        block.box("Metal5", x + 8.0, bus[0], x + 12.0, load_y - 0.13, net)

        # supply end
        head = load_y + 3.58
        block.box("Metal1", x + 0.02, head + 0.13, x + 19.98, head + 2.73, "VDD")
    head = load_y + 3.58
    block.box("Metal2", -21.0, head + 0.13, 21.0, head + 2.73, "VDD")
    block.box("Metal3", -21.0, head + 0.13, 21.0, head + 2.73, "VDD")

    # ports
    for net, x in gate_x.items():
        block.label("Metal3", net, x, -2.5)
    block.label("Metal5", "TAIL_MAIN", 0.0, 2 * ROW_STEP + 4.0)
    block.label("Metal5", "TAIL_POST", 0.0, -5.0)
    block.label("TopMetal1", "OUT_P", 0.0, (bus_p[0] + bus_p[1]) / 2)
    block.label("TopMetal1", "OUT_N", 0.0, (bus_n[0] + bus_n[1]) / 2)
    block.label("Metal3", "VDD", 0.0, head + 1.4)
    block.label("Metal1", "VSS", 0.0, -1.1)
    block.finish()


def pad():
    block = Block("pad")

    # esd diodes, their pad combs facing each other across a 1.8 um gap
    block.pcell("esd", {"model": "diodevdd_2kv"}, -3.0, 0.0, db.Trans.M90)
    block.pcell("esd", {"model": "diodevss_2kv"}, 3.0, 0.0)

    # pad metal
    # An 80 um octagon down to Metal2 gives about 150 fF of wiring, which with the diodes'
    # 53 fF at 1.0 V lands on the 200 fF that the channel model assumes. By the area
    # capacitances of Magic's rules, Metal1 would add about 90 fF and Metal3 take off about
    # 30 fF. The pad stays 12 um above the diodes for the kit's recommended pad-to-active
    # space (Pad.d1R, 11.2 um).
    centre = ESD_HEIGHT + 12.0 + 40.0
    block.pcell("bondpad", {"shape": "octagon", "diameter": "80u", "stack": "t", "bottomMetal": "2"}, 0.0, centre)

    # pad strap from both combs up into the pad
    block.box("Metal2", -1.5, 7.8, 1.5, centre, "PAD")

    # ground: ring of the vdd diode and comb of the vss diode
    block.box("Metal1", -ESD_WIDTH - 3.0, -3.0, -3.0, 1.35, "VSS")
    block.box("Metal2", -10.0, -3.0, 13.98, -1.0, "VSS")
    block.box("Metal2", 10.38, -3.0, 13.98, 33.3, "VSS")

    # supply: comb of the vdd diode and ring of the vss diode
    block.box("Metal1", 3.0, -6.0, 3.0 + ESD_WIDTH, 1.35, "VDD")
    block.box("Metal2", 3.0, -6.0, 3.0 + ESD_WIDTH, -4.0, "VDD")
    block.box("Metal2", -13.94, -6.0, -10.34, 33.3, "VDD")
    block.box("Metal3", -13.94, -6.0, 3.0 + ESD_WIDTH, -4.0, "VDD")

    block.label("Metal2", "PAD", 0.0, 20.0)
    block.label("Metal2", "VSS", 0.0, -2.0)
    block.label("Metal3", "VDD", 0.0, -5.0)
    block.finish()


if __name__ == "__main__":
    driver()
    pad()
